"""Characteriser: measurements on stored waveforms, searches, selections."""

import math
import os
import re
from pathlib import Path

import pytest

from aster_keeper import characterise, liberty, waves

PROBES = characterise.PROBES


def ramp_file(path, extra_rows=()):
    """v(d) rises 0 to 1.2 V over 1 to 2 ns; v(q) falls 1.2 to 0 V over 1.5 to 2.5 ns.

    Samples every 0.1 ns, and two more 1 fs either side of v(q)'s 50% crossing at 2.0 ns.
    """
    times = sorted({round(k * 0.1e-9, 15) for k in range(41)} | {2.0e-9 - 1e-15, 2.0e-9 + 1e-15})
    rows = []
    for t in times:
        d = min(max((t - 1e-9) / 1e-9, 0), 1) * 1.2
        q = (1 - min(max((t - 1.5e-9) / 1e-9, 0), 1)) * 1.2
        rows.append(f"{t:.15e} {d:.12e} 1.2 {q:.12e} -1e-07 0 0")
    path.write_text("\n".join(rows + list(extra_rows)) + "\n")
    return path


def test_delay_and_slew_known_answer(tmp_path):
    wave = waves.read(ramp_file(tmp_path / "ramp.txt"), PROBES, 4e-9)
    # d crosses 0.6 V at 1.5 ns, q at 2.0 ns; q's 80% (0.96 V) at 1.7 ns, 20% (0.24 V) at 2.3 ns
    assert waves.delay(wave, "v(d)", "v(q)", 1.2, True, False) == pytest.approx(0.5e-9, abs=1e-15)
    assert waves.slew(wave, "v(q)", 1.2, False) == pytest.approx(0.6e-9, abs=1e-15)
    assert waves.slew(wave, "v(d)", 1.2, True) == pytest.approx(0.6e-9, abs=1e-15)


def test_crossing_just_past_a_sample():
    time = [0.0, 1.0, 2.0]
    assert waves.crossing(time, [0.0, 0.599999, 1.2], 0.6, True) == pytest.approx(1.0 + 1e-6 / 0.600001, rel=1e-9)
    assert waves.crossing(time, [0.0, 0.600001, 1.2], 0.6, True) == pytest.approx(1.0 - 1e-6 / 0.600001, rel=1e-6)
    # exactly on a sample counts as crossing there
    assert waves.crossing(time, [0.0, 0.6, 1.2], 0.6, True) == pytest.approx(1.0)


def test_never_crosses_fails(tmp_path):
    wave = waves.read(ramp_file(tmp_path / "ramp.txt"), PROBES, 4e-9)
    with pytest.raises(waves.MeasureError, match="never crosses"):
        waves.delay(wave, "v(d)", "v(q)", 1.2, True, True)
    with pytest.raises(waves.MeasureError, match="never crosses"):
        waves.slew(wave, "v(gate)", 1.2, True)
    with pytest.raises(waves.MeasureError, match="never crosses"):
        waves.crossing([0.0, 1.0], [0.0, 0.5999], 0.6, True)


@pytest.mark.parametrize("row, message", [
    ("4.1e-09 0 1.2 0 0 0", "columns"),
    ("4.1e-09 0 1.2 0 0 x 0", "does not parse"),
    ("4.1e-09 0 1.2 nan 0 0 0", "not finite"),
    ("3.9e-09 0 1.2 0 0 0 0", "back in time"),
])
def test_garbled_waveform_fails(tmp_path, row, message):
    with pytest.raises(waves.MeasureError, match=message):
        waves.read(ramp_file(tmp_path / "ramp.txt", [row]), PROBES, 4e-9)


def test_short_or_missing_waveform_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="stops at"):
        waves.read(ramp_file(tmp_path / "ramp.txt"), PROBES, 5e-9)
    with pytest.raises(waves.MeasureError, match="wrote no waveform"):
        waves.read(tmp_path / "none.txt", PROBES, 4e-9)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(waves.MeasureError, match="holds no waveform"):
        waves.read(tmp_path / "empty.txt", PROBES, 4e-9)


