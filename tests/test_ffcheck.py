from pathlib import Path

import pytest

from kobiasgen import ffcheck

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
LOADS = (0.001, 0.006)


def result(delay, final, band):
    return {"delay": delay, "final": final, "band": band}


# A capture of 0 ends with QN high; push-out is measured against the reference delay.
@pytest.mark.parametrize("delay, works", [(101.0e-12, True), (101.1e-12, False), (None, False)])
def test_push_out_just_past_one_percent_fails(delay, works):
    assert ffcheck.captures(result(delay, 1.19, 1.15), 100e-12, 0, VDD) is works


# The characteriser's floor of 1 ps governs below a 100 ps reference, 1 % above it.
@pytest.mark.parametrize("reference, delay, works", [
    (47e-12, 47.9e-12, True), (47e-12, 48.1e-12, False),
    (200e-12, 201.9e-12, True), (200e-12, 202.1e-12, False),
])
def test_push_out_floor_as_the_characterisers(reference, delay, works):
    assert ffcheck.captures(result(delay, 1.19, 1.15), reference, 0, VDD) is works


@pytest.mark.parametrize("captured, final, works", [(0, 1.09, True), (0, 1.07, False), (1, 0.11, True), (1, 0.13, False)])
def test_final_level_either_rail(captured, final, works):
    band = final
    assert ffcheck.captures(result(100e-12, final, band), 100e-12, captured, VDD) is works


def test_band_after_slow_edge():
    assert ffcheck.captures(result(100e-12, 1.19, 0.97), 100e-12, 0, VDD, ffcheck.KEEP)
    assert not ffcheck.captures(result(100e-12, 1.19, 0.95), 100e-12, 0, VDD, ffcheck.KEEP)


def fake_run(boundary, vdd=VDD):
    """A run function whose cell captures cleanly at and above the boundary of each phase."""
    def run(cases):
        values = {}
        for name, case in cases.items():
            level = 1.19 if case.captured == 0 else 0.01
            phase = name.rstrip("01")
            width = case.widths[0] if phase == "low" else case.widths[1]
            wide = name.startswith("ref") or width >= boundary.get(phase, 0)
            values[name] = result(100e-12 if wide else 130e-12, level, level)
        return values
    return run


@pytest.mark.parametrize("high, low", [(0.047, 0.064), (0.064, 0.047)])
def test_boundaries_found_in_both_orders(high, low):
    found = ffcheck.pulse_boundaries(fake_run({"high": high, "low": low}), 0.01, VDD, 0.006)
    assert found["high"] == pytest.approx(high, abs=0.001)
    assert found["low"] == pytest.approx(low, abs=0.001)


FOUND = {"high": 0.0469, "low": 0.0639}


@pytest.mark.parametrize("high, low, problems", [
    (0.0516, 0.0636, 0),          # the committed tt_zb entries
    (0.0639, 0.0516, 2),          # swapped
    (0.1032, 0.0636, 1),          # doubled
    (0.0258, 0.0636, 1),          # halved
    (0.0469 * 1.25 + 0.0019, 0.0636, 0),
    (0.0469 * 1.25 + 0.0021, 0.0636, 1),
    (0.0469 - 0.0019, 0.0636, 0),
    (0.0469 - 0.0021, 0.0636, 1),
])
def test_entries_against_the_second_run(high, low, problems):
    figures = {"slew": 0.01, "high": high, "low": low, "max_transition": 1.0}
    assert len(ffcheck.entry_problems(figures, FOUND)) == problems


def test_slow_edges_that_lose_the_band_fail():
    def run(cases):
        return {name: result(100e-12, 1.19 if case.captured == 0 else 0.01,
                             (0.9 if name == "slow0l1" else 1.19) if case.captured == 0 else 0.01)
                for name, case in cases.items()}
    assert ffcheck.slow_problems(run, 1.0, VDD, lambda transition: True, LOADS) == \
        ["max_transition 1.0 ns: no clean capture of 0 with slow edges"]


def test_pulse_narrower_than_its_edges_fails():
    with pytest.raises(ffcheck.FlipFlopCheckError, match="narrower"):
        ffcheck.sources(ffcheck.Case((0.01, 1.0), (1.0, 1.0, 0.01), 0, 0.001), VDD)


def test_garbled_case_line_fails():
    cases = {"ref0": None}
    with pytest.raises(ffcheck.FlipFlopCheckError, match="garbled"):
        ffcheck.parse_cases("CASE ref0 final 1.2x\n", cases, "log")
    with pytest.raises(ffcheck.FlipFlopCheckError, match="printed"):
        ffcheck.parse_cases("CASE ref0 final 1.2\n", cases, "log")


