import pytest

from kobiasgen import sequential as s
from kobiasgen.characterise import CharError

VDD = 1.2


# STIMULUS
def test_pulse_narrower_than_its_ramps_turns_before_the_rail():
    # 50 % points 10 ps apart on 16.7 ps ramps: the pulse peaks at 0.8 of vdd
    points = s.waveform(0, [(1.0, 1, 0.01), (1.01, 0, 0.01)], VDD)
    assert max(value for _, value in points) == pytest.approx(0.5 * VDD + 0.005 / s.ramp(0.01) * VDD)
    wide = s.waveform(0, [(1.0, 1, 0.01), (1.1, 0, 0.01)], VDD)
    assert max(value for _, value in wide) == pytest.approx(VDD)


def test_edges_must_alternate():
    with pytest.raises(CharError, match="alternate"):
        s.waveform(0, [(1.0, 1, 0.01), (2.0, 1, 0.01)], VDD)


def test_fifty_percent_at_the_given_time():
    points = s.waveform(1, [(2.0, 0, 0.12)], VDD)
    (t0, v0), (t1, v1) = [(time, value) for time, value in points if 1.8 < time < 2.2]
    assert t0 + (t1 - t0) * (v0 - 0.5 * VDD) / (v0 - v1) == pytest.approx(2.0)


# PARSING
def copy_with(optional):
    copy = s.Copy("k0", [(0, 0)], [(0, 0)], 0.001, 0.001)
    copy.measure("delay", "", optional=optional)
    copy.measure("kept", "")
    return copy


def test_optional_measure_may_find_nothing():
    log = "meas tran m_delay_k0 trig ... failed!\nError: &m_delay_k0: no such variable.\nVALUE k0 delay\nVALUE k0 kept 1.2\n"
    assert s.parse(log, [copy_with(True)]) == {("k0", "kept"): 1.2}
    with pytest.raises(CharError, match="failed"):
        s.parse(log, [copy_with(False)])


@pytest.mark.parametrize("log, message", [
    ("VALUE k0 delay 1e-11\n", "missing"),
    ("VALUE k0 delay 1e-11\nVALUE k0 kept 1.2x\n", "garbled"),
    ("VALUE k0 delay 1e-11\nVALUE k0 kept 1.2 3\n", "unparsed"),
    ("VALUE k0 delay 1e-11\nVALUE k0 kept nan\n", "not finite"),
])
def test_garbled_log_fails(log, message):
    with pytest.raises(CharError, match=message):
        s.parse(log, [copy_with(True)])


# CRITERIA
def values(delay, kept):
    return {("k0", "delay"): delay, ("k0", "kept"): kept} if delay is not None else {("k0", "kept"): kept}


@pytest.mark.parametrize("delay, works", [(100.9e-12, True), (101.1e-12, False), (None, False)])
def test_push_out_just_past_the_limit(delay, works):
    copy = copy_with(True)
    copy.captured = 0
    assert s.works(copy, values(delay, 1.15), VDD, 100e-12) is works


def test_reference_near_zero_takes_the_floor():
    copy = copy_with(True)
    copy.captured = 1
    assert s.works(copy, values(-11.0e-12, 0.01), VDD, -11.9e-12)
    assert not s.works(copy, values(-10.8e-12, 0.01), VDD, -11.9e-12)


@pytest.mark.parametrize("value, entry", [(0.05, 0.055), (-0.05, -0.045), (0.001, 0.003), (-0.001, 0.001)])
def test_margin_lies_on_the_working_side(value, entry):
    assert s.safe(value) == pytest.approx(entry)


def test_capped_slews():
    assert s.capped([0.01, 0.12, 1.0], 1.0) == [0.01, 0.12, 1.0]
    assert s.capped([0.01, 0.12, 1.0], 0.7) == [0.01, 0.12, 0.7]


