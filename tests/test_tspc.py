import re
from decimal import Decimal
from pathlib import Path

import pytest

from kobiasgen.cells import Cell
from conftest import drawn_gates
from kobiasgen.rules import load
from kobiasgen.views import cdl

R = load()
PARAMETERS = Path(__file__).resolve().parents[1] / "cells" / "kb_tspc_1.toml"

# device -> poly column whose length it takes
COLUMN_OF = {"MP1D": "D", "MN1D": "D", "MP1C": "CLK1", "MN2X": "X", "MP2C": "CLK2", "MN2C": "CLK2",
             "MP3Y": "Y", "MN3Y": "Y", "MN3C": "CLK3"}


def with_line(tmp_path, key, line):
    """kb_tspc_1's parameter set with the line of one key replaced."""
    text, count = re.subn(rf"^{key} = .*$", line, PARAMETERS.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "kb_tspc_9.toml").write_text(text)
    return Cell("kb_tspc_9", "isolated", R, folder=tmp_path)


def with_lengths(tmp_path, lengths):
    return with_line(tmp_path, "l", lengths)


# PARAMETER SET
def test_every_device_takes_its_column_length():
    cell = Cell("kb_tspc_1", "isolated", R)
    given = cell.params["l"]
    assert {device.name: device.l for device in cell.devices()} == \
        {name: Decimal(given[column]) for name, column in COLUMN_OF.items()}


@pytest.mark.parametrize("style", ["isolated", "plain"])
def test_cdl_carries_each_device_length(style):
    cell = Cell("kb_tspc_1", style, R)
    given = cell.params["l"]
    found = dict(re.findall(r"^(M\w+) .* l=([\d.]+)u ", cdl(cell), re.M))
    assert {name: Decimal(value) for name, value in found.items()} == \
        {name: Decimal(given[column]) for name, column in COLUMN_OF.items()}


@pytest.mark.parametrize("style", ["isolated", "plain"])
def test_drawn_gates_match_the_devices(style):
    """Each gate, poly over Activ, is drawn at its device's length and width."""
    cell = Cell("kb_tspc_1", style, R)
    drawn, devices = drawn_gates(cell, R)
    assert drawn == devices


# REFUSED LENGTHS
@pytest.mark.parametrize("lengths, message", [
    ('l = { D = "0.13", X = "0.13", CLK2 = "0.13", Y = "0.16", CLK3 = "0.16" }', "no length for column CLK1"),
    ('l = { D = "0.13", CLK1 = "0.12", X = "0.13", CLK2 = "0.13", Y = "0.16", CLK3 = "0.16" }', r"l.CLK1 = 0.12 um is below Gat.a"),
    ('l = { D = "0.13", CLK1 = "0.25", X = "0.13", CLK2 = "0.13", Y = "0.16", CLK3 = "0.16", CLK = "0.13" }',
     "l.CLK is no column"),
    ('l = { D = "0.13", CLK1 = 0.25, X = "0.13", CLK2 = "0.13", Y = "0.16", CLK3 = "0.16" }', r"l.CLK1 must be a quoted size"),
    ('l = { D = "0.13", CLK1 = "0.25", X = "0.13", CLK2 = "0.132", Y = "0.16", CLK3 = "0.16" }', "off the 0.005 um grid"),
    ('l = "0.13"', "l must be a table of channel lengths"),
])
def test_bad_column_length_fails(tmp_path, lengths, message):
    with pytest.raises(ValueError, match=message):
        with_lengths(tmp_path, lengths)


def test_least_length_draws(tmp_path):
    cell = with_lengths(tmp_path, 'l = { D = "0.13", CLK1 = "0.13", X = "0.13", CLK2 = "0.13", Y = "0.13", CLK3 = "0.13" }')
    cell.draw()


# STAGE-1 PMOS WIDTHS
def with_stage1(tmp_path, stage1):
    return with_line(tmp_path, "stage1", stage1)


def test_clocked_pmos_takes_its_own_width():
    cell = Cell("kb_tspc_1", "isolated", R)
    widths = {device.name: device.w for device in cell.devices()}
    assert widths["MP1C"] == Decimal(cell.params["stage1"]["p_clocked"])
    assert widths["MP1D"] == Decimal(cell.params["stage1"]["p"])


@pytest.mark.parametrize("stage1, message", [
    ('stage1 = { p = "1.40", n = "0.60" }', r"stage1.p_clocked must be a quoted size"),
    ('stage1 = { p = "1.40", p_clocked = "1.45", n = "0.60" }', "must not be wider than stage1.p"),
])
def test_bad_stage1_width_fails(tmp_path, stage1, message):
    with pytest.raises(ValueError, match=message):
        with_stage1(tmp_path, stage1)


@pytest.mark.parametrize("clocked", ["1.40", "0.56"])
def test_stage1_pmos_draws_with_and_without_a_step(tmp_path, clocked):
    cell = with_stage1(tmp_path, f'stage1 = {{ p = "1.40", p_clocked = "{clocked}", n = "0.60" }}')
    drawn, devices = drawn_gates(cell, R)
    assert drawn == devices