def test_liberty_figures_of_committed_file():
    figures = ffcheck.liberty_figures(ROOT / "lib" / "central_tt_zb.lib", "kb_tspc_1")
    assert figures["slew"] == pytest.approx(0.01)
    assert 0 < figures["high"] < 1 and 0 < figures["low"] < 1 and figures["max_transition"] <= ffcheck.SWEEP_END_NS


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ffcheck.FlipFlopCheckError, match="not found"):
        ffcheck.liberty_figures(tmp_path / "none.lib", "kb_tspc_1")


def slow_run(reaches):
    """The cell works with slow edges up to `reaches` ns."""
    def run(cases):
        found = {}
        for name, case in cases.items():
            good = name.startswith("slowref") or case.slews[1] <= reaches
            level = (1.19 if case.captured == 0 else 0.01) if good else 0.6
            found[name] = result(100e-12, level, level)
        return found
    return run


@pytest.mark.parametrize("limit, reaches, retains, problems", [
    (1.0, 1.0, 1.0, 0),      # the committed entry, the sweep's end
    (0.5, 1.0, 1.0, 1),      # halved
    (1.0, 0.5, 1.0, 2),      # the cell fails at the entry
    (0.7, 0.7, 1.0, 0),      # an entry short of the sweep's end where the captures stop
    (0.35, 1.0, 0.35, 0),    # short of the end where retention stops
    (0.35, 1.0, 1.0, 1),     # short of the end, and both captures and retention hold there
])
def test_max_transition_against_the_second_run(limit, reaches, retains, problems):
    assert len(ffcheck.slow_problems(slow_run(reaches), limit, VDD,
                                     lambda transition: transition <= retains, LOADS)) == problems



# SETUP AND HOLD
KEYS = ffcheck.KINDS


SOLD = {"a D pin": None, "6 fF": 0.006}
PHASE = 10.0


def constraint_run(boundary, pin_boundary=None):
    """A cell whose capture works once D moves at least the boundary of its kind from the edge;
    with QN on a D pin, at least pin_boundary's where it is given."""
    def run(cases):
        values = {}
        for name, case in cases.items():
            kind, value, _ = case.data
            key = next(key for key in KEYS if key[0] == kind and ffcheck.CAPTURED[key] == case.captured)
            limits = pin_boundary if case.follower and pin_boundary else boundary
            good = name.endswith("ref") or value >= limits[key]
            level = (1.19 if case.captured == 0 else 0.01) if good else 0.6
            values[name] = result(100e-12 if good else 130e-12, level, level)
        return values
    return run


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_boundaries_of_each_kind(order):
    values = [0.182, 0.05, 0.062, -0.098][::order]
    boundary = dict(zip(KEYS, values))
    found = ffcheck.constraint_boundaries(constraint_run(boundary), VDD, SOLD, PHASE)
    for key in KEYS:
        assert found[key] == pytest.approx(boundary[key], abs=0.0015)
        assert found[key] >= boundary[key]


@pytest.mark.parametrize("pin_first", [True, False])
def test_constraint_boundary_is_the_worse_load(pin_first):
    low, high = dict(zip(KEYS, [0.05, 0.05, 0.05, -0.1])), dict(zip(KEYS, [0.08, 0.07, 0.09, -0.06]))
    boundary, pin = (low, high) if pin_first else (high, low)
    found = ffcheck.constraint_boundaries(constraint_run(boundary, pin), VDD, SOLD, PHASE)
    for key in KEYS:
        assert found[key] == pytest.approx(high[key], abs=0.0015)


@pytest.mark.parametrize("value", [-0.6, 1.1])
def test_constraint_outside_the_range_fails(value):
    boundary = dict(zip(KEYS, [0.1, 0.1, value, 0.0]))
    with pytest.raises(ffcheck.FlipFlopCheckError, match="no boundary"):
        ffcheck.constraint_boundaries(constraint_run(boundary), VDD, SOLD, PHASE)


FOUND_CONSTRAINTS = dict(zip(KEYS, [0.105, 0.17, 0.056, -0.109]))


@pytest.mark.parametrize("key, entry, problems", [
    (KEYS[0], 0.118, 0),                          # within its band
    (KEYS[0], 0.025, 1),                          # the push-out planted at 10 %
    (KEYS[0], 0.105 - 0.0049, 0),
    (KEYS[0], 0.105 - 0.0051, 1),
    (KEYS[0], 0.105 * 1.25 + 0.0049, 0),
    (KEYS[0], 0.105 * 1.25 + 0.0051, 1),
    (KEYS[3], -0.098, 0),                         # a negative hold
    (KEYS[3], -0.109 + 0.109 * 0.25 + 0.0051, 1),
    (KEYS[3], -0.109 - 0.0051, 1),
])
def test_constraint_entries_against_the_second_run(key, entry, problems):
    entries = dict(FOUND_CONSTRAINTS)
    entries[key] = entry
    assert len(ffcheck.constraint_problems(entries, FOUND_CONSTRAINTS)) == problems


