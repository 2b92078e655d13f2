from decimal import Decimal

from ..calibration import chain, check_sizes, delta_of, read_table
from ..rules import load
from ..template import square
from .inverter import _size
from .tspc import _contact_column, _over, _stepped

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
GROUPS = {"element": ("p", "n"), "guard": ("p", "n", "l"), "output": ("p", "n", "l")}


def check(base, params, table=None):
    R = load()
    delta_of(base, params)
    least = R["Cnt.a"] + 2 * R["Cnt.c"]
    for group, keys in GROUPS.items():
        given = params.get(group)
        if not isinstance(given, dict) or set(given) != set(keys):
            raise ValueError(f"{base}: {group} must be a table of quoted sizes in um, {', '.join(keys)}")
        for key in keys:
            value = _size(base, params, group, key)
            if value % R["grid"]:
                raise ValueError(f"{base}: {group}.{key} = {value} um is off the {R['grid']} um grid")
        for key, band in (("n", "nmos_band"), ("p", "pmos_band")):
            value = Decimal(given[key])
            if value > R[band]:
                raise ValueError(f"{base}: {group}.{key} = {value} um is wider than the {band} of {R[band]} um")
            if value < least:
                raise ValueError(f"{base}: {group}.{key} = {value} um cannot hold a contact, which needs {least} um")
        if "l" in given and Decimal(given["l"]) < R["Gat.a"]:
            raise ValueError(f"{base}: {group}.l = {given['l']} um is below Gat.a, the least gate length of {R['Gat.a']} um")
    if params.get("function") != "X = A":
        raise ValueError(f"{base}: function must be \"X = A\"")
    check_sizes(base, params, table or read_table())


def delay_chain(params, table=None):
    """Stage count and channel length of the delay element, from the filter's own calibration."""
    return chain(params["delta_ps"], "removal_ps", table)


def signals(params):
    return ["A", "X"]


def outputs(params):
    return ["X"]


def devices(params, style, stages_and_length=None):
    """Delay element A -> S1 -> ... -> AD, guard gate onto G, output inverter G -> X.

    The guard gate is an inverting C-element: G falls only while A and AD are both high and rises
    only while both are low, and floats while they disagree.
    """
    body = "VPW" if style == "isolated" else "VSS"
    stages, length = stages_and_length or delay_chain(params)
    element = {key: Decimal(value) for key, value in params["element"].items()}
    guard = {key: Decimal(value) for key, value in params["guard"].items()}
    output = {key: Decimal(value) for key, value in params["output"].items()}
    nodes = ["A"] + [f"S{stage}" for stage in range(1, stages)] + ["AD"]
    found = []
    for stage in range(1, stages + 1):
        gate, drain = nodes[stage - 1], nodes[stage]
        found += [(f"MN{stage}", NMOS, drain, gate, "VSS", body, element["n"], length),
                  (f"MP{stage}", PMOS, drain, gate, "VDD", "VNW", element["p"], length)]
    found += [
        ("MPGA", PMOS, "PG", "A", "VDD", "VNW", guard["p"], guard["l"]),
        ("MPGD", PMOS, "G", "AD", "PG", "VNW", guard["p"], guard["l"]),
        ("MNGD", NMOS, "G", "AD", "NG", body, guard["n"], guard["l"]),
        ("MNGA", NMOS, "NG", "A", "VSS", body, guard["n"], guard["l"]),
        ("MNX", NMOS, "X", "G", "VSS", body, output["n"], output["l"]),
        ("MPX", PMOS, "X", "G", "VDD", "VNW", output["p"], output["l"]),
    ]
    return found


def check_chain(name, stages, length, R):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2 or stages % 2:
        raise ValueError(f"{name}: the delay element needs an even number of stages, 2 or more, got {stages!r}")
    if not isinstance(length, Decimal):
        raise ValueError(f"{name}: the delay stage length must be a Decimal in um, got {length!r}")
    if length < R["Gat.a"]:
        raise ValueError(f"{name}: delay stage length {length} um is below Gat.a, the least gate length of {R['Gat.a']} um")
    if length % R["grid"]:
        raise ValueError(f"{name}: delay stage length {length} um is off the {R['grid']} um grid")


def _sizes(params, length):
    """(p, n, l) in um of the delay stages, the guard gate and the output inverter."""
    found = {"element": (float(params["element"]["p"]), float(params["element"]["n"]), float(length))}
    for group in ("guard", "output"):
        found[group] = tuple(float(params[group][key]) for key in ("p", "n", "l"))
    return found


