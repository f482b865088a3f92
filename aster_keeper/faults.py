"""Fault copies of a cell for the study.

A fault patch under tests/faults/ changes a cell's schematic and its
generator alike. The study measures such a copy beside the intact cell:
this module applies the patch to copies of the two files in a folder of
its own, draws the copy's GDS with the patched generator, and extracts
it with `signoff extract` run from that folder, so that nothing of the
intact cell is touched.
"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

from aster_keeper import library


class FaultError(RuntimeError):
    """A fault copy that cannot be built."""


def sources(cell: str):
    """The schematic and the generator of a cell, relative to the project's root."""
    module = library.CELLS[cell].generator
    return [Path("cells") / f"{cell}.spice", Path(*module.split(".")).with_suffix(".py")]


def apply(patch: Path, cell: str, folder: Path):
    """Copies of the cell's two sources in folder, with the patch applied; fails unless it applies cleanly."""
    patch, folder = Path(patch), Path(folder)
    if not patch.is_file():
        raise FaultError(f"there is no patch {patch}")
    if folder.exists():
        shutil.rmtree(folder)
    for path in sources(cell):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, folder / path)
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(folder), "-i", str(patch.resolve())],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FaultError(f"{patch} does not apply to {cell}: {done.stdout}{done.stderr}")
    changed = [path for path in sources(cell) if (folder / path).read_text() != path.read_text()]
    if len(changed) != 2:
        raise FaultError(f"{patch} must change both the schematic and the generator of {cell}; it changed "
                         f"{', '.join(str(p) for p in changed) or 'neither'}")
    return folder


def draw(cell: str, folder: Path) -> Path:
    """The GDS of the patched generator, in folder/gds."""
    from aster_keeper.layout.columns import write_gds
    path = Path(folder) / sources(cell)[1]
    spec = importlib.util.spec_from_file_location(f"fault_copy_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return write_gds(module.build(), Path(folder) / "gds" / f"{cell}.gds")


def extract(cell: str, folder: Path) -> Path:
    """signoff's extracted netlist of the copy, run from folder as its own project root."""
    folder = Path(folder)
    config = folder / "fault.toml"
    config.write_text("\n".join([
        "# fault copy for the study, written by aster_keeper.faults",
        'kind = "cells"', 'kit = "ihp-sg13g2"', 'name = "fault_copy"',
        "[library]", f'cells = ["{cell}"]', 'layout = "gds/{cell}.gds"', 'schematic = "cells/{cell}.spice"',
        'joined = ["VSS"]', ""]))
    if shutil.which("signoff") is None:
        raise FaultError("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", config.name, cell], cwd=folder, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise FaultError(f"signoff extract of the fault copy of {cell} failed:\n{done.stdout}{done.stderr}")
    return netlist


def build(patch: Path, cell: str, folder: Path):
    """(schematic, extracted netlist) of a cell's fault copy."""
    print(f"fault copy: {cell} with {patch} in {folder}", flush=True)
    apply(patch, cell, folder)
    draw(cell, folder)
    netlist = extract(cell, folder)
    return Path(folder) / sources(cell)[0], netlist
