import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .characterise import MODELS, SLEW_HIGH, SLEW_LOW, THRESHOLD, CharError, cores, run_ngspice
from .compare import CompareError, cell_tables
from .config import (ConfigError, extracted_cell, liberty_corners, pdk_root, read_config, read_ports, style_of,
                     voltages)

TOLERANCE = 0.01             # the two runs agree to 0.02 %; the edges of kb_inv_1 differ by 4 % or more
POINT = (1, 1)               # slew and load index of the compared table entry
EDGES = ("cell_fall", "cell_rise", "fall_power", "rise_power")
STEP_NS = 0.001


class CrossCheckError(Exception):
    pass


# LIBERTY TEXT

def liberty_point(path, cell):
    """Delays (ns) and internal energies (pJ) at POINT, with the input slew (ns) and load (pF) there."""
    try:
        _, _, tables = cell_tables(path, cell)
    except CompareError as error:
        raise CrossCheckError(str(error)) from None
    i, j = POINT
    values = {}
    for kind in EDGES:
        index_1, index_2, rows = tables[kind]
        if len(index_1) <= i or len(index_2) <= j:
            raise CrossCheckError(f"{path}: {cell} {kind} has no point {POINT}")
        if (index_1[i], index_2[j]) != (tables["cell_fall"][0][i], tables["cell_fall"][1][j]):
            raise CrossCheckError(f"{path}: {cell} {kind} is indexed unlike cell_fall")
        values[kind] = rows[i][j]
    return values, tables["cell_fall"][0][i], tables["cell_fall"][1][j]


# SECOND SIMULATION
# A deck of its own: pulse stimulus, fixed 1 ps steps, delays by meas, and internal energy as the
# mean of the energy drawn from the supplies and the energy delivered to ground, less half the
# load's C vdd^2. The characteriser takes the supplies and the input charge instead, so the two
# agree only where both follow the definition. Both meters start at 0 V (meas keeps 7 digits).
# The extracted cell ties its substrate to node 0 inside the subcircuit, so the bench stands on a
# node of its own and Vsubstrate carries the substrate's share of the ground current. The bench
# node sits at 0 V, so voltages are read against node 0.

