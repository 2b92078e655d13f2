from decimal import Decimal, InvalidOperation

from ..template import contacts_along, square


def _size(base, params, device, key):
    try:
        text = params[device][key]
        if not isinstance(text, str):
            raise TypeError
        value = Decimal(text)
    except (KeyError, TypeError, InvalidOperation):
        raise ValueError(f"{base}: {device}.{key} must be a quoted size in um") from None
    if value <= 0:
        raise ValueError(f"{base}: {device}.{key} = {value} must be positive")
    return value


def check(base, params):
    for device in ("nmos", "pmos"):
        for key in ("w", "l"):
            _size(base, params, device, key)
    if params.get("fingers") != 1:
        raise ValueError(f"{base}: the inverter drawer takes fingers = 1 only")
    if not isinstance(params.get("sites"), int) or params["sites"] < 1:
        raise ValueError(f"{base}: sites must be a whole number")


def signals(params):
    return ["A", "Y"]


def devices(params, style):
    body = "VPW" if style == "isolated" else "VSS"
    nmos, pmos = params["nmos"], params["pmos"]
    return [
        ("MN0", "sg13_lv_nmos", "Y", "A", "VSS", body, Decimal(nmos["w"]), Decimal(nmos["l"])),
        ("MP0", "sg13_lv_pmos", "Y", "A", "VDD", "VNW", Decimal(pmos["w"]), Decimal(pmos["l"])),
    ]


def draw(layout, template, params, style):
    R = layout.R
    sites = params["sites"]
    width = template.frame(layout, sites, style)
    wn, ln = float(params["nmos"]["w"]), float(params["nmos"]["l"])
    wp, lp = float(params["pmos"]["w"]), float(params["pmos"]["l"])
    if wn > R("nmos_band") or wp > R("pmos_band"):
        raise ValueError(f"{layout.name}: a finger is wider than its band")
    if ln != lp:
        raise ValueError(f"{layout.name}: one gate strip serves both devices, so the lengths must match")

    # COLUMNS
    # The drain column sits on the last Metal2 track inside the cell, the gate contact on the first.
    end = R("Cnt.c") + R("Cnt.a") + R("Cnt.f")
    drain_x = template.track_x(sites - 1)
    gate_x1 = drain_x - R("Cnt.a") / 2 - R("Cnt.f")
    gate_x0 = gate_x1 - ln
    x0 = gate_x0 - end
    x1 = gate_x1 + end
    source_x = x0 + R("Cnt.c") + R("Cnt.a") / 2
    if x0 < R("iso_side_margin") or width - x1 < R("iso_side_margin"):
        raise ValueError(f"{layout.name}: devices do not fit {sites} sites")

    # DEVICES
    ny0, ny1 = R("nmos_y0"), R("nmos_y0") + wn
    py0, py1 = R("pmos_y1") - wp, R("pmos_y1")
    layout.rect("Activ", x0, ny0, x1, ny1)
    layout.rect("Activ", x0, py0, x1, py1)
    layout.rect("GatPoly", gate_x0, ny0 - R("Gat.c"), gate_x1, py1 + R("Gat.c"))
    n_contacts = contacts_along(layout, ny0, ny1)
    p_contacts = contacts_along(layout, py0, py1)
    for x in (source_x, drain_x):
        for y in n_contacts + p_contacts:
            square(layout, "Cont", x, y, R("Cnt.a"))

    # SUPPLY STRAPS
    half = R("Cnt.a") / 2
    layout.rect("Metal1", source_x - half, 0, source_x + half, n_contacts[-1] + half + R("M1.c1"), net="VSS")
    layout.rect("Metal1", source_x - half, p_contacts[0] - half - R("M1.c1"), source_x + half,
                template.height, net="VDD")

    # OUTPUT
    strip = R("pin_width") / 2
    y_bottom = n_contacts[0] - half - R("M1.c1")
    y_top = p_contacts[-1] + half + R("M1.c1")
    output = layout.rect("Metal1", drain_x - strip, y_bottom, drain_x + strip, y_top, net="Y")
    layout.pin("Y", "Metal1", output, direction="OUTPUT")

    # GATE CONTACT
    # In the gap between the devices, on the first Metal2 track and the track nearest the gap's middle.
    contact_x = template.track_x(1)
    gap_low = n_contacts[-1] + half + R("M1.c1") + R("M1.b")
    gap_high = p_contacts[0] - half - R("M1.c1") - R("M1.b")
    track = round((ny1 + py0) / 2 / template.pitch)
    contact_y = template.track_y(track)
    poly = R("Cnt.a") / 2 + R("Cnt.d")
    layout.rect("GatPoly", contact_x - poly, contact_y - poly, gate_x1, contact_y + poly)
    square(layout, "Cont", contact_x, contact_y, R("Cnt.a"))
    if contact_y - poly - ny1 < R("Gat.d") or py0 - contact_y - poly < R("Gat.d"):
        raise ValueError(f"{layout.name}: gate contact too close to Activ")
    pin = layout.rect("Metal1", R("M1.b") / 2, gap_low, drain_x - strip - R("M1.b"), gap_high, net="A")
    layout.pin("A", "Metal1", pin, direction="INPUT")
