import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .characterise import MODELS, OSDI, CharError
from .config import ConfigError, pdk_root, read_config

TOLERANCE = 0.03             # a swapped edge differs by more than this at the point used
POINT = (1, 1)               # slew and load index of the compared table entry


# SECOND SIMULATION
# A deck of its own: pulse stimulus, both biases in one run by alterparam, delays by meas.
# It shares nothing with the characteriser's deck but the model files and the netlist.

def reference_deck(cell, corner, netlist, slew, load, kit_root):
    vdd = corner["vdd"]
    ramp = slew / 0.6
    return "\n".join([
        f"forward-bias cross-check of {cell}",
        f".lib {kit_root}/{MODELS} mos_{corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']}",
        ".options reltol=1e-4",
        ".param fbb=0",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vnw vnw 0 {{{vdd}-fbb}}",
        "Vpw vpw 0 {fbb}",
        f"Vin a 0 pulse(0 {vdd} 0.2n {ramp}n {ramp}n 3n 8n)",
        f"Xdut a y vdd vss vnw vpw {cell}",
        f"Cl y 0 {load}p",
        ".control",
        "set num_threads=1",
        "foreach bias 0 0.3",
        "  alterparam fbb=$bias",
        "  reset",
        "  tran 1p 7n",
        f"  meas tran fall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
        f"  meas tran rise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
        '  echo "DELAY $bias $&fall $&rise"',
        "end",
        ".endc",
        ".end",
        "",
    ])


def run_reference(cell, corner, netlist, slew, load, folder, kit_root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{kit_root}/{path}'\n" for path in OSDI))
    (folder / "deck.sp").write_text(reference_deck(cell, corner, Path(netlist).resolve(), slew, load, kit_root))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    delays = {}
    for match in re.finditer(r"^DELAY (\S+) (\S+) (\S+)$", log, re.M):
        try:
            delays[float(match.group(1))] = (float(match.group(2)) * 1e9, float(match.group(3)) * 1e9)
        except ValueError:
            raise CharError(f"{folder}/ngspice.log: garbled line {match.group(0)!r}") from None
    if done.returncode != 0 or set(delays) != {0.0, 0.3}:
        raise CharError(f"{folder}/ngspice.log: the reference run did not print both biases")
    return delays[0.0], delays[0.3]


# COMPARISON

def table_point(record, name):
    arc = record["arcs"][0]
    i, j = POINT
    return arc[name][i][j], arc["index_1"][i], arc["index_2"][j]


def compare(zero, forward, reference_zero, reference_forward):
    """Problems found: each delay and the speed-up of each edge against the second run."""
    problems = []
    for edge, index in (("cell_fall", 0), ("cell_rise", 1)):
        pairs = [("zero bias", zero[edge], reference_zero[index]),
                 ("forward bias", forward[edge], reference_forward[index]),
                 ("speed-up", zero[edge] / forward[edge], reference_zero[index] / reference_forward[index])]
        for what, table, reference in pairs:
            if abs(table - reference) > TOLERANCE * abs(reference):
                problems.append(f"{edge} {what}: table {table:.5g}, second run {reference:.5g}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.crosscheck",
                                     description="forward-bias speed-up of a cell against a second simulation")
    parser.add_argument("config")
    parser.add_argument("cell")
    parser.add_argument("--char")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/crosscheck")
    args = parser.parse_args(argv)
    try:
        root = pdk_root()
        config = read_config(args.config)
        name, corners = config["name"], config["corners"]
        char = Path(args.char or f"build/char/{name}")
        problems = []
        for process in ("tt", "ss"):
            zero_name, forward_name = f"{process}_zb", f"{process}_fb"
            if zero_name not in corners or forward_name not in corners:
                raise CharError(f"{args.config} has no {zero_name} and {forward_name} corners")
            records = {}
            for corner_name in (zero_name, forward_name):
                path = char / corner_name / f"{args.cell}.json"
                try:
                    records[corner_name] = json.loads(path.read_text())
                except (FileNotFoundError, json.JSONDecodeError) as error:
                    raise CharError(f"{path}: {error}") from None
            delays = {}
            for corner_name, record in records.items():
                delays[corner_name] = {edge: table_point(record, edge)[0] for edge in ("cell_fall", "cell_rise")}
            _, slew, load = table_point(records[zero_name], "cell_fall")
            corner = dict(corners[zero_name], name=zero_name)
            reference = run_reference(args.cell, corner, Path(args.extracted) / f"{args.cell}.spice", slew, load,
                                      Path(args.out) / name / process, root)
            found = compare(delays[zero_name], delays[forward_name], *reference)
            problems += [f"{process}: {problem}" for problem in found]
            speedup = delays[zero_name]["cell_fall"] / delays[forward_name]["cell_fall"]
            print(f"crosscheck: {args.cell} {process} at {slew} ns, {load} pF: cell_fall {delays[zero_name]['cell_fall']:.5f}"
                  f" ns at zero bias, speed-up {speedup:.4f}; second run {reference[0][0]:.5f} ns, "
                  f"{reference[0][0] / reference[1][0]:.4f}")
    except (CharError, ConfigError) as error:
        print(f"crosscheck: ERROR {error}")
        return 2
    for problem in problems:
        print(f"crosscheck: {problem}")
    print(f"crosscheck: {len(problems)} differences over {TOLERANCE:.0%}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
