import re
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import drawn_gates
from kobiasgen import pins
from kobiasgen.calibration import TABLE
from kobiasgen.cells import Cell, Device, cell_name, guardgate
from kobiasgen.layout import CellLayout
from kobiasgen.rules import load
from kobiasgen.template import STYLES, Template
from kobiasgen.views import cdl, lef
from kobiasgen.wellcheck import pnp_risks

R = load()
TEMPLATE = Template(R)
ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "cells" / "kb_ggf_500.toml"
CHAINS = [(2, Decimal("0.13")), (4, Decimal("0.45")), (8, Decimal("0.60"))]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


class ChainCell(Cell):
    """kb_ggf_500 at a chosen delay chain, so that no calibration table is read."""

    def __init__(self, style, chain, params=None):
        self.base = PARAMETERS.stem
        self.style = style
        self.name = cell_name(self.base, style)
        self.params = params or tomllib.loads(PARAMETERS.read_text())
        self.drawer = guardgate
        self.R = R
        self.template = TEMPLATE
        self.chain = chain

    def devices(self):
        return [Device(*fields) for fields in guardgate.devices(self.params, self.style, self.chain)]

    def draw(self):
        layout = CellLayout(self.name, R)
        guardgate.draw(layout, TEMPLATE, self.params, self.style, self.chain)
        return layout


def edited(tmp_path, key, line):
    """The parameter set with the line that sets key replaced by line, or dropped when line is empty."""
    text, count = re.subn(rf"^{key} = .*\n", f"{line}\n" if line else "", PARAMETERS.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / PARAMETERS.name).write_text(text)
    return tmp_path


def settle(devices, inputs, held=None):
    """Switch-level value of every net; a net joined to no rail keeps its held value, or None."""
    value = {"VDD": 1, "VSS": 0, **(held or {}), **inputs}
    for _ in range(len(devices) + 1):
        joined = {net: {net} for device in devices for net in (device.drain, device.source)}
        for device in devices:
            gate = value.get(device.gate)
            if (gate == 1) if device.model == NMOS else (gate == 0):
                group = joined[device.drain] | joined[device.source]
                for net in group:
                    joined[net] = group
        changed = False
        for net, group in joined.items():
            rails = {value[rail] for rail in ("VDD", "VSS") if rail in group}
            assert len(rails) < 2, f"{net} joins VDD to VSS at {inputs}"
            if net not in ("VDD", "VSS", *inputs) and rails and value.get(net) != min(rails):
                value[net] = min(rails)
                changed = True
        if not changed:
            return value
    raise AssertionError(f"no settled state at {inputs}")


# DEVICES AND CDL
@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("stages, length", CHAINS)
def test_devices_and_cdl_follow_the_chain(style, stages, length):
    cell = ChainCell(style, (stages, length))
    params = cell.params
    devices = {device.name: device for device in cell.devices()}
    assert len(devices) == 2 * stages + 6
    nodes = ["A"] + [f"S{stage}" for stage in range(1, stages)] + ["AD"]
    body = "VPW" if style == "isolated" else "VSS"
    expected = {}
    for stage in range(1, stages + 1):
        gate, drain = nodes[stage - 1], nodes[stage]
        expected[f"MN{stage}"] = (NMOS, drain, gate, "VSS", body, params["element"]["n"], length)
        expected[f"MP{stage}"] = (PMOS, drain, gate, "VDD", "VNW", params["element"]["p"], length)
    guard, output = params["guard"], params["output"]
    expected |= {
        "MPGA": (PMOS, "PG", "A", "VDD", "VNW", guard["p"], guard["l"]),
        "MPGD": (PMOS, "G", "AD", "PG", "VNW", guard["p"], guard["l"]),
        "MNGD": (NMOS, "G", "AD", "NG", body, guard["n"], guard["l"]),
        "MNGA": (NMOS, "NG", "A", "VSS", body, guard["n"], guard["l"]),
        "MNX": (NMOS, "X", "G", "VSS", body, output["n"], output["l"]),
        "MPX": (PMOS, "X", "G", "VDD", "VNW", output["p"], output["l"]),
    }
    assert {name: (device.model, device.drain, device.gate, device.source, device.body, device.w, device.l)
            for name, device in devices.items()} == \
        {name: (*fields[:5], Decimal(fields[5]), Decimal(fields[6])) for name, fields in expected.items()}

    text = cdl(cell)
    assert f".SUBCKT {cell.name} {' '.join(cell.ports)}\n" in text
    found = re.findall(r"^(M\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([\d.]+)u l=([\d.]+)u ng=1 m=1$", text, re.M)
    assert {row[0]: (row[5], *row[1:5], Decimal(row[6]), Decimal(row[7])) for row in found} == \
        {name: (*fields[:5], Decimal(fields[5]), Decimal(fields[6])) for name, fields in expected.items()}


@pytest.mark.parametrize("stages, length", CHAINS)
def test_filter_passes_steady_input_and_holds_on_disagreement(stages, length):
    devices = ChainCell("isolated", (stages, length)).devices()
    for level in (0, 1):
        value = settle(devices, {"A": level})
        assert (value["AD"], value["G"], value["X"]) == (level, 1 - level, level)
    # A glitch shorter than the delay: A has changed, AD not yet, and G keeps its charge.
    guard = [device for device in devices if device.name.startswith(("MPG", "MNG", "MNX", "MPX"))]
    for level in (0, 1):
        value = settle(guard, {"A": 1 - level, "AD": level}, held={"G": 1 - level})
        assert (value["G"], value["X"]) == (1 - level, level)


