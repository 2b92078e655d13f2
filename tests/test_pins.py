from pathlib import Path

import pytest

from kobiasgen import pins
from kobiasgen.rules import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pins" / "cases.lef"
R = load()


def landings_of(path=CASES):
    return {macro: len(pins.landings(width, height, shapes["A"], R))
            for macro, (width, height, shapes) in pins.read_macros(path).items()}


def test_every_signal_pin_has_two_landings():
    from kobiasgen.cells import Cell, bases
    from kobiasgen.template import STYLES
    rows = pins.count(sorted((ROOT / "lef").glob("kb_*.lef")), R)
    expected = set()
    for base in bases():
        for style in STYLES:
            cell = Cell(base, style, R)
            expected |= {(cell.name, port) for port in cell.ports if port not in cell.template.ports(style)}
    assert {(macro, pin) for macro, pin, _ in rows} == expected
    assert [row for row in rows if row[2] < pins.LEAST_LANDINGS] == []


def test_cases():
    assert landings_of() == {
        "across_x": 1, "across_y": 1, "grid_step_short": 0, "square_only": 0,
        "two_halves": 1, "two_landings": 2, "one_short_of_two": 1, "on_metal2": 1,
    }


def test_cli_fails_one_short(tmp_path, capsys):
    text = CASES.read_text()
    start = text.index("MACRO one_short_of_two")
    short = tmp_path / "short.lef"
    short.write_text(text[:start] + text[text.index("END LIBRARY"):])
    assert pins.main([str(short)]) == 1
    assert "across_x A: 1 landings  SHORT" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.335 0.735 0.625 0.945 ;", "RECT 0.335 0.735 0.625 ;", "cannot read"),
    ("RECT 0.335 0.735 0.625 0.945 ;", "POLYGON 0.335 0.735 0.625 0.945 0.335 0.945 ;", "cannot read"),
    ("RECT 0.335 0.735 0.625 0.945 ;", "RECT 0.335 0.735 0.625 0.9455 ;", "off the 1 nm grid"),
    ("  SIZE 1.44 BY 4.62 ;\n  PIN A", "  PIN A", "no SIZE"),
    ("  END A\nEND across_x", "  END B\nEND across_x", "could not be read"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.lef"
    path.write_text(CASES.read_text().replace(old, new, 1))
    with pytest.raises(pins.PinError, match=message):
        pins.read_macros(path)


def test_missing_lef_fails(tmp_path, capsys):
    assert pins.main([str(tmp_path / "none.lef")]) == 2
    assert "not found" in capsys.readouterr().out
