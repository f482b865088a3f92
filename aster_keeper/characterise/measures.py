"""Characteriser measures: energy windows, constraint searches and pin capacitance.

The bottom of the characteriser package, beside the bench: what a job
makes of its waveforms, for every kind of cell.
"""

import math
from dataclasses import dataclass

from aster_keeper import waves
from aster_keeper.characterise.bench import (DELAY_PUSH_OUT, END_SPAN, NEAR, RESOLUTION, SEARCH_STEPS, SETTLED,
                                             SETTLED_SHARE, CharacteriseError)

# energy
# A rising Q draws its load's C V2 from the supply, half stored and half spent in the
# pull-up; rise_power is what is left, and fall_power is all that a falling Q draws.
# Each window runs from the start of its input edge to the start of the next edge. The
# supply current of the state held at the window's end, at its own operating point (the
# leakage job's), is taken off over the whole window when the Liberty is assembled. In
# a window where Q moves, the current left at the window's end beyond that leakage must
# lie within SETTLED_SHARE of the window's mean current, or a node is still moving and
# the cell fails. A window where Q holds (an input edge's own energy) is measured the
# same way, and where its end lies past that share the characteriser says so and goes
# on: aster_latch_cascst_1's stack nodes charge in subthreshold after such an edge,
# with a tail that stays near 1% of the window's mean current at any window length.


@dataclass(frozen=True)
class Window:
    """The supply's energy in one window, before the held state's leakage is taken off."""
    energy: float          # J, less the load's C V2 where Q rises
    duration: float        # s
    state: str             # the state held at the window's end, as a Liberty condition
    end_current: float     # mean supply current over the window's last END_SPAN (A, as ngspice signs it)
    mean_current: float    # mean magnitude of the supply current over the window (A)
    where: str             # the window's edge, for messages
    output_moves: bool = True  # Q moves in the window; False for an input edge that leaves Q as it is


def window(wave, vdd, start, stop, state, where, load_energy=0.0, output_moves=True) -> Window:
    """One energy window of a transient."""
    if stop - start <= END_SPAN:
        raise CharacteriseError(f"{where}: the window of {(stop - start) * 1e12:.1f} ps is too short to read its end")
    magnitude = waves.Waves(wave.time, {"abs": [abs(value) for value in wave["i(vsupply)"]]})
    return Window(energy=-vdd * waves.integral(wave, "i(vsupply)", start, stop) - load_energy,
                  duration=stop - start, state=state,
                  end_current=waves.integral(wave, "i(vsupply)", stop - END_SPAN, stop) / END_SPAN,
                  mean_current=waves.integral(magnitude, "abs", start, stop) / (stop - start), where=where,
                  output_moves=output_moves)


def net_energy(found: Window, supply: dict, vdd) -> float:
    """A window's energy less its held state's leakage over it (J); fails where the window has not settled.

    supply maps each held state to its supply current at the operating point (A, as ngspice signs it).
    """
    if not isinstance(found, Window):
        raise CharacteriseError(f"an energy must be a measured window, not {found!r}")
    left = end_share(found, supply)
    if left > SETTLED_SHARE:
        message = (f"{found.where}: {left:.2%} of the window's mean current still flows at its end beyond the "
                   f"leakage of {found.state}")
        if found.output_moves:
            raise CharacteriseError(f"{message}, more than {SETTLED_SHARE:.0%}; a node is still moving")
        print(f"  note: {message}; Q holds in this window, so it stands", flush=True)
    return found.energy + vdd * supply[found.state] * found.duration


def end_share(found: Window, supply: dict) -> float:
    """The current left at a window's end beyond its held state's leakage, as a share of its mean current."""
    if found.state not in supply:
        raise CharacteriseError(f"{found.where}: no operating point of the state {found.state} held at its end")
    return abs(found.end_current - supply[found.state]) / found.mean_current



# searches

