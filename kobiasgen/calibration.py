from decimal import Decimal, InvalidOperation
from pathlib import Path

from .rules import read_toml

TABLE = Path(__file__).resolve().parents[1] / "cells" / "calibration" / "delay.toml"
RANGE_PS = (100, 1000)
MEASURES = ("element_ps", "removal_ps")   # A to AD delay, and the filter's removal width
GRID = Decimal("0.005")


class CalibrationError(ValueError):
    pass


def delta_of(base, params):
    """δ in ps: a whole number inside RANGE_PS that the cell's name carries."""
    value = params.get("delta_ps")
    if isinstance(value, bool) or not isinstance(value, int):
        raise CalibrationError(f"{base}: delta_ps must be a whole number of ps, got {value!r}")
    low, high = RANGE_PS
    if not low <= value <= high:
        raise CalibrationError(f"{base}: delta_ps = {value} ps is outside the supported range of {low} to {high} ps")
    if not base.endswith(f"_{value}"):
        raise CalibrationError(f"{base}: the name must end in _{value}, its δ in ps")
    return value


def _decimal(text, where):
    try:
        if not isinstance(text, str):
            raise TypeError
        value = Decimal(text)
    except (TypeError, InvalidOperation):
        raise CalibrationError(f"{where}: {text!r} is not a quoted decimal") from None
    if not value.is_finite() or value <= 0:
        raise CalibrationError(f"{where}: {text!r} must be positive")
    return value


def read_table(path=TABLE):
    """The table, each chain's lengths and measures checked: same count, increasing, finite."""
    table = read_toml(path, CalibrationError, "delay calibration")
    chains = table.get("chain")
    if not isinstance(chains, list) or not chains:
        raise CalibrationError(f"{path}: no [[chain]] entries")
    for key in ("corner", "sizes"):
        if key not in table:
            raise CalibrationError(f"{path}: no {key}")
    seen = set()
    for chain in chains:
        stages = chain.get("stages")
        if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2 or stages % 2:
            raise CalibrationError(f"{path}: stages {stages!r} is not an even count of at least 2")
        if stages in seen:
            raise CalibrationError(f"{path}: stages {stages} appears twice")
        seen.add(stages)
        lengths = [_decimal(text, f"{path}: stages {stages} l") for text in chain.get("l", [])]
        if len(lengths) < 2 or lengths != sorted(set(lengths)):
            raise CalibrationError(f"{path}: stages {stages}: l must hold two or more increasing lengths")
        chain["l"] = lengths
        for measure in MEASURES:
            values = chain.get(measure)
            if not isinstance(values, list) or len(values) != len(lengths):
                raise CalibrationError(f"{path}: stages {stages}: {measure} needs one value per length")
            if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
                raise CalibrationError(f"{path}: stages {stages}: {measure} holds a value that is not a number")
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise CalibrationError(f"{path}: stages {stages}: {measure} does not grow with l")
    table["chain"] = sorted(chains, key=lambda chain: chain["stages"])
    return table


def check_sizes(base, params, table):
    """The cell's fixed sizes must be those the table was run with."""
    for group, sizes in table["sizes"].items():
        if params.get(group) != sizes:
            raise CalibrationError(f"{base}: {group} = {params.get(group)!r} differs from the calibration's "
                                   f"{sizes!r}; run python3 -m kobiasgen.calibrate again")


def chain(delta_ps, measure="removal_ps", table=None):
    """(stages, l) for delta_ps: the fewest stages whose lengths reach it, l interpolated and put on the grid."""
    if measure not in MEASURES:
        raise CalibrationError(f"measure {measure!r} is not one of {', '.join(MEASURES)}")
    table = table or read_table()
    for entry in table["chain"]:
        lengths, values = entry["l"], entry[measure]
        if not values[0] <= delta_ps <= values[-1]:
            continue
        for (l0, v0), (l1, v1) in zip(zip(lengths, values), zip(lengths[1:], values[1:])):
            if v0 <= delta_ps <= v1:
                share = Decimal(str((delta_ps - v0) / (v1 - v0)))
                length = l0 + (l1 - l0) * share
                return entry["stages"], (length / GRID).to_integral_value() * GRID
    reach = ", ".join(f"{entry['stages']} stages {entry[measure][0]:.0f} to {entry[measure][-1]:.0f} ps"
                      for entry in table["chain"])
    raise CalibrationError(f"{delta_ps} ps lies outside every calibrated chain's {measure} ({reach})")
