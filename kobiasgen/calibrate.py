import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from decimal import Decimal
from pathlib import Path

from . import filterbench
from .calibration import MEASURES, TABLE, CalibrationError, read_table
from .cells import PARAMETERS, CellError, Device
from .cells import guardgate
from .characterise import MODELS, CharError, cores, run_ngspice
from .config import ConfigError, pdk_root, read_config, voltages
from .rules import read_toml
from .views import device_lines

COMMAND = "python3 -m kobiasgen.calibrate"
STAGES = (2, 4, 6, 8)
LENGTHS = ("0.13", "0.16", "0.20", "0.25", "0.30", "0.35", "0.40", "0.45", "0.50", "0.55", "0.60")
CORNER = "tt_zb"
PORTS = ["A", "X", "VDD", "VSS", "VNW", "VPW"]
SUBCKT = "kb_ggf_chain"
FIT_PCT = 2.0            # largest error of a chain from the table against its own run


def guess_ns(stages, length):
    """Rough A to AD delay, which only bounds the searches."""
    return stages * (0.025 + 0.4 * float(length) ** 2)


def sizes_of(params):
    return {group: dict(params[group]) for group in guardgate.GROUPS}


def schematic(params, stages, length, wire_ff):
    """The filter's subcircuit from the drawer's device list, with wire_ff on every node that a stage drives."""
    found = [Device(*fields) for fields in guardgate.devices(params, "isolated", (stages, Decimal(length)))]
    lines = [f".subckt {SUBCKT} {' '.join(PORTS)}"]
    # the kit's MOS models are subcircuits
    lines += ["X" + line for line in device_lines(found)]
    # on every stage output that drives a gate, not on the bare shared diffusion of PG and NG
    driven = sorted({device.drain for device in found} & {device.gate for device in found} - set(PORTS))
    if wire_ff:
        lines += [f"Cw_{node} {node} 0 {wire_ff}f" for node in driven]
    lines += [".ends"]
    return lines


def deck(params, stages, length, corner, rails, kit_root, wire_ff):
    lines = [f"* {SUBCKT} {stages} stages l {length}: written by {COMMAND}",
             f".lib {kit_root}/{MODELS} mos_{corner['process']}",
             f".temp {corner['temp']}",
             ".options reltol=1e-4"]
    lines += schematic(params, stages, length, wire_ff)
    lines += filterbench.deck_lines(SUBCKT, PORTS, rails, corner["vdd"], guess_ns(stages, length))
    return "\n".join(lines + [".end", ""])


def point(job):
    params, stages, length, corner, rails, kit_root, wire_ff, folder = job
    status, log = run_ngspice(Path(folder) / f"s{stages}_l{length}",
                              deck(params, stages, length, corner, rails, kit_root, wire_ff), kit_root)
    if status:
        raise CharError(f"{stages} stages l {length}: ngspice exit {status}")
    try:
        return stages, length, filterbench.parse(log, guess_ns(stages, length))
    except CharError as error:
        raise CharError(f"{stages} stages l {length}: {error}") from None


def table_text(params, corner_name, corner, wire_ff, results):
    sizes = sizes_of(params)
    lines = [f"# written by {COMMAND} --wire-ff {wire_ff:g}: the kb_ggf schematic at {corner_name} "
             f"({corner['process']}, {corner['vdd']} V, {corner['temp']} C),",
             f"# {filterbench.SLEW_NS * 1e3:g} ps input transition, X loaded with {filterbench.LOAD_PF * 1e3:g} fF, "
             f"{wire_ff} fF on each node that a stage drives.",
             "# element_ps: A to AD, mean of both edges. removal_ps: midway between the widest pulse removed",
             "# and the narrowest passed, of either polarity. dead_band_ps: removal_ps less element_ps, the",
             "# overlap that the guard gate needs.",
             f'corner = "{corner_name}"',
             f"wire_ff = {wire_ff}",
             "",
             "[sizes]"]
    for group, values in sizes.items():
        lines.append(f"{group} = {{ {', '.join(f'{key} = {chr(34)}{value}{chr(34)}' for key, value in values.items())} }}")
    for stages in STAGES:
        rows = sorted((Decimal(length), figures) for (count, length), figures in results.items() if count == stages)
        lines += ["", "[[chain]]", f"stages = {stages}",
                  f"l = [{', '.join(f'{chr(34)}{length}{chr(34)}' for length, _ in rows)}]"]
        for name in MEASURES + ("dead_band_ps",):
            values = [figures["removal_ps"] - figures["element_ps"] if name == "dead_band_ps" else figures[name]
                      for _, figures in rows]
            lines.append(f"{name} = [{', '.join(f'{value:.1f}' for value in values)}]")
    return "\n".join(lines) + "\n"


