import argparse
import bisect
import os
import sys
from pathlib import Path

from .libparse import LibertyParseError, indexed_table, indexed_vector, parse

WRITER = "python3 -m kobiasgen.compare"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
KIT_CORNERS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
SLEW_NS = 0.1
LOAD_PF = 0.01               # per unit of drive
PAIRS = [("kb_inv_1", "sg13g2_inv_1", 1), ("kb_inv_8", "sg13g2_inv_8", 8)]
KIT_ENERGY_FACTOR = 1.5      # ours against the kit's, each edge; a factor of 2 must fail


class CompareError(Exception):
    pass


def bracket(index, value):
    if not index[0] <= value <= index[-1]:
        raise CompareError(f"{value} lies outside the table's {index[0]} to {index[-1]}")
    high = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
    low = high - 1
    return low, high, (value - index[low]) / (index[high] - index[low])


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear interpolation inside the table, as a timer reads it."""
    i0, i1, u = bracket(index_1, x)
    j0, j1, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * rows[i0][j0] + (1 - u) * v * rows[i0][j1]
            + u * (1 - v) * rows[i1][j0] + u * v * rows[i1][j1])


def interpolate_line(index, values, x):
    i0, i1, u = bracket(index, x)
    return (1 - u) * values[i0] + u * values[i1]


def read_library(path):
    try:
        return parse(Path(path).read_text(), path)
    except FileNotFoundError:
        raise CompareError(f"{path} not found") from None
    except LibertyParseError as error:
        raise CompareError(str(error)) from None


def find_cell(library, cell, path):
    found = [group for group in library.children("cell") if group.names == [cell]]
    if len(found) != 1:
        raise CompareError(f"{path}: no cell {cell}")
    return found[0]


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def cell_tables(path, cell):
    """The cell group, its input pin and {kind: (index_1, index_2, rows)} of a one-input, one-output cell."""
    group = find_cell(read_library(path), cell, path)
    pins = {pin.names[0]: pin for pin in group.children("pin")}
    inputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CompareError(f"{path}: {cell} is not a one-input, one-output cell")
    try:
        timing = outputs[0].child("timing", cell)
        power = outputs[0].child("internal_power", cell)
        tables = {kind: indexed_table(power if kind.endswith("power") else timing, kind, f"{path} {cell}")
                  for kind in KINDS}
    except LibertyParseError as error:
        raise CompareError(str(error)) from None
    return group, inputs[0], tables


def arc_tables(path, cell, related=None):
    """{kind: (index_1, index_2, rows)} of the arc from input related (the only input if None) to the cell's
    one output, and the timing group's timing_sense and when (None where it has none)."""
    group = find_cell(read_library(path), cell, path)
    pins = {pin.names[0]: pin for pin in group.children("pin") if pin.names}
    inputs = [name for name, pin in pins.items() if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise CompareError(f"{path}: {cell} has {len(outputs)} outputs, not one")
    if related is None:
        if len(inputs) != 1:
            raise CompareError(f"{path}: {cell} has {len(inputs)} inputs; name the one whose arc is read")
        related = inputs[0]
    if related not in inputs:
        raise CompareError(f"{path}: {cell} has no input {related}")
    where = f"{path} {cell} arc from {related}"
    timing = only([item for item in outputs[0].children("timing") if item.attributes.get("related_pin") == related],
                  "timing group", where)
    power = only([item for item in outputs[0].children("internal_power")
                  if item.attributes.get("related_pin") == related], "internal_power group", where)
    when = timing.attributes.get("when")
    if power.attributes.get("when") != when:
        raise CompareError(f"{where}: the timing group holds when {when!r}, the internal_power group "
                           f"{power.attributes.get('when')!r}")
    try:
        tables = {kind: indexed_table(power if kind.endswith("power") else timing, kind, where) for kind in KINDS}
    except LibertyParseError as error:
        raise CompareError(str(error)) from None
    return tables, timing.attributes.get("timing_sense"), when


def figures(path, cell, slew, load):
    """Delays and slews (ps), input capacitance (fF), leakage (pW) and energy (fJ) of a one-input cell."""
    group, pin, tables = cell_tables(path, cell)
    result = {kind: interpolate(*tables[kind], slew, load) for kind in KINDS}
    return {
        "delay_rise_ps": result["cell_rise"] * 1e3, "delay_fall_ps": result["cell_fall"] * 1e3,
        "slew_rise_ps": result["rise_transition"] * 1e3, "slew_fall_ps": result["fall_transition"] * 1e3,
        "input_ff": float(pin.attributes["capacitance"]) * 1e3,
        "leakage_pw": float(group.attributes["cell_leakage_power"]),
        "energy_rise_fj": result["rise_power"] * 1e3, "energy_fall_fj": result["fall_power"] * 1e3,
        "energy_fj": (result["rise_power"] + result["fall_power"]) * 1e3,
    }


def energy_problems(ours, kit, factor=KIT_ENERGY_FACTOR):
    """Edges whose internal energy lies more than factor from the kit's, either way."""
    problems = []
    for edge in ("energy_rise_fj", "energy_fall_fj"):
        if ours[edge] <= 0 or kit[edge] <= 0:
            problems.append(f"{edge}: {ours[edge]:.4g} against the kit's {kit[edge]:.4g}, not both positive")
        elif not 1 / factor < ours[edge] / kit[edge] < factor:
            problems.append(f"{edge}: {ours[edge]:.4g} against the kit's {kit[edge]:.4g}")
    return problems


def rows_for(lib_folder, pdk_root):
    lines = []
    speedups = []
    for ours, kit, drive in PAIRS:
        load = LOAD_PF * drive
        for process, kit_corner in KIT_CORNERS.items():
            kit_path = Path(pdk_root) / KIT_LIB.format(kit_corner)
            lines.append((kit, f"kit {kit_corner}", figures(kit_path, kit, SLEW_NS, load)))
            for config, suffix in (("central", ""), ("plain", "_plain")):
                zero = figures(Path(lib_folder) / f"{config}_{process}_zb.lib", ours + suffix, SLEW_NS, load)
                forward = figures(Path(lib_folder) / f"{config}_{process}_fb.lib", ours + suffix, SLEW_NS, load)
                lines.append((ours + suffix, f"{process}_zb", zero))
                lines.append((ours + suffix, f"{process}_fb", forward))
                speedups.append((ours + suffix, process,
                                 zero["delay_rise_ps"] / forward["delay_rise_ps"],
                                 zero["delay_fall_ps"] / forward["delay_fall_ps"]))
    return lines, speedups


def rst(lines, speedups):
    columns = ["cell", "corner", "delay rise (ps)", "delay fall (ps)", "slew rise (ps)", "slew fall (ps)",
               "input (fF)", "leakage (pW)", "energy rise (fJ)", "energy fall (fJ)"]
    keys = ["delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps", "input_ff", "leakage_pw",
            "energy_rise_fj", "energy_fall_fj"]
    out = [f".. written by {WRITER} from lib/ and the kit's sg13g2_stdcell Liberty", "",
           ".. list-table:: Figures at an input slew of 100 ps and a load of 10 fF per unit of drive",
           "   :header-rows: 1", ""]
    out.append("   * - " + "\n     - ".join(columns))
    for cell, corner, values in lines:
        out.append("   * - " + "\n     - ".join([cell, corner] + [f"{values[key]:.4g}" for key in keys]))
    out += ["", ".. list-table:: Forward-bias speed-up, delay at zero bias over delay at 0.3 V",
            "   :header-rows: 1", "", "   * - cell\n     - process\n     - rise\n     - fall"]
    for cell, process, rise, fall in speedups:
        out.append(f"   * - {cell}\n     - {process}\n     - {rise:.3f}\n     - {fall:.3f}")
    return "\n".join(out) + "\n"


# FLIP-FLOP AGAINST THE KIT
FLOP = "kb_tspc_1"
KIT_FLOP = "sg13g2_dfrbp_1"
FLOP_TRANSITION_PS = 100.0
FLOP_LOAD_FF = 6.0            # the sold max_capacitance of kb_tspc_1
TIME_PS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1000.0}
CAPACITANCE_FF = {"ff": 1.0, "pf": 1000.0}
VOLTAGE_V = {"1mV": 1e-3, "1V": 1.0}
FLOP_ROWS = [
    ("area (um2)", "area_um2"),
    ("CLK to output rise (ps)", "delay_rise_ps"),
    ("CLK to output fall (ps)", "delay_fall_ps"),
    ("CLK to output, worse edge (ps)", "delay_worse_ps"),
    ("setup, D rising (ps)", "setup_rise_ps"),
    ("setup, D falling (ps)", "setup_fall_ps"),
    ("hold, D rising (ps)", "hold_rise_ps"),
    ("hold, D falling (ps)", "hold_fall_ps"),
    ("CLK capacitance (fF)", "clock_ff"),
    ("energy, output arc (fJ)", "energy_output_fj"),
    ("energy, CLK pin (fJ)", "energy_clock_fj"),
    ("energy, D pin (fJ)", "energy_data_fj"),
    ("energy per cycle, D toggling (fJ)", "energy_fj"),
]