# SEARCH
class FakeBench:
    """Works where the value reaches the boundary of its point and kind; the delay grows 5 %
    short of it."""

    vdd = VDD

    def __init__(self, boundaries, islands=()):
        self.boundaries, self.islands, self.runs = boundaries, islands, 0

    def run(self, copies):
        self.runs += 1
        found = {}
        for copy in copies:
            good = copy.value is None or copy.value >= self.boundaries[copy.point][copy.kind] \
                or copy.value in self.islands
            found[(copy.name, "delay")] = 100e-12 if good else 105e-12
            found[(copy.name, "kept")] = 0.0 if copy.captured else VDD
        return found


def make(kind):
    def build(name, value, point):
        copy = s.Copy(name, [(0, 0)], [(0, 0)], 0.001, 0.001)
        copy.value, copy.point, copy.kind, copy.captured = value, point, kind, 1
        return copy
    return build


@pytest.mark.parametrize("first, second", [(0.040, -0.030), (-0.030, 0.040)])
def test_search_finds_each_boundary_in_both_orders(first, second):
    bench = FakeBench({0: {"a": first, "b": second}, 1: {"a": second, "b": first}})
    found = s.search(bench, [0, 1], {"a": make("a"), "b": make("b")}, s.SCAN, s.BRACKET_NS)
    for point, kinds in ((0, (first, second)), (1, (second, first))):
        for kind, boundary in zip("ab", kinds):
            assert boundary <= found[point][kind] <= s.safe(boundary + s.RESOLUTION_NS)


def test_search_passes_over_a_working_island_below_a_failure():
    bench = FakeBench({0: {"a": 0.12}}, islands=(0.0,))
    found = s.search(bench, [0], {"a": make("a")}, s.SCAN, s.BRACKET_NS)
    assert 0.12 <= found[0]["a"] <= s.safe(0.12 + s.RESOLUTION_NS)


def test_search_bisects_at_most_six_times_after_the_bracket():
    bench = FakeBench({0: {"a": 0.0371}, 1: {"a": 0.0402}})
    s.search(bench, [0, 1], {"a": make("a")}, s.SCAN, s.BRACKET_NS)
    assert bench.runs <= 2 * (1 + 8 + s.SEARCH_STEPS)


def test_search_floor():
    bench = FakeBench({0: {"a": -1.0}})
    found = s.search(bench, [0], {"a": make("a")}, s.PULSE_SCAN, s.BRACKET_NS, floor=s.PULSE_FLOOR)
    assert found[0]["a"] == pytest.approx(s.safe(s.PULSE_FLOOR))


def test_reference_that_does_not_capture_fails():
    bench = FakeBench({0: {"a": 0.04}})
    bench.run = lambda copies: {key: value for copy in copies
                                for key, value in {(copy.name, "kept"): VDD}.items()}
    with pytest.raises(s.Failure, match="reference"):
        s.search(bench, [0], {"a": make("a")}, s.SCAN, s.BRACKET_NS)


# SOLD LOAD
@pytest.mark.parametrize("value, good", [(0.006, True), (0.1, True), (0.1001, False), (0.001, False),
                                         (True, False), ("0.006", False), (None, False)])
def test_sold_load_lies_inside_the_table(value, good):
    params = {"operating": {} if value is None else {"max_capacitance_pf": value}}
    if good:
        assert s.sold_load(params) == value
    else:
        with pytest.raises(CharError, match="max_capacitance_pf"):
            s.sold_load(params)



# CONSTRAINT PHASES
def test_every_copy_of_a_point_meets_the_test_edge_after_the_same_phases():
    edges = {s.constraint_copy(f"c{index}", kind, value, 0.12, 0.12, VDD, load, 10.0).edges
             for index, (kind, value, load) in enumerate((kind, value, load) for kind in s.KINDS
                                                         for value in (None, -0.05, 0.3) for load in (None, 0.006))}
    assert len(edges) == 1


