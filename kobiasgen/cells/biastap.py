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


def draw(layout, template, params, style):
    R = layout.R
    sites = params["sites"]
    contacts = params["tie_contacts"]
    x = template.track_x(sites // 2)
    strip = R("pin_width") / 2
    half = R("Cnt.a") / 2

    # NWELL TIE
    # N+ tie centred on the VNW track; pSD stays open over it in full-width strips.
    vnw_y = template.track_y(R.count("vnw_track"))
    height = contacts * R("Cnt.a") + (contacts - 1) * R("Cnt.b") + 2 * R("Cnt.c")
    n_y0 = layout.grid.near(vnw_y - height / 2)
    template.frame(layout, sites, style, tie_bands=[(n_y0, n_y0 + height)])
    ntie, n_centres = tie(layout, x, n_y0, contacts, "VNW")
    layout.rect("Metal1", x - strip, n_centres[0] - half - R("M1.c1"), x + strip,
                n_centres[-1] + half + R("M1.c1"), net="VNW")
    via_stack(layout, x, vnw_y, "VNW")

    # P-WELL OR SUBSTRATE TIE
    ptie, p_centres = tie(layout, x, R("nmos_y0"), contacts, "VPW")
    grow = R("pSD.c1")
    psd_width = max(ptie.width + 2 * grow, R("pSD.a"))
    psd_height = max(ptie.height + 2 * grow, layout.grid.up(R("pSD.k") / psd_width))
    layout.rect("pSD", x - psd_width / 2, ptie.cy - psd_height / 2, x + psd_width / 2, ptie.cy + psd_height / 2)
    top = p_centres[-1] + half + R("M1.c1")
    if style == "isolated":
        vpw_y = template.track_y(R.count("vpw_track"))
        layout.rect("Metal1", x - strip, vpw_y - R("pin_pad") / 2, x + strip, top, net="VPW")
        via_stack(layout, x, vpw_y, "VPW")
    else:
        layout.rect("Metal1", x - strip, 0, x + strip, top, net="VSS")
