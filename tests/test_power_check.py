"""Power check: sta's report reader, the stimulus's activity, and whole runs against ngspice."""

import copy
from pathlib import Path

import pytest

from aster_keeper import power_check as check
from aster_keeper.liberty import Group, children, group_table, interpolate, parse, serialise
from aster_keeper.power_check import (PATTERN, PATTERN_PERIODS, STATED, Activity, PowerCheckError, Step, check_activity,
                                      check_grid, check_report, latch_steps, library_group, parse_report,
                                      pattern_activity)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STA_OUTPUT = (CASES / "power_check_sta.out").read_text()
CELL, CORNER = "aster_latch_ref_1", "typ_1p20V_25C"
LIBERTY = ROOT / "lib" / f"aster_{CORNER}.lib"
# what block/power_check.tcl was given for the stored output
STORED_GIVEN = {"D": Activity(2.0, 0.375), "GATE": Activity(2.0, 0.5), "Q": Activity(2.0, 0.3760)}
PERIOD, VDD = check.PERIOD_NS * 1e-9, 1.2


def changed(old, new):
    """The stored output with its one occurrence of old changed to new."""
    assert STA_OUTPUT.count(old) == 1, f"{old!r} is not once in the stored output"
    return STA_OUTPUT.replace(old, new)


# report reader

def test_stored_report_reads():
    report = parse_report(STA_OUTPUT)
    print(f"power_check: stored report: internal {report.internal:.6e}, switching {report.switching:.6e}, "
          f"leakage {report.leakage:.6e}, total {report.total:.6e} W; activity {report.activity}", flush=True)
    assert (report.internal, report.switching, report.leakage, report.total) == \
        (3.906513e-06, 4.32e-07, 2.453042e-10, 4.338758e-06)
    assert report.activity == {"D": (2e8, 0.375, "user"), "GATE": (2e8, 0.5, "clock"), "Q": (2e8, 0.376, "user")}
    check_report(report, STORED_GIVEN, PERIOD, VDD)


