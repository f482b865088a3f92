"""Waveforms written by ngspice, and what is measured on them.

A transient writes its probes with ``wrdata`` (one time column, then one
column per probe). Delays are taken between 50% crossings and slews
between the 20% and 80% crossings, with linear interpolation between
samples, as the kit's Liberty files define them. A crossing that is not
there raises MeasureError; a file that is short or garbled raises too.
"""

import math
from dataclasses import dataclass
from pathlib import Path


class MeasureError(RuntimeError):
    """A measurement that cannot be made on the waveform."""


@dataclass
class Waves:
    time: list
    columns: dict          # probe name -> list of values

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"the waveform has no probe {name}")
        return self.columns[name]


def read(path: Path, probes, end: float) -> Waves:
    """A wrdata file with one shared time column; it must reach end."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no waveform {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 1 + len(probes):
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {1 + len(probes)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number} does not parse: {line.strip()}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    time = [row[0] for row in rows]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path} goes back in time")
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path} stops at {time[-1]:.4e} s, before {end:.4e} s")
    return Waves(time, {probe: [row[1 + k] for row in rows] for k, probe in enumerate(probes)})


def crossing(time, values, level, rising: bool, after: float = -math.inf, nth: int = 1) -> float:
    """Time of the nth crossing of level in one direction after a time, interpolated."""
    found = 0
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        a, b = values[k - 1], values[k]
        crossed = (a < level <= b) if rising else (a > level >= b)
        if crossed:
            found += 1
            if found == nth:
                t0, t1 = time[k - 1], time[k]
                return t0 + (t1 - t0) * (level - a) / (b - a)
    direction = "rising" if rising else "falling"
    raise MeasureError(f"the waveform never crosses {level:.4g} {direction} after {after:.4e} s")


def delay(waves: Waves, source: str, target: str, vdd: float, source_rising: bool, target_rising: bool,
          after: float = -math.inf) -> float:
    """50% of the source to 50% of the target; both crossings are the first after a time.

    The target is searched from the same time as the source, so a delay
    that comes out negative (a light load under a slow input) is measured.
    """
    start = crossing(waves.time, waves[source], vdd / 2, source_rising, after)
    return crossing(waves.time, waves[target], vdd / 2, target_rising, after) - start


def slew(waves: Waves, probe: str, vdd: float, rising: bool, after: float = -math.inf) -> float:
    """20% to 80% of a rising edge, or 80% to 20% of a falling one."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if rising:
        first = crossing(waves.time, waves[probe], low, True, after)
        return crossing(waves.time, waves[probe], high, True, first) - first
    first = crossing(waves.time, waves[probe], high, False, after)
    return crossing(waves.time, waves[probe], low, False, first) - first


def value_at(waves: Waves, probe: str, when: float) -> float:
    time, values = waves.time, waves[probe]
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4e} s is outside the waveform")
    for k in range(1, len(time)):
        if time[k] >= when:
            t0, t1 = time[k - 1], time[k]
            return values[k] if t1 == t0 else values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0)
    return values[-1]


def integral(waves: Waves, probe: str, start: float, stop: float) -> float:
    """Trapezoidal integral of a probe over a window inside the waveform."""
    time, values = waves.time, waves[probe]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4e} to {stop:.4e} s is not inside the waveform")
    total = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        slope = (values[k] - values[k - 1]) / (time[k] - time[k - 1])
        v0 = values[k - 1] + slope * (t0 - time[k - 1])
        v1 = values[k - 1] + slope * (t1 - time[k - 1])
        total += (v0 + v1) / 2 * (t1 - t0)
    return total


def excursion(waves: Waves, probe: str, held: float, start: float, stop: float) -> float:
    """Largest distance of a probe from a held level within a window inside the waveform.

    The window's ends are interpolated, so a window between two samples
    still has a value; a window outside the waveform raises.
    """
    time, values = waves.time, waves[probe]
    if start < time[0] or stop > time[-1] or stop < start:
        raise MeasureError(f"the window {start:.4e} to {stop:.4e} s is not inside the waveform")
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    inside += [value_at(waves, probe, start), value_at(waves, probe, stop)]
    return max(abs(v - held) for v in inside)
