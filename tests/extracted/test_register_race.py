from pathlib import Path

import pytest

from kobiasgen.characterise import MODELS, run_ngspice
from kobiasgen.config import extracted_cell, pdk_root, read_config

ROOT = Path(__file__).resolve().parents[2]
# written by signoff extract (make extract-central, make extract-plain), which make register-race runs first
EXTRACTED = ROOT / "build" / "extracted"
PERIOD_NS = 20.0             # 50 MHz, the slowest clock sold
PATTERN = [0, 0, 1, 1, 0, 0, 0, 1, 0, 1]
BAND = 0.2                   # a capture is right within this share of vdd from its rail, as the retention rows
STEP_PS = 5


# A register bit feeding the next on one clock, as block/netlist.py --register writes it, with a
# clock from kb_inv_1 whose slower edge takes the corner's tclk. The retention bench's pair rows
# hold the same race with straight ramps; this run gives the clock an inverter's shape.
def ports(netlist, cell):
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            return fields[2:]
    raise AssertionError(f"{netlist} holds no subcircuit {cell}")


def instance(name, cell, netlist, signals):
    return f"X{name} " + " ".join(signals.get(port, port) for port in ports(netlist, cell)) + f" {cell}"


def run(folder, corner, cells, body, stop_ns):
    lines = [f"race at {corner['name']}", f".lib {pdk_root()}/{MODELS} mos_{corner['process']}",
             *(f".include {netlist}" for _, netlist in cells), f".temp {corner['temp']}", ".options reltol=1e-4",
             f"Vdd VDD 0 {corner['vdd']}", "Vss VSS 0 0", f"Vnw VNW 0 {corner['vdd'] - corner['fbb']}",
             f"Vpw VPW 0 {corner['fbb']}", *body, ".control", "set num_threads=1",
             f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p", "wrdata waves.txt v(clk) v(q1) v(q2)", ".endc", ".end", ""]
    status, _ = run_ngspice(folder, "\n".join(lines), pdk_root())
    assert status == 0, f"ngspice exit {status}, see {folder}"
    waves = {}
    for line in (folder / "waves.txt").read_text().splitlines():
        fields = [float(value) for value in line.split()]
        for index, name in enumerate(("clk", "q1", "q2")):
            waves.setdefault(name, []).append((fields[2 * index] * 1e9, fields[2 * index + 1]))
    return waves


def clock_source(vdd, edges):
    """The inverter's input: it falls where CLK rises, with 100 ps ramps."""
    points = [f"0 {vdd}"]
    for k in range(edges):
        start = 5 + k * PERIOD_NS
        points += [f"{start}n {vdd}", f"{start + 0.1}n 0", f"{start + PERIOD_NS / 2}n 0",
                   f"{start + PERIOD_NS / 2 + 0.1}n {vdd}"]
    return "Vck CKS 0 pwl(" + " ".join(points) + ")"


def crossing(wave, level, after, rising):
    for time, value in wave:
        if time > after and (value >= level if rising else value <= level):
            return time
    raise AssertionError(f"no {'rise' if rising else 'fall'} through {level:.3g} V after {after} ns")


def slower_edge(waves, vdd, edge):
    start = 5 + edge * PERIOD_NS - 1
    rise = crossing(waves["clk"], 0.8 * vdd, start, True) - crossing(waves["clk"], 0.2 * vdd, start, True)
    start += PERIOD_NS / 2
    fall = crossing(waves["clk"], 0.2 * vdd, start, False) - crossing(waves["clk"], 0.8 * vdd, start, False)
    return max(rise, fall)


def level(wave, time):
    return next(value for at, value in wave if at >= time)


@pytest.mark.parametrize("config", ["central", "plain"])
def test_register_bit_keeps_the_old_value(tmp_path, monkeypatch, config):
    monkeypatch.chdir(ROOT)
    path = f"signoff/{config}.toml"
    settings = read_config(path)
    corner = dict(settings["corners"]["ff_fb"], name="ff_fb")
    tclk, vdd = corner["tclk"], corner["vdd"]
    (inverter, inverter_netlist), (flipflop, flipflop_netlist) = (extracted_cell(settings, path, base, EXTRACTED)
                                                                 for base in ("kb_inv_1", "kb_tspc_1"))
    cells = ((inverter, inverter_netlist), (flipflop, flipflop_netlist))
    loads = [instance(f"{k}", flipflop, flipflop_netlist, {"D": d, "CLK": "CLK", "QN": q})
             for k, (d, q) in enumerate((("D1", "Q1"), ("Q1", "Q2"), ("Q2", "Q3")), start=1)]
    clock = instance("ck", inverter, inverter_netlist, {"A": "CKS", "Y": "CLK"})

    # CLOCK LOAD
    # The edges are nearly linear in the capacitor, so a few scaled tries reach tclk.
    capacitance = 100.0
    for attempt in range(5):
        waves = run(tmp_path / f"clock{attempt}", corner, cells,
                    [clock_source(vdd, 2), clock, f"Cck CLK 0 {capacitance:.4g}f", "Vd D1 0 0", *loads], 2 * PERIOD_NS + 5)
        slowest = slower_edge(waves, vdd, 1)
        if 0.98 * tclk <= slowest <= tclk:
            break
        capacitance *= 0.99 * tclk / slowest
    assert 0.98 * tclk <= slowest <= tclk, f"slower clock edge {slowest:.3f} ns against tclk {tclk:g} ns"

    # REGISTER
    data = [f"0 {vdd * PATTERN[0]}"]
    for k in range(1, len(PATTERN)):
        start = 5 + (k - 1) * PERIOD_NS + PERIOD_NS / 4
        data += [f"{start}n {vdd * PATTERN[k - 1]}", f"{start + 0.1}n {vdd * PATTERN[k]}"]
    body = [clock_source(vdd, len(PATTERN) + 1), clock, f"Cck CLK 0 {capacitance:.4g}f",
            "Vd D1 0 pwl(" + " ".join(data) + ")", *loads]
    waves = run(tmp_path / "register", corner, cells, body, 5 + len(PATTERN) * PERIOD_NS + 1)
    wrong = []
    for k in range(1, len(PATTERN)):
        edge = 5 + k * PERIOD_NS
        old = level(waves["q1"], edge - 1)
        kept = level(waves["q2"], edge + PERIOD_NS / 2 - 0.5)
        if abs(kept - (vdd - old)) > BAND * vdd:
            wrong.append(f"edge {k}: QN of the first {old:.2f} V before it, QN of the second {kept:.2f} V after")
    assert not wrong, f"{flipflop} at ff_fb, clock edge {slowest:.3f} ns: " + "; ".join(wrong)