def library_units(library, path):
    """Picoseconds, femtofarads and femtojoules in one unit of the library's time, capacitance and energy."""
    time = library.attributes.get("time_unit")
    load = library.attributes.get("capacitive_load_unit")
    voltage = library.attributes.get("voltage_unit")
    if time not in TIME_PS:
        raise CompareError(f"{path}: cannot read time_unit {time!r}")
    if not isinstance(load, list) or len(load) != 2 or load[1].lower() not in CAPACITANCE_FF:
        raise CompareError(f"{path}: cannot read capacitive_load_unit {load!r}")
    try:
        capacitance_ff = float(load[0]) * CAPACITANCE_FF[load[1].lower()]
    except ValueError:
        raise CompareError(f"{path}: cannot read capacitive_load_unit {load!r}") from None
    if voltage not in VOLTAGE_V:
        raise CompareError(f"{path}: cannot read voltage_unit {voltage!r}")
    # Liberty gives internal_power no unit of its own: it is capacitive_load_unit x voltage_unit squared
    return {"ps": TIME_PS[time], "ff": capacitance_ff, "fj": capacitance_ff * VOLTAGE_V[voltage] ** 2}


def only(groups, what, where):
    if len(groups) != 1:
        raise CompareError(f"{where}: {'no' if not groups else 'more than one'} {what}")
    return groups[0]


