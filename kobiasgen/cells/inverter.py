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
    fingers = params.get("fingers")
    if not isinstance(fingers, int) or fingers < 1 or (fingers > 1 and fingers % 2):
        raise ValueError(f"{base}: fingers must be 1 or an even whole number")
    if not isinstance(params.get("sites"), int) or params["sites"] < 1:
        raise ValueError(f"{base}: sites must be a whole number")


def signals(params):
    return ["A", "Y"]


def outputs(params):
    return ["Y"]


def devices(params, style):
    body = "VPW" if style == "isolated" else "VSS"
    nmos, pmos = params["nmos"], params["pmos"]
    found = []
    for finger in range(params["fingers"]):
        found += [
            (f"MN{finger}", "sg13_lv_nmos", "Y", "A", "VSS", body, Decimal(nmos["w"]), Decimal(nmos["l"])),
            (f"MP{finger}", "sg13_lv_pmos", "Y", "A", "VDD", "VNW", Decimal(pmos["w"]), Decimal(pmos["l"])),
        ]
    return found


def device_rows(layout, template, params, first_drain_x):
    """Both Activ rows, gates and contacts; diffusion columns alternate source and drain."""
    R = layout.R
    fingers = params["fingers"]
    wn, length = float(params["nmos"]["w"]), float(params["nmos"]["l"])
    wp = float(params["pmos"]["w"])
    if wn > R("nmos_band") or wp > R("pmos_band"):
        raise ValueError(f"{layout.name}: a finger is wider than its band")
    if params["nmos"]["l"] != params["pmos"]["l"]:
        raise ValueError(f"{layout.name}: one gate strip serves both devices, so the lengths must match")

    # COLUMNS
    pitch = length + 2 * R("Cnt.f") + R("Cnt.a")
    end = R("Cnt.c") + R("Cnt.a") + R("Cnt.f")
    x0 = first_drain_x - R("Cnt.a") / 2 - R("Cnt.f") - length - end
    columns = [x0 + R("Cnt.c") + R("Cnt.a") / 2 + index * pitch for index in range(fingers + 1)]
    gates = [column + R("Cnt.a") / 2 + R("Cnt.f") for column in columns[:-1]]
    x1 = gates[-1] + length + end
    width = layout.boundary.width
    if x0 < R("iso_side_margin") or width - x1 < R("iso_side_margin"):
        raise ValueError(f"{layout.name}: devices do not fit {params['sites']} sites")

    # ACTIV, GATES, CONTACTS
    ny0, ny1 = R("nmos_y0"), R("nmos_y0") + wn
    py0, py1 = R("pmos_y1") - wp, R("pmos_y1")
    layout.rect("Activ", x0, ny0, x1, ny1)
    layout.rect("Activ", x0, py0, x1, py1)
    # Source contacts are packed toward their rail, so the straps leave the gap between the
    # bands as tall as it can be for the input pin.
    n_contacts = contacts_along(layout, ny0, ny1)
    p_contacts = contacts_along(layout, py0, py1)
    n_sources = contacts_along(layout, ny0, ny1, pack="low")
    p_sources = contacts_along(layout, py0, py1, pack="high")
    for index, x in enumerate(columns):
        source = index % 2 == 0
        for y in (n_sources + p_sources if source else n_contacts + p_contacts):
            square(layout, "Cont", x, y, R("Cnt.a"))

    # SUPPLY STRAPS
    half = R("Cnt.a") / 2
    strap_top = n_sources[-1] + half + R("M1.c1")
    strap_bottom = p_sources[0] - half - R("M1.c1")
    for x in columns[::2]:
        layout.rect("Metal1", x - half, 0, x + half, strap_top, net="VSS")
        layout.rect("Metal1", x - half, strap_bottom, x + half, template.height, net="VDD")
    return {
        "columns": columns, "gates": gates, "length": length,
        "nmos": (ny0, ny1), "pmos": (py0, py1),
        "strap_top": strap_top, "strap_bottom": strap_bottom,
        "drain_bottom": n_contacts[0] - half - R("M1.c1"),
        "drain_top": p_contacts[-1] + half + R("M1.c1"),
    }


def draw(layout, template, params, style):
    template.frame(layout, params["sites"], style)
    if params["fingers"] == 1:
        draw_single(layout, template, params)
    else:
        draw_comb(layout, template, params)


