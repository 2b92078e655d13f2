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
FLIP_FLOPS = {"central": "kb_tspc_1", "plain": "kb_tspc_1_plain"}


def configuration(folder, name, cells, schematics=ROOT / "cdl"):
    """The committed configuration, narrowed to the cells that have cases."""
    text = (ROOT / "signoff" / f"{name}.toml").read_text()
    text = re.sub(r"^cells = .*$", "cells = " + json.dumps(list(cells)), text, count=1, flags=re.M)
    text = text.replace('schematic = "cdl/{cell}.cdl"', f'schematic = "{schematics}/{{cell}}.cdl"')
    path = folder / f"{name}.toml"
    path.write_text(text)
    return path


def write(tmp_path, name, cells=None, corner="tt_fb", char=None, schematics=ROOT / "cdl"):
    config = configuration(tmp_path, name, cells or STYLES[name], schematics)
    char = char or CASES / name
    status = liberty.main([str(config), "--char", str(char), "--out", str(tmp_path / "lib"), "--corner", corner])
    return status, tmp_path / "lib" / f"{name}_{corner}.lib"


def values(text, cell, kind):
    block = re.search(rf"cell \({cell}\).*?{kind} \(\w+\) {{.*?values \((.*?)\);", text, re.S)[1]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


def group(text, start):
    """The text of the group that opens at start, up to its closing brace."""
    begin = text.index(start)
    depth = 0
    for position in range(text.index("{", begin), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[begin:position + 1]
    raise AssertionError(f"{start} is not closed")


def timing(pin, kind):
    """Values of each table in the timing group of that type, by table name."""
    block = pin[pin.index(f"timing_type : {kind};"):]
    block = block[:block.index("\n      }")]
    return {name: [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
            for name, rows in re.findall(r"(\w+) \(\w+\) \{.*?values \((.*?)\);", block, re.S)}


def read_with_sta(tmp_path, path, library, cells):
    assert shutil.which("sta"), "OpenSTA (sta) is not on the path"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells {library}/*]]\"\n"
                      + "".join(f"report_lib_cell {library}/{cell}\n" for cell in cells))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert f"cells {len(cells)}" in output, output
    assert "Warning" not in output and "Error" not in output, output
    return output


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

    # no flip-flop templates without a flip-flop
    assert "constraint_template" not in text and "width_template" not in text and "input_power" not in text

    read_with_sta(tmp_path, path, f"kobias_{name}_tt_fb", STYLES[name])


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


# FLIP-FLOP
def flip_flop_record(name):
    return json.loads((CASES / name / "tt_fb" / f"{FLIP_FLOPS[name]}.json").read_text())


@pytest.mark.parametrize("name", ["central", "plain"])
def test_flip_flop_library(tmp_path, schematics, name):
    cells = (STYLES[name][0], FLIP_FLOPS[name], STYLES[name][1])
    status, path = write(tmp_path, name, cells=cells, schematics=schematics)
    assert status == 0
    text = path.read_text()
    result = flip_flop_record(name)
    cell = group(text, f"cell ({FLIP_FLOPS[name]})")

    # templates of the new groups
    assert "lu_table_template (constraint_template_3x3) {\n    variable_1 : constrained_pin_transition;\n" \
           "    variable_2 : related_pin_transition;" in text
    assert "lu_table_template (width_template_3) {\n    variable_1 : related_pin_transition;\n  }" in text
    assert "power_lut_template (input_power_template_3) {\n    variable_1 : input_transition_time;\n  }" in text

    # state and pins
    assert 'ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }' in cell
    data, clock, output = group(cell, "pin (D)"), group(cell, "pin (CLK)"), group(cell, "pin (QN)")
    assert "nextstate_type : data;" in data and "clock" not in data
    assert "clock : true;" in clock and "nextstate_type" not in clock
    assert "max_transition : 1;" in data and "max_transition : 1;" in clock
    assert 'function : "IQN";' in output and "max_capacitance : 0.1;" in output
    assert "timing_sense : non_unate;" in output and "timing_type : rising_edge;" in output

    # constraints as recorded, edge by edge
    recorded = {item["timing_type"]: item for item in result["constraints"]}
    for kind in ("setup_rising", "hold_rising"):
        tables = timing(data, kind)
        assert tables["rise_constraint"] == recorded[kind]["rise_constraint"]
        assert tables["fall_constraint"] == recorded[kind]["fall_constraint"]
        assert tables["rise_constraint"] != tables["fall_constraint"]
    width = timing(clock, "min_pulse_width")
    assert width == {"rise_constraint": [recorded["min_pulse_width"]["rise_constraint"]],
                     "fall_constraint": [recorded["min_pulse_width"]["fall_constraint"]]}
    assert 'related_pin : "CLK";\n        timing_type : min_pulse_width;' in clock

    # input pin energies by state
    for item in result["pin_power"]:
        pin = data if item["pin"] == "D" else clock
        block = group(pin, f'internal_power () {{\n        when : "{item["when"]}";')
        for kind in ("rise_power", "fall_power"):
            found = re.search(rf"{kind} \(input_power_template_3\) \{{.*?values \( \\\s*\"([^\"]*)\"", block, re.S)[1]
            assert [float(value) for value in found.split(",")] == item[kind]
    assert cell.count("leakage_power () {") == len(result["leakage"])

    # both readers
    library = f"kobias_{name}_tt_fb"
    output = read_with_sta(tmp_path, path, library, cells)
    for arc in ("setup", "hold", "width", "Reg Clk to Q"):
        assert arc in output, output
    assert shutil.which("yosys"), "Yosys is not on the path"
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Imported 3 cell types" in done.stdout and "Warning" not in done.stdout + done.stderr, done.stdout


def constraint(record, kind):
    return next(item for item in record["constraints"] if item["timing_type"] == kind)


FLIP_FLOP_FAULTS = {
    "no ff": (lambda record: record.pop("ff"), "pin QN function 'IQN': IQN needs an ff in the record"),
    "garbled ff": (lambda record: record.update(ff="CLK"), "ff: not a JSON object"),
    "ff without next_state": (lambda record: record["ff"].pop("next_state"), "ff: no next_state"),
    "ff next_state an output": (lambda record: record["ff"].update(next_state="QN"),
                                "ff next_state: 'QN' is not an input pin"),
    "clock not flagged": (lambda record: record["pins"]["CLK"].pop("clock"),
                          "the pins flagged as clock are none"),
    "no max_transition": (lambda record: record["pins"]["D"].pop("max_transition"), "pin D: no max_transition"),
    "edge from data": (lambda record: record["arcs"][0].update(related_pin="D"),
                       "rising_edge arc from D, not from the clock CLK"),
    "unknown arc type": (lambda record: record["arcs"][0].update(timing_type="falling_edge"),
                         "timing_type 'falling_edge' is not one of combinational, rising_edge"),
    "constraints not a list": (lambda record: record.update(constraints={}), "constraints is not a list"),
    "no rise_constraint": (lambda record: constraint(record, "setup_rising").pop("rise_constraint"),
                           "constraint 0: no rise_constraint"),
    "garbled constraint": (lambda record: constraint(record, "hold_rising")["fall_constraint"][1].__setitem__(1, "x"),
                           "constraint 1 fall_constraint: 'x' is not a number"),
    "short constraint table": (lambda record: constraint(record, "setup_rising")["fall_constraint"].pop(),
                               "constraint 0 fall_constraint: not 3 rows of 3 values"),
    "index falling": (lambda record: constraint(record, "hold_rising").update(index_2=[0.15, 0.01, 1.0]),
                      "constraint 1 index_2: [0.15, 0.01, 1.0] must rise strictly"),
    "unknown constraint type": (lambda record: constraint(record, "hold_rising").update(timing_type="recovery_rising"),
                                "constraint 1: timing_type 'recovery_rising' is not one of"),
    "no hold": (lambda record: record["constraints"].remove(constraint(record, "hold_rising")),
                "constraints: no hold_rising of pin D"),
    "constraint on an output": (lambda record: constraint(record, "setup_rising").update(pin="QN"),
                                "constraint 0: pin 'QN' is not an input"),
    "short pulse width": (lambda record: constraint(record, "min_pulse_width")["rise_constraint"].pop(),
                          "constraint 2 rise_constraint: not a list of 3 values"),
    "pulse width of data": (lambda record: constraint(record, "min_pulse_width").update(pin="D"),
                            "min_pulse_width of pin D against CLK"),
    "pin_power without when": (lambda record: record["pin_power"][2].pop("when"), "pin_power 2: no when"),
    "pin_power of no pin": (lambda record: record["pin_power"][0].update(when="D & !Q"),
                            "pin_power 0 when: 'D & !Q' names Q, which is no pin here"),
    "short pin_power": (lambda record: record["pin_power"][3]["fall_power"].append(0.001),
                        "pin_power 3 fall_power: not a list of 3 values"),
    "garbled pin_power": (lambda record: record["pin_power"][1].update(rise_power="0.002"),
                          "pin_power 1 rise_power: not a list of 3 values"),
}


@pytest.mark.parametrize("fault", list(FLIP_FLOP_FAULTS))
def test_bad_flip_flop_fails_and_writes_nothing(tmp_path, capsys, schematics, fault):
    change, message = FLIP_FLOP_FAULTS[fault]
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    path = char / "tt_fb" / "kb_tspc_1.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))

    status, _ = write(tmp_path, "central", cells=("kb_inv_1", "kb_tspc_1"), char=char, schematics=schematics)
    assert status == 2
    error = capsys.readouterr().err
    assert "kb_tspc_1.json" in error and message in error, error
    assert not (tmp_path / "lib").exists()


def test_state_output_needs_ff(tmp_path, capsys):
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    path = char / "tt_fb" / "kb_inv_1.json"
    record = json.loads(path.read_text())
    record["pins"]["Y"]["function"] = "IQN"
    path.write_text(json.dumps(record))

    status, _ = write(tmp_path, "central", char=char)
    assert status == 2
    assert "kb_inv_1.json: pin Y function 'IQN': IQN needs an ff in the record" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# VOTER
VOTER = ("kb_inv_1", "kb_maj3_1", "kb_biastap")


def table_values(block, kind):
    rows = re.search(rf"{kind} \(\w+\) {{.*?values \((.*?)\);", block, re.S)[1]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]


def voter_record():
    return json.loads((CASES / "central" / "tt_fb" / "kb_maj3_1.json").read_text())


def test_voter_library(tmp_path, schematics):
    status, path = write(tmp_path, "central", cells=VOTER, schematics=schematics)
    assert status == 0
    text = path.read_text()
    record = voter_record()
    cell = group(text, "cell (kb_maj3_1)")

    # each arc's tables and power with the side state they were taken at
    output = group(cell, "pin (X)")
    assert 'function : "(A & B) | (B & C) | (A & C)";' in output
    for arc in record["arcs"]:
        state = f'related_pin : "{arc["related_pin"]}";\n        when : "{arc["when"]}";'
        timing_group = group(output, f"timing () {{\n        {state}")
        assert "timing_sense : positive_unate;" in timing_group
        power_group = group(output, f"internal_power () {{\n        {state}")
        for kind in ("cell_rise", "cell_fall"):
            assert table_values(timing_group, kind) == arc[kind]
        for kind in ("rise_power", "fall_power"):
            assert table_values(power_group, kind) == arc[kind]
        assert arc["cell_rise"][2][2] != arc["cell_fall"][2][2]
    assert output.count("timing () {") == output.count("internal_power () {") == 3

    # each input's own capacitance
    for name in ("A", "B", "C"):
        pin = group(cell, f"pin ({name})")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert f"{key} : {record['pins'][name][key]:.6g};" in pin
    assert len({record["pins"][name]["capacitance"] for name in "ABC"}) == 3

    # a leakage state for each input combination, named by the levels applied
    states = re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";\s*value : (\S+);', cell)
    assert [(when, float(value)) for when, value in states] == [(state["when"], state["value"])
                                                                for state in record["leakage"]]
    assert len({when for when, _ in states}) == len({value for _, value in states}) == 8

    output = read_with_sta(tmp_path, path, "kobias_central_tt_fb", VOTER)
    assert output.count("when ") == 3, output


def swap_sense(record):
    record["arcs"][0]["timing_sense"] = "negative_unate"


def state_that_does_not_decide(record):
    record["arcs"][1]["when"] = "A & C"


def state_with_the_related_pin(record):
    record["arcs"][2]["when"] = "!A & C"


def no_state(record):
    record["arcs"][0].pop("when")


VOTER_FAULTS = {
    "swapped sense": (swap_sense, "arc 0: timing_sense negative_unate, but '(A & B) | (B & C) | (A & C)' makes the "
                                  "arc from A positive_unate"),
    "state that does not decide": (state_that_does_not_decide, "arc 1: when 'A & C' is no state in which B alone "
                                                               "decides X"),
    "state naming the related pin": (state_with_the_related_pin, "arc 2: when '!A & C' is no state in which C"),
    "no state": (no_state, "arc 0: no when, though A decides X in 2 states of the other inputs"),
    "state of no pin": (lambda record: record["arcs"][1].update(when="A & !D"), "arc 1 when: 'A & !D' names D"),
}


@pytest.mark.parametrize("fault", list(VOTER_FAULTS))
def test_bad_voter_fails_and_writes_nothing(tmp_path, capsys, schematics, fault):
    change, message = VOTER_FAULTS[fault]
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    record = voter_record()
    change(record)
    (char / "tt_fb" / "kb_maj3_1.json").write_text(json.dumps(record))

    status, _ = write(tmp_path, "central", cells=VOTER, char=char, schematics=schematics)
    assert status == 2
    error = capsys.readouterr().err
    assert "kb_maj3_1.json" in error and message in error, error
    assert not (tmp_path / "lib").exists()


def test_inverter_arc_takes_no_when(tmp_path, capsys):
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    path = char / "tt_fb" / "kb_inv_1.json"
    record = json.loads(path.read_text())
    record["arcs"][0]["when"] = "A"
    path.write_text(json.dumps(record))

    status, _ = write(tmp_path, "central", char=char)
    assert status == 2
    assert "arc 0: when 'A' is no state in which A alone decides Y" in capsys.readouterr().err


@pytest.mark.parametrize("sold, written", [(None, "0.1"), (0.006, "0.006")])
def test_flip_flop_max_capacitance_is_the_sold_load(tmp_path, schematics, sold, written):
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    path = char / "tt_fb" / "kb_tspc_1.json"
    record = json.loads(path.read_text())
    if sold is not None:
        record["pins"]["QN"]["max_capacitance"] = sold
    path.write_text(json.dumps(record))
    cells = (STYLES["central"][0], "kb_tspc_1", STYLES["central"][1])
    status, lib = write(tmp_path, "central", cells=cells, char=char, schematics=schematics)
    assert status == 0
    output = group(group(lib.read_text(), "cell (kb_tspc_1)"), "pin (QN)")
    assert f"max_capacitance : {written};" in output


@pytest.mark.parametrize("sold", [-0.006, "6f"])
def test_bad_max_capacitance_fails(tmp_path, schematics, capsys, sold):
    char = tmp_path / "char"
    shutil.copytree(CASES / "central", char)
    path = char / "tt_fb" / "kb_tspc_1.json"
    record = json.loads(path.read_text())
    record["pins"]["QN"]["max_capacitance"] = sold
    path.write_text(json.dumps(record))
    cells = (STYLES["central"][0], "kb_tspc_1", STYLES["central"][1])
    status, _ = write(tmp_path, "central", cells=cells, char=char, schematics=schematics)
    assert status == 2
    assert "max_capacitance" in capsys.readouterr().err
