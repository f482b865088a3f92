"""Critical-charge bench: pulse, guards, search and least value."""

import math
from pathlib import Path

import pytest

from aster_keeper import qcrit, spec
from aster_keeper.ngspice import Session, SimulationError, header, prepare

CASES = Path(__file__).parent / "cases"
TYPICAL = spec.corner("typ_1p20V_25C")
PULSE = spec.pulse()
REFERENCE = Path("cells/aster_latch_ref_1.spice")


def strike(node="in1", polarity=1, state=0, cell="aster_latch_ref_1", state_node="nq", state_inverted=True,
           q_inverted=False, moved=None, partner=None, partner_polarity=0):
    return qcrit.Strike(cell, node, polarity, state, state_node, state_inverted, q_inverted, moved, partner,
                        partner_polarity)


# the pulse, in ngspice at the bench's step

def pulse_deck(folder, polarity):
    prepare(folder)
    deck = folder / "pulse.sp"
    deck.write_text("strike into a resistor\n" + header(TYPICAL) + "Rload node 0 10k\n"
                    + qcrit.strike_source("node", polarity, PULSE, PULSE.low_c) + ".end\n")
    return deck


def run_pulse(folder, polarity, charge):
    stop = qcrit.STRIKE + 1e-9
    with Session(pulse_deck(folder, polarity)) as session:
        output = session.command(
            f"alter @istrike[exp] = [ {qcrit.strike_values(charge, polarity, PULSE)} ]\n"
            f"tran {PULSE.step_s:g} {stop:g} 0 {PULSE.step_s:g}\n"
            f"meas tran total integ i(vsense) from=0 to={stop:g}\n"
            f"meas tran top max i(vsense) from=0 to={stop:g}\n"
            f"meas tran bottom min i(vsense) from=0 to={stop:g}\n"
            f"meas tran high max v(node) from=0 to={stop:g}\n"
            f"meas tran low min v(node) from=0 to={stop:g}\n"
            "echo RESULT $&total $&top $&bottom $&high $&low")
    line = [l for l in output.splitlines() if l.startswith("RESULT ")][0]
    return [float(word) for word in line.split()[1:]]


def test_delivered_charge_against_hand_calculation(tmp_path):
    charge = 10e-15
    total, top, bottom, _, _ = run_pulse(tmp_path, 1, charge)
    # hand calculation: peak current I0 = Q / (tf - tr); the current is greatest at
    # t = tr tf ln(tf / tr) / (tf - tr), where it is I0 (exp(-t/tf) - exp(-t/tr))
    rise, fall = PULSE.rise_s, PULSE.fall_s
    scale = charge / (fall - rise)
    when = rise * fall * math.log(fall / rise) / (fall - rise)
    peak = scale * (math.exp(-when / fall) - math.exp(-when / rise))
    print(f"delivered {total:.4e} C, asked {charge:.4e} C; peak {top:.4e} A, hand {peak:.4e} A")
    assert total == pytest.approx(charge, rel=0.01)
    assert top == pytest.approx(peak, rel=0.01)
    assert bottom > -1e-9


def test_polarity_sense(tmp_path):
    _, _, _, high, low = run_pulse(tmp_path / "positive", 1, 10e-15)
    print(f"positive strike: node from {low:.3f} V to {high:.3f} V")
    assert high > 0.1 and low > -1e-3
    total, _, _, high, low = run_pulse(tmp_path / "negative", -1, 10e-15)
    print(f"negative strike: node from {low:.3f} V to {high:.3f} V, delivered {total:.4e} C")
    assert low < -0.1 and high < 1e-3
    assert total == pytest.approx(-10e-15, rel=0.01)


# the search, on a fake cell with a known threshold

VDD = TYPICAL.vdd


def fake(threshold, calls=None, node_before=0.6, pushed=1.0):
    """A cell that flips from threshold up; its struck node sits at node_before and moves pushed volts."""
    def simulate(charge, phase, index):
        if calls is not None:
            calls.append((phase, index, charge))
        values = {"node_before": node_before, "node_max": node_before + pushed, "node_min": node_before - pushed}
        return qcrit.Step(phase, index, charge, charge >= threshold, values)
    return simulate


def test_scan_points():
    points = qcrit.search_points(PULSE)
    assert len(points) == 8
    assert points[0] == pytest.approx(0.1e-15) and points[-1] == pytest.approx(200e-15)
    ratios = [b / a for a, b in zip(points, points[1:])]
    assert all(r == pytest.approx(ratios[0]) for r in ratios)