def test_a_constraint_beyond_the_reference_widens_its_phases():
    near = s.constraint_copy("a", ("setup_rising", "rise"), 0.3, 0.12, 0.12, VDD, 0.006, 10.0)
    far = s.constraint_copy("b", ("setup_rising", "rise"), 1.2, 0.12, 0.12, VDD, 0.006, 10.0)
    assert far.edges[2] - far.edges[1] > near.edges[2] - near.edges[1]


def crossings(points, level):
    """50 % times of a PWL wave, ns."""
    return [t0 + (level - v0) / (v1 - v0) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])
            if min(v0, v1) < level <= max(v0, v1) and v0 != v1]


@pytest.mark.parametrize("kind", s.KINDS)
def test_sold_constraint_copy(kind):
    copy = s.constraint_copy("a", kind, 0.05, 0.12, 0.12, VDD, None, 10.0)
    rises = crossings(copy.clock, VDD / 2)[::2]
    falls = crossings(copy.clock, VDD / 2)[1::2]
    assert len(rises) == 3 and len(falls) == 3
    assert falls[2] - rises[2] == pytest.approx(10.0)
    data = crossings(copy.data, VDD / 2)
    assert len(data) == 2
    if kind[0] == "setup_rising":
        # the previous edge in the leading pulse, and D moved 50 ps before the test edge
        assert data[0] - rises[0] == pytest.approx(s.HISTORY_NS)
        assert rises[2] - data[1] == pytest.approx(0.05)
        assert copy.data[0][1] == pytest.approx(VDD * s.KINDS[kind][1])
    else:
        assert data[0] - rises[1] == pytest.approx(s.HISTORY_NS)
        assert data[1] - rises[2] == pytest.approx(0.05)
        assert copy.data[0][1] == pytest.approx(VDD * s.KINDS[kind][0])
    assert rises[0] < data[0] < falls[0] if kind[0] == "setup_rising" else rises[1] < data[0] < falls[1]


def test_follower_load_in_the_deck():
    pins = ("D", "CLK", "QN")
    ports = ["D", "CLK", "QN", "VDD", "VSS"]
    rails = {"VDD": VDD, "VSS": 0.0}
    text = s.deck("ff", {"name": "tt", "process": "tt", "temp": 25}, "n.spice", ports, pins, rails, "/kit",
                  [s.constraint_copy("a", ("setup_rising", "rise"), 0.05, 0.12, 0.12, VDD, None, 10.0),
                   s.constraint_copy("b", ("setup_rising", "rise"), 0.05, 0.12, 0.12, VDD, 0.006, 10.0)])
    assert "Xfa QN_a CLK_a follower_a VDD_all VSS_all ff" in text
    assert "Cload_a" not in text and "Xfb" not in text and "Cload_b QN_b 0 0.006p" in text


# DELAY TABLES
def found_with(setup):
    table = [[0.1, 0.2], [0.3, setup]]
    return {("setup_rising", "rise"): [[0.1]], ("setup_rising", "fall"): table,
            ("hold_rising", "rise"): [[2.0]], ("hold_rising", "fall"): [[0.0]]}


@pytest.mark.parametrize("setup, good", [(s.ARC_LEAD_NS - 0.001, True), (s.ARC_LEAD_NS, False)])
def test_every_setup_lies_inside_the_arcs_lead(setup, good):
    if good:
        s.arc_lead_holds(found_with(setup))
    else:
        with pytest.raises(s.Failure, match="D lead"):
            s.arc_lead_holds(found_with(setup))


def test_arc_data_ends_the_lead_before_each_measured_edge():
    for slew in (0.01, 1.0):
        copy = s.arc_copy("a", slew, 0.001, 1.2)
        for rise in copy.rises[1:]:
            starts = rise - s.ramp(slew) / 2
            assert min(starts - time for time, _ in copy.data if time < starts) >= s.ARC_LEAD_NS - 1e-9
