"""Study tables: reading the extracted critical charge from signoff's run."""

import json

import pytest

from aster_keeper import study

CELL, BENCH, CORNER = "aster_latch_ref_1", "qcrit_ref", "typ_1p20V_25C"


def signoff_run(folder, figure, printed):
    """A signoff run folder as the bench leaves it: values.csv, the bench's log and report.json."""
    (folder / "spec" / BENCH / CORNER).mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\n{BENCH},{CORNER},{figure},fC,layout\n")
    (folder / "spec" / BENCH / CORNER / "command.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in printed.items()))
    (folder / "report.json").write_text(json.dumps({"figures": {f"spec.{BENCH}": figure}}))
    return folder


def printed(figure, flipped, first, towards=0):
    return {"qcrit_fC": figure, "qcrit_flipped": flipped, "qcrit_node_index": 0, "qcrit_polarity": -1,
            "qcrit_state": 1, "qcrit_first_point": first, "qcrit_towards_rail": towards, "qcrit_moved_input": 0,
            "qcrit_simulations": 151}


@pytest.mark.parametrize("figure, flipped, first, towards, outcome, text", [
    (11.5649, 1, 0, 0, "flip", "11.56"),
    (0.1, 1, 1, 0, "first", "<= 0.1"),
    (200, 0, 0, 0, "none", "no flip up to 200"),
    (200, 0, 0, 1, "towards", "no flip at 200, towards its rail"),
])
def test_each_outcome_reaches_the_table(tmp_path, figure, flipped, first, towards, outcome, text):
    run = signoff_run(tmp_path, figure, printed(figure, flipped, first, towards))
    row = study.from_signoff(run, BENCH, CELL, CORNER)
    print(f"{outcome}: {row}")
    assert row["outcome"] == outcome and row["node"] == "in1" and row["polarity"] == "-"
    assert study.charge_text(row) == text


@pytest.mark.parametrize("change, message", [
    ({"qcrit_first_point": None}, "lacks qcrit_first_point"),
    ({"qcrit_flipped": 0, "qcrit_first_point": 1}, "name no outcome"),
    ({"qcrit_first_point": 2}, "name no outcome"),
    ({"qcrit_towards_rail": 1}, "name no outcome"),
    ({"qcrit_towards_rail": None}, "lacks qcrit_towards_rail"),
    ({"qcrit_moved_input": 3}, "names no input"),
    ({"qcrit_moved_input": None}, "lacks qcrit_moved_input"),
    ({"qcrit_fC": 11.6}, "printed 11.6 fC"),
    ({"qcrit_flipped": "nan"}, "no finite value"),
    ({"qcrit_state": "inf"}, "no finite value"),
    ({"qcrit_node_index": "one"}, "does not parse"),
])
def test_garbled_bench_log_fails(tmp_path, change, message):
    lines = printed(11.5649, 1, 0)
    for name, value in change.items():
        if value is None:
            del lines[name]
        else:
            lines[name] = value
    run = signoff_run(tmp_path, 11.5649, lines)
    with pytest.raises(study.StudyError, match=message):
        study.from_signoff(run, BENCH, CELL, CORNER)


@pytest.mark.parametrize("figure", ["nan", "inf"])
def test_non_finite_signoff_value_fails(tmp_path, figure):
    run = signoff_run(tmp_path, figure, printed(11.5649, 1, 0))
    with pytest.raises(study.StudyError, match="not finite"):
        study.from_signoff(run, BENCH, CELL, CORNER)


def test_missing_run_fails(tmp_path):
    with pytest.raises(study.StudyError, match="lacks"):
        study.from_signoff(tmp_path, BENCH, CELL, CORNER)


# ratios against the reference latch

def least(figure, outcome):
    return {"qcrit_fC": figure, "qcrit_flipped": 0 if outcome == "none" else 1, "node": "in1", "polarity": "-",
            "state": 1, "outcome": outcome}


@pytest.mark.parametrize("row, reference, text", [
    (least(23.1, "flip"), least(11.55, "flip"), "2.00"),
    (least(11.55, "flip"), least(23.1, "flip"), "0.50"),
    (least(200, "none"), least(11.55, "flip"), ">= 17.32"),
    (least(0.1, "first"), least(11.55, "flip"), "<= 0.01"),
    (least(23.1, "flip"), least(200, "none"), "<= 0.12"),
    (least(200, "none"), least(200, "none"), "-"),
])
def test_ratio_keeps_the_bound_of_each_outcome(row, reference, text):
    assert study.ratio_text(row, reference) == text


def test_table_without_the_reference_row_fails():
    rows = [("sg13g2_dlhq_1", "schematic", least(8.74, "flip"))]
    with pytest.raises(study.StudyError, match="no schematic row of aster_latch_ref_1"):
        study.table("typ_1p20V_25C", rows, {"sg13g2_dlhq_1": 0.795}, {"sg13g2_dlhq_1": 30.84}, [])


def test_table_gives_ratios_on_the_same_netlist():
    rows = [("aster_latch_ref_1", "schematic", least(11.71, "flip")),
            ("aster_latch_ref_1", "extracted", least(11.56, "flip")),
            ("aster_latch_st_1", "schematic", least(23.42, "flip")),
            ("aster_latch_st_1", "extracted", least(17.34, "flip"))]
    spacings = {"aster_latch_ref_1": 0.13, "aster_latch_st_1": 0.2}
    areas = {"aster_latch_ref_1": 36.288, "aster_latch_st_1": 43.5456}
    text = study.table("typ_1p20V_25C", rows, spacings, areas, ["a run"])
    print(text)
    assert "| aster_latch_st_1 | schematic | 23.42 | in1 | - | 1 | - | 0.200 | 43.55 | 2.00 | 1.20 |" in text
    assert "| aster_latch_st_1 | extracted | 17.34 | in1 | - | 1 | - | 0.200 | 43.55 | 1.50 | 1.20 |" in text


# written against operating-point states

def least_row(figure, flipped=1, node="nq"):
    return {"qcrit_fC": figure, "qcrit_flipped": flipped, "node": node, "polarity": "-", "state": 0,
            "outcome": "flip" if flipped else "none", "moved": None}


@pytest.mark.parametrize("held, written, ratio", [
    (least_row(16.306), least_row(15.896), "0.975"),
    (least_row(15.896), least_row(16.306), "1.026"),
    (least_row(200, 0), least_row(200, 0), "-"),
    (least_row(16.306), least_row(200, 0), ">= 1"),
    (least_row(200, 0), least_row(16.306), "<= 1"),
])
def test_written_table_ratio(held, written, ratio):
    text = study.written_table([("aster_latch_cascst_1", "schematic", CORNER, held, written)], ["case"])
    row = next(line for line in text.splitlines() if line.startswith("| aster_latch_cascst_1 "))
    print(row)
    assert row.rstrip(" |").endswith(ratio)


def saved_result(out, netlist, corner, cell, written, held):
    path = study.result_path(out, netlist, corner, cell, written)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"held": held, "least": least_row(15.0)}))