def test_flip_inside():
    result = qcrit.search(fake(13.85e-15), PULSE, strike(), VDD)
    print(f"bracket ({result.low:.5e}, {result.high:.5e}] in {len(result.steps)} steps")
    assert result.outcome == "flip"
    assert result.low < 13.85e-15 <= result.high
    assert result.high - result.low < PULSE.bracket * result.high
    qcrit.check_trace(result, PULSE, VDD)


def test_flip_at_first_scan_point():
    result = qcrit.search(fake(0.05e-15), PULSE, strike(), VDD)
    assert result.outcome == "first" and result.high == pytest.approx(0.1e-15)
    assert len(result.steps) == 1


def test_scan_stops_at_its_first_flip():
    calls = []
    result = qcrit.search(fake(13.85e-15, calls), PULSE, strike(), VDD)
    scanned = [charge for phase, _, charge in calls if phase == "scan"]
    print(f"scan: {', '.join(f'{q * 1e15:.3f}' for q in scanned)} fC")
    assert scanned == qcrit.search_points(PULSE)[:len(scanned)]
    assert scanned[-1] >= 13.85e-15 > scanned[-2]
    assert result.low < 13.85e-15 <= result.high


def test_no_flip():
    """A node between its rails gets the whole scan."""
    result = qcrit.search(fake(300e-15), PULSE, strike(), VDD)
    assert result.outcome == "none" and not result.flipped
    assert result.high == pytest.approx(200e-15)
    assert [(step.phase, step.index) for step in result.steps] == [("scan", k) for k in range(8)]


# strikes towards the struck node's rail

@pytest.mark.parametrize("polarity, before, towards", [
    (1, VDD, True), (1, VDD - 0.119, True), (1, VDD - 0.121, False),   # into a node at VDD
    (-1, 0.0, True), (-1, 0.119, True), (-1, 0.121, False),           # out of a node at 0
    (1, 0.0, False), (-1, VDD, False),                                 # away from the rail
])
def test_towards_rail_ends_at_the_top(polarity, before, towards):
    calls = []
    result = qcrit.search(fake(300e-15, calls, node_before=before), PULSE, strike(polarity=polarity), VDD)
    print(f"polarity {polarity:+d}, node at {before:.3f} V: {result.outcome} after {len(calls)} strikes")
    assert (result.outcome == "towards") == towards
    assert len(calls) == (2 if towards else 8)
    assert not result.flipped and result.high == pytest.approx(200e-15)
    qcrit.check_trace(result, PULSE, VDD)


def test_towards_rail_that_flips_at_the_top_gets_the_search():
    """The scan goes on from its second point, with the top run as its last point."""
    calls = []
    result = qcrit.search(fake(150e-15, calls, node_before=VDD), PULSE, strike(polarity=1), VDD)
    assert result.outcome == "flip" and result.low < 150e-15 <= result.high
    expected = [("scan", 0), ("top", 0)] + [("scan", k) for k in range(1, 7)] + [("bisect", 0)]
    assert [(phase, index) for phase, index, _ in calls][:9] == expected
    qcrit.check_trace(result, PULSE, VDD)


def test_pair_is_never_towards_a_rail():
    pair = strike(polarity=1, partner="lo1", partner_polarity=1)
    result = qcrit.search(fake(300e-15, node_before=VDD), PULSE, pair, VDD)
    assert result.outcome == "none"


@pytest.mark.parametrize("pushed, fails", [(0.299, True), (0.301, False)])
def test_towards_rail_must_push_the_node(pushed, fails):
    """At the top, such a strike must move its node a quarter of the supply past its level (0.3 V at typical)."""
    result = qcrit.search(fake(300e-15, node_before=VDD), PULSE, strike(polarity=1), VDD)
    confirm = fake(300e-15, node_before=VDD, pushed=pushed)
    if fails:
        with pytest.raises(qcrit.BenchError, match="did not reach the node"):
            qcrit.confirm(confirm, result, TYPICAL)
    else:
        assert len(qcrit.confirm(confirm, result, TYPICAL)) == 1


