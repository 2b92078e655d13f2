import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kobiasgen.config import ConfigError, read_merged  # noqa: E402
from kobiasgen.rules import RuleError, load, read_text  # noqa: E402

RAILS = ("VDD", "VSS")


class TracksError(Exception):
    pass


# READING

def read_stripes(path):
    """units, rows [(y, x0, x1)], Metal3 tracks [y] and special boxes {net: [(x0, y0, x1, y1)]}
    from the file of block/stripes.tcl, in database units."""
    lines = read_text(path, TracksError).splitlines()
    units, rows, tracks, boxes = None, [], [], {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if line.startswith("#"):
            continue
        try:
            if words[0] == "units" and len(words) == 2:
                units = int(words[1])
            elif words[0] == "row" and len(words) == 5:
                rows.append(tuple(int(word) for word in words[2:]))
            elif words[0] == "track" and len(words) == 2:
                tracks.append(int(words[1]))
            elif words[0] == "box" and len(words) == 6:
                boxes.setdefault(words[1], []).append(tuple(int(word) for word in words[2:]))
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise TracksError(f"{path}:{number}: cannot read {line!r}") from None
    for what, found in (("units", units), ("row", rows), ("track", tracks)):
        if not found:
            raise TracksError(f"{path}: no {what} line")
    return units, sorted(rows), sorted(tracks), boxes


# COUNTING

def distance(box, other):
    dx = max(0, other[0] - box[2], box[0] - other[2])
    dy = max(0, other[1] - box[3], box[1] - other[3])
    return math.hypot(dx, dy)


def free_tracks(tracks, boxes, x0, x1, width, space):
    """Tracks on which a wire of the width from x0 to x1 keeps the space from every box."""
    free = []
    for y in tracks:
        wire = (x0, y - width / 2, x1, y + width / 2)
        if all(distance(wire, box) >= space for box in boxes):
            free.append(y)
    return free


def row_pairs(rows, tracks, boxes, width, space):
    """[(y0, tracks, free, stripe tracks)] for each pair of rows that share a VDD rail, lowest first.
    A stripe track is one that a box runs along for the whole row."""
    pairs = []
    for index in range(0, len(rows) - 1, 2):
        (y0, x0, x1), (y1, _, _) = rows[index], rows[index + 1]
        top = 2 * y1 - y0
        inside = [y for y in tracks if y0 <= y < top]
        stripes = {y for y in inside for box in boxes if box[1] < y < box[3] and box[0] <= x0 and box[2] >= x1}
        pairs.append((y0, len(inside), len(free_tracks(inside, boxes, x0, x1, width, space)), len(stripes)))
    if not pairs:
        raise TracksError("fewer than two rows, so no row pair")
    return pairs


def least(pairs):
    """The pair with the fewest free tracks, the lowest among equals."""
    return min(pairs, key=lambda pair: (pair[2], pair[0]))


def bias_nets(config):
    nets = [net for net in config.get("library", {}).get("joined", []) if net not in RAILS]
    if not nets:
        raise TracksError("the configuration joins no bias net")
    return nets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/tracks.py",
                                     description="Metal3 tracks that the bias stripes leave free in each row pair")
    parser.add_argument("config", help="signoff configuration of the block, which names the bias nets")
    parser.add_argument("stripes", help="file written by block/stripes.tcl")
    args = parser.parse_args(argv)
    try:
        R = load()
        nets = bias_nets(read_merged(args.config))
        units, rows, tracks, boxes = read_stripes(args.stripes)
        missing = [net for net in nets if net not in boxes]
        if missing:
            raise TracksError(f"{args.stripes}: no Metal3 stripe of {' '.join(missing)}")
        bias = [box for net in nets for box in boxes[net]]
        pairs = row_pairs(rows, tracks, bias, R("Mn.a") * units, R("Mn.b") * units)
    except (ConfigError, RuleError, TracksError) as error:
        print(f"tracks: ERROR {error}", file=sys.stderr)
        return 2
    y0, total, free, stripes = least(pairs)
    print(f"tracks: {len(pairs)} row pairs; fewest free Metal3 tracks {free} of {total} "
          f"beside {stripes} stripes of {' '.join(nets)} (pair at y = {y0 / units:g} um)")
    lost = [pair for pair in pairs if pair[1] - pair[2] != pair[3]]
    for y0, total, free, stripes in lost:
        print(f"tracks: pair at y = {y0 / units:g} um: {total - free - stripes} tracks lost beside {stripes} stripes")
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main())
