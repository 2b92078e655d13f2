import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .cells import read_parameters
from .characterise import CharError, cores
from .config import ConfigError, extracted_cell, pdk_root, read_config, write_files
from .retention import RetentionError, bench_of, failing, simulate

BENCH = "coupling"
STEPS = ("qn1_fall_step", "qn0_rise_step", "qn1_fall_step_sold", "qn0_rise_step_sold")
NETS = ("cnet1_ff", "cnet0_ff", "cnet1_sold_ff", "cnet0_sold_ff")
REACH = 0.5                  # largest ratio the search tries
SEARCH_STEPS = 7             # bisections: REACH / 2**7 = 0.004
HAND_RATIO = 0.05            # small droop, where the step is vdd * ratio within HAND_TOLERANCE
HAND_TOLERANCE = 0.25
SOLD_SHARE = 0.8             # the sold ratio is at most this share of the least limit found
DOC = "doc/datasheets/kb_tspc_1_coupling.rst"


class CouplingError(RetentionError):
    pass


# SEARCH
def search(run):
    """Largest ratio at which every row holds, from a bisection between 0 and REACH; run(ratio)
    gives the failing rows. A cell that fails at the smallest ratio tried gives 0."""
    low, high = 0.0, REACH
    if not run(high):
        return high
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    return low


def hand_problems(values, ratio):
    """Each step of the bench against the hand's charge sharing: a step of vdd * ratio."""
    problems = []
    for name in STEPS:
        if abs(values[name] / ratio - 1) > HAND_TOLERANCE:
            problems.append(f"{name} {values[name]:.4g} of vdd, hand {ratio:g}")
    return problems


def corner_job(job):
    deck, rows, cell, corner, netlist, kit_root, folder = job
    names = list(rows) + list(STEPS) + list(NETS)
    runs = []

    def run(ratio):
        values = simulate(deck, names, cell, corner, netlist, kit_root, folder / f"ratio_{len(runs):02d}",
                          corner["tclk"], {"ratio": ratio})
        runs.append((ratio, values))
        return failing(values, rows)

    best = search(run)
    hand = simulate(deck, names, cell, corner, netlist, kit_root, folder / "hand", corner["tclk"],
                    {"ratio": HAND_RATIO})
    beyond = sorted((ratio, index) for index, (ratio, _) in enumerate(runs) if ratio > best)
    worst = failing(runs[beyond[0][1]][1], rows) if beyond else []
    return corner["name"], best, worst[:1], hand, hand_problems(hand, HAND_RATIO)


def study(config_path, extracted, out, kit_root, jobs):
    config = read_config(config_path)
    deck, rows = bench_of(config_path, BENCH)
    cell, netlist = extracted_cell(config, config_path, "kb_tspc_1", extracted)
    work = []
    for name, corner in config["corners"].items():
        if "tclk" not in corner:
            raise CouplingError(f"{config_path}: corner {name} has no params.tclk")
        work.append((deck, rows, cell, dict(corner, name=name), netlist.resolve(), kit_root,
                     Path(out) / config["name"] / name))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        return config["name"], cell, list(pool.map(corner_job, work))


def sold_problems(results, sold):
    least = min(best for _, best, _, _, _ in results)
    if sold > SOLD_SHARE * least:
        return [f"sold coupling ratio {sold:g} exceeds {SOLD_SHARE:g} of the least limit found, {least:.3g}"]
    return []


def rst(studies, command, sold):
    lines = [f".. written by {command}; do not edit", ""]
    for name, cell, results in studies:
        title = f"{cell} ({name})"
        lines += [title, "-" * len(title), "",
                  f".. list-table:: Coupling limit, sold ratio {sold:g}", "   :header-rows: 1", "",
                  "   * - corner", "     - limit Cc / (Cc + C)", "     - first row lost past it",
                  "     - C of the net, QN at 1 / 0, lightest load (fF)",
                  "     - the same at the sold load (fF)",
                  f"     - step at ratio {HAND_RATIO:g}, QN at 1 / 0, lightest load (share of vdd)",
                  "     - the same at the sold load"]
        for corner, best, worst, hand, _ in results:
            lines += [f"   * - {corner}", f"     - {best:.3f}", f"     - {worst[0] if worst else 'none'}",
                      f"     - {hand['cnet1_ff']:.2f} / {hand['cnet0_ff']:.2f}",
                      f"     - {hand['cnet1_sold_ff']:.2f} / {hand['cnet0_sold_ff']:.2f}",
                      f"     - {hand['qn1_fall_step']:.4f} / {hand['qn0_rise_step']:.4f}",
                      f"     - {hand['qn1_fall_step_sold']:.4f} / {hand['qn0_rise_step_sold']:.4f}"]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.coupling",
                                     description="largest coupling ratio on kb_tspc_1's floating QN at every "
                                                 "corner, against the coupling bench's spec rows")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/coupling")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        kit_root = pdk_root()
        sold = float(read_parameters("kb_tspc_1")["operating"]["coupling_ratio"])
        studies = [study(path, args.extracted, args.out, kit_root, args.jobs) for path in args.configs]
    except (CharError, ConfigError, KeyError, ValueError) as error:
        print(f"coupling: ERROR {error}", file=sys.stderr)
        return 2
    command = "python3 -m kobiasgen.coupling " + " ".join(args.configs)
    write_files({args.doc: rst(studies, command, sold)})
    problems = []
    for name, cell, results in studies:
        for corner, best, worst, hand, hand_wrong in results:
            print(f"coupling: {cell} {corner}: limit {best:.3f}, steps at {HAND_RATIO:g} "
                  + ", ".join(f"{name} {hand[name]:.4f}" for name in STEPS))
            problems += [f"{cell} {corner}: {problem}" for problem in hand_wrong]
        problems += [f"{cell}: {problem}" for problem in sold_problems(results, sold)]
    for problem in problems:
        print(f"coupling: FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    from kobiasgen.coupling import main as package_main
    sys.exit(package_main())
