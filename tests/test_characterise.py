import os

import pytest

from kobiasgen import characterise, stepcheck
from kobiasgen.characterise import CharError, all_points, edges, largest_step, leakage_states, parse, tables
from kobiasgen.config import ConfigError, read_config

SLEWS, LOADS = [0.01, 0.04], [0.001, 0.004]
POINTS = all_points(SLEWS, LOADS)
VDD = 1.2
NAMES = characterise.MEASURES
DEFAULTS = {"in_rise": 1e-11, "in_fall": 2e-11, "out_fall_tran": 3e-11, "out_rise_tran": 4e-11,
            "energy_1": 1e-15, "energy_2": 5e-15, "charge_1": -3e-15, "charge_2": 3e-15, "first_out": VDD}


def log(values=None, leakage=("4e-11", "6e-11"), skip=None):
    values = values or {}
    lines = []
    for i, j in POINTS:
        for name in NAMES:
            if (i, j, name) == skip:
                continue
            lines.append(f"POINT {i} {j} {name} {values.get(name, DEFAULTS[name])}")
    if leakage:
        lines += [f"LEAK l0 {leakage[0]}", f"LEAK l1 {leakage[1]}"]
    return "\n".join(lines) + "\n"


def run_tables(text, sense="negative_unate"):
    values, leakage = parse(text, POINTS)
    return tables(values, leakage, SLEWS, LOADS, 1, VDD, sense)


def test_negative_arc_maps_edges():
    result, rise_cap, fall_cap = run_tables(log())
    assert result["cell_fall"][0][0] == pytest.approx(0.01)
    assert result["cell_rise"][0][0] == pytest.approx(0.02)
    assert result["fall_transition"][0][0] == pytest.approx(0.03)
    assert result["rise_transition"][0][0] == pytest.approx(0.04)
    assert rise_cap == pytest.approx(3e-15 / VDD * 1e12)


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
@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_energy_follows_the_output_edge(first, second, sense):
    # The first window holds the rising input: a falling output for an inverter, a rising one for a buffer.
    text = log({"energy_1": first, "energy_2": second, "first_out": VDD if sense == "negative_unate" else 0.0})
    result, _, _ = run_tables(text, sense)
    j = 0
    rise, fall, end, _ = edges(SLEWS[0], LOADS[j], 1)
    load_energy = LOADS[j] * 1e-12 * VDD ** 2
    window_1 = first + 0.5 * VDD * 3e-15 - 6e-11 * (fall - rise) * 1e-9
    window_2 = second - 0.5 * VDD * 3e-15 - 4e-11 * (end - fall) * 1e-9
    if sense == "negative_unate":
        expected = {"fall_power": window_1, "rise_power": window_2 - load_energy}
    else:
        expected = {"rise_power": window_1 - load_energy, "fall_power": window_2}
    for name, value in expected.items():
        assert result[name][0][j] == pytest.approx(value * 1e12)


def test_no_arc_energy_of_an_inverter_is_negative_with_the_input_charge():
    # kb_inv_1 at tt: the supplies give back 0.73 fJ while the input delivers 4.39 fC on the falling output
    text = log({"energy_1": -7.26e-16, "charge_1": -4.39e-15, "charge_2": 4.39e-15})
    result, _, _ = run_tables(text)
    assert result["fall_power"][1][1] == pytest.approx((-7.26e-16 + 0.6 * 4.39e-15) * 1e12, rel=1e-3)
    assert result["fall_power"][1][1] > 0


# LEAKAGE
@pytest.mark.parametrize("low, high", [(4e-11, 9e-11), (9e-11, 4e-11)])
def test_leakage_states_are_named_by_the_input_level(low, high):
    states = leakage_states("A", {"l0": low, "l1": high})
    assert states == [{"when": "!A", "value": pytest.approx(low * 1e12)},
                      {"when": "A", "value": pytest.approx(high * 1e12)}]


@pytest.mark.parametrize("low, high", [("4e-11", "9e-11"), ("9e-11", "4e-11")])
def test_non_inverting_leakage_is_not_swapped(low, high):
    values, leakage = parse(log(leakage=(low, high)), POINTS)
    by_state = {state["when"]: state["value"] for state in leakage_states("A", leakage)}
    assert by_state["!A"] == pytest.approx(float(low) * 1e12)
    assert by_state["A"] == pytest.approx(float(high) * 1e12)


# DECK
def test_output_starting_low_refuses_a_negative_arc():
    with pytest.raises(CharError, match="starts low"):
        run_tables(log({"first_out": 0.0}))


def test_output_starting_high_refuses_a_positive_arc():
    with pytest.raises(CharError, match="starts high"):
        run_tables(log(), sense="positive_unate")


def test_wrong_charge_sign_fails():
    with pytest.raises(CharError, match="wrong sign"):
        run_tables(log({"charge_1": 3e-15}))


def test_negative_delay_fails():
    with pytest.raises(CharError, match="not positive"):
        run_tables(log({"in_rise": -1e-12}))


@pytest.mark.parametrize("first, second", [(2e-15, 4e-15), (4e-15, 2e-15)])
def test_input_capacitance_is_the_median(first, second):
    text = log().replace("POINT 0 0 charge_2 3e-15", f"POINT 0 0 charge_2 {first}")
    text = text.replace("POINT 1 1 charge_2 3e-15", f"POINT 1 1 charge_2 {second}")
    _, _, fall_cap = run_tables(text)
    assert fall_cap == pytest.approx(3e-15 / VDD * 1e12)


def test_missing_measurement_fails():
    with pytest.raises(CharError, match="missing"):
        run_tables(log(skip=(1, 0, "energy_2")))


def test_missing_leakage_fails():
    with pytest.raises(CharError, match="leakage"):
        run_tables(log(leakage=None))


def test_garbled_value_fails():
    with pytest.raises(CharError, match="garbled"):
        run_tables(log({"in_rise": "1e-1x"}))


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
