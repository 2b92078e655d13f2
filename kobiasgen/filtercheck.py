import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import filterbench
from .calibration import CalibrationError, delta_of
from .cells import CellError, read_parameters
from .characterise import CharError, cores, deck_header, problem_lines, run_ngspice
from .config import ConfigError, base_of, pdk_root, read_config, read_ports, style_of, voltages

CORNER = "tt_zb"
HOLD_CORNER = "ff_fb"
MARGIN = 0.03          # fixed pulses and times this far inside each bound


def fixed_lines(cell, ports, rails, vdd, runs):
    """One run a pulse of fixed width; each prints X's furthest excursion from its rail."""
    lines = filterbench.stimulus_lines(cell, ports, rails, vdd, max(width for _, _, width in runs))
    lines += [".control", "set num_threads=1"]
    for name, polarity, width in runs:
        base, peak = (0, vdd) if polarity == "high" else (vdd, 0)
        stop = filterbench.stop_ns(2 * width, width)
        lines += [f"alterparam base={base}", f"alterparam peak={peak}", f"alterparam width={width:.6g}n", "reset",
                  f"tran {filterbench.STEP_NS}n {stop:.4g}n 0 {filterbench.STEP_NS}n",
                  f"meas tran swing {'max' if polarity == 'high' else 'min'} v(X_m) from={filterbench.START_NS}n "
                  f"to={stop:.4g}n",
                  f'echo "FIXED {name} $&swing"']
    return lines + [".endc"]


def tagged(text, tag, count):
    """{name: values} of the log's lines "TAG name value...", each with count numbers."""
    for line in problem_lines(text):
        raise CharError(f"ngspice: {line.strip()}")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [tag]:
            try:
                if len(fields) != count + 2:
                    raise ValueError
                found[fields[1]] = tuple(float(value) for value in fields[2:])
            except ValueError:
                raise CharError(f"unparsed line {line!r}") from None
    return found


def runs_of(widths):
    """(name, polarity, width in ns) just inside each bound of the bisection."""
    found = []
    for polarity in filterbench.POLARITIES:
        found.append((f"{polarity}_removed", polarity, widths[f"{polarity}_removed_ps"] * (1 - MARGIN) * 1e-3))
        found.append((f"{polarity}_passed", polarity, widths[f"{polarity}_passed_ps"] * (1 + MARGIN) * 1e-3))
    return found


def judge(text, runs, vdd):
    """Problems of the fixed runs: a pulse inside a removed bound that moves X past BAND, or one inside a
    passed bound that does not bring X within BAND of the other rail."""
    swings = {name: values[0] for name, values in tagged(text, "FIXED", 1).items()}
    problems = []
    for name, polarity, width in runs:
        if name not in swings:
            raise CharError(f"run {name} not printed")
        rest = 0.0 if polarity == "high" else vdd
        moved = abs(swings[name] - rest) / vdd
        kept = moved < filterbench.BAND if name.endswith("removed") else moved > 1 - filterbench.BAND
        if not kept:
            problems.append(f"{name} pulse of {width * 1e3:.1f} ps moves X by {moved:.0%} of vdd")
    return problems


def hold_check_lines(cell, ports, rails, vdd, holds):
    """G read at MARGIN before and after each hold time that ended inside the window."""
    lines = filterbench.hold_stimulus_lines(cell, ports, rails) + [".control", "set num_threads=1"]
    for name, a0, a1, ad in (("g1", 0, vdd, 0), ("g0", vdd, 0, vdd)):
        hold = holds[f"{name}_hold_ns"]
        if hold >= filterbench.HOLD_WINDOW_NS - filterbench.HOLD_START_NS:
            continue
        times = [filterbench.HOLD_START_NS + hold * (1 - MARGIN), filterbench.HOLD_START_NS + hold * (1 + MARGIN)]
        step = times[1] / 2000
        lines += [f"alterparam a0={a0}", f"alterparam a1={a1}", f"alterparam ad={ad}", "reset",
                  f"tran {step:.4g}n {times[1] * 1.01:.4g}n 0 {step:.4g}n",
                  f"meas tran {name}_before find v(xdut.G) at={times[0]:.6g}n",
                  f"meas tran {name}_after find v(xdut.G) at={times[1]:.6g}n",
                  f'echo "AROUND {name} $&{name}_before $&{name}_after"']
    return lines + [".endc"]