def test_towards_rail_confirmation_that_does_not_hold_fails():
    result = qcrit.search(fake(300e-15, node_before=VDD), PULSE, strike(polarity=1), VDD)
    with pytest.raises(qcrit.BenchError, match="flips at"):
        qcrit.confirm(fake(150e-15, node_before=VDD), result, TYPICAL)
    with pytest.raises(qcrit.BenchError, match="no longer struck towards its rail"):
        qcrit.confirm(fake(300e-15, node_before=0.6), result, TYPICAL)


@pytest.mark.parametrize("order", [0, 1])
def test_full_search_no_flip_sorts_before_towards(order):
    towards = qcrit.search(fake(300e-15, node_before=VDD), PULSE, strike(node="nq", polarity=1), VDD)
    none = qcrit.search(fake(300e-15), PULSE, strike(node="in1", polarity=1), VDD)
    flip = qcrit.search(fake(13.85e-15), PULSE, strike(node="lo1"), VDD)
    pair = [towards, none] if order else [none, towards]
    assert qcrit.least(pair) is none
    assert qcrit.least(pair + [flip] if order else [flip] + pair) is flip
    assert qcrit.format_charge(towards) == "no flip at 200 fC, towards its rail"
    assert qcrit.describe(towards)["qcrit_flipped"] == 0


@pytest.mark.parametrize("threshold, flipped", [(195e-15, 1), (199.9e-15, 1), (200.1e-15, 0)])
def test_flip_near_the_top_prints_flipped(threshold, flipped):
    """A flip at the top scan point reads above qcrit_dice's 190 fC, so only qcrit_flipped tells it from none."""
    result = qcrit.search(fake(threshold), PULSE, strike(cell="aster_latch_dice_1", node="x1", state_node="x4"), VDD)
    figures = qcrit.describe(result)
    print(f"threshold {threshold * 1e15:.1f} fC: {figures['qcrit_fC']} fC, qcrit_flipped = {figures['qcrit_flipped']}")
    assert figures["qcrit_flipped"] == flipped
    assert figures["qcrit_fC"] >= 190


def test_threshold_just_above_final_lower_end():
    """Finding 1: the confirmation runs at the bracket's ends, so it holds however close the threshold is."""
    first = qcrit.search(fake(6.7e-15), PULSE, strike(), VDD)
    threshold = first.low * (1 + 1e-9)
    result = qcrit.search(fake(threshold), PULSE, strike(), VDD)
    print(f"threshold {threshold:.9e}, bracket ({result.low:.9e}, {result.high:.9e}]")
    assert result.low < threshold <= result.high
    steps = qcrit.confirm(fake(threshold), result, TYPICAL)
    assert [s.flipped for s in steps] == [False, True]


def test_confirmation_that_does_not_hold_fails():
    result = qcrit.search(fake(13.85e-15), PULSE, strike(), VDD)
    with pytest.raises(qcrit.BenchError, match="does not hold in a fresh run"):
        qcrit.confirm(fake(result.high * 1.01), result, TYPICAL)


def test_no_flip_must_move_the_node():
    result = qcrit.search(fake(300e-15), PULSE, strike(), VDD)

    def weak(charge, phase, index):
        values = {"node_before": 0.0, "node_max": 0.55, "node_min": 0.0}
        return qcrit.Step(phase, index, charge, False, values)

    with pytest.raises(qcrit.BenchError, match="did not reach the node"):
        qcrit.confirm(weak, result, TYPICAL)

    def strong(charge, phase, index):
        values = {"node_before": 0.0, "node_max": 0.65, "node_min": 0.0}
        return qcrit.Step(phase, index, charge, False, values)

    assert len(qcrit.confirm(strong, result, TYPICAL)) == 1


def test_tampered_trace_fails():
    result = qcrit.search(fake(13.85e-15), PULSE, strike(), VDD)
    result.steps[-1].flipped = not result.steps[-1].flipped
    with pytest.raises(qcrit.BenchError):
        qcrit.check_trace(result, PULSE, VDD)
    shorter = qcrit.search(fake(13.85e-15), PULSE, strike(), VDD)
    shorter.steps.pop(7)
    with pytest.raises(qcrit.BenchError, match="lacks the bisect step"):
        qcrit.check_trace(shorter, PULSE, VDD)


# the flip decision

def voltages(q, state):
    return {"q_before": q[0], "q_early": q[1], "q_late": q[2],
            "state_before": state[0], "state_early": state[1], "state_late": state[2]}


