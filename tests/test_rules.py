import shutil
from decimal import Decimal

import pytest

from kobiasgen import rules
from kobiasgen.rules import RuleError, compare, load, read_deck, read_deck_layers, used_names


def table_copy(tmp_path, old, new):
    text = rules.TABLE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "table.toml"
    path.write_text(text.replace(old, new))
    return path


def problems_of(path):
    return compare(load(path), read_deck(), read_deck_layers(), used_names())


def kit_copy(tmp_path, edit):
    """A PDK_ROOT holding only the two deck files, the values file passed through edit."""
    for which in ("values", "layers"):
        source = rules.kit_file("ihp-sg13g2", which)
        target = tmp_path / rules.KITS["ihp-sg13g2"][which]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    values = tmp_path / rules.KITS["ihp-sg13g2"]["values"]
    values.write_text(edit(values.read_text()))
    return tmp_path


def test_committed_table_matches_deck():
    assert problems_of(rules.TABLE) == []


def test_one_grid_step_past_fails(tmp_path):
    path = table_copy(tmp_path, '"NW.a" = { value = "0.62"', '"NW.a" = { value = "0.615"')
    assert any(problem.startswith("NW.a:") for problem in problems_of(path))


def test_one_grid_step_above_fails(tmp_path):
    path = table_copy(tmp_path, '"M1.b" = { value = "0.18"', '"M1.b" = { value = "0.185"')
    assert any(problem.startswith("M1.b:") for problem in problems_of(path))


def test_area_off_grid_compared_exactly(tmp_path):
    path = table_copy(tmp_path, '"Act.d" = { value = "0.122"', '"Act.d" = { value = "0.120"')
    assert problems_of(path) == ["Act.d: table 0.120 um2, deck 0.122"]


def test_trailing_zero_is_equal(tmp_path):
    path = table_copy(tmp_path, '"NBL.e" = { value = "1.0"', '"NBL.e" = { value = "1.00"')
    assert problems_of(path) == []


def test_missing_entry_fails(tmp_path):
    line = next(line for line in rules.TABLE.read_text().splitlines() if line.startswith('"Gat.d"'))
    path = table_copy(tmp_path, line + "\n", "")
    assert "Gat.d" in used_names()
    assert any("Gat.d" in problem and "missing" in problem for problem in problems_of(path))


def test_missing_entry_named_by_template_fails(tmp_path):
    line = next(line for line in rules.TABLE.read_text().splitlines() if line.startswith('"nmosi.c"'))
    path = table_copy(tmp_path, line + "\n", "")
    with pytest.raises(RuleError, match="nmosi.c"):
        load(path)


def test_extra_entry_fails(tmp_path):
    path = table_copy(tmp_path, "[template]", '"NW.z" = { value = "0.5", unit = "um", section = "5.1 NWell" }\n\n[template]')
    assert any(problem.startswith("NW.z:") and "extra" in problem for problem in problems_of(path))


def test_garbled_deck_line_fails(tmp_path):
    root = kit_copy(tmp_path, lambda text: text.replace('"NW_a": 0.62,', '"NW_a": 0.62 0.6,'))
    with pytest.raises(RuleError, match="garbled at line"):
        read_deck(pdk_root=root)


def test_garbled_deck_value_fails(tmp_path):
    root = kit_copy(tmp_path, lambda text: text.replace('"NW_a": 0.62,', '"NW_a": "0.62um",'))
    problems = compare(load(), read_deck(pdk_root=root))
    assert problems == ["NW.a: deck value '0.62um' is not a number (garbled)"]


def test_garbled_table_value_fails(tmp_path):
    path = table_copy(tmp_path, '"NW.c" = { value = "0.31"', '"NW.c" = { value = "0.3l"')
    with pytest.raises(RuleError, match="not a decimal"):
        load(path)


def test_unquoted_table_value_fails(tmp_path):
    path = table_copy(tmp_path, '"NW.c" = { value = "0.31"', '"NW.c" = { value = 0.31')
    with pytest.raises(RuleError, match="quoted decimal"):
        load(path)


def test_unknown_kit_fails():
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        read_deck("nokit")


def test_missing_deck_file_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        read_deck(pdk_root=tmp_path)


def test_cli_exit_codes(tmp_path, capsys):
    assert rules.main([]) == 0
    path = table_copy(tmp_path, '"Act.d" = { value = "0.122"', '"Act.d" = { value = "0.120"')
    assert rules.main(["--table", str(path)]) == 1
    assert rules.main(["--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().out


def test_wrong_layer_fails(tmp_path):
    path = table_copy(tmp_path, 'Metal2 = { gds = [10, 0]', 'Metal2 = { gds = [10, 1]')
    assert problems_of(path) == ["layer Metal2: table (10, 1), deck (10, 0)"]


def test_template_values():
    R = load()
    assert R["row_height"] == Decimal("4.62")
    assert R["nwell_y"] == Decimal("2.48")
    assert R["pmos_y1"] == Decimal("4.19")
    assert R["iso_side_margin"] == Decimal("0.24")
    assert R.count("tracks") == 11


def test_template_loop_fails(tmp_path):
    path = table_copy(tmp_path, 'ring_strip = { value = "nmosi.d"', 'ring_strip = { value = "nmos_y0"')
    text = path.read_text().replace('nmos_y0 = { value = "nmosi.b"', 'nmos_y0 = { value = "ring_strip"')
    path.write_text(text)
    with pytest.raises(RuleError, match="loop"):
        load(path)


@pytest.mark.parametrize("width, fails", [("0.195", True), ("0.2", False), ("0.22", False), ("0.225", True)])
def test_bias_track_takes_one_track(tmp_path, width, fails):
    from kobiasgen.template import Template
    path = table_copy(tmp_path, 'bias_track_width = { value = "Mn.a"', f'bias_track_width = {{ value = "{width}"')
    if fails:
        with pytest.raises(RuleError, match="bias_track_width"):
            Template(load(path))
    else:
        Template(load(path))


def test_bias_track_on_a_tight_pitch_fails(tmp_path):
    from kobiasgen.template import Template
    Template(load(table_copy(tmp_path, 'track_pitch = { value = "0.42"', 'track_pitch = { value = "0.41"')))
    path = table_copy(tmp_path, 'track_pitch = { value = "0.42"', 'track_pitch = { value = "0.405"')
    with pytest.raises(RuleError, match="next 0.405 um track"):
        Template(load(path))
