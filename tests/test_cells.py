import ast
from pathlib import Path

import gdstk
import pytest

from kobiasgen import build
from kobiasgen.cells import Cell, CellError, bases
from kobiasgen.layout import CellLayout
from kobiasgen.rules import load
from kobiasgen.template import Template
from kobiasgen.views import cdl, lef

R = load()
PACKAGE = Path(__file__).resolve().parents[1] / "kobiasgen"
DRAWING = [PACKAGE / "template.py", *sorted((PACKAGE / "cells").glob("*.py"))]


def shapes(layout, name):
    layer, datatype = R.layer(name)
    return [polygon.bounding_box() for polygon in layout.cell.polygons
            if polygon.layer == layer and polygon.datatype == datatype]


@pytest.mark.parametrize("path", DRAWING, ids=lambda path: path.name)
def test_drawing_code_has_no_length_literal(path):
    literals = [node for node in ast.walk(ast.parse(path.read_text()))
                if isinstance(node, ast.Constant) and isinstance(node.value, float)]
    assert [(node.lineno, node.value) for node in literals] == []


def test_literal_scan_sees_a_planted_length(tmp_path):
    planted = "def draw(layout):\n    layout.rect('Metal1', 0, 0, 0.16, 1)\n"
    literals = [node for node in ast.walk(ast.parse(planted))
                if isinstance(node, ast.Constant) and isinstance(node.value, float)]
    assert len(literals) == 1


@pytest.mark.parametrize("base", bases())
def test_plain_cell_has_no_vpw(base):
    cell = Cell(base, "plain", R)
    assert "VPW" not in cell.ports
    assert "VPW" not in cdl(cell)
    layout = cell.draw()
    assert "VPW" not in lef(layout, cell.ports)
    assert not shapes(layout, "nBuLay")
    assert {label.text for label in layout.cell.labels if (label.layer, label.texttype) == R.layer("Substrate_text")} == {"VSS"}


def test_plain_nmos_body_is_vss():
    text = cdl(Cell("kb_inv_1", "plain", R))
    assert "MN0 Y A VSS VSS sg13_lv_nmos" in text
    assert "MN0 Y A VSS VPW sg13_lv_nmos" in cdl(Cell("kb_inv_1", "isolated", R))


@pytest.mark.parametrize("base", bases())
def test_isolated_overhangs(base):
    layout = Cell(base, "isolated", R).draw()
    width, side = layout.boundary.width, R("well_side_overhang")
    (x0, y0), (x1, y1) = shapes(layout, "nBuLay")[0]
    if Cell(base, "isolated", R).params["drawer"] != "endcap":
        assert x0 == pytest.approx(-side)
    assert x1 == pytest.approx(width + side)
    assert y0 == pytest.approx(0) and y1 == pytest.approx(R("row_height") + R("well_top_overhang"))
    nwell = gdstk.boolean([gdstk.rectangle(*box) for box in shapes(layout, "NWell")], [], "or")
    active = [gdstk.rectangle(*box) for box in shapes(layout, "Activ")]
    in_pwell = gdstk.boolean(active, nwell, "not")
    for polygon in in_pwell:
        (ax0, _), (ax1, _) = polygon.bounding_box()
        assert ax0 >= R("iso_side_margin") - 1e-9 and width - ax1 >= R("iso_side_margin") - 1e-9


def test_cdl_is_written_without_drawing(monkeypatch):
    def refuse(self):
        raise AssertionError("the CDL writer drew the layout")
    monkeypatch.setattr(Cell, "draw", refuse)
    assert ".SUBCKT kb_inv_1 A Y VDD VSS VNW VPW" in cdl(Cell("kb_inv_1", "isolated", R))


def test_lef_pins_follow_ports():
    cell = Cell("kb_inv_1", "isolated", R)
    text = lef(cell.draw(), cell.ports)
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == cell.ports


def test_lef_refuses_undrawn_port():
    cell = Cell("kb_inv_1", "isolated", R)
    with pytest.raises(ValueError, match="differ in EXTRA"):
        lef(cell.draw(), cell.ports + ["EXTRA"])


def test_unknown_style_fails():
    with pytest.raises(CellError, match="style 'deep'"):
        Cell("kb_inv_1", "deep", R)


def test_missing_parameter_set_fails():
    with pytest.raises(CellError, match="parameter set.*not found"):
        Cell("kb_nothing", "isolated", R)


