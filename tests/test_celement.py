"""C-elements: the bench's held state, the keeper, and the statetable views of both kinds."""

import os
import re
from pathlib import Path

import pytest

from aster_keeper import characterise, liberty, qcrit, spec, verilog
from aster_keeper.characterise import celement
from aster_keeper.library import Cell

CASES = Path(__file__).parent / "cases"
TYPICAL = spec.corner("typ_1p20V_25C")
PULSE = spec.pulse()


def record(storage):
    return Cell(None, tuple(storage), "x", True, ("A", "B"))


def searches(tmp_path, netlist, cell, node, polarity, state):
    """The searches of one node, polarity and held state, with each input moved in turn."""
    return [qcrit.run_strike(netlist, qcrit.Strike(cell, node, polarity, state, "x", True, moved=moved),
                             TYPICAL, PULSE, tmp_path / f"{cell}_{moved}") for moved in ("A", "B")]


# the keeper-less copy (third review round, finding 14)

def oxide(name):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    found = re.search(rf"toxo\s*=\s*'([0-9.e+-]+)\*sg13g2_lv_{name}_toxo'", kit.read_text())
    assert found, f"no toxo for {name} in {kit}"
    return float(found[1])


def test_keeperless_copy_flips_below_the_cell_and_the_hand_figure(tmp_path):
    """Without its keeper x holds only dynamically while A and B disagree.

    The held-state guard still passes, since the inputs disagree only from
    0.1 ns before the strike, and a strike on x flips the copy at a finite
    charge. The hand figure is the gate capacitance on x, the trigger's four
    stack devices (NMOS 2 x 2 x 0.74 um, PMOS 2 x 2 x 1.12 um, L = 0.13 um,
    Cox from the kit's oxide thicknesses), times VDD/2, times 1.5.
    """
    epsilon = 8.854e-12 * 3.9
    gate = (epsilon / oxide("nmos") * 2 * 2 * 0.74e-6 * 0.13e-6 + epsilon / oxide("pmos") * 2 * 2 * 1.12e-6 * 0.13e-6)
    hand = 1.5 * gate * TYPICAL.vdd / 2
    bare = qcrit.least(searches(tmp_path, CASES / "muller_keeperless.spice", "muller_keeperless", "x", -1, 0))
    kept = qcrit.least(searches(tmp_path, Path("cells/aster_muller2_cascst_1.spice"), "aster_muller2_cascst_1",
                                "x", -1, 0))
    print(f"x held high, negative strike: without keeper {qcrit.format_charge(bare)}, with keeper "
          f"{qcrit.format_charge(kept)}; hand figure {hand * 1e15:.2f} fC (gate {gate * 1e15:.2f} fF)")
    assert bare.outcome == "flip"
    assert bare.sort_key < kept.sort_key
    assert bare.high < hand


def test_known_weak_node_is_the_least(tmp_path):
    """tests/cases/muller_keeper.spice holds x with a weak keeper (0.30 by 0.50 um); n1 is a stack node that holds nothing."""
    netlist = CASES / "muller_keeper.spice"
    found = []
    for node in ("x", "n1"):
        for polarity, state in ((-1, 0), (1, 1)):
            found += searches(tmp_path / node, netlist, "muller_keeper", node, polarity, state)
    least = qcrit.least(found)
    print(f"least {qcrit.format_charge(least)} at {least.strike.describe()}")
    assert least.strike.node == "x" and least.outcome == "flip"


def test_port_is_no_strike_node():
    with pytest.raises(qcrit.BenchError, match="Q is a port of muller_keeper"):
        qcrit.check_nodes(CASES / "muller_keeper.spice", qcrit.Strike("muller_keeper", "Q", 1, 0, "x", True, moved="A"))


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_least_over_input_pairs_in_both_orders(order):
    values = {"A": 13.19e-15, "B": 14.06e-15}
    results = [qcrit.SearchResult(qcrit.Strike("cell", "x", 1, 1, "x", True, moved=moved), "flip",
                                  values[moved] * 0.99, values[moved]) for moved in order]
    least = qcrit.least(results)
    assert least.strike.moved == "A"
    assert qcrit.describe(least)["moved"] == "A"


