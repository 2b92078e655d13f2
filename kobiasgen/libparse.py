import math
import re

# a quoted string may run over lines that end in a backslash
TOKEN = re.compile(r'"(?:[^"\\\n]|\\\n|\\.)*"|[(){}:;,]|\\|[^\s(){}:;,"\\]+|\S')
PUNCTUATION = set("(){}:;,")


class LibertyParseError(Exception):
    pass


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, where):
        found = self.children(kind)
        if len(found) != 1:
            raise LibertyParseError(f"{where}: {'no' if not found else 'more than one'} {kind}")
        return found[0]

    def name(self, where):
        if len(self.names) != 1:
            raise LibertyParseError(f"{where}: {self.kind} group without a single name")
        return self.names[0]

    def attribute(self, name, where):
        if name not in self.attributes:
            raise LibertyParseError(f"{where}: no {name}")
        return self.attributes[name]


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, source):
    """The group and attribute syntax of Liberty, enough for the files that kobiasgen.liberty writes."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    tokens = [(match[0], match.start()) for match in TOKEN.finditer(text) if match[0] != "\\"]
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyParseError(f"{source}: ends early" + (f", {expected!r} expected" if expected else ""))
        token, offset = tokens[position]
        if token == '"' or (token != expected if expected else token in PUNCTUATION):
            line = text.count("\n", 0, offset) + 1
            raise LibertyParseError(f"{source} line {line}: {token!r} where {expected!r} was expected" if expected
                               else f"{source} line {line}: {token!r} where a name was expected")
        position += 1
        return token

    def body(group):
        while peek() not in ("}", None):
            name = take()
            if peek() == ":":
                take(":")
                group.attributes[name] = _unquote(take())
                take(";")
                continue
            take("(")
            arguments = []
            while peek() not in (")", None):
                arguments.append(_unquote(take()))
                if peek() == ",":
                    take(",")
            take(")")
            if peek() == "{":
                take("{")
                child = Group(name, arguments)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.attributes[name] = arguments

    top = Group("file", [])
    body(top)
    if position != len(tokens):
        take("end of file")
    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or len(top.groups) != 1:
        raise LibertyParseError(f"{source}: not a single library group")
    return libraries[0]


def _real(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyParseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyParseError(f"{where}: {text!r} is not a finite number")
    return value


def _list(text, where):
    return [_real(item.strip(), where) for item in text.split(",")]


def indexed_table(owner, kind, where):
    """index_1, index_2 and the rows of values of one table group."""
    group = owner.child(kind, where)
    where = f"{where} {kind}"
    index_1 = group.attribute("index_1", where)
    index_2 = group.attribute("index_2", where)
    if len(index_1) != 1 or len(index_2) != 1:
        raise LibertyParseError(f"{where}: index_1 and index_2 must each be one quoted list")
    rows = [_list(row, where) for row in group.attribute("values", where)]
    index_1, index_2 = _list(index_1[0], f"{where} index_1"), _list(index_2[0], f"{where} index_2")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyParseError(f"{where}: values do not fill index_1 by index_2")
    return index_1, index_2, rows


def table(timing, kind, where):
    return indexed_table(timing, kind, where)[2]


def indexed_vector(owner, kind, where):
    """index_1 and the values of a table group of one variable."""
    group = owner.child(kind, where)
    where = f"{where} {kind}"
    if "index_2" in group.attributes:
        raise LibertyParseError(f"{where}: index_2 in a table of one variable")
    index_1 = group.attribute("index_1", where)
    values = group.attribute("values", where)
    if len(index_1) != 1 or len(values) != 1:
        raise LibertyParseError(f"{where}: index_1 and values must each be one quoted list")
    index_1, values = _list(index_1[0], f"{where} index_1"), _list(values[0], where)
    if len(values) != len(index_1):
        raise LibertyParseError(f"{where}: values do not fill index_1")
    return index_1, values
