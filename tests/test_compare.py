import pytest

from kobiasgen.compare import CompareError, figures, interpolate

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
    from pathlib import Path

    from kobiasgen.libparse import parse, table
    library = parse(Path("lib/central_tt_zb.lib").read_text(), "lib")
    cell = next(group for group in library.children("cell") if group.names == ["kb_inv_1"])
    timing = next(pin for pin in cell.children("pin") if pin.names == ["Y"]).child("timing", "Y")
    values = figures("lib/central_tt_zb.lib", "kb_inv_1", 0.04, 0.004)
    assert values["delay_fall_ps"] == pytest.approx(table(timing, "cell_fall", "Y")[1][1] * 1e3)
    assert values["delay_rise_ps"] == pytest.approx(table(timing, "cell_rise", "Y")[1][1] * 1e3)
