"""Critical-charge study: runs, saved results and tables.

Results of each cell, netlist and corner are saved as JSON under
build/qcrit/NETLIST/CORNER/CELL.json. The tables in study/ are written
from those files and, for the cells that signoff's bench measures on the
extracted netlist, from signoff's report.json, so that CI runs the
extracted searches once.
"""

import json
import math
from pathlib import Path

from aster_keeper import library, qcrit, spec as specification
from aster_keeper.ngspice import kit_root

NETLISTS = ("schematic", "extracted")
# a C-element's moved input, as the bench prints it: 0 for a latch
MOVED = (None, "A", "B")


class StudyError(RuntimeError):
    """A study input that is missing or does not parse."""


def netlist_path(cell: str, netlist: str) -> Path:
    """The schematic or the netlist that signoff extract wrote."""
    if netlist == "schematic":
        if cell in library.KIT_CELLS:
            return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        return Path("cells") / f"{cell}.spice"
    if netlist == "extracted":
        path = Path("build") / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"there is no extracted netlist {path}; run `signoff extract signoff/aster.toml {cell}`")
        return path
    raise StudyError(f"netlist {netlist!r} is neither schematic nor extracted")


def result_path(out: Path, netlist: str, corner: str, cell: str, written=False) -> Path:
    """A saved result; a latch's results with a written state stand apart, under written/."""
    return Path(out) / ("written" if written else "") / netlist / corner / f"{cell}.json"


def measure(cell: str, netlist: str, corner_name: str, out: Path, workers=None, header_file=None, path=None,
            label=None, written=False):
    """All searches of a cell at a corner; saves and returns the rows and the least.

    A fault copy gives its netlist as path and its row name as label.
    written: a latch's state written through its inputs, not held by an operating point.
    """
    label = label or cell
    record = library.cell(cell)
    corner = specification.corner(corner_name)
    pulse = specification.pulse()
    path = Path(path) if path else netlist_path(cell, netlist)
    folder = Path("build") / "sim" / "qcrit" / netlist / corner_name / label
    held = "written" if written else "operating point"
    print(f"qcrit: {label} on its {netlist} netlist at {corner_name}, state held by {held}", flush=True)
    results = qcrit.run_cell(path, cell, record, corner, pulse, folder, header_file, workers, written=written)
    worst = qcrit.least(results)
    saved = {"cell": cell, "netlist": netlist, "corner": corner_name, "storage": list(record.storage), "held": held,
             "rows": [qcrit.describe(r) for r in results], "least": qcrit.describe(worst),
             "simulations": sum(len(r.steps) for r in results)}
    target = result_path(out, netlist, corner_name, label, written)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(saved, indent=1) + "\n")
    print(f"qcrit: {label} {netlist} {corner_name}: least {qcrit.format_charge(worst)} at "
          f"{worst.strike.node}, polarity {qcrit.describe(worst)['polarity']}, state {worst.strike.state}", flush=True)
    return saved


# fault copies that the study measures beside the intact cells: (cell, fault name)
FAULT_COPIES = [("aster_latch_dice_1", "dice_cut")]


def fault_label(cell: str, fault: str) -> str:
    return f"{cell}, fault copy {fault}"


def measure_fault(cell: str, fault: str, corner_names, out: Path, workers=None):
    """Both netlists of a cell's fault copy at the corners given, from tests/faults/FAULT.patch."""
    from aster_keeper import faults
    schematic, extracted = faults.build(Path("tests") / "faults" / f"{fault}.patch", cell,
                                        Path("build") / "fault" / fault)
    for netlist, path in (("schematic", schematic), ("extracted", extracted)):
        for corner_name in corner_names:
            measure(cell, netlist, corner_name, out, workers, path=path, label=fault_label(cell, fault))


def signoff_bench(cell: str):
    """signoff's [[bench]] command: the least critical charge on signoff's netlist at its corner."""
    corner, netlist, header_file, folder = specification.signoff_bench(StudyError)
    record = library.cell(cell)
    results = qcrit.run_cell(netlist, cell, record, corner, specification.pulse(),
                             folder / "qcrit", header_file)
    worst = qcrit.describe(qcrit.least(results))
    print(f"qcrit_fC = {worst['qcrit_fC']}")
    print(f"qcrit_flipped = {worst['qcrit_flipped']}")
    print(f"qcrit_node_index = {record.storage.index(worst['node'])}")
    print(f"qcrit_polarity = {1 if worst['polarity'] == '+' else -1}")
    print(f"qcrit_state = {worst['state']}")
    print(f"qcrit_first_point = {1 if worst['outcome'] == 'first' else 0}")
    print(f"qcrit_towards_rail = {1 if worst['outcome'] == 'towards' else 0}")
    print(f"qcrit_moved_input = {MOVED.index(worst['moved'])}")
    print(f"qcrit_simulations = {sum(len(r.steps) for r in results)}")


