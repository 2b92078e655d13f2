import re
from pathlib import Path

import pytest

from kobiasgen import crosscheck
from kobiasgen.crosscheck import CrossCheckError, differences, liberty_point, parse_second, speedup_differences

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "central_ss_zb.lib"
TABLE = {"cell_fall": 0.040, "cell_rise": 0.044, "fall_power": 0.0019, "rise_power": 0.0017}
FORWARD = {"cell_fall": 0.037, "cell_rise": 0.041, "fall_power": 0.0019, "rise_power": 0.0017}


def scaled(text, cell, kind, factor):
    """Liberty text with one table of one cell scaled, as a slip between the records and the file would be."""
    start = text.index(f"cell ({cell})")
    values = text.index("values", text.index(f"{kind} (", start))
    stop = text.index(");", values)

    def scale(match):
        return '"' + ", ".join(f"{float(value) * factor:.6g}" for value in match[1].split(",")) + '"'
    return text[:values] + re.sub(r'"([^"]*)"', scale, text[values:stop]) + text[stop:]


# LIBERTY TEXT
def test_point_is_read_from_the_liberty_text():
    values, slew, load = liberty_point(LIBRARY, "kb_inv_1")
    text = LIBRARY.read_text()
    block = text[text.index("cell (kb_inv_1)"):]
    rows = re.search(r"cell_fall \(\w+\) \{.*?values \((.*?)\);", block, re.S)[1]
    second_row = re.findall(r'"([^"]*)"', rows)[1].split(",")
    assert values["cell_fall"] == pytest.approx(float(second_row[1]))
    assert (slew, load) == (0.04, 0.004)


def test_a_scaled_table_in_the_shipped_file_is_caught(tmp_path):
    # cell_fall of kb_inv_1 scaled by 0.951, which passed signoff's arcs and the old cross-check
    honest, _, _ = liberty_point(LIBRARY, "kb_inv_1")
    copy = tmp_path / "central_ss_zb.lib"
    copy.write_text(scaled(LIBRARY.read_text(), "kb_inv_1", "cell_fall", 0.951))
    slipped, _, _ = liberty_point(copy, "kb_inv_1")
    assert slipped["cell_fall"] == pytest.approx(0.951 * honest["cell_fall"], rel=1e-5)
    problems = differences(slipped, honest)
    assert len(problems) == 1 and problems[0].startswith("cell_fall")


def test_missing_library_fails(tmp_path):
    with pytest.raises(CrossCheckError, match="not found"):
        liberty_point(tmp_path / "absent.lib", "kb_inv_1")


def test_missing_cell_fails():
    with pytest.raises(CrossCheckError, match="no cell kb_nothing"):
        liberty_point(LIBRARY, "kb_nothing")


def test_garbled_library_fails(tmp_path):
    copy = tmp_path / "garbled.lib"
    copy.write_text(LIBRARY.read_text().replace("cell_fall (delay_template_5x5) {", "cell_fall (delay_template_5x5)", 1))
    with pytest.raises(CrossCheckError):
        liberty_point(copy, "kb_inv_1")


# COMPARISON
def test_agreeing_runs_pass():
    assert differences(TABLE, dict(TABLE)) == []


@pytest.mark.parametrize("kind", list(TABLE))
@pytest.mark.parametrize("factor", [1 + 1.1 * crosscheck.TOLERANCE, 1 - 1.1 * crosscheck.TOLERANCE])
def test_each_entry_just_past_the_tolerance_fails(kind, factor):
    second = dict(TABLE, **{kind: TABLE[kind] * factor})
    assert [problem.split(":")[0] for problem in differences(TABLE, second)] == [kind]


@pytest.mark.parametrize("factor", [1 + 0.9 * crosscheck.TOLERANCE, 1 - 0.9 * crosscheck.TOLERANCE])
def test_entries_inside_the_tolerance_pass(factor):
    assert differences(TABLE, {kind: value * factor for kind, value in TABLE.items()}) == []


def test_a_factor_of_two_fails():
    assert differences(TABLE, {kind: value * 2 for kind, value in TABLE.items()})


@pytest.mark.parametrize("edges", [("cell_fall", "cell_rise"), ("fall_power", "rise_power")])
def test_swapped_edges_fail(edges):
    first, second = edges
    swapped = dict(TABLE, **{first: TABLE[second], second: TABLE[first]})
    found = differences(swapped, TABLE)
    assert {problem.split(":")[0] for problem in found} == {first, second}


def test_swapped_biases_fail_the_speedup():
    assert speedup_differences(TABLE, FORWARD, TABLE, FORWARD) == []
    found = speedup_differences(TABLE, FORWARD, FORWARD, TABLE)
    assert {problem.split(" ")[0] for problem in found} == {"cell_fall", "cell_rise"}


# SECOND RUN LOG
def test_second_run_log_is_read_in_its_units():
    values = parse_second("x\nSECOND 3.4e-11 3.7e-11 1.9e-15 1.7e-15\n", "log")
    assert values == pytest.approx({"cell_fall": 0.034, "cell_rise": 0.037, "fall_power": 0.0019, "rise_power": 0.0017})


@pytest.mark.parametrize("log, message", [
    ("nothing\n", "0 result lines"),
    ("SECOND 1 2 3 4\nSECOND 1 2 3 4\n", "2 result lines"),
    ("SECOND 1 2 x 4\n", "garbled"),
    ("SECOND 1 2 3\n", "3 values"),
    ("meas tran out_fall failed!\nSECOND 1 2 3 4\n", "ngspice"),
])
def test_a_bad_second_run_log_fails(log, message):
    with pytest.raises(CrossCheckError, match=message):
        parse_second(log, "log")


def test_bias_pairs_follow_the_corners_conditions():
    conditions = {("central", "slow"): {"process": "ss", "vdd": 1.08, "temp": 125.0, "fbb": 0.0},
                  ("central", "slow_biased"): {"process": "ss", "vdd": 1.08, "temp": 125.0, "fbb": 0.3},
                  ("central", "typical"): {"process": "tt", "vdd": 1.2, "temp": 25.0, "fbb": 0.0},
                  ("central", "hot_biased"): {"process": "ff", "vdd": 1.32, "temp": 125.0, "fbb": 0.3},
                  ("plain", "typical_biased"): {"process": "tt", "vdd": 1.2, "temp": 25.0, "fbb": 0.3}}
    assert crosscheck.bias_pairs(conditions) == [("central", "slow", "slow_biased")]