def test_garbled_parameter_set_fails(tmp_path):
    (tmp_path / "kb_bad.toml").write_text('drawer = "inverter"\nsites = \n')
    with pytest.raises(CellError, match="kb_bad"):
        Cell("kb_bad", "isolated", R, folder=tmp_path)


def test_finger_wider_than_band_fails(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "cells" / "kb_inv_1.toml").read_text()
    (tmp_path / "kb_wide.toml").write_text(text.replace('w = "0.80"', 'w = "0.90"'))
    with pytest.raises(ValueError, match="wider than its band"):
        Cell("kb_wide", "isolated", R, folder=tmp_path).draw()


def test_finger_on_the_band_draws(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "cells" / "kb_inv_1.toml").read_text()
    (tmp_path / "kb_full.toml").write_text(text.replace('w = "0.80"', 'w = "0.85"'))
    Cell("kb_full", "isolated", R, folder=tmp_path).draw()


def test_unquoted_size_fails(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "cells" / "kb_inv_1.toml").read_text()
    (tmp_path / "kb_float.toml").write_text(text.replace('w = "0.80"', "w = 0.8"))
    with pytest.raises(ValueError, match="quoted size"):
        Cell("kb_float", "isolated", R, folder=tmp_path)


def test_build_unknown_cell_writes_nothing(tmp_path, capsys):
    assert build.main(["kb_nothing", "--out", str(tmp_path / "out")]) == 2
    assert "no parameter set for kb_nothing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# SIDE EDGES
def framed(*shapes, sites=4):
    """A plain frame of some sites with Metal1 rectangles (x0, y0, x1, y1) in um."""
    layout = CellLayout("kb_sides", R)
    Template(R).frame(layout, sites, "plain")
    for box in shapes:
        layout.rect("Metal1", *box)
    return layout


def sides(*shapes):
    return Template(R).side_problems(framed(*shapes))


NEAR, FAR, RUN, STEP = R("M1.b") / 2, R("M1.e") / 2, R("M1.e_cr"), R("grid")
WIDTH = 4 * R("site_width")


def test_short_run_at_half_m1b_passes():
    assert sides((NEAR, 1, NEAR + 0.5, 1 + RUN), (WIDTH - NEAR - 0.5, 1, WIDTH - NEAR, 1 + RUN)) == []


@pytest.mark.parametrize("box, side", [((NEAR - STEP, 1, 0.6, 1.5), "left"),
                                       ((WIDTH - 0.6, 1, WIDTH - NEAR + STEP, 1.5), "right")])
def test_one_step_inside_half_m1b_fails(box, side):
    (problem,) = sides(box)
    assert f"from the {side} edge, under half of M1.b" in problem


def test_long_run_at_half_m1e_passes():
    assert sides((FAR, 1, 0.7, 1 + RUN + STEP), (WIDTH - 0.7, 1, WIDTH - FAR, 1 + RUN + STEP)) == []


@pytest.mark.parametrize("box, side", [((FAR - STEP, 1, 0.7, 1 + RUN + STEP), "left"),
                                       ((WIDTH - 0.7, 1, WIDTH - FAR + STEP, 1 + RUN + STEP), "right")])
def test_long_run_one_step_inside_half_m1e_fails(box, side):
    (problem,) = sides(box)
    assert f"more than M1.e_cr, {FAR - STEP:.3f} um from the {side} edge" in problem


def test_narrow_long_run_inside_half_m1e_fails():
    # a narrow line may face a wide one of the neighbour's
    (problem,) = sides((NEAR, 1, NEAR + R("M1.a"), 1 + RUN + STEP))
    assert "more than M1.e_cr" in problem


def test_run_of_touching_shapes_counts_as_one():
    (problem,) = sides((NEAR, 1, 0.6, 1 + RUN / 2), (NEAR, 1 + RUN / 2, 0.6, 1 + RUN + STEP))
    assert "more than M1.e_cr" in problem


def test_rails_cross_the_side_edges():
    assert sides() == []


def test_side_check_needs_a_boundary():
    with pytest.raises(ValueError, match="no boundary"):
        Template(R).side_problems(CellLayout("kb_sides", R))


def test_draw_refuses_a_side_problem(monkeypatch):
    monkeypatch.setattr(Template, "side_problems", lambda self, layout: ["Metal1 too near"])
    with pytest.raises(CellError, match="kb_inv_1: Metal1 too near"):
        Cell("kb_inv_1", "isolated", R).draw()