@pytest.mark.parametrize("q, state, flipped", [
    ((1.2, 0.0, 0.0), (0.0, 1.2, 1.2), True),
    ((0.0, 1.2, 1.2), (1.2, 0.0, 0.0), True),
    ((1.2, 0.0, 0.0), (0.0, 0.0, 0.0), False),
    ((1.2, 1.2, 1.2), (0.0, 1.2, 1.2), False),
    ((1.2, 0.0, 1.2), (0.0, 1.2, 0.0), False),
    ((1.2, 0.59, 0.59), (0.0, 0.61, 0.61), True),
    ((1.2, 0.61, 0.0), (0.0, 1.2, 1.2), False),
])
def test_flip_decision(q, state, flipped):
    assert qcrit.decide_flip(voltages(q, state), 1.2) is flipped


# guards

def test_misspelt_node_fails():
    kit = Path(qcrit.__file__).parent  # any folder; the kit netlist path comes from the study
    from aster_keeper.study import netlist_path
    with pytest.raises(qcrit.BenchError, match="node qnt is on no transistor"):
        qcrit.check_nodes(netlist_path("sg13g2_dlhq_1", "schematic"),
                          strike("qnt", cell="sg13g2_dlhq_1", state_node="qint_b"))
    assert kit.is_dir()


def test_node_on_no_transistor_fails():
    with pytest.raises(qcrit.BenchError, match="node stray is on no transistor"):
        qcrit.check_nodes(CASES / "stack_latch.spice", strike("stray", cell="stack_latch", state_node="x"))
    qcrit.check_nodes(CASES / "stack_latch.spice", strike("k", cell="stack_latch", state_node="x"))


def test_missing_netlist_and_subckt_fail(tmp_path):
    with pytest.raises(qcrit.BenchError, match="there is no netlist"):
        qcrit.subckt_ports(tmp_path / "none.spice", "aster_latch_ref_1")
    with pytest.raises(qcrit.BenchError, match="has no .subckt nokit_latch_1"):
        qcrit.subckt_ports(REFERENCE, "nokit_latch_1")


def test_failed_measure_fails(tmp_path):
    target = strike()
    folder = prepare(tmp_path)
    (folder / "search.sp").write_text(qcrit.deck(REFERENCE, target, TYPICAL, PULSE))
    command = qcrit.step_command(5e-15, "scan", 0, target, PULSE)
    stop = qcrit.STRIKE + PULSE.read_after_s + qcrit.BEFORE
    short = command.replace(f"tran {PULSE.step_s:g} {stop:g} ", f"tran {PULSE.step_s:g} {stop / 2:g} ")
    assert short != command
    with Session(folder / "search.sp") as session:
        with pytest.raises(SimulationError):
            session.command(short)


def status(**change):
    values = {"phase": "scan", "index": "0", "q": "5e-15", "delivered": "5e-15", "q_before": "0", "q_early": "0",
              "q_late": "0", "state_before": "1.2", "state_early": "1.2", "state_late": "1.2",
              "node_before": "0", "node_max": "0.4", "node_min": "0", "node_late": "0",
              "q_low": "0", "q_high": "0.01", "state_low": "1.19", "state_high": "1.2"}
    values.update(change)
    return "STEP " + " ".join(f"{k}={v}" for k, v in values.items()) + "\n"


def test_status_line_parses():
    step = qcrit.parse_step(status(), "scan", 0, 5e-15, TYPICAL, strike(), PULSE)
    assert not step.flipped and step.values["node_max"] == 0.4


@pytest.mark.parametrize("output", [
    status(node_min=""),
    status(node_min="abc"),
    status().replace(" node_late=0", ""),
    status() + status(),
    "",
    status(index="1"),
])
def test_garbled_status_line_fails(output):
    with pytest.raises(qcrit.BenchError):
        qcrit.parse_step(output, "scan", 0, 5e-15, TYPICAL, strike(), PULSE)


# float() reads these; each group of fields must refuse them
NON_FINITE = ("nan", "inf", "-inf", "NaN")
FIELD_GROUPS = {
    "charge": ("q", "delivered"),
    "held state": ("q_before", "q_low", "q_high", "state_before", "state_low", "state_high"),
    "flip": ("q_early", "q_late", "state_early", "state_late"),
    "struck node": ("node_before", "node_max", "node_min", "node_late"),
}


