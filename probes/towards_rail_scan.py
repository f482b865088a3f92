"""Probe: full scans of the strikes that push a node towards its rail.

    python probes/towards_rail_scan.py RUN_FOLDER [CORNER ...]

For every storage node, polarity, held state and moved input of the five
central cells, on the netlists that `signoff extract` wrote (build/extracted),
runs all eight scan points of the critical-charge bench, with no early stop,
each strike in its own ngspice process and run folder. A strike pushes its
node towards its rail when the node sits within the held-state band of a rail
20 ps before the strike and the pulse drives it further that way. The probe
counts those strikes, prints any scan point at which one flips the cell, and
the least distance that a 200 fC pulse pushes such a node past its held value.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aster_keeper import library, qcrit, spec, study
from aster_keeper.ngspice import Session, prepare


def towards_rail(values, polarity, vdd):
    """The node sits within the band of a rail before the strike, and the pulse pushes it further that way."""
    before, band = values["node_before"], qcrit.HOLD_BAND * vdd
    return (polarity > 0 and before >= vdd - band) or (polarity < 0 and before <= band)


def scan(netlist, strike, corner, pulse, folder):
    """Every scan point of one strike in one process: (towards its rail, flipping charges, push at the top)."""
    qcrit.check_nodes(netlist, strike)
    folder = prepare(folder)
    (folder / "scan.sp").write_text(qcrit.deck(netlist, strike, corner, pulse))
    flips, steps = [], []
    with Session(folder / "scan.sp") as session:
        for index, charge in enumerate(qcrit.search_points(pulse)):
            output = session.command(qcrit.step_command(charge, "scan", index, strike, pulse))
            step = qcrit.parse_step(output, "scan", index, charge, corner, strike, pulse)
            steps.append(step)
            if step.flipped:
                flips.append(charge)
    top = steps[-1].values
    push = top["node_max"] - top["node_before"] if strike.polarity > 0 else top["node_before"] - top["node_min"]
    return towards_rail(steps[0].values, strike.polarity, corner.vdd), flips, push


def main(argv):
    out = Path(argv[0])
    corners = argv[1:] or [corner.name for corner in spec.corners()]
    pulse = spec.pulse()
    workers = len(os.sched_getaffinity(0))
    for corner_name in corners:
        corner = spec.corner(corner_name)
        for cell in library.STUDIED:
            netlist = study.netlist_path(cell, "extracted")
            jobs = qcrit.strikes(cell, library.cell(cell))
            with ThreadPoolExecutor(max_workers=workers) as pool:
                futures = [pool.submit(scan, netlist, strike, corner, pulse,
                                       out / corner_name / cell / qcrit.run_folder(strike)) for strike in jobs]
                results = [(strike, *future.result()) for strike, future in zip(jobs, futures)]
            towards = [(strike, flips, push) for strike, is_towards, flips, push in results if is_towards]
            flipped = [(strike, flips) for strike, flips, _ in towards if flips]
            least_push = min((push for _, _, push in towards), default=float("nan"))
            print(f"towards-rail scan: {cell} {corner_name}: {len(results)} strikes, {len(towards)} towards "
                  f"their rail, {len(flipped)} of them flip at a scan point; least push at 200 fC "
                  f"{least_push:.3f} V", flush=True)
            for strike, flips in flipped:
                print(f"towards-rail scan:     {strike.describe()} flips at "
                      f"{', '.join(f'{q * 1e15:.3g}' for q in flips)} fC", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
