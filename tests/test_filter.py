from decimal import Decimal

import pytest

from kobiasgen import filtercheck, filterbench
from kobiasgen.calibration import CalibrationError, chain, delta_of, read_table
from kobiasgen.characterise import CharError

TABLE = '''corner = "tt_zb"
wire_ff = 0.0

[sizes]
element = { p = "0.90", n = "0.30" }

[[chain]]
stages = 4
l = ["0.30", "0.40", "0.50"]
element_ps = [300.0, 400.0, 520.0]
removal_ps = [360.0, 470.0, 600.0]

[[chain]]
stages = 2
l = ["0.13", "0.30", "0.40"]
element_ps = [40.0, 120.0, 180.0]
removal_ps = [90.0, 200.0, 260.0]
'''


def table(tmp_path, text=TABLE):
    path = tmp_path / "delay.toml"
    path.write_text(text)
    return read_table(path)


# DELTA
@pytest.mark.parametrize("value", [100, 180, 1000])
def test_delta_inside_range(value):
    assert delta_of(f"kb_ggf_{value}", {"delta_ps": value}) == value


@pytest.mark.parametrize("value, message", [(99, "outside"), (1001, "outside"), (500.5, "whole number"),
                                            ("500", "whole number"), (True, "whole number"), (None, "whole number")])
def test_delta_refused(value, message):
    with pytest.raises(CalibrationError, match=message):
        delta_of("kb_ggf_500", {"delta_ps": value})


def test_delta_must_match_name():
    with pytest.raises(CalibrationError, match="_180"):
        delta_of("kb_ggf_500", {"delta_ps": 180})


# CHAIN CHOICE
def test_fewest_stages_that_reach(tmp_path):
    entries = table(tmp_path)
    assert chain(200, table=entries) == (2, Decimal("0.30"))
    assert chain(230, table=entries) == (2, Decimal("0.35"))
    # 260 ps is the 2-stage chain's last entry, 261 ps needs four stages
    assert chain(260, table=entries) == (2, Decimal("0.40"))
    assert chain(470, "removal_ps", entries) == (4, Decimal("0.40"))
    assert chain(400, "element_ps", entries) == (4, Decimal("0.40"))


def test_length_on_grid(tmp_path):
    stages, length = chain(213, table=table(tmp_path))
    # 0.30 + 0.10 * 13 / 60 = 0.32167 um, on the 5 nm grid
    assert (stages, length) == (2, Decimal("0.320"))


@pytest.mark.parametrize("delta", [89, 601])
def test_outside_every_chain(tmp_path, delta):
    with pytest.raises(CalibrationError, match="outside every calibrated chain"):
        chain(delta, table=table(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ("removal_ps = [360.0, 470.0, 600.0]", "removal_ps = [360.0, 620.0, 600.0]", "does not grow"),
    ("removal_ps = [360.0, 470.0, 600.0]", "removal_ps = [360.0, 470.0]", "one value per length"),
    ("removal_ps = [360.0, 470.0, 600.0]", 'removal_ps = [360.0, "x", 600.0]', "not a number"),
    ('l = ["0.30", "0.40", "0.50"]', 'l = ["0.30", "0.50", "0.40"]', "increasing"),
    ('l = ["0.30", "0.40", "0.50"]', 'l = ["0.30", "0.4x", "0.50"]', "quoted decimal"),
    ("stages = 4", "stages = 3", "even count"),
    ("stages = 4", "stages = 2", "twice"),
    ('corner = "tt_zb"', "", "no corner"),
])
def test_garbled_table(tmp_path, old, new, message):
    assert old in TABLE
    with pytest.raises(CalibrationError, match=message):
        table(tmp_path, TABLE.replace(old, new, 1))


def test_missing_table(tmp_path):
    with pytest.raises(CalibrationError, match="not found"):
        read_table(tmp_path / "nothing.toml")


def test_committed_table_covers_range():
    entries = read_table()
    for delta in (100, 1000):
        chain(delta, "element_ps", entries)
    chain(1000, "removal_ps", entries)
    # a filter needs the guard gate's overlap on top of the shortest element, so its range starts
    # above 100 ps and a shorter δ is refused
    floor = entries["chain"][0]["removal_ps"][0]
    assert 100 < floor < 180
    chain(int(floor) + 1, "removal_ps", entries)
    with pytest.raises(CalibrationError, match="outside every calibrated chain"):
        chain(int(floor), "removal_ps", entries)