def test_integral_and_excursion(tmp_path):
    wave = waves.read(ramp_file(tmp_path / "ramp.txt"), PROBES, 4e-9)
    # v(d) integrates to 0.6 V over its 1 ns ramp and 1.2 V over each ns after it
    assert waves.integral(wave, "v(d)", 0, 3e-9) == pytest.approx(0.6e-9 + 1.2e-9, rel=1e-9)
    assert waves.excursion(wave, "v(q)", 1.2, 0, 1.9e-9) == pytest.approx(0.48, rel=1e-9)
    with pytest.raises(waves.MeasureError):
        waves.integral(wave, "v(d)", 0, 5e-9)


def test_excursion_window_past_the_end_fails(tmp_path):
    wave = waves.read(ramp_file(tmp_path / "ramp.txt"), PROBES, 4e-9)
    end = wave.time[-1]
    with pytest.raises(waves.MeasureError, match="not inside the waveform"):
        waves.excursion(wave, "v(q)", 1.2, end + 1e-12, end + 1e-9)
    with pytest.raises(waves.MeasureError, match="not inside the waveform"):
        waves.excursion(wave, "v(q)", 1.2, end - 1e-10, end + 1e-12)


def test_excursion_between_two_samples(tmp_path):
    wave = waves.read(ramp_file(tmp_path / "ramp.txt"), PROBES, 4e-9)
    start = (wave.time[1] + wave.time[2]) / 2
    expected = abs(waves.value_at(wave, "v(q)", start) - 1.2)
    assert waves.excursion(wave, "v(q)", 1.2, start, start) == pytest.approx(expected, rel=1e-9)


# the capture-boundary search

def test_boundary_just_past_its_limit():
    limit = 37.25e-12
    found = characterise.bisect(lambda gap: gap >= limit, -1e-9, 1e-9)
    print(f"limit {limit:.4e} s, found {found:.4e} s")
    assert limit <= found <= limit + characterise.RESOLUTION
    # a limit just past the found value moves it
    later = characterise.bisect(lambda gap: gap >= found + 0.6e-12, -1e-9, 1e-9)
    assert later > found


def test_undecided_search_fails():
    with pytest.raises(characterise.CharacteriseError, match="lower end"):
        characterise.bisect(lambda gap: True, -1e-9, 1e-9)
    with pytest.raises(characterise.CharacteriseError, match="upper end"):
        characterise.bisect(lambda gap: False, -1e-9, 1e-9)
    with pytest.raises(characterise.CharacteriseError, match="did not narrow"):
        characterise.bisect(lambda gap: gap >= 0, -1e-9, 1e-9, steps=5)


@pytest.mark.parametrize("first, second", [(68.7e-12, 70.1e-12), (70.1e-12, 68.7e-12)])
def test_larger_in_both_orders(first, second):
    assert characterise.larger(first, second) == 70.1e-12


# GATE's least pulse (s) by (transition ns, rising Q): the falling pulse is the longer
# at the fast transition, the rising pulse at the slow one
PULSES = {(0.0186, True): 50e-12, (0.0186, False): 70e-12, (1.263, True): 2.2e-9, (1.263, False): 2.1e-9}
# supply current of each held state at its operating point (A, as ngspice signs a delivering source)
STANDING = -1e-9


def made_up_window(energy, state):
    """A settled window of 2 ns whose energy is given in J, before its leakage comes off."""
    return characterise.Window(energy + 1.2 * -STANDING * 2e-9, 2e-9, state, STANDING, 1e-6, "made up")


