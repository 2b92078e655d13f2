from decimal import Decimal

from .inverter import _size

STAGES = ("stage1", "stage2", "stage3")


def check(base, params):
    for stage in STAGES:
        for device in ("p", "n"):
            _size(base, params, stage, device)
    _size(base, {"gate": {"l": params.get("l")}}, "gate", "l")
    if not isinstance(params.get("sites"), int) or params["sites"] < 1:
        raise ValueError(f"{base}: sites must be a whole number")
    ff = params.get("ff")
    if not isinstance(ff, dict) or set(ff) != {"clocked_on", "next_state", "output", "function"}:
        raise ValueError(f"{base}: [ff] needs clocked_on, next_state, output and function")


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
    length = Decimal(params["l"])
    w = {(stage, kind): Decimal(params[stage][kind]) for stage in STAGES for kind in ("p", "n")}
    return [
        ("MP1D", "sg13_lv_pmos", "P1", d, "VDD", "VNW", w["stage1", "p"], length),
        ("MP1C", "sg13_lv_pmos", "X", clk, "P1", "VNW", w["stage1", "p"], length),
        ("MN1D", "sg13_lv_nmos", "X", d, "VSS", body, w["stage1", "n"], length),
        ("MP2C", "sg13_lv_pmos", "Y", clk, "VDD", "VNW", w["stage2", "p"], length),
        ("MN2X", "sg13_lv_nmos", "Y", "X", "N2", body, w["stage2", "n"], length),
        ("MN2C", "sg13_lv_nmos", "N2", clk, "VSS", body, w["stage2", "n"], length),
        ("MP3Y", "sg13_lv_pmos", qn, "Y", "VDD", "VNW", w["stage3", "p"], length),
        ("MN3C", "sg13_lv_nmos", qn, clk, "N3", body, w["stage3", "n"], length),
        ("MN3Y", "sg13_lv_nmos", "N3", "Y", "VSS", body, w["stage3", "n"], length),
    ]


def draw(layout, template, params, style):
    # placeholder: frame only, until the devices are drawn
    template.frame(layout, params["sites"], style)
