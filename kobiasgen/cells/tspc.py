from decimal import Decimal

from ..rules import load
from ..template import contacts_along, square
from .inverter import _size

STAGES = ("stage1", "stage2", "stage3")
# poly columns, named after the net on the gate
COLUMNS = ("D", "CLK1", "X", "CLK2", "Y", "CLK3")


def check(base, params):
    for stage in STAGES:
        for device in ("p", "n"):
            _size(base, params, stage, device)
    if _size(base, params, "stage1", "p_clocked") > _size(base, params, "stage1", "p"):
        raise ValueError(f"{base}: stage1.p_clocked must not be wider than stage1.p")
    check_lengths(base, params, load())
    if not isinstance(params.get("sites"), int) or params["sites"] < 1:
        raise ValueError(f"{base}: sites must be a whole number")
    ff = params.get("ff")
    if not isinstance(ff, dict) or set(ff) != {"clocked_on", "next_state", "output", "function"}:
        raise ValueError(f"{base}: [ff] needs clocked_on, next_state, output and function")


def check_lengths(base, params, R):
    given = params.get("l")
    if not isinstance(given, dict):
        raise ValueError(f"{base}: l must be a table of channel lengths by column, {', '.join(COLUMNS)}")
    missing = [column for column in COLUMNS if column not in given]
    extra = sorted(set(given) - set(COLUMNS))
    if missing:
        raise ValueError(f"{base}: l has no length for column {', '.join(missing)}")
    if extra:
        raise ValueError(f"{base}: l.{', l.'.join(extra)} is no column of the drawer ({', '.join(COLUMNS)})")
    for column in COLUMNS:
        value = _size(base, params, "l", column)
        if value < R["Gat.a"]:
            raise ValueError(f"{base}: l.{column} = {value} um is below Gat.a, the least gate length of {R['Gat.a']} um")
        if value % R["grid"]:
            raise ValueError(f"{base}: l.{column} = {value} um is off the {R['grid']} um grid")


def lengths(params):
    """Channel length of each poly column, the one source for the CDL and the drawing."""
    return {column: Decimal(params["l"][column]) for column in COLUMNS}


def signals(params):
    ff = params["ff"]
    return [ff["next_state"], ff["clocked_on"], ff["output"]]


def outputs(params):
    return [params["ff"]["output"]]


def devices(params, style):
    """Yuan and Svensson's positive-edge flip-flop: stage 1 a clocked p-latch of D onto X, stage 2
    precharges Y while the clock is low and evaluates X while it is high, stage 3 drives QN."""
    body = "VPW" if style == "isolated" else "VSS"
    ff = params["ff"]
    d, clk, qn = ff["next_state"], ff["clocked_on"], ff["output"]
    length = lengths(params)
    w = {(stage, kind): Decimal(params[stage][kind]) for stage in STAGES for kind in ("p", "n")}
    clocked = Decimal(params["stage1"]["p_clocked"])
    return [
        ("MP1D", "sg13_lv_pmos", "P1", d, "VDD", "VNW", w["stage1", "p"], length["D"]),
        ("MP1C", "sg13_lv_pmos", "X", clk, "P1", "VNW", clocked, length["CLK1"]),
        ("MN1D", "sg13_lv_nmos", "X", d, "VSS", body, w["stage1", "n"], length["D"]),
        ("MP2C", "sg13_lv_pmos", "Y", clk, "VDD", "VNW", w["stage2", "p"], length["CLK2"]),
        ("MN2X", "sg13_lv_nmos", "Y", "X", "N2", body, w["stage2", "n"], length["X"]),
        ("MN2C", "sg13_lv_nmos", "N2", clk, "VSS", body, w["stage2", "n"], length["CLK2"]),
        ("MP3Y", "sg13_lv_pmos", qn, "Y", "VDD", "VNW", w["stage3", "p"], length["Y"]),
        ("MN3C", "sg13_lv_nmos", qn, clk, "N3", body, w["stage3", "n"], length["CLK3"]),
        ("MN3Y", "sg13_lv_nmos", "N3", "Y", "VSS", body, w["stage3", "n"], length["Y"]),
    ]


def _over(value, limit, R):
    """value past limit by more than rounding"""
    return value > limit + R("grid") / 10


