import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/central.toml"
UTILISATION = "0.8"
# the voted register and random logic of the CI blocks at a larger scale, past 392 ports
BIG = ["--cell", "kb_inv_1=1600:4", "--cell", "kb_inv_8=400:16", "--cell", "kb_ggf_180=40:2",
       "--voted", "kb_tspc_1=64:kb_inv_8:kb_maj3_1:kb_ggf_500"]
# every instance input on a port of its own once --inputs reaches 28, so each output is a port too
SMALL = ["--cell", "kb_inv_1=20:1", "--cell", "kb_inv_8=1:1", "--cell", "kb_tspc_1=1:1",
         "--cell", "kb_maj3_1=1:1", "--cell", "kb_ggf_500=1:1", "--cell", "kb_ggf_180=1:1"]
SMALL_INPUTS = 28

PLACED = re.compile(r"^pins: (\d+) ports in (\d+) slots (one|two) tracks? apart", re.M)
AVAILABLE = re.compile(r"\[INFO PPL-0001\] Number of available slots\s+(\d+)")
TOO_MANY = re.compile(r"(\d+) ports but the top and bottom edges hold (\d+) Metal2 slots one track apart")
DEFAULT_SLOTS = re.compile(r"\((\d+) slots two tracks apart\)")


def run_pins(folder, cells, inputs=8):
    """Writes the block and runs the flow up to its pins; returns the return code, the log and the ports."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    written = subprocess.run([sys.executable, "block/netlist.py", CONFIG, "--top", "pins_block", "--out", str(folder),
                              *cells, "--inputs", str(inputs), "--seed", "1"],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert written.returncode == 0, written.stderr
    ports = re.findall(r"^\s*(?:input|output) (\w+);", (folder / "pins_block.v").read_text(), re.M)
    env = dict(os.environ, BLOCK_DIR=str(folder), NUM_CORES="1", BLOCK_UTILISATION=UTILISATION, BLOCK_STOP="pins")
    flow = subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    return flow.returncode, flow.stdout + flow.stderr, ports


def placed_pins(folder):
    """{pin: (x0, y0, x1, y1) or None} of the signal pins in the DEF written at the stop, and the die's height."""
    text = (folder / "pins_block_pins.def").read_text()
    die = re.search(r"^DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;", text, re.M)
    section = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)
    assert die and section, "the DEF has no DIEAREA or PINS section"
    pins = {}
    for entry in re.split(r"^\s*- ", section[1], flags=re.M)[1:]:
        if "+ SPECIAL" in entry:
            continue
        name = entry.split()[0]
        place = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", entry)
        shape = re.search(r"\+ LAYER Metal2 \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", entry)
        if not place:
            pins[name] = None
            continue
        assert shape, f"{name} has no Metal2 shape"
        assert place[3] == "N", f"{name} is placed {place[3]}, which this check does not turn"
        x, y = int(place[1]), int(place[2])
        pins[name] = (x + int(shape[1]), y + int(shape[2]), x + int(shape[3]), y + int(shape[4]))
    return pins, int(die[2])


def placed(folder, log, ports, spacing):
    """Checks that the flow chose the spacing and that place_pins put every port on a slot of its own
    on the top or bottom edge; returns the slots reported."""
    line = PLACED.search(log)
    assert line, f"no pins: line in the log\n{log[-2000:]}"
    available = AVAILABLE.search(log)
    assert available, "no PPL-0001 line in the log"
    assert int(line[1]) == len(ports)
    assert line[3] == spacing
    assert int(line[2]) == int(available[1]), "the flow's slot count differs from place_pins's"
    pins, height = placed_pins(folder)
    assert set(pins) == set(ports)
    unplaced = [pin for pin, place in pins.items() if place is None]
    assert unplaced == []
    assert [pin for pin, (_, y0, _, y1) in pins.items() if y0 != 0 and y1 != height] == []
    assert len({(x0, y0) for x0, y0, _, _ in pins.values()}) == len(pins)
    return int(line[2])


def test_more_ports_than_two_track_slots_are_placed(tmp_path):
    code, log, ports = run_pins(tmp_path, BIG)
    assert code == 0, log[-2000:]
    assert len(ports) > 392
    placed(tmp_path, log, ports, "one")
    default = DEFAULT_SLOTS.search(log)
    assert default and int(default[1]) < len(ports)


def test_slot_limits(tmp_path):
    # one-track slots of the small block, from its error at far too many ports
    code, log, ports = run_pins(tmp_path / "many", SMALL, 1000)
    assert code != 0
    limit = TOO_MANY.search(log)
    assert limit, f"no port and slot count in the error\n{log[-2000:]}"
    assert int(limit[1]) == len(ports)
    slots = int(limit[2])
    outputs = len(ports) - 1000
    assert slots - outputs >= SMALL_INPUTS

    # exactly one-track's slots
    folder = tmp_path / "tight"
    code, log, ports = run_pins(folder, SMALL, slots - outputs)
    assert code == 0, log[-2000:]
    assert len(ports) == slots
    assert placed(folder, log, ports, "one") == slots
    default = DEFAULT_SLOTS.search(log)
    assert default, "no two-track slot count in the pins: line"
    default_slots = int(default[1])
    assert default_slots - outputs >= SMALL_INPUTS

    # one port more
    code, log, ports = run_pins(tmp_path / "over", SMALL, slots - outputs + 1)
    assert code != 0
    limit = TOO_MANY.search(log)
    assert limit and (int(limit[1]), int(limit[2])) == (slots + 1, slots)

    # exactly two-track's slots, and one port more
    for extra, spacing in ((0, "two"), (1, "one")):
        folder = tmp_path / f"default_{extra}"
        code, log, ports = run_pins(folder, SMALL, default_slots - outputs + extra)
        assert code == 0, log[-2000:]
        assert len(ports) == default_slots + extra
        placed(folder, log, ports, spacing)
