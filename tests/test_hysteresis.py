"""Schmitt-trigger hysteresis bench: reader, guards, bench run, second computation and the planted fault.

The second computation sweeps the forcing source with ngspice's dc
analysis, up from 0 and down from VDD, in a deck written here in batch
mode. A dc sweep starts each point from the last one's solution, so it
follows the trigger's branch to its fold; the thresholds are read here in
Python from the swept data, where the output crosses VDD/2. It must agree
with the bench's slow transient within 2 mV on each threshold and on the
hysteresis (measured: 0.14 mV and 0.02 mV, aster_latch_st_1's schematic at
typ_1p20V_25C); a factor of 2 or exchanged thresholds are over 100 mV off.
"""

import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from aster_keeper import faults, hysteresis, spec
from aster_keeper.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
STORED = CASES / "hysteresis_st_typ_1p20V_25C.out"
TYPICAL = spec.corner("typ_1p20V_25C")
ST = "aster_latch_st_1"
SCHEMATIC = Path(f"cells/{ST}.spice")
# agreement of the second computation with the bench (V)
AGREEMENT = 2e-3


def row_minimum(name):
    rows = tomllib.loads(Path("signoff/aster.toml").read_text())["spec"]
    return next(row["min"] for row in rows if row["name"] == name)


# the reader, on the stored output of the bench on aster_latch_st_1's schematic at typ_1p20V_25C

def test_reader_on_stored_output():
    found = hysteresis.read(STORED.read_text(), TYPICAL.vdd)
    print(f"stored output: {found.figures()}", flush=True)
    assert found.rise == pytest.approx(0.7773852, abs=1e-9)
    assert found.fall == pytest.approx(0.4353254, abs=1e-9)
    assert found.figures() == {"threshold_rise_mV": 777.39, "threshold_fall_mV": 435.33, "hysteresis_mV": 342.06}


def stored_with(old, new):
    text = STORED.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {STORED}"
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("threshold_rise      =  7.773852e-01", "threshold_rise      =  7.77x852e-01", "does not parse"),
    ("threshold_rise      =  7.773852e-01", "threshold_rise      =  7.773852e-01 V", "does not parse"),
    ("threshold_fall      =  4.353254e-01", "threshold_fall      =", "does not parse"),
    ("threshold_fall      =  4.353254e-01\n", "", "printed no threshold_fall"),
    ("time_rise           =  6.478220e-04\n", "", "printed no time_rise"),
    ("output_top          =  -4.875959e-04",
     "output_top          =  -4.875959e-04\noutput_top          =  -4.875959e-04", "printed twice"),
    ("threshold_rise      =  7.773852e-01", "threshold_rise      =  nan", "not finite"),
    ("threshold_fall      =  4.353254e-01", "threshold_fall      =  inf", "not finite"),
    ("output_end          =  1.200017e+00", "output_end          =  -inf", "not finite"),
], ids=["garbled", "trailing word", "no value", "missing threshold", "missing time", "repeated",
        "nan", "inf", "minus inf"])
def test_reader_refuses_bad_output(old, new, message):
    with pytest.raises(hysteresis.HysteresisError, match=message) as error:
        hysteresis.read(stored_with(old, new), TYPICAL.vdd)
    print(f"refused: {error.value}", flush=True)


def test_reader_refuses_empty_output():
    with pytest.raises(hysteresis.HysteresisError, match="printed no threshold_rise"):
        hysteresis.read("", TYPICAL.vdd)


# the guards on the measured values, each just inside and just past its limit

GOOD = {"threshold_rise": 0.777, "threshold_fall": 0.435, "time_rise": 6.48e-4, "time_fall": 1.637e-3,
        "output_start": 1.2, "output_top": 0.0, "output_end": 1.2}
TOP = hysteresis.SETTLE_S + hysteresis.RAMP_S
END = hysteresis.SETTLE_S + 2 * hysteresis.RAMP_S


@pytest.mark.parametrize("key, inside, past, message", [
    ("output_start", 1.081, 1.079, "before the ramp"),
    ("output_end", 1.081, 1.079, "after it"),
    ("output_top", 0.119, 0.121, "top of the ramp"),
    ("time_rise", TOP * 0.999, TOP * 1.001, "rising ramp"),
    ("time_rise", hysteresis.SETTLE_S * 1.001, hysteresis.SETTLE_S * 0.999, "rising ramp"),
    ("time_fall", TOP * 1.001, TOP * 0.999, "falling ramp"),
    ("time_fall", END * 0.999, END * 1.001, "falling ramp"),
    ("threshold_rise", 1.199, 1.201, "outside"),
    ("threshold_fall", 0.001, -0.001, "outside"),
])
def test_guards_at_their_limits(key, inside, past, message):
    found = hysteresis.thresholds(dict(GOOD, **{key: inside}), TYPICAL.vdd)
    assert found.rise > 0
    with pytest.raises(hysteresis.HysteresisError, match=message) as error:
        hysteresis.thresholds(dict(GOOD, **{key: past}), TYPICAL.vdd)
    print(f"{key}: {inside:g} passes, {past:g} fails: {error.value}", flush=True)


# the netlist checks

def test_forced_node_on_no_transistor_fails(tmp_path):
    netlist = tmp_path / f"{ST}.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(" in1 ", " in_one "))
    with pytest.raises(hysteresis.HysteresisError, match="node in1 is on no transistor"):
        hysteresis.check_nodes(netlist, ST, hysteresis.trigger(ST))