@pytest.mark.parametrize("group", FIELD_GROUPS)
@pytest.mark.parametrize("value", NON_FINITE)
def test_non_finite_value_fails(group, value):
    for key in FIELD_GROUPS[group]:
        print(f"{group}: {key}={value}", flush=True)
        with pytest.raises(qcrit.BenchError, match=f"no finite value for {key}"):
            qcrit.parse_step(status(**{key: value}), "scan", 0, 5e-15, TYPICAL, strike(), PULSE)


def test_all_nan_step_fails():
    """A run whose every value reads nan once passed every guard as "holds"."""
    values = {key: "nan" for group in FIELD_GROUPS.values() for key in group if key != "q"}
    with pytest.raises(qcrit.BenchError, match="no finite value"):
        qcrit.parse_step(status(**values), "scan", 0, 5e-15, TYPICAL, strike(), PULSE)


@pytest.mark.parametrize("value", NON_FINITE)
def test_non_finite_partner_value_fails(value):
    pair = strike(partner="lo1", partner_polarity=-1)
    for key in qcrit.PARTNER_KEYS:
        print(f"partner: {key}={value}", flush=True)
        with pytest.raises(qcrit.BenchError, match=f"no finite value for {key}"):
            output = pair_status(**({"partner_delivered": "-5e-15"} | {key: value}))
            qcrit.parse_step(output, "scan", 0, 5e-15, TYPICAL, pair, PULSE)


@pytest.mark.parametrize("delivered, fails", [("5.049e-15", False), ("5.051e-15", True),
                                              ("4.951e-15", False), ("4.949e-15", True), ("-5e-15", True)])
def test_delivered_charge_tolerance(delivered, fails):
    output = status(delivered=delivered)
    if fails:
        with pytest.raises(qcrit.BenchError, match="the charge is off"):
            qcrit.parse_step(output, "scan", 0, 5e-15, TYPICAL, strike(), PULSE)
    else:
        qcrit.parse_step(output, "scan", 0, 5e-15, TYPICAL, strike(), PULSE)


# least value

def result(node, high, outcome="flip"):
    return qcrit.SearchResult(strike(node), outcome, high * 0.99, high)


def test_least_in_both_orders():
    small, large = result("in1", 5e-15), result("nq", 9e-15)
    assert qcrit.least([small, large]) is small
    assert qcrit.least([large, small]) is small


def test_no_flip_sorts_above_every_value():
    none, finite = result("lo1", 200e-15, "none"), result("nq", 150e-15)
    assert qcrit.least([none, finite]) is finite
    assert qcrit.least([finite, none]) is finite
    described = qcrit.describe(qcrit.least([none]))
    assert described["qcrit_fC"] == 200 and described["qcrit_flipped"] == 0


def test_least_of_nothing_fails():
    with pytest.raises(qcrit.BenchError):
        qcrit.least([])


# a struck stack node that recovers (second review, case R4)

def test_stack_node_that_recovers_counts_as_flip(tmp_path):
    target = strike("k", 1, 0, cell="stack_latch", state_node="x", state_inverted=False, q_inverted=True)
    found = qcrit.run_strike(CASES / "stack_latch.spice", target, TYPICAL, PULSE, tmp_path)
    last = found.steps[-1]
    print(f"stack node k: {qcrit.format_charge(found)}; k before {last.values['node_before']:.3f} V, "
          f"after {last.values['node_late']:.3f} V; x after {last.values['state_late']:.3f} V")
    assert found.outcome == "flip"
    assert last.flipped
    assert last.values["node_late"] < TYPICAL.vdd / 2  # k recovered, x and Q did not


def test_error_after_a_prompt_is_caught():
    from aster_keeper.ngspice import errors
    assert errors("ngspice 8 -> echo STEP q=1e-15\nSTEP q=1e-15\n") == []
    assert errors("ngspice 9 -> Error: measure  x  find(AT) : out of interval\n")
    assert errors("ngspice 9 -> meas tran x find v(q) at=9n failed!\n")


def test_garbled_index_fails():
    with pytest.raises(qcrit.BenchError, match="does not parse"):
        qcrit.parse_step(status(index="x"), "scan", 0, 5e-15, TYPICAL, strike(), PULSE)


# the held-state guard

