from collections import defaultdict

from .layout import METALS

WRITER = "python3 -m kobiasgen.build"
SITE = "KobiasSite"


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _size(value):
    return f"{_number(float(value))}u"


# CDL
def cdl(cell):
    """Schematic from the parameter set alone; the layout is never read."""
    directions = {port: "O" if port in cell.outputs else "I" for port in cell.signals}
    lines = [
        f"* {cell.name}: written by {WRITER} from cells/{cell.base}.toml ({cell.style} well)",
        f".SUBCKT {cell.name} {' '.join(cell.ports)}",
        "*.PININFO " + " ".join(f"{port}:{directions.get(port, 'B')}" for port in cell.ports),
    ]
    lines += device_lines(cell.devices())
    lines += [".ENDS", ""]
    return "\n".join(lines)


def device_lines(devices):
    return [f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
            f"w={_size(device.w)} l={_size(device.l)} ng=1 m=1" for device in devices]


# LEF
def site_lef(template):
    return "\n".join([
        f"# written by {WRITER}",
        "VERSION 5.8 ;",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_number(template.site)} BY {_number(template.height)} ;",
        f"END {SITE}",
        "END LIBRARY",
        "",
    ])


def _rects(shapes):
    lines = []
    for layer in METALS:
        boxes = [box for shape_layer, box in shapes if shape_layer == layer]
        if boxes:
            lines.append(f"      LAYER {layer} ;")
            for box in boxes:
                lines.append(f"        RECT {_number(box.x0)} {_number(box.y0)} {_number(box.x1)} {_number(box.y1)} ;")
    return lines


def lef(layout, ports, cell_class="CORE"):
    """Abstract from the drawn shapes: size from the boundary, pins by net, other metal as OBS."""
    by_net = defaultdict(list)
    obstructions = []
    for layer, box, net in layout.metal:
        if net in layout.pins:
            by_net[net].append((layer, box))
        else:
            obstructions.append((layer, box))
    box = layout.boundary
    lines = [
        f"# written by {WRITER}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {layout.name}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {layout.name} 0 0 ;",
        f"  SIZE {_number(box.width)} BY {_number(box.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    missing = sorted(set(layout.pins) ^ set(ports))
    if missing:
        raise ValueError(f"{layout.name}: drawn pins and schematic ports differ in {', '.join(missing)}")
    for net in ports:
        use, direction = layout.pins[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"] + _rects(by_net[net]) + ["    END", f"  END {net}"]
    if obstructions:
        lines += ["  OBS"] + [line[2:] for line in _rects(obstructions)] + ["  END"]
    lines += [f"END {layout.name}", "END LIBRARY", ""]
    return "\n".join(lines)