def judge_hold(text, holds, vdd):
    """Problems where G is out of its band just before its hold time ends, or still in it just after."""
    found = tagged(text, "AROUND", 2)
    problems = []
    for name in ("g1", "g0"):
        if holds[f"{name}_hold_ns"] >= filterbench.HOLD_WINDOW_NS - filterbench.HOLD_START_NS:
            continue
        if name not in found:
            raise CharError(f"G {name} around its hold time not printed")
        rail = vdd if name == "g1" else 0.0
        inside = [abs(level - rail) < filterbench.BAND * vdd for level in found[name]]
        if inside != [True, False]:
            problems.append(f"G {name} is {'inside' if inside[1] else 'outside'} its band "
                            f"{'after' if inside[1] else 'before'} its hold time of {holds[f'{name}_hold_ns']:.2f} ns")
    return problems


def check_hold(config, cell, netlist, folder, kit_root):
    """The guard-gate hold of the filter bench at HOLD_CORNER against G read around each hold time."""
    corner = dict(config["corners"][HOLD_CORNER], name=HOLD_CORNER)
    vdd = corner["vdd"]
    rails = voltages(config, HOLD_CORNER, style_of(cell))
    ports = [port for port, _ in read_ports(config["schematic"], cell)]
    # the forced copy of the subcircuit stands in the deck in place of the netlist
    models = [line for line in deck_header(cell, corner, netlist, kit_root) if not line.startswith(".include")]
    text = Path(netlist).read_text()
    holds = filterbench.run_hold(models, text, cell, ports, rails, vdd, folder, kit_root)
    status, log = run_ngspice(Path(folder) / "around", "\n".join(
        models + [filterbench.forced(text, cell)] + hold_check_lines(cell, ports, rails, vdd, holds) + [".end", ""]),
        kit_root)
    if status:
        raise CharError(f"{cell}: hold around: ngspice exit {status}")
    return holds, judge_hold(log, holds, vdd)


def check_cell(job):
    config_path, cell, netlist, folder, kit_root = job
    config = read_config(config_path)
    corner = dict(config["corners"][CORNER], name=CORNER)
    vdd = corner["vdd"]
    rails = voltages(config, CORNER, style_of(cell))
    ports = [port for port, _ in read_ports(config["schematic"], cell)]
    guess = filterbench.guess_of(delta_of(base_of(cell), read_parameters(base_of(cell))))
    header = deck_header(cell, corner, Path(netlist).resolve(), kit_root)
    widths = filterbench.run_filter(header, cell, ports, rails, vdd, guess, folder, kit_root)
    runs = runs_of(widths)
    status, log = run_ngspice(Path(folder) / "fixed", "\n".join(
        header + fixed_lines(cell, ports, rails, vdd, runs) + [".end", ""]), kit_root)
    if status:
        raise CharError(f"{cell}: fixed pulses: ngspice exit {status}")
    problems = judge(log, runs, vdd)
    holds, hold_problems = check_hold(config, cell, netlist, folder, kit_root)
    return cell, widths, holds, problems + hold_problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.filtercheck",
                                     description=f"each kb_ggf cell's pulse bounds at {CORNER} against fixed pulses "
                                     f"just inside them, and its guard-gate hold at {HOLD_CORNER} against G read "
                                     "just before and after it")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/filtercheck")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        kit_root = pdk_root()
        jobs = []
        for config_path in args.configs:
            config = read_config(config_path)
            for cell in config["cells"]:
                if base_of(cell).startswith("kb_ggf_"):
                    netlist = Path(args.extracted) / f"{cell}.spice"
                    if not netlist.is_file():
                        raise CharError(f"{netlist} not found: run signoff extract {config_path} first")
                    jobs.append((config_path, cell, netlist, Path(args.out) / cell, kit_root))
        if not jobs:
            raise CharError("no kb_ggf cell in " + ", ".join(args.configs))
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            done = list(pool.map(check_cell, jobs))
    except (CharError, ConfigError, CalibrationError, CellError) as error:
        print(f"filtercheck: ERROR {error}")
        return 2
    failed = 0
    for cell, widths, holds, problems in done:
        print(f"filtercheck: {cell} {CORNER}: removed up to {widths['high_removed_ps']:.1f} / "
              f"{widths['low_removed_ps']:.1f} ps, passed from {widths['high_passed_ps']:.1f} / "
              f"{widths['low_passed_ps']:.1f} ps (high / low pulses); {HOLD_CORNER}: G holds 1 for "
              f"{holds['g1_hold_ns']:.1f} ns and 0 for {holds['g0_hold_ns']:.1f} ns")
        for problem in problems:
            print(f"filtercheck: {cell}: {problem}")
        failed += bool(problems)
    print(f"filtercheck: {len(done)} cells, {failed} with a fixed pulse or a level of G against its bound")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
