import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .cells import PARAMETERS, read_parameters
from .config import ConfigError, base_of, pdk_root, read_config, read_ports, style_of, voltages

# input transition (20 to 80 %), ns, and load per unit of drive, pF
SLEWS = [0.01, 0.04, 0.12, 0.35, 1.0]
LOADS = [0.001, 0.004, 0.012, 0.035, 0.1]
SETTLE_NS = 0.5              # after the input edge, before the window closes
SETTLE_NS_PER_PF = 40.0      # per pF of load per unit of drive
START_NS = 0.1
THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ["ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi"]


class CharError(Exception):
    pass


# CELLS

def logic_of(cell, folder=PARAMETERS):
    """(input, output, function, sense) of a one-input cell, or None for a cell with no logic."""
    params = read_parameters(base_of(cell), folder)
    if "function" not in params:
        return None
    match = re.fullmatch(r"\s*(\w+)\s*=\s*(!?)\s*(\w+)\s*", params["function"])
    if not match:
        raise CharError(f"{cell}: function {params['function']!r} is not a one-input function")
    output, invert, pin = match.groups()
    sense = "negative_unate" if invert else "positive_unate"
    return pin, output, f"!{pin}" if invert else pin, sense, params


def lef_area(cell, lef_folder="lef"):
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise CharError(f"{path} not found")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# DECK

def grid(params):
    drive = params.get("fingers", 1)
    return SLEWS, [load * drive for load in LOADS], drive


