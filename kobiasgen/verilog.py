import argparse
import re
import sys
from pathlib import Path

from .config import ConfigError, read_merged, write_files
from .libparse import LibertyParseError, parse, table
from .rules import read_text

WRITER = "python3 -m kobiasgen.verilog"
OPERAND = re.compile(r"^([A-Za-z_]\w*|[01])$")


# LIBERTY READING
VerilogError = LibertyParseError


def middle(rows):
    # Delays are the tables' entries at the middle of index_1 and of index_2 (the lower middle for an
    # even count), so each is a point of the table and never an interpolation between points.
    row = rows[(len(rows) - 1) // 2]
    return row[(len(row) - 1) // 2]


def read_library(path):
    library = parse(read_text(path, VerilogError), path)
    cells = {}
    for cell in library.children("cell"):
        name = cell.name(path)
        pins = []
        for pin in cell.children("pin"):
            entry = {"name": pin.name(name), "arcs": []}
            where = f"{name} pin {entry['name']}"
            entry["direction"] = pin.attribute("direction", where)
            if entry["direction"] not in ("input", "output"):
                raise VerilogError(f"{where}: direction {entry['direction']!r} is not modelled")
            if entry["direction"] == "output":
                entry["function"] = pin.attribute("function", where)
            for timing in pin.children("timing"):
                related = timing.attribute("related_pin", where)
                kind = timing.attribute("timing_type", where)
                if kind != "combinational":
                    raise VerilogError(f"{where}: timing_type {kind} from {related} is not modelled")
                arc = f"{where}, arc from {related}"
                entry["arcs"].append({"related_pin": related,
                                      "rise": middle(table(timing, "cell_rise", arc)),
                                      "fall": middle(table(timing, "cell_fall", arc))})
            pins.append(entry)
        cells[name] = pins
    return library.name(path), cells


# FUNCTION
def expression(function, inputs, where):
    """Verilog for a Liberty function, fully bracketed.

    Liberty binds ^ tighter than &, and Verilog the other way round, so operators are never copied across.
    """
    tokens = re.findall(r"[A-Za-z_]\w*|\d+|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise VerilogError(f"{where}: function {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def joined(parts, operator):
        return parts[0] if len(parts) == 1 else "(" + f" {operator} ".join(parts) + ")"

    def either():
        parts = [both()]
        while peek() in ("|", "+"):
            take()
            parts.append(both())
        return joined(parts, "|")

    def operand_follows():
        return peek() is not None and (peek() in ("(", "!") or bool(OPERAND.match(peek())))

    def both():
        parts = [exclusive()]
        while peek() in ("&", "*") or operand_follows():
            if peek() in ("&", "*"):
                take()
            parts.append(exclusive())
        return joined(parts, "&")

    def exclusive():
        parts = [unary()]
        while peek() == "^":
            take()
            parts.append(unary())
        return joined(parts, "^")

    def unary():
        if peek() == "!":
            take()
            return "~" + unary()
        operand = primary()
        while peek() == "'":
            take()
            operand = "~" + operand
        return operand

    def primary():
        token = take()
        if token == "(":
            inner = either()
            if take() != ")":
                raise VerilogError(f"{where}: function {function!r} has an unclosed parenthesis")
            return inner
        if token in ("0", "1"):
            return f"1'b{token}"
        if token in inputs:
            return token
        raise VerilogError(f"{where}: function {function!r}: {token!r} is not an input pin or operand")

    result = either()
    if position != len(tokens):
        raise VerilogError(f"{where}: function {function!r}: {tokens[position]!r} unexpected")
    return result


# VERILOG TEXT
def module(cell, pins, library, source):
    inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
    outputs = [pin for pin in pins if pin["direction"] == "output"]
    lines = [f"// written by {WRITER} from {source}",
             f"// Logic and path delays of {cell}, taken from {library}.",
             "`timescale 1ns/1ps",
             "",
             "`celldefine",
             f"module {cell} ({', '.join(pin['name'] for pin in pins)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {pin['name']};" for pin in outputs]
    lines.append("")
    for pin in outputs:
        function = expression(pin["function"], inputs, f"{cell} pin {pin['name']}")
        lines.append(f"  assign {pin['name']} = {function};")
    paths = [(arc, pin["name"]) for pin in outputs for arc in pin["arcs"]]
    if paths:
        lines += ["", "  specify"]
        for arc, output in paths:
            if arc["related_pin"] not in inputs:
                raise VerilogError(f"{cell} pin {output}: related_pin {arc['related_pin']!r} is not an input")
            lines.append(f"    ({arc['related_pin']} => {output}) = ({arc['rise']!r}, {arc['fall']!r});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# COMMAND
def write(config_path, liberty, out):
    try:
        config = read_merged(config_path)
    except ConfigError as error:
        raise VerilogError(str(error)) from None
    names = config.get("library", {}).get("cells", [])
    if not names:
        raise VerilogError(f"{config_path}: [library].cells is empty")
    library, cells = read_library(liberty)
    missing = [name for name in names if name not in cells]
    if missing:
        raise VerilogError(f"{liberty} holds no cell {', '.join(missing)}")

    texts = {}
    for name in names:
        if any(pin["direction"] == "output" for pin in cells[name]):
            texts[Path(out) / f"{name}.v"] = module(name, cells[name], library, liberty)
    return write_files(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER,
                                     description="write a Verilog model with delays for each logic cell")
    parser.add_argument("config", help="signoff configuration, such as signoff/central.toml")
    parser.add_argument("--lib", required=True,
                        help="Liberty to take delays from, such as build/lib/central_tt_zb.lib")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    try:
        written = write(args.config, args.lib, args.out)
    except VerilogError as error:
        print(f"verilog: ERROR {error}", file=sys.stderr)
        return 2
    print(f"verilog: {len(written)} modules in {args.out}: {' '.join(path.name for path in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
