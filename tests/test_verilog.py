import json
import re
from pathlib import Path

import pytest

from kobiasgen import liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"


@pytest.fixture()
def built(tmp_path):
    """Liberty of the isolated cases at tt_fb, and the configuration it came from."""
    text = (ROOT / "signoff" / "central.toml").read_text()
    text = re.sub(r"^cells = .*$", 'cells = ["kb_inv_1", "kb_biastap"]', text, count=1, flags=re.M)
    text = text.replace('schematic = "cdl/{cell}.cdl"', f'schematic = "{ROOT}/cdl/{{cell}}.cdl"')
    config = tmp_path / "central.toml"
    config.write_text(text)
    out = tmp_path / "lib"
    assert liberty.main([str(config), "--char", str(CASES / "central"), "--out", str(out), "--corner", "tt_fb"]) == 0
    return config, out / "central_tt_fb.lib"


def run(config, lib, out):
    return verilog.main([str(config), "--lib", str(lib), "--out", str(out)])


def table(text, kind):
    block = re.search(rf"cell \(kb_inv_1\).*?{kind} \(\w+\) {{.*?values \((.*?)\);", text, re.S)[1]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


def test_specify_delays_are_the_middle_table_entries(built, tmp_path):
    config, lib = built
    assert run(config, lib, tmp_path / "v") == 0
    assert not (tmp_path / "v" / "kb_biastap.v").exists()
    text = (tmp_path / "v" / "kb_inv_1.v").read_text()
    assert text.startswith(f"// written by python3 -m kobiasgen.verilog from {lib}\n")
    assert "assign Y = ~A;" in text and "VDD" not in text

    found = re.search(r"\(A => Y\) = \((\S+), (\S+)\);", text)
    rise, fall = float(found[1]), float(found[2])
    library = lib.read_text()
    assert rise == table(library, "cell_rise")[2][2]
    assert fall == table(library, "cell_fall")[2][2]
    assert rise != fall

    result = json.loads((CASES / "central" / "tt_fb" / "kb_inv_1.json").read_text())["arcs"][0]
    assert (rise, fall) == (result["cell_rise"][2][2], result["cell_fall"][2][2])


def no_cell_fall(text):
    return re.sub(r"\n\s*cell_fall \(.*?\n\s*\}\n", "\n", text, count=1, flags=re.S)


def garbled_number(text):
    return text.replace("0.074092", "0.07x4092", 1)


@pytest.mark.parametrize("change, message", [(no_cell_fall, "no cell_fall"), (garbled_number, "'0.07x4092'")])
def test_broken_liberty_fails(built, tmp_path, capsys, change, message):
    config, lib = built
    broken = tmp_path / "broken.lib"
    changed = change(lib.read_text())
    assert changed != lib.read_text()
    broken.write_text(changed)
    assert run(config, broken, tmp_path / "v") == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "v").exists()
