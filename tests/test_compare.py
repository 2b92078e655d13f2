import os
import re
import shutil
from pathlib import Path

import pytest

from kobiasgen.compare import (FLOP, KIT_FLOP, KIT_LIB, LOAD_PF, SLEW_NS, CompareError, energy_problems, figures,
                               flop_figures, interpolate, main, ratio)
from kobiasgen.libparse import parse

INDEX_1, INDEX_2 = [0.0, 1.0], [0.0, 2.0]
ROWS = [[1.0, 3.0], [5.0, 11.0]]


def test_interpolation_by_hand():
    # at (0.5, 1.0): rows mix 1, 3, 5, 11 with weights 0.25 each
    assert interpolate(INDEX_1, INDEX_2, ROWS, 0.5, 1.0) == pytest.approx(5.0)
    assert interpolate(INDEX_1, INDEX_2, ROWS, 1.0, 0.0) == pytest.approx(5.0)
    assert interpolate(INDEX_1, INDEX_2, ROWS, 0.0, 2.0) == pytest.approx(3.0)


def test_interpolation_keeps_the_axes_apart():
    assert interpolate(INDEX_1, INDEX_2, ROWS, 0.25, 0.0) != interpolate(INDEX_1, INDEX_2, ROWS, 0.0, 0.25)


@pytest.mark.parametrize("x, y", [(1.001, 1.0), (0.5, -0.001)])
def test_point_outside_the_table_fails(x, y):
    with pytest.raises(CompareError, match="outside"):
        interpolate(INDEX_1, INDEX_2, ROWS, x, y)


def test_missing_cell_fails():
    with pytest.raises(CompareError, match="no cell kb_nothing"):
        figures("lib/central_tt_zb.lib", "kb_nothing", 0.1, 0.01)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CompareError, match="not found"):
        figures(tmp_path / "absent.lib", "kb_inv_1", 0.1, 0.01)


def test_grid_point_is_the_table_entry():
    from kobiasgen.libparse import parse, table
    library = parse(Path("lib/central_tt_zb.lib").read_text(), "lib")
    cell = next(group for group in library.children("cell") if group.names == ["kb_inv_1"])
    timing = next(pin for pin in cell.children("pin") if pin.names == ["Y"]).child("timing", "Y")
    values = figures("lib/central_tt_zb.lib", "kb_inv_1", 0.04, 0.004)
    assert values["delay_fall_ps"] == pytest.approx(table(timing, "cell_fall", "Y")[1][1] * 1e3)
    assert values["delay_rise_ps"] == pytest.approx(table(timing, "cell_rise", "Y")[1][1] * 1e3)


# ENERGY AGAINST THE KIT
def kit_figures(cell, corner="typ_1p20V_25C"):
    return figures(Path(os.environ["PDK_ROOT"]) / KIT_LIB.format(corner), cell, SLEW_NS, LOAD_PF)


def test_inverter_energy_is_near_the_kits_at_one_point():
    # each edge of kb_inv_1 at tt_zb, 100 ps and 10 fF, against sg13g2_inv_1 at typ_1p20V_25C
    ours = figures("lib/central_tt_zb.lib", "kb_inv_1", SLEW_NS, LOAD_PF)
    assert energy_problems(ours, kit_figures("sg13g2_inv_1")) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_energy_fails(factor):
    kit = kit_figures("sg13g2_inv_1")
    ours = {edge: kit[edge] * factor for edge in ("energy_rise_fj", "energy_fall_fj")}
    assert len(energy_problems(ours, kit)) == 2


