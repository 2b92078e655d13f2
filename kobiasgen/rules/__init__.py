import ast
import json
import os
import re
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

TABLE = Path(__file__).with_name("sg13g2.toml")
PACKAGE = Path(__file__).resolve().parents[1]

# kit name -> deck files under PDK_ROOT
KITS = {
    "ihp-sg13g2": {
        "values": "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "layers": "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
    },
}
UNITS = ("um", "um2", "percent", "fraction", "count")


class RuleError(Exception):
    pass


def _decimal(text, where):
    if not isinstance(text, str):
        raise RuleError(f"{where}: value must be a quoted decimal, got {text!r}")
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise RuleError(f"{where}: {text!r} is not a decimal number") from None
    if not value.is_finite():
        raise RuleError(f"{where}: {text!r} is not a finite number")
    return value


class RuleTable:
    def __init__(self, deck, template, layers, source="rule table"):
        self.deck = deck
        self.template = template
        self.layers = layers
        self.source = source
        self._cache = {}

    # LOOKUP
    def __getitem__(self, name):
        if name in self._cache:
            return self._cache[name]
        if name in self.deck:
            value = self.deck[name]["value"]
        elif name in self.template:
            value = self._evaluate(name, ())
        else:
            raise RuleError(f"{self.source}: no entry {name!r}")
        self._cache[name] = value
        return value

    def __call__(self, name):
        return float(self[name])

    def count(self, name):
        value = self[name]
        if value != value.to_integral_value():
            raise RuleError(f"{self.source}: {name} = {value} is not a count")
        return int(value)

    def layer(self, name):
        try:
            return tuple(self.layers[name]["gds"])
        except KeyError:
            raise RuleError(f"{self.source}: no layer {name!r}") from None

    def names(self):
        return set(self.deck) | set(self.template)

    # TEMPLATE EXPRESSIONS
    def _evaluate(self, name, chain):
        if name in chain:
            raise RuleError(f"{self.source}: template loop {' -> '.join(chain + (name,))}")
        text = self.template[name]["value"]
        try:
            tree = ast.parse(text, mode="eval")
        except SyntaxError:
            raise RuleError(f"{self.source}: template {name}: cannot parse {text!r}") from None
        return self._node(tree.body, name, chain + (name,))

    def _node(self, node, owner, chain):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return Decimal(ast.get_source_segment(self.template[owner]["value"], node) or str(node.value))
        if isinstance(node, (ast.Name, ast.Attribute)):
            ref = _dotted(node)
            if ref in self.deck:
                return self.deck[ref]["value"]
            if ref in self.template:
                if ref in self._cache:
                    return self._cache[ref]
                value = self._evaluate(ref, chain)
                self._cache[ref] = value
                return value
            raise RuleError(f"{self.source}: template {owner} names unknown entry {ref!r}")
        if isinstance(node, ast.BinOp):
            left = self._node(node.left, owner, chain)
            right = self._node(node.right, owner, chain)
            ops = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                   ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}
            for kind, function in ops.items():
                if isinstance(node.op, kind):
                    return function(left, right)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -self._node(node.operand, owner, chain)
        raise RuleError(f"{self.source}: template {owner}: unsupported expression {ast.dump(node)}")


def _dotted(node):
    if isinstance(node, ast.Name):
        return node.id
    return f"{_dotted(node.value)}.{node.attr}"