def lookup(library, owner, kind, point, where):
    """One table of owner read at point, {variable: value}, taking the axes from the table's template."""
    where = f"{where} {kind}"
    try:
        group = owner.child(kind, where)
        template_name = group.name(where)
        if template_name == "scalar":
            values = group.attribute("values", where)
            if len(values) != 1 or "," in values[0]:
                raise CompareError(f"{where}: a scalar table with more than one value")
            return float(values[0])
        templates = [template for kind_of in ("lu_table_template", "power_lut_template")
                     for template in library.children(kind_of) if template.names == [template_name]]
        template = only(templates, f"template {template_name}", where)
        variables = [template.attributes[f"variable_{n}"] for n in (1, 2, 3) if f"variable_{n}" in template.attributes]
        unknown = [variable for variable in variables if variable not in point]
        if unknown:
            raise CompareError(f"{where}: template {template_name} has {', '.join(unknown)}, not read here")
        if len(variables) == 2:
            return interpolate(*indexed_table(owner, kind, where), point[variables[0]], point[variables[1]])
        if len(variables) == 1:
            return interpolate_line(*indexed_vector(owner, kind, where), point[variables[0]])
        raise CompareError(f"{where}: template {template_name} has {len(variables)} variables")
    except LibertyParseError as error:
        raise CompareError(str(error)) from None
    except ValueError:
        raise CompareError(f"{where}: a value that is not a number") from None


