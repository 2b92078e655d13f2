import pytest

from kobiasgen import characterise, crosscheck
from kobiasgen.characterise import CharError, edges, parse, tables
from kobiasgen.config import ConfigError, read_config

SLEWS, LOADS = [0.01, 0.04], [0.001, 0.004]
VDD = 1.2
NAMES = ("in_rise", "in_fall", "out_fall_tran", "out_rise_tran", "energy_1", "energy_2",
         "charge_1", "charge_2", "first_out")


def log(values=None, leakage=True, skip=None):
    values = values or {}
    lines = []
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            for name in NAMES:
                if (i, j, name) == skip:
                    continue
                default = {"in_rise": 1e-11, "in_fall": 2e-11, "out_fall_tran": 3e-11, "out_rise_tran": 4e-11,
                           "energy_1": 1e-15, "energy_2": 5e-15, "charge_1": -3e-15, "charge_2": 3e-15,
                           "first_out": VDD}[name]
                lines.append(f"POINT {i} {j} {name} {values.get(name, default)}")
    if leakage:
        lines += ["LEAK l0 4e-11", "LEAK l1 6e-11"]
    return "\n".join(lines) + "\n"


def run_tables(text, sense="negative_unate"):
    points, leakage = parse(text, SLEWS, LOADS)
    return tables(points, leakage, SLEWS, LOADS, 1, VDD, sense)


def test_negative_arc_maps_edges():
    result, rise_cap, fall_cap = run_tables(log())
    assert result["cell_fall"][0][0] == pytest.approx(0.01)
    assert result["cell_rise"][0][0] == pytest.approx(0.02)
    assert result["fall_transition"][0][0] == pytest.approx(0.03)
    assert result["rise_transition"][0][0] == pytest.approx(0.04)
    assert rise_cap == pytest.approx(3e-15 / VDD * 1e12)


def test_energy_by_hand():
    result, _, _ = run_tables(log())
    rise, fall, end, _ = edges(SLEWS[0], LOADS[1], 1)
    static = 5e-11
    expected_fall = (1e-15 - static * (fall - rise) * 1e-9) * 1e12
    expected_rise = (5e-15 - static * (end - fall) * 1e-9 - LOADS[1] * 1e-12 * VDD ** 2) * 1e12
    assert result["fall_power"][0][1] == pytest.approx(expected_fall)
    assert result["rise_power"][0][1] == pytest.approx(expected_rise)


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
        run_tables(log(leakage=False))


def test_garbled_value_fails():
    with pytest.raises(CharError, match="garbled"):
        run_tables(log({"in_rise": "1e-1x"}))


def test_ngspice_error_line_fails():
    with pytest.raises(CharError, match="ngspice"):
        run_tables(log() + "Error: no such vector in_rise\n")


def test_failed_measure_fails():
    with pytest.raises(CharError, match="ngspice"):
        run_tables("meas in_rise failed!\n" + log())


def test_missing_netlist_fails(tmp_path, capsys):
    assert characterise.main(["signoff/central.toml", "kb_inv_1", "--extracted", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_unknown_cell_fails(capsys):
    assert characterise.main(["signoff/central.toml", "kb_nothing"]) == 2
    assert "kb_nothing" in capsys.readouterr().err


def test_corner_without_fbb_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[library]\ncells = ["kb_inv_1"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(ConfigError, match="params.fbb"):
        read_config(path)


# CROSS-CHECK

ZERO = {"cell_fall": 0.040, "cell_rise": 0.044}
FORWARD = {"cell_fall": 0.037, "cell_rise": 0.041}


def test_crosscheck_agrees():
    assert crosscheck.compare(ZERO, FORWARD, (0.040, 0.044), (0.037, 0.041)) == []


def test_crosscheck_catches_factor_two():
    problems = crosscheck.compare(ZERO, FORWARD, (0.080, 0.044), (0.037, 0.041))
    assert any("cell_fall zero bias" in problem for problem in problems)


def test_crosscheck_catches_swapped_edges():
    assert crosscheck.compare(ZERO, FORWARD, (0.044, 0.040), (0.041, 0.037))


def test_crosscheck_catches_swapped_biases():
    problems = crosscheck.compare(ZERO, FORWARD, (0.037, 0.041), (0.040, 0.044))
    assert any("speed-up" in problem for problem in problems)


def test_crosscheck_just_inside_and_past_tolerance():
    inside = 0.040 * (1 + crosscheck.TOLERANCE * 0.9)
    past = 0.040 * (1 + crosscheck.TOLERANCE * 1.1)
    assert not any("cell_fall zero bias" in p for p in crosscheck.compare(ZERO, FORWARD, (inside, 0.044), (0.037, 0.041)))
    assert any("cell_fall zero bias" in p for p in crosscheck.compare(ZERO, FORWARD, (past, 0.044), (0.037, 0.041)))