# BENCH LOG
def log(element=(4.2e-10, 4.6e-10), bounds=None):
    bounds = bounds or {("high", "removed"): (5.0e-10, 5.01e-10), ("high", "passed"): (5.29e-10, 5.3e-10),
                        ("low", "removed"): (5.4e-10, 5.41e-10), ("low", "passed"): (5.6e-10, 5.61e-10)}
    lines = [f"ELEMENT {element[0]} {element[1]}"]
    lines += [f"BOUND {polarity} {bound} {low} {high}" for (polarity, bound), (low, high) in bounds.items()]
    return "\n".join(lines)


def test_widths_from_log():
    result = filterbench.parse(log(), 0.5)
    assert result["high_removed_ps"] == pytest.approx(500.0)
    assert result["high_passed_ps"] == pytest.approx(530.0)
    assert result["element_ps"] == pytest.approx(440.0)
    assert result["removal_ps"] == pytest.approx((500 + 561) / 2)


@pytest.mark.parametrize("first, second", [("high", "low"), ("low", "high")])
def test_widest_and_narrowest_either_order(first, second):
    bounds = {(first, "removed"): (4.8e-10, 4.81e-10), (first, "passed"): (5.0e-10, 5.01e-10),
              (second, "removed"): (5.2e-10, 5.21e-10), (second, "passed"): (5.5e-10, 5.51e-10)}
    result = filterbench.figures(filterbench.parse(log(bounds=bounds), 0.5), {"g1_hold_ns": 30.0, "g0_hold_ns": 20.0},
                                 500)
    assert result["widest_removed_ps"] == pytest.approx(480.0)
    assert result["narrowest_passed_ps"] == pytest.approx(551.0)
    assert result["dead_band_ps"] == pytest.approx(71.0)
    assert result["hold_share"] == pytest.approx(40.0)


@pytest.mark.parametrize("text, message", [
    (log().replace("ELEMENT", "ELEMENTS"), "not printed"),
    (log() + "\nBOUND high removed 5e-10", "unparsed"),
    (log().replace("5.3e-10", "x"), "unparsed"),
    (log() + "\nError: no such vector swing", "ngspice"),
    (log(element=("nan", 1e-10)), "not finite"),
])
def test_garbled_log(text, message):
    with pytest.raises(CharError, match=message):
        filterbench.parse(text, 0.5)


def test_search_at_its_ends():
    ramp = filterbench.ramp_ns() * 1e-9
    top = filterbench.top_ns(0.5) * 1e-9
    never_removed = {("high", "removed"): (ramp, ramp * 1.01)}
    with pytest.raises(CharError, match="not even a pulse of one input ramp"):
        filterbench.parse(log(bounds={**dict(_default()), **never_removed}), 0.5)
    never_passed = {("low", "passed"): (top * 0.999, top)}
    with pytest.raises(CharError, match="no pulse up to"):
        filterbench.parse(log(bounds={**dict(_default()), **never_passed}), 0.5)
    crossed = {("low", "removed"): (5.7e-10, 5.71e-10)}
    with pytest.raises(CharError, match="lies above"):
        filterbench.parse(log(bounds={**dict(_default()), **crossed}), 0.5)


def _default():
    return {("high", "removed"): (5.0e-10, 5.01e-10), ("high", "passed"): (5.29e-10, 5.3e-10),
            ("low", "removed"): (5.4e-10, 5.41e-10), ("low", "passed"): (5.6e-10, 5.61e-10)}


# GUARD-GATE HOLD
NETLIST = """* kb_ggf_9
.subckt kb_ggf_9 A X VDD VSS VNW VPW
X0 AD S1 VSS VPW sg13_lv_nmos w=0.3u l=0.4u
X1 G ad NG VPW sg13_lv_nmos w=0.42u l=0.13u
X2 G AD PG VNW sg13_lv_pmos w=0.8u l=0.13u
Cw0 AD VSS 1e-16
.ends
"""


def test_forced_moves_guard_gates_only():
    text = filterbench.forced(NETLIST, "kb_ggf_9")
    assert text.splitlines()[0] == ".subckt kb_ggf_9_forced A X VDD VSS VNW VPW AD_FORCED"
    assert "X0 AD S1 VSS" in text
    assert text.count("AD_FORCED") == 3
    assert "Cw0 AD VSS" in text


@pytest.mark.parametrize("old, new", [("X2 G AD PG", "X2 G S1 PG"), ("X0 AD S1 VSS", "X0 AD AD VSS")])
def test_forced_needs_two_gates(old, new):
    with pytest.raises(CharError, match="gates on AD"):
        filterbench.forced(NETLIST.replace(old, new), "kb_ggf_9")