def pin_energy(library, pin, point, where, prefer_plain):
    """Mean of rise_power plus fall_power over the pin's internal_power groups, in the library's unit."""
    groups = pin.children("internal_power")
    plain = [group for group in groups if "when" not in group.attributes]
    states = [group for group in groups if "when" in group.attributes]
    if prefer_plain and plain:
        chosen = [only(plain, "internal_power without when", where)]
    else:
        chosen = states or plain
    if not chosen:
        raise CompareError(f"{where}: no internal_power")
    total = 0.0
    for group in chosen:
        state = f"{where} internal_power {group.attributes.get('when', '')}".rstrip()
        total += lookup(library, group, "rise_power", point, state) + lookup(library, group, "fall_power", point, state)
    return total / len(chosen)


def flop_figures(path, cell, output, clock_ps=FLOP_TRANSITION_PS, data_ps=FLOP_TRANSITION_PS, load_ff=FLOP_LOAD_FF):
    """Area, CLK to output delay, setup, hold, clock capacitance and energy of a D flip-flop, in um2, ps, fF, fJ."""
    library = read_library(path)
    units = library_units(library, path)
    group = find_cell(library, cell, path)
    where = f"{path} {cell}"
    pins = {pin.names[0]: pin for pin in group.children("pin") if pin.names}
    for name in ("CLK", "D", output):
        if name not in pins:
            raise CompareError(f"{where}: no pin {name}")
    clock, data, load = clock_ps / units["ps"], data_ps / units["ps"], load_ff / units["ff"]

    # clock to output
    arc_point = {"input_net_transition": clock, "input_transition_time": clock, "total_output_net_capacitance": load}
    arc_where = f"{where} pin {output}"
    arc = only([timing for timing in pins[output].children("timing")
                if timing.attributes.get("related_pin") == "CLK"
                and timing.attributes.get("timing_type") == "rising_edge"], "rising_edge timing from CLK", arc_where)
    delay_rise = lookup(library, arc, "cell_rise", arc_point, arc_where) * units["ps"]
    delay_fall = lookup(library, arc, "cell_fall", arc_point, arc_where) * units["ps"]

    # setup and hold on D
    constraint_point = {"constrained_pin_transition": data, "related_pin_transition": clock}
    constraints = {}
    for check in ("setup", "hold"):
        timing = only([timing for timing in pins["D"].children("timing")
                       if timing.attributes.get("related_pin") == "CLK"
                       and timing.attributes.get("timing_type") == f"{check}_rising"],
                      f"{check}_rising timing from CLK", f"{where} pin D")
        for edge in ("rise", "fall"):
            constraints[f"{check}_{edge}_ps"] = units["ps"] * lookup(
                library, timing, f"{edge}_constraint", constraint_point, f"{where} pin D {check}_rising")

    # energy per cycle
    power = only([group for group in pins[output].children("internal_power")
                  if group.attributes.get("related_pin") == "CLK"], "internal_power from CLK", arc_where)
    output_energy = (lookup(library, power, "rise_power", arc_point, arc_where)
                     + lookup(library, power, "fall_power", arc_point, arc_where)) / 2 * units["fj"]
    clock_energy = pin_energy(library, pins["CLK"], {"input_transition_time": clock}, f"{where} pin CLK",
                              prefer_plain=True) * units["fj"]
    # D makes one edge a cycle, as the output does, so it too counts half its rise and fall
    data_energy = pin_energy(library, pins["D"], {"input_transition_time": data}, f"{where} pin D",
                             prefer_plain=False) / 2 * units["fj"]

    try:
        area = float(group.attribute("area", where))
        clock_ff = float(pins["CLK"].attribute("capacitance", f"{where} pin CLK")) * units["ff"]
    except LibertyParseError as error:
        raise CompareError(str(error)) from None
    except ValueError:
        raise CompareError(f"{where}: area or CLK capacitance is not a number") from None
    return {
        "area_um2": area, "clock_ff": clock_ff,
        "delay_rise_ps": delay_rise, "delay_fall_ps": delay_fall, "delay_worse_ps": max(delay_rise, delay_fall),
        **constraints,
        "energy_output_fj": output_energy, "energy_clock_fj": clock_energy, "energy_data_fj": data_energy,
        "energy_fj": output_energy + clock_energy + data_energy,
    }