def _columns(R, length, stage2_wider, spread, stage1_step):
    """Contact centres, gate left edges and Activ pieces, from the left Activ edge at x = 0.

        NMOS  VSS [D] X  |  Y [X] N2 [CLK2] VSS [Y] N3 [CLK3] QN
        PMOS  VDD [D] P1 [CLK1] X  |  Y [CLK2] VDD [Y] QN

    Gates in brackets, each column at its own length; N2, N3 and P1 are shared diffusion
    without contacts. The D, CLK2 and Y gates of both rows line up; MP1C, MN2X and MN3C have a
    gate in one row only.
    stage2_wider: per row, whether stage 2 is wider there than stage 3.
    spread: room added to the Act.b break between stage 1 and the rest.
    stage1_step: MP1C is narrower than MP1D, so P1 holds an Activ step.
    """
    half = R("Cnt.a") / 2
    end = R("Cnt.c") + R("Cnt.a") + R("Cnt.f")
    contact = R("Cnt.f") + half
    x = {"vss1": R("Cnt.c") + half, "gate_d": end}
    x["n_x"] = x["gate_d"] + length["D"] + contact
    x["n1"] = (0, x["n_x"] + half + R("Cnt.c"))
    start = x["n1"][1] + R("Act.b") + spread
    x["n_y"] = start + R("Cnt.c") + half
    x["gate_x"] = start + end
    x["gate_clk2"] = x["gate_x"] + length["X"] + R("Gat.b")
    x["vss2"] = x["gate_clk2"] + length["CLK2"] + contact

    # Where stage 2 is the wider part of a row, its Activ runs Cnt.c past the shared supply
    # contacts and the stage-3 gate keeps Gat.d from that step.
    x["gate_y"] = x["vss2"] + contact
    if any(stage2_wider.values()):
        x["gate_y"] = max(x["gate_y"], x["vss2"] + half + R("Cnt.c") + R("Gat.d"))
    x["gate_clk3"] = x["gate_y"] + length["Y"] + R("Gat.b")
    x["n_qn"] = x["gate_clk3"] + length["CLK3"] + contact
    x["n2"] = (start, x["n_qn"] + half + R("Cnt.c"))

    # the wide part of a stepped P1 runs Act.c past the D gate, and the step keeps Gat.d from CLK1
    gap = max(R("Gat.b"), R("Act.c") + R("Gat.d")) if stage1_step else R("Gat.b")
    x["gate_clk1"] = x["gate_d"] + length["D"] + gap
    x["p_x"] = x["gate_clk1"] + length["CLK1"] + contact
    x["p1"] = (0, x["p_x"] + half + R("Cnt.c"))
    x["p_y"] = x["gate_clk2"] - contact
    x["p_qn"] = x["gate_y"] + length["Y"] + contact
    x["p2"] = (x["p_y"] - half - R("Cnt.c"), x["p_qn"] + half + R("Cnt.c"))
    return x


def _shifted(x, origin):
    return {key: tuple(v + origin for v in value) if isinstance(value, tuple) else value + origin
            for key, value in x.items()}


def _stepped(layout, x0, x1, split, left, right):
    """Activ of stages 2 and 3 in one piece: the shorter span runs the full length, the taller
    one only over its own stage up to split. Spans share their rail-side edge."""
    short, tall = sorted((left, right), key=lambda span: span[1] - span[0])
    layout.rect("Activ", x0, short[0], x1, short[1])
    if tall != short:
        if tall is left:
            layout.rect("Activ", x0, tall[0], split, tall[1])
        else:
            layout.rect("Activ", split, tall[0], x1, tall[1])


def _contact_column(layout, x, span, pack=None):
    """Cont squares of one diffusion column and the Metal1 over them; returns (bottom, top) of the Metal1."""
    R = layout.R
    centres = contacts_along(layout, span[0], span[1], pack)
    for y in centres:
        square(layout, "Cont", x, y, R("Cnt.a"))
    reach = R("Cnt.a") / 2 + R("M1.c1")
    return centres[0] - reach, centres[-1] + reach


