import os
from pathlib import Path

import pytest

from kobiasgen.compare import LOAD_PF, SLEW_NS, CompareError, energy_problems, figures, interpolate

INDEX_1, INDEX_2 = [0.0, 1.0], [0.0, 2.0]
ROWS = [[1.0, 3.0], [5.0, 11.0]]


def test_interpolation_by_hand():
    # at (0.5, 1.0): rows mix 1, 3, 5, 11 with weights 0.25 each
    assert interpolate(INDEX_1, INDEX_2, ROWS, 0.5, 1.0) == pytest.approx(5.0)
    assert interpolate(INDEX_1, INDEX_2, ROWS, 1.0, 0.0) == pytest.approx(5.0)
    assert interpolate(INDEX_1, INDEX_2, ROWS, 0.0, 2.0) == pytest.approx(3.0)


def test_interpolation_keeps_the_axes_apart():
    assert interpolate(INDEX_1, INDEX_2, ROWS, 0.25, 0.0) != interpolate(INDEX_1, INDEX_2, ROWS, 0.0, 0.25)


@pytest.mark.parametrize("x, y", [(1.001, 1.0), (0.5, -0.001)])
def test_point_outside_the_table_fails(x, y):
    with pytest.raises(CompareError, match="outside"):
        interpolate(INDEX_1, INDEX_2, ROWS, x, y)


def test_missing_cell_fails():
    with pytest.raises(CompareError, match="no cell kb_nothing"):
        figures("lib/central_tt_zb.lib", "kb_nothing", 0.1, 0.01)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CompareError, match="not found"):
        figures(tmp_path / "absent.lib", "kb_inv_1", 0.1, 0.01)


def test_grid_point_is_the_table_entry():
    from kobiasgen.libparse import parse, table
    library = parse(Path("lib/central_tt_zb.lib").read_text(), "lib")
    cell = next(group for group in library.children("cell") if group.names == ["kb_inv_1"])
    timing = next(pin for pin in cell.children("pin") if pin.names == ["Y"]).child("timing", "Y")
    values = figures("lib/central_tt_zb.lib", "kb_inv_1", 0.04, 0.004)
    assert values["delay_fall_ps"] == pytest.approx(table(timing, "cell_fall", "Y")[1][1] * 1e3)
    assert values["delay_rise_ps"] == pytest.approx(table(timing, "cell_rise", "Y")[1][1] * 1e3)


# ENERGY AGAINST THE KIT
def kit_figures(cell, corner="typ_1p20V_25C"):
    from kobiasgen.compare import KIT_LIB
    return figures(Path(os.environ["PDK_ROOT"]) / KIT_LIB.format(corner), cell, SLEW_NS, LOAD_PF)


def test_inverter_energy_is_near_the_kits_at_one_point():
    # each edge of kb_inv_1 at tt_zb, 100 ps and 10 fF, against sg13g2_inv_1 at typ_1p20V_25C
    ours = figures("lib/central_tt_zb.lib", "kb_inv_1", SLEW_NS, LOAD_PF)
    assert energy_problems(ours, kit_figures("sg13g2_inv_1")) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_energy_fails(factor):
    kit = kit_figures("sg13g2_inv_1")
    ours = {edge: kit[edge] * factor for edge in ("energy_rise_fj", "energy_fall_fj")}
    assert len(energy_problems(ours, kit)) == 2


@pytest.mark.parametrize("ratio, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_energy_limit_in_both_orders(ratio, fails):
    kit = {"energy_rise_fj": 1.6, "energy_fall_fj": 1.5}
    ours = {"energy_rise_fj": 1.6 * ratio, "energy_fall_fj": 1.5}
    assert bool(energy_problems(ours, kit, factor=1.5)) == fails


def test_a_negative_arc_energy_fails():
    kit = {"energy_rise_fj": 1.6, "energy_fall_fj": 1.5}
    assert energy_problems({"energy_rise_fj": 1.6, "energy_fall_fj": -0.5}, kit)