def read_text(path, error, what=None):
    """The file's text, or the error class raised with what is missing."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{what + ': ' if what else ''}{path} not found") from None


def read_toml(path, error, what):
    path = Path(path)
    try:
        return tomllib.loads(read_text(path, error, what))
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what}: {path.name}: {problem}") from None


def load(path=TABLE):
    path = Path(path)
    data = read_toml(path, RuleError, "rule table")
    for section in ("deck", "template", "layers"):
        if section not in data:
            raise RuleError(f"rule table {path}: section [{section}] missing")
    deck = {}
    for name, entry in data["deck"].items():
        where = f"{path.name} deck {name}"
        if not isinstance(entry, dict) or set(entry) != {"value", "unit", "section"}:
            raise RuleError(f"{where}: needs exactly value, unit and section")
        if entry["unit"] not in UNITS:
            raise RuleError(f"{where}: unit {entry['unit']!r} is not one of {', '.join(UNITS)}")
        deck[name] = dict(entry, value=_decimal(entry["value"], where))
    template = {}
    for name, entry in data["template"].items():
        where = f"{path.name} template {name}"
        if not isinstance(entry, dict) or set(entry) != {"value", "reason"} or not entry["reason"].strip():
            raise RuleError(f"{where}: needs exactly value and a reason")
        if name in deck:
            raise RuleError(f"{where}: shadows a deck rule")
        template[name] = entry
    for name, entry in data["layers"].items():
        gds = entry.get("gds")
        if not (isinstance(gds, list) and len(gds) == 2 and all(isinstance(v, int) for v in gds)):
            raise RuleError(f"{path.name} layer {name}: gds must be [layer, datatype]")
        if not ("deck" in entry or entry.get("reason")):
            raise RuleError(f"{path.name} layer {name}: needs the deck's layer name or a reason")
    table = RuleTable(deck, template, data["layers"], source=path.name)
    for name in template:
        table[name]
    return table


# KIT DECK
def kit_file(kit, which, pdk_root=None):
    if kit not in KITS:
        raise RuleError(f"unknown kit {kit!r}; this table is transcribed from {', '.join(KITS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit][which]
    if not path.is_file():
        raise RuleError(f"kit {kit}: {path} not found")
    return path


def read_deck(kit="ihp-sg13g2", pdk_root=None):
    path = kit_file(kit, "values", pdk_root)
    text = path.read_text()
    try:
        data = json.loads(text, parse_float=Decimal, parse_int=Decimal)
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: garbled at line {error.lineno}: {error.msg}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise RuleError(f"{path}: no drc_rules object")
    return dict(rules)


def read_deck_layers(kit="ihp-sg13g2", pdk_root=None):
    path = kit_file(kit, "layers", pdk_root)
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", path.read_text(), re.M):
        found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if not found:
        raise RuleError(f"{path}: no layer definitions read")
    return found


def deck_key(name):
    return name.replace(".", "_")


def used_names(root=PACKAGE):
    names = set()
    for path in Path(root).rglob("*.py"):
        names |= set(re.findall(r"""\bR(?:\.count)?\(\s*["']([^"']+)["']\s*\)""", path.read_text()))
    return names


def compare(table, deck, deck_layers=None, used=()):
    problems = []
    for name, entry in sorted(table.deck.items()):
        key = deck_key(name)
        if key not in deck:
            problems.append(f"{name}: not in the kit's deck (extra entry)")
        elif not isinstance(deck[key], Decimal):
            problems.append(f"{name}: deck value {deck[key]!r} is not a number (garbled)")
        elif deck[key] != entry["value"]:
            problems.append(f"{name}: table {entry['value']} {entry['unit']}, deck {deck[key]}")
    for name in sorted(set(used) - table.names()):
        problems.append(f"{name}: used by the generator but missing from the table")
    for name, entry in sorted(table.layers.items()):
        if deck_layers is None or "deck" not in entry:
            continue
        if entry["deck"] not in deck_layers:
            problems.append(f"layer {name}: {entry['deck']} not defined by the deck")
        elif deck_layers[entry["deck"]] != tuple(entry["gds"]):
            problems.append(f"layer {name}: table {tuple(entry['gds'])}, deck {deck_layers[entry['deck']]}")
    return problems


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m kobiasgen.rules",
                                     description="compare the rule table with the kit's DRC deck")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root")
    args = parser.parse_args(argv)
    try:
        table = load(args.table)
        problems = compare(table, read_deck(args.kit, args.pdk_root),
                           read_deck_layers(args.kit, args.pdk_root), used_names())
    except RuleError as error:
        print(f"rule table: ERROR {error}")
        return 2
    for problem in problems:
        print(f"rule table: {problem}")
    print(f"rule table: {len(table.deck)} deck entries, {len(table.layers)} layers, "
          f"{len(problems)} mismatches against {args.kit}")
    return 1 if problems else 0
