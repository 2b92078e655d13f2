import os
import re

import pytest

from kobiasgen import characterise, stepcheck
from kobiasgen.characterise import (CharError, all_points, edges, largest_step, leakage_states, measures, parse,
                                    read_logic, slowest, tables, with_ports)
from kobiasgen.config import ConfigError, read_config

SLEWS, LOADS = [0.01, 0.04], [0.001, 0.004]
POINTS = all_points(SLEWS, LOADS)
VDD = 1.2
DEFAULTS = {"in_rise": 1e-11, "in_fall": 2e-11, "out_fall_tran": 3e-11, "out_rise_tran": 4e-11,
            "energy_1": 1e-15, "energy_2": 5e-15, "charge_1": -3e-15, "charge_2": 3e-15, "first_out": VDD}
INVERTER = read_logic("kb_test", "Y = !A", {})
BUFFER = read_logic("kb_test", "Y = A", {})
VOTER = read_logic("kb_test", "X = (A & B) | (B & C) | (A & C)", {})


def log(values=None, leakage=("4e-11", "6e-11"), skip=None, logic=INVERTER, middle=None):
    """A deck's output: every point of every arc, the leakage states, and by pin the middle delays at each side
    state and the deck's choice (equal delays, the first state, unless given)."""
    values = values or {}
    lines = []
    for arc in logic.arcs:
        # the output where each window closes, at the rail its edge goes to
        settled = (0.0, VDD) if arc.sense == "negative_unate" else (VDD, 0.0)
        defaults = dict(DEFAULTS, end_out_1=settled[0], end_out_2=settled[1])
        for i, j in POINTS:
            for name in measures(arc, logic):
                if (arc.pin, i, j, name) != skip:
                    lines.append(f"POINT {arc.pin} {i} {j} {name} {values.get(name, defaults.get(name, 0.0))}")
    if leakage:
        lines += [f"LEAK l{number} {value}" for number, value in enumerate(leakage)]
    if middle is None:
        middle = {arc.pin: ([(5e-11, 6e-11)] * len(arc.sides), 0) for arc in logic.arcs if len(arc.sides) > 1}
    for pin, (delays, chosen) in middle.items():
        lines += [f"SIDE {pin} {number} {rise} {fall}" for number, (rise, fall) in enumerate(delays)]
        lines.append(f"CHOSEN {pin} {chosen}")
    return "\n".join(lines) + "\n"


def run_tables(text, logic=INVERTER, pin=None, side=0):
    values, leakage, _ = parse(text, POINTS, logic)
    arc = next(arc for arc in logic.arcs if pin in (None, arc.pin))
    return tables(values, leakage, logic, arc, arc.sides[side], SLEWS, LOADS, 1, VDD)


def test_negative_arc_maps_edges():
    result, rise_cap, fall_cap = run_tables(log())
    assert result["cell_fall"][0][0] == pytest.approx(0.01)
    assert result["cell_rise"][0][0] == pytest.approx(0.02)
    assert result["fall_transition"][0][0] == pytest.approx(0.03)
    assert result["rise_transition"][0][0] == pytest.approx(0.04)
    assert rise_cap == pytest.approx(3e-15 / VDD * 1e12)


# FUNCTIONS
@pytest.mark.parametrize("function, senses", [
    ("Y = !A", {"A": "negative_unate"}),
    ("Y = A", {"A": "positive_unate"}),
    ("X = (A & B) | (B & C) | (A & C)", {"A": "positive_unate", "B": "positive_unate", "C": "positive_unate"}),
    ("Y = !(A & B)", {"A": "negative_unate", "B": "negative_unate"}),
    ("Y = A & !B", {"A": "positive_unate", "B": "negative_unate"}),
])
def test_timing_sense_follows_the_function(function, senses):
    assert {arc.pin: arc.sense for arc in read_logic("kb_test", function, {}).arcs} == senses


def test_side_states_of_the_voter():
    sides = {arc.pin: arc.sides for arc in VOTER.arcs}
    assert sides["A"] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert sides["C"] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert [arc.sides for arc in INVERTER.arcs] == [[{}]]