@pytest.mark.parametrize("ratio, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_energy_limit_in_both_orders(ratio, fails):
    kit = {"energy_rise_fj": 1.6, "energy_fall_fj": 1.5}
    ours = {"energy_rise_fj": 1.6 * ratio, "energy_fall_fj": 1.5}
    assert bool(energy_problems(ours, kit, factor=1.5)) == fails


def test_a_negative_arc_energy_fails():
    kit = {"energy_rise_fj": 1.6, "energy_fall_fj": 1.5}
    assert energy_problems({"energy_rise_fj": 1.6, "energy_fall_fj": -0.5}, kit)


# FLIP-FLOP AGAINST THE KIT
OURS_TT = Path("lib/central_tt_zb.lib")
NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"


def kit_path(corner="typ_1p20V_25C"):
    return Path(os.environ["PDK_ROOT"]) / KIT_LIB.format(corner)


def named(groups, name):
    return next(group for group in groups if group.names == [name])


def table_group(path, cell, pin, timing_type, kind):
    library = parse(Path(path).read_text(), str(path))
    pin_group = named(named(library.children("cell"), cell).children("pin"), pin)
    timing = next(group for group in pin_group.children("timing") if group.attributes["timing_type"] == timing_type)
    group = timing.child(kind, kind)
    index = [[float(value) for value in group.attributes[name][0].split(",")] for name in ("index_1", "index_2")]
    return index, [[float(value) for value in row.split(",")] for row in group.attributes["values"]]


def written_rows(path):
    """{first cell: the other cells} of every list-table row of an .rst file."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("   * - "):
            current = rows.setdefault(line[7:], [])
        elif line.startswith("     - "):
            current.append(line[7:])
    return rows


def edit_cell(path, cell, edit):
    text = path.read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    path.write_text(text[:start] + edit(text[start:end]) + text[end:])


def swap_words(text, first, second, after):
    start = text.index(after)
    tail = text[start:].replace(first, "\0").replace(second, first).replace("\0", second)
    return text[:start] + tail


def scale_values(text, markers, before, factor):
    """Multiply every table value from the last of markers, found in turn, up to before (or the end)."""
    start = 0
    for marker in markers:
        start = text.index(marker, start)
    end = text.index(before, start) if before else len(text)

    def scale(block):
        return re.sub(NUMBER, lambda number: repr(float(number[0]) * factor), block[0])
    return text[:start] + re.sub(r"values \(.*?\);", scale, text[start:end], flags=re.S) + text[end:]


@pytest.fixture
def lib_copy(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    for path in Path("lib").glob("*.lib"):
        shutil.copy(path, folder / path.name)
    return folder


def write_tables(lib_folder, folder):
    folder.mkdir(exist_ok=True)
    out, flipflop_out = folder / "characterisation.rst", folder / "flipflop.rst"
    status = main(["--lib", str(lib_folder), "--out", str(out), "--flipflop-out", str(flipflop_out),
                   "--voter-out", str(folder / "voter.rst")])
    return status, out, flipflop_out


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    status, _, flipflop_out = write_tables("lib", tmp_path_factory.mktemp("written"))
    assert status == 0
    return written_rows(flipflop_out)


def test_written_flipflop_figures_by_hand(rows):
    # ours: 100 ps lies three quarters of the way from 40 to 120 ps, and 6 fF a quarter from 4 to 12 fF
    (clock_index, load_index), rise = table_group(OURS_TT, FLOP, "QN", "rising_edge", "cell_rise")
    assert clock_index[1:3] == [0.04, 0.12] and load_index[1:3] == [0.004, 0.012]
    hand = (3 * rise[1][1] + rise[1][2] + 9 * rise[2][1] + 3 * rise[2][2]) / 16 * 1e3
    assert rows["CLK to output rise (ps)"][0] == f"{hand:.4g}"

    # kit: both transitions at 100 ps, between the first two entries of each axis
    (data_index, clock_index), setup = table_group(kit_path(), KIT_FLOP, "D", "setup_rising", "rise_constraint")
    assert data_index[:2] == clock_index[:2] == [0.0186, 0.51636]
    u = (0.1 - 0.0186) / (0.51636 - 0.0186)
    hand = ((1 - u) ** 2 * setup[0][0] + (1 - u) * u * (setup[0][1] + setup[1][0]) + u ** 2 * setup[1][1]) * 1e3
    assert rows["setup, D rising (ps)"][1] == f"{hand:.4g}"

    assert rows["area (um2)"][:3] == ["19.96", "52.62", f"{19.9584 / 52.6176:.3f}"]
    for path, cell, column in ((OURS_TT, FLOP, 0), (kit_path(), KIT_FLOP, 1)):
        library = parse(Path(path).read_text(), str(path))
        clock = named(named(library.children("cell"), cell).children("pin"), "CLK")
        assert rows["CLK capacitance (fF)"][column] == f"{float(clock.attributes['capacitance']) * 1e3:.4g}"


def test_the_worse_edge_is_the_larger(rows):
    for column in range(6):
        if column % 3 != 2:
            edges = [float(rows[f"CLK to output {edge} (ps)"][column]) for edge in ("rise", "fall")]
            assert float(rows["CLK to output, worse edge (ps)"][column]) == max(edges)


@pytest.mark.parametrize("ours, kit, written", [(2.0, 1.0, "2.000"), (-2.0, -1.0, "2.000"), (1.0, -1.0, "n/a"),
                                                (1.0, 0.0, "n/a")])
def test_ratio_only_between_figures_of_one_sign(ours, kit, written):
    assert ratio(ours, kit) == written


def power_tables(path, cell, pin):
    """[(when, rise_power values, fall_power values, index)] of a pin's internal_power groups."""
    library = parse(Path(path).read_text(), str(path))
    pin_group = named(named(library.children("cell"), cell).children("pin"), pin)
    found = []
    for group in pin_group.children("internal_power"):
        tables = [group.child(kind, kind) for kind in ("rise_power", "fall_power")]
        values = [[[float(value) for value in row.split(",")] for row in table.attributes["values"]]
                  for table in tables]
        index = [float(value) for value in tables[0].attributes.get("index_1", [""])[0].split(",") if value]
        found.append((group.attributes.get("when"), values[0], values[1], index))
    return found


def test_written_energy_by_hand(rows):
    # ours, in pJ: the output arc at the point of the delay
    (_, rise, fall, _), = power_tables(OURS_TT, FLOP, "QN")
    output = sum((3 * table[1][1] + table[1][2] + 9 * table[2][1] + 3 * table[2][2]) / 16
                 for table in (rise, fall)) / 2

    # input pins at 100 ps, 9/11 of the way from 10 to 120 ps; D makes one edge a cycle, CLK two
    def at_100_ps(values):
        return (2 * values[0][0] + 9 * values[0][1]) / 11
    states = power_tables(OURS_TT, FLOP, "CLK")
    assert [when for when, *_ in states] == ["D & !QN", "!D & QN"] and states[0][3][:2] == [0.01, 0.12]
    clock = sum(at_100_ps(rise) + at_100_ps(fall) for _, rise, fall, _ in states) / 2
    states = power_tables(OURS_TT, FLOP, "D")
    assert [when for when, *_ in states] == ["CLK", "!CLK"] and states[0][3][:2] == [0.01, 0.12]
    data = sum(at_100_ps(rise) + at_100_ps(fall) for _, rise, fall, _ in states) / 2 / 2

    assert rows["energy, output arc (fJ)"][0] == f"{output * 1e3:.4g}"
    assert rows["energy, CLK pin (fJ)"][0] == f"{clock * 1e3:.4g}"
    assert rows["energy, D pin (fJ)"][0] == f"{data * 1e3:.4g}"
    assert rows["energy per cycle, D toggling (fJ)"][0] == f"{(output + clock + data) * 1e3:.4g}"

    # kit: its CLK group without when, between 96.6 and 174 ps
    plain = [(rise, fall, index) for when, rise, fall, index in power_tables(kit_path(), KIT_FLOP, "CLK") if not when]
    (rise, fall, index), = plain
    assert index[1:3] == [0.0966, 0.174]
    u = (0.1 - 0.0966) / (0.174 - 0.0966)
    clock = sum((1 - u) * table[0][1] + u * table[0][2] for table in (rise, fall))
    assert rows["energy, CLK pin (fJ)"][1] == f"{clock * 1e3:.4g}"

    # kit: its D groups with when, all three, one edge a cycle
    states = [(rise, fall, index) for when, rise, fall, index in power_tables(kit_path(), KIT_FLOP, "D") if when]
    assert len(states) == 3 and all(index[1:3] == [0.0966, 0.174] for *_, index in states)
    data = sum((1 - u) * (rise[0][1] + fall[0][1]) + u * (rise[0][2] + fall[0][2]) for rise, fall, _ in states) / 3 / 2
    assert rows["energy, D pin (fJ)"][1] == f"{data * 1e3:.4g}"


def test_swapped_delay_edges_change_sides(tmp_path, lib_copy):
    edit_cell(lib_copy / "central_tt_zb.lib", FLOP,
              lambda text: swap_words(text, "cell_rise (", "cell_fall (", "pin (QN)"))
    status, _, flipflop_out = write_tables(lib_copy, tmp_path / "swapped")
    assert status == 0
    swapped = written_rows(flipflop_out)
    original = flop_figures(OURS_TT, FLOP, "QN")
    assert abs(original["delay_rise_ps"] - original["delay_fall_ps"]) > 5
    assert swapped["CLK to output rise (ps)"][0] == f"{original['delay_fall_ps']:.4g}"
    assert swapped["CLK to output fall (ps)"][0] == f"{original['delay_rise_ps']:.4g}"


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_swapped_constraint_edges_change_sides(lib_copy, check):
    path = lib_copy / "central_tt_zb.lib"
    edit_cell(path, FLOP, lambda text: swap_words(text, "rise_constraint (", "fall_constraint (",
                                                  f"timing_type : {check}_rising;"))
    original, swapped = flop_figures(OURS_TT, FLOP, "QN"), flop_figures(path, FLOP, "QN")
    assert abs(original[f"{check}_rise_ps"] - original[f"{check}_fall_ps"]) > 10
    assert swapped[f"{check}_rise_ps"] == pytest.approx(original[f"{check}_fall_ps"])
    assert swapped[f"{check}_fall_ps"] == pytest.approx(original[f"{check}_rise_ps"])


@pytest.mark.parametrize("markers, before, key", [
    (("pin (QN)", "cell_fall ("), "}", "delay_fall_ps"),
    (("timing_type : setup_rising;", "rise_constraint ("), "}", "setup_rise_ps"),
    (("timing_type : hold_rising;", "fall_constraint ("), "}", "hold_fall_ps"),
    (("pin (QN)", "internal_power"), None, "energy_output_fj"),
    (("pin (CLK)", "internal_power"), "pin (QN)", "energy_clock_fj"),
    (("pin (D)", "internal_power"), "pin (CLK)", "energy_data_fj"),
])
def test_a_doubled_table_doubles_the_figure(lib_copy, markers, before, key):
    path = lib_copy / "central_tt_zb.lib"
    edit_cell(path, FLOP, lambda text: scale_values(text, markers, before, 2.0))
    original, doubled = flop_figures(OURS_TT, FLOP, "QN"), flop_figures(path, FLOP, "QN")
    assert doubled[key] == pytest.approx(2 * original[key])
    assert doubled["energy_fj"] - original["energy_fj"] == pytest.approx(original[key] if "energy" in key else 0)


@pytest.mark.parametrize("old, new, scale", [('voltage_unit : "1V";', 'voltage_unit : "1mV";', 1e-6),
                                             ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1000, ff);", 1)])
def test_energy_unit_follows_the_library_header(lib_copy, old, new, scale):
    path = lib_copy / "central_tt_zb.lib"
    path.write_text(path.read_text().replace(old, new))
    original, converted = flop_figures(OURS_TT, FLOP, "QN"), flop_figures(path, FLOP, "QN")
    for key in ("energy_output_fj", "energy_clock_fj", "energy_data_fj", "energy_fj"):
        assert converted[key] == pytest.approx(original[key] * scale)
    assert converted["delay_rise_ps"] == pytest.approx(original["delay_rise_ps"])
    assert converted["clock_ff"] == pytest.approx(original["clock_ff"])


def test_the_kits_constraint_variables_are_read_in_order(tmp_path):
    path = tmp_path / "kit.lib"
    text = kit_path().read_text()
    template = "lu_table_template (CONSTRAINT_4x4) {"
    start = text.index(template)
    path.write_text(text[:start] + swap_words(text[start:start + 200], "constrained_pin_transition",
                                              "related_pin_transition", template) + text[start + 200:])
    as_written = flop_figures(kit_path(), KIT_FLOP, "Q", clock_ps=500, data_ps=100)
    swapped = flop_figures(path, KIT_FLOP, "Q", clock_ps=500, data_ps=100)
    assert abs(swapped["setup_rise_ps"] - as_written["setup_rise_ps"]) > 10
    # both index lists are the same, so swapped variables read as swapped transitions
    transposed = flop_figures(kit_path(), KIT_FLOP, "Q", clock_ps=100, data_ps=500)
    assert swapped["setup_rise_ps"] == pytest.approx(transposed["setup_rise_ps"])


def test_our_constraint_variables_are_read_in_order(lib_copy):
    # our D axis ends at 350 ps, the CLK axis at 1 ns
    flop_figures(OURS_TT, FLOP, "QN", clock_ps=500, data_ps=100)
    with pytest.raises(CompareError, match="outside"):
        flop_figures(OURS_TT, FLOP, "QN", clock_ps=100, data_ps=500)

    path = lib_copy / "central_tt_zb.lib"
    text = path.read_text()
    start = text.index("lu_table_template (constraint_template_3x3)")
    path.write_text(text[:start] + swap_words(text[start:start + 200], "constrained_pin_transition",
                                              "related_pin_transition", "variable_1") + text[start + 200:])
    flop_figures(path, FLOP, "QN", clock_ps=100, data_ps=500)
    with pytest.raises(CompareError, match="outside"):
        flop_figures(path, FLOP, "QN", clock_ps=500, data_ps=100)


@pytest.mark.parametrize("clock_ps, data_ps, load_ff", [(1100, 100, 10), (100, 400, 10), (100, 100, 101),
                                                        (5, 100, 10)])
def test_a_point_outside_a_flipflop_table_fails(clock_ps, data_ps, load_ff):
    with pytest.raises(CompareError, match="outside"):
        flop_figures(OURS_TT, FLOP, "QN", clock_ps=clock_ps, data_ps=data_ps, load_ff=load_ff)


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, furlong);", "capacitive_load_unit"),
    ("capacitive_load_unit (1, pf);", "", "capacitive_load_unit"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1kV";', "voltage_unit"),
    ("cell (kb_tspc_1)", "cell (kb_tspc_2)", "no cell kb_tspc_1"),
    ("pin (D)", "pin (DATA)", "no pin D"),
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "no hold_rising"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "no rising_edge"),
    ("fall_constraint (constraint_template_3x3)", "fall_limit (constraint_template_3x3)", "no fall_constraint"),
    ("lu_table_template (constraint_template_3x3)", "lu_table_template (other_template_3x3)",
     "no template constraint_template_3x3"),
    ('index_1 ("0.01, 0.12, 0.35");', 'index_1 ("0.01, 0.12, x0.35");', "not a number"),
    ('when : "!D & QN";', 'when : "!D & QN";\n        energy : broken', "expected"),
])
def test_garbled_or_missing_input_fails(lib_copy, old, new, message):
    path = lib_copy / "central_ss_zb.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CompareError, match=re.escape(message)):
        flop_figures(path, FLOP, "QN")