def made_up_result(job):
    """A round result of one latch job, shaped as characterise's job returns it."""
    kind = job[0]
    if kind in ("combinational", "clocked"):
        return {load: {"cell_rise": 100e-12, "rise_transition": 50e-12, "cell_fall": 90e-12,
                       "fall_transition": 40e-12, "rise_power": made_up_window(2e-15, "D&GATE&Q"),
                       "fall_power": made_up_window(3e-15, "!D&GATE&!Q")}
                for load in characterise.LOADS}
    if kind in ("setup", "hold"):
        return 30e-12 if job[3] else 20e-12
    if kind == "pulse":
        return characterise.Constraint(PULSES[job[1:]])
    if kind == "passive":
        return {("D", "rise"): made_up_window(1e-15, "D&!GATE&!Q"), ("D", "fall"): made_up_window(2e-15, "!D&!GATE&Q"),
                ("GATE", "fall"): made_up_window(3e-15, "!D&!GATE&!Q"),
                ("GATE", "rise"): made_up_window(4e-15, "!D&GATE&!Q")}
    if kind == "inputs":
        return {pin: {"rise": [1e-15, 2e-15], "fall": [1e-15, 2e-15]} for pin in ("D", "GATE")}
    if kind == "leakage":
        states = [("!D&!GATE&!Q", 10.0), ("D&!GATE&!Q", 20.0), ("!D&GATE&!Q", 30.0),
                  ("!D&!GATE&Q", 40.0), ("D&!GATE&Q", 50.0), ("D&GATE&Q", 60.0)]
        return {"states": states, "supply": {when: STANDING for when, _ in states}}
    raise AssertionError(f"no made-up result for job {job}")


def made_up_text():
    results = [(job, made_up_result(job), 1) for job in characterise.jobs()]
    cell = characterise.latch_cell("case_latch", 10.0, results, 1.2)
    return liberty.write_library(liberty.Library("case_library", "typ", 25.0, 1.2, [cell]), "test_characterise")


def test_pulse_width_takes_the_larger_edge():
    text = made_up_text()
    table = liberty.table_at(text, "case_latch", "GATE", "GATE", "min_pulse_width", "rise_constraint")
    widths = dict(zip(table.index_1, table.values[0]))
    print(f"min_pulse_width of GATE by transition (ns): {widths}", flush=True)
    assert table.index_2 is None and len(table.values) == 1
    assert table.index_1 == characterise.PULSE_TRANSITIONS == [0.0186, 1.263]
    assert widths[0.0186] == pytest.approx(0.07, rel=1e-9)
    assert widths[1.263] == pytest.approx(2.2, rel=1e-9)


def internal_power(text, pin):
    cell = next(g for g in liberty.parse(text).groups if g.kind == "cell")
    group = next(g for g in cell.groups if g.kind == "pin" and g.arguments == [pin])
    return [(g.attribute("related_pin"), g.attribute("when"),
             {t.kind: t.attributes["values"] for t in g.groups}) for g in group.groups if g.kind == "internal_power"]


def test_input_pins_carry_only_edges_that_leave_q():
    """GATE's fall never moves Q and is always priced; its rise only while Q equals D; D only while GATE is low."""
    text = made_up_text()
    gate, data = internal_power(text, "GATE"), internal_power(text, "D")
    print(f"GATE: {gate}\nD: {data}", flush=True)
    assert [(related, when) for related, when, _ in gate] == [(None, None), (None, "D&Q | !D&!Q")]
    assert gate[0][2]["rise_power"] == [["0"]] and gate[0][2]["fall_power"] != [["0"]]
    assert gate[1][2]["rise_power"] != [["0"]] and gate[1][2]["fall_power"] == [["0"]]
    assert [(related, when) for related, when, _ in data] == [(None, "!GATE")]


def test_energy_less_its_leakage():
    """3 fJ in 2 ns with 1 nA standing at 1.2 V: 2.4 aJ of leakage comes off."""
    supply = {"!D&GATE&!Q": -1e-9}
    found = characterise.Window(3e-15, 2e-9, "!D&GATE&!Q", -1e-9, 1e-6, "case")
    assert characterise.net_energy(found, supply, 1.2) == pytest.approx(3e-15 - 1.2 * 1e-9 * 2e-9, rel=1e-12)


@pytest.mark.parametrize("left, fails", [(0.99e-8, False), (1.01e-8, True), (-1.01e-8, True)])
def test_window_that_has_not_settled_fails(left, fails):
    """1% of a 1 uA mean is 10 nA; the current beyond the leakage at the window's end is judged."""
    supply = {"state": -1e-9}
    found = characterise.Window(3e-15, 2e-9, "state", -1e-9 + left, 1e-6, "case")
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="still moving"):
            characterise.net_energy(found, supply, 1.2)
    else:
        characterise.net_energy(found, supply, 1.2)