def test_forced_needs_the_cell():
    with pytest.raises(CharError, match="0 subcircuits"):
        filterbench.forced(NETLIST, "kb_ggf_8")


def test_hold_times():
    text = "HOLD g1 1.19 2.1e-08\nHOLD g0 0.01 none"
    result = filterbench.parse_hold(text, 1.2)
    assert result["g1_hold_ns"] == pytest.approx(21.0 - filterbench.HOLD_START_NS)
    assert result["g0_hold_ns"] == pytest.approx(filterbench.HOLD_WINDOW_NS - filterbench.HOLD_START_NS)


@pytest.mark.parametrize("text, message", [
    ("HOLD g1 1.19 2.1e-08", "not printed"),
    ("HOLD g1 0.9 2.1e-08\nHOLD g0 0.01 none", "outside its band"),
    ("HOLD g1 1.19 x\nHOLD g0 0.01 none", "not a number"),
    ("HOLD g1 1.19\nHOLD g0 0.01 none", "unparsed"),
])
def test_garbled_hold(text, message):
    with pytest.raises(CharError, match=message):
        filterbench.parse_hold(text, 1.2)


# FIXED PULSES
RUNS = [("high_removed", "high", 0.48), ("high_passed", "high", 0.55),
        ("low_removed", "low", 0.5), ("low_passed", "low", 0.58)]


def fixed_log(high_removed=0.11, high_passed=1.09, low_removed=1.09, low_passed=0.11):
    return "\n".join(f"FIXED {name} {value}" for name, value in (("high_removed", high_removed),
                     ("high_passed", high_passed), ("low_removed", low_removed), ("low_passed", low_passed)))


def test_fixed_pulses_inside_bounds():
    assert filtercheck.judge(fixed_log(), RUNS, 1.2) == []


@pytest.mark.parametrize("field, value", [("high_removed", 0.13), ("high_passed", 1.07),
                                          ("low_removed", 1.07), ("low_passed", 0.13)])
def test_fixed_pulse_just_past_band(field, value):
    problems = filtercheck.judge(fixed_log(**{field: value}), RUNS, 1.2)
    assert len(problems) == 1 and problems[0].startswith(field)


@pytest.mark.parametrize("text, message", [("FIXED high_removed 0.1", "not printed"),
                                           (fixed_log() + "\nFIXED low_passed x", "unparsed"),
                                           (fixed_log() + "\nError: no such vector", "ngspice")])
def test_fixed_garbled(text, message):
    with pytest.raises(CharError, match=message):
        filtercheck.judge(text, RUNS, 1.2)


def test_fixed_runs_inside_bounds():
    widths = {"high_removed_ps": 500.0, "high_passed_ps": 530.0, "low_removed_ps": 540.0, "low_passed_ps": 570.0}
    runs = dict((name, width) for name, _, width in filtercheck.runs_of(widths))
    assert runs["high_removed"] == pytest.approx(0.485)
    assert runs["low_passed"] == pytest.approx(0.5871)


# G AROUND ITS HOLD TIME
HOLDS = {"g1_hold_ns": 199.0, "g0_hold_ns": 22.0}


@pytest.mark.parametrize("before, after, problem", [(0.05, 0.13, None), (0.13, 0.14, "outside its band before"),
                                                    (0.05, 0.11, "inside its band after")])
def test_g_around_hold(before, after, problem):
    problems = filtercheck.judge_hold(f"AROUND g0 {before} {after}", HOLDS, 1.2)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0]


def test_g_at_one_around_hold():
    holds = {"g1_hold_ns": 30.0, "g0_hold_ns": 199.0}
    assert filtercheck.judge_hold("AROUND g1 1.1 1.0", holds, 1.2) == []
    assert len(filtercheck.judge_hold("AROUND g1 1.0 1.0", holds, 1.2)) == 1


@pytest.mark.parametrize("text, message", [("", "not printed"), ("AROUND g0 0.05", "unparsed"),
                                           ("AROUND g0 0.05 x", "unparsed")])
def test_g_around_garbled(text, message):
    with pytest.raises(CharError, match=message):
        filtercheck.judge_hold(text, HOLDS, 1.2)


def test_hold_check_skips_a_node_that_held_the_window():
    lines = filtercheck.hold_check_lines("kb_ggf_9", ["A", "X", "VDD", "VSS"], {"VDD": 1.2, "VSS": 0}, 1.2, HOLDS)
    assert sum(line.startswith("tran") for line in lines) == 1
    assert any("AROUND g0" in line for line in lines)