def from_signoff(run: Path, bench: str, cell: str, corner: str):
    """The least critical charge of a cell as signoff's run measured it, as a saved row.

    The figure is the one in signoff's spec/values.csv; the node, polarity
    and state that gave it are the lines the bench printed in its log at
    that corner, which must give the same figure. report.json must hold the
    least of the corners' values.
    """
    run = Path(run)
    values = run / "spec" / "values.csv"
    log = run / "spec" / bench / corner / "command.log"
    report = run / "report.json"
    for path in (values, log, report):
        if not path.is_file():
            raise StudyError(f"signoff's run lacks {path}")
    rows = [line.split(",") for line in values.read_text().splitlines()[1:] if line.strip()]
    try:
        figures = {where: float(value) for row, where, value, *_ in rows if row == bench}
    except ValueError as error:
        raise StudyError(f"{values} holds a value of {bench} that does not parse") from error
    if not all(math.isfinite(value) for value in figures.values()):
        raise StudyError(f"{values} holds a value of {bench} that is not finite: {figures}")
    if corner not in figures:
        raise StudyError(f"{values} has no value of {bench} at {corner}")
    least = json.loads(report.read_text()).get("figures", {}).get(f"spec.{bench}")
    if least is None or abs(least - min(figures.values())) > 1e-9:
        raise StudyError(f"{report} does not hold the least value of {bench} in {values}")
    printed = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("qcrit_"):
            try:
                printed[name] = float(value)
            except ValueError as error:
                raise StudyError(f"{log} printed {line!r}, which does not parse") from error
            if not math.isfinite(printed[name]):
                raise StudyError(f"{log} printed {line!r}, which is no finite value")
    names = ("qcrit_fC", "qcrit_flipped", "qcrit_node_index", "qcrit_polarity", "qcrit_state", "qcrit_first_point",
             "qcrit_towards_rail", "qcrit_moved_input")
    missing = [name for name in names if name not in printed]
    if missing:
        raise StudyError(f"{log} lacks {', '.join(missing)}")
    if abs(printed["qcrit_fC"] - figures[corner]) > 1e-9:
        raise StudyError(f"{log} printed {printed['qcrit_fC']} fC where {values} holds {figures[corner]}")
    storage = library.cell(cell).storage
    return {"qcrit_fC": figures[corner], "qcrit_flipped": int(printed["qcrit_flipped"]),
            "node": storage[int(printed["qcrit_node_index"])], "polarity": "+" if printed["qcrit_polarity"] > 0 else "-",
            "state": int(printed["qcrit_state"]), "outcome": outcome(printed, log), "moved": moved(printed, log)}


def moved(printed: dict, log: Path):
    """The moved input of a C-element's figure, or None for a latch."""
    index = printed["qcrit_moved_input"]
    if index not in range(len(MOVED)):
        raise StudyError(f"{log} printed qcrit_moved_input = {index:g}, which names no input")
    return MOVED[int(index)]


def outcome(printed: dict, log: Path) -> str:
    """The search's outcome from the bench's printed flags: none, towards (its rail, at the top), first (lowest
    scan point) or flip."""
    flipped, first, towards = printed["qcrit_flipped"], printed["qcrit_first_point"], printed["qcrit_towards_rail"]
    if (flipped not in (0, 1) or first not in (0, 1) or towards not in (0, 1) or (first and not flipped)
            or (towards and flipped)):
        raise StudyError(f"{log} printed qcrit_flipped = {flipped:g}, qcrit_first_point = {first:g} and "
                         f"qcrit_towards_rail = {towards:g}, which name no outcome")
    if not flipped:
        return "towards" if towards else "none"
    return "first" if first else "flip"


def charge_text(row):
    if row.get("outcome") == "towards":
        return f"no flip at {row['qcrit_fC']:g}, towards its rail"
    if not row["qcrit_flipped"]:
        return f"no flip up to {row['qcrit_fC']:g}"
    if row.get("outcome") == "first":
        return f"<= {row['qcrit_fC']:g}"
    return f"{row['qcrit_fC']:.2f}"