def test_constraint_entries_swapped_fail():
    entries = dict(FOUND_CONSTRAINTS)
    entries[KEYS[0]], entries[KEYS[1]] = entries[KEYS[1]], entries[KEYS[0]]
    assert len(ffcheck.constraint_problems(entries, FOUND_CONSTRAINTS)) == 2


@pytest.mark.parametrize("load, problems", [(0.006, 0), (0.1, 1), (0.001, 1)])
def test_liberty_load_is_the_sold_load(load, problems):
    assert len(ffcheck.load_problems({"max_capacitance": load}, 0.006)) == problems


def garbled_liberty(tmp_path, old, new):
    text = (ROOT / "lib" / "central_tt_zb.lib").read_text()
    start = text.index("cell (kb_tspc_1)")
    assert old in text[start:]
    path = tmp_path / "garbled.lib"
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : setup_falling;", "no hold_rising rise"),
    ('index_1 ("0.01, 0.12, 0.35");', 'index_1 ("0.01, 0.13, 0.35");', "no entry at D 0.12"),
    ("max_capacitance", "max_cap", "max_capacitance"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(ffcheck.FlipFlopCheckError, match=message):
        ffcheck.liberty_figures(garbled_liberty(tmp_path, old, new), "kb_tspc_1")


def test_liberty_constraints_of_committed_file():
    figures = ffcheck.liberty_figures(ROOT / "lib" / "central_ss_zb.lib", "kb_tspc_1")
    assert set(figures["constraints"]) == set(KEYS)
    assert all(-1 < value < 1 for value in figures["constraints"].values())


# SLOWEST CORNER
SLOWEST = dict(zip(KEYS, [-0.0067, 0.3, 0.114, 0.0166]))


def slowest_figures(entries):
    return {"slowest_point": (0.35, 1.0), "slowest": entries}


BOUNDARY = {name: value - max(0.002, 0.1 * abs(value)) / 1.1 for name, value in SLOWEST.items()}
# the widest entry that still fails short of its band, for a positive boundary
WIDEST = (BOUNDARY[KEYS[1]] + ffcheck.CONSTRAINT_TOLERANCE_NS) / (1 - ffcheck.ENTRY_SPAN)


@pytest.mark.parametrize("key, entry, problems", [
    (None, None, 0),                                      # each 10 % beyond its boundary
    (KEYS[1], WIDEST + 0.0005, 1),                        # far above: works short of the band
    (KEYS[1], WIDEST - 0.0005, 0),
    (KEYS[2], 0.114 * 2, 1),                              # doubled
    (KEYS[3], 0.608, 1),                                  # the hold of a falling D at ss_fb before the phases were kept
])
def test_slowest_entries_against_two_runs(key, entry, problems):
    boundary = BOUNDARY
    entries = dict(SLOWEST)
    if key is not None:
        entries[key] = entry
    found = ffcheck.slowest_problems(constraint_run(boundary), slowest_figures(entries), VDD, SOLD, PHASE)
    assert len(found) == problems


@pytest.mark.parametrize("pin_first", [True, False])
def test_slowest_entry_short_of_its_band_must_fail_at_one_load(pin_first):
    # the entry lies 10 % beyond one load's boundary and far beyond the other's
    far = dict(BOUNDARY)
    far[KEYS[1]] = BOUNDARY[KEYS[1]] / 2
    boundary, pin = (far, BOUNDARY) if pin_first else (BOUNDARY, far)
    assert ffcheck.slowest_problems(constraint_run(boundary, pin), slowest_figures(dict(SLOWEST)), VDD, SOLD,
                                    PHASE) == []
    assert len(ffcheck.slowest_problems(constraint_run(far, far), slowest_figures(dict(SLOWEST)), VDD, SOLD,
                                        PHASE)) == 1


def test_slowest_cases_take_the_slow_transitions():
    case = ffcheck.sold_case(("hold_rising", "rise"), 0.1, 0.006, PHASE, (0.35, 1.0))
    assert case.slews[1] == 1.0 and case.data[2] == 0.35 and case.captured == 0
    reach = ffcheck.ramp(0.35) + ffcheck.RELAXED_NS
    assert case.widths == pytest.approx((ffcheck.ramp(0.35) + ffcheck.ramp(1.0) + reach + 0.3, PHASE))
    assert not case.follower and case.load == 0.006


def test_constraint_cases_of_a_point_share_their_phases():
    widths = {ffcheck.sold_case(key, value, load, PHASE, ffcheck.CONSTRAINT_POINT).widths
              for key in KEYS for value in (None, -0.1, 0.0, 0.3) for load in SOLD.values()}
    assert len(widths) == 1


def test_liberty_slowest_corner_of_committed_file():
    figures = ffcheck.liberty_figures(ROOT / "lib" / "central_tt_fb.lib", "kb_tspc_1")
    assert figures["slowest_point"] == (0.35, 0.7)
    assert set(figures["slowest"]) == set(KEYS)


def test_tables_ending_apart_fail(tmp_path):
    path = garbled_liberty(tmp_path, 'index_2 ("0.01, 0.12, 1");', 'index_2 ("0.01, 0.12, 0.9");')
    with pytest.raises(ffcheck.FlipFlopCheckError, match="different transitions"):
        ffcheck.liberty_figures(path, "kb_tspc_1")




# SOLD CONDITIONS
def sold_figures(entry):
    """Tables of two D by two clock transitions, every entry `entry` of its kind."""
    return {"tables": {key: ([0.01, 0.12], [0.01, 0.12], [[entry[key]] * 2] * 2) for key in KEYS}}


def test_every_entry_works_under_sold_conditions():
    entries = {key: value + 0.01 for key, value in FOUND_CONSTRAINTS.items()}
    assert ffcheck.sold_problems(constraint_run(FOUND_CONSTRAINTS), sold_figures(entries), VDD, SOLD, PHASE) == []


@pytest.mark.parametrize("pin_worse", [True, False])
def test_an_entry_failing_at_one_load_fails(pin_worse):
    entries = {key: value + 0.01 for key, value in FOUND_CONSTRAINTS.items()}
    worse = dict(FOUND_CONSTRAINTS)
    worse[KEYS[3]] = entries[KEYS[3]] + 0.004
    boundary, pin = (FOUND_CONSTRAINTS, worse) if pin_worse else (worse, FOUND_CONSTRAINTS)
    found = ffcheck.sold_problems(constraint_run(boundary, pin), sold_figures(entries), VDD, SOLD, PHASE)
    assert len(found) == 4 and all(("D pin" in line) is pin_worse and "hold_rising fall" in line for line in found)


def test_sold_tables_indexed_apart_fail():
    figures = sold_figures(FOUND_CONSTRAINTS)
    index_1, index_2, rows = figures["tables"][KEYS[2]]
    figures["tables"][KEYS[2]] = (index_1, [0.01, 0.13], rows)
    with pytest.raises(ffcheck.FlipFlopCheckError, match="indexed differently"):
        ffcheck.sold_problems(constraint_run(FOUND_CONSTRAINTS), figures, VDD, SOLD, PHASE)


# The test edge lies 2.8 ns after the edge whose high phase holds a hold's previous edge, at 1.5 ns
# and 0.2 ns long, so D may come back at most 1.1 ns before it; a setup's previous edge ends 4.7 ns
# before the test edge.
@pytest.mark.parametrize("kind, value, works", [("hold_rising", -1.2, False), ("hold_rising", -1.0, True),
                                                ("setup_rising", 4.7, False), ("setup_rising", 4.5, True)])
def test_sold_case_moved_before_its_previous_edge_fails(kind, value, works):
    case = ffcheck.Case((0.3, PHASE), (0.01, 0.12, 0.01), 1, 0.006, (kind, value, 0.12))
    if works:
        ffcheck.sources(case, VDD)
    else:
        with pytest.raises(ffcheck.FlipFlopCheckError, match="before its previous edge"):
            ffcheck.sources(case, VDD)


def test_sold_case_history_and_follower_in_the_deck():
    cases = {"a": ffcheck.sold_case(KEYS[3], -0.05, None, PHASE, (0.12, 0.12)),
             "b": ffcheck.sold_case(KEYS[0], 0.05, 0.006, PHASE, (0.12, 0.12))}
    ports = [("D", "I"), ("CLK", "I"), ("QN", "O"), ("VDD", "B"), ("VSS", "B")]
    text = ffcheck.deck("ff", {"name": "tt", "process": "tt", "temp": 25, "vdd": VDD}, ports, {"VDD": VDD, "VSS": 0},
                        "n.spice", cases, "/kit")
    assert "Xfa qn_a clk_a qf_a vdd vss ff" in text and "Cl_a" not in text
    assert "Cl_b qn_b 0 0.006p" in text and "Xfb" not in text
    assert f"0 {ffcheck.SOLD_STEP_NS}n" in text