def test_strikes_move_each_input():
    found = qcrit.strikes("aster_muller2_cascst_1", record(("x", "st1")))
    assert len(found) == 2 * 2 * 2 * 2
    assert all(strike.at == qcrit.CELEMENT_STRIKE for strike in found)


# statetable views

def test_states_follow_agreeing_inputs():
    assert celement.SYMMETRIC.states() == [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def test_asymmetric_states_and_their_conditions():
    """A low holds 0 whatever BP is; A high holds either value with BP low and 1 with BP high."""
    states = celement.ASYMMETRIC.states()
    print(states)
    assert states == [(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert [celement.ASYMMETRIC.when(state) for state in states] == ["!A&!BP&!Q", "!A&BP&!Q", "A&!BP&!Q", "A&!BP&Q",
                                                                    "A&BP&Q"]


@pytest.mark.parametrize("kind", celement.KINDS, ids=lambda kind: " ".join(kind.pins))
def test_edges_of_each_input_follow_the_statetable(kind):
    """Each input's rise moves a held 0 to 1; its fall moves a held 1 to 0 only for the inputs listed as lowering Q."""
    def moves(pin, rising):
        position = kind.pins.index(pin)
        for state in kind.states():
            levels = list(state[:2])
            if levels[position] != rising and state[2] != rising:
                levels[position] = int(rising)
                if kind.next_state(levels, state[2]) == int(rising):
                    return True
        return False

    assert all(moves(pin, True) for pin in kind.pins)
    assert tuple(pin for pin in kind.pins if moves(pin, False)) == kind.lowers


def test_asymmetric_ports_are_a_celement():
    pins = characterise.inputs_of(["A", "BP", "Q", "VDD", "VSS"])
    assert pins == ("celement", ("A", "BP"))
    assert celement.kind_of(pins[1]) is celement.ASYMMETRIC
    assert characterise.INPUTS["celement"] == tuple(kind.pins for kind in celement.KINDS)


@pytest.mark.parametrize("ports", [["A", "BQ", "Q", "VDD", "VSS"], ["A", "BP", "Q", "VDD"]])
def test_unknown_ports_fail(ports):
    with pytest.raises(characterise.CharacteriseError, match="are none of"):
        characterise.inputs_of(ports)


def small(value):
    return liberty.Table([0.0186, 1.263], [0.001, 0.108], [[value, value], [value, value]])


def celement_cell(rows=celement.SYMMETRIC.rows):
    kind = celement.SYMMETRIC
    timing = [liberty.TimingArc("A", "combinational", "positive_unate",
                                {"cell_rise": small(0.2), "rise_transition": small(0.05)}, when=kind.rise_when("A")),
              liberty.TimingArc("A", "combinational", "positive_unate",
                                {"cell_fall": small(0.3), "fall_transition": small(0.04)}, when=kind.fall_when("A"))]
    q = liberty.Pin("Q", "output", state_function="IQ", internal_node="IQ", timing=timing)
    a = liberty.Pin("A", "input", capacitance=0.004)
    return liberty.Cell("muller_test", 40.0, [q, a], [("!A&!B&!Q", 270.0)], 270.0,
                        statetable=(kind.statetable[0], kind.statetable[1], list(rows)))


def test_statetable_written_and_read_back():
    text = liberty.write_library(liberty.Library("test", "tt", 25, 1.2, [celement_cell()]), "a test")
    cell = [g for g in liberty.parse(text).groups if g.kind == "cell"][0]
    tables = [g for g in cell.groups if g.kind == "statetable"]
    assert len(tables) == 1 and tables[0].arguments == ["A B", "IQ"]
    assert "H H : - : H" in tables[0].attribute("table")
    assert verilog.is_celement(text, "muller_test")
    pin = [g for g in cell.groups if g.kind == "pin" and g.arguments == ["Q"]][0]
    assert pin.attribute("state_function") == "IQ"


def test_statetable_row_without_its_three_fields_fails():
    with pytest.raises(liberty.LibertyError, match="statetable row"):
        liberty.write_library(liberty.Library("test", "tt", 25, 1.2, [celement_cell(["L L : L"])]), "a test")


def test_arcs_name_the_other_input_and_the_state():
    kind = celement.SYMMETRIC
    assert (kind.rise_when("A"), kind.fall_when("A")) == ("B&!Q", "!B&Q")
    assert (kind.rise_when("B"), kind.fall_when("B")) == ("A&!Q", "!A&Q")
    text = liberty.write_library(liberty.Library("test", "tt", 25, 1.2, [celement_cell()]), "a test")
    tables = liberty.read_tables(text)
    rise = liberty.pick(tables, "muller_test", "Q", "A", "combinational", "cell_rise", when="B&!Q")
    fall = liberty.pick(tables, "muller_test", "Q", "A", "combinational", "cell_fall", when="!B&Q")
    assert liberty.interpolate(rise, 0.05, 0.01) == pytest.approx(0.2)
    assert liberty.interpolate(fall, 0.05, 0.01) == pytest.approx(0.3)
    with pytest.raises(liberty.LibertyError):
        liberty.pick(tables, "muller_test", "Q", "A", "combinational", "cell_rise", when="!B&Q")


# the asymmetric cell's Liberty, from job results with round numbers

def settled(energy):
    """A window of 2 ns with no leakage to take off and nothing left flowing at its end."""
    return characterise.Window(energy, 2e-9, "any", 0.0, 1e-6, "round")


# A's fall with BP high is slower and costs more than with BP low, so a swap of the two shows
FALLS = {0: {"cell_fall": 0.3e-9, "fall_transition": 0.04e-9, "fall_power": settled(3e-15)},
         1: {"cell_fall": 0.35e-9, "fall_transition": 0.045e-9, "fall_power": settled(3.5e-15)}}


def round_results(kind, falls=FALLS):
    """What the pool returns for each job of a C-element: each input's rise and its falls by the other input."""
    results = []
    for job in celement.jobs(kind):
        if job[0] == "celement_arc":
            rise = {"cell_rise": 0.2e-9, "rise_transition": 0.05e-9, "rise_power": settled(2e-15)}
            result = {load: rise | {"falls": {side: falls[side] for side in kind.fall_sides(job[1])}}
                      for load in characterise.LOADS}
        elif job[0] == "celement_passive":
            result = {(pin, edge): settled(1e-15) for pin in kind.pins for edge in ("rise", "fall")}
        elif job[0] == "celement_inputs":
            result = {pin: {"rise": [2e-15, 3e-15], "fall": [2e-15, 3e-15]} for pin in kind.pins}
        else:
            states = [(kind.when(state), 300.0) for state in kind.states()]
            result = {"states": states, "supply": {"any": 0.0}}
        results.append((job, result, 1))
    return results


def asymmetric_text(change=None, falls=FALLS):
    cell = characterise.celement_cell("asym_test", 10.0, round_results(celement.ASYMMETRIC, falls), 1.2)
    if change:
        change(cell)
    return liberty.write_library(liberty.Library("test", "tt", 25, 1.2, [cell]), "a test")


def pin_group(cell, name):
    return [g for g in cell.groups if g.kind == "pin" and g.arguments == [name]][0]


def test_asymmetric_liberty_cell():
    """BP raises Q only: one timing group, and its internal power of Q has a scalar zero for the fall."""
    text = asymmetric_text()
    print(text[text.index("  cell (asym_test)"):])
    cell = [g for g in liberty.parse(text).groups if g.kind == "cell"][0]
    table = [g for g in cell.groups if g.kind == "statetable"][0]
    assert table.arguments == ["A BP", "IQ"]
    assert verilog.statetable_rows(table.attribute("table")) == ["L - : - : L", "H H : - : H", "H L : - : N"]
    q = pin_group(cell, "Q")
    arcs = [(g.attribute("related_pin"), g.attribute("when"), [t.kind for t in g.groups])
            for g in q.groups if g.kind == "timing"]
    assert arcs == [("A", "BP&!Q", ["cell_rise", "rise_transition"]), ("A", "!BP&Q", ["cell_fall", "fall_transition"]),
                    ("A", "BP&Q", ["cell_fall", "fall_transition"]), ("BP", "A&!Q", ["cell_rise", "rise_transition"])]
    power = {(g.attribute("related_pin"), g.attribute("when")): {t.kind: t for t in g.groups}
             for g in q.groups if g.kind == "internal_power"}
    assert sorted(power, key=str) == sorted([("A", "BP"), ("A", "!BP"), ("BP", None)], key=str)
    never = power[("BP", None)]["fall_power"]
    assert never.arguments == ["scalar"] and never.attributes["values"] == [["0"]]
    # A raises Q only with BP high; it lowers Q in both states of BP
    assert power[("A", "!BP")]["rise_power"].attributes["values"] == [["0"]]
    assert power[("BP", None)]["rise_power"].arguments != ["scalar"]
    assert power[("A", "BP")]["fall_power"].arguments != ["scalar"] != power[("A", "!BP")]["fall_power"].arguments
    passive = [g.attribute("when") for name in ("A", "BP") for g in pin_group(cell, name).groups
               if g.kind == "internal_power"]
    assert passive == ["!BP&!Q", "!A&!Q"]
    assert verilog.celement_kind(text, "asym_test") is celement.ASYMMETRIC


@pytest.mark.parametrize("swap", [False, True])
def test_a_fall_tables_follow_the_state_of_bp(swap):
    """Each of A's fall arcs holds the figures measured in its own state of BP, in both orders of the two."""
    falls = {0: FALLS[1], 1: FALLS[0]} if swap else FALLS
    text = asymmetric_text(falls=falls)
    for side, when in ((0, "!BP&Q"), (1, "BP&Q")):
        table = liberty.table_at(text, "asym_test", "Q", "A", "combinational", "cell_fall", when=when)
        print(f"A fall, {when}: {table.values[0][0]} ns", flush=True)
        assert table.values[0][0] == pytest.approx(falls[side]["cell_fall"] * 1e9)
    # the Verilog model takes the slower of the two falls
    timing = verilog.celement_timing(text, "asym_test")
    assert timing["A_TO_Q_FALL"] == pytest.approx(0.35)


def test_fall_sides_follow_the_statetable():
    """A lowers a held 1 with BP low and with BP high; BP never lowers Q; each symmetric input with the other low."""
    assert celement.ASYMMETRIC.fall_sides("A") == (0, 1) and celement.ASYMMETRIC.fall_sides("BP") == ()
    assert celement.SYMMETRIC.fall_sides("A") == (0,) and celement.SYMMETRIC.fall_sides("B") == (0,)


def test_garbled_statetable_is_no_known_kind():
    text = asymmetric_text().replace("H L : - : N", "H L : - : L")
    with pytest.raises(verilog.VerilogError, match="is no C-element that the writer knows"):
        verilog.celement_kind(text, "asym_test")


def test_missing_rise_of_bp_fails():
    def drop(cell):
        cell.pins[0].timing = [arc for arc in cell.pins[0].timing if arc.related_pin != "BP"]
    with pytest.raises(liberty.LibertyError, match="no cell_rise for asym_test pin Q from BP"):
        verilog.celement_timing(asymmetric_text(drop), "asym_test")


# Verilog

def test_celement_model_text():
    timing = {"A_TO_Q_RISE": 0.2, "A_TO_Q_FALL": 0.3, "B_TO_Q_RISE": 0.21, "B_TO_Q_FALL": 0.31}
    text = verilog.celement_model("muller_test", celement.SYMMETRIC, timing)
    assert text.startswith("// Generated by")
    assert "primitive muller_test_table (q, a, b);" in text and "1 0 : ? : -;" in text
    assert "(A => Q) = (0.200, 0.300);" in text and "(B => Q) = (0.210, 0.310);" in text


def test_asymmetric_model_text():
    timing = {"A_TO_Q_RISE": 0.2, "A_TO_Q_FALL": 0.3, "BP_TO_Q_RISE": 0.25}
    text = verilog.celement_model("asym_test", celement.ASYMMETRIC, timing)
    print(text)
    lines = text.splitlines()
    assert "primitive asym_test_table (q, a, bp);" in lines and "  reg q;" in lines and "initial" not in text
    start = lines.index("  table")
    assert lines[start:start + 6] == ["  table", "  // a bp : q : q+", "     0 ?  : ? : 0;", "     1 1  : ? : 1;",
                                      "     1 0  : ? : -;", "  endtable"]
    assert "  asym_test_table state (Q, A, BP);" in lines
    assert "    (A => Q) = (0.200, 0.300);" in lines and "    (BP => Q) = (0.250);" in lines


@pytest.mark.parametrize("kind, change", [(celement.SYMMETRIC, {"A_TO_Q_RISE": -0.001}),
                                          (celement.SYMMETRIC, {"B_TO_Q_FALL": None}),
                                          (celement.ASYMMETRIC, {"BP_TO_Q_RISE": None}),
                                          (celement.ASYMMETRIC, {"BP_TO_Q_FALL": 0.31})])
def test_celement_model_refuses_bad_timing(kind, change):
    timing = {"A_TO_Q_RISE": 0.2, "A_TO_Q_FALL": 0.3, f"{kind.pins[1]}_TO_Q_RISE": 0.21}
    if kind is celement.SYMMETRIC:
        timing["B_TO_Q_FALL"] = 0.31
    for key, value in change.items():
        if value is None:
            del timing[key]
        else:
            timing[key] = value
    with pytest.raises(verilog.VerilogError):
        verilog.celement_model("muller_test", kind, timing)


def test_x_switches_cleanly_at_the_slow_corner(tmp_path):
    """Whenever A and B come to agree, the stack that they open moves x rail to rail, as the keeper half that
    would oppose it is off; while they disagree, x and Q hold."""
    from aster_keeper.ngspice import Session, header, prepare
    corner = spec.corner("slow_1p08V_125C")
    vdd = corner.vdd
    folder = prepare(tmp_path)
    # (time ns, A, B): agree high, disagree, agree low, disagree, agree high
    steps = [(1, 1, 0), (2, 1, 1), (3, 0, 1), (4, 0, 0), (5, 1, 0), (6, 1, 1)]

    def source(index):
        points, level = ["0 0"], 0
        for time, *levels in steps:
            if levels[index] != level:
                points += [f"{time}n {level * vdd:g}", f"{time + 0.05}n {levels[index] * vdd:g}"]
                level = levels[index]
        return " ".join(points)

    (folder / "x.sp").write_text(
        f"C-element x at the slow corner\n{header(corner)}.include {Path('cells/aster_muller2_cascst_1.spice').resolve()}\n"
        f"Vsupply vdd 0 {vdd:g}\nVa a 0 PWL({source(0)})\nVb b 0 PWL({source(1)})\n"
        "Xcell a b q vdd 0 aster_muller2_cascst_1\nCload q 0 2f\n.end\n")
    commands = ["tran 5p 7n 0 5p"]
    for time, a, b in steps:
        commands += [f"meas tran x{time} find v(xcell.x) at={time + 0.9}n", f"meas tran q{time} find v(q) at={time + 0.9}n"]
    commands.append("echo LEVELS " + " ".join(f"$&x{t} $&q{t}" for t, _, _ in steps))
    with Session(folder / "x.sp") as session:
        output = session.command("\n".join(commands))
    line = [l for l in output.splitlines() if l.startswith("LEVELS ")][0].split()[1:]
    expected_q = 0
    for index, (time, a, b) in enumerate(steps):
        x, q = float(line[2 * index]), float(line[2 * index + 1])
        if a == b:
            expected_q = a
        print(f"{time} ns A={a} B={b}: x {x:.3f} V, Q {q:.3f} V")
        assert abs(q - expected_q * vdd) < 0.1 * vdd
        assert abs(x - (1 - expected_q) * vdd) < 0.1 * vdd
