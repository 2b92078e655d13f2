from ..template import contacts_along, square, via_stack


def check(base, params):
    if not isinstance(params.get("sites"), int) or params["sites"] < 1:
        raise ValueError(f"{base}: sites must be a whole number")
    if not isinstance(params.get("tie_contacts"), int) or params["tie_contacts"] < 1:
        raise ValueError(f"{base}: tie_contacts must be a whole number")


def signals(params):
    return []


def devices(params, style):
    return []


def tie(layout, x, y0, contacts, net):
    """Activ tie of one contact column from y0 up; returns the contact centres."""
    R = layout.R
    height = contacts * R("Cnt.a") + (contacts - 1) * R("Cnt.b") + 2 * R("Cnt.c")
    half = R("tie_width") / 2
    box = layout.rect("Activ", x - half, y0, x + half, y0 + height)
    centres = contacts_along(layout, box.y0, box.y1)
    for y in centres:
        square(layout, "Cont", x, y, R("Cnt.a"))
    return box, centres


def nwell_tie_band(layout, template, contacts):
    """N+ tie span centred on the VNW track; pSD stays open over it in full-width strips."""
    R = layout.R
    height = contacts * R("Cnt.a") + (contacts - 1) * R("Cnt.b") + 2 * R("Cnt.c")
    y0 = layout.grid.near(template.track_y(R.count("vnw_track")) - height / 2)
    return y0, y0 + height


def ptie(layout, x, contacts, net):
    """P+ tie in the p-well or substrate, with its own pSD, strapped down to VSS or up to nothing."""
    R = layout.R
    box, centres = tie(layout, x, R("nmos_y0"), contacts, net)
    grow = R("pSD.c1")
    psd_width = max(box.width + 2 * grow, R("pSD.a"))
    psd_height = max(box.height + 2 * grow, layout.grid.up(R("pSD.k") / psd_width))
    layout.rect("pSD", x - psd_width / 2, box.cy - psd_height / 2, x + psd_width / 2, box.cy + psd_height / 2)
    top = centres[-1] + R("Cnt.a") / 2 + R("M1.c1")
    if net == "VSS":
        layout.rect("Metal1", x - R("pin_width") / 2, 0, x + R("pin_width") / 2, top, net="VSS")
    return top


def well_ties(layout, template, x, style, contacts, band):
    """NWell tie to the VNW track and p-well tie to the VPW track (isolated) or VSS rail (plain)."""
    R = layout.R
    strip = R("pin_width") / 2
    half = R("Cnt.a") / 2

    # NWELL TIE
    ntie, n_centres = tie(layout, x, band[0], contacts, "VNW")
    layout.rect("Metal1", x - strip, n_centres[0] - half - R("M1.c1"), x + strip,
                n_centres[-1] + half + R("M1.c1"), net="VNW")
    via_stack(layout, x, template.track_y(R.count("vnw_track")), "VNW")

    # P-WELL OR SUBSTRATE TIE
    if style == "isolated":
        top = ptie(layout, x, contacts, "VPW")
        vpw_y = template.track_y(R.count("vpw_track"))
        layout.rect("Metal1", x - strip, vpw_y - R("pin_pad") / 2, x + strip, top, net="VPW")
        via_stack(layout, x, vpw_y, "VPW")
    else:
        ptie(layout, x, contacts, "VSS")


def draw(layout, template, params, style):
    contacts = params["tie_contacts"]
    band = nwell_tie_band(layout, template, contacts)
    template.frame(layout, params["sites"], style, tie_bands=[band])
    well_ties(layout, template, template.track_x(params["sites"] // 2), style, contacts, band)