def _columns(R, stages, size):
    """Contact centres and gate left edges from the left Activ edge at x = 0.

        pair k    S2k-1 [S2k-2] VDD/VSS [S2k-1] S2k      Act.b apart, S0 = A, the last S = AD
        guard     G [AD] PG/NG [A] VDD/VSS [G] X

    Gates in brackets, named by their net. Each pair's two inverters share a supply column,
    and the guard gate shares one with the output inverter. PG and NG have no contacts.
    A pair's first node reaches its second gate through a contact on that gate at M1.b from
    the next drain column (link). The second node reaches the next pair, and AD the guard
    gate, through a contact just past its own drain column and a poly bar under the next one
    (hop).
    """
    half = R("Cnt.a") / 2
    end = R("Cnt.c") + half
    beside = R("Cnt.f") + half
    pad = half + R("Cnt.d")
    length = size["element"][2]
    pairs = []
    column = end
    for _ in range(stages // 2):
        pair = {"left": column, "first": column + beside}
        pair["supply"] = pair["first"] + length + beside
        pair["second"] = pair["supply"] + beside
        pair["right"] = pair["second"] + length + beside
        pair["link"] = pair["right"] - 2 * half - R("M1.b")
        push = max(0, pair["first"] + length + R("Gat.b") - (pair["link"] - pad))
        for key in ("second", "right", "link"):
            pair[key] += push
        pair["hop"] = max(pair["right"], pair["second"] + length + R("Gat.b") + pad)
        pairs.append(pair)
        column = max(pair["right"] + 2 * end + R("Act.b"), pair["hop"] + 2 * half + R("M1.b"))

    # Where one side of the shared supply column is wider in a row, its Activ runs Cnt.c past
    # the contacts and the gate on the other side keeps Gat.d from that step.
    guard, output = size["guard"], size["output"]
    step = half + R("Cnt.c") + R("Gat.d")
    output_wider = output[0] > guard[0] or output[1] > guard[1]
    guard_wider = guard[0] > output[0] or guard[1] > output[1]
    x = {"pairs": pairs, "g": column, "ad": column + beside}
    x["a"] = x["ad"] + guard[2] + R("Gat.b")
    x["supply"] = x["a"] + guard[2] + (max(beside, step) if output_wider else beside)
    x["gate"] = x["supply"] + (max(beside, step) if guard_wider else beside)
    x["x"] = x["gate"] + output[2] + beside
    x["link"] = x["x"] - 2 * half - R("M1.b")
    push = max(0, x["a"] + guard[2] + R("Gat.b") - (x["link"] - pad))
    for key in ("gate", "x", "link"):
        x[key] += push
    x["end"] = x["x"] + end
    return x


def _shifted(x, origin):
    moved = {key: value + origin for key, value in x.items() if key != "pairs"}
    moved["pairs"] = [{key: value + origin for key, value in pair.items()} for pair in x["pairs"]]
    return moved


def _level(layout, lows, highs, what):
    """Lowest grid level over every low bound, or an error when it passes a high bound."""
    level = layout.grid.up(max(lows))
    if _over(level, min(highs), layout.R):
        raise ValueError(f"{layout.name}: no room between the rows for {what}")
    return level


def _reach_gate(layout, x, y, metal_from, net):
    """Gate contact at (x, y) reached by a Metal1 stub from the column at metal_from. The Metal1
    encloses the contact across y, so the stub can end flush with it and keep M1.b to the
    next column."""
    R = layout.R
    half = R("Cnt.a") / 2
    reach = half + R("M1.c1")
    square(layout, "Cont", x, y, R("Cnt.a"))
    layout.rect("Metal1", min(metal_from, x) - half, y - half, max(metal_from, x) + half, y + half, net=net)
    layout.rect("Metal1", x - half, y - reach, x + half, y + reach, net=net)


def draw(layout, template, params, style, stages_and_length=None):
    R = layout.R
    stages, length = stages_and_length or delay_chain(params)
    check_chain(layout.name, stages, length, R)
    size = _sizes(params, length)
    for group, (p, n, _) in size.items():
        if _over(n, R("nmos_band"), R) or _over(p, R("pmos_band"), R):
            raise ValueError(f"{layout.name}: {group} is wider than its band")
    nodes = ["A"] + [f"S{stage}" for stage in range(1, stages)] + ["AD"]
    half = R("Cnt.a") / 2
    end = R("Cnt.c") + half
    pad = half + R("Cnt.d")
    reach = half + R("M1.c1")
    strip = R("pin_width") / 2
    landing = R("pin_pad") / 2
    site = template.site
    margin = R("iso_side_margin")

    # WIDTH AND PLACE
    # The fewest sites that hold the devices within the side margins. Inside the slack the
    # devices move right until X's drain column lies on a site line, or as far as they go.
    x = _columns(R, stages, size)
    sites = layout.grid.pitches_up(x["end"] + 2 * margin, site)
    width = template.frame(layout, sites, style)
    slack = width - 2 * margin - x["end"]
    shift = template.track_x(layout.grid.pitches_up(margin + x["x"], site)) - margin - x["x"]
    origin = margin + (slack if _over(shift, slack, R) else shift)
    x = _shifted(x, layout.grid.near(origin))
    pairs, guard, output = x["pairs"], size["guard"], size["output"]
    element_length = size["element"][2]

    # ACTIV
    y0, y1 = R("nmos_y0"), R("pmos_y1")
    n_span = {group: (y0, y0 + n) for group, (_, n, _) in size.items()}
    p_span = {group: (y1 - p, y1) for group, (p, _, _) in size.items()}
    for pair in pairs:
        layout.rect("Activ", pair["left"] - end, y0, pair["right"] + end, n_span["element"][1])
        layout.rect("Activ", pair["left"] - end, p_span["element"][0], pair["right"] + end, y1)
    steps = {}
    for row, span in (("n", n_span), ("p", p_span)):
        wider = (span["output"][1] - span["output"][0]) > (span["guard"][1] - span["guard"][0])
        steps[row] = x["supply"] - half - R("Cnt.c") if wider else x["supply"] + half + R("Cnt.c")
        _stepped(layout, x["g"] - end, x["x"] + end, steps[row], span["guard"], span["output"])

    # DIFFUSION CONTACTS
    # Supply contacts are packed toward their rail; the shared column takes its contacts
    # along the wider side of each row.
    n_shared = max(n_span["guard"], n_span["output"], key=lambda span: span[1] - span[0])
    p_shared = max(p_span["guard"], p_span["output"], key=lambda span: span[1] - span[0])
    drains = []
    for index, pair in enumerate(pairs):
        for key, node in (("left", nodes[2 * index + 1]), ("right", nodes[2 * index + 2])):
            bottom = _contact_column(layout, pair[key], n_span["element"])[0]
            top = _contact_column(layout, pair[key], p_span["element"])[1]
            drains.append((pair[key], bottom, top, node))
    bottom = _contact_column(layout, x["g"], n_span["guard"])[0]
    top = _contact_column(layout, x["g"], p_span["guard"])[1]
    drains.append((x["g"], bottom, top, "G"))
    x_bottom = _contact_column(layout, x["x"], n_span["output"])[0]
    x_top = _contact_column(layout, x["x"], p_span["output"])[1]
    supplies = [(pair["supply"], n_span["element"], p_span["element"]) for pair in pairs]
    supplies.append((x["supply"], n_shared, p_shared))
    vss_top, vdd_bottom = {}, {}
    for column, n_supply, p_supply in supplies:
        vss_top[column] = _contact_column(layout, column, n_supply, "low")[1]
        vdd_bottom[column] = _contact_column(layout, column, p_supply, "high")[0]

    # SUPPLY STRAPS AND DRAIN COLUMNS
    for column in vss_top:
        layout.rect("Metal1", column - half, 0, column + half, vss_top[column], net="VSS")
        layout.rect("Metal1", column - half, vdd_bottom[column], column + half, template.height, net="VDD")
    for column, bottom, top, node in drains:
        layout.rect("Metal1", column - half, bottom, column + half, top, net=node)
    layout.rect("Metal1", x["x"] - half, x_bottom, x["x"] + half, x_top, net="X")

    # LEVELS BETWEEN THE ROWS
    # The delay stages' links and hops, and AD's hop to the guard gate, share one level. G
    # reaches the output gate at a second level, which clears the wider output rows.
    chain_supplies = [pair["supply"] for pair in pairs]
    n_top = max(n_span["element"][1], n_span["guard"][1])
    p_bottom = min(p_span["element"][0], p_span["guard"][0])
    link_y = _level(
        layout,
        [n_top + R("Gat.d") + pad, n_top + R("Cnt.e") + half,
         max(vss_top[column] for column in chain_supplies) + R("M1.b") + half],
        [p_bottom - R("Gat.d") - pad, p_bottom - R("Cnt.e") - half,
         min(vdd_bottom[column] for column in chain_supplies) - R("M1.b") - half],
        "the delay stages' links")
    g_y = _level(
        layout,
        [n_span["output"][1] + R("Gat.d") + pad, n_span["output"][1] + R("Cnt.e") + half,
         vss_top[x["supply"]] + R("M1.b") + half],
        [p_span["output"][0] - R("Gat.d") - pad, p_span["output"][0] - R("Cnt.e") - half,
         vdd_bottom[x["supply"]] - R("M1.b") - half],
        "G's link to the output gate")

    # A BAR
    # A reaches the first stage and MPGA/MNGA by a poly bar under the NMOS row, clear of the
    # other gates' end caps and under every VSS strap. It is drawn with the A pin, whose
    # contact it must cover.
    bar_top = y0 - R("Gat.c") - R("Gat.b")
    bar_bottom = bar_top - 2 * pad

    # DELAY STAGES
    gate_bottom, gate_top = y0 - R("Gat.c"), y1 + R("Gat.c")
    for index, pair in enumerate(pairs):
        first_bottom = bar_bottom if index == 0 else gate_bottom
        layout.rect("GatPoly", pair["first"], first_bottom, pair["first"] + element_length, gate_top)
        layout.rect("GatPoly", pair["second"], gate_bottom, pair["second"] + element_length, gate_top)
        _reach_gate(layout, pair["link"], link_y, pair["left"], nodes[2 * index + 1])
        layout.rect("GatPoly", min(pair["link"] - pad, pair["second"]), link_y - pad,
                    max(pair["link"] + pad, pair["second"] + element_length), link_y + pad)
        _reach_gate(layout, pair["hop"], link_y, pair["right"], nodes[2 * index + 2])
        if index + 1 < len(pairs):
            target, target_length = pairs[index + 1]["first"], element_length
        else:
            target, target_length = x["ad"], guard[2]
        layout.rect("GatPoly", pair["hop"] - pad, link_y - pad, target + target_length, link_y + pad)

    # GUARD GATE AND OUTPUT
    layout.rect("GatPoly", x["ad"], gate_bottom, x["ad"] + guard[2], gate_top)
    layout.rect("GatPoly", x["a"], bar_bottom, x["a"] + guard[2], gate_top)
    layout.rect("GatPoly", x["gate"], gate_bottom, x["gate"] + output[2], gate_top)
    _reach_gate(layout, x["link"], g_y, x["g"], "G")
    layout.rect("GatPoly", min(x["link"] - pad, x["gate"]), g_y - pad,
                max(x["link"] + pad, x["gate"] + output[2]), g_y + pad)

    # INPUT
    # A strip on the VPW track across two site lines between the last pair's VSS strap and
    # the shared one, reaching down over the contact in the middle of the A bar.
    track = template.track_y(R.count("vpw_track"))
    contact_y = (bar_bottom + bar_top) / 2
    left_strap = pairs[-1]["supply"] + half + R("M1.b")
    right_strap = x["supply"] - half - R("M1.b")
    first = layout.grid.pitches_up(left_strap + landing, site)
    if _over(template.track_x(first + 1) + landing, right_strap, R):
        raise ValueError(f"{layout.name}: no room for the A pin between the VSS straps")
    contact_x = template.track_x(first) + site / 2
    square(layout, "Cont", contact_x, contact_y, R("Cnt.a"))
    layout.rect("GatPoly", min(pairs[0]["first"], contact_x - pad), bar_bottom,
                max(x["a"] + guard[2], contact_x + pad), bar_top)
    box = layout.rect("Metal1", template.track_x(first) - landing, min(contact_y - reach, track - strip),
                      template.track_x(first + 1) + landing, max(contact_y + reach, track + strip), net="A")
    lowest_drain = min(bottom for _, bottom, _, _ in drains)
    if _over(R("rail_width") / 2 + R("M1.b"), box.y0, R) or _over(box.y1 + R("M1.b"), lowest_drain, R):
        raise ValueError(f"{layout.name}: no room for the A pin under the NMOS row")
    layout.pin("A", "Metal1", box, direction="INPUT")

    # OUTPUT PIN
    # X's drain column widens to the nearest site line over two tracks. Where the widening
    # reaches toward G's contact, the tracks keep M1.b from that contact's Metal1.
    line = template.track_x(round(x["x"] / site))
    if _over(line + strip, width - R("M1.b") / 2, R):
        line -= site
    left, right = min(x["x"] - half, line - strip), max(x["x"] + half, line + strip)
    widened = _over(x["x"] - half, left, R)
    clear = (g_y - reach - R("M1.b"), g_y + reach + R("M1.b"))
    choices = []
    for low in range(R.count("tracks")):
        y_low, y_high = template.track_y(low) - landing, template.track_y(low + 1) + landing
        inside = not _over(x_bottom, y_low, R) and not _over(y_high, x_top, R)
        apart = not _over(y_high, clear[0], R) or not _over(clear[1], y_low, R)
        if inside and (apart or not widened):
            choices.append((abs((y_low + y_high) - (x_bottom + x_top)), y_low, y_high))
    if not choices:
        raise ValueError(f"{layout.name}: no two tracks for the X pin on its drain column")
    _, y_low, y_high = min(choices)
    box = layout.rect("Metal1", left, y_low, right, y_high, net="X")
    if _over(x["supply"] + half + R("M1.b"), box.x0, R) or _over(box.x1, width - R("M1.b") / 2, R):
        raise ValueError(f"{layout.name}: no room for the X pin")
    layout.pin("X", "Metal1", box, direction="OUTPUT")