def boundary(margin, low, high, resolution=RESOLUTION, steps=SEARCH_STEPS, widen=4):
    """Least value in (low, high] at which margin() is at most 0, to within resolution.

    margin(x) is at most 0 where the cell works and above 0 where it fails;
    it is infinite where nothing can be measured. The lower end must fail
    and the upper end work; where one does not, the bracket moves past it
    and doubles, at most widen times. The bracket is halved until it is
    narrower than NEAR with finite margins at both ends; then the next
    point is interpolated between the ends' margins (regula falsi, Illinois
    variant), and where it would land within resolution of the end that
    moved last, it is put one resolution past that end, so that the
    bracket closes from both sides.
    """
    low_margin, high_margin = None, None
    for _ in range(widen + 1):
        low_margin = margin(low)
        if low_margin > 0:
            break
        width = high - low
        high, high_margin = low, low_margin
        low -= 2 * width
    else:
        raise CharacteriseError(f"the search's lower end {low:.4e} s still works after {widen} widenings")
    if high_margin is None:
        for _ in range(widen + 1):
            high_margin = margin(high)
            if high_margin <= 0:
                break
            width = high - low
            low, low_margin = high, high_margin
            high += 2 * width
        else:
            raise CharacteriseError(f"the search's upper end {high:.4e} s still fails after {widen} widenings")
    moved = 0    # +1: the upper end moved last, -1: the lower end
    for _ in range(steps):
        width = high - low
        if width <= resolution:
            return high
        if width > NEAR or math.isinf(low_margin) or math.isinf(high_margin):
            point = (low + high) / 2
        else:
            point = low + width * low_margin / (low_margin - high_margin)
            if moved > 0 and high - point < resolution:
                point = high - resolution
            elif moved < 0 and point - low < resolution:
                point = low + resolution
            point = min(max(point, low + resolution / 4), high - resolution / 4)
        found = margin(point)
        if found <= 0:
            if moved > 0:
                low_margin /= 2
            high, high_margin, moved = point, found, 1
        else:
            if moved < 0:
                high_margin /= 2
            low, low_margin, moved = point, found, -1
    raise CharacteriseError(f"the search did not narrow to {resolution:.1e} s in {steps} steps")


def bisect(works, low, high, resolution=RESOLUTION, steps=SEARCH_STEPS, widen=4):
    """Least value in (low, high] at which works() holds, by halving alone."""
    return boundary(lambda value: 0.0 if works(value) else math.inf, low, high, resolution, steps, widen)


def delay_margin(delay, reference):
    """How far a delay lies over its limit, in shares of the reference delay."""
    return delay / reference - (1 + DELAY_PUSH_OUT)


def taken(wave, at, vdd, rising):
    """Q has settled at the new value."""
    final = waves.value_at(wave, "v(q)", at)
    return final >= SETTLED * vdd if rising else final <= (1 - SETTLED) * vdd


def least_pulse(margin, ramp) -> "Constraint":
    """Least pulse width at which margin() is at most 0, searched from the ramp's own width up.

    A pulse is no shorter than its own edges, so the search's floor is the
    ramp; where the cell already works there, the result is that floor,
    marked as a bound.
    """
    shortest = margin(ramp)
    if shortest <= 0:
        return Constraint(ramp, floor=True)
    return Constraint(boundary(lambda width: shortest if width == ramp else margin(width), ramp, ramp + 3e-9))


@dataclass(frozen=True)
class Constraint:
    """A constraint search's result (s). At its floor the cell already works at the narrowest pulse that the
    ramps allow, so the value is an upper bound on the cell's true least pulse, not a boundary."""
    value: float
    floor: bool = False



# capacitance

def pin_capacitance(figures: dict) -> dict:
    """Liberty's capacitances of a pin from its charges over swing in each side state (F).

    A timing tool takes one load for the net that drives the pin, so each
    figure is the larger over the side states: for D of a latch with no
    input buffer, the transparent state's.
    """
    rise, fall = figures["rise"], figures["fall"]
    if not rise or len(rise) != len(fall):
        raise CharacteriseError(f"pin capacitance needs a rise and a fall in each side state, not {figures}")
    both = [(r + f) / 2 for r, f in zip(rise, fall)]
    return dict(capacitance=max(both), rise_capacitance=max(rise), fall_capacitance=max(fall))