def test_window_where_q_holds_is_noted_past_the_share(capsys):
    """An input edge that leaves Q as it is, with 1.01% left at its end: the energy stands and the run says so."""
    supply = {"state": -1e-9}
    found = characterise.Window(3e-15, 2e-9, "state", -1e-9 + 1.01e-8, 1e-6, "case", output_moves=False)
    assert characterise.net_energy(found, supply, 1.2) == pytest.approx(3e-15 - 1.2 * 1e-9 * 2e-9, rel=1e-12)
    assert "note: case: 1.01% of the window's mean current" in capsys.readouterr().out


def test_window_without_its_state_or_measure_fails():
    found = characterise.Window(3e-15, 2e-9, "state", -1e-9, 1e-6, "case")
    with pytest.raises(characterise.CharacteriseError, match="no operating point"):
        characterise.net_energy(found, {"other": -1e-9}, 1.2)
    with pytest.raises(characterise.CharacteriseError, match="measured window"):
        characterise.net_energy(3e-15, {"state": -1e-9}, 1.2)


def test_window_reads_its_energy_and_end():
    """A supply that delivers 10 uA for 1 ns, then 1 nA: 12 fJ at 1.2 V, and the end reads the 1 nA."""
    time = [0.0, 1e-9, 1.001e-9, 3e-9]
    current = [-10e-6, -10e-6, -1e-9, -1e-9]
    wave = waves.Waves(time, {"i(vsupply)": current})
    found = characterise.window(wave, 1.2, 0.0, 3e-9, "state", "case")
    print(found, flush=True)
    assert found.energy == pytest.approx(1.2 * (10e-6 * 1.0005e-9 + 1e-9 * 1.9995e-9), rel=1e-3)
    assert found.end_current == pytest.approx(-1e-9)
    assert found.duration == pytest.approx(3e-9)
    with pytest.raises(characterise.CharacteriseError, match="too short"):
        characterise.window(wave, 1.2, 2.98e-9, 3e-9, "state", "case")


def test_window_grows_with_the_load():
    assert characterise.output_phase(0.0186, 0.001) < characterise.output_phase(0.0186, 0.108)
    assert characterise.output_phase(0.0186, 0.108) - characterise.phase(0.0186) == pytest.approx(2.16e-9)


# the pulse-width search at its floor

def test_pulse_search_at_its_floor_says_so():
    """A cell that works at the narrowest pulse the ramp allows gives that pulse as a bound."""
    ramp = 2.105e-9
    found = characterise.least_pulse(lambda width: -0.05, ramp)
    print(f"at the floor: {found}", flush=True)
    assert found == characterise.Constraint(ramp, floor=True)
    inside = characterise.least_pulse(lambda width: 0.0 if width >= ramp + 0.3e-9 else 0.2, ramp)
    print(f"inside: {inside}", flush=True)
    assert not inside.floor and ramp + 0.3e-9 <= inside.value <= ramp + 0.3e-9 + characterise.RESOLUTION


# stimulus

def test_pwl_points():
    text = characterise.pwl(0, [characterise.Edge("d", 1e-9, True, 0.06e-9)], 1.2)
    assert text == "0.000000e+00 0 9.500000e-10 0 1.050000e-09 1.2"


def test_pwl_refuses_bad_edges():
    with pytest.raises(characterise.CharacteriseError, match="from the same level"):
        characterise.pwl(1, [characterise.Edge("d", 1e-9, True, 0.06e-9)], 1.2)
    with pytest.raises(characterise.CharacteriseError, match="overlap"):
        characterise.pwl(0, [characterise.Edge("d", 1e-9, True, 0.6e-9), characterise.Edge("d", 1.2e-9, False, 0.6e-9)], 1.2)


# a second computation: GATE's pin capacitance against the gate area

def oxide(name):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    found = re.search(rf"toxo\s*=\s*'([0-9.e+-]+)\*sg13g2_lv_{name}_toxo'", kit.read_text())
    assert found, f"no toxo for {name} in {kit}"
    return float(found[1])


