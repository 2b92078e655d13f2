import gdstk

from .config import supplies_of
from .layout import CellLayout, Rect
from .rules import RuleError

STYLES = ("isolated", "plain")


class Template:
    def __init__(self, R):
        self.R = R
        self.height = R("row_height")
        self.site = R("site_width")
        self.pitch = R("track_pitch")
        check_bias_track(R)

    def track_y(self, index):
        return index * self.pitch

    def track_x(self, index):
        return index * self.site

    def ports(self, style):
        return supplies_of(style)

    def frame(self, layout: CellLayout, sites, style, tie_bands=(), wells_from=None, label_x=None):
        """Boundary, rails, wells, pSD and bias tracks of one cell.

        tie_bands: (y0, y1) spans of N+ ties in the PMOS band, which pSD must leave open.
        wells_from: left end of NWell and nBuLay, where an end-cap's wall starts.
        label_x: where the well labels go, which must be inside the wells.
        """
        if style not in STYLES:
            raise ValueError(f"style {style!r} is not one of {', '.join(STYLES)}")
        R = self.R
        width = sites * self.site
        layout.set_boundary(width, self.height)

        # RAILS
        half = R("rail_width") / 2
        vss = layout.rect("Metal1", 0, -half, width, half, net="VSS")
        vdd = layout.rect("Metal1", 0, self.height - half, width, self.height + half, net="VDD")
        layout.pin("VSS", "Metal1", vss, use="GROUND")
        layout.pin("VDD", "Metal1", vdd, use="POWER")

        # WELLS
        side = R("well_side_overhang")
        left = -side if wells_from is None else wells_from
        top = self.height + R("well_top_overhang")
        layout.rect("NWell", left, R("nwell_y"), width + side, top)
        if style == "isolated":
            layout.rect("nBuLay", left, 0, width + side, top)
            layout.rect("NWell", left, 0, width + side, R("ring_strip"))

        # PSD OVER THE PMOS BAND
        edges = [R("nwell_y")]
        for y0, y1 in sorted(tie_bands):
            edges += [y0 - R("pSD.d1"), y1 + R("pSD.d1")]
        edges.append(self.height)
        for y0, y1 in zip(edges[::2], edges[1::2]):
            if y1 - y0 < R("pSD.a"):
                raise ValueError(f"{layout.name}: pSD strip {y0:.3f}..{y1:.3f} narrower than pSD.a")
            layout.rect("pSD", 0, y0, width, y1)

        # BIAS TRACKS
        track = R("bias_track_width") / 2
        bias = [("VNW", "vnw_track", "POWER")]
        if style == "isolated":
            bias.append(("VPW", "vpw_track", "GROUND"))
        for net, entry, use in bias:
            y = self.track_y(R.count(entry))
            box = layout.rect("Metal3", 0, y - track, width, y + track, net=net)
            layout.pin(net, "Metal3", box, use=use)

        # WELL LABELS
        # Magic names the isolated p-well, or the substrate, by a Substrate text inside it,
        # and the NWell by a text on the NWell pin purpose.
        label_x = width / 2 if label_x is None else label_x
        body = "VPW" if style == "isolated" else "VSS"
        layout.text("Substrate_text", body, label_x, (R("ring_strip") + R("nmos_y0")) / 2)
        label_y = R("nwell_y") + R("NW.c") / 2
        well = square(layout, "NWell_pin", label_x, label_y, R("well_pin_size"))
        layout.text("NWell_pin", "VNW", well.cx, well.cy)
        return width

    def side_problems(self, layout: CellLayout):
        """Metal1 that a neighbour in any flip could meet across a side edge closer than the deck allows.

        Between the rails, Metal1 keeps half of M1.b from each side edge, and half of M1.e where it
        runs more than M1.e_cr along the edge. Two runs longer than M1.e_cr face each other only when
        both keep half of M1.e, so any pair meets M1.e whatever the widths.
        """
        R = self.R
        if layout.boundary is None:
            raise ValueError(f"{layout.name}: no boundary")
        slack = layout.grid.step / 10
        width = layout.boundary.width
        low, high = R("rail_width") / 2, self.height - R("rail_width") / 2
        near, far, run = R("M1.b") / 2, R("M1.e") / 2, R("M1.e_cr")
        metal = [gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1))
                 for name, box, _ in layout.metal if name == "Metal1"]
        problems = []
        for side, x0, x1 in (("left", -far, far), ("right", width - far, width + far)):
            strip = gdstk.rectangle((x0, low), (x1, high))
            for piece in gdstk.boolean(metal, strip, "and"):
                (px0, py0), (px1, py1) = piece.bounding_box()
                gap = px0 if side == "left" else width - px1
                where = f"Metal1 at y {py0:.3f}..{py1:.3f}"
                if gap < near - slack:
                    problems.append(f"{where} lies {gap:.3f} um from the {side} edge, under half of M1.b "
                                    f"({near:.3f} um)")
                elif py1 - py0 > run + slack:
                    problems.append(f"{where} runs {py1 - py0:.3f} um, more than M1.e_cr, {gap:.3f} um "
                                    f"from the {side} edge, under half of M1.e ({far:.3f} um)")
        return problems


def check_bias_track(R):
    """A bias track takes one Metal3 track: it holds its Via2 and leaves the next track free."""
    width, pitch = R["bias_track_width"], R["track_pitch"]
    if width < R["Mn.a"] or width < R["Vn.a"] + 2 * R["Mn.c"]:
        raise RuleError(f"bias_track_width {width} um is below Mn.a or cannot hold a Via2 inside Mn.c")
    if pitch - width / 2 - R["Mn.a"] / 2 < R["Mn.b"]:
        raise RuleError(f"bias_track_width {width} um leaves less than Mn.b {R['Mn.b']} um "
                        f"to an Mn.a wire on the next {pitch} um track")


def contacts_along(layout, start, stop, pack=None):
    """Centres of the Cont squares that fit in [start, stop] with the Activ enclosure:
    centred, or packed against the low or high end."""
    R = layout.R
    size, space, enclosure = R("Cnt.a"), R("Cnt.b"), R("Cnt.c")
    span = stop - start - 2 * enclosure
    count = layout.grid.fits(span + space, size + space)
    if count < 1:
        raise ValueError(f"no contact fits in {start:.3f}..{stop:.3f}")
    used = count * size + (count - 1) * space
    offset = {None: (span - used) / 2, "low": 0, "high": span - used}[pack]
    first = start + enclosure + offset + size / 2
    return [first + index * (size + space) for index in range(count)]


def square(layout, layer, cx, cy, size):
    return layout.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via_stack(layout, x, y, net, top="Metal3"):
    """Via1 (and Via2 when top is Metal3) centred at (x, y) with a Metal2 pad."""
    R = layout.R
    square(layout, "Via1", x, y, R("V1.a"))
    pad = R("via_pad") / 2
    length = layout.grid.up(R("m2_pad_length")) / 2
    layout.rect("Metal2", x - pad, y - length, x + pad, y + length, net=net)
    if top == "Metal3":
        square(layout, "Via2", x, y, R("Vn.a"))
    return Rect(x - pad, y - length, x + pad, y + length)
