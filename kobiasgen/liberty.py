import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import logic
from .characterise import SLEW_HIGH, SLEW_LOW, THRESHOLD
from .config import (ConfigError, liberty_corners, read_config, read_ports, style_of, supplies_of, voltages,
                     write_files)

WRITER = "python3 -m kobiasgen.liberty"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
ARC_TYPES = ("combinational", "rising_edge")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
STATES = ("IQ", "IQN")
DIRECTIONS = {"I": "input", "O": "output"}
EXPRESSION = re.compile(r"^[A-Za-z0-9_!&|^*+()' ]+$")


class LibertyError(ConfigError):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


# CHARACTERISATION RESULTS
def _real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a number")
    return float(value)


def _expression(value, where, names=None):
    if not isinstance(value, str) or not EXPRESSION.match(value):
        raise LibertyError(f"{where}: {value!r} is not a Boolean expression of pin names")
    unknown = [name for name in re.findall(r"[A-Za-z_]\w*", value) if names is not None and name not in names]
    if unknown:
        raise LibertyError(f"{where}: {value!r} names {', '.join(unknown)}, which is no pin here")
    return value


def _keys(entry, keys, where):
    if not isinstance(entry, dict):
        raise LibertyError(f"{where}: not a JSON object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise LibertyError(f"{where}: no {', '.join(missing)}")


def _index(values, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: not a list of numbers")
    values = [_real(value, where) for value in values]
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] < 0:
        raise LibertyError(f"{where}: {values} must rise strictly from zero or above")
    return values


def _table(rows, shape, where):
    if not isinstance(rows, list) or len(rows) != shape[0] \
            or any(not isinstance(row, list) or len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where}: not {shape[0]} rows of {shape[1]} values")
    return [[_real(value, where) for value in row] for row in rows]


def _row(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise LibertyError(f"{where}: not a list of {length} values")
    return [_real(value, where) for value in values]


def read_result(path, cell, corner, config):
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{cell} {corner}: {path} not found") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise LibertyError(f"{path}: garbled JSON: {problem}") from None
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: not a JSON object")
    keys = ("cell", "config", "corner", "style", "process", "vdd", "temp", "fbb", "supplies", "area",
            "pins", "arcs", "leakage")
    missing = [key for key in keys if key not in data]
    if missing:
        raise LibertyError(f"{path}: no {', '.join(missing)}")
    try:
        return _check_result(data, cell, corner, config)
    except (TypeError, KeyError, AttributeError) as problem:
        raise LibertyError(f"{path}: garbled: {problem!r}") from None
    except LibertyError as problem:
        raise LibertyError(f"{path}: {problem}") from None


def _check_result(data, cell, corner, config):
    style = style_of(cell)
    expected = {"cell": cell, "config": config["name"], "corner": corner, "style": style,
                "process": config["corners"][corner]["process"]}
    for key, value in expected.items():
        if data[key] != value:
            raise LibertyError(f"{key} is {data[key]!r}, not {value!r}")
    for key in ("vdd", "temp", "fbb"):
        if abs(_real(data[key], key) - config["corners"][corner][key]) > 1e-9:
            raise LibertyError(f"{key} is {data[key]}, corner {corner} has {config['corners'][corner][key]}")
    rails = voltages(config, corner, style)
    if set(data["supplies"]) != set(rails) \
            or any(abs(_real(data["supplies"][name], name) - rails[name]) > 1e-9 for name in rails):
        raise LibertyError(f"supplies {data['supplies']} differ from the corner's {rails}")
    area = _real(data["area"], "area")
    if area <= 0:
        raise LibertyError(f"area {area} is not positive")

    # pins against the schematic
    ports = read_ports(config["schematic"], cell)
    signals = [(port, DIRECTIONS.get(direction)) for port, direction in ports if port not in rails]
    power = [port for port, _ in ports if port in rails]
    if sorted(power) != sorted(rails):
        raise LibertyError(f"schematic supplies {' '.join(power)} are not those of the {style} style")
    if sorted(data["pins"]) != sorted(port for port, _ in signals):
        raise LibertyError(f"pins {' '.join(data['pins']) or 'none'} differ from the schematic's "
                           f"{' '.join(port for port, _ in signals) or 'none'}")
    flop = "ff" in data
    inputs = [port for port, direction in signals if direction == "input"]
    pins = {}
    for port, direction in signals:
        entry = data["pins"][port]
        if direction is None:
            raise LibertyError(f"pin {port}: only inputs and outputs are written")
        if entry["direction"] != direction:
            raise LibertyError(f"pin {port} is {entry['direction']!r}, the schematic makes it {direction}")
        pin = {"direction": direction}
        if direction == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                pin[key] = _real(entry[key], f"pin {port} {key}")
            clock = entry.get("clock", False)
            if not isinstance(clock, bool):
                raise LibertyError(f"pin {port} clock: {clock!r} is neither true nor false")
            if clock:
                pin["clock"] = True
            if flop and "max_transition" not in entry:
                raise LibertyError(f"pin {port}: no max_transition")
            if "max_transition" in entry:
                pin["max_transition"] = _real(entry["max_transition"], f"pin {port} max_transition")
                if pin["max_transition"] <= 0:
                    raise LibertyError(f"pin {port} max_transition {pin['max_transition']} is not positive")
        else:
            function = _expression(entry["function"], f"pin {port} function")
            held = [name for name in STATES if name in re.findall(r"\w+", function)]
            if held and not flop:
                raise LibertyError(f"pin {port} function {function!r}: {held[0]} needs an ff in the record")
            pin["function"] = _expression(function, f"pin {port} function", inputs + list(STATES if flop else ()))
            pin["held"] = bool(held)
            if "max_capacitance" in entry:
                pin["max_capacitance"] = _real(entry["max_capacitance"], f"pin {port} max_capacitance")
                if pin["max_capacitance"] <= 0:
                    raise LibertyError(f"pin {port} max_capacitance {pin['max_capacitance']} is not positive")
        pins[port] = pin

    # flip-flop
    clocks = [port for port, pin in pins.items() if pin.get("clock")]
    register = None
    if flop:
        _keys(data["ff"], ("clocked_on", "next_state"), "ff")
        register = {key: data["ff"][key] for key in ("clocked_on", "next_state")}
        for key, name in register.items():
            if not isinstance(name, str) or pins.get(name, {}).get("direction") != "input":
                raise LibertyError(f"ff {key}: {name!r} is not an input pin")
        if register["clocked_on"] == register["next_state"]:
            raise LibertyError(f"ff: {register['clocked_on']} is both clock and data")
        if clocks != [register["clocked_on"]]:
            raise LibertyError(f"ff clocked_on is {register['clocked_on']}, but the pins flagged as clock are "
                               f"{' '.join(clocks) or 'none'}")
    elif clocks:
        raise LibertyError(f"pin {clocks[0]} is a clock, but the record has no ff")

    # arcs
    arcs = []
    for i, entry in enumerate(data["arcs"]):
        where = f"arc {i}"
        arc = {key: entry[key] for key in ("pin", "related_pin", "timing_sense", "timing_type")}
        if pins.get(arc["pin"], {}).get("direction") != "output":
            raise LibertyError(f"{where}: pin {arc['pin']!r} is not an output")
        if pins.get(arc["related_pin"], {}).get("direction") != "input":
            raise LibertyError(f"{where}: related_pin {arc['related_pin']!r} is not an input")
        if arc["timing_sense"] not in SENSES:
            raise LibertyError(f"{where}: timing_sense {arc['timing_sense']!r} is not one of {', '.join(SENSES)}")
        if arc["timing_type"] not in ARC_TYPES:
            raise LibertyError(f"{where}: timing_type {arc['timing_type']!r} is not one of {', '.join(ARC_TYPES)}")
        if arc["timing_type"] == "rising_edge":
            if register is None:
                raise LibertyError(f"{where}: a rising_edge arc needs an ff in the record")
            if arc["related_pin"] != register["clocked_on"]:
                raise LibertyError(f"{where}: rising_edge arc from {arc['related_pin']}, not from the clock "
                                   f"{register['clocked_on']}")
            if arc["timing_sense"] != "non_unate":
                raise LibertyError(f"{where}: a rising_edge arc is non_unate, not {arc['timing_sense']}")
            if entry.get("when") is not None:
                raise LibertyError(f"{where}: a rising_edge arc takes no when")
        elif pins[arc["pin"]]["held"]:
            raise LibertyError(f"{where}: pin {arc['pin']} follows the flip-flop, so its arcs are rising_edge")
        else:
            arc["when"] = _arc_state(entry, arc, pins, inputs, where)
        arc["index_1"] = _index(entry["index_1"], f"{where} index_1")
        arc["index_2"] = _index(entry["index_2"], f"{where} index_2")
        shape = (len(arc["index_1"]), len(arc["index_2"]))
        for key in DELAY_TABLES + POWER_TABLES:
            if key not in entry:
                raise LibertyError(f"{where}: no {key}")
            arc[key] = _table(entry[key], shape, f"{where} {key}")
        arcs.append(arc)
    if register and not any(arc["timing_type"] == "rising_edge" for arc in arcs):
        raise LibertyError(f"no rising_edge arc from the clock {register['clocked_on']}")

    # setup, hold and pulse width
    entries = data.get("constraints", [])
    if not isinstance(entries, list):
        raise LibertyError("constraints is not a list")
    if entries and register is None:
        raise LibertyError("constraints need an ff in the record")
    constraints = []
    for i, entry in enumerate(entries):
        where = f"constraint {i}"
        _keys(entry, ("pin", "related_pin", "timing_type"), where)
        item = {key: entry[key] for key in ("pin", "related_pin", "timing_type")}
        if item["timing_type"] not in CONSTRAINT_TYPES:
            raise LibertyError(f"{where}: timing_type {item['timing_type']!r} is not one of "
                               f"{', '.join(CONSTRAINT_TYPES)}")
        for key in ("pin", "related_pin"):
            if not isinstance(item[key], str) or pins.get(item[key], {}).get("direction") != "input":
                raise LibertyError(f"{where}: {key} {item[key]!r} is not an input")
        if item["related_pin"] != register["clocked_on"]:
            raise LibertyError(f"{where}: related_pin {item['related_pin']} is not the clock {register['clocked_on']}")
        width = item["timing_type"] == "min_pulse_width"
        if width != (item["pin"] == item["related_pin"]):
            raise LibertyError(f"{where}: {item['timing_type']} of pin {item['pin']} against {item['related_pin']}")
        _keys(entry, ("index_1",) + (() if width else ("index_2",)) + CONSTRAINT_TABLES, where)
        item["index_1"] = _index(entry["index_1"], f"{where} index_1")
        if width:
            for key in CONSTRAINT_TABLES:
                item[key] = _row(entry[key], len(item["index_1"]), f"{where} {key}")
                if min(item[key]) <= 0:
                    raise LibertyError(f"{where} {key}: {item[key]} holds a pulse width that is not positive")
        else:
            item["index_2"] = _index(entry["index_2"], f"{where} index_2")
            shape = (len(item["index_1"]), len(item["index_2"]))
            for key in CONSTRAINT_TABLES:
                item[key] = _table(entry[key], shape, f"{where} {key}")
        constraints.append(item)
    found = [(item["pin"], item["timing_type"]) for item in constraints]
    for pin, kind in found:
        if found.count((pin, kind)) > 1:
            raise LibertyError(f"constraints: {kind} of pin {pin} given twice")
    if register:
        for port in inputs:
            for kind in ("setup_rising", "hold_rising"):
                if port != register["clocked_on"] and (port, kind) not in found:
                    raise LibertyError(f"constraints: no {kind} of pin {port}")

    # input pin energies
    entries = data.get("pin_power", [])
    if not isinstance(entries, list):
        raise LibertyError("pin_power is not a list")
    pin_power = []
    for i, entry in enumerate(entries):
        where = f"pin_power {i}"
        _keys(entry, ("pin", "when", "index_1") + POWER_TABLES, where)
        if not isinstance(entry["pin"], str) or pins.get(entry["pin"], {}).get("direction") != "input":
            raise LibertyError(f"{where}: pin {entry['pin']!r} is not an input")
        item = {"pin": entry["pin"], "when": _expression(entry["when"], f"{where} when", list(pins)),
                "index_1": _index(entry["index_1"], f"{where} index_1")}
        for key in POWER_TABLES:
            item[key] = _row(entry[key], len(item["index_1"]), f"{where} {key}")
        pin_power.append(item)
    found = [(item["pin"], item["when"]) for item in pin_power]
    for pin, when in found:
        if found.count((pin, when)) > 1:
            raise LibertyError(f"pin_power: pin {pin} when {when!r} given twice")

    # leakage states
    leakage = data["leakage"]
    if not isinstance(leakage, list):
        raise LibertyError("leakage is not a list")
    states = [{"when": _expression(state["when"], "leakage when", list(pins)) if "when" in state else None,
               "value": _real(state["value"], "leakage value")} for state in leakage]
    if len(states) > 1 and any(state["when"] is None for state in states):
        raise LibertyError("leakage: every state of several needs a when")
    return {"cell": cell, "style": style, "area": area, "pins": pins, "arcs": arcs, "leakage": states,
            "ff": register, "constraints": constraints, "pin_power": pin_power}


def _arc_state(entry, arc, pins, inputs, where):
    """The when of a combinational arc, or None; its sense and state must follow from the output's function."""
    function = pins[arc["pin"]]["function"]
    try:
        tree = logic.parse(function)
        sense = logic.timing_sense(tree, arc["related_pin"], inputs)
        sides = logic.side_states(tree, arc["related_pin"], inputs)
    except logic.FunctionError as problem:
        raise LibertyError(f"{where}: pin {arc['pin']}: {problem}") from None
    if arc["timing_sense"] != sense:
        raise LibertyError(f"{where}: timing_sense {arc['timing_sense']}, but {function!r} makes the arc from "
                           f"{arc['related_pin']} {sense}")
    when = entry.get("when")
    if when is None:
        if len(sides) > 1:
            raise LibertyError(f"{where}: no when, though {arc['related_pin']} decides {arc['pin']} in "
                               f"{len(sides)} states of the other inputs")
        return None
    _expression(when, f"{where} when", inputs)
    if when not in [logic.condition(side, inputs) for side in sides]:
        raise LibertyError(f"{where}: when {when!r} is no state in which {arc['related_pin']} alone decides "
                           f"{arc['pin']}")
    return when


def read_corner(char, corner, config):
    folder = Path(char) / corner
    if not folder.is_dir():
        raise LibertyError(f"corner {corner}: {folder} not found")
    return [read_result(folder / f"{cell}.json", cell, corner, config) for cell in config["cells"]]


# LIBERTY TEXT
def _values(values):
    return ", ".join(number(value) for value in values)


def _table_text(kind, template, arc, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             *(f'{pad}  {index} ("{_values(arc[index])}");' for index in ("index_1", "index_2") if index in arc),
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{_values(row)}"' + (", \\" if i < len(rows) - 1 else " \\") for i, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _shape(table):
    return "x".join(str(len(table[index])) for index in ("index_1", "index_2") if index in table)


def header(config, corner, char, cells):
    names = config["corners"][corner]
    styles = {cell["style"] for cell in cells}
    rails = voltages(config, corner, "isolated" if "isolated" in styles else "plain")
    lines = [
        f"/* written by {WRITER} from {char} */",
        f"library (kobias_{config['name']}_{corner}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        *(f"  {kind}_threshold_pct_{edge} : {number(100 * share)};"
          for kind, share in (("input", THRESHOLD), ("output", THRESHOLD), ("slew_lower", SLEW_LOW),
                              ("slew_upper", SLEW_HIGH))
          for edge in ("rise", "fall")),
        "  slew_derate_from_library : 1;",
    ]

    # Liberty's process is a derating factor, not a corner name. Keep 1 at every corner, as the kit's
    # libraries do, so that no tool scales the characterised tables.
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {number(names['temp'])};",
        f"  nom_voltage : {number(names['vdd'])};",
        f"  operating_conditions ({corner}) {{",
        "    process : 1;",
        f"    temperature : {number(names['temp'])};",
        f"    voltage : {number(names['vdd'])};",
        "  }",
        f"  default_operating_conditions : {corner};",
    ]
    lines += [f"  voltage_map ({supply}, {number(value)});" for supply, value in rails.items()]

    # templates by size
    shapes = sorted({_shape(arc) for cell in cells for arc in cell["arcs"]})
    for shape in shapes:
        lines += [f"  lu_table_template (delay_template_{shape}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  "  }",
                  f"  power_lut_template (power_template_{shape}) {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  "  }"]

    # flip-flop templates, only where a cell needs them
    constraints = [item for cell in cells for item in cell["constraints"]]
    for shape in sorted({_shape(item) for item in constraints if "index_2" in item}):
        lines += [f"  lu_table_template (constraint_template_{shape}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  "  }"]
    for size in sorted({len(item["index_1"]) for item in constraints if "index_2" not in item}):
        lines += [f"  lu_table_template (width_template_{size}) {{",
                  "    variable_1 : related_pin_transition;",
                  "  }"]
    for size in sorted({len(item["index_1"]) for cell in cells for item in cell["pin_power"]}):
        lines += [f"  power_lut_template (input_power_template_{size}) {{",
                  "    variable_1 : input_transition_time;",
                  "  }"]
    return lines


