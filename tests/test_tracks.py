import importlib.util
import sys
from pathlib import Path

import pytest

from kobiasgen.rules import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tracks"
SPEC = importlib.util.spec_from_file_location("tracks", ROOT / "block" / "tracks.py")
tracks = importlib.util.module_from_spec(SPEC)
sys.modules["tracks"] = tracks
SPEC.loader.exec_module(tracks)

R = load()


def count(case, nets=("VPW", "VNW")):
    units, rows, grid, boxes = tracks.read_stripes(CASES / case)
    bias = [box for net in nets for box in boxes.get(net, [])]
    return tracks.row_pairs(rows, grid, bias, R("Mn.a") * units, R("Mn.b") * units)


# Hand count: a stripe of width w on track k leaves 0.42 - w/2 - 0.10 to a wire on track k +- 1.
# 0.29: 0.175 < 0.21, three tracks a stripe; 0.20: 0.22, one track a stripe.
@pytest.mark.parametrize("case, nets, free, stripes", [
    ("stripes_290.txt", ("VPW", "VNW"), 10, 4),
    ("stripes_290.txt", ("VNW",), 16, 2),
    ("stripes_200.txt", ("VPW", "VNW"), 18, 4),
    ("stripes_200.txt", ("VNW",), 20, 2),
])
def test_free_tracks_by_hand(case, nets, free, stripes):
    assert count(case, nets) == [(4620, 22, free, stripes)]


# 0.22 leaves 0.21, exactly M3.b; 0.23 leaves 0.205
@pytest.mark.parametrize("case, free", [("stripes_220.txt", 18), ("stripes_230.txt", 10)])
def test_widest_stripe_that_keeps_one_track(case, free):
    assert count(case)[0][2] == free


def test_via_pad_wider_than_its_stripe_takes_tracks():
    assert count("pad_290.txt")[0][2] == 16


def test_cli_fails_on_lost_tracks(capsys):
    assert tracks.main(["signoff/central.toml", str(CASES / "stripes_290.txt")]) == 1
    assert "8 tracks lost beside 4 stripes" in capsys.readouterr().out
    assert tracks.main(["signoff/central.toml", str(CASES / "stripes_200.txt")]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_least_pair_in_both_orders(order):
    pairs = [(4620, 22, 18, 4), (13860, 22, 17, 4)][::order]
    assert tracks.least(pairs) == (13860, 22, 17, 4)


def test_missing_bias_net_fails(tmp_path, capsys):
    case = tmp_path / "no_vpw.txt"
    case.write_text("".join(line + "\n" for line in (CASES / "stripes_200.txt").read_text().splitlines()
                            if "VPW" not in line))
    assert tracks.main(["signoff/central.toml", str(case)]) == 2
    assert "no Metal3 stripe of VPW" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("box VNW 4800", "box VNW 48o0", 1), "cannot read"),
    (lambda text: text.replace("units 1000\n", ""), "no units line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("row")), "no row line"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    case = tmp_path / "case.txt"
    case.write_text(edit((CASES / "stripes_200.txt").read_text()))
    with pytest.raises(tracks.TracksError, match=message):
        tracks.read_stripes(case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tracks.TracksError, match="not found"):
        tracks.read_stripes(tmp_path / "none.txt")


def test_one_row_has_no_pair():
    with pytest.raises(tracks.TracksError, match="no row pair"):
        tracks.row_pairs([(4620, 4800, 50880)], [5040], [], 200, 210)
