import re
from pathlib import Path

import pytest

from kobiasgen import votedbench
from kobiasgen.config import read_config
from kobiasgen.ffcheck import liberty_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "central.toml"
VDD = 1.08
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


def log(values=None, extra=""):
    values = values or {"high_fall": 0.05, "high_rise": 1.05, "low_fall": 0.02, "low_rise": 1.06}
    return "\n".join(f"VOTED {name} {value} {value} {value}" for name, value in values.items()) + extra + "\n"


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)
    return read_config(CONFIG)


# PRINTED FIGURES
def test_shares_from_log():
    shares, levels = votedbench.parse(log(), VDD)
    assert levels["high_rise"] == pytest.approx((1.05 / VDD, 1.05 / VDD))
    assert shares["high_fall"] == pytest.approx(1 - 0.05 / VDD)
    assert shares["high_rise"] == pytest.approx(1.05 / VDD)
    assert shares["low_fall"] == pytest.approx(1 - 0.02 / VDD)


def test_output_kept_at_old_value_reads_zero():
    shares, _ = votedbench.parse(log({"high_fall": VDD, "high_rise": 0.0, "low_fall": VDD, "low_rise": 0.0}), VDD)
    assert set(shares.values()) == {0.0}


@pytest.mark.parametrize("text, message", [
    (log().replace("VOTED low_rise 1.06 1.06 1.06\n", ""), "not printed: low_rise"),
    ("", "not printed"),
    (log().replace("1.06", "1.0x6", 1), "garbled"),
    (log().replace("1.06", "$&f_low_rise", 1), "garbled"),
    (log().replace("1.06", "nan", 1), "not finite"),
    (log().replace("VOTED low_rise 1.06 1.06 1.06", "VOTED low_rise"), "unparsed"),
    (log().replace("VOTED low_rise 1.06 1.06 1.06", "VOTED low_rise 1.06 1.06"), "unparsed"),
    (log().replace("VOTED low_rise", "VOTED low_both"), "unparsed"),
    (log(extra="\nVOTED high_fall 0.05 0.05 0.05"), "unparsed"),
    (log(extra="\nError: no such vector f_low_rise"), "ngspice"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(votedbench.VotedBitError, match=message):
        votedbench.parse(text, VDD)


# WORST CASE
@pytest.mark.parametrize("first, second", [(0.3, 0.95), (0.95, 0.3)])
def test_worst_is_the_least_in_either_order(first, second):
    assert votedbench.worst({"high_fall": first, "high_rise": second}) == \
        ("high_fall" if first < second else "high_rise", 0.3)


@pytest.mark.parametrize("fall, rise", [(0.2, 0.97), (0.97, 0.2)])
def test_each_pulse_takes_its_worse_flip(fall, rise):
    shares = {"high_fall": fall, "high_rise": rise, "low_fall": 0.99, "low_rise": 0.98}
    levels = {name: (1.0, 1.0) for name in shares}
    result = votedbench.figures((shares, levels), {"high": 0.0928, "low": 0.1238})
    assert result["high_share"] == 0.2
    assert result["low_share"] == 0.98
    assert result["least_share"] == 0.2
    assert result["high_width_ps"] == pytest.approx(92.8)


def test_worst_of_nothing_fails():
    with pytest.raises(votedbench.VotedBitError):
        votedbench.worst({})


# STIMULUS
def crossings(source, level):
    values = [float(number) for number in re.findall(r"[-\d.e]+", source.replace("n ", " "))]
    points = list(zip(values[0::2], values[1::2]))
    return [t0 + (level - v0) / (v1 - v0) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])
            if min(v0, v1) < level < max(v0, v1)]


@pytest.mark.parametrize("phase", votedbench.PHASES)
def test_pulse_width_at_half_vdd_and_window(phase):
    clock, _, (start, end), fallen = votedbench.stimulus(phase, 0.0928, 0.01, 1, VDD)
    edges = crossings(clock, VDD / 2)
    assert len(edges) == 4
    width = edges[3] - edges[2] if phase == "high" else edges[2] - edges[1]
    assert width == pytest.approx(0.0928)
    ended = edges[3] if phase == "high" else edges[2]
    assert start == pytest.approx(ended + votedbench.SETTLE_NS)
    assert end == pytest.approx(edges[3] + votedbench.LOW_PHASE_NS)
    assert edges[3] < fallen < edges[3] + 0.02


def test_data_settles_while_the_first_pulse_is_high():
    clock, data, _, _ = votedbench.stimulus("low", 0.1238, 0.01, 0, VDD)
    rise, fall = crossings(clock, VDD / 2)[:2]
    assert rise < crossings(data, VDD / 2)[0] < fall


def test_pulse_no_wider_than_its_edges_fails():
    with pytest.raises(votedbench.VotedBitError, match="no wider"):
        votedbench.stimulus("high", 0.016, 0.01, 1, VDD)


# CONFIGURATION AND NETLIST
def test_cells_in_the_configurations_style(project):
    assert votedbench.cells_of(project) == ["kb_tspc_1", "kb_maj3_1"]
    assert votedbench.cells_of(read_config(ROOT / "signoff" / "plain.toml")) == ["kb_tspc_1_plain", "kb_maj3_1_plain"]


def test_corner_without_liberty_fails(project):
    with pytest.raises(votedbench.VotedBitError, match="no Liberty"):
        votedbench.widths_of(project, "ff_fb", "kb_tspc_1")


def test_widths_scale_the_liberty(project):
    found = liberty_figures(project["corners"]["ss_zb"]["lib"][0], "kb_tspc_1")
    widths, slew = votedbench.widths_of(project, "ss_zb", "kb_tspc_1", 0.7)
    assert widths == {"high": pytest.approx(0.7 * found["high"]), "low": pytest.approx(0.7 * found["low"])}
    assert slew == found["slew"]


def test_netlist_without_the_voter_fails():
    text = ".subckt kb_tspc_1 D CLK QN VDD VSS VNW VPW\nM1 QN D VSS VPW sg13_lv_nmos w=0.42u l=0.13u\n.ends\n"
    assert votedbench.subckt_ports(text, "kb_tspc_1") == ["D", "CLK", "QN", "VDD", "VSS", "VNW", "VPW"]
    with pytest.raises(votedbench.VotedBitError, match="cell = "):
        votedbench.subckt_ports(text, "kb_maj3_1")


def test_unknown_port_fails():
    with pytest.raises(votedbench.VotedBitError, match="SE"):
        votedbench._connect(["D", "SE", "VDD"], {"D": "d"}, {"VDD": 1.2})


# SIGNOFF BENCH
def test_run_without_signoff_environment_fails(project, monkeypatch, capsys):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert votedbench.main([str(CONFIG)]) == 1
    assert "not set" in capsys.readouterr().err


def test_run_with_part_of_the_environment_fails(project, monkeypatch, capsys, tmp_path):
    for name in ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert votedbench.main([str(CONFIG)]) == 1
    assert "SIGNOFF_NETLIST not set" in capsys.readouterr().err


def test_netlist_with_the_cell_twice_fails():
    text = ".subckt kb_tspc_1 D CLK QN VDD VSS VNW VPW\n.ends\n" * 2
    with pytest.raises(votedbench.VotedBitError, match="2 subcircuits kb_tspc_1"):
        votedbench.subckt_ports(text, "kb_tspc_1")
