import argparse
import bisect
import os
import sys
from pathlib import Path

from .libparse import LibertyParseError, indexed_table, parse

WRITER = "python3 -m kobiasgen.compare"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
KIT_CORNERS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
SLEW_NS = 0.1
LOAD_PF = 0.01               # per unit of drive
PAIRS = [("kb_inv_1", "sg13g2_inv_1", 1), ("kb_inv_8", "sg13g2_inv_8", 8)]
KIT_ENERGY_FACTOR = 1.5      # ours against the kit's, each edge; a factor of 2 must fail


class CompareError(Exception):
    pass


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear interpolation inside the table, as a timer reads it."""
    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise CompareError(f"{value} lies outside the table's {index[0]} to {index[-1]}")
        high = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
        low = high - 1
        return low, high, (value - index[low]) / (index[high] - index[low])

    i0, i1, u = bracket(index_1, x)
    j0, j1, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * rows[i0][j0] + (1 - u) * v * rows[i0][j1]
            + u * (1 - v) * rows[i1][j0] + u * v * rows[i1][j1])


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def cell_tables(path, cell):
    """The cell group, its input pin and {kind: (index_1, index_2, rows)} of a one-input, one-output cell."""
    try:
        library = parse(Path(path).read_text(), path)
    except FileNotFoundError:
        raise CompareError(f"{path} not found") from None
    except LibertyParseError as error:
        raise CompareError(str(error)) from None
    found = [group for group in library.children("cell") if group.names == [cell]]
    if len(found) != 1:
        raise CompareError(f"{path}: no cell {cell}")
    group = found[0]
    pins = {pin.names[0]: pin for pin in group.children("pin")}
    inputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CompareError(f"{path}: {cell} is not a one-input, one-output cell")
    try:
        timing = outputs[0].child("timing", cell)
        power = outputs[0].child("internal_power", cell)
        tables = {kind: indexed_table(power if kind.endswith("power") else timing, kind, f"{path} {cell}")
                  for kind in KINDS}
    except LibertyParseError as error:
        raise CompareError(str(error)) from None
    return group, inputs[0], tables


def figures(path, cell, slew, load):
    """Delays and slews (ps), input capacitance (fF), leakage (pW) and energy (fJ) of a one-input cell."""
    group, pin, tables = cell_tables(path, cell)
    result = {kind: interpolate(*tables[kind], slew, load) for kind in KINDS}
    return {
        "delay_rise_ps": result["cell_rise"] * 1e3, "delay_fall_ps": result["cell_fall"] * 1e3,
        "slew_rise_ps": result["rise_transition"] * 1e3, "slew_fall_ps": result["fall_transition"] * 1e3,
        "input_ff": float(pin.attributes["capacitance"]) * 1e3,
        "leakage_pw": float(group.attributes["cell_leakage_power"]),
        "energy_rise_fj": result["rise_power"] * 1e3, "energy_fall_fj": result["fall_power"] * 1e3,
        "energy_fj": (result["rise_power"] + result["fall_power"]) * 1e3,
    }


def energy_problems(ours, kit, factor=KIT_ENERGY_FACTOR):
    """Edges whose internal energy lies more than factor from the kit's, either way."""
    problems = []
    for edge in ("energy_rise_fj", "energy_fall_fj"):
        if ours[edge] <= 0 or kit[edge] <= 0:
            problems.append(f"{edge}: {ours[edge]:.4g} against the kit's {kit[edge]:.4g}, not both positive")
        elif not 1 / factor < ours[edge] / kit[edge] < factor:
            problems.append(f"{edge}: {ours[edge]:.4g} against the kit's {kit[edge]:.4g}")
    return problems


def rows_for(lib_folder, pdk_root):
    lines = []
    speedups = []
    for ours, kit, drive in PAIRS:
        load = LOAD_PF * drive
        for process, kit_corner in KIT_CORNERS.items():
            kit_path = Path(pdk_root) / KIT_LIB.format(kit_corner)
            lines.append((kit, f"kit {kit_corner}", figures(kit_path, kit, SLEW_NS, load)))
            for config, suffix in (("central", ""), ("plain", "_plain")):
                zero = figures(Path(lib_folder) / f"{config}_{process}_zb.lib", ours + suffix, SLEW_NS, load)
                forward = figures(Path(lib_folder) / f"{config}_{process}_fb.lib", ours + suffix, SLEW_NS, load)
                lines.append((ours + suffix, f"{process}_zb", zero))
                lines.append((ours + suffix, f"{process}_fb", forward))
                speedups.append((ours + suffix, process,
                                 zero["delay_rise_ps"] / forward["delay_rise_ps"],
                                 zero["delay_fall_ps"] / forward["delay_fall_ps"]))
    return lines, speedups


def rst(lines, speedups):
    columns = ["cell", "corner", "delay rise (ps)", "delay fall (ps)", "slew rise (ps)", "slew fall (ps)",
               "input (fF)", "leakage (pW)", "energy rise (fJ)", "energy fall (fJ)"]
    keys = ["delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps", "input_ff", "leakage_pw",
            "energy_rise_fj", "energy_fall_fj"]
    out = [f".. written by {WRITER} from lib/ and the kit's sg13g2_stdcell Liberty", "",
           ".. list-table:: Figures at an input slew of 100 ps and a load of 10 fF per unit of drive",
           "   :header-rows: 1", ""]
    out.append("   * - " + "\n     - ".join(columns))
    for cell, corner, values in lines:
        out.append("   * - " + "\n     - ".join([cell, corner] + [f"{values[key]:.4g}" for key in keys]))
    out += ["", ".. list-table:: Forward-bias speed-up, delay at zero bias over delay at 0.3 V",
            "   :header-rows: 1", "", "   * - cell\n     - process\n     - rise\n     - fall"]
    for cell, process, rise, fall in speedups:
        out.append(f"   * - {cell}\n     - {process}\n     - {rise:.3f}\n     - {fall:.3f}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description="our inverters beside the kit's, from the Liberty files")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--out", default="doc/characterisation_tables.rst")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CompareError("PDK_ROOT is not set")
        text = rst(*rows_for(args.lib, pdk_root))
    except CompareError as error:
        print(f"compare: ERROR {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"compare: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