@pytest.mark.parametrize("key, value, fails", [
    ("q_before", "0.119", False), ("q_before", "0.121", True),
    ("q_high", "0.121", True), ("q_low", "-0.121", True),
    ("state_before", "1.081", False), ("state_before", "1.079", True),
    ("state_low", "1.079", True), ("state_high", "1.321", True),
])
def test_held_state_band(key, value, fails):
    """State 0 of the reference latch: Q at 0 V and nq at 1.2 V, each within 0.12 V."""
    output = status(**{key: value})
    if fails:
        with pytest.raises(qcrit.BenchError, match="does not hold state 0 before the strike on in1"):
            qcrit.parse_step(output, "scan", 0, 5e-15, TYPICAL, strike(), PULSE)
    else:
        qcrit.parse_step(output, "scan", 0, 5e-15, TYPICAL, strike(), PULSE)


def test_held_state_follows_the_senses():
    """The same voltages hold state 1 of a cell whose Q and state node are both inverted."""
    inverted = strike(state=1, state_inverted=False, q_inverted=True)
    qcrit.parse_step(status(), "scan", 0, 5e-15, TYPICAL, inverted, PULSE)
    with pytest.raises(qcrit.BenchError, match="does not hold state 1"):
        qcrit.parse_step(status(), "scan", 0, 5e-15, TYPICAL, strike(state=1), PULSE)


def test_latch_with_inverted_gate_fails(tmp_path):
    """A latch transparent while GATE is low follows D's new value; the bench must fail, not read "no flip"."""
    target = strike("in1", -1, 1, cell="inverted_gate_latch")
    with pytest.raises(qcrit.BenchError, match="inverted_gate_latch does not hold state 1 before the strike on in1"):
        qcrit.run_strike(CASES / "inverted_gate_latch.spice", target, TYPICAL, PULSE, tmp_path)


def one_step(tmp_path, netlist, target):
    """The lowest scan point of a strike, through the bench's own deck and status line."""
    folder = prepare(tmp_path)
    (folder / "search.sp").write_text(qcrit.deck(netlist, target, TYPICAL, PULSE))
    charge = qcrit.search_points(PULSE)[0]
    with Session(folder / "search.sp") as session:
        output = session.command(qcrit.step_command(charge, "scan", 0, target, PULSE))
    return qcrit.parse_step(output, "scan", 0, charge, TYPICAL, target, PULSE)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("moved", ["A", "B"])
def test_celement_holds_while_its_inputs_disagree(tmp_path, state, moved):
    target = strike("x", 1, state, cell="muller_keeper", state_node="x", moved=moved)
    step = one_step(tmp_path, CASES / "muller_keeper.spice", target)
    print(f"state {state}, {moved} moved: Q {step.values['q_low']:.3f} to {step.values['q_high']:.3f} V, "
          f"x {step.values['state_low']:.3f} to {step.values['state_high']:.3f} V")
    assert not step.flipped


@pytest.mark.parametrize("moved", ["A", "B"])
def test_celement_that_follows_its_inputs_fails(tmp_path, moved):
    target = strike("x", 1, 1, cell="and_as_muller", state_node="x", moved=moved)
    with pytest.raises(qcrit.BenchError, match="and_as_muller does not hold state 1"):
        one_step(tmp_path, CASES / "and_as_muller.spice", target)


def test_drive_refuses_a_wrong_input(tmp_path):
    with pytest.raises(qcrit.BenchError, match="one of A and B must move"):
        qcrit.deck(CASES / "muller_keeper.spice", strike("x", cell="muller_keeper", state_node="x"), TYPICAL, PULSE)
    with pytest.raises(qcrit.BenchError, match="is a latch"):
        qcrit.deck(REFERENCE, strike(moved="A"), TYPICAL, PULSE)


# a latch's state written by its inputs

def pwl_points(line):
    """(time, level) pairs of a PWL source line."""
    numbers = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    return list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("state", [0, 1])
def test_written_latch_is_opened_then_closed_then_moved(state):
    from dataclasses import replace
    target = replace(strike(state=state), written=True)
    sources, _ = qcrit.drive(["D", "GATE", "Q", "VDD", "VSS"], target, 1.2)
    gate, data = sources.splitlines()
    print(f"state {state}: {gate} / {data}")
    gate_points, data_points = pwl_points(gate), pwl_points(data)
    # GATE high, then low around its fall time
    assert gate_points[0][1] == 1.2 and gate_points[-1][1] == 0
    assert gate_points[-1][0] - qcrit.INPUT_EDGE / 2 == pytest.approx(qcrit.WRITE_GATE_FALL)
    # D at the state while GATE is high, then the other value
    assert data_points[0][1] == 1.2 * state and data_points[-1][1] == 1.2 * (1 - state)
    assert data_points[1][0] > gate_points[-1][0]
    assert target.at == qcrit.WRITE_STRIKE > data_points[-1][0]
    assert qcrit.run_folder(target).endswith("_written")


