import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kobiasgen.rules import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "checks" / "isolation.py"
SPEC = importlib.util.spec_from_file_location("isolation", SCRIPT)
isolation = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(isolation)

R = load()
SITE = 0.48
RING = R("nmosi.d")


# ROW BUILDERS
def ring(x, sites, strip=RING):
    """One isolated row from x with a wall at each end and a PMOS in the band."""
    right = x + sites * SITE
    return [
        ("nBuLay", (x - 1.0, 0, right + 1.0, 4.86)),
        ("NWell", (x - 1.0, 0, right + 1.0, strip)),
        ("NWell", (x - 1.0, 2.48, right + 1.0, 4.86)),
        ("NWell", (x - 1.0, 0, x - 1.0 + RING, 4.86)),
        ("NWell", (right + 1.0 - RING, 0, right + 1.0, 4.86)),
        ("Activ", (x + 0.24, 3.1, x + 1.04, 4.2)),
        ("pSD", (x + 0.24, 3.1, x + 1.04, 4.2)),
    ]


def nmos(x0, x1, top=2.04):
    return [("Activ", (x0, 1.24, x1, top))]


def tie(x0, x1, y0=1.24, y1=1.88):
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0, y0, x1, y1))]


def closed_row(x=0.0):
    return ring(x, 12) + tie(x + 0.24, x + 0.54) + nmos(x + 1.0, x + 1.8) + nmos(x + 2.4, x + 3.2) + nmos(x + 3.8, x + 5.0)


def far_row(x, distance):
    """Row whose only N+Activ ends the given distance from its only tie."""
    return ring(x, 45) + tie(x + 0.24, x + 0.54) + nmos(x + 1.0, x + 0.54 + distance, top=1.88)


def fill(layout, cell, shapes, cuts=()):
    regions = {}
    for name, box in shapes:
        regions.setdefault(name, kdb.Region()).insert(kdb.DBox(*box).to_itype(layout.dbu))
    for box in cuts:
        regions["NWell"] -= kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
    for name, region in regions.items():
        cell.shapes(layout.layer(*R.layer(name))).insert(region)


def write(tmp_path, *cells, cuts=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for number, shapes in enumerate(cells):
        fill(layout, layout.create_cell(f"row{number}"), shapes, cuts)
    path = tmp_path / "row.gds"
    layout.write(str(path))
    return path


def check(path):
    return isolation.check_layout(isolation.read_layout(path))


# RING CLOSURE
def test_closed_row_passes(tmp_path, capsys):
    assert isolation.main([str(write(tmp_path, closed_row()))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["well 1 at (-0.38, 0.62)-(6.14, 2.48): closed, 3 N+Activ, 1 ties",
                     "isolation: 1 isolated p-wells, 0 violations: PASS"]


@pytest.mark.parametrize("cut", [(2.0, -0.1, 2.48, 0.7), (2.0, 2.4, 2.48, 4.9),
                                 (-1.1, 1.0, -0.3, 2.0), (6.06, 1.0, 6.86, 2.0)],
                         ids=["bottom", "top", "left", "right"])
def test_open_ring_fails(tmp_path, capsys, cut):
    path = write(tmp_path, closed_row(), cuts=[cut])
    wells, violations = check(path)
    assert [(v.well, v.kind) for v in violations] == [(1, "open")]
    assert violations[0].box.touches(kdb.DBox(*cut))
    assert isolation.main([str(path)]) == 1
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith("well 1 at (-") and ": open near (" in first


@pytest.mark.parametrize("width, fails", [(0.615, True), (0.62, False)])
def test_ring_width(tmp_path, width, fails):
    shapes = ring(0, 12, strip=width) + tie(0.24, 0.54) + nmos(1.0, 1.8)
    wells, violations = check(write(tmp_path, shapes))
    assert [v.kind for v in violations] == (["narrow"] if fails else [])


# LATCH-UP
@pytest.mark.parametrize("distance, fails", [(20.5, True), (19.5, False)])
def test_tie_distance(tmp_path, distance, fails):
    wells, violations = check(write(tmp_path, far_row(0, distance)))
    assert [v.kind for v in violations] == (["latch-up"] if fails else [])


@pytest.mark.parametrize("other", ["neighbour", "substrate"])
def test_tie_outside_the_ring_does_not_count(tmp_path, other):
    shapes = ring(0, 12) + nmos(1.0, 5.0)
    if other == "neighbour":
        shapes += ring(7.76, 12) + tie(8.0, 8.3) + nmos(8.8, 9.6)
    else:
        shapes += tie(1.0, 1.3, -1.5, -1.2)
    wells, violations = check(write(tmp_path, shapes))
    assert all(well.closed for well in wells)
    assert [(v.well, v.kind) for v in violations] == [(1, "latch-up")]


@pytest.mark.parametrize("first, second, failing", [(20.5, 19.5, 1), (19.5, 20.5, 2)])
def test_worst_ring_is_named(tmp_path, first, second, failing):
    wells, violations = check(write(tmp_path, far_row(0, first) + far_row(23.6, second)))
    assert len(wells) == 2
    assert [(v.well, v.kind) for v in violations] == [(failing, "latch-up")]
    assert violations[0].box.inside(wells[failing - 1].box)


# CANNOT RUN
def test_missing_gds_cannot_run(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such GDS file" in result.stdout


def test_unreadable_gds_cannot_run(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert isolation.main([str(path)]) == 2
    assert "cannot read GDS" in capsys.readouterr().out


def test_two_top_cells_need_top(tmp_path, capsys):
    path = write(tmp_path, closed_row(), closed_row())
    assert isolation.main([str(path)]) == 2
    assert "2 top cells (row0, row1); name one with --top" in capsys.readouterr().out
    assert isolation.main([str(path), "--top", "row1"]) == 0


def test_no_isolated_well_cannot_run(tmp_path, capsys):
    plain = [("NWell", (-1.0, 2.48, 6.76, 4.86))] + tie(0.24, 0.54) + nmos(1.0, 5.0)
    assert isolation.main([str(write(tmp_path, plain))]) == 2
    assert "no isolated p-well" in capsys.readouterr().out