def test_a_missing_cell_writes_nothing(tmp_path, lib_copy, capsys):
    path = lib_copy / "central_ss_zb.lib"
    path.write_text(path.read_text().replace("cell (kb_tspc_1)", "cell (kb_tspc_2)"))
    status, out, flipflop_out = write_tables(lib_copy, tmp_path / "written")
    assert status == 2 and "no cell kb_tspc_1" in capsys.readouterr().err
    assert not out.exists() and not flipflop_out.exists()


def test_a_missing_library_writes_nothing(tmp_path, lib_copy, capsys):
    (lib_copy / "central_ss_fb.lib").unlink()
    status, out, flipflop_out = write_tables(lib_copy, tmp_path / "written")
    assert status == 2 and "central_ss_fb.lib not found" in capsys.readouterr().err
    assert not out.exists() and not flipflop_out.exists()


def test_a_wrong_kit_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, out, flipflop_out = write_tables("lib", tmp_path / "written")
    assert status == 2 and "not found" in capsys.readouterr().err
    assert not out.exists() and not flipflop_out.exists()


def test_a_truncated_library_fails(tmp_path):
    path = tmp_path / "short.lib"
    text = OURS_TT.read_text()
    path.write_text(text[:text.index("pin (CLK)", text.index(f"cell ({FLOP})"))])
    with pytest.raises(CompareError, match="ends early"):
        flop_figures(path, FLOP, "QN")


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_forward_bias_speed_up_edge_by_edge(rows, process):
    zero = flop_figures(f"lib/central_{process}_zb.lib", FLOP, "QN")
    forward = flop_figures(f"lib/central_{process}_fb.lib", FLOP, "QN")
    gains = [zero[f"delay_{edge}_ps"] / forward[f"delay_{edge}_ps"] for edge in ("rise", "fall")]
    assert abs(gains[0] - gains[1]) > 0.01
    assert rows[process] == [f"{gain:.3f}" for gain in gains]