def cell_text(cell):
    lines = [f"  cell ({cell['cell']}) {{", f"    area : {number(cell['area'])};"]

    # leakage
    states = cell["leakage"]
    mean = sum(state["value"] for state in states) / len(states) if states else 0.0
    lines.append(f"    cell_leakage_power : {number(mean)};")
    for state in states:
        if state["when"] is not None:
            lines += ["    leakage_power () {", f'      when : "{state["when"]}";',
                      f"      value : {number(state['value'])};", "    }"]

    # power pins
    kinds = {"VDD": ("primary_power", None), "VSS": ("primary_ground", None),
             "VNW": ("nwell", "device_layer"), "VPW": ("pwell", "device_layer")}
    for supply in supplies_of(cell["style"]):
        kind, connection = kinds[supply]
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {kind};"]
        if connection:
            lines.append(f"      physical_connection : {connection};")
        lines.append("    }")

    # flip-flop state
    register = cell["ff"]
    if register:
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{register["clocked_on"]}";',
                  f'      next_state : "{register["next_state"]}";', "    }"]

    # signal pins
    bias = "VNW VPW" if cell["style"] == "isolated" else "VNW"
    for name, pin in cell["pins"].items():
        lines += [f"    pin ({name}) {{", f"      direction : {pin['direction']};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      related_bias_pin : "{bias}";']
        if pin["direction"] == "input":
            if pin.get("clock"):
                lines.append("      clock : true;")
            if register and name == register["next_state"]:
                lines.append("      nextstate_type : data;")
            lines += [f"      {key} : {number(pin[key])};"
                      for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
            driven = [arc for arc in cell["arcs"] if arc["related_pin"] == name]
            if "max_transition" in pin:
                lines.append(f"      max_transition : {number(pin['max_transition'])};")
            elif driven:
                lines.append(f"      max_transition : {number(max(arc['index_1'][-1] for arc in driven))};")
            lines += _input_groups(cell, name)
        else:
            lines.append(f'      function : "{pin["function"]}";')
            arcs = [arc for arc in cell["arcs"] if arc["pin"] == name]
            if "max_capacitance" in pin:
                lines.append(f"      max_capacitance : {number(pin['max_capacitance'])};")
            elif arcs:
                lines.append(f"      max_capacitance : {number(max(arc['index_2'][-1] for arc in arcs))};")
            for arc in arcs:
                when = [f'        when : "{arc["when"]}";'] if arc.get("when") else []
                lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";', *when,
                          f"        timing_sense : {arc['timing_sense']};",
                          f"        timing_type : {arc['timing_type']};"]
                for kind in DELAY_TABLES:
                    lines += _table_text(kind, f"delay_template_{_shape(arc)}", arc, arc[kind], 8)
                lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["related_pin"]}";', *when]
                for kind in POWER_TABLES:
                    lines += _table_text(kind, f"power_template_{_shape(arc)}", arc, arc[kind], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def _input_groups(cell, name):
    lines = []

    # setup, hold and pulse width
    for item in (item for item in cell["constraints"] if item["pin"] == name):
        tables = "index_2" in item
        template = f"{'constraint' if tables else 'width'}_template_{_shape(item)}"
        lines += ["      timing () {", f'        related_pin : "{item["related_pin"]}";',
                  f"        timing_type : {item['timing_type']};"]
        for kind in CONSTRAINT_TABLES:
            lines += _table_text(kind, template, item, item[kind] if tables else [item[kind]], 8)
        lines.append("      }")

    # energy by state
    for item in (item for item in cell["pin_power"] if item["pin"] == name):
        lines += ["      internal_power () {", f'        when : "{item["when"]}";']
        for kind in POWER_TABLES:
            lines += _table_text(kind, f"input_power_template_{_shape(item)}", item, [item[kind]], 8)
        lines.append("      }")
    return lines


def library_text(config, corner, char, cells):
    lines = header(config, corner, char, cells)
    for cell in cells:
        lines += cell_text(cell)
    return "\n".join(lines + ["}", ""])


# COMMAND
def write(config_path, char, out, only=None):
    config = read_config(config_path)
    corners = liberty_corners(config)
    unknown = [corner for corner in only or [] if corner not in corners]
    if unknown:
        raise LibertyError(f"corner {', '.join(unknown)} has no lib in {config_path} ({', '.join(corners)} have)")
    for corner in config["corners"]:
        if corner not in corners:
            print(f"liberty: corner {corner} skipped, it has no lib in {config_path}")
    if not Path(char).is_dir():
        raise LibertyError(f"{char} not found")
    strays = sorted(path.name for path in Path(char).iterdir() if path.is_dir() and path.name not in corners)
    if strays:
        raise LibertyError(f"{char} holds corner {', '.join(strays)}, which has no lib in {config_path}")

    # Every corner is read before any file is written, so a failure leaves no partial library set.
    texts = {}
    for corner in only or corners:
        cells = read_corner(char, corner, config)
        texts[Path(out) / f"{config['name']}_{corner}.lib"] = library_text(config, corner, char, cells)
    return write_files(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER,
                                     description="write one Liberty per corner from characterisation results")
    parser.add_argument("config", help="signoff configuration, such as signoff/central.toml")
    parser.add_argument("--char", required=True, help="results folder, such as build/char/central")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable; default: all)")
    args = parser.parse_args(argv)
    try:
        written = write(args.config, args.char, args.out, args.corner)
    except ConfigError as error:
        print(f"liberty: ERROR {error}", file=sys.stderr)
        return 2
    print(f"liberty: {len(written)} libraries in {args.out}: {' '.join(path.name for path in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
