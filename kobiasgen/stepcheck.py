import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .characterise import TABLES, CharError, cores, grid, logic_of, point_entries, simulate
from .config import ConfigError, pdk_root, read_config, style_of, voltages

LIMIT = 0.01                 # of the 1 ps result, for every table entry
CELLS = ["kb_inv_1", "kb_inv_8"]
WHERE_HELD = ["kb_maj3_1", "kb_ggf_500", "kb_ggf_180"]   # checked where the configuration holds them
CORNERS = ["tt_zb", "ss_fb"]


def sample_points(slews, loads):
    """The four corners of the table and its middle point."""
    last_i, last_j = len(slews) - 1, len(loads) - 1
    return [(0, 0), (0, last_j), (last_i, 0), (last_i, last_j), (last_i // 2, last_j // 2)]


def differences(reference, candidate, limit=LIMIT):
    """Entries of candidate that lie more than limit from reference, as (point, name, reference, candidate)."""
    if set(reference) != set(candidate):
        raise CharError(f"points differ: {sorted(set(reference) ^ set(candidate))}")
    found = []
    for point in sorted(reference):
        for name in TABLES:
            if name not in reference[point] or name not in candidate[point]:
                raise CharError(f"point {point}: no {name}")
            ours, theirs = candidate[point][name], reference[point][name]
            if abs(ours - theirs) > limit * abs(theirs):
                found.append((point, name, theirs, ours))
    return found


def worst_entry(reference, candidate):
    """(relative move, point, name) of the entry that moved most."""
    return max((abs(candidate[point][name] / reference[point][name] - 1), point, name)
               for point in reference for name in TABLES)


def run_case(job):
    config, cell, corner_name, extracted, out, root, reference, points = job
    corner = dict(config["corners"][corner_name], name=corner_name)
    rails = voltages(config, corner_name, style_of(cell))
    folder = Path(out) / corner_name / cell / ("reference" if reference else "adaptive")
    started = time.monotonic()
    logic, values, leakage, sides = simulate(cell, corner, rails, Path(extracted) / f"{cell}.spice", folder, root,
                                             config["schematic"], points, reference)
    seconds = time.monotonic() - started
    slews, loads, drive = grid(logic.params)
    entries = {}
    for arc in logic.arcs:
        side = arc.sides[sides[arc.pin][0]]
        for i, j in points:
            entries[(arc.pin, i, j)] = point_entries(values, leakage, logic, arc, side, i, j, slews[i], loads[j], drive,
                                                     corner["vdd"], reference)
    return cell, corner_name, reference, entries, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.stepcheck",
                                     description="table entries with the characteriser's time steps and settle "
                                                 "against 1 ps steps and, for a cell of one input, the longer "
                                                 "settle")
    parser.add_argument("config")
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--all-points", action="store_true", help="every table point, not only corners and middle")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/stepcheck")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        root = pdk_root()
        config = read_config(args.config)
        if args.cells == CELLS:
            args.cells = CELLS + [cell for cell in WHERE_HELD if cell in config["cells"]]
        jobs = []
        for cell in args.cells:
            if cell not in config["cells"] or logic_of(cell) is None:
                raise CharError(f"{cell} is no logic cell of {args.config}")
            slews, loads, _ = grid(logic_of(cell).params)
            points = ([(i, j) for i in range(len(slews)) for j in range(len(loads))] if args.all_points
                      else sample_points(slews, loads))
            for corner in args.corners:
                if corner not in config["corners"]:
                    raise CharError(f"corner {corner} is not in {args.config}")
                jobs += [(config, cell, corner, args.extracted, args.out, root, reference, points)
                         for reference in (True, False)]
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(run_case, jobs))
    except (CharError, ConfigError) as error:
        print(f"stepcheck: ERROR {error}", file=sys.stderr)
        return 2

    found = 0
    runs = {(cell, corner, reference): (entries, seconds) for cell, corner, reference, entries, seconds in results}
    for cell in args.cells:
        for corner in args.corners:
            reference, slow = runs[(cell, corner, True)]
            candidate, fast = runs[(cell, corner, False)]
            worst, point, name = worst_entry(reference, candidate)
            print(f"stepcheck: {cell} {corner}: {slow:.1f} s at 1 ps, {fast:.1f} s adaptive, "
                  f"worst entry {100 * worst:.3f} % ({name} at {point})")
            for point, name, theirs, ours in differences(reference, candidate):
                print(f"stepcheck: {cell} {corner} point {point} {name}: {ours:.6g} against {theirs:.6g} at 1 ps")
                found += 1
    print(f"stepcheck: {found} entries over {100 * LIMIT:g} %")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