def reference_deck(cell, corner, ports, rails, netlist, slew, load, kit_root):
    vdd = corner["vdd"]
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    half = THRESHOLD * vdd
    period = 8.0
    nodes = {port: port.lower() for port, _ in ports}
    signal_in = next(port for port, direction in ports if direction == "I")
    signal_out = next(port for port, direction in ports if direction == "O")
    a, y = nodes[signal_in], nodes[signal_out]
    lines = [
        f"second simulation of {cell} at {corner['name']}",
        f".lib {kit_root}/{MODELS} mos_{corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']}",
        ".options reltol=1e-4",
        "Vsubstrate 0 bench 0",
    ]
    lines += [f"V{port.lower()} {nodes[port]} bench {value}" for port, value in rails.items()]
    lines += [f"Vin {a} bench pulse(0 {vdd} 0.2n {ramp}n {ramp}n {period / 2 - ramp}n {period}n)",
              f"Xdut {' '.join(nodes[port] for port, _ in ports)} {cell}",
              f"Cl {y} bench {load}p"]
    for port, value in rails.items():
        lines += [f"Fsupply_{port.lower()} bench supply_meter v{port.lower()} {-value}",
                  f"Fground_{port.lower()} bench ground_meter v{port.lower()} {vdd - value}"]
    lines += [f"Fground_substrate bench ground_meter vsubstrate {vdd}",
              "Csupply supply_meter bench 1p", "Rsupply supply_meter bench 1T",
              "Cground ground_meter bench 1p", "Rground ground_meter bench 1T",
              ".ic v(supply_meter)=0 v(ground_meter)=0"]
    power = " + ".join(f"{value}*i(v{port.lower()})" for port, value in rails.items() if value)
    first, second, end = 0.2, 0.2 + period / 2, 0.2 + period
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {STEP_NS}n {end}n 0 {STEP_NS}n",
        f"meas tran out_fall trig v({a}) val={half} rise=1 targ v({y}) val={half} fall=1",
        f"meas tran out_rise trig v({a}) val={half} fall=1 targ v({y}) val={half} rise=1",
        f"let quiet = -({power})",
        # Leakage is averaged over a quiet stretch: trapezoidal steps leave capacitor currents
        # alternating by some nA from point to point, so a single sample can be far off.
        f"meas tran quiet_high avg quiet from={second - 1}n to={second}n",
        f"meas tran quiet_low avg quiet from={end - 1}n to={end}n",
        "let mean_meter = (v(supply_meter) + v(ground_meter)) / 2",
    ]
    lines += [f"meas tran mean_{k} find mean_meter at={time}n" for k, time in enumerate((first, second, end))]
    lines += [
        f"let energy_fall = 1p * (mean_1 - mean_0) - quiet_high * {period / 2}n - {load / 2}p * {vdd * vdd}",
        f"let energy_rise = 1p * (mean_2 - mean_1) - quiet_low * {period / 2}n - {load / 2}p * {vdd * vdd}",
        'echo "SECOND $&out_fall $&out_rise $&energy_fall $&energy_rise"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_second(log, where):
    """cell_fall, cell_rise (ns), fall_power, rise_power (pJ) from the second run's log."""
    for line in log.splitlines():
        if re.search(r"\berror\b|failed|no such vector|singular", line, re.I):
            raise CrossCheckError(f"{where}: ngspice: {line.strip()}")
    found = re.findall(r"^SECOND (.*)$", log, re.M)
    if len(found) != 1:
        raise CrossCheckError(f"{where}: the second run printed {len(found)} result lines, not one")
    fields = found[0].split()
    try:
        numbers = [float(field) for field in fields]
    except ValueError:
        raise CrossCheckError(f"{where}: garbled result line {found[0]!r}") from None
    if len(numbers) != 4:
        raise CrossCheckError(f"{where}: result line {found[0]!r} has {len(numbers)} values, not 4")
    fall, rise, fall_energy, rise_energy = numbers
    return {"cell_fall": fall * 1e9, "cell_rise": rise * 1e9,
            "fall_power": fall_energy * 1e12, "rise_power": rise_energy * 1e12}


def run_second(job):
    cell, corner, ports, rails, netlist, slew, load, folder, kit_root = job
    status, log = run_ngspice(folder, reference_deck(cell, corner, ports, rails, Path(netlist).resolve(), slew,
                                                     load, kit_root), kit_root)
    if status != 0:
        raise CrossCheckError(f"{folder}/ngspice.log: ngspice exit {status}")
    return parse_second(log, f"{folder}/ngspice.log")


# COMPARISON

def differences(table, second, tolerance=TOLERANCE):
    """Entries of the Liberty point that lie more than tolerance from the second run."""
    problems = []
    for kind in EDGES:
        if abs(table[kind] - second[kind]) > tolerance * abs(second[kind]):
            problems.append(f"{kind}: Liberty {table[kind]:.5g}, second run {second[kind]:.5g}")
    return problems


def speedup_differences(zero, forward, second_zero, second_forward, tolerance=TOLERANCE):
    """Forward-bias speed-up of each delay edge, Liberty against the second run."""
    problems = []
    for kind in ("cell_fall", "cell_rise"):
        ours, theirs = zero[kind] / forward[kind], second_zero[kind] / second_forward[kind]
        if abs(ours - theirs) > tolerance * theirs:
            problems.append(f"{kind} speed-up: Liberty {ours:.4f}, second run {theirs:.4f}")
    return problems


def bias_pairs(conditions):
    """(configuration, zero-bias corner, forward-bias corner) with the same process, vdd and temp."""
    pairs = []
    for (config_name, zero_name), zero in conditions.items():
        if zero["fbb"] != 0:
            continue
        for (other_config, forward_name), forward in conditions.items():
            same = all(zero[key] == forward[key] for key in ("process", "vdd", "temp"))
            if other_config == config_name and forward["fbb"] > 0 and same:
                pairs.append((config_name, zero_name, forward_name))
    return pairs


def check(config_paths, base, extracted, out, kit_root, jobs):
    cases, problems, conditions = [], [], {}
    for config_path in config_paths:
        config = read_config(config_path)
        cell, netlist = extracted_cell(config, config_path, base, extracted)
        ports = read_ports(config["schematic"], cell)
        corners = liberty_corners(config)
        if not corners:
            raise CrossCheckError(f"{config_path} has no corner with a Liberty file")
        for name in corners:
            libs = config["corners"][name]["lib"]
            if len(libs) != 1:
                raise CrossCheckError(f"{config_path} corner {name}: one Liberty file expected, found {libs}")
            table, slew, load = liberty_point(libs[0], cell)
            corner = dict(config["corners"][name], name=name)
            rails = voltages(config, name, style_of(cell))
            folder = Path(out) / config["name"] / name
            conditions[(config["name"], name)] = corner
            cases.append((config["name"], name, libs[0], cell, table,
                          (cell, corner, ports, rails, netlist, slew, load, folder, kit_root)))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        seconds = list(pool.map(run_second, [case[-1] for case in cases]))

    results = {}
    for (config_name, name, lib, cell, table, job), second in zip(cases, seconds):
        results[(config_name, name)] = (table, second)
        found = differences(table, second)
        problems += [f"{lib} {cell}: {problem}" for problem in found]
        print(f"crosscheck: {lib} {cell} at {job[5]} ns, {job[6]} pF: "
              + ", ".join(f"{kind} {table[kind]:.5g}/{second[kind]:.5g}" for kind in EDGES)
              + f" (Liberty/second run){'' if found else ', agree'}")
    for config_name, zero_name, forward_name in bias_pairs(conditions):
        zero, second_zero = results[(config_name, zero_name)]
        forward, second_forward = results[(config_name, forward_name)]
        found = speedup_differences(zero, forward, second_zero, second_forward)
        problems += [f"{config_name} {zero_name} to {forward_name}: {problem}" for problem in found]
    return len(cases), problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.crosscheck",
                                     description="one point of each Liberty file against a second simulation")
    parser.add_argument("configs", nargs="+", help="signoff configurations, whose corners name the Liberty files")
    parser.add_argument("--cell", default="kb_inv_1", help="parameter set, taken in the style of each configuration")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/crosscheck")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        count, problems = check(args.configs, args.cell, args.extracted, args.out, pdk_root(), args.jobs)
    except (CrossCheckError, CharError, ConfigError) as error:
        print(f"crosscheck: ERROR {error}")
        return 2
    for problem in problems:
        print(f"crosscheck: {problem}")
    print(f"crosscheck: {count} Liberty files, {len(problems)} differences over {TOLERANCE:.0%}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
