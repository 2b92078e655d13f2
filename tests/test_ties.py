import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kobiasgen import rows
from kobiasgen.cells import Cell
from kobiasgen.rules import load

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))
import isolation  # noqa: E402

R = load()
LOGIC = ["kb_inv_1", "kb_inv_8"]


def drawn(base, style, tmp_path):
    cell = Cell(base, style, R)
    path = tmp_path / f"{cell.name}.gds"
    cell.draw().write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, name):
    index = layout.find_layer(*R.layer(name))
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def labelled(layout, cell, layer, text):
    """The merged shapes of a layer that hold the text of its label purpose."""
    index = layout.find_layer(*R.layer(f"{layer}_text"))
    points = [shape.text_pos for shape in cell.shapes(index).each(kdb.Shapes.STexts) if shape.text_string == text]
    shapes = region(layout, cell, layer)
    return kdb.Region([polygon for polygon in shapes.each() if any(polygon.inside(point) for point in points)])


def strapped_tie_contacts(layout, cell, style):
    """Cont of P+ ties in the p-well (isolated) or substrate (plain) under the Metal1 of VPW or VSS."""
    get = lambda name: region(layout, cell, name)  # noqa: E731
    well = get("nBuLay") - get("NWell") if style == "isolated" else kdb.Region(cell.bbox()) - get("NWell") - get("nBuLay")
    ties = get("Activ") & get("pSD") & well
    contacts = get("Cont").inside(ties)
    if style == "isolated":
        track = labelled(layout, cell, "Metal3", "VPW")
        pads = get("Metal2").interacting(get("Via2").inside(track))
        metal1 = get("Metal1").interacting(get("Via1").inside(pads))
    else:
        metal1 = get("Metal1").interacting(labelled(layout, cell, "Metal1", "VSS"))
    return contacts, contacts.inside(metal1)


@pytest.mark.parametrize("style", ["isolated", "plain"])
@pytest.mark.parametrize("base", ["kb_biastap", "kb_endcap"])
def test_tap_and_endcap_hold_a_strapped_ptie(base, style, tmp_path):
    layout, cell = drawn(base, style, tmp_path)
    contacts, strapped = strapped_tie_contacts(layout, cell, style)
    assert contacts.count() >= 1
    assert strapped.count() == contacts.count()


def test_tie_probe_sees_a_missing_strap(tmp_path):
    layout, cell = drawn("kb_biastap", "isolated", tmp_path)
    via1 = layout.find_layer(*R.layer("Via1"))
    cell.shapes(via1).clear()
    contacts, strapped = strapped_tie_contacts(layout, cell, "isolated")
    assert contacts.count() >= 1 and strapped.count() == 0


# LONG ROW
@pytest.fixture(scope="module")
def long_row(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for base in ["kb_endcap", "kb_biastap"] + LOGIC:
        Cell(base, "isolated", R).draw().write(folder / f"{base}.gds")
    members = rows.long_members(LOGIC, "kb_biastap", folder, R)
    path = folder / "row_long.gds"
    rows.row("row_long", members, folder, R, "kb_endcap").write_gds(str(path))
    return path, members


def without_pwell_tie(path, base):
    """The row with the P+ Activ of the cell's p-well removed from that cell."""
    layout = isolation.read_layout(path)
    cell = layout.cell(base)
    activ = layout.find_layer(*R.layer("Activ"))
    well = region(layout, cell, "nBuLay") - region(layout, cell, "NWell")
    for shape in list(cell.shapes(activ).each()):
        if kdb.Region(shape.polygon).inside(well).count():
            cell.shapes(activ).erase(shape)
    return layout


def test_long_row_is_longer_than_two_lub(long_row):
    path, members = long_row
    layout = isolation.read_layout(path)
    assert layout.top_cell().dbbox().width() > 2 * R("LU.b")
    assert members.count("kb_biastap") == 1


def test_long_row_passes(long_row):
    wells, violations = isolation.check_layout(isolation.read_layout(long_row[0]), rules=R)
    assert len(wells) == 1 and violations == []


@pytest.mark.parametrize("base", ["kb_biastap", "kb_endcap"])
def test_long_row_needs_each_tie(long_row, base):
    wells, violations = isolation.check_layout(without_pwell_tie(long_row[0], base), rules=R)
    assert [violation.kind for violation in violations] == ["latch-up"]
