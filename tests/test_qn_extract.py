import importlib.util
import math
import sys
from pathlib import Path

import gdstk
import pytest

from kobiasgen.rules import load

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("qn_extract", ROOT / "block" / "qn_extract.py")
qn_extract = importlib.util.module_from_spec(SPEC)
sys.modules["qn_extract"] = qn_extract
SPEC.loader.exec_module(qn_extract)

# q0a beside q0b and n506 in Magic's .ext format, with round capacitances of our own
ROUTES_EXT = """\
timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000
node "VNW" 1087 27980.8 960 1660 m3 0 0 0 0 0 0 0 0 17664000 884800 9803904 223872 0 0 0 0 0 0 0 0 0 0 0 0
node "VPW" 1087 39370.6 960 1072 m3 0 0 0 0 0 0 0 0 17664000 884800 9803904 223872 0 0 0 0 0 0 0 0 0 0 0 0
node "q0b" 2 148.341 8323 18123 m1 0 0 0 0 4872 400 18400 1000 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "q0a" 4 480 7555 18123 m1 0 0 0 0 4872 400 66160 3388 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "VDD" 452 95471.8 960 1804 m1 0 0 0 0 19430400 443360 345600 22080 345600 22080 9803904 223872 0 0 0 0 0 0 0 0 0 0 0 0
node "n506" 8 450 6499 17031 m1 0 0 0 0 7308 600 94912 4902 25360 1348 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "n506" 33 1040 8035 18879 m1 0 0 0 0 17052 1400 160772 8586 370720 18616 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "VSS" 486 98752.7 960 880 m1 0 0 0 0 21373440 487696 380160 24288 380160 24288 9803904 223872 0 0 0 0 0 0 0 0 0 0 0 0
cap "q0a" "VSS" 12
cap "q0a" "q0b" 150
cap "VDD" "q0a" 110
cap "n506" "q0a" 25
cap "q0a" "VNW" 120
cap "q0a" "VPW" 5
cap "q0a" "n506" 8
cap "n506" "q0b" 0.00406397
cap "VDD" "q0b" 14.1696
"""


def routes(folder):
    path = folder / "routes.ext"
    path.write_text(ROUTES_EXT)
    return path
SUPPLIES = {"VDD", "VSS", "VNW", "VPW"}
ExtractError = qn_extract.ExtractError

# Two signal wires 0.64 um apart on Metal2 and a supply, written inline since *.def is ignored by git
PAIR_DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 6000 ) ;
COMPONENTS 0 ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal2 200 + SHAPE STRIPE ( 1000 5000 ) ( 11000 5000 ) ;
END SPECIALNETS
NETS 3 ;
    - qa + USE SIGNAL
      + ROUTED Metal2 ( 1000 1000 ) ( 11000 * ) ;
    - qb + USE SIGNAL
      + ROUTED Metal2 ( 1000 1840 ) ( 6000 * )
      NEW Metal2 ( 6000 1840 ) ( 11000 * )
      NEW Metal2 ( 11000 1840 ) RECT ( -100 -100 100 100 ) ;
    - unrouted ( PIN unrouted ) + USE SIGNAL ;
