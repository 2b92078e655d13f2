import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kobiasgen import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
STYLES = {"central": ("kb_inv_1", "kb_biastap"), "plain": ("kb_inv_1_plain", "kb_biastap_plain")}


def configuration(folder, name, cells):
    """The committed configuration, narrowed to the cells that have cases."""
    text = (ROOT / "signoff" / f"{name}.toml").read_text()
    text = re.sub(r"^cells = .*$", "cells = " + json.dumps(list(cells)), text, count=1, flags=re.M)
    text = text.replace('schematic = "cdl/{cell}.cdl"', f'schematic = "{ROOT}/cdl/{{cell}}.cdl"')
    path = folder / f"{name}.toml"
    path.write_text(text)
    return path


def write(tmp_path, name, cells=None, corner="tt_fb", char=None):
    config = configuration(tmp_path, name, cells or STYLES[name])
    char = char or CASES / name
    status = liberty.main([str(config), "--char", str(char), "--out", str(tmp_path / "lib"), "--corner", corner])
    return status, tmp_path / "lib" / f"{name}_{corner}.lib"


def values(text, cell, kind):
    block = re.search(rf"cell \({cell}\).*?{kind} \(\w+\) {{.*?values \((.*?)\);", text, re.S)[1]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


# LIBRARY BY STYLE
@pytest.mark.parametrize("name, isolated", [("central", True), ("plain", False)])
def test_library_of_each_style(tmp_path, name, isolated):
    status, path = write(tmp_path, name)
    assert status == 0
    text = path.read_text()
    assert text.startswith(f"/* written by python3 -m kobiasgen.liberty from {CASES / name} */")
    assert f"library (kobias_{name}_tt_fb)" in text

    # power pins of the style
    assert "pg_type : nwell;" in text
    assert ("pg_pin (VPW)" in text) == isolated
    assert ("pg_type : pwell;" in text) == isolated
    assert f'related_bias_pin : "{"VNW VPW" if isolated else "VNW"}";' in text

    # forward bias: VNW at vdd - fbb, VPW at fbb
    assert "voltage_map (VDD, 1.2);" in text
    assert "voltage_map (VNW, 0.9);" in text
    assert ("voltage_map (VPW, 0.3);" in text) == isolated

    cell = STYLES[name][0]
    result = json.loads((CASES / name / "tt_fb" / f"{cell}.json").read_text())
    assert values(text, cell, "cell_rise")[3][1] == pytest.approx(result["arcs"][0]["cell_rise"][3][1], rel=1e-6)

    # OpenSTA
    assert shutil.which("sta"), "OpenSTA (sta) is not on the path"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells kobias_{name}_tt_fb/*]]\"\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "cells 2" in output, output
    assert "Warning" not in output and "Error" not in output, output


# FAILURES
def without_cell_json(char):
    (char / "tt_fb" / "kb_inv_1.json").unlink()


def garbled(char):
    path = char / "tt_fb" / "kb_inv_1.json"
    path.write_text(path.read_text()[:300])


def wrong_bias(char):
    path = char / "tt_fb" / "kb_inv_1.json"
    result = json.loads(path.read_text())
    result["supplies"]["VPW"] = 0.0
    path.write_text(json.dumps(result))


@pytest.mark.parametrize("change, corner, message", [
    (None, "tt_zb", "tt_zb not found"),
    (without_cell_json, "tt_fb", "kb_inv_1.json not found"),
    (garbled, "tt_fb", "garbled JSON"),
    (wrong_bias, "tt_fb", "supplies"),
    (None, "ff_fb", "corner ff_fb has no lib"),
    (None, "xx_zb", "corner xx_zb has no lib"),
])
def test_bad_results_fail_and_write_nothing(tmp_path, capsys, change, corner, message):
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    if change:
        change(char)
    status, _ = write(tmp_path, "central", corner=corner, char=char)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_corner_without_lib_is_skipped_and_said(tmp_path, capsys):
    config = configuration(tmp_path, "central", STYLES["central"])
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    for corner in ("tt_zb", "ss_zb", "ss_fb"):
        shutil.copytree(CASES / "central" / "tt_fb", char / corner)
    assert liberty.main([str(config), "--char", str(char), "--out", str(tmp_path / "lib")]) == 2
    captured = capsys.readouterr()
    assert "corner ff_fb skipped, it has no lib" in captured.out
    assert "ff_fb" not in captured.err


def test_cell_with_no_json_fails(tmp_path, capsys):
    status, _ = write(tmp_path, "central", cells=STYLES["central"] + ("kb_fill_1",))
    assert status == 2
    assert "kb_fill_1.json not found" in capsys.readouterr().err


# LEAKAGE
@pytest.mark.parametrize("reverse", [False, True])
def test_cell_leakage_is_the_mean_of_the_states(tmp_path, reverse):
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    path = char / "tt_fb" / "kb_inv_1.json"
    result = json.loads(path.read_text())
    states = result["leakage"][::-1] if reverse else result["leakage"]
    assert len({state["value"] for state in states}) == 2
    path.write_text(json.dumps({**result, "leakage": states}))

    status, lib = write(tmp_path, "central", char=char)
    assert status == 0
    found = re.search(r"cell \(kb_inv_1\) \{\s*area : \S+;\s*cell_leakage_power : (\S+);", lib.read_text())
    assert float(found[1]) == pytest.approx(sum(state["value"] for state in states) / 2, rel=1e-6)