GARBLED = {
    "letter in a number": ("4.320000e-07", "4.32O000e-07"),
    "not finite": ("2.453042e-10", "nan"),
    "header": ("Internal    Switching", "Internal    Switchin"),
    "unknown pin": ("power_check activity Q ", "power_check activity QN "),
    "warning while reading": ("power_check begin", "Warning: power_check.tcl line 1, unknown pin.\npower_check begin"),
    "extra line": ("power_check end", "Warning: latch has no activity.\npower_check end"),
    "parts past the sum": ("4.338758e-06", "4.338808e-06"),
    "row of another instance": ("e-06 latch", "e-06 other"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_report_fails(name):
    old, new = GARBLED[name]
    print(f"power_check: garbled report, {name}: {old!r} -> {new!r}", flush=True)
    with pytest.raises(PowerCheckError):
        parse_report(changed(old, new))


def test_parts_just_inside_the_sum_read():
    # 4e-11 W off, 0.92e-5 of the total, against 1e-5 allowed; 5e-11 W fails above
    report = parse_report(changed("4.338758e-06", "4.338798e-06"))
    print(f"power_check: total {report.total:.6e} W read with parts summing to "
          f"{report.internal + report.switching + report.leakage:.6e} W", flush=True)


@pytest.mark.parametrize("cut", ["power_check end", " 3.906513e-06", "power_check begin", "OpenSTA 3.1.0"])
def test_truncated_report_fails(cut):
    text = STA_OUTPUT[:STA_OUTPUT.index(cut)]
    print(f"power_check: report cut before {cut!r}, {len(text)} characters left", flush=True)
    with pytest.raises(PowerCheckError):
        parse_report(text)


def test_empty_report_fails():
    with pytest.raises(PowerCheckError):
        parse_report("")


# what sta used against what it was given

@pytest.mark.parametrize("pin, given, works", [
    ("D", Activity(2.0001, 0.375), True), ("D", Activity(2.0003, 0.375), False),
    ("GATE", Activity(1.0, 0.5), False),
    ("Q", Activity(2.0, 0.3764), True), ("Q", Activity(2.0, 0.3766), False),
])
def test_sta_activity_limits(pin, given, works):
    report = parse_report(STA_OUTPUT)
    print(f"power_check: sta used {report.activity[pin]} for {pin}, given {given}, "
          f"{'accepted' if works else 'refused'}", flush=True)
    wanted = dict(STORED_GIVEN, **{pin: given})
    if works:
        check_report(report, wanted, PERIOD, VDD)
    else:
        with pytest.raises(PowerCheckError):
            check_report(report, wanted, PERIOD, VDD)


@pytest.mark.parametrize("load, works", [(0.0030029, True), (0.0030031, False), (0.0029969, False)])
def test_sta_load_limits(monkeypatch, load, works):
    # sta's switching power of 4.32e-7 W stands for 3 fF on Q
    monkeypatch.setattr(check, "LOAD_PF", load)
    report = parse_report(STA_OUTPUT)
    print(f"power_check: switching {report.switching:.4e} W against a load of {load * 1e3:.5f} fF: "
          f"{'accepted' if works else 'refused'}", flush=True)
    if works:
        check_report(report, STORED_GIVEN, PERIOD, VDD)
    else:
        with pytest.raises(PowerCheckError):
            check_report(report, STORED_GIVEN, PERIOD, VDD)


# the stimulus's activity

def test_pattern_gives_stated_activity():
    counted = pattern_activity()
    for pin, (transitions, duty) in STATED.items():
        print(f"power_check: {pin}: stated {transitions:g} transitions per period, duty {duty}; "
              f"counted {counted[pin].transitions:g}, duty {counted[pin].duty}", flush=True)
    check_activity(STATED, counted, "the pattern")
    steps = latch_steps()
    kinds = {(step.pin, step.q) for step, _ in steps}
    print(f"power_check: kinds of edge in the pattern: {sorted(kinds)}", flush=True)
    assert kinds == {("GATE", "takes"), ("D", "follows"), ("GATE", "holds"), ("D", "holds")}


@pytest.mark.parametrize("pin, stated, works", [
    ("D", (3.0, 0.375), False), ("D", (1.0, 0.375), False), ("Q", (1.0, None), False), ("GATE", (4.0, 0.5), False),
    ("D", (2.0, 0.3759), True), ("D", (2.0, 0.3761), False), ("GATE", (2.0, 0.4989), False),
])
def test_stated_activity_off_the_stimulus(pin, stated, works):
    wanted = dict(STATED, **{pin: stated})
    print(f"power_check: {pin} stated as {stated}: {'accepted' if works else 'refused'}", flush=True)
    if works:
        check_activity(wanted, pattern_activity(), "the pattern")
    else:
        with pytest.raises(PowerCheckError):
            check_activity(wanted, pattern_activity(), "the pattern")


def test_pattern_that_says_q_holds_where_it_follows_fails():
    wrong = tuple(Step(step.at, step.pin, "holds") if step.at == 0.125 else step for step in PATTERN)
    with pytest.raises(PowerCheckError, match="follows, not holds"):
        latch_steps(wrong)


def test_pattern_that_does_not_close_fails():
    with pytest.raises(PowerCheckError, match="not at its start"):
        latch_steps(tuple(step for step in PATTERN if step.at != 0.375))


@pytest.mark.parametrize("spread, works", [(0.00099, True), (0.00101, False)])
def test_steady_limit(spread, works):
    energies = [76.7e-15, 76.7e-15 * (1 + spread), 76.7e-15 * (1 - spread), 76.7e-15]
    print(f"power_check: patterns spread by {spread:.3%} either way: {'steady' if works else 'refused'}", flush=True)
    if works:
        check.check_steady(energies)
    else:
        with pytest.raises(PowerCheckError):
            check.check_steady(energies)


def test_steady_refuses_not_finite():
    with pytest.raises(PowerCheckError):
        check.check_steady([76.7e-15, float("nan"), 76.7e-15, 76.7e-15])


@pytest.mark.parametrize("total, agrees", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_agreement_limit(total, agrees):
    supply = check.Supply(1e-6, (0.0, 1e-7), [1e-13], {}, {})
    found = check.Comparison(supply, check.Report({}, total * 1e-6, 0.0, 0.0, total * 1e-6), STORED_GIVEN)
    print(f"power_check: sta / ngspice = {found.ratio:.4f}: {'agrees' if agrees else 'differs'}", flush=True)
    assert found.agrees == agrees


def test_latch_that_does_not_follow_the_pattern_fails(tmp_path, monkeypatch):
    # transparent while GATE is low, so Q moves where the pattern says it holds
    monkeypatch.chdir(ROOT)
    marks = check.read_liberty(LIBERTY, CELL)
    with pytest.raises(PowerCheckError, match="where the pattern says Q") as error:
        check.simulate_cell("inverted_gate_latch", CORNER, marks, tmp_path, netlist=CASES / "inverted_gate_latch.spice")
    print(f"power_check: inverted_gate_latch: {error.value}", flush=True)


# Liberty grid

@pytest.mark.parametrize("transition, load, works", [
    (1.263, 0.003, True), (1.2631, 0.003, False), (0.0185, 0.003, False),
    (0.05, 0.108, True), (0.05, 0.1081, False), (0.05, 0.00099, False),
])
def test_stimulus_inside_the_tables(transition, load, works):
    _, cell = library_group(LIBERTY.read_text(), CELL)
    print(f"power_check: transition {transition} ns, load {load} pF: {'inside' if works else 'outside'}", flush=True)
    if works:
        check_grid(cell, transition, load)
    else:
        with pytest.raises(PowerCheckError):
            check_grid(cell, transition, load)


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(PowerCheckError, match="no Liberty"):
        check.read_liberty(tmp_path / "none.lib", CELL)
    with pytest.raises(PowerCheckError, match="0 cells named"):
        check.read_liberty(LIBERTY, "aster_latch_none_1")
    marks = check.read_liberty(LIBERTY, CELL)
    with pytest.raises(PowerCheckError, match="no netlist"):
        check.simulate_cell(CELL, CORNER, marks, tmp_path, netlist=tmp_path / "none.spice")


def test_sta_failure_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text().replace("pin (D) {", "pin (D) ", 1))
    with pytest.raises(PowerCheckError, match="sta failed"):
        check.run_sta(garbled, CELL, STORED_GIVEN, tmp_path / "sta")
    print(f"power_check: sta on a garbled Liberty: {(tmp_path / 'sta' / 'sta.log').read_text().splitlines()[-1]}",
          flush=True)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PowerCheckError, match="sta is not on PATH"):
        check.run_sta(LIBERTY, CELL, STORED_GIVEN, tmp_path / "sta")


# whole runs

def show(found, label):
    supply, report = found.supply, found.report
    print(f"power_check: {label}: ngspice {supply.power * 1e6:.4f} uW; sta internal {report.internal * 1e6:.4f}, "
          f"switching {report.switching * 1e6:.4f}, leakage {report.leakage * 1e6:.6f}, total "
          f"{report.total * 1e6:.4f} uW; ratio {found.ratio:.4f}", flush=True)


def test_whole_run_agrees(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    print(f"power_check: {CELL} at {CORNER} against {LIBERTY.relative_to(ROOT)}", flush=True)
    found = check.compare(CELL, CORNER, LIBERTY, tmp_path)
    check.print_comparison(found, CELL, CORNER)
    assert found.agrees, f"sta reads {found.ratio - 1:+.1%} against ngspice, beyond {check.TOLERANCE:.0%}"


def gate_energy_tables(cell: Group) -> dict[str, Group]:
    """GATE's rise and fall energy tables: the one non-zero table of each edge among its groups."""
    gate = next(pin for pin in children(cell, "pin") if pin.arguments == ["GATE"])
    found = {"rise_power": [], "fall_power": []}
    for power in children(gate, "internal_power"):
        for table in power.groups:
            if table.kind not in found or table.arguments == ["scalar"]:
                continue
            read = group_table(table, f"GATE {table.kind}")
            if any(value for row in read.values for value in row) and \
                    all(read != group_table(other, "GATE") for other in found[table.kind]):
                found[table.kind].append(table)
    for kind, tables in found.items():
        assert len(tables) == 1, f"GATE has {len(tables)} distinct non-zero {kind} tables"
    return {kind: tables[0] for kind, tables in found.items()}


def gate_copy(text: str, path: Path, rise: bool) -> Path:
    """The Liberty with one internal_power group on GATE, without when: its fall energy,
    and its rise energy too where rise is set (else a scalar zero rise)."""
    top = parse(text)
    cell = next(group for group in children(top, "cell") if group.arguments == [CELL])
    tables = gate_energy_tables(cell)
    gate = next(pin for pin in children(cell, "pin") if pin.arguments == ["GATE"])
    rise_table = copy.deepcopy(tables["rise_power"]) if rise else Group("rise_power", ["scalar"], {"values": [["0"]]}, [])
    group = Group("internal_power", [], {}, [rise_table, copy.deepcopy(tables["fall_power"])])
    gate.groups = [child for child in gate.groups if child.kind != "internal_power"] + [group]
    path.write_text(serialise(top, f"Test copy of {LIBERTY.relative_to(ROOT)}: GATE's internal power without when, "
                                   f"rise {'counted at every GATE rise' if rise else 'zero'}"))
    return path


def test_gate_rise_counted_at_every_edge_moves_comparison(tmp_path, monkeypatch):
    # Every GATE rise of the stimulus moves Q, and the GATE to Q arc holds its energy. A group
    # without when charges GATE's rise energy at each of them again: sta's total then moves up
    # by that energy once a period, against a copy that charges GATE's fall alone.
    monkeypatch.chdir(ROOT)
    text = LIBERTY.read_text()
    _, cell = library_group(text, CELL)
    rise_energy = interpolate(group_table(gate_energy_tables(cell)["rise_power"], "GATE rise_power"),
                              check.TRANSITION_NS, None) * 1e-12
    rises = sum(1 for step, after in latch_steps() if step.pin == "GATE" and after["GATE"]) / PATTERN_PERIODS
    twice, fall_only = gate_copy(text, tmp_path / "twice.lib", True), gate_copy(text, tmp_path / "fall_only.lib", False)
    marks = check.read_liberty(LIBERTY, CELL)
    supply, given = check.simulate_cell(CELL, CORNER, marks, tmp_path)
    found = {}
    for label, path in (("fall only", fall_only), ("rise at every edge", twice)):
        found[label] = check.Comparison(supply, check.sta_half(CELL, CORNER, path, given, tmp_path, label.replace(" ", "_")),
                                        given)
        show(found[label], f"GATE's group without when, {label}")
    expected = rise_energy * rises / PERIOD / supply.power
    moved = found["rise at every edge"].ratio - found["fall only"].ratio
    print(f"power_check: GATE's rise energy {rise_energy * 1e15:.4f} fJ at {check.TRANSITION_NS * 1e3:g} ps, "
          f"{rises:g} rise a period: the ratio should move by {expected:+.4f}; it moves by {moved:+.4f}", flush=True)
    assert moved == pytest.approx(expected, rel=1e-3)
    assert found["fall only"].agrees
    assert not found["rise at every edge"].agrees
