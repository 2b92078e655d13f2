import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("netlist", ROOT / "block" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
sys.modules["netlist"] = netlist
SPEC.loader.exec_module(netlist)

CELLS = {"kb_inv_1": (["A"], ["Y"]), "kb_inv_8": (["A"], ["Y"])}
COUNTS = {"kb_inv_1": (480, 4), "kb_inv_8": (120, 16)}


def plan(seed=1, counts=COUNTS, inputs=8):
    return netlist.random_block(CELLS, counts, inputs, seed)


def test_every_input_driven_by_a_port_or_an_earlier_output():
    for index, (_, drivers) in enumerate(plan()):
        for driver in drivers:
            assert (isinstance(driver, int) and 0 <= driver < 8) or int(driver) < index


@pytest.mark.parametrize("counts", [COUNTS, {"kb_inv_1": (480, 16), "kb_inv_8": (120, 4)}])
def test_fanout_reaches_each_cells_limit_and_no_more(counts):
    blocks = plan(counts=counts)
    loads = netlist.fanouts(blocks)
    for cell, (count, limit) in counts.items():
        mine = [load for (kind, _), load in zip(blocks, loads) if kind == cell]
        assert len(mine) == count and max(mine) == limit


def test_every_port_drives_a_load():
    used = {driver for _, drivers in plan() for driver in drivers if isinstance(driver, int)}
    assert used == set(range(8))


def test_fixed_seed_repeats_and_another_differs():
    assert plan(1) == plan(1)
    assert plan(1) != plan(2)


def test_verilog_ports_are_the_unloaded_outputs():
    blocks = plan()
    text = netlist.verilog("top", CELLS, blocks, 8)
    outputs = re.findall(r"^  output (\S+);", text, re.M)
    assert len(outputs) == netlist.fanouts(blocks).count(0)
    assert len(re.findall(r"^  kb_inv_\d+ u\d+ ", text, re.M)) == 600


@pytest.mark.parametrize("texts, message", [
    (["kb_inv_1=480:4"], "no --cell for kb_inv_8"),
    (["kb_inv_1=480:4", "kb_inv_8=120"], "not CELL=COUNT:FANOUT"),
    (["kb_inv_1=480:4", "kb_inv_8=0:16"], "at least 1"),
    (["kb_inv_1=480:4", "kb_inv_8=120:16", "nokit_inv=1:1"], "not a logic cell"),
])
def test_bad_cell_option_fails(texts, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse_cells(texts, CELLS)


def test_base_name_serves_the_plain_cell():
    cells = {"kb_inv_1_plain": (["A"], ["Y"])}
    assert netlist.parse_cells(["kb_inv_1=2:4"], cells) == {"kb_inv_1_plain": (2, 4)}


REGISTER_CELLS = dict(CELLS, kb_tspc_1=(["D", "CLK"], ["QN"]))


def test_register_chain_each_output_drives_only_the_next_data_input():
    register = netlist.parse_register("kb_tspc_1=4:kb_inv_8", REGISTER_CELLS)
    assert register == ("kb_tspc_1", 4, "kb_inv_8", ("D", "CLK", "QN"), None)
    text = netlist.verilog("top", REGISTER_CELLS, plan(counts={"kb_inv_1": (4, 4), "kb_inv_8": (2, 16)}), 8, register)
    stages = re.findall(r"^  kb_tspc_1 rs(\d) \(\.D\((\w+)\), \.CLK\((\w+)\), \.QN\((\w+)\)\);", text, re.M)
    assert [(data, clock, output) for _, data, clock, output in stages] == [
        ("rin", "clk_tree", "r0"), ("r0", "clk_tree", "r1"), ("r1", "clk_tree", "r2"), ("r2", "clk_tree", "rout")]
    assert "  kb_inv_8 rb (.A(clk), .Y(clk_tree));" in text
    for net in ("r0", "r1", "r2"):
        assert len(re.findall(rf"\({net}\)", text)) == 2


def test_register_output_cell_takes_the_last_stage():
    register = netlist.parse_register("kb_tspc_1=3:kb_inv_8:kb_inv_1", REGISTER_CELLS)
    assert register[4] == "kb_inv_1"
    assert netlist.chain_names(register) == ["rs0", "rs1", "rs2", "ro"]
    text = netlist.verilog("top", REGISTER_CELLS, plan(counts={"kb_inv_1": (4, 4), "kb_inv_8": (2, 16)}), 8, register)
    assert "  kb_tspc_1 rs2 (.D(r1), .CLK(clk_tree), .QN(r2));" in text
    assert "  kb_inv_1 ro (.A(r2), .Y(rout));" in text
    assert "  wire r2;" in text


@pytest.mark.parametrize("text, message", [
    ("kb_tspc_1=4", "not CELL=STAGES:BUFFER"),
    ("kb_tspc_1=4:kb_inv_8:nokit_inv", "must be logic cells"),
    ("kb_tspc_1=1:kb_inv_8", "two stages"),
    ("kb_inv_1=4:kb_inv_8", "no flip-flop"),
    ("nokit_ff=4:kb_inv_8", "must be logic cells"),
])
def test_bad_register_option_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse_register(text, REGISTER_CELLS)


def test_register_cell_needs_no_random_count():
    assert netlist.parse_cells(["kb_inv_1=2:4", "kb_inv_8=1:16"], REGISTER_CELLS, ["kb_tspc_1"]) == \
        {"kb_inv_1": (2, 4), "kb_inv_8": (1, 16)}


def test_settings_hand_the_register_to_the_flow():
    config = netlist.read_config("signoff/central.toml")
    assert "set register_chain {rs0 rs1 ro}\n" in netlist.settings(config, "top", "top.v", ["rs0", "rs1", "ro"])
    assert "register_chain" not in netlist.settings(config, "top", "top.v")


def test_register_qn_nets_are_the_hops_to_an_instance():
    assert netlist.register_qn_nets(netlist.parse_register("kb_tspc_1=3:kb_inv_8:kb_inv_1", REGISTER_CELLS)) == \
        ["r0", "r1", "r2"]
    assert netlist.register_qn_nets(netlist.parse_register("kb_tspc_1=3:kb_inv_8", REGISTER_CELLS)) == ["r0", "r1"]


# VOTED REGISTER

VOTED_CELLS = dict(REGISTER_CELLS, kb_maj3_1=(["A", "B", "C"], ["X"]))
VOTER_CENTRES = {"A": (0.7, 2.0), "B": (1.6, 0.8), "C": (1.6, 3.2), "X": (3.3, 2.5)}


def voted_block(bits=3, centres=VOTER_CENTRES, filter_cell=""):
    voted = netlist.parse_voted(f"kb_tspc_1={bits}:kb_inv_8:kb_maj3_1" + (f":{filter_cell}" if filter_cell else ""),
                                VOTED_CELLS)
    if centres:
        voted = netlist.face_voter(voted, centres)
    text = netlist.verilog("top", VOTED_CELLS, plan(counts={"kb_inv_1": (4, 4), "kb_inv_8": (2, 16)}), 8, voted=voted)
    instances = {name: (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", pins)))
                 for cell, name, pins in re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.M)}
    return voted, text, instances


def loads_of(instances, net):
    return [(name, pin) for name, (cell, pins) in instances.items() for pin, connected in pins.items()
            if connected == net and pin in VOTED_CELLS[cell][0]]


def test_voted_option_reads_cells_and_pins():
    assert netlist.parse_voted("kb_tspc_1=5:kb_inv_8:kb_maj3_1", VOTED_CELLS) == \
        ("kb_tspc_1", 5, "kb_inv_8", ("D", "CLK", "QN"), "kb_maj3_1", ("A", "B", "C"), None)
    assert netlist.parse_voted("kb_tspc_1=5:kb_inv_8:kb_maj3_1:kb_inv_1", VOTED_CELLS)[6] == "kb_inv_1"


def test_voter_inputs_face_their_flip_flops():
    voted = netlist.parse_voted("kb_tspc_1=5:kb_inv_8:kb_maj3_1", VOTED_CELLS)
    assert netlist.face_voter(voted, VOTER_CENTRES)[5] == ("C", "A", "B")
    assert netlist.face_voter(voted, {"A": (2.6, 0.8), "B": (1.4, 2.7), "C": (2.6, 3.2)})[5] == ("C", "B", "A")
    with pytest.raises(netlist.NetlistError, match="no shape for C"):
        netlist.face_voter(voted, {"A": (0.7, 2.0), "B": (1.6, 0.8)})


def test_each_qn_net_loads_one_voter_input():
    voted, _, instances = voted_block()
    qn_nets = [pins["QN"] for cell, pins in instances.values() if cell == "kb_tspc_1"]
    assert sorted(qn_nets) == sorted(netlist.voted_qn_nets(voted)) and len(qn_nets) == 9
    for net in qn_nets:
        [(name, pin)] = loads_of(instances, net)
        assert instances[name][0] == "kb_maj3_1" and pin in "ABC"


def test_each_voter_takes_one_bits_three_flip_flops():
    voted, _, instances = voted_block()
    for bit in range(3):
        _, pins = instances[f"rv{bit}"]
        drivers = {name for name, (cell, flop) in instances.items()
                   if cell == "kb_tspc_1" and flop["QN"] in (pins["A"], pins["B"], pins["C"])}
        assert drivers == {f"rs{bit}a", f"rs{bit}b", f"rs{bit}c"}
        assert [instances[f"rs{bit}{slot}"][1]["QN"] for slot in "bca"] == [pins["A"], pins["B"], pins["C"]]


def test_data_inputs_take_the_previous_vote():
    _, text, instances = voted_block()
    for bit in range(3):
        source = "rin" if bit == 0 else instances[f"rv{bit - 1}"][1]["X"]
        assert {instances[f"rs{bit}{slot}"][1]["D"] for slot in "abc"} == {source}
        assert sorted(loads_of(instances, instances[f"rv{bit}"][1]["X"])) == \
            ([] if bit == 2 else [(f"rs{bit + 1}{slot}", "D") for slot in "abc"])
    assert instances["rv2"][1]["X"] == "rout" and "  output rout;" in text


def test_voted_bits_share_one_clock_buffer():
    _, _, instances = voted_block()
    buffers = [name for name, (_, pins) in instances.items() if pins.get("A") == "clk"]
    assert buffers == ["rb"] and instances["rb"][0] == "kb_inv_8"
    assert sorted(loads_of(instances, "clk_tree")) == sorted((f"rs{bit}{slot}", "CLK") for bit in range(3) for slot in "abc")


@pytest.mark.parametrize("text, message", [
    ("kb_tspc_1=4:kb_inv_8", "not CELL=BITS:BUFFER:VOTER"),
    ("kb_tspc_1=4:kb_inv_8:kb_maj3_1:kb_inv_1:kb_inv_1", "not CELL=BITS:BUFFER:VOTER"),
    ("kb_tspc_1=4:kb_inv_8:kb_maj3_1:", "not CELL=BITS:BUFFER:VOTER"),
    ("kb_tspc_1=4:kb_inv_8:kb_maj3_1:nokit_ggf", "must be logic cells"),
    ("kb_tspc_1=4:kb_inv_8:kb_maj3_1:kb_tspc_1", "kb_tspc_1 has not one input and one output"),
    ("kb_tspc_1=4:kb_inv_8:kb_maj3_1:kb_maj3_1", "kb_maj3_1 has not one input and one output"),
    ("kb_tspc_1=-1:kb_inv_8:kb_maj3_1", "not CELL=BITS:BUFFER:VOTER"),
    ("kb_tspc_1=0:kb_inv_8:kb_maj3_1", "one bit at least"),
    ("kb_tspc_1=4:kb_inv_8:nokit_maj3", "must be logic cells"),
    ("kb_inv_1=4:kb_inv_8:kb_maj3_1", "no flip-flop"),
    ("kb_tspc_1=4:kb_inv_8:kb_inv_1", "not three inputs and one output"),
    ("kb_tspc_1=4:kb_maj3_1:kb_maj3_1", "kb_maj3_1 has not one input and one output"),
])
def test_bad_voted_option_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse_voted(text, VOTED_CELLS)


def test_register_and_voted_register_exclude_each_other(tmp_path, capsys):
    with pytest.raises(SystemExit):
        netlist.main(["signoff/central.toml", "--top", "top", "--out", str(tmp_path),
                      "--register", "kb_tspc_1=4:kb_inv_8", "--voted", "kb_tspc_1=2:kb_inv_8:kb_maj3_1"])
    assert "not allowed with argument" in capsys.readouterr().err


def test_settings_hand_each_bit_and_its_qn_nets_to_the_flow():
    voted, _, _ = voted_block(bits=2)
    tcl = netlist.settings(netlist.read_config("signoff/central.toml"), "top", "top.v",
                           netlist.voted_groups(voted), netlist.voted_qn_nets(voted))
    assert "set register_chain {{rs0a rs0b rv0 rs0c} {rs1a rs1b rv1 rs1c}}\n" in tcl
    assert "set register_qn_nets {q0a q0b q0c q1a q1b q1c}\n" in tcl


# FILTERED BITS

# The committed cells of a style, so that these tests do not follow the signoff configurations.
def small_config(folder, style=""):
    cells = [f"{cell}{style}" for cell in ("kb_inv_1", "kb_inv_8", "kb_tspc_1", "kb_maj3_1", "kb_biastap", "kb_fill_1",
                                           "kb_endcap")]
    path = folder / f"small{style}.toml"
    path.write_text("[library]\n"
                    f"cells = [{', '.join(f'{cell!r}' for cell in cells)}]\n"
                    'schematic = "cdl/{cell}.cdl"\n'
                    'lef = ["lef/{cell}.lef", "lef/kobias_site.lef"]\n'
                    f'tap = "kb_biastap{style}"\n'
                    f'endcap = "kb_endcap{style}"\n'
                    'joined = ["VDD", "VSS", "VNW"]\n')
    return path


def flow_settings(folder, voted):
    return netlist.settings(netlist.read_config(small_config(folder)), "top", "top.v", netlist.voted_groups(voted),
                            netlist.voted_qn_nets(voted), netlist.voted_filter_nets(voted))


def test_unfiltered_bits_are_written_as_before(tmp_path):
    voted, text, instances = voted_block(bits=2)
    assert voted[6] is None and not any(name.startswith("rf") for name in instances)
    assert "\n".join([
        "  kb_inv_8 rb (.A(clk), .Y(clk_tree));",
        "  kb_tspc_1 rs0a (.D(rin), .CLK(clk_tree), .QN(q0a));",
        "  kb_tspc_1 rs0b (.D(rin), .CLK(clk_tree), .QN(q0b));",
        "  kb_maj3_1 rv0 (.A(q0b), .B(q0c), .C(q0a), .X(v0));",
        "  kb_tspc_1 rs0c (.D(rin), .CLK(clk_tree), .QN(q0c));",
        "  kb_tspc_1 rs1a (.D(v0), .CLK(clk_tree), .QN(q1a));",
    ]) in text
    assert [net for net in re.findall(r"^  wire (\w+);", text, re.M) if not re.fullmatch(r"n\d+", net)] == \
        ["clk_tree", "q0a", "q0b", "q0c", "v0", "q1a", "q1b", "q1c"]
    assert netlist.voted_groups(voted) == [["rs0a", "rs0b", "rv0", "rs0c"], ["rs1a", "rs1b", "rv1", "rs1c"]]
    assert "register_filter_nets" not in flow_settings(tmp_path, voted)


def test_filter_takes_the_previous_vote_and_drives_the_bits_data_inputs():
    _, text, instances = voted_block(filter_cell="kb_inv_1")
    for bit in range(3):
        cell, pins = instances[f"rf{bit}"]
        assert cell == "kb_inv_1"
        assert pins["A"] == ("rin" if bit == 0 else instances[f"rv{bit - 1}"][1]["X"])
        assert pins["Y"] == f"f{bit}" and f"  wire f{bit};" in text
        assert {instances[f"rs{bit}{slot}"][1]["D"] for slot in "abc"} == {f"f{bit}"}
        assert sorted(loads_of(instances, f"f{bit}")) == [(f"rs{bit}{slot}", "D") for slot in "abc"]
    assert loads_of(instances, "rin") == [("rf0", "A")]
    for bit in range(2):
        assert loads_of(instances, instances[f"rv{bit}"][1]["X"]) == [(f"rf{bit + 1}", "A")]
    assert instances["rv2"][1]["X"] == "rout"


def test_filter_leads_its_bits_group(tmp_path):
    voted, _, _ = voted_block(bits=2, filter_cell="kb_inv_1")
    tcl = flow_settings(tmp_path, voted)
    assert "set register_chain {{rf0 rs0a rs0b rv0 rs0c} {rf1 rs1a rs1b rv1 rs1c}}\n" in tcl
    assert "set register_qn_nets {q0a q0b q0c q1a q1b q1c}\n" in tcl
    assert "set register_filter_nets {f0 f1}\n" in tcl


@pytest.mark.parametrize("style", ["", "_plain"])
def test_filter_cell_needs_no_random_count(tmp_path, style):
    assert netlist.main([str(small_config(tmp_path, style)), "--top", "top", "--out", str(tmp_path),
                         "--cell", "kb_inv_8=4:4", "--voted", "kb_tspc_1=2:kb_inv_8:kb_maj3_1:kb_inv_1"]) == 0
    text = (tmp_path / "top.v").read_text()
    assert f"  kb_inv_1{style} rf1 (.A(v0), .Y(f1));" in text
    assert not re.search(r"^  kb_inv_1\w* u\d+ ", text, re.M)


def test_pin_centres_from_the_lef():
    centres = netlist.pin_centres(netlist.read_config("signoff/central.toml"), "kb_tspc_1")
    assert centres["D"] == pytest.approx((0.48, 2.31)) and centres["QN"] == pytest.approx((3.60, 2.725))
    assert set(centres) == {"D", "CLK", "QN", "VDD", "VSS", "VNW", "VPW"}