def test_ports():
    assert ChainCell("isolated", CHAINS[0]).ports == ["A", "X", "VDD", "VSS", "VNW", "VPW"]
    assert ChainCell("plain", CHAINS[0]).ports == ["A", "X", "VDD", "VSS", "VNW"]


# DRAWING
@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("stages, length", CHAINS)
def test_drawing_fills_whole_sites_with_two_landings_per_pin(tmp_path, style, stages, length):
    cell = ChainCell(style, (stages, length))
    layout = cell.draw()
    box = layout.boundary
    sites = box.width / TEMPLATE.site
    assert (box.x0, box.y0) == (0, 0)
    assert box.height == pytest.approx(TEMPLATE.height)
    assert sites == pytest.approx(round(sites), abs=1e-9)

    activ = [polygon.bounding_box() for polygon in layout.cell.polygons
             if (polygon.layer, polygon.datatype) == R.layer("Activ")]
    left, right = min(x0 for (x0, _), _ in activ), max(x1 for _, (x1, _) in activ)
    margin = R("iso_side_margin")
    assert left >= margin - 1e-9 and right <= box.width - margin + 1e-9
    # the fewest sites: one fewer could not hold the Activ within the margins
    assert right - left + 2 * margin > box.width - TEMPLATE.site

    path = tmp_path / f"{cell.name}.lef"
    path.write_text(lef(layout, cell.ports))
    width, height, shapes = pins.read_macros(path)[cell.name]
    assert set(shapes) == {"A", "X"}
    for pin, rects in shapes.items():
        assert len(pins.landings(width, height, rects, R)) >= pins.LEAST_LANDINGS, pin


@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("stages, length", CHAINS)
def test_drawn_gates_match_the_devices(style, stages, length):
    drawn, devices = drawn_gates(ChainCell(style, (stages, length)), R)
    assert drawn == devices


@pytest.mark.parametrize("stages, length", CHAINS)
def test_lone_isolated_cell_keeps_pmos(stages, length):
    risky, looked_at = pnp_risks(ChainCell("isolated", (stages, length)).draw().cell, R)
    assert risky == [] and looked_at > 0


def test_longer_chains_are_wider():
    widths = [ChainCell("isolated", chain).draw().boundary.width
              for chain in [(2, Decimal("0.13")), (2, Decimal("0.30")), (4, Decimal("0.30")), (6, Decimal("0.30"))]]
    assert widths == sorted(widths) and len(set(widths)) == len(widths)


@pytest.mark.parametrize("chain, message", [
    ((3, Decimal("0.30")), "even number of stages"),
    ((0, Decimal("0.30")), "even number of stages"),
    ((True, Decimal("0.30")), "even number of stages"),
    ((4, 0.30), "must be a Decimal"),
    ((4, Decimal("0.12")), "below Gat.a"),
    ((4, Decimal("0.302")), "off the 0.005 um grid"),
])
def test_bad_chain_fails(chain, message):
    with pytest.raises(ValueError, match=message):
        ChainCell("isolated", chain).draw()


def test_size_too_wide_for_band_fails_in_the_drawer():
    params = tomllib.loads(PARAMETERS.read_text())
    params["output"]["n"] = "0.90"
    with pytest.raises(ValueError, match="output is wider than its band"):
        ChainCell("isolated", CHAINS[0], params).draw()


# REFUSED PARAMETERS
@pytest.mark.parametrize("key, line, message", [
    ("delta_ps", "delta_ps = 99", r"delta_ps = 99 ps is outside the supported range of 100 to 1000 ps"),
    ("delta_ps", "delta_ps = 1001", r"delta_ps = 1001 ps is outside the supported range of 100 to 1000 ps"),
    ("delta_ps", "delta_ps = 500.5", "delta_ps must be a whole number of ps"),
    ("delta_ps", 'delta_ps = "500"', "delta_ps must be a whole number of ps"),
    ("delta_ps", "delta_ps = true", "delta_ps must be a whole number of ps"),
    ("delta_ps", "", "delta_ps must be a whole number of ps"),
    ("element", 'element = { p = "0.60", n = "0.302" }', r"element.n = 0.302 um is off the 0.005 um grid"),
    ("guard", 'guard = { p = "0.60", n = "0.42", l = "0.133" }', r"guard.l = 0.133 um is off the 0.005 um grid"),
    ("output", 'output = { p = "1.20", n = "0.90", l = "0.13" }', r"output.n = 0.90 um is wider than the nmos_band"),
    ("guard", 'guard = { p = "1.45", n = "0.42", l = "0.13" }', r"guard.p = 1.45 um is wider than the pmos_band"),
    ("guard", "", "guard must be a table of quoted sizes"),
    ("element", "", "element must be a table of quoted sizes"),
    ("output", 'output = { p = "1.20", n = "0.80" }', "output must be a table of quoted sizes"),
    ("element", 'element = { p = "0.60", n = 0.3 }', r"element.n must be a quoted size"),
])
def test_bad_parameter_fails(tmp_path, key, line, message):
    folder = edited(tmp_path, key, line)
    with pytest.raises(ValueError, match=message):
        Cell(PARAMETERS.stem, "isolated", R, folder=folder)


# CALIBRATED CELLS
@pytest.mark.skipif(not TABLE.exists(), reason="no delay calibration table yet (cells/calibration/delay.toml)")
@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("base", ["kb_ggf_180", "kb_ggf_500"])
def test_calibrated_cell_draws_its_chain(style, base):
    cell = Cell(base, style, R)
    stages, length = guardgate.delay_chain(cell.params)
    assert len(cell.devices()) == 2 * stages + 6
    drawn, devices = drawn_gates(cell, R)
    assert drawn == devices
