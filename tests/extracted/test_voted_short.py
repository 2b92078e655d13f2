from pathlib import Path

import pytest

from kobiasgen import votedbench
from kobiasgen.characterise import MODELS
from kobiasgen.config import pdk_root, read_config, read_merged
from kobiasgen.ffcheck import liberty_figures

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "central.toml"
# written by signoff extract (make extract-central), which make voted-short runs first
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)
    return read_config(CONFIG)


# SHORT PULSES
# A real run at central ss_zb, where the least high pulse is tightest, on the extracted netlists.
def row_limits(path):
    """{figure: least value} of the configuration's rows on the voted bench."""
    limits = {}
    for spec in read_merged(path).get("spec", []):
        figure = str(spec.get("figure", ""))
        if figure.startswith("voted."):
            limits[figure[len("voted."):]] = float(spec["min"])
    return limits


def run_short(tmp_path, scale):
    """Figures at central ss_zb with both Liberty widths times scale."""
    config = read_config(CONFIG)
    corner = config["corners"]["ss_zb"]
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk_root()}/{MODELS} mos_{corner['process']}\n.temp {corner['temp']}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((EXTRACTED / f"{cell}.spice").read_text() for cell in votedbench.cells_of(config)))
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return votedbench.measure(config, "ss_zb", header, netlist, tmp_path, pdk_root(), scale)


@pytest.fixture(scope="module")
def short_30(tmp_path_factory):
    return run_short(tmp_path_factory.mktemp("voted_short_30"), 0.7)


# Listed miss kobiasgen:check:voted_short_pulse: the entries keep QN within 10 % of its rail at
# 6 fF, and a voted bit's voter holds its output at 0.7 of them as well.
@pytest.mark.xfail(strict=True, reason="listed miss kobiasgen:check:voted_short_pulse in signoff/pending")
@pytest.mark.parametrize("phase", votedbench.PHASES)
def test_pulse_30_percent_short_fails_the_row(phase, short_30, project):
    limits = row_limits(CONFIG)
    assert f"{phase}_share" in limits, f"no [[spec]] row of {CONFIG.name} reads voted.{phase}_share"
    entry = liberty_figures(project["corners"]["ss_zb"]["lib"][0], "kb_tspc_1")[phase]
    assert short_30[f"{phase}_width_ps"] == pytest.approx(0.7 * entry * 1000)
    assert short_30[f"{phase}_share"] < limits[f"{phase}_share"]


@pytest.fixture(scope="module")
def short_60(tmp_path_factory):
    return run_short(tmp_path_factory.mktemp("voted_short_60"), 0.4)


@pytest.mark.parametrize("phase", votedbench.PHASES)
def test_pulse_60_percent_short_fails_the_row(phase, short_60):
    limits = row_limits(CONFIG)
    assert f"{phase}_share" in limits, f"no [[spec]] row of {CONFIG.name} reads voted.{phase}_share"
    assert short_60[f"{phase}_share"] < limits[f"{phase}_share"]
