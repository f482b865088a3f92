"""Handshake check: transparent view, sta output and margin rule."""

from pathlib import Path

import pytest

from aster_keeper.handshake import (Arrivals, CornerResult, HandshakeError, Latch, check_routes, margins,
                                    parse_output, setup_times, transparent_view, worst)
from aster_keeper.liberty import LibertyError, children, parse, read_tables, serialise

CASES = Path(__file__).parent / "cases"
LIBERTY = (CASES / "transparent_latch.lib").read_text()
STA_OUTPUT = (CASES / "data_valid_sta.out").read_text()
CELLS = ["case_latch", "case_buffer"]


def cell(top, name):
    return next(group for group in children(top, "cell") if group.arguments == [name])


def pin(group, name):
    return next(child for child in children(group, "pin") if child.arguments == [name])


# transparent view

def test_latch_becomes_buffer():
    view = parse(transparent_view(LIBERTY, CELLS, "test view"))
    latch = cell(view, "case_latch")
    assert not children(latch, "latch") and not children(latch, "statetable")
    q = pin(latch, "Q")
    assert q.attribute("function") == "D"
    arcs = [(arc.attribute("related_pin"), arc.attribute("timing_type")) for arc in children(q, "timing")]
    assert arcs == [("D", "combinational")]
    assert not children(pin(latch, "D"), "timing") and not children(pin(latch, "GATE"), "timing")
    # the D to Q tables and the buffer as they were
    before, after = read_tables(LIBERTY), read_tables(serialise(view, "test view"))
    assert {key: table for key, table in before.items() if key[2] == "D" or key[0] == "case_buffer"} == after
    assert cell(view, "case_buffer") == cell(parse(LIBERTY), "case_buffer")


def test_garbled_liberty_refused():
    with pytest.raises(LibertyError):
        transparent_view(LIBERTY.replace("pin (D) {", "pin (D) ", 1), CELLS, "test view")


def test_latch_without_d_to_q_refused():
    top = parse(LIBERTY)
    q = pin(cell(top, "case_latch"), "Q")
    q.groups = [arc for arc in q.groups if arc.attribute("related_pin") != "D"]
    with pytest.raises(LibertyError, match="no timing arc from D"):
        transparent_view(serialise(top, "no D to Q"), CELLS, "test view")


def test_missing_cell_refused():
    with pytest.raises(LibertyError, match="case_mutex"):
        transparent_view(LIBERTY, CELLS + ["case_mutex"], "test view")


@pytest.mark.parametrize("swap", [False, True])
def test_setup_is_larger_constraint_at_the_transitions(swap):
    # rise 0.06 + 0.5 * 0.61 = 0.365 and fall 0.04 + 0.5 * 0.61 = 0.345 at D 0.51 ns, GATE 0.02 ns
    text = LIBERTY
    if swap:
        text = text.replace("rise_constraint", "swapped").replace("fall_constraint", "rise_constraint") \
                   .replace("swapped", "fall_constraint")
    arrivals = Arrivals(latches={"stage_0.bit_0": Latch("case_latch", 0.1, 0.5, 0.02, 0.02),
                                 "stage_1.bit_0": Latch("case_latch", 0.35, 0.9, 0.51, 0.02)})
    setups = setup_times(text, arrivals)
    print(f"handshake: setups {setups}")
    assert setups["stage_0.bit_0"] == pytest.approx(0.06)
    assert setups["stage_1.bit_0"] == pytest.approx(0.365)


def test_setup_of_a_cell_without_table_fails():
    arrivals = Arrivals(latches={"stage_0.bit_0": Latch("case_buffer", 0.1, 0.5, 0.02, 0.02)})
    with pytest.raises(HandshakeError):
        setup_times(LIBERTY, arrivals)


# sta output

def test_output_read():
    arrivals = parse_output(STA_OUTPUT, stages=2, bits=1)
    assert arrivals.outputs == {"dout[0]": 0.6} and arrivals.request == 1.5
    assert arrivals.latches["stage_1.bit_0"] == Latch("case_latch", 0.35, 0.9, 0.51, 0.02)
    check_routes(arrivals, stages=2, bits=1)


@pytest.mark.parametrize("change", [
    ("data_valid latest stage_1.bit_0/D 0.350000\n", ""),                    # a figure missing
    ("data_valid slew stage_1.bit_0/D 0.510000\n", ""),                      # a transition missing
    ("earliest_rise req_out 1.500000", "earliest_rise req_out 1.5 ns"),     # a garbled line
    ("data_valid latest dout[0] 0.600000", "Warning: dout[0] unconnected"),  # a line of sta's own
    ("data_valid end\n", ""),                                                # a run cut short
])
def test_output_refused(change):
    assert change[0] in STA_OUTPUT
    with pytest.raises(HandshakeError):
        parse_output(STA_OUTPUT.replace(*change), stages=2, bits=1)


# routes

REQUEST_ROUTE = next(line for line in STA_OUTPUT.splitlines() if line.startswith("data_valid through req_out "))


def changed_route(old, new):
    """The sta output with the req_out path's through line changed from old to new."""
    assert REQUEST_ROUTE.count(old) == 1, f"{old!r} is not once in {REQUEST_ROUTE!r}"
    assert STA_OUTPUT.count(REQUEST_ROUTE) == 1
    return STA_OUTPUT.replace(REQUEST_ROUTE, REQUEST_ROUTE.replace(old, new))


@pytest.mark.parametrize("old, new", [
    pytest.param("output_request.delay_3,", "", id="delay_dropped"),
    pytest.param("delay_2,output_request.delay_3", "delay_3,output_request.delay_2", id="delays_reordered"),
    pytest.param("stage_0.control,stage_1.request_glue,stage_1.control",
                 "stage_1.control,stage_1.request_glue,stage_0.control", id="controls_reordered"),
])
def test_request_route_refused(old, new):
    arrivals = parse_output(changed_route(old, new), stages=2, bits=1)
    print(f"handshake: req_out runs through {','.join(arrivals.through['req_out'])}", flush=True)
    with pytest.raises(HandshakeError, match="the path to req_out runs through"):
        check_routes(arrivals, stages=2, bits=1)


# margins

def result(request, outputs=(0.6,), setup=0.1):
    arrivals = Arrivals(outputs={f"dout[{bit}]": value for bit, value in enumerate(outputs)}, request=request,
                        latches={"stage_0.bit_0": Latch("case_latch", 0.1, 0.5, 0.05, 0.04)})
    setups = {"stage_0.bit_0": setup}
    return CornerResult("typ", arrivals, setups, margins(arrivals, setups))


@pytest.mark.parametrize("request_time, passed", [(0.599, False), (0.601, True)])
def test_request_margin_sign(request_time, passed):
    assert result(request_time).passed is passed


@pytest.mark.parametrize("setup, passed", [(0.401, False), (0.399, True)])
def test_setup_margin_sign(setup, passed):
    assert result(1.0, setup=setup).passed is passed


@pytest.mark.parametrize("outputs", [(0.6, 0.8), (0.8, 0.6)])
def test_latest_output_taken(outputs):
    assert result(1.0, outputs).margins["request_margin"] == pytest.approx(0.2)


@pytest.mark.parametrize("found", [{"a": 0.3, "b": 0.1}, {"b": 0.1, "a": 0.3}])
def test_least_margin_picked(found):
    assert worst(found) == ("b", 0.1)
