import argparse
import re
import sys
from decimal import Decimal, InvalidOperation

import klayout.db as kdb

from .rules import RuleError, load, read_text

LEAST_LANDINGS = 2
NM = Decimal("0.001")


class PinError(Exception):
    pass


# LEF
def _nm(text, where):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise PinError(f"{where}: {text!r} is not a number") from None
    if value % NM:
        raise PinError(f"{where}: {text} is off the 1 nm grid")
    return int(value / NM)


def read_macros(path):
    """{macro: (width, height, {pin: [Metal1 rects in nm]})} for the signal pins of a LEF file."""
    text = read_text(path, PinError)
    macros = {}
    for macro in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        name, body = macro[1], macro[2]
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not size:
            raise PinError(f"{path}: {name} has no SIZE")
        blocks = list(re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S))
        if len(blocks) != len(re.findall(r"^\s*PIN\b", body, re.M)):
            raise PinError(f"{path}: {name}: a PIN could not be read")
        pins = {}
        for pin in blocks:
            use = re.search(r"^\s*USE\s+(\S+)\s*;", pin[2], re.M)
            if use and use[1] == "SIGNAL":
                pins[pin[1]] = port_rects(pin[2], f"{path}: {name} pin {pin[1]}")
        macros[name] = (_nm(size[1], name), _nm(size[2], name), pins)
    if not macros:
        raise PinError(f"{path}: no MACRO read")
    return macros


def port_rects(body, where):
    """Metal1 rectangles of a pin's PORT blocks; any other statement in a port is refused."""
    rects, layer = [], None
    for port in re.finditer(r"^\s*PORT\s*$(.*?)^\s*END\s*$", body, re.M | re.S):
        for statement in (part.strip() for part in port[1].split(";")):
            words = statement.split()
            if not words:
                continue
            if words[0] == "LAYER" and len(words) == 2:
                layer = words[1]
            elif words[0] == "RECT" and len(words) == 5:
                if layer == "Metal1":
                    x0, y0, x1, y1 = (_nm(word, where) for word in words[1:])
                    rects.append(kdb.Box(x0, y0, x1, y1))
            else:
                raise PinError(f"{where}: cannot read {statement!r}")
    if not rects:
        raise PinError(f"{where}: no Metal1 RECT")
    return rects


# LANDINGS
def landing_boxes(R):
    """Via1 with its Metal1 enclosure, endcaps across x and across y, as (half width, half height) in nm."""
    core = R["V1.a"] / 2
    side, end = int((core + R["V1.c"]) / NM), int((core + R["V1.c1"]) / NM)
    return [(end, side), (side, end)]


def landings(width, height, rects, R):
    """Crossings of the routing grid at which a Via1 and its Metal1 enclosure lie inside the pin."""
    pin = kdb.Region(rects).merged()
    site, pitch = int(R["site_width"] / NM), int(R["track_pitch"] / NM)
    found = []
    for x in range(0, width + 1, site):
        for y in range(0, height + 1, pitch):
            for half_x, half_y in landing_boxes(R):
                if (kdb.Region(kdb.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - pin).is_empty():
                    found.append((x, y))
                    break
    return found


def count(paths, R):
    """[(macro, pin, landings)] for every signal pin of the LEF files, in file order."""
    rows = []
    for path in paths:
        for macro, (width, height, pins) in read_macros(path).items():
            for pin, rects in pins.items():
                rows.append((macro, pin, len(landings(width, height, rects, R))))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.pins",
                                     description=f"Via1 landings of every signal pin on the routing grid; "
                                                 f"each pin needs {LEAST_LANDINGS}")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows = count(args.lef, load())
    except (PinError, RuleError) as error:
        print(f"pins: ERROR {error}")
        return 2
    short = [row for row in rows if row[2] < LEAST_LANDINGS]
    for macro, pin, number in rows:
        print(f"pins: {macro} {pin}: {number} landings{'  SHORT' if number < LEAST_LANDINGS else ''}")
    print(f"pins: {len(rows)} signal pins, {len(short)} with fewer than {LEAST_LANDINGS} landings: "
          f"{'FAIL' if short else 'PASS'}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