def ratio_text(row, reference) -> str:
    """A cell's least critical charge over the reference latch's, with the bound that the outcomes allow.

    "No flip up to 200 fC" is a lower bound on a figure and "<= 0.1" an
    upper bound, so a ratio with either is a bound too; two lower bounds
    give no ratio.
    """
    ratio = row["qcrit_fC"] / reference["qcrit_fC"]
    above = {"none": 1, "towards": 1, "first": -1}.get(row.get("outcome") or
                                                       ("flip" if row["qcrit_flipped"] else "none"), 0)
    below = {"none": -1, "towards": -1, "first": 1}.get(reference.get("outcome") or
                                                        ("flip" if reference["qcrit_flipped"] else "none"), 0)
    if above and below and above != below:
        return "-"
    sense = above or below
    return f"{'>= ' if sense > 0 else '<= ' if sense < 0 else ''}{ratio:.2f}"


def table(corner: str, rows, spacings, areas, runs, reference=library.REFERENCE) -> str:
    """One corner's table: rows are (cell, netlist, least row); ratios against the reference cell."""
    least = {(cell, netlist): row for cell, netlist, row in rows}
    lines = [f"<!-- Generated by `make study` (aster_keeper.study); do not edit. -->",
             f"# Critical charge at {corner}", "",
             f"| cell | netlist | least Qcrit (fC) | node | polarity | state | moved input | least node spacing (um) "
             f"| area (um2) | Qcrit / {reference} | area / {reference} |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell, netlist, row in rows:
        if (reference, netlist) not in least:
            raise StudyError(f"the table has no {netlist} row of {reference} to take ratios against")
        lines.append(f"| {cell} | {netlist} | {charge_text(row)} | {row['node']} | {row['polarity']} | "
                     f"{row['state']} | {row.get('moved') or '-'} | {spacings[cell]:.3f} | {areas[cell]:.2f} | "
                     f"{ratio_text(row, least[(reference, netlist)])} | {areas[cell] / areas[reference]:.2f} |")
    lines += ["", "Runs:", ""] + [f"- {run}" for run in runs] + [""]
    return "\n".join(lines)


# written against operating-point states

def written_table(rows, runs) -> str:
    """rows: (cell, netlist, corner, operating-point least row, written least row)."""
    lines = ["<!-- Generated by `make written` (aster_keeper.study); do not edit. -->",
             "# Critical charge with the state written by the latch's inputs", "",
             f"The operating-point state is the bench's own (GATE low, D at the other value from the start). The "
             f"written state starts transparent with D at the state; GATE falls at "
             f"{qcrit.WRITE_GATE_FALL * 1e9:g} ns, D moves to the other value at {qcrit.WRITE_DATA_MOVE * 1e9:g} ns "
             f"and the strike comes at {qcrit.WRITE_STRIKE * 1e9:g} ns, "
             f"{(qcrit.WRITE_STRIKE - qcrit.WRITE_GATE_FALL) * 1e9:g} ns after GATE falls.", "",
             "| cell | netlist | corner | operating point (fC) | node, polarity, state | written (fC) | "
             "node, polarity, state | written / operating point |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell, netlist, corner, held, written in rows:
        if held["qcrit_flipped"] and written["qcrit_flipped"]:
            ratio = f"{written['qcrit_fC'] / held['qcrit_fC']:.3f}"
        elif held["qcrit_flipped"] or written["qcrit_flipped"]:
            ratio = ">= 1" if held["qcrit_flipped"] else "<= 1"
        else:
            ratio = "-"
        lines.append(f"| {cell} | {netlist} | {corner} | {charge_text(held)} | "
                     f"{held['node']}, {held['polarity']}, {held['state']} | {charge_text(written)} | "
                     f"{written['node']}, {written['polarity']}, {written['state']} | {ratio} |")
    lines += ["", "Runs:", ""] + [f"- {run}" for run in runs] + [""]
    return "\n".join(lines)


def written_rows(out: Path, cells, corners):
    """(cell, netlist, corner, operating-point least, written least) of each latch from the saved results."""
    rows = []
    for cell in cells:
        for netlist in NETLISTS:
            for corner in corners:
                found = []
                for written in (False, True):
                    path = result_path(out, netlist, corner, cell, written)
                    if not path.is_file():
                        raise StudyError(f"there is no result {path}; run `aster-keeper qcrit {cell} --netlist "
                                         f"{netlist} --corner {corner}{' --written' if written else ''}`")
                    saved = json.loads(path.read_text())
                    expected = "written" if written else "operating point"
                    if saved.get("held", "operating point") != expected:
                        raise StudyError(f"{path} holds results with the state held by {saved.get('held')}, "
                                         f"not by {expected}")
                    found.append(saved["least"])
                rows.append((cell, netlist, corner, *found))
    return rows


# two-node strikes on the sensitive pairs

PAIR_CORNER = "typ_1p20V_25C"


def measure_pairs(cell: str, out: Path, workers=None, path=None, corner_name=PAIR_CORNER):
    """Two-node searches on each sensitive pair of a cell, on its extracted netlist; saves and returns the rows."""
    record = library.cell(cell)
    if not record.pairs:
        raise StudyError(f"{cell} names no sensitive pair")
    corner = specification.corner(corner_name)
    path = Path(path) if path else netlist_path(cell, "extracted")
    folder = Path("build") / "sim" / "pairs" / corner_name / cell
    print(f"pairs: {cell} on {path} at {corner_name}", flush=True)
    jobs = qcrit.pair_strikes(cell, record)
    results = qcrit.run_cell(path, cell, record, corner, specification.pulse(), folder, workers=workers, jobs=jobs)
    rows = [pair_row(result) for result in results]
    target = Path(out) / "pairs" / corner_name / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps({"cell": cell, "corner": corner_name, "rows": rows,
                                  "simulations": sum(len(r.steps) for r in results)}, indent=1) + "\n")
    for row in rows:
        print(f"pairs: {cell} {row['nodes'][0]}{row['polarities'][0]} {row['nodes'][1]}{row['polarities'][1]} "
              f"state {row['state']}: {charge_text(row)} fC per node", flush=True)
    return rows


def pair_row(result) -> dict:
    strike = result.strike
    row = qcrit.describe(result)
    row |= {"nodes": [strike.node, strike.partner],
            "polarities": ["+" if p > 0 else "-" for p in (strike.polarity, strike.partner_polarity)]}
    return row


def pair_table(corner: str, entries, runs) -> str:
    """entries: (cell, pair row, spacing between the collecting drains in um)."""
    lines = ["<!-- Generated by `make study` (aster_keeper.study); do not edit. -->",
             f"# Two-node strikes at {corner}", "",
             "Both nodes of a pair are struck at once with equal charges, each with the polarity that pushes it "
             "away from its held value. The figure is the least charge per node that flips the cell; the spacing "
             "is between the drains that collect the two charges (NMOS for a negative strike, PMOS for a positive "
             "one).", "",
             "| cell | pair | state | polarities | least Qcrit per node (fC) | collecting drains | spacing (um) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for cell, row, spacing in entries:
        drains = ", ".join("NMOS" if p == "-" else "PMOS" for p in row["polarities"])
        lines.append(f"| {cell} | {row['nodes'][0]}, {row['nodes'][1]} | {row['state']} | "
                     f"{row['polarities'][0]}, {row['polarities'][1]} | {charge_text(row)} | {drains} | "
                     f"{spacing:.3f} |")
    lines += ["", "Runs:", ""] + [f"- {run}" for run in runs] + [""]
    return "\n".join(lines)


# committed tables against rebuilt ones

RUNS_HEADING = "Runs:"


def table_body(text: str, name: str) -> list[str]:
    """A study table's lines before its list of runs, which names when and how it was made."""
    lines = text.splitlines()
    if RUNS_HEADING not in lines:
        raise StudyError(f"{name} has no {RUNS_HEADING!r} section")
    body = lines[:len(lines) - lines[::-1].index(RUNS_HEADING) - 1]
    if not any(line.startswith("|") for line in body):
        raise StudyError(f"{name} holds no table")
    return body


def table_differences(committed: str, rebuilt: str, name: str) -> list[str]:
    """Every line of two versions of a table that differs, the lines naming the runs aside."""
    old, new = table_body(committed, f"the committed {name}"), table_body(rebuilt, f"the rebuilt {name}")
    found = [f"{name}, line {number}: committed {a!r}, rebuilt {b!r}"
             for number, (a, b) in enumerate(zip(old, new), 1) if a != b]
    if len(old) != len(new):
        found.append(f"{name}: the committed table has {len(old)} lines before its runs, the rebuilt {len(new)}")
    return found


def compare_tables(committed: Path, rebuilt: Path, names) -> list[str]:
    """Differences between the committed and the rebuilt study tables of these names; a missing table fails."""
    found = []
    for name in names:
        paths = (Path(committed) / name, Path(rebuilt) / name)
        for path in paths:
            if not path.is_file():
                raise StudyError(f"there is no table {path}")
        found += table_differences(paths[0].read_text(), paths[1].read_text(), name)
    return found
