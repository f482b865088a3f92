"""Characterisation report: the kit latch's figures at the report's points."""

import pytest

from aster_keeper import characterise, report


def results(setup_rise, setup_fall, drop=None):
    """Point-job results as characterise.measure returns them, with round numbers."""
    found = []
    for transition, load in report.POINTS:
        delays = {"cell_rise": 100e-12, "cell_fall": 120e-12}
        found.append((("combinational", transition, load), {load: delays}, 1))
        found.append((("clocked", transition, load), {load: {"cell_rise": 150e-12, "cell_fall": 170e-12}}, 1))
        found.append((("setup", transition, transition, True), setup_rise, 9))
        found.append((("setup", transition, transition, False), setup_fall, 9))
    found.append((("inputs",), {"D": {"rise": [2e-15, 2.2e-15], "fall": [2e-15, 2.4e-15]},
                                "GATE": {"rise": [2.9e-15, 2.9e-15], "fall": [2.9e-15, 2.9e-15]}}, 4))
    return [entry for entry in found if entry[0] != drop]


@pytest.mark.parametrize("rise, fall", [(97.9e-12, 46.5e-12), (46.5e-12, 97.9e-12)])
def test_setup_is_the_larger_edge_in_both_orders(rise, fall):
    found = report.measured_figures(results(rise, fall))
    assert found[("setup, larger of D rise and fall (ns)", "18.6 ps on D and GATE")] == pytest.approx(0.0979)
    assert found[("D to Q fall (ns)", "18.6 ps, 1 fF")] == pytest.approx(0.120)
    assert found[("GATE to Q rise (ns)", "96.6 ps, 23.4 fF")] == pytest.approx(0.150)
    assert found[("D capacitance (fF)", "")] == pytest.approx(2.3)


def test_jobs_cover_the_points():
    jobs = characterise.point_jobs(report.POINTS)
    assert ("clocked", 0.3294, 0.0648) in jobs and ("setup", 0.0966, 0.0966, False) in jobs
    assert len(jobs) == 3 * 2 + 3 * 2 + 1


@pytest.mark.parametrize("drop, message", [(("clocked", 0.0966, 0.0234), "no clocked result"),
                                           (("setup", 0.3294, 0.3294, True), "no setup result"),
                                           (("inputs",), "no pin capacitance")])
def test_missing_result_fails(drop, message):
    with pytest.raises(report.ReportError, match=message):
        report.measured_figures(results(97.9e-12, 46.5e-12, drop))