def edges(slew, load, drive):
    """Input edge times in ns: rise starts, fall starts, end of run."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    settle = SETTLE_NS + SETTLE_NS_PER_PF * load / drive
    rise = START_NS
    fall = rise + ramp + settle
    return rise, fall, fall + ramp + settle, ramp


def deck(cell, corner, netlist, pin, output, ports, params, kit_root, voltages):
    vdd = corner["vdd"]
    slews, loads, drive = grid(params)
    lines = [
        f"* {cell} at {corner['name']}: written by python3 -m kobiasgen.characterise",
        f".lib {kit_root}/{MODELS} mos_{corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']}",
        ".options reltol=1e-4",
        ".param tslew=10p cload=1f trise=100p tfall=1n",
    ]

    # DUT
    # A series source of 0 V lets op hold the input high for the second leakage state.
    lines += [
        f"Vin_m {pin}_in 0 pwl(0 0 {{trise}} 0 {{trise+tslew/0.6}} {vdd} {{tfall}} {vdd} {{tfall+tslew/0.6}} 0)",
        f"Vbias_m {pin}_m {pin}_in 0",
    ]
    for port, value in voltages.items():
        lines.append(f"V{port.lower()}_m {port}_m 0 {value}")
    lines.append(f"Xm {' '.join(f'{port}_m' for port in ports)} {cell}")
    lines.append(f"Cload {output}_m 0 {{cload}}")

    # POINTS
    half, low, high = THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    supply_power = " + ".join(f"{value}*i(v{port.lower()}_m)" for port, value in voltages.items() if value)
    lines += [".control", "set num_threads=1"]
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            rise, fall, end, ramp = edges(slew, load, drive)
            a, y = f"v({pin}_m)", f"v({output}_m)"
            lines += [
                f"alterparam tslew={slew}n", f"alterparam cload={load}p",
                f"alterparam trise={rise}n", f"alterparam tfall={fall}n",
                "reset",
                f"tran {min(slew, 0.01) / 10}n {end}n",
                f"meas tran in_rise trig {a} val={half} rise=1 targ {y} val={half} cross=1",
                f"meas tran in_fall trig {a} val={half} fall=1 targ {y} val={half} cross=2",
                f"meas tran out_fall_tran trig {y} val={high} fall=1 targ {y} val={low} fall=1",
                f"meas tran out_rise_tran trig {y} val={low} rise=1 targ {y} val={high} rise=1",
                f"let supply = -({supply_power})",
                f"meas tran energy_1 integ supply from={rise}n to={fall}n",
                f"meas tran energy_2 integ supply from={fall}n to={end}n",
                f"meas tran charge_1 integ i(vin_m) from={rise}n to={fall}n",
                f"meas tran charge_2 integ i(vin_m) from={fall}n to={end}n",
                f"meas tran first_out find {y} at={rise}n",
            ]
            for name in ("in_rise", "in_fall", "out_fall_tran", "out_rise_tran",
                         "energy_1", "energy_2", "charge_1", "charge_2", "first_out"):
                lines.append(f'echo "POINT {i} {j} {name} $&{name}"')

    # LEAKAGE
    # The high state counts the gate leakage that the input draws from its driver too.
    lines += ["op", f"let leak_l0 = -({supply_power})", 'echo "LEAK l0 $&leak_l0"',
              f"alter vbias_m dc={vdd}", "op",
              f"let leak_l1 = -({supply_power} + {vdd}*i(vin_m))", 'echo "LEAK l1 $&leak_l1"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RESULTS

def parse(text, slews, loads):
    """Measured values by (i, j, name) and leakage by state; any error or gap fails."""
    for line in text.splitlines():
        if re.search(r"\berror\b|failed|no such vector|singular", line, re.I):
            raise CharError(f"ngspice: {line.strip()}")
    points, leakage = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["POINT"]:
            if len(fields) != 5:
                raise CharError(f"unparsed line {line!r}")
            try:
                value = float(fields[4])
            except ValueError:
                raise CharError(f"garbled value in {line!r}") from None
            points[(int(fields[1]), int(fields[2]), fields[3])] = value
        elif fields[:1] == ["LEAK"]:
            try:
                leakage[fields[1]] = float(fields[2])
            except (IndexError, ValueError):
                raise CharError(f"garbled leakage line {line!r}") from None
    names = ("in_rise", "in_fall", "out_fall_tran", "out_rise_tran", "energy_1", "energy_2",
             "charge_1", "charge_2", "first_out")
    missing = [(i, j, name) for i in range(len(slews)) for j in range(len(loads)) for name in names
               if (i, j, name) not in points]
    if missing:
        raise CharError(f"{len(missing)} measurements missing, first {missing[0]}")
    if set(leakage) != {"l0", "l1"}:
        raise CharError("leakage of both input states not printed")
    if any(not math.isfinite(value) for value in list(points.values()) + list(leakage.values())):
        raise CharError("a measurement is not finite")
    return points, leakage


def tables(points, leakage, slews, loads, drive, vdd, sense):
    """Liberty tables in ns, pF and pJ from one run's measurements."""
    shape = [[0.0] * len(loads) for _ in slews]
    result = {name: [row[:] for row in shape] for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    rise_caps, fall_caps = [], []
    static = (leakage["l0"] + leakage["l1"]) / 2
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            get = lambda name: points[(i, j, name)]
            rise, fall, end, _ = edges(slew, load, drive)
            low_start = get("first_out") < THRESHOLD * vdd
            # output edge after the input rises, then after it falls
            if (sense == "negative_unate") != (not low_start):
                raise CharError(f"point {i},{j}: output starts {'low' if low_start else 'high'}, "
                                f"against a {sense} arc")
            first_energy = get("energy_1") - static * (fall - rise) * 1e-9
            second_energy = get("energy_2") - static * (end - fall) * 1e-9
            charge = load * 1e-12 * vdd * vdd
            if sense == "negative_unate":
                result["cell_fall"][i][j], result["cell_rise"][i][j] = get("in_rise"), get("in_fall")
                result["fall_power"][i][j] = first_energy
                result["rise_power"][i][j] = second_energy - charge
            else:
                result["cell_rise"][i][j], result["cell_fall"][i][j] = get("in_rise"), get("in_fall")
                result["rise_power"][i][j] = first_energy - charge
                result["fall_power"][i][j] = second_energy
            result["fall_transition"][i][j] = get("out_fall_tran")
            result["rise_transition"][i][j] = get("out_rise_tran")
            rise_caps.append(-get("charge_1") / vdd)
            fall_caps.append(get("charge_2") / vdd)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        result[name] = [[value * 1e9 for value in row] for row in result[name]]
        if any(value <= 0 for row in result[name] for value in row):
            raise CharError(f"{name}: a delay or transition is not positive")
    for name in ("rise_power", "fall_power"):
        result[name] = [[value * 1e12 for value in row] for row in result[name]]
    if min(rise_caps) <= 0 or min(fall_caps) <= 0:
        raise CharError("input charge has the wrong sign: the input source is not what drives the pin")
    return result, sorted(rise_caps)[len(rise_caps) // 2] * 1e12, sorted(fall_caps)[len(fall_caps) // 2] * 1e12


# RUN

def run_job(job):
    config, cell, corner, rails, netlist, out, kit_root = job
    folder = Path(out) / corner["name"] / cell
    folder.mkdir(parents=True, exist_ok=True)
    logic = logic_of(cell)
    record = {"cell": cell, "config": config["name"], "corner": corner["name"], "style": style_of(cell),
              "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"], "fbb": corner["fbb"],
              "supplies": rails, "area": lef_area(cell),
              "pins": {}, "arcs": [], "leakage": []}
    if logic is not None:
        pin, output, function, sense, params = logic
        ports = [port for port, _ in read_ports(config["schematic"], cell)]
        slews, loads, drive = grid(params)
        (folder / ".spiceinit").write_text("".join(f"osdi '{kit_root}/{path}'\n" for path in OSDI))
        (folder / "deck.sp").write_text(deck(cell, corner, Path(netlist).resolve(), pin, output, ports, params,
                                             kit_root, rails))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        if done.returncode != 0:
            raise CharError(f"{cell} {corner['name']}: ngspice exit {done.returncode}, see {folder}/ngspice.log")
        try:
            points, leakage = parse(log, slews, loads)
            result, rise_cap, fall_cap = tables(points, leakage, slews, loads, drive, corner["vdd"], sense)
        except CharError as error:
            raise CharError(f"{cell} {corner['name']}: {error} (see {folder}/ngspice.log)") from None
        high = leakage["l0"] if sense == "negative_unate" else leakage["l1"]
        low = leakage["l1"] if sense == "negative_unate" else leakage["l0"]
        record["pins"] = {
            pin: {"direction": "input", "capacitance": (rise_cap + fall_cap) / 2,
                  "rise_capacitance": rise_cap, "fall_capacitance": fall_cap},
            output: {"direction": "output", "function": function},
        }
        record["arcs"] = [dict(pin=output, related_pin=pin, timing_sense=sense, timing_type="combinational",
                               index_1=slews, index_2=loads, **result)]
        record["leakage"] = [{"when": f"!{pin}&{output}" if sense == "negative_unate" else f"!{pin}&!{output}",
                              "value": high * 1e12},
                             {"when": f"{pin}&!{output}" if sense == "negative_unate" else f"{pin}&{output}",
                              "value": low * 1e12}]
    target = Path(out) / corner["name"] / f"{cell}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    return cell, corner["name"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.characterise",
                                     description="characterise the extracted cells of a signoff configuration")
    parser.add_argument("config")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        root = pdk_root()
        config = read_config(args.config)
        corners = config["corners"]
        chosen = args.cells or config["cells"]
        unknown = sorted(set(chosen) - set(config["cells"]))
        if unknown:
            raise CharError(f"not in {args.config}: {', '.join(unknown)}")
        out = Path(args.out or f"build/char/{config['name']}")
        jobs = []
        for cell in chosen:
            netlist = Path(args.extracted) / f"{cell}.spice"
            if logic_of(cell) is not None and not netlist.is_file():
                raise CharError(f"{netlist} not found: run signoff extract {args.config} first")
            for corner_name, corner in corners.items():
                rails = voltages(config, corner_name, style_of(cell))
                jobs.append((config, cell, dict(corner, name=corner_name), rails, netlist, out, root))
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            done = list(pool.map(run_job, jobs))
    except (CharError, ConfigError, ValueError) as error:
        print(f"characterise: ERROR {error}", file=sys.stderr)
        return 2
    print(f"characterise: {len(done)} runs of {len(chosen)} cells at {len(corners)} corners in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