def _gate_contact(layout, x, y):
    R = layout.R
    square(layout, "Cont", x, y, R("Cnt.a"))
    return square(layout, "GatPoly", x, y, R("Cnt.a") + 2 * R("Cnt.d"))


def draw(layout, template, params, style):
    R = layout.R
    width = template.frame(layout, params["sites"], style)
    ff = params["ff"]
    d, clk, qn = ff["next_state"], ff["clocked_on"], ff["output"]
    length = {column: float(value) for column, value in lengths(params).items()}
    wn = {stage: float(params[stage]["n"]) for stage in STAGES}
    wp = {stage: float(params[stage]["p"]) for stage in STAGES}
    if _over(max(wn.values()), R("nmos_band"), R) or _over(max(wp.values()), R("pmos_band"), R):
        raise ValueError(f"{layout.name}: a device is wider than its band")
    first, second, third = STAGES
    half = R("Cnt.a") / 2
    pad = R("Cnt.a") / 2 + R("Cnt.d")
    strip = R("pin_width") / 2
    landing = R("pin_pad") / 2

    # COLUMNS
    # Stage 1 keeps iso_side_margin from the left edge. The rest moves right as far as the side
    # margin and the clock pin allow, the pin taking the last two site lines right of the second
    # VSS strap: the break then widens where the X and Y drains run side by side, and both are
    # dynamic nodes.
    pitch, site = template.pitch, template.site
    wider = {"n": wn[second] > wn[third], "p": wp[second] > wp[third]}
    origin = R("iso_side_margin")
    step = Decimal(params[first]["p_clocked"]) < Decimal(params[first]["p"])
    x = _shifted(_columns(R, length, wider, 0, step), origin)
    clk_line = layout.grid.fits(width - R("M1.b") / 2 - landing, site) - 1
    spread = min(width - R("iso_side_margin") - x["n2"][1],
                 template.track_x(clk_line) - landing - R("M1.b") - half - x["vss2"])
    x = _shifted(_columns(R, length, wider, layout.grid.down(max(spread, 0)), step), origin)
    if _over(x["n2"][1], width - R("iso_side_margin"), R):
        raise ValueError(f"{layout.name}: devices do not fit {params['sites']} sites")
    if _over(x["p1"][1] + R("Act.b"), x["p2"][0], R):
        raise ValueError(f"{layout.name}: PMOS pieces closer than Act.b")

    # ACTIV
    y0, y1 = R("nmos_y0"), R("pmos_y1")
    n_span = {stage: (y0, y0 + wn[stage]) for stage in STAGES}
    p_span = {stage: (y1 - wp[stage], y1) for stage in STAGES}
    clocked_span = (y1 - float(params[first]["p_clocked"]), y1)
    layout.rect("Activ", x["n1"][0], y0, x["n1"][1], n_span[first][1])
    _stepped(layout, *x["p1"], x["gate_d"] + length["D"] + R("Act.c"), p_span[first], clocked_span)
    narrow_split = x["gate_clk2"] + length["CLK2"] + R("Gat.d")
    n_split = x["vss2"] + half + R("Cnt.c") if wider["n"] else narrow_split
    p_split = x["vss2"] + half + R("Cnt.c") if wider["p"] else narrow_split
    _stepped(layout, *x["n2"], n_split, n_span[second], n_span[third])
    _stepped(layout, *x["p2"], p_split, p_span[second], p_span[third])

    # DIFFUSION CONTACTS
    # Supply contacts are packed toward their rail; a shared supply column takes its contacts
    # along stage 2, whose clocked device carries the evaluation current.
    vss1 = _contact_column(layout, x["vss1"], n_span[first], "low")
    vss2 = _contact_column(layout, x["vss2"], n_span[second], "low")
    vdd1 = _contact_column(layout, x["vss1"], p_span[first], "high")
    vdd2 = _contact_column(layout, x["vss2"], p_span[second], "high")
    n_x = _contact_column(layout, x["n_x"], n_span[first])
    n_y = _contact_column(layout, x["n_y"], n_span[second])
    n_qn = _contact_column(layout, x["n_qn"], n_span[third])
    p_x = _contact_column(layout, x["p_x"], clocked_span)
    p_y = _contact_column(layout, x["p_y"], p_span[second])
    p_qn = _contact_column(layout, x["p_qn"], p_span[third])

    # SUPPLY STRAPS
    for column, (bottom, top) in ((x["vss1"], vss1), (x["vss2"], vss2)):
        layout.rect("Metal1", column - half, 0, column + half, top, net="VSS")
    for column, (bottom, top) in ((x["vss1"], vdd1), (x["vss2"], vdd2)):
        layout.rect("Metal1", column - half, bottom, column + half, template.height, net="VDD")

    # GATE STRAP LEVELS
    # X and Y reach their gates in the gap at two heights. X's strap keeps just clear of the
    # NMOS and of Y's NMOS drain, so the clock bar under the wide stage-1 PMOS passes above its
    # pad. Y's strap also clears MN3C's end cap and the VSS strap it crosses.
    clear_n = max(top for _, top in n_span.values()) + R("Gat.d") + pad
    x_strap = layout.grid.up(max(clear_n, n_y[1] + R("M1.b") + half))
    y_strap = layout.grid.up(max(clear_n, n_span[third][1] + R("Gat.c") + R("Gat.b") + pad,
                                 vss2[1] + R("M1.b") + half))
    lowest_p = min(bottom for bottom, _ in p_span.values())
    if _over(max(x_strap, y_strap) + pad, lowest_p - R("Gat.d"), R):
        raise ValueError(f"{layout.name}: no room for the gate straps between the rows")

    # NODE X
    # MN2X's gate turns back under Y's drain column to a contact between the stage-1 drains.
    x_contact = max(x["gate_clk1"] + pad, x["n_x"] + R("M1.c1"))
    if _over(x_contact, x["p_x"] - R("M1.c1"), R):
        raise ValueError(f"{layout.name}: no room for X's gate contact")
    x_pad = _gate_contact(layout, x_contact, x_strap)
    x_bar = layout.rect("GatPoly", x_pad.x0, x_pad.y0, x["gate_x"] + length["X"], x_pad.y0 + R("Gat.a"))
    layout.rect("GatPoly", x["gate_x"], y0 - R("Gat.c"), x["gate_x"] + length["X"], x_bar.y1)
    layout.rect("Metal1", x["n_x"] - half, n_x[0], x["n_x"] + half, x_strap + half, net="X")
    layout.rect("Metal1", x["n_x"] - half, x_strap - half, x["p_x"] + half, x_strap + half, net="X")
    layout.rect("Metal1", x["p_x"] - half, x_strap - half, x["p_x"] + half, p_x[1], net="X")

    # NODE Y
    # The NMOS drain jogs right along the top of its contacts, so X's strap can pass above it.
    layout.rect("Metal1", x["n_y"] - half, n_y[0], x["n_y"] + half, n_y[1], net="Y")
    layout.rect("Metal1", x["n_y"] - half, n_y[1] - R("M1.a"), x["p_y"] + half, n_y[1], net="Y")
    layout.rect("Metal1", x["p_y"] - half, n_y[1] - R("M1.a"), x["p_y"] + half, p_y[1], net="Y")
    y_contact = x["gate_y"] + length["Y"] / 2
    _gate_contact(layout, y_contact, y_strap)
    layout.rect("Metal1", x["p_y"] - half, y_strap - half, y_contact + half + R("M1.c1"), y_strap + half, net="Y")
    layout.rect("GatPoly", x["gate_y"], y0 - R("Gat.c"), x["gate_y"] + length["Y"], y1 + R("Gat.c"))

    # OUTPUT
    # A bar on the first free track above Y's strap joins both drains; its landings are the
    # site lines either side of the drains' midpoint.
    bar_y = template.track_y(layout.grid.pitches_up(y_strap + half + R("M1.b") + strip, pitch))
    left, right = sorted((x["p_qn"], x["n_qn"]))
    line = layout.grid.fits((left + right) / 2, site)
    bar = layout.rect("Metal1", min(template.track_x(line) - landing, left - half), bar_y - strip,
                      max(template.track_x(line + 1) + landing, right + half), bar_y + strip, net=qn)
    if _over(bar.x1, width - R("M1.b") / 2, R) or _over(x["vss2"] + half + R("M1.b"), bar.x0, R):
        raise ValueError(f"{layout.name}: no room for the {qn} bar")
    layout.rect("Metal1", x["n_qn"] - half, n_qn[0], x["n_qn"] + half, bar.y1, net=qn)
    layout.rect("Metal1", x["p_qn"] - half, bar.y0, x["p_qn"] + half, p_qn[1], net=qn)
    layout.pin(qn, "Metal1", bar, direction="OUTPUT")

    # DATA INPUT
    # A strip on the last site line left of X's NMOS drain, over two tracks in the gap.
    line = layout.grid.fits(x["n_x"] - half - R("M1.b") - strip, site)
    d_x = template.track_x(line)
    low = layout.grid.pitches_up(vss1[1] + R("M1.b") + landing, pitch)
    d_low, d_high = template.track_y(low), template.track_y(low + 1)
    if _over(R("Gat.b") / 2, d_x - pad, R) or _over(d_high + landing + R("M1.b"), vdd1[0], R):
        raise ValueError(f"{layout.name}: no room for the {d} pin")
    d_pad = _gate_contact(layout, d_x, (d_low + d_high) / 2)
    if _over(n_span[first][1] + R("Gat.d"), d_pad.y0, R) or _over(d_pad.y1, p_span[first][0] - R("Gat.d"), R):
        raise ValueError(f"{layout.name}: {d} contact too close to Activ")
    layout.rect("GatPoly", d_pad.x0, d_pad.y0, x["gate_d"] + length["D"], d_pad.y1)
    layout.rect("GatPoly", x["gate_d"], y0 - R("Gat.c"), x["gate_d"] + length["D"], y1 + R("Gat.c"))
    box = layout.rect("Metal1", d_x - strip, d_low - landing, d_x + strip, d_high + landing, net=d)
    layout.pin(d, "Metal1", box, direction="INPUT")

    # CLOCK
    # MP1C joins the shared CLK gate by a bar under the PMOS row, MN3C by a bar under the NMOS
    # row, clear of the other gates' end caps; the pin sits on that lower bar.
    top = lowest_p - R("Gat.d")
    if _over(x_pad.y1 + R("Gat.b"), top - R("Gat.a"), R):
        raise ValueError(f"{layout.name}: no room for the {clk} bar under the PMOS row")
    layout.rect("GatPoly", x["gate_clk1"], top - R("Gat.a"), x["gate_clk2"] + length["CLK2"], top)
    layout.rect("GatPoly", x["gate_clk1"], top - R("Gat.a"), x["gate_clk1"] + length["CLK1"], y1 + R("Gat.c"))
    low_top = y0 - R("Gat.c") - R("Gat.b")
    clk_x, clk_y = x["gate_clk3"] + length["CLK3"] / 2, low_top - pad
    clk_pad = _gate_contact(layout, clk_x, clk_y)
    layout.rect("GatPoly", x["gate_clk2"], low_top - R("Gat.a"), clk_pad.x1, low_top)
    layout.rect("GatPoly", x["gate_clk2"], low_top - R("Gat.a"), x["gate_clk2"] + length["CLK2"], y1 + R("Gat.c"))
    layout.rect("GatPoly", x["gate_clk3"], clk_pad.y0, x["gate_clk3"] + length["CLK3"],
                n_span[third][1] + R("Gat.c"))
    track = template.track_y(R.count("vpw_track"))
    box = layout.rect("Metal1", template.track_x(clk_line) - landing, min(track - strip, clk_y - half),
                      template.track_x(clk_line + 1) + landing, max(track + strip, clk_y + half), net=clk)
    if _over(box.x0 + R("M1.c1"), clk_x - half, R) or _over(clk_x + half + R("M1.c1"), box.x1, R):
        raise ValueError(f"{layout.name}: {clk} contact outside its pin")
    if _over(x["vss2"] + half + R("M1.b"), box.x0, R) or _over(R("rail_width") / 2 + R("M1.b"), box.y0, R) \
            or _over(box.y1 + R("M1.b"), min(n_x[0], n_y[0], n_qn[0]), R):
        raise ValueError(f"{layout.name}: no room for the {clk} pin")
    layout.pin(clk, "Metal1", box, direction="INPUT")
