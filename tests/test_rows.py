import sys
from pathlib import Path

import pytest

from kobiasgen import rows
from kobiasgen.cells import Cell, CellError
from kobiasgen.rules import load

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))
import isolation  # noqa: E402

R = load()


@pytest.fixture()
def gds_folder(tmp_path):
    for base in ("kb_endcap", "kb_biastap", "kb_inv_1"):
        Cell(base, "isolated", R).draw().write(tmp_path / f"{base}.gds")
    return tmp_path


def check_row(folder, members, tmp_path):
    path = tmp_path / "row.gds"
    rows.row("row", members, folder, R, "kb_endcap").write_gds(str(path))
    return isolation.check_layout(isolation.read_layout(path), rules=R)


def test_row_between_endcaps_is_closed(gds_folder, tmp_path):
    wells, violations = check_row(gds_folder, ["kb_biastap", "kb_inv_1"], tmp_path)
    assert len(wells) == 1 and wells[0].closed and violations == []


def test_right_endcap_is_flipped(gds_folder, tmp_path):
    library = rows.row("row", ["kb_inv_1"], gds_folder, R, "kb_endcap")
    top = next(cell for cell in library.cells if cell.name == "row")
    last = top.references[-1]
    assert last.x_reflection and last.rotation == pytest.approx(3.14159265, abs=1e-6)
    first, middle = top.references[0], top.references[1]
    total = 2 * rows.boundary_width(first.cell, R) + rows.boundary_width(middle.cell, R)
    assert first.bounding_box()[0][0] == pytest.approx(0)
    assert last.bounding_box()[1][0] == pytest.approx(total)


def test_missing_cell_gds_fails(gds_folder):
    with pytest.raises(CellError, match="not built"):
        rows.row("row", ["kb_fill_1"], gds_folder, R, "kb_endcap")


def test_plain_configuration_is_refused(capsys):
    assert rows.main(["signoff/plain.toml", "--out", "build/rows_refused"]) == 2
    assert "isolated cells" in capsys.readouterr().err
