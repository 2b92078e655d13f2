import re
from pathlib import Path

import pytest

from kobiasgen import retention
from kobiasgen.config import read_config
from kobiasgen.ffcheck import liberty_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "retention"
ROWS = {"qn1_d0_ns": 20.0, "qn0_d1_ns": 20.0, "qn1_dip_share": 0.5}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# BENCH AND ROWS
@pytest.mark.parametrize("config", ["central", "plain"])
def test_configuration_rows(config):
    deck, rows = retention.bench_of(f"signoff/{config}.toml")
    assert deck.is_file()
    times = {name: least for name, least in rows.items() if name.endswith("_ns")}
    assert len(times) == 9 and set(times.values()) == {20.0}
    assert rows["qn1_dip_share"] == 0.5 and rows["qn1_fall_share"] == rows["qn1_low_share"] == 0.8
    assert rows["pair_qnf_share"] == rows["pair_qnr_share"] == 0.8


def test_retention_row_is_the_operating_limit():
    from kobiasgen.cells import read_parameters
    _, rows = retention.bench_of("signoff/central.toml")
    assert rows["qn0_d1_ns"] == read_parameters("kb_tspc_1")["operating"]["retention_ns"]


@pytest.mark.parametrize("case, message", [("no_bench", "no \\[\\[bench\\]\\]"), ("max_row", "least value only")])
def test_bad_configuration_fails(case, message):
    with pytest.raises(retention.RetentionError, match=message):
        retention.bench_of(CASES / f"{case}.toml")


def test_decks_differ_in_the_cell_only():
    central = (ROOT / "benches/tspc_retention.sp").read_text().splitlines()
    plain = (ROOT / "benches/tspc_retention_plain.sp").read_text().splitlines()
    drop = re.compile(r"kb_tspc_1|VPW ends here")
    assert [line for line in central if not drop.search(line)] == [line for line in plain if not drop.search(line)]


@pytest.mark.parametrize("config, style", [("central", "central"), ("plain", "plain")])
def test_sold_clock_transition_is_the_liberty_max_transition(config, style):
    corners = read_config(f"signoff/{config}.toml")["corners"]
    cell = "kb_tspc_1" if config == "central" else "kb_tspc_1_plain"
    for name, corner in corners.items():
        assert "tclk" in corner, f"{config} {name} has no tclk"
        if corner.get("lib"):
            assert liberty_figures(ROOT / corner["lib"][0], cell)["max_transition"] == pytest.approx(corner["tclk"])


# DECK
def test_deck_takes_corner_and_window():
    corner = {"name": "ff_fb", "process": "ff", "vdd": 1.32, "temp": 125.0, "fbb": 0.3}
    text = retention.deck_text(Path("benches/tspc_retention.sp"), "kb_tspc_1", corner, "net.spice", "/kit", 0.35, {"window": 21})
    assert ".param vdd=1.32 fbb=0.3 tclk=0.35" in text
    assert ".param window=21" in text and ".param window=100" not in text
    assert "retention:" not in text.splitlines()[0]


def test_deck_without_window_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1\n")
    with pytest.raises(retention.RetentionError, match="window"):
        retention.deck_text(deck, "kb_tspc_1", {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "fbb": 0},
                            "net.spice", "/kit", 0.1, {"window": 21})


# FIGURES
def test_figures_read():
    values = retention.figures((CASES / "run.txt").read_text(), ROWS)
    assert values == {"qn1_d0_ns": 100.0, "qn0_d1_ns": 21.5, "qn1_dip_share": 0.7}


@pytest.mark.parametrize("log, message", [
    ("qn1_d0_ns = 100\nqn0_d1_ns = 21.5\n", "missing"),
    ("qn1_d0_ns = 100\nqn0_d1_ns = 2x\nqn1_dip_share = 0.7\n", "garbled"),
    ("qn1_d0_ns = 100\nqn1_d0_ns = 100\nqn0_d1_ns = 21.5\nqn1_dip_share = 0.7\n", "twice"),
    ("qn1_d0_ns = nan\nqn0_d1_ns = 21.5\nqn1_dip_share = 0.7\n", "finite"),
    ("Error: no such vector q_l_c0d0\nqn1_d0_ns = 100\nqn0_d1_ns = 21.5\nqn1_dip_share = 0.7\n", "ngspice"),
])
def test_bad_figures_fail(log, message):
    with pytest.raises(retention.RetentionError, match=message):
        retention.figures(log, ROWS)


