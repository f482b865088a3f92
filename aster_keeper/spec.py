"""The specification: corners and bench constants.

Everything a bench needs from the specification is read from
signoff/aster.limits.toml, where each number is stated once: the
corners, and under [vars] the pulse, step and search constants.
"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

SPECIFICATION = Path("signoff/aster.limits.toml")


class SpecError(ValueError):
    """The specification cannot be read or lacks a value."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class PulseSpec:
    rise_s: float
    fall_s: float
    step_s: float
    low_c: float
    high_c: float
    scan_points: int
    bracket: float
    read_after_s: float
    charge_tolerance: float
    load_f: float


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"there is no specification {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} cannot be read: {error}") from error


def signoff_bench(error=SpecError):
    """What signoff gives a [[bench]] command: (corner, netlist, header file, run folder).

    Raises error when a variable is missing or signoff's supply is not the corner's.
    """
    import os
    try:
        corner_name = os.environ["SIGNOFF_CORNER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header_file = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise error(f"the signoff bench needs {missing} in its environment") from missing
    found = corner(corner_name)
    if abs(found.vdd - float(os.environ.get("SIGNOFF_VDD", "nan"))) > 1e-9:
        raise error(f"signoff's vdd {os.environ.get('SIGNOFF_VDD')} is not corner {corner_name}'s {found.vdd}")
    return found, netlist, header_file, folder


def corners(path=SPECIFICATION):
    """The specification's corners, in its order."""
    found = []
    for entry in _read(path).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise SpecError(f"a corner of {path} has no {error}") from error
    if not found:
        raise SpecError(f"{path} names no corner")
    return found


def corner(name, path=SPECIFICATION):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpecError(f"{path} has no corner {name}")


def pulse(path=SPECIFICATION):
    """The critical-charge bench's constants."""
    values = _read(path).get("vars", {})
    names = ("pulse_rise_ps", "pulse_fall_ps", "pulse_step_ps", "search_low_fC", "search_high_fC",
             "search_scan_points", "search_bracket_pct", "read_after_ns", "charge_tolerance_pct", "output_load_fF")
    missing = [name for name in names if name not in values]
    if missing:
        raise SpecError(f"{path} [vars] lacks {', '.join(missing)}")
    try:
        number = {name: float(values[name]) for name in names}
    except (TypeError, ValueError) as error:
        raise SpecError(f"{path} [vars] holds a value that is not a number: {error}") from error
    return PulseSpec(
        rise_s=number["pulse_rise_ps"] * 1e-12,
        fall_s=number["pulse_fall_ps"] * 1e-12,
        step_s=number["pulse_step_ps"] * 1e-12,
        low_c=number["search_low_fC"] * 1e-15,
        high_c=number["search_high_fC"] * 1e-15,
        scan_points=int(number["search_scan_points"]),
        bracket=number["search_bracket_pct"] / 100,
        read_after_s=number["read_after_ns"] * 1e-9,
        charge_tolerance=number["charge_tolerance_pct"] / 100,
        load_f=number["output_load_fF"] * 1e-15,
    )