def test_gate_capacitance_against_gate_area():
    """GATE drives one inverter, NMOS 0.50 um and PMOS 0.74 um wide, L = 0.13 um."""
    epsilon = 8.854e-12 * 3.9
    hand = (epsilon / oxide("nmos") * 0.50e-6 * 0.13e-6 + epsilon / oxide("pmos") * 0.74e-6 * 0.13e-6)
    text = Path("lib/aster_typ_1p20V_25C.lib").read_text()
    cell = [g for g in liberty.parse(text).groups if g.kind == "cell" and g.arguments == ["aster_latch_ref_1"]][0]
    pin = [g for g in cell.groups if g.kind == "pin" and g.arguments == ["GATE"]][0]
    stated = float(pin.attributes["capacitance"][0]) * 1e-12
    print(f"GATE: Liberty {stated * 1e15:.3f} fF, hand calculation Cox W L {hand * 1e15:.3f} fF")
    assert 0.8 * hand <= stated <= 1.25 * hand


def test_search_widens_a_lower_end_that_works():
    limit = -0.3e-9
    found = characterise.bisect(lambda gap: gap >= limit, -0.06e-9, 1e-9)
    assert limit <= found <= limit + characterise.RESOLUTION
    with pytest.raises(characterise.CharacteriseError, match="still works after 2 widenings"):
        characterise.bisect(lambda gap: gap >= -100e-9, -0.06e-9, 1e-9, widen=2)


# the interpolating constraint search

def linear(root, slope=1e9, calls=None):
    """A margin that falls through 0 at root, like a delay near its limit."""
    def margin(value):
        if calls is not None:
            calls.append(value)
        return slope * (root - value)
    return margin


@pytest.mark.parametrize("root", [37.25e-12, -412.6e-12, 0.9e-9])
def test_interpolated_search_finds_the_root(root):
    calls = []
    found = characterise.boundary(linear(root, calls=calls), -1e-9, 1e-9)
    print(f"root {root:.4e} s: found {found:.4e} s in {len(calls)} points")
    assert root <= found <= root + characterise.RESOLUTION
    assert len(calls) <= 13


def test_interpolated_search_just_past_its_limit():
    """A root just below a point that the search tries still leaves that point above the root."""
    first = characterise.boundary(linear(37.25e-12), -1e-9, 1e-9)
    later = characterise.boundary(linear(first + 0.6e-12), -1e-9, 1e-9)
    assert later >= first + 0.6e-12


def test_interpolated_search_over_a_region_that_cannot_be_measured():
    """Below 10 ps nothing is captured (infinite margin); the search halves there and still closes."""
    def margin(value):
        return math.inf if value < 10e-12 else 2e9 * (25e-12 - value)
    found = characterise.boundary(margin, -1e-9, 1e-9)
    assert 25e-12 <= found <= 26e-12


def test_interpolated_search_with_a_jump():
    """A disturbance that jumps from 10% to 90% of the supply (a flip) beside a smooth part."""
    def margin(value):
        if value < -150e-12:
            return 0.8
        return 0.1 * (-143.6e-12 - value) / 50e-12
    found = characterise.boundary(margin, -1e-9, 1e-9)
    assert -143.6e-12 <= found <= -142.6e-12


# stimulus of the constraint searches

@pytest.mark.parametrize("gap", [-5e-9, -0.4e-9, 0.0, 0.3e-9, 5e-9])
def test_both_edges_simulated_at_every_gap(gap):
    """Each ramp starts after the quiet lead-in, whatever the gap, so every bracket end is simulated."""
    first_ramp, second_ramp = 2.1e-9, 0.031e-9
    for ramps in ((first_ramp, second_ramp), (second_ramp, first_ramp)):
        first, second = characterise.edge_times(gap, *ramps)
        assert second - first == pytest.approx(gap, abs=1e-18)
        assert first - ramps[0] / 2 >= characterise.LEAD - 1e-18
        assert second - ramps[1] / 2 >= characterise.LEAD - 1e-18


# pin capacitance

@pytest.mark.parametrize("closed, transparent", [((1.4e-15, 1.5e-15), (6.1e-15, 6.2e-15)),
                                                 ((6.1e-15, 6.2e-15), (1.4e-15, 1.5e-15))])