def flop_rows_for(lib_folder, pdk_root):
    corners = []
    gains = []
    for process, kit_corner in KIT_CORNERS.items():
        ours = flop_figures(Path(lib_folder) / f"central_{process}_zb.lib", FLOP, "QN")
        forward = flop_figures(Path(lib_folder) / f"central_{process}_fb.lib", FLOP, "QN")
        kit = flop_figures(Path(pdk_root) / KIT_LIB.format(kit_corner), KIT_FLOP, "Q")
        corners.append((process, kit_corner, ours, kit))
        gains.append((process, ours["delay_rise_ps"] / forward["delay_rise_ps"],
                      ours["delay_fall_ps"] / forward["delay_fall_ps"]))
    return corners, gains


def ratio(ours, kit):
    return f"{ours / kit:.3f}" if ours * kit > 0 else "n/a"


def flop_rst(corners, gains):
    columns = ["figure"]
    for process, kit_corner, _, _ in corners:
        columns += [f"{FLOP} {process}_zb", f"{KIT_FLOP} {kit_corner}", "ours/kit"]
    out = [f".. written by {WRITER} from lib/ and the kit's sg13g2_stdcell Liberty", "",
           f".. list-table:: {FLOP} (QN) beside {KIT_FLOP} (Q), read at a CLK and D transition of "
           f"{FLOP_TRANSITION_PS:g} ps and a load of {FLOP_LOAD_FF:g} fF",
           "   :header-rows: 1", ""]
    out.append("   * - " + "\n     - ".join(columns))
    for label, key in FLOP_ROWS:
        cells = [label]
        for _, _, ours, kit in corners:
            cells += [f"{ours[key]:.4g}", f"{kit[key]:.4g}", ratio(ours[key], kit[key])]
        out.append("   * - " + "\n     - ".join(cells))
    out += ["", "QN is inverting, so its rise follows a falling D and its fall a rising D; the worse edge "
            "compares the two cells whatever the sense. There is no ratio (n/a) where the two figures differ in sign.",
            "Energy per cycle is half the output arc's rise_power and fall_power, plus the CLK pin's rise_power "
            "and fall_power, plus half the D pin's, each pin's averaged over its when states "
            "(the kit's CLK pin: its group without when).",
            "", f".. list-table:: Forward-bias speed-up of {FLOP}, CLK to QN delay at zero bias over delay at 0.3 V",
            "   :header-rows: 1", "", "   * - process\n     - rise\n     - fall"]
    for process, rise, fall in gains:
        out.append(f"   * - {process}\n     - {rise:.3f}\n     - {fall:.3f}")
    return "\n".join(out) + "\n"