def draw_single(layout, template, params):
    R = layout.R
    sites = params["sites"]

    # The drain column sits on the last Metal2 track inside the cell, the gate contact on the first.
    drain_x = template.track_x(sites - 1)
    rows = device_rows(layout, template, params, drain_x)
    gate_x0 = rows["gates"][0]
    gate_x1 = gate_x0 + rows["length"]
    ny1, py0 = rows["nmos"][1], rows["pmos"][0]
    layout.rect("GatPoly", gate_x0, rows["nmos"][0] - R("Gat.c"), gate_x1, rows["pmos"][1] + R("Gat.c"))

    # OUTPUT
    strip = R("pin_width") / 2
    output = layout.rect("Metal1", drain_x - strip, rows["drain_bottom"], drain_x + strip, rows["drain_top"], net="Y")
    layout.pin("Y", "Metal1", output, direction="OUTPUT")

    # GATE CONTACT
    # In the gap between the devices, on the first Metal2 track and the track nearest the gap's middle.
    contact_x = template.track_x(1)
    contact_y = template.track_y(round((ny1 + py0) / 2 / template.pitch))
    poly = R("Cnt.a") / 2 + R("Cnt.d")
    layout.rect("GatPoly", contact_x - poly, contact_y - poly, gate_x1, contact_y + poly)
    square(layout, "Cont", contact_x, contact_y, R("Cnt.a"))
    if contact_y - poly - ny1 < R("Gat.d") or py0 - contact_y - poly < R("Gat.d"):
        raise ValueError(f"{layout.name}: gate contact too close to Activ")
    # The pin is wider than M1.e_w and longer than M1.e_cr, so it keeps M1.e from the output and half
    # of M1.e from the side edge, where a mirrored neighbour's pin may face it.
    pin = layout.rect("Metal1", R("M1.e") / 2, rows["strap_top"] + R("M1.b"), drain_x - strip - R("M1.e"),
                      rows["strap_bottom"] - R("M1.b"), net="A")
    layout.pin("A", "Metal1", pin, direction="INPUT")


def draw_comb(layout, template, params):
    R = layout.R

    # The first drain column sits on the first Metal2 track past the source column and the side margin.
    margin = R("iso_side_margin") + R("Cnt.c") + R("Cnt.a") + R("Cnt.f") + float(params["nmos"]["l"]) \
        + R("Cnt.f") + R("Cnt.a") / 2
    first_drain = template.track_x(layout.grid.pitches_up(margin, template.site))
    rows = device_rows(layout, template, params, first_drain)
    drains = rows["columns"][1::2]
    length = rows["length"]

    # GATE BAR
    # Gates join in a poly bar in the p-well margin, under the drain columns, where no supply strap runs.
    bar_y = template.track_y(R.count("vpw_track"))
    poly = R("Cnt.a") / 2 + R("Cnt.d")
    layout.rect("GatPoly", rows["gates"][0], bar_y - poly, rows["gates"][-1] + length, bar_y + poly)
    for gate in rows["gates"]:
        layout.rect("GatPoly", gate, bar_y, gate + length, rows["pmos"][1] + R("Gat.c"))
    if rows["nmos"][0] - bar_y - poly < R("Gat.d"):
        raise ValueError(f"{layout.name}: gate bar too close to Activ")
    # Each pad spans the drain column to M1.b from the source straps, so that most pads cover a
    # Metal2 track although the drains lie 1.02 um apart on the 0.48 um grid.
    pitch = rows["columns"][1] - rows["columns"][0]
    pad = pitch - R("Cnt.a") / 2 - R("M1.b")
    pad_height = max(layout.grid.up(R("M1.d") / (2 * pad)), R("pin_pad")) / 2
    for x in drains:
        square(layout, "Cont", x, bar_y, R("Cnt.a"))
        box = layout.rect("Metal1", x - pad, bar_y - pad_height, x + pad, bar_y + pad_height, net="A")
        layout.pin("A", "Metal1", box, direction="INPUT")

    # OUTPUT COMB
    half = R("Cnt.a") / 2
    for x in drains:
        layout.rect("Metal1", x - half, rows["drain_bottom"], x + half, rows["drain_top"], net="Y")
    bar = R("pin_width") / 2
    y = template.track_y(round((rows["nmos"][1] + rows["pmos"][0]) / 2 / template.pitch))
    if y - bar - rows["strap_top"] < R("M1.b") or rows["strap_bottom"] - y - bar < R("M1.b"):
        raise ValueError(f"{layout.name}: output bar too close to the supply straps")
    box = layout.rect("Metal1", drains[0] - half, y - bar, drains[-1] + half, y + bar, net="Y")
    layout.pin("Y", "Metal1", box, direction="OUTPUT")