END NETS
END DESIGN
"""

# q0a of the central block as Magic extracts its routes, in aF
Q0A_GROUND = 480
Q0A_SUPPLIES = 12 + 110 + 120 + 5
Q0A_SIGNALS = {"q0b": 150, "n506": 25 + 8}


# FACTOR OF 2

@pytest.mark.parametrize("first, second, same", [
    (1.0, 1.999, True), (1.999, 1.0, True),
    (1.0, 2.001, False), (2.001, 1.0, False),
    (0.15, 0.3, True), (0.3, 0.15, True),
])
def test_factor_of_2_both_orders(first, second, same):
    assert qn_extract.agree(first, second) is same


@pytest.mark.parametrize("first, second", [(0.0, 0.296), (0.296, 0.0), (0.0, 1e-9)])
def test_zero_on_one_side_disagrees(first, second):
    assert qn_extract.agree(first, second) is False


def test_zero_on_both_sides_agrees():
    assert qn_extract.agree(0.0, 0.0) is True


@pytest.mark.parametrize("value", [-0.1, math.nan, math.inf, None, True])
def test_a_value_that_is_no_capacitance_fails(value):
    with pytest.raises(ExtractError):
        qn_extract.agree(value, 0.3)
    with pytest.raises(ExtractError):
        qn_extract.agree(0.3, value)


# MAGIC .EXT

def test_fixture_gives_q0a_coupling_and_ground(tmp_path):
    side = qn_extract.magic_side(qn_extract.read_ext(routes(tmp_path)), "q0a", {"q0a", "q0b", "n506"}, SUPPLIES, 3.0)
    assert side.neighbours == pytest.approx({net: value / 1000 for net, value in Q0A_SIGNALS.items()})
    assert side.coupling == pytest.approx(sum(Q0A_SIGNALS.values()) / 1000)
    assert side.grounded == pytest.approx((Q0A_GROUND + Q0A_SUPPLIES) / 1000 + 3.0)


def test_pieces_with_one_label_are_one_node(tmp_path):
    extraction = qn_extract.read_ext(routes(tmp_path))
    assert extraction.ground["n506"] == pytest.approx((450 + 1040) / 1000)


def test_unlabelled_well_counts_as_ground(tmp_path):
    path = tmp_path / "well.ext"
    path.write_text(ROUTES_EXT + 'node "w_1620_1048#" 0 10 1620 1048 nw 0 0\ncap "q0a" "w_1620_1048#" 40\n')
    side = qn_extract.magic_side(qn_extract.read_ext(path), "q0a", {"q0a"}, SUPPLIES, 0.0)
    assert side.grounded == pytest.approx((Q0A_GROUND + Q0A_SUPPLIES + 40) / 1000)
    assert side.coupling == pytest.approx(sum(Q0A_SIGNALS.values()) / 1000)


@pytest.mark.parametrize("line", [
    'cap "q0a" "q0b"',
    'cap "q0a" "q0b" lots',
    'cap "q0a" "q0b" -2.5',
    'cap q0a "q0b" 2.5',
    'node "q0c" 1 2',
    'use kb_tspc_1 kb_tspc_1_0 1 0 0 0 1 0',
    'merge "a" "b"',
    'frob "q0a" 1',
])
def test_garbled_ext_line_fails(tmp_path, line):
    path = tmp_path / "garbled.ext"
    path.write_text(ROUTES_EXT + line + "\n")
    number = len(ROUTES_EXT.splitlines()) + 1
    with pytest.raises(ExtractError, match=f":{number}: cannot read"):
        qn_extract.read_ext(path)


def test_rounding_below_zero_reads_as_zero(tmp_path):
    path = tmp_path / "rounding.ext"
    path.write_text(ROUTES_EXT + 'cap "q0a" "n304" -1.2321e-18\n')
    side = qn_extract.magic_side(qn_extract.read_ext(path), "q0a", {"q0a"}, SUPPLIES, 0.0)
    assert side.neighbours["n304"] == 0.0


def test_ext_without_scale_fails(tmp_path):
    path = tmp_path / "noscale.ext"
    path.write_text("".join(line + "\n" for line in ROUTES_EXT.splitlines() if not line.startswith("scale")))
    with pytest.raises(ExtractError, match="before the scale"):
        qn_extract.read_ext(path)


def test_missing_ext_fails(tmp_path):
    with pytest.raises(ExtractError, match="not found"):
        qn_extract.read_ext(tmp_path / "absent.ext")


def test_net_without_node_fails(tmp_path):
    with pytest.raises(ExtractError, match="no node for net q9z"):
        qn_extract.magic_side(qn_extract.read_ext(routes(tmp_path)), "q9z", {"q9z"}, SUPPLIES, 0.0)


def test_net_joined_to_another_fails(tmp_path):
    path = tmp_path / "short.ext"
    path.write_text(ROUTES_EXT + 'equiv "q0a" "q0c"\n')
    with pytest.raises(ExtractError, match="one node with q0c"):
        qn_extract.magic_side(qn_extract.read_ext(path), "q0a", {"q0a", "q0c"}, SUPPLIES, 0.0)


# DEF

@pytest.fixture
def case(tmp_path):
    path = tmp_path / "pair.def"
    path.write_text(PAIR_DEF)
    return path


def test_labels_sit_on_every_wire(case):
    design = qn_extract.read_def(case)
    assert design.top == "pair"
    assert design.nets == {"qa": [("Metal2", 6000, 1000)],
                           "qb": [("Metal2", 3500, 1840), ("Metal2", 8500, 1840)], "unrouted": []}
    assert design.special == {"VDD": [("Metal2", 6000, 5000)]}


def test_unrouted_net_cannot_be_labelled(case):
    with pytest.raises(ExtractError, match="no route"):
        qn_extract.labels_for(qn_extract.read_def(case), "unrouted", SUPPLIES)


@pytest.mark.parametrize("old, new", [("( 11000 * )", "( 11000 )"), ("Metal2 ( 1000 1000 )", "Metal9 ( 1000 1000 )"),
                                      ("( 1000 1840 )", "( * 1840 )"), ("NETS 3 ;", "NETS 3")])
def test_garbled_def_fails(tmp_path, old, new):
    path = tmp_path / "garbled.def"
    path.write_text(PAIR_DEF.replace(old, new, 1))
    with pytest.raises(ExtractError):
        qn_extract.read_def(path)


# MAGIC ON A PAIR OF WIRES

def pair_gds(path):
    """The wires of PAIR_DEF, 0.2 um wide on Metal2."""
    layer, datatype = load().layer("Metal2")
    cell = gdstk.Cell("pair")
    for x0, x1, y in ((1, 11, 1.0), (1, 11, 1.84), (1, 11, 5.0)):
        cell.add(gdstk.rectangle((x0, y - 0.1), (x1, y + 0.1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def test_magic_sees_parallel_wires(tmp_path, case):
    # Two 10 um wires 0.64 um apart: the parallel-plate part alone, with the oxide of the
    # SG13G2 Process Specification, sections 2.16 and 2.17, is the least Magic may find.
    design = qn_extract.read_def(case)
    labels = qn_extract.labels_for(design, "qa", SUPPLIES)
    script = qn_extract.magic_script(pair_gds(tmp_path / "pair.gds"), "pair", labels, design.dbu)
    ext, _ = qn_extract.run_magic(script, tmp_path / "magic")
    side = qn_extract.magic_side(qn_extract.read_ext(ext), "qa", design.nets, SUPPLIES, 0.0)
    oxide = 68e-3 * 0.54  # fF/um, CAMET1/2 times TILD1
    plate = oxide * 0.49 / 0.64 * 10
    assert set(side.neighbours) == {"qb"}
    assert plate <= side.coupling <= 3 * plate
    assert side.grounded > 0


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(qn_extract.shutil, "which", lambda name: None)
    with pytest.raises(ExtractError, match="magic is not on the path"):
        qn_extract.run_magic("quit -noprompt\n", tmp_path)


# EXIT CODES

def sides(first, second):
    return (qn_extract.Side({}, first, 4.0), qn_extract.Side({}, second, 4.0), qn_extract.Side({}, second, 4.0))


@pytest.mark.parametrize("first, second, code", [(0.2, 0.39, 0), (0.39, 0.2, 0), (0.2, 0.41, 1), (0.41, 0.2, 1),
                                                 (0.0, 0.296, 1), (0.296, 0.0, 1)])
def test_exit_code_follows_the_comparison(monkeypatch, first, second, code):
    monkeypatch.setattr(qn_extract, "run", lambda *args: sides(first, second))
    assert qn_extract.main(["signoff/central.toml", "build/block/central", "q0a"]) == code


def test_missing_block_exits_2(tmp_path, capsys):
    assert qn_extract.main(["signoff/central.toml", str(tmp_path / "absent"), "q0a", "--work", str(tmp_path)]) == 2
    assert "no DEF" in capsys.readouterr().err
