import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kobiasgen.rules import RuleError, load  # noqa: E402

DISC_SIDES = 256


class IsolationError(Exception):
    pass


@dataclass
class Violation:
    well: int
    kind: str
    box: kdb.DBox
    text: str


@dataclass
class Well:
    number: int
    box: kdb.DBox
    closed: bool
    nplus: int
    ties: int
    violations: list = field(default_factory=list)


# INPUT
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise IsolationError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise IsolationError(f"{path}: cannot read GDS ({error})") from None
    return layout


def top_cell(layout, top=None):
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise IsolationError(f"no cell named {top!r}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise IsolationError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise IsolationError(f"{len(tops)} top cells ({names}); name one with --top")
    return tops[0]


def flat(layout, cell, rules, name):
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.begin_shapes(cell, index))


# GEOMETRY
def to_dbu(value, dbu):
    return int(round(value / dbu))


def disc(radius):
    # Vertices are truncated toward the centre, so the polygon stays inside the circle and
    # a growth by it errs strict; the four axis points are exact.
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def number_text(value, places):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def box_text(box, dbu):
    places = max(0, round(-math.log10(dbu)))
    corners = [number_text(value, places) for value in (box.left, box.bottom, box.right, box.top)]
    return f"({corners[0]}, {corners[1]})-({corners[2]}, {corners[3]})"


# CHECK
def check_layout(layout, top=None, rules=None):
    rules = load() if rules is None else rules
    cell = top_cell(layout, top)
    dbu = layout.dbu
    ring_width = to_dbu(rules("nmosi.d"), dbu)
    reach = to_dbu(rules("LU.b"), dbu)

    # derived layers
    activ, psd, nwell, nbulay = (flat(layout, cell, rules, name) for name in ("Activ", "pSD", "NWell", "nBuLay"))
    # The frame only has to keep the outer PWell in one piece; twice the ring width also keeps
    # the ring growth of an edge well inside it.
    frame = kdb.Region(cell.bbox().enlarged(2 * ring_width, 2 * ring_width))
    pwell = frame - nwell
    iso_activ = activ & nbulay & pwell
    nplus = activ - psd
    ties = activ & psd & pwell
    deep_nwell = nwell & nbulay

    # isolated p-wells
    # An open ring merges its p-well with the PWell outside, and two open rings merge with each
    # other, so each piece over nBuLay that holds Iso-PWell-Activ is reported as its own well.
    pieces = []
    for polygon in pwell.overlapping(iso_activ).each():
        region = kdb.Region(polygon)
        outside = region - nbulay
        for inner in (region & nbulay).overlapping(iso_activ).each():
            pieces.append((kdb.Region(inner), outside))
    if not pieces:
        raise IsolationError(f"{cell.name}: no isolated p-well (no Activ in PWell over nBuLay)")
    pieces.sort(key=lambda piece: (piece[0].bbox().bottom, piece[0].bbox().left))

    wells, violations = [], []
    for number, (inner, outside) in enumerate(pieces, 1):
        nplus_here = nplus & inner
        ties_here = ties & inner
        well = Well(number, inner.bbox().to_dtype(dbu), outside.is_empty(),
                    nplus_here.count(), ties_here.count())

        # ring closure
        grown = inner.sized(ring_width)
        if not well.closed:
            leak = outside & grown
            if leak.is_empty():
                leak = inner
            where = leak.bbox().to_dtype(dbu)
            spots = ", ".join(box_text(polygon.bbox().to_dtype(dbu), dbu) for polygon in leak.each())
            well.violations.append(Violation(number, "open", where, f"open near {spots}"))
        else:
            gap = grown - inner - deep_nwell
            if not gap.is_empty():
                where = gap.bbox().to_dtype(dbu)
                text = f"NWell over nBuLay narrower than nmosi.d {rules('nmosi.d'):g} um near {box_text(where, dbu)}"
                well.violations.append(Violation(number, "narrow", where, text))

        # latch-up
        far = nplus_here - ties_here.minkowski_sum(disc(reach))
        if not far.is_empty():
            where = far.bbox().to_dtype(dbu)
            if ties_here.is_empty():
                text = f"no P+ tie in this well for the N+Activ at {box_text(where, dbu)}"
            else:
                text = f"N+Activ farther than LU.b {rules('LU.b'):g} um from the ties of this well at {box_text(where, dbu)}"
            well.violations.append(Violation(number, "latch-up", where, text))

        wells.append(well)
        violations.extend(well.violations)
    return wells, violations


# REPORT
def report(wells, violations, dbu):
    lines = []
    for well in wells:
        state = "closed" if well.closed else next(v.text for v in well.violations if v.kind == "open")
        parts = [f"{state}, {well.nplus} N+Activ, {well.ties} ties"]
        parts += [v.text for v in well.violations if v.kind != "open"]
        lines.append(f"well {well.number} at {box_text(well.box, dbu)}: {'; '.join(parts)}")
    verdict = "FAIL" if violations else "PASS"
    lines.append(f"isolation: {len(wells)} isolated p-wells, {len(violations)} violations: {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="checks/isolation.py",
                                     description="isolated p-well rings and latch-up ties inside each ring")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        layout = read_layout(args.gds)
        wells, violations = check_layout(layout, args.top)
    except (IsolationError, RuleError) as error:
        print(f"isolation: ERROR {error}")
        return 2
    for line in report(wells, violations, layout.dbu):
        print(line)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