# VOTER
KIT_TT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB.format("typ_1p20V_25C")


def test_kit_voter_is_the_worst_path_by_hand():
    from kobiasgen import compare
    library = compare.read_library(KIT_TT)
    nand2 = compare.find_cell(library, compare.KIT_NAND2, KIT_TT)
    nand3 = compare.find_cell(library, compare.KIT_NAND3, KIT_TT)
    found = compare.kit_voter_figures(KIT_TT)
    paths = []
    for first in ("A", "B"):
        for second in ("A", "B", "C"):
            load = compare.pin_capacitance(nand3, second, "nand3")
            stage, _ = compare.arc_figures(library, nand2, "Y", first, 0.1, load, "nand2")
            up, _ = compare.arc_figures(library, nand3, "Y", second, stage["fall_transition"], 0.01, "nand3")
            paths.append((stage["cell_fall"] + up["cell_rise"]) * 1e3)
    # the kit's units are ns and pF
    assert found["rise_A_ps"] == pytest.approx(max(paths))
    assert min(paths) < max(paths)
    assert found["area_um2"] == pytest.approx(3 * float(nand2.attributes["area"]) + float(nand3.attributes["area"]))


def test_voter_arc_worst_over_side_states(tmp_path):
    from kobiasgen import compare
    template = (KIT_TT.read_text())
    text = template[:template.index("cell (")] + """
cell (vote) {
  area : 1;
  cell_leakage_power : 1;
  pin (A) { direction : input; capacitance : 0.002; }
  pin (X) {
    direction : output;
    timing () { related_pin : "A"; timing_sense : positive_unate; when : "B & !C";
      cell_rise (scalar) { values ("FIRST"); } cell_fall (scalar) { values ("0.05"); }
      rise_transition (scalar) { values ("0.02"); } fall_transition (scalar) { values ("0.02"); } }
    timing () { related_pin : "A"; timing_sense : positive_unate; when : "!B & C";
      cell_rise (scalar) { values ("SECOND"); } cell_fall (scalar) { values ("0.04"); }
      rise_transition (scalar) { values ("0.02"); } fall_transition (scalar) { values ("0.02"); } }
  }
}
}
"""
    for first, second in (("0.06", "0.08"), ("0.08", "0.06")):
        path = tmp_path / f"vote_{first}.lib"
        path.write_text(text.replace("FIRST", first).replace("SECOND", second))
        library = compare.read_library(path)
        group = compare.find_cell(library, "vote", path)
        values, senses = compare.arc_figures(library, group, "X", "A", 0.1, 0.01, "vote")
        assert values["cell_rise"] == pytest.approx(0.08) and values["cell_fall"] == pytest.approx(0.05)
        assert senses == {"positive_unate"}