# VOTER
VOTER = "kb_maj3_1"
VOTER_INPUTS = ("A", "B", "C")
VOTER_TRANSITION_PS = 100.0
VOTER_LOAD_FF = 10.0
KIT_NAND2, KIT_NAND3 = "sg13g2_nand2_1", "sg13g2_nand3_1"
ARC_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_figures(library, group, output, related, transition, load, where):
    """Each delay and transition (library units) of output from one input, the worst over the pin's
    timing groups (one for each side state), and the groups' senses."""
    pins = {pin.names[0]: pin for pin in group.children("pin") if pin.names}
    if output not in pins:
        raise CompareError(f"{where}: no pin {output}")
    arcs = [timing for timing in pins[output].children("timing") if timing.attributes.get("related_pin") == related]
    if not arcs:
        raise CompareError(f"{where}: no timing from {related} to {output}")
    point = {"input_net_transition": transition, "input_transition_time": transition,
             "total_output_net_capacitance": load}
    values = {kind: max(lookup(library, arc, kind, point, f"{where} {related}") for arc in arcs) for kind in ARC_KINDS}
    return values, {arc.attributes.get("timing_sense") for arc in arcs}


def pin_capacitance(group, pin, where):
    found = [entry for entry in group.children("pin") if entry.names == [pin]]
    try:
        return float(only(found, f"pin {pin}", where).attributes["capacitance"])
    except (KeyError, ValueError):
        raise CompareError(f"{where}: pin {pin} has no capacitance") from None


def cell_basics(library, group, where):
    try:
        return float(group.attributes["area"]), float(group.attributes["cell_leakage_power"])
    except (KeyError, ValueError):
        raise CompareError(f"{where}: no area or cell_leakage_power") from None


def voter_figures(path, cell, transition_ps=VOTER_TRANSITION_PS, load_ff=VOTER_LOAD_FF):
    """Area (um2), leakage (library unit), and per input the delay of each X edge (ps) and the
    input capacitance (fF) of our voter."""
    library = read_library(path)
    units = library_units(library, path)
    group = find_cell(library, cell, path)
    where = f"{path} {cell}"
    area, leakage = cell_basics(library, group, where)
    found = {"area_um2": area, "leakage": leakage}
    for pin in VOTER_INPUTS:
        values, senses = arc_figures(library, group, "X", pin, transition_ps / units["ps"], load_ff / units["ff"], where)
        if senses != {"positive_unate"}:
            raise CompareError(f"{where}: X from {pin} is {' and '.join(map(str, senses))}, not positive_unate")
        found[f"rise_{pin}_ps"] = values["cell_rise"] * units["ps"]
        found[f"fall_{pin}_ps"] = values["cell_fall"] * units["ps"]
        found[f"input_{pin}_ff"] = pin_capacitance(group, pin, where) * units["ff"]
    return found


def kit_voter_figures(path, transition_ps=VOTER_TRANSITION_PS, load_ff=VOTER_LOAD_FF):
    """The same voter built from the kit's cells, three NAND2 into a NAND3, read stage by stage as
    a timer would: the NAND2 drives one NAND3 input, whose transition the NAND3 then takes. Every
    input feeds an A and a B pin of two NAND2; each edge is the worst over the pins that can carry
    it. The figures hold for every input."""
    library = read_library(path)
    units = library_units(library, path)
    nand2 = find_cell(library, KIT_NAND2, path)
    nand3 = find_cell(library, KIT_NAND3, path)
    area2, leakage2 = cell_basics(library, nand2, f"{path} {KIT_NAND2}")
    area3, leakage3 = cell_basics(library, nand3, f"{path} {KIT_NAND3}")
    transition, load = transition_ps / units["ps"], load_ff / units["ff"]
    rise = fall = 0.0
    for first in ("A", "B"):
        for second in ("A", "B", "C"):
            stage, senses = arc_figures(library, nand2, "Y", first, transition,
                                        pin_capacitance(nand3, second, f"{path} {KIT_NAND3}"), f"{path} {KIT_NAND2}")
            # both stages invert: a rising input makes the NAND2 fall and the NAND3 rise
            up, _ = arc_figures(library, nand3, "Y", second, stage["fall_transition"], load, f"{path} {KIT_NAND3}")
            down, _ = arc_figures(library, nand3, "Y", second, stage["rise_transition"], load, f"{path} {KIT_NAND3}")
            rise = max(rise, stage["cell_fall"] + up["cell_rise"])
            fall = max(fall, stage["cell_rise"] + down["cell_fall"])
    capacitance = sum(pin_capacitance(nand2, pin, f"{path} {KIT_NAND2}") for pin in ("A", "B")) * units["ff"]
    found = {"area_um2": 3 * area2 + area3, "leakage": 3 * leakage2 + leakage3}
    for pin in VOTER_INPUTS:
        found.update({f"rise_{pin}_ps": rise * units["ps"], f"fall_{pin}_ps": fall * units["ps"],
                      f"input_{pin}_ff": capacitance})
    return found