def test_written_state_is_for_latches_only():
    from aster_keeper.library import cell
    with pytest.raises(qcrit.BenchError, match="inputs always write"):
        qcrit.strikes("aster_muller2_cascst_1", cell("aster_muller2_cascst_1"), written=True)
    from dataclasses import replace
    with pytest.raises(qcrit.BenchError, match="no latch"):
        qcrit.deck(CASES / "muller_keeper.spice",
                   replace(strike("x", cell="muller_keeper", state_node="x", moved="A"), written=True), TYPICAL, PULSE)


def test_strikes_of_a_celement_cover_both_inputs():
    from aster_keeper.library import Cell
    record = Cell(None, ("x", "q"), "x", True, ("A", "B"))
    found = qcrit.strikes("muller_keeper", record)
    assert len(found) == 2 * 2 * 2 * 2
    assert {s.moved for s in found} == {"A", "B"}


# two-node strikes on a sensitive pair

def test_pair_polarities_in_both_orders():
    """Each node gets the polarity that pushes it from its held value, whichever node is named first."""
    from aster_keeper.library import Cell
    dice = Cell(None, ("x1", "x2", "x3", "x4"), "x2", True, pairs=(("x1", "x3"),), complement=("x2", "x4"))
    swapped = Cell(None, ("x1", "x2", "x3", "x4"), "x2", True, pairs=(("x3", "x1"),), complement=("x2", "x4"))
    for record in (dice, swapped):
        found = {s.state: dict(s.nodes()) for s in qcrit.pair_strikes("dice", record)}
        assert found == {0: {"x1": 1, "x3": 1}, 1: {"x1": -1, "x3": -1}}
    kit = Cell(None, ("qint", "qint_b"), "qint_b", True, pairs=(("qint_b", "qint"),), complement=("qint_b",))
    found = {s.state: dict(s.nodes()) for s in qcrit.pair_strikes("sg13g2_dlhq_1", kit)}
    assert found == {0: {"qint": 1, "qint_b": -1}, 1: {"qint": -1, "qint_b": 1}}


def pair_status(**change):
    values = {"partner_delivered": "5e-15", "partner_before": "1.2", "partner_max": "1.2", "partner_min": "0.5",
              "partner_late": "1.2"}
    values.update(change)
    return status().rstrip("\n") + " " + " ".join(f"{k}={v}" for k, v in values.items()) + "\n"


def test_pair_status_line_checks_both_charges():
    pair = strike(partner="lo1", partner_polarity=-1)
    with pytest.raises(qcrit.BenchError, match="delivered .* to lo1"):
        qcrit.parse_step(pair_status(), "scan", 0, 5e-15, TYPICAL, pair, PULSE)
    step = qcrit.parse_step(pair_status(partner_delivered="-5.04e-15"), "scan", 0, 5e-15, TYPICAL, pair, PULSE)
    assert step.values["partner_min"] == 0.5
    with pytest.raises(qcrit.BenchError, match="does not parse"):
        qcrit.parse_step(status(), "scan", 0, 5e-15, TYPICAL, pair, PULSE)


def test_pair_search_in_both_orders(tmp_path):
    """The kit latch's qint and qint_b struck together, named in either order, give one figure."""
    from aster_keeper.study import netlist_path
    netlist = netlist_path("sg13g2_dlhq_1", "schematic")
    found = []
    for first, second in (("qint", "qint_b"), ("qint_b", "qint")):
        polarity = {"qint": -1, "qint_b": 1}
        target = qcrit.Strike("sg13g2_dlhq_1", first, polarity[first], 1, "qint_b", True,
                              partner=second, partner_polarity=polarity[second])
        result = qcrit.run_strike(netlist, target, TYPICAL, PULSE, tmp_path / first)
        print(f"{first} first: {qcrit.format_charge(result)} per node")
        found.append(result)
    assert found[0].outcome == found[1].outcome == "flip"
    assert found[0].high == pytest.approx(found[1].high, rel=PULSE.bracket)