def test_written_rows_read_both_kinds(tmp_path):
    for netlist in study.NETLISTS:
        saved_result(tmp_path, netlist, CORNER, CELL, False, "operating point")
        saved_result(tmp_path, netlist, CORNER, CELL, True, "written")
    rows = study.written_rows(tmp_path, [CELL], [CORNER])
    assert [(row[0], row[1]) for row in rows] == [(CELL, "schematic"), (CELL, "extracted")]


def test_written_rows_missing_result_fails(tmp_path):
    saved_result(tmp_path, "schematic", CORNER, CELL, False, "operating point")
    with pytest.raises(study.StudyError, match="--written"):
        study.written_rows(tmp_path, [CELL], [CORNER])


def test_written_rows_refuse_the_other_kind(tmp_path):
    for netlist in study.NETLISTS:
        saved_result(tmp_path, netlist, CORNER, CELL, False, "operating point")
        saved_result(tmp_path, netlist, CORNER, CELL, True, "operating point")
    with pytest.raises(study.StudyError, match="not by written"):
        study.written_rows(tmp_path, [CELL], [CORNER])


# committed tables against rebuilt ones

TABLE = """<!-- Generated by `make study` (aster_keeper.study); do not edit. -->
# Critical charge at typ_1p20V_25C

| cell | netlist | least Qcrit (fC) |
| --- | --- | --- |
| aster_latch_ref_1 | schematic | 11.71 |
| aster_latch_ref_1 | extracted | 11.56 |

Runs:

- schematic rows: `aster-keeper qcrit` (make study on 2026-12-20)
"""


def write_tables(folder, text, name="qcrit_typ_1p20V_25C.md"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


@pytest.mark.parametrize("change, differs", [
    (("make study on 2026-12-20", "make study in CI"), False),       # a run line
    (("| 11.56 |", "| 11.57 |"), True),                              # a figure
    (("| 11.56 |", "| 11.56  |"), True),                             # a figure's text
    (("| aster_latch_ref_1 | extracted | 11.56 |\n", ""), True),       # a row gone
])
def test_rebuilt_table_against_committed(tmp_path, change, differs):
    committed = write_tables(tmp_path / "committed", TABLE)
    rebuilt = write_tables(tmp_path / "rebuilt", TABLE.replace(*change))
    for first, second in ((committed, rebuilt), (rebuilt, committed)):
        found = study.compare_tables(first, second, ["qcrit_typ_1p20V_25C.md"])
        print(f"{change}: {found}")
        assert bool(found) == differs


def test_table_without_runs_or_rows_fails(tmp_path):
    committed = write_tables(tmp_path / "committed", TABLE)
    rebuilt = write_tables(tmp_path / "rebuilt", TABLE.replace("Runs:", "Made by:"))
    with pytest.raises(study.StudyError, match="no 'Runs:' section"):
        study.compare_tables(committed, rebuilt, ["qcrit_typ_1p20V_25C.md"])
    rebuilt = write_tables(tmp_path / "rebuilt", "# Critical charge\n\nRuns:\n")
    with pytest.raises(study.StudyError, match="holds no table"):
        study.compare_tables(committed, rebuilt, ["qcrit_typ_1p20V_25C.md"])


def test_missing_rebuilt_table_fails(tmp_path):
    committed = write_tables(tmp_path / "committed", TABLE)
    with pytest.raises(study.StudyError, match="there is no table"):
        study.compare_tables(committed, tmp_path / "rebuilt", ["qcrit_typ_1p20V_25C.md"])