@pytest.mark.parametrize("value, failed", [(20.0, []), (19.99, ["qn0_d1_ns"])])
def test_row_just_past_its_limit(value, failed):
    assert retention.failing({"qn1_d0_ns": 100.0, "qn0_d1_ns": value, "qn1_dip_share": 0.7}, ROWS) == failed


@pytest.mark.parametrize("first, second, order", [
    (10.0, 15.0, ["qn1_d0_ns", "qn0_d1_ns"]),
    (15.0, 10.0, ["qn0_d1_ns", "qn1_d0_ns"]),
])
def test_worst_row_first(first, second, order):
    assert retention.failing({"qn1_d0_ns": first, "qn0_d1_ns": second, "qn1_dip_share": 0.7}, ROWS) == order


def test_share_row_fails_below_its_least():
    assert retention.failing({"qn1_d0_ns": 100.0, "qn0_d1_ns": 100.0, "qn1_dip_share": 0.49}, ROWS) == ["qn1_dip_share"]


# LIMIT
@pytest.mark.parametrize("results, best", [
    ([(0.02, {}, []), (0.12, {}, []), (0.35, {}, ["qn1_d0_ns"]), (1.0, {}, [])], 0.12),
    ([(1.0, {}, []), (0.35, {}, ["qn1_d0_ns"]), (0.12, {}, []), (0.02, {}, [])], 0.12),
    ([(0.02, {}, ["x1_d0_ns"]), (0.12, {}, [])], 0.0),
    ([(0.02, {}, []), (1.0, {}, [])], 1.0),
])
def test_limit_stops_at_the_first_failing_transition(results, best):
    assert retention.limit(results) == best


def test_configured_transition_against_the_limit():
    table = {"tt_zb": [(0.35, {}, []), (1.0, {}, [])], "ff_fb": [(0.35, {}, []), (1.0, {}, ["qn1_d0_ns"])]}
    assert retention.mismatches("central", table, {"tt_zb": 1.0, "ff_fb": 0.35}) == []
    assert len(retention.mismatches("central", table, {"tt_zb": 1.0, "ff_fb": 1.0})) == 1
    assert len(retention.mismatches("central", table, {"tt_zb": 1.0})) == 1


def test_characteriser_window_covers_the_longest_time_row():
    assert retention.characteriser_window(ROWS) == {"window": pytest.approx(21.0)}


@pytest.mark.parametrize("first, second, found", [
    (26.9, 31.7, (26.9, "qn0_d1_ns")),
    (31.7, 26.9, (26.9, "qn1_d0_ns")),
])
def test_shortest_time_up_to_the_limit(first, second, found):
    results = [(0.12, {"qn1_d0_ns": second, "qn0_d1_ns": first}, []),
               (0.35, {"qn1_d0_ns": 40.0, "qn0_d1_ns": 40.0}, []),
               (0.7, {"qn1_d0_ns": 1.4, "qn0_d1_ns": 40.0}, ["qn1_d0_ns"])]
    assert retention.shortest(results, ["qn1_d0_ns", "qn0_d1_ns"]) == found


def test_shortest_of_a_cell_failing_at_the_fastest_edge_is_none():
    assert retention.shortest([(0.02, {"qn1_d0_ns": 1.0}, ["qn1_d0_ns"])], ["qn1_d0_ns"]) is None


def test_deck_window():
    assert retention.deck_param(ROOT / "benches/tspc_retention.sp", "window") == 100.0
    with pytest.raises(retention.RetentionError, match="no single"):
        retention.deck_param(ROOT / "benches/tspc_retention.sp", "nothing")