def test_pin_capacitance_takes_the_larger_state_in_both_orders(closed, transparent):
    figures = {"rise": [closed[0], transparent[0]], "fall": [closed[1], transparent[1]]}
    found = characterise.pin_capacitance(figures)
    assert found["capacitance"] == pytest.approx(6.15e-15)
    assert found["rise_capacitance"] == pytest.approx(6.1e-15)
    assert found["fall_capacitance"] == pytest.approx(6.2e-15)


@pytest.mark.parametrize("figures", [{"rise": [], "fall": []}, {"rise": [1e-15, 2e-15], "fall": [1e-15]}])
def test_pin_capacitance_without_both_edges_fails(figures):
    with pytest.raises(characterise.CharacteriseError, match="needs a rise and a fall"):
        characterise.pin_capacitance(figures)


# a second computation: D's energy while the latch is closed

def pmos_model():
    """Junction and overlap parameters of sg13g2_lv_pmos_psp from the kit's model file."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    text = kit.read_text()
    block = text[text.index(".model sg13g2_lv_pmos_psp "):]
    block = block[:block.index(".model", 10)]
    found = {}
    for name in ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat",
                 "toxovo", "lov"):
        match = re.search(rf"\b{name}\s*=\s*'?([0-9.e+-]+)", block)
        assert match, f"no {name} in the PMOS model of {kit}"
        found[name] = float(match[1])
    return found


def junction_charge(capacitance, built_in, grading, swing):
    """Charge into a junction capacitance C0 / (1 + V / Vbi)^P as its reverse bias goes from 0 to swing."""
    return capacitance * built_in / (1 - grading) * ((1 + swing / built_in) ** (1 - grading) - 1)


def test_closed_latch_d_energy_against_junction_and_overlap_charge():
    """A falling D with GATE low draws from VDD the charge of what couples D to VDD-held nodes:

    the drain junction of T1's PMOS to its N-well, T1's PMOS gate overlap to
    clkb (held at VDD), and the wiring capacitance from D to VDD and clkb.
    Geometry and wiring come from the extracted netlist, junction and
    overlap parameters from the kit's PMOS model; the Liberty value is the
    fall_power of D when !GATE at 18.6 ps. A rise returns that charge, so
    its energy must be negative.
    """
    vdd = 1.2
    model = pmos_model()
    netlist = Path("build/extracted/aster_latch_ref_1.spice")
    assert netlist.is_file(), "run `make extract` first"
    area = perimeter = width = None
    wiring = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_pmos" and "D" in (words[1], words[3]):
            values = dict(word.split("=") for word in words[6:])
            side = "d" if words[1] == "D" else "s"
            scale = {"p": 1e-12, "u": 1e-6}
            area = float(values[f"a{side}"][:-1]) * scale[values[f"a{side}"][-1]]
            perimeter = float(values[f"p{side}"][:-1]) * scale[values[f"p{side}"][-1]]
            width = float(values["w"][:-1]) * 1e-6
            gate = words[2]
        elif line.startswith("Cw") and words[1] == "D" and words[2] in ("VDD", "clkb"):
            wiring += float(words[3])
    assert area and gate == "clkb"
    junction = (junction_charge(model["cjorbot"] * area, model["vbirbot"], model["pbot"], vdd)
                + junction_charge(model["cjorsti"] * (perimeter - width), model["vbirsti"], model["psti"], vdd)
                + junction_charge(model["cjorgat"] * width, model["vbirgat"], model["pgat"], vdd))
    overlap = 8.854e-12 * 3.9 / model["toxovo"] * model["lov"] * width * vdd
    hand = vdd * (junction + overlap + wiring * vdd)
    text = Path("lib/aster_typ_1p20V_25C.lib").read_text()
    cell = [g for g in liberty.parse(text).groups if g.kind == "cell" and g.arguments == ["aster_latch_ref_1"]][0]
    pin = [g for g in cell.groups if g.kind == "pin" and g.arguments == ["D"]][0]
    power = [g for g in pin.groups if g.kind == "internal_power" and g.attribute("when") == "!GATE"][0]
    tables = {g.kind: liberty.group_table(g, g.kind) for g in power.groups}
    fall = tables["fall_power"].values[0][0] * 1e-12
    rise = tables["rise_power"].values[0][0] * 1e-12
    print(f"D when !GATE at 18.6 ps: Liberty fall {fall * 1e15:.3f} fJ, rise {rise * 1e15:.3f} fJ; hand calculation "
          f"{hand * 1e15:.3f} fJ (junction {junction * 1e15:.3f} fC, overlap {overlap * 1e15:.3f} fC, "
          f"wiring {wiring * 1e15:.3f} fF)")
    assert 0.75 * hand <= fall <= 1.33 * hand
    assert -1.33 * hand <= rise <= -0.75 * hand


# leakage at the operating point

@pytest.mark.parametrize("stored, high, low", [(0, ("x2", "x4"), ("x1", "x3")), (1, ("x1", "x3"), ("x2", "x4"))])
def test_dice_operating_point_sets_all_four_nodes(stored, high, low):
    """Q, x4 and the other three nodes, at the levels of the stored value."""
    sets = characterise.node_sets("aster_latch_dice_1", stored, 1.2)
    print(sets)
    assert f"v(q)={stored * 1.2:g}" in sets.split()
    for node in high:
        assert f"v(xcell.{node})=1.2" in sets.split()
    for node in low:
        assert f"v(xcell.{node})=0" in sets.split()
    assert len(sets.split()) == 5


def test_operating_point_of_a_cell_without_pairs_sets_q_and_its_state_node():
    assert characterise.node_sets("aster_latch_ref_1", 1, 1.2) == "v(q)=1.2 v(xcell.nq)=0"


def test_leak_line_parses():
    output = "Doing analysis at TEMP = 25\nLEAK 1.2 -2.0e-10 1e-13 0\n"
    assert characterise.leak_line(output, "D&GATE&Q") == [1.2, -2.0e-10, 1e-13, 0.0]


@pytest.mark.parametrize("output", ["", "LEAK 1.2 -2e-10 1e-13\n", "LEAK 1.2 -2e-10 x 0\n",
                                    "LEAK 1.2 -2e-10 1e-13 0\nLEAK 1.2 -2e-10 1e-13 0\n"])
def test_missing_or_garbled_leak_line_fails(output):
    with pytest.raises(characterise.CharacteriseError, match="no LEAK line that parses"):
        characterise.leak_line(output, "D&GATE&Q")


# the package's levels

PACKAGE = Path(__file__).resolve().parent.parent / "aster_keeper" / "characterise"
# each module may import only modules of a lower level
LEVELS = {"bench": 0, "measures": 1, "latch": 2, "celement": 2, "assembly": 3, "__init__": 4}


def package_imports(path):
    """The package's modules that a module imports."""
    import ast
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("aster_keeper.characterise"):
            tail = node.module.split(".")[2:]
            found.update(tail[:1] or [alias.name for alias in node.names])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[2] for alias in node.names
                         if alias.name.startswith("aster_keeper.characterise."))
    return found


def test_package_imports_only_downward():
    modules = sorted(path.stem for path in PACKAGE.glob("*.py"))
    assert modules == sorted(LEVELS), f"the package holds {modules}; give each a level"
    for name in modules:
        imported = package_imports(PACKAGE / f"{name}.py")
        print(f"{name} (level {LEVELS[name]}) imports {sorted(imported) or 'nothing of the package'}", flush=True)
        assert all(LEVELS[other] < LEVELS[name] for other in imported), f"{name} imports a module at or above it"


@pytest.mark.parametrize("source, bad", [
    ("from aster_keeper.characterise.latch import jobs\n", True),
    ("from aster_keeper.characterise import celement\n", True),
    ("from aster_keeper.characterise.bench import Bench\n", False),
])
def test_upward_import_is_found(tmp_path, source, bad):
    """A latch-level module that imports its neighbour or above breaks the rule; one that imports the bench does not."""
    path = tmp_path / "latch.py"
    path.write_text(source)
    imported = package_imports(path)
    assert any(LEVELS[other] >= LEVELS["latch"] for other in imported) == bad