def fit(params_by_cell, corner, rails, kit_root, wire_ff, folder, table, jobs):
    """Each filter's chain from the table, simulated again: {cell: (stages, l, removal_ps)}."""
    chosen = {cell: guardgate.delay_chain(params, table) for cell, params in params_by_cell.items()}
    work = [(params_by_cell[cell], stages, str(length), corner, rails, kit_root, wire_ff, Path(folder) / "fit")
            for cell, (stages, length) in chosen.items()]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(point, work))
    return {cell: (stages, length, figures) for cell, (stages, length, figures) in zip(chosen, done)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="calibrate the guard-gate filter's delay chains at "
                                     f"{CORNER} and write {TABLE.relative_to(PARAMETERS.parent)}")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--out", default="build/calibrate")
    parser.add_argument("--table", default=str(TABLE))
    # 0.2 fF brings the schematic of kb_ggf_180, whose window about δ is the narrowest, to its extraction
    parser.add_argument("--wire-ff", type=float, default=0.2, help="capacitance on each node that a stage drives, fF")
    parser.add_argument("--check", action="store_true", help="only simulate each kb_ggf cell's chain from the table")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        kit_root = pdk_root()
        config = read_config(args.config)
        corner = dict(config["corners"][CORNER], name=CORNER)
        rails = voltages(config, CORNER, "isolated")
        cells = sorted(path.stem for path in PARAMETERS.glob("kb_ggf_*.toml"))
        if not cells:
            raise CalibrationError(f"no kb_ggf parameter set in {PARAMETERS}")
        params_by_cell = {cell: read_toml(PARAMETERS / f"{cell}.toml", CellError, cell) for cell in cells}
        sizes = {cell: sizes_of(params) for cell, params in params_by_cell.items()}
        if len({repr(value) for value in sizes.values()}) != 1:
            raise CalibrationError(f"the kb_ggf parameter sets differ in their sizes: {sizes}")
        params = params_by_cell[cells[0]]
        if not args.check:
            work = [(params, stages, length, corner, rails, kit_root, args.wire_ff, args.out)
                    for stages in STAGES for length in LENGTHS]
            with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                results = {(stages, length): figures for stages, length, figures in pool.map(point, work)}
            text = table_text(params, CORNER, corner, args.wire_ff, results)
            Path(args.table).write_text(text)
            print(f"calibrate: {len(results)} chains at {CORNER} in {args.table}")
        table = read_table(args.table)
        worst = 0.0
        for cell, (stages, length, figures) in fit(params_by_cell, corner, rails, kit_root, table["wire_ff"],
                                                   args.out, table, args.jobs).items():
            delta = params_by_cell[cell]["delta_ps"]
            error = (figures["removal_ps"] / delta - 1) * 100
            worst = max(worst, abs(error))
            print(f"calibrate: {cell}: {stages} stages at l {length} um, removal {figures['removal_ps']:.1f} ps "
                  f"({error:+.2f} % of {delta} ps), widest removed "
                  f"{min(figures['high_removed_ps'], figures['low_removed_ps']):.1f} ps, narrowest passed "
                  f"{max(figures['high_passed_ps'], figures['low_passed_ps']):.1f} ps, element "
                  f"{figures['element_ps']:.1f} ps")
    except (CalibrationError, CharError, CellError, ConfigError, KeyError) as error:
        print(f"calibrate: ERROR {error}", file=sys.stderr)
        return 2
    if worst > FIT_PCT:
        print(f"calibrate: a chain from the table misses its δ by {worst:.2f} %, over {FIT_PCT} %")
        return 1
    print(f"calibrate: every chain within {worst:.2f} % of its δ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