VOTER_ROWS = [("area (um2)", "area_um2")] + [
    (f"X {edge} from {pin} (ps)", f"{edge}_{pin}_ps") for pin in VOTER_INPUTS for edge in ("rise", "fall")
] + [(f"{pin} capacitance (fF)", f"input_{pin}_ff") for pin in VOTER_INPUTS] + [("leakage (pW)", "leakage_pw")]


def voter_rst(lib_folder, pdk_root):
    kit_path = Path(pdk_root) / KIT_LIB.format(KIT_CORNERS["tt"])
    kit = kit_voter_figures(kit_path)
    kit["leakage_pw"] = kit.pop("leakage") * leakage_pw(kit_path)
    columns = []
    for config, suffix in (("central", ""), ("plain", "_plain")):
        path = Path(lib_folder) / f"{config}_tt_zb.lib"
        ours = voter_figures(path, VOTER + suffix)
        ours["leakage_pw"] = ours.pop("leakage") * leakage_pw(path)
        columns.append((VOTER + suffix, ours))
    out = [f".. written by {WRITER}; do not edit", "",
           f".. list-table:: {VOTER} beside {KIT_NAND2} x 3 and {KIT_NAND3} at tt_zb "
           f"({VOTER_TRANSITION_PS:g} ps input transition, {VOTER_LOAD_FF:g} fF on X)",
           "   :header-rows: 1", "", "   * - figure"] + [f"     - {name}" for name, _ in columns] + \
          [f"     - kit cells ({KIT_CORNERS['tt']})", f"     - {VOTER} / kit"]
    for label, key in VOTER_ROWS:
        out += [f"   * - {label}"] + [f"     - {figures[key]:.4g}" for _, figures in columns]
        out += [f"     - {kit[key]:.4g}", f"     - {ratio(columns[0][1][key], kit[key])}"]
    out += ["", "The kit's voter is read stage by stage from its Liberty tables with no wire between the "
            "stages; its figures are the same for every input. Its leakage is the sum of the four cells' "
            "cell_leakage_power, ours the cell_leakage_power of the voter."]
    return "\n".join(out) + "\n"


def leakage_pw(path):
    """Picowatts in one unit of the library's leakage_power_unit."""
    unit = read_library(path).attributes.get("leakage_power_unit")
    scale = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6, "1mW": 1e9}
    if unit not in scale:
        raise CompareError(f"{path}: cannot read leakage_power_unit {unit!r}")
    return scale[unit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER,
                                     description="our inverters, flip-flop and voter beside the kit's, from the Liberty files")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--out", default="doc/characterisation_tables.rst")
    parser.add_argument("--flipflop-out", default="doc/flipflop_tables.rst")
    parser.add_argument("--voter-out", default="doc/voter_tables.rst")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CompareError("PDK_ROOT is not set")
        texts = {args.out: rst(*rows_for(args.lib, pdk_root)),
                 args.flipflop_out: flop_rst(*flop_rows_for(args.lib, pdk_root)),
                 args.voter_out: voter_rst(args.lib, pdk_root)}
    except CompareError as error:
        print(f"compare: ERROR {error}", file=sys.stderr)
        return 2
    for out, text in texts.items():
        Path(out).write_text(text)
        print(f"compare: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