def test_output_on_no_transistor_fails(tmp_path):
    netlist = tmp_path / f"{ST}.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(" nq ", " n_q "))
    with pytest.raises(hysteresis.HysteresisError, match="node nq is on no transistor"):
        hysteresis.check_nodes(netlist, ST, hysteresis.trigger(ST))


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(hysteresis.HysteresisError, match="there is no netlist"):
        hysteresis.run(tmp_path / "nokit.spice", ST, TYPICAL, tmp_path / "run")
    with pytest.raises(hysteresis.HysteresisError, match="no Schmitt trigger"):
        hysteresis.trigger("aster_latch_ref_1")


def test_celement_output_is_its_port():
    netlist = Path("cells/aster_muller2_cascst_1.spice")
    found = hysteresis.trigger("aster_muller2_cascst_1")
    hysteresis.check_nodes(netlist, "aster_muller2_cascst_1", found)
    control = hysteresis.control(netlist, "aster_muller2_cascst_1", TYPICAL.vdd)
    assert "find v(xcell.x) when v(q)=0.6 fall=1" in control


def test_signoff_bench_needs_its_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(hysteresis.HysteresisError, match="SIGNOFF_CORNER"):
        hysteresis.signoff_bench(ST)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(hysteresis.HysteresisError, match="is not corner typ_1p20V_25C's"):
        hysteresis.signoff_bench(ST)


# ngspice runs

def test_missing_crossing_fails(tmp_path):
    """A trigger without its pull-down stack never pulls nq low, so a crossing measure fails."""
    netlist = tmp_path / f"{ST}.spice"
    lines = [line for line in SCHEMATIC.read_text().splitlines() if not line.startswith(("XMN3 ", "XMN4 "))]
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="threshold_rise") as error:
        hysteresis.run(netlist, ST, TYPICAL, tmp_path / "run")
    print(f"no crossing: {error.value}", flush=True)


@pytest.fixture(scope="module")
def bench_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    print(f"bench: {ST} schematic at {TYPICAL.name}", flush=True)
    found = hysteresis.run(SCHEMATIC, ST, TYPICAL, folder)
    print(f"bench: {found.figures()}", flush=True)
    return found


def test_bench_on_the_schematic(bench_result):
    figures = bench_result.figures()
    assert all(math.isfinite(value) for value in figures.values())
    assert 0 < bench_result.fall < TYPICAL.vdd / 2 < bench_result.rise < TYPICAL.vdd
    assert figures["hysteresis_mV"] > row_minimum("hysteresis_st")


def first_crossing(path: Path, vdd):
    """The forced input where the output first crosses VDD/2, from wrdata's columns."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise AssertionError(f"{path}: line does not parse: {line!r}")
        rows.append((float(words[1]), float(words[3])))
    if len(rows) < 1000:
        raise AssertionError(f"{path} holds {len(rows)} points")
    half = vdd / 2
    for (in0, out0), (in1, out1) in zip(rows, rows[1:]):
        if (out0 - half) * (out1 - half) <= 0 and out0 != out1:
            return in0 + (in1 - in0) * (half - out0) / (out1 - out0)
    raise AssertionError(f"{path}: the output never crosses {half} V")


def dc_thresholds(folder: Path, vdd=1.2):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = f"""second computation of the hysteresis: dc sweeps of the forcing source
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {SCHEMATIC.resolve()}
Vpower vdd 0 {vdd}
Vclock clock 0 0
Vinput data 0 0
Xlatch data clock out vdd 0 {ST}
Vsweep xlatch.in1 0 0
.control
set num_threads=1
dc vsweep 0 {vdd} 0.1m
wrdata up.txt v(xlatch.in1) v(xlatch.nq)
dc vsweep {vdd} 0 -0.1m
wrdata down.txt v(xlatch.in1) v(xlatch.nq)
quit
.endc
.end
"""
    (folder / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    (folder / "second.log").write_text(text)
    if done.returncode or "error" in text.lower().replace("gmin stepping failed", ""):
        raise AssertionError(f"the second deck failed:\n{text[-2000:]}")
    return first_crossing(folder / "up.txt", vdd), first_crossing(folder / "down.txt", vdd)


def test_dc_sweeps_agree_with_the_bench(tmp_path, bench_result):
    rise, fall = dc_thresholds(tmp_path / "second")
    print(f"dc sweeps: rise {rise * 1e3:.2f} mV, fall {fall * 1e3:.2f} mV, hysteresis {(rise - fall) * 1e3:.2f} mV; "
          f"bench: rise {bench_result.rise * 1e3:.2f} mV, fall {bench_result.fall * 1e3:.2f} mV, "
          f"hysteresis {bench_result.hysteresis * 1e3:.2f} mV", flush=True)
    assert rise == pytest.approx(bench_result.rise, abs=AGREEMENT)
    assert fall == pytest.approx(bench_result.fall, abs=AGREEMENT)
    assert rise - fall == pytest.approx(bench_result.hysteresis, abs=AGREEMENT)


# the planted fault

def test_narrowed_feedback_falls_below_the_row(tmp_path, bench_result):
    copy = faults.apply(FAULTS / "st_narrow_hysteresis.patch", ST, tmp_path / "copy")
    schematic = copy / "cells" / f"{ST}.spice"
    assert "XMN5 st2 nq VDD VSS sg13_lv_nmos w=0.30u" in schematic.read_text()
    found = hysteresis.run(schematic, ST, TYPICAL, tmp_path / "run")
    minimum = row_minimum("hysteresis_st")
    print(f"fault copy st_narrow_hysteresis at {TYPICAL.name}: {found.figures()}; row hysteresis_st: at least "
          f"{minimum} mV; intact: {bench_result.figures()['hysteresis_mV']} mV", flush=True)
    assert found.figures()["hysteresis_mV"] < minimum