@pytest.mark.parametrize("function, message", [
    ("X = (A & B) | (B & C", "ends early"),
    ("X = A & & B", "'&' is not a pin name"),
    ("X (A & B)", "not of the form OUTPUT = EXPRESSION"),
    ("X = A | X", "feeds its output X back"),
    ("X = A | (B & !B)", "does not depend on B"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(CharError, match=re.escape(message)):
        read_logic("kb_test", function, {})


@pytest.mark.parametrize("function", ["X = A ^ B", "X = (A & !B) | (!A & B)", "X = (A & S) | (B & !S)"])
def test_non_unate_function_fails(function):
    with pytest.raises(CharError, match="not unate in .*non-unate combinational functions are not supported yet"):
        read_logic("kb_test", function, {})


def test_inputs_take_the_schematic_order():
    ports = [("C", "I"), ("B", "I"), ("A", "I"), ("X", "O"), ("VDD", "B")]
    logic = with_ports("kb_test", VOTER, ports)
    assert logic.inputs == ["C", "B", "A"] and [arc.pin for arc in logic.arcs] == ["C", "B", "A"]


@pytest.mark.parametrize("ports, message", [
    ([("A", "I"), ("B", "I"), ("X", "O")], "schematic has no input pin C"),
    ([("A", "I"), ("B", "I"), ("C", "I"), ("D", "I"), ("X", "O")], "input pin D does not appear"),
    ([("A", "I"), ("B", "I"), ("C", "I"), ("Y", "O")], "outputs Y are not the function's X"),
])
def test_missing_pin_fails(ports, message):
    with pytest.raises(CharError, match=message):
        with_ports("kb_test", VOTER, ports)


# ENERGY
def test_energy_by_hand():
    # supplies' energy, plus half of vdd times the charge into the input, less leakage of the
    # input level held, less C vdd^2 on the rising output
    result, _, _ = run_tables(log())
    rise, fall, end, _ = edges(SLEWS[0], LOADS[1], 1)
    expected_fall = (1e-15 + 0.5 * VDD * 3e-15 - 6e-11 * (fall - rise) * 1e-9) * 1e12
    expected_rise = (5e-15 - 0.5 * VDD * 3e-15 - 4e-11 * (end - fall) * 1e-9 - LOADS[1] * 1e-12 * VDD ** 2) * 1e12
    assert result["fall_power"][0][1] == pytest.approx(expected_fall)
    assert result["rise_power"][0][1] == pytest.approx(expected_rise)


@pytest.mark.parametrize("first, second", [(2e-15, 40e-15), (40e-15, 2e-15)])
@pytest.mark.parametrize("logic", [INVERTER, BUFFER], ids=["inverter", "buffer"])
def test_energy_follows_the_output_edge(first, second, logic):
    # The first window holds the rising input: a falling output for an inverter, a rising one for a buffer.
    negative = logic.arcs[0].sense == "negative_unate"
    text = log({"energy_1": first, "energy_2": second, "first_out": VDD if negative else 0.0}, logic=logic)
    result, _, _ = run_tables(text, logic)
    j = 0
    rise, fall, end, _ = edges(SLEWS[0], LOADS[j], 1)
    load_energy = LOADS[j] * 1e-12 * VDD ** 2
    window_1 = first + 0.5 * VDD * 3e-15 - 6e-11 * (fall - rise) * 1e-9
    window_2 = second - 0.5 * VDD * 3e-15 - 4e-11 * (end - fall) * 1e-9
    if negative:
        expected = {"fall_power": window_1, "rise_power": window_2 - load_energy}
    else:
        expected = {"rise_power": window_1 - load_energy, "fall_power": window_2}
    for name, value in expected.items():
        assert result[name][0][j] == pytest.approx(value * 1e12)


# Leakage of the voter's eight states, far apart so that a wrong state shows in the energy.
VOTER_LEAKAGE = [f"{(number + 1) * 1e-7:g}" for number in range(8)]


@pytest.mark.parametrize("first, second", [(2e-15, 40e-15), (40e-15, 2e-15)])
@pytest.mark.parametrize("side", [0, 1])
def test_voter_energy_counts_the_held_input_at_vdd(first, second, side):
    # Pin A at its side state !B & C (0) or B & !C (1): the input held at vdd gives energy like a
    # supply, the one held at 0 none, and leakage is that of the state held in each window.
    values = {"energy_1": first, "energy_2": second, "first_out": 0.0, "in_rise": 5e-11, "in_fall": 7e-11,
              "side_B_1": -0.4e-15, "side_B_2": 0.3e-15, "side_C_1": -0.9e-15, "side_C_2": 0.8e-15}
    result, _, _ = run_tables(log(values, leakage=VOTER_LEAKAGE, logic=VOTER), VOTER, "A", side)
    held = "C" if side == 0 else "B"
    high, low = (0b101, 0b001) if side == 0 else (0b110, 0b010)
    rise, fall, end, _ = edges(SLEWS[0], LOADS[0], 1, stacked=True)
    window_1 = (first - VDD * values[f"side_{held}_1"] + 0.5 * VDD * 3e-15
                - float(VOTER_LEAKAGE[high]) * (fall - rise) * 1e-9)
    window_2 = (second - VDD * values[f"side_{held}_2"] - 0.5 * VDD * 3e-15
                - float(VOTER_LEAKAGE[low]) * (end - fall) * 1e-9)
    assert result["rise_power"][0][0] == pytest.approx((window_1 - LOADS[0] * 1e-12 * VDD ** 2) * 1e12)
    assert result["fall_power"][0][0] == pytest.approx(window_2 * 1e12)
    assert (result["cell_rise"][0][0], result["cell_fall"][0][0]) == pytest.approx((0.05, 0.07))


def test_no_arc_energy_of_an_inverter_is_negative_with_the_input_charge():
    # kb_inv_1 at tt: the supplies give back 0.73 fJ while the input delivers 4.39 fC on the falling output
    text = log({"energy_1": -7.26e-16, "charge_1": -4.39e-15, "charge_2": 4.39e-15})
    result, _, _ = run_tables(text)
    assert result["fall_power"][1][1] == pytest.approx((-7.26e-16 + 0.6 * 4.39e-15) * 1e12, rel=1e-3)
    assert result["fall_power"][1][1] > 0


# SIDE STATES
@pytest.mark.parametrize("delays, chosen", [
    ([(1e-11, 3e-11), (2e-11, 2.5e-11)], 0),
    ([(2e-11, 2.5e-11), (1e-11, 3e-11)], 1),
    ([(3e-11, 1e-11), (2e-11, 4e-11)], 1),
    ([(2e-11, 4e-11), (3e-11, 1e-11)], 0),
    ([(2e-11, 4e-11), (4e-11, 2e-11)], 0),
])
def test_slowest_side_state_is_the_worse_edge(delays, chosen):
    assert slowest(delays) == chosen


@pytest.mark.parametrize("order", [1, -1])
def test_side_state_of_each_arc_is_read_and_checked(order):
    middle = {"A": ([(5e-11, 6e-11), (5e-11, 7e-11)][::order], 1 if order == 1 else 0),
              "B": ([(9e-11, 6e-11), (5e-11, 7e-11)][::order], 0 if order == 1 else 1),
              "C": ([(5e-11, 6e-11), (5e-11, 6e-11)], 0)}
    _, _, sides = parse(log({"first_out": 0.0}, leakage=VOTER_LEAKAGE, logic=VOTER, middle=middle), POINTS, VOTER)
    assert {pin: chosen for pin, (chosen, _) in sides.items()} == {pin: chosen for pin, (_, chosen) in middle.items()}
    assert sides["A"][1] == middle["A"][0]


def test_a_deck_that_held_the_faster_side_state_fails():
    middle = {"A": ([(5e-11, 6e-11), (5e-11, 7e-11)], 0), "B": ([(5e-11, 6e-11)] * 2, 0),
              "C": ([(5e-11, 6e-11)] * 2, 0)}
    with pytest.raises(CharError, match=r"pin A: the deck held !B & C, but B & !C is the slowest side state"):
        parse(log(leakage=VOTER_LEAKAGE, logic=VOTER, middle=middle), POINTS, VOTER)


def test_missing_side_state_fails():
    middle = {"A": ([(5e-11, 6e-11)], 0), "B": ([(5e-11, 6e-11)] * 2, 0), "C": ([(5e-11, 6e-11)] * 2, 0)}
    with pytest.raises(CharError, match="pin A: the middle point at its 2 side states and the choice not printed"):
        parse(log(leakage=VOTER_LEAKAGE, logic=VOTER, middle=middle), POINTS, VOTER)


# LEAKAGE
@pytest.mark.parametrize("low, high", [(4e-11, 9e-11), (9e-11, 4e-11)])
@pytest.mark.parametrize("logic", [INVERTER, BUFFER], ids=["inverter", "buffer"])
def test_leakage_states_are_named_by_the_input_level(low, high, logic):
    states = leakage_states(logic.inputs, {"l0": low, "l1": high})
    assert states == [{"when": "!A", "value": pytest.approx(low * 1e12)},
                      {"when": "A", "value": pytest.approx(high * 1e12)}]


@pytest.mark.parametrize("low, high", [("4e-11", "9e-11"), ("9e-11", "4e-11")])
def test_non_inverting_leakage_is_not_swapped(low, high):
    _, leakage, _ = parse(log({"first_out": 0.0}, leakage=(low, high), logic=BUFFER), POINTS, BUFFER)
    by_state = {state["when"]: state["value"] for state in leakage_states(BUFFER.inputs, leakage)}
    assert by_state["!A"] == pytest.approx(float(low) * 1e12)
    assert by_state["A"] == pytest.approx(float(high) * 1e12)


@pytest.mark.parametrize("function", ["X = (A & B) | (B & C) | (A & C)", "X = !((A & B) | (B & C) | (A & C))"])
@pytest.mark.parametrize("order", [1, -1])
def test_every_input_state_of_three_inputs_is_named_by_its_levels(function, order):
    logic = read_logic("kb_test", function, {})
    leakage = {f"l{number}": value for number, value in enumerate(range(1, 9)[::order])}
    states = leakage_states(logic.inputs, leakage)
    assert [state["when"] for state in states] == [
        "!A & !B & !C", "!A & !B & C", "!A & B & !C", "!A & B & C",
        "A & !B & !C", "A & !B & C", "A & B & !C", "A & B & C"]
    by_state = {state["when"]: state["value"] for state in states}
    assert by_state["!A & B & !C"] == pytest.approx(leakage["l2"] * 1e12)
    assert by_state["A & !B & C"] == pytest.approx(leakage["l5"] * 1e12)


# DECK
def test_output_starting_low_refuses_a_negative_arc():
    with pytest.raises(CharError, match="starts low"):
        run_tables(log({"first_out": 0.0}))


def test_output_starting_high_refuses_a_positive_arc():
    with pytest.raises(CharError, match="starts high"):
        run_tables(log(logic=BUFFER), BUFFER)


@pytest.mark.parametrize("logic, name, value", [
    (INVERTER, "end_out_1", 0.013 * VDD), (INVERTER, "end_out_2", 0.987 * VDD),
    (BUFFER, "end_out_1", 0.987 * VDD), (BUFFER, "end_out_2", 0.013 * VDD),
], ids=["inverter falling", "inverter rising", "buffer rising", "buffer falling"])
def test_output_not_settled_where_a_window_closes_fails(logic, name, value):
    start = {"first_out": VDD if logic is INVERTER else 0.0}
    run_tables(log(dict(start, **{name: 0.5 * value + 0.5 * (VDD if value > VDD / 2 else 0.0)}), logic=logic), logic)
    with pytest.raises(CharError, match=f"window {name[-1]} closes, more than 1% of vdd from its rail"):
        run_tables(log(dict(start, **{name: value}), logic=logic), logic)


def test_wrong_charge_sign_fails():
    with pytest.raises(CharError, match="wrong sign"):
        run_tables(log({"charge_1": 3e-15}))


def test_negative_delay_fails():
    with pytest.raises(CharError, match="not positive"):
        run_tables(log({"in_rise": -1e-12}))


@pytest.mark.parametrize("first, second", [(2e-15, 4e-15), (4e-15, 2e-15)])
def test_input_capacitance_is_the_median(first, second):
    text = log().replace("POINT A 0 0 charge_2 3e-15", f"POINT A 0 0 charge_2 {first}")
    text = text.replace("POINT A 1 1 charge_2 3e-15", f"POINT A 1 1 charge_2 {second}")
    _, _, fall_cap = run_tables(text)
    assert fall_cap == pytest.approx(3e-15 / VDD * 1e12)


@pytest.mark.parametrize("logic, skip", [(INVERTER, ("A", 1, 0, "energy_2")), (VOTER, ("B", 1, 1, "side_C_2"))],
                         ids=["inverter", "voter"])
def test_missing_measurement_fails(logic, skip):
    with pytest.raises(CharError, match=re.escape(f"1 measurements missing, first {skip}")):
        parse(log(leakage=VOTER_LEAKAGE[:2 ** len(logic.inputs)], skip=skip, logic=logic), POINTS, logic)


@pytest.mark.parametrize("logic, leakage", [(INVERTER, None), (INVERTER, ("4e-11",)), (VOTER, VOTER_LEAKAGE[:7])],
                         ids=["none", "one of two", "seven of eight"])
def test_missing_leakage_fails(logic, leakage):
    with pytest.raises(CharError, match="leakage of the"):
        parse(log(leakage=leakage, logic=logic), POINTS, logic)


def test_garbled_value_fails():
    with pytest.raises(CharError, match="garbled"):
        run_tables(log({"in_rise": "1e-1x"}))


def test_unparsed_line_fails():
    with pytest.raises(CharError, match="unparsed line"):
        run_tables(log() + "POINT 0 0 in_rise 1e-11\n")


def test_ngspice_error_line_fails():
    with pytest.raises(CharError, match="ngspice"):
        run_tables(log() + "Error: no such vector in_rise\n")


def test_failed_measure_fails():
    with pytest.raises(CharError, match="ngspice"):
        run_tables("meas in_rise failed!\n" + log())


# TIME STEPS
def test_step_follows_the_faster_edge():
    # 10 ps input: the ramp (16.7 ps) is faster than the output expected at 100 fF
    assert largest_step(0.01, 0.1, 1) == pytest.approx(characterise.STEP_SHARE * 0.01 / 0.6)
    # 1 ns input into 1 fF: the output edge is the faster one
    expected = characterise.OUTPUT_NS + characterise.OUTPUT_SLEW_SHARE * 1.0 + characterise.OUTPUT_NS_PER_PF * 0.001
    assert largest_step(1.0, 0.001, 1) == pytest.approx(characterise.STEP_SHARE * expected)
    # a wider drive makes the same load faster
    assert largest_step(1.0, 0.008, 8) == pytest.approx(largest_step(1.0, 0.001, 1))
    # an inner path sharpens the input, as the stages of a cell of several inputs do
    sharp = characterise.STACK_OUTPUT_NS + characterise.OUTPUT_NS_PER_PF * 0.001
    assert largest_step(1.0, 0.001, 1, inner=True) == pytest.approx(characterise.STEP_SHARE * sharp)
    assert largest_step(1.0, 0.001, 1, stacked=True) == pytest.approx(characterise.STEP_SHARE * sharp)


def test_own_delay_lengthens_every_window():
    plain = edges(0.04, 0.001, 1)
    delayed = edges(0.04, 0.001, 1, delay=1.2)
    assert delayed[1] - plain[1] == pytest.approx(1.2)
    assert delayed[2] - plain[2] == pytest.approx(2.4)
    assert characterise.own_delay({"delay_ns": 1.2}) == 1.2
    assert characterise.own_delay({}) == 0.0
    for value in (-0.1, "1.2", True):
        with pytest.raises(characterise.CharError, match="delay_ns"):
            characterise.own_delay({"delay_ns": value})


def test_settle_tail_grows_with_load():
    short = edges(0.04, 0.001, 1)
    long = edges(0.04, 0.1, 1)
    assert long[2] - long[1] > short[2] - short[1]
    assert long[1] - long[0] - long[3] == pytest.approx(characterise.SETTLE_NS + characterise.SETTLE_NS_PER_PF * 0.1)


def entries(value):
    return {(0, 0): {name: value for name in characterise.TABLES}, (1, 1): {name: 1.0 for name in characterise.TABLES}}


@pytest.mark.parametrize("factor", [1 + 1.1 * stepcheck.LIMIT, 1 - 1.1 * stepcheck.LIMIT])
def test_step_check_flags_an_entry_past_the_limit(factor):
    found = stepcheck.differences(entries(1.0), entries(factor))
    assert len(found) == len(characterise.TABLES)
    assert all(point == (0, 0) for point, *_ in found)


@pytest.mark.parametrize("factor", [1 + 0.9 * stepcheck.LIMIT, 1 - 0.9 * stepcheck.LIMIT])
def test_step_check_passes_inside_the_limit(factor):
    assert stepcheck.differences(entries(1.0), entries(factor)) == []


def test_step_check_refuses_a_missing_point_or_entry():
    candidate = entries(1.0)
    del candidate[(1, 1)]
    with pytest.raises(CharError, match="points differ"):
        stepcheck.differences(entries(1.0), candidate)
    candidate = entries(1.0)
    del candidate[(0, 0)]["rise_power"]
    with pytest.raises(CharError, match="no rise_power"):
        stepcheck.differences(entries(1.0), candidate)


def test_step_check_points_are_the_corners_and_the_middle():
    assert stepcheck.sample_points([1, 2, 3, 4, 5], [1, 2, 3, 4, 5]) == [(0, 0), (0, 4), (4, 0), (4, 4), (2, 2)]


# WORKERS
def test_worker_count_follows_the_affinity():
    allowed = os.sched_getaffinity(0)
    try:
        os.sched_setaffinity(0, {min(allowed)})
        assert characterise.cores() == 1
    finally:
        os.sched_setaffinity(0, allowed)
    assert characterise.cores() == len(allowed)


def test_missing_netlist_fails(tmp_path, capsys):
    assert characterise.main(["signoff/central.toml", "kb_inv_1", "--extracted", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "not found" in captured.err
    assert "corner ff_fb skipped, it has no lib" in captured.out


def test_unknown_cell_fails(capsys):
    assert characterise.main(["signoff/central.toml", "kb_nothing"]) == 2
    assert "kb_nothing" in capsys.readouterr().err


def test_corner_without_fbb_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[library]\ncells = ["kb_inv_1"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(ConfigError, match="params.fbb"):
        read_config(path)


@pytest.mark.parametrize("first, second", [(1.002, 1.005), (1.005, 1.002)])
def test_worst_entry_is_the_largest_move_in_either_order(first, second):
    reference = {(0, 0): {name: 1.0 for name in characterise.TABLES},
                 (1, 1): {name: 1.0 for name in characterise.TABLES}}
    candidate = {(0, 0): dict(reference[(0, 0)], cell_rise=first),
                 (1, 1): dict(reference[(1, 1)], fall_power=second)}
    worst, point, name = stepcheck.worst_entry(reference, candidate)
    assert worst == pytest.approx(0.005)
    assert (point, name) == (((1, 1), "fall_power") if second > first else ((0, 0), "cell_rise"))


# NGSPICE LOG
RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_gmin_stepping_that_source_stepping_recovers_is_no_problem():
    from kobiasgen.characterise import problem_lines
    assert problem_lines(RECOVERED_LOG) == []


def test_gmin_stepping_without_recovery_fails():
    from kobiasgen.characterise import problem_lines
    log = RECOVERED_LOG.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert [line.split(":")[0] for line in problem_lines(log)] == ["Warning"] * 3
    assert problem_lines("Error: no convergence in DC\n") == ["Error: no convergence in DC"]


SINGULAR_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xdut.g and vvpw_m#branch

Note: Dynamic gmin stepping completed
"""


def test_singular_matrix_that_gmin_stepping_solves_is_no_problem():
    from kobiasgen.characterise import problem_lines
    assert problem_lines(SINGULAR_LOG) == []


def test_singular_matrix_without_recovery_fails():
    from kobiasgen.characterise import problem_lines
    log = SINGULAR_LOG.replace("Note: Dynamic gmin stepping completed", "Note: Starting source stepping")
    assert len(problem_lines(log)) == 1
