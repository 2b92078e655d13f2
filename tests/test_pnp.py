from decimal import Decimal

import gdstk
import pytest

from kobiasgen import rules
from kobiasgen.cells import Cell, bases
from kobiasgen.rules import load
from kobiasgen.wellcheck import WellCheckError, check_file, pnp_risks

R = load()


def band_cell(height):
    """NWell over nBuLay of the given height holding one P+ diffusion in its middle."""
    cell = gdstk.Cell("band")
    for name, box in (("NWell", (0, 0, 4, height)), ("nBuLay", (0, 0, 4, height)),
                      ("pSD", (0, 0, 4, height)), ("Activ", (1.9, height / 2 - 0.1, 2.1, height / 2 + 0.1))):
        layer, datatype = R.layer(name)
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    return cell


@pytest.mark.parametrize("base", bases())
def test_lone_isolated_cell_keeps_pmos(base):
    layout = Cell(base, "isolated", R).draw()
    risky, looked_at = pnp_risks(layout.cell, R)
    assert risky == []


def test_inverter_pmos_is_looked_at():
    assert pnp_risks(Cell("kb_inv_1", "isolated", R).draw().cell, R)[1] == 1


def test_band_of_2_14_fails(tmp_path):
    text = rules.TABLE.read_text().replace('well_top_overhang = { value = "0.24"', 'well_top_overhang = { value = "0"')
    path = tmp_path / "table.toml"
    path.write_text(text)
    short = load(path)
    assert short["row_height"] + short["well_top_overhang"] - short["nwell_y"] == Decimal("2.14")
    risky, _ = pnp_risks(Cell("kb_inv_1", "isolated", short).draw().cell, short)
    assert risky


def test_band_on_the_shrink_fails():
    assert pnp_risks(band_cell(2.30), R)[0]


def test_band_just_past_the_shrink_passes():
    assert pnp_risks(band_cell(2.31), R)[0] == []


def test_plain_cell_refused():
    with pytest.raises(WellCheckError, match="not an isolated cell"):
        pnp_risks(Cell("kb_inv_1", "plain", R).draw().cell, R)


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a gds file")
    with pytest.raises(WellCheckError, match="cannot read"):
        check_file(path, R)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(WellCheckError, match="cannot read"):
        check_file(tmp_path / "absent.gds", R)
