from .biastap import nwell_tie_band, ptie, well_ties


def check(base, params):
    for key in ("sites", "plain_sites", "tie_contacts"):
        if not isinstance(params.get(key), int) or params[key] < 1:
            raise ValueError(f"{base}: {key} must be a whole number")


def signals(params):
    return []


def devices(params, style):
    return []


def draw(layout, template, params, style):
    R = layout.R
    contacts = params["tie_contacts"]
    band = nwell_tie_band(layout, template, contacts)
    if style == "plain":
        sites = params["plain_sites"]
        template.frame(layout, sites, style, tie_bands=[band])
        well_ties(layout, template, template.track_x(sites // 2), style, contacts, band)
        return

    # The row side (right, x = W) is an ordinary isolated cell holding the well ties. The wall
    # closes the ring, and a substrate tie to VSS sits beyond it, NBL.f clear of our nBuLay and
    # of the nBuLay that a neighbour on the outer side would overhang.
    sites = params["sites"]
    width = sites * template.site
    tie_x = width - template.site
    substrate_x0 = R("well_side_overhang") + R("NBL.f")
    wall_x0 = substrate_x0 + R("tie_width") + R("NBL.f")
    wall_x1 = tie_x - R("tie_width") / 2 - R("nmosi.c")
    if wall_x1 - wall_x0 < R("nmosi.d"):
        raise ValueError(f"{layout.name}: no room for a wall of nmosi.d in {sites} sites")
    if tie_x + R("tie_width") / 2 > width - R("iso_side_margin"):
        raise ValueError(f"{layout.name}: well ties closer than iso_side_margin to the row side")

    # WALL
    template.frame(layout, sites, style, tie_bands=[band], wells_from=wall_x0, label_x=tie_x)
    layout.rect("NWell", wall_x0, 0, wall_x1, template.height + R("well_top_overhang"))

    # TIES
    well_ties(layout, template, tie_x, style, contacts, band)
    ptie(layout, substrate_x0 + R("tie_width") / 2, contacts, "VSS")
