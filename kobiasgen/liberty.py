import argparse
import json
import math
import re
import sys
from pathlib import Path

from .characterise import SLEW_HIGH, SLEW_LOW, THRESHOLD
from .config import (ConfigError, liberty_corners, read_config, read_ports, style_of, supplies_of, voltages,
                     write_files)

WRITER = "python3 -m kobiasgen.liberty"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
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


def _expression(value, where):
    if not isinstance(value, str) or not EXPRESSION.match(value):
        raise LibertyError(f"{where}: {value!r} is not a Boolean expression of pin names")
    return value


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
        else:
            pin["function"] = _expression(entry["function"], f"pin {port} function")
        pins[port] = pin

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
        if arc["timing_type"] != "combinational":
            raise LibertyError(f"{where}: timing_type {arc['timing_type']!r}: only combinational arcs are written")
        arc["index_1"] = _index(entry["index_1"], f"{where} index_1")
        arc["index_2"] = _index(entry["index_2"], f"{where} index_2")
        shape = (len(arc["index_1"]), len(arc["index_2"]))
        for key in DELAY_TABLES + POWER_TABLES:
            if key not in entry:
                raise LibertyError(f"{where}: no {key}")
            arc[key] = _table(entry[key], shape, f"{where} {key}")
        arcs.append(arc)

    # leakage states
    leakage = data["leakage"]
    if not isinstance(leakage, list):
        raise LibertyError("leakage is not a list")
    states = [{"when": _expression(state["when"], "leakage when") if "when" in state else None,
               "value": _real(state["value"], "leakage value")} for state in leakage]
    if len(states) > 1 and any(state["when"] is None for state in states):
        raise LibertyError("leakage: every state of several needs a when")
    return {"cell": cell, "style": style, "area": area, "pins": pins, "arcs": arcs, "leakage": states}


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
             f'{pad}  index_1 ("{_values(arc["index_1"])}");',
             f'{pad}  index_2 ("{_values(arc["index_2"])}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{_values(row)}"' + (", \\" if i < len(rows) - 1 else " \\") for i, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _shape(arc):
    return f"{len(arc['index_1'])}x{len(arc['index_2'])}"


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

    # signal pins
    bias = "VNW VPW" if cell["style"] == "isolated" else "VNW"
    for name, pin in cell["pins"].items():
        lines += [f"    pin ({name}) {{", f"      direction : {pin['direction']};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      related_bias_pin : "{bias}";']
        if pin["direction"] == "input":
            lines += [f"      {key} : {number(pin[key])};"
                      for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
            driven = [arc for arc in cell["arcs"] if arc["related_pin"] == name]
            if driven:
                lines.append(f"      max_transition : {number(max(arc['index_1'][-1] for arc in driven))};")
        else:
            lines.append(f'      function : "{pin["function"]}";')
            arcs = [arc for arc in cell["arcs"] if arc["pin"] == name]
            if arcs:
                lines.append(f"      max_capacitance : {number(max(arc['index_2'][-1] for arc in arcs))};")
            for arc in arcs:
                lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";',
                          f"        timing_sense : {arc['timing_sense']};",
                          f"        timing_type : {arc['timing_type']};"]
                for kind in DELAY_TABLES:
                    lines += _table_text(kind, f"delay_template_{_shape(arc)}", arc, arc[kind], 8)
                lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["related_pin"]}";']
                for kind in POWER_TABLES:
                    lines += _table_text(kind, f"power_template_{_shape(arc)}", arc, arc[kind], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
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
