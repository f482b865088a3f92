"""Gate-level bench of the Muller-pipeline block.

Compiles block/muller_pipeline_tb.v with Icarus Verilog against one netlist
of the block, the project's cell models (verilog/) and the kit's, with their
specify delays, runs it with vvp in a run folder of its own and reads the
figures that it prints, one "name = number" line each. A missing tool or
model, a compile error, a missing or garbled figure, or a run that the
bench's watchdog ended raises GateLevelError; none of them gives figures.

The netlist is compiled from a copy in the run folder. The cell models
have no power pins, and the flow's 6_final.v connects none, so a netlist
that connects VDD or VSS pins is refused. The bench checks function only:
LVS, not this bench, checks the power connections.
"""

import re
import shutil
import subprocess
import threading
from pathlib import Path

from aster_keeper import kit, library

NETLISTS = {"source": Path("block/muller_pipeline.v"), "routed": Path("build/block/6_final.v")}
BENCH = Path("block/muller_pipeline_tb.v")
MODELS = Path("verilog")
TOP = "muller_pipeline"
FIGURES = ("tokens_sent", "tokens_passed", "asym_steps_passed", "spare_steps_passed")
# the bench's sequence: tokens sent, steps of the asymmetric C-element and of the spare latch chain
TOKENS = 16
ASYM_STEPS = 7
SPARE_STEPS = 8
# Icarus Verilog 12 leaves the kit's timing-check delayed signals undriven
ICARUS_VERSION = 13
# a guard on each tool, not a wait of the bench: a zero-delay loop never reaches the bench's watchdog
TOOL_SECONDS = 600

FIGURE = re.compile(r"([a-z_]+) = (\d+)")
# a line that starts as a figure does, which must then parse as one
FIGURE_LIKE = re.compile(r"\s*\w+\s*=")
ENDED_EARLY = re.compile(r"run ended early: (.*)")
# compiler notices on the kit's models: their timing checks and edge-sensitive ifnone paths
NOTICES = (re.compile(r": sorry: ifnone with an edge-sensitive path is not supported\.$"),
           re.compile(r": warning: Timing checks are not supported\."))
POWER_PIN = r"\.\s*(?:VDD|VSS)\s*\("


class GateLevelError(RuntimeError):
    """A gate-level run that gave no trustworthy figures."""


def kit_models() -> list[Path]:
    folder = kit.kit_root(GateLevelError) / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for path in paths:
        if not path.is_file():
            raise GateLevelError(f"the kit has no model {path}")
    return paths


def cell_models(models: Path) -> list[Path]:
    """The project's model of every cell; the block places each of them."""
    paths = [Path(models) / f"{name}.v" for name in library.CELLS]
    for path in paths:
        if not path.is_file():
            raise GateLevelError(f"there is no model {path}; `make verilog` writes it")
    return paths


def check_netlist(text: str):
    """A netlist of the block's top module whose cells connect no power pins, as the cell models have none."""
    if not re.search(rf"^\s*module\s+{TOP}\b", text, re.M):
        raise GateLevelError(f"the netlist has no module {TOP}")
    if re.search(POWER_PIN, text):
        raise GateLevelError("the netlist connects VDD or VSS pins, which no cell model has")


def read_figures(text: str) -> dict[str, int]:
    """The figures of the bench's output; an early end, a garbled or repeated figure line or a missing figure raises."""
    figures = {}
    for line in text.splitlines():
        ended = ENDED_EARLY.search(line)
        if ended:
            raise GateLevelError(f"the bench ended early: {ended.group(1)}")
        if not FIGURE_LIKE.match(line):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in FIGURES:
            raise GateLevelError(f"unparsed figure line: {line!r}")
        if match.group(1) in figures:
            raise GateLevelError(f"figure {match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise GateLevelError(f"the bench printed no figure {', '.join(missing)}")
    return figures


def failures(figures: dict[str, int]) -> list[str]:
    """What the figures miss of a passed bench; empty when it passed."""
    found = []
    if figures["tokens_sent"] != TOKENS:
        found.append(f"tokens_sent is {figures['tokens_sent']}, not the sequence's {TOKENS}")
    if figures["tokens_passed"] != figures["tokens_sent"]:
        found.append(f"tokens_passed is {figures['tokens_passed']} of {figures['tokens_sent']} sent")
    if figures["asym_steps_passed"] != ASYM_STEPS:
        found.append(f"asym_steps_passed is {figures['asym_steps_passed']} of {ASYM_STEPS}")
    if figures["spare_steps_passed"] != SPARE_STEPS:
        found.append(f"spare_steps_passed is {figures['spare_steps_passed']} of {SPARE_STEPS}")
    return found


def tool(name: str) -> str:
    """An Icarus Verilog tool on PATH, of version ICARUS_VERSION or later."""
    found = shutil.which(name)
    if not found:
        raise GateLevelError(f"{name} is not on PATH; the gate-level bench needs Icarus Verilog {ICARUS_VERSION}")
    answer = subprocess.run([found, "-V"], capture_output=True, text=True, timeout=60)
    version = re.search(r"Icarus Verilog (?:runtime )?version (\d+)", answer.stdout + answer.stderr)
    if not version or int(version.group(1)) < ICARUS_VERSION:
        shown = version.group(0) if version else "no version"
        raise GateLevelError(f"{found} gives {shown}; the gate-level bench needs Icarus Verilog {ICARUS_VERSION}")
    return found


def compile_errors(text: str) -> list[str]:
    """The compiler's lines other than its notices on the models' timing."""
    return [line for line in text.splitlines() if line.strip() and not any(n.search(line) for n in NOTICES)]


def stream(command: list[str], folder: Path, log: Path, label: str) -> tuple[int, str]:
    """Run a tool in folder, echoing its progress lines as they come, and keep its output in log.

    Figure lines are kept but not echoed, so that the caller prints each figure once.
    """
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    guard = threading.Timer(TOOL_SECONDS, stop)
    guard.start()
    lines = []
    try:
        with open(log, "w") as saved:
            for line in process.stdout:
                saved.write(line)
                lines.append(line)
                if not FIGURE_LIKE.match(line):
                    print(f"{label}: {line.rstrip()}", flush=True)
        code = process.wait()
    finally:
        guard.cancel()
    if expired.is_set():
        raise GateLevelError(f"{command[0]} ran past {TOOL_SECONDS} s; the log is {log}")
    return code, "".join(lines)


def run(netlist: str = "source", path: Path | None = None, models: Path = MODELS,
        folder: Path | None = None) -> dict[str, int]:
    """Compile and run the bench on a netlist of the block and return its figures.

    netlist names the run ("source" or "routed") and picks the file of
    NETLISTS unless path gives another; models is the folder of the
    project's cell models; the run folder is build/gate_level/NETLIST unless
    folder gives another.
    """
    label = f"gate-level {netlist}"
    if path is None:
        if netlist not in NETLISTS:
            raise GateLevelError(f"no netlist {netlist!r}; choose one of {', '.join(NETLISTS)}")
        path = NETLISTS[netlist]
    path, folder = Path(path), Path(folder or Path("build/gate_level") / netlist)
    if not path.is_file():
        hint = "; `make block` writes it" if path == NETLISTS["routed"] else ""
        raise GateLevelError(f"there is no netlist {path}{hint}")
    if not BENCH.is_file():
        raise GateLevelError(f"there is no bench {BENCH}")
    compiler, simulator = tool("iverilog"), tool("vvp")
    sources = [*kit_models(), *cell_models(models)]

    # netlist copy
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("netlist.v", "bench.vvp", "compile.log", "run.log"):
        (folder / name).unlink(missing_ok=True)
    text = path.read_text()
    check_netlist(text)
    (folder / "netlist.v").write_text(text)

    # compile
    command = [compiler, "-g2012", "-gspecify", "-s", "muller_pipeline_tb", "-o", "bench.vvp",
               *(str(p.resolve()) for p in sources), "netlist.v", str(BENCH.resolve())]
    print(f"{label}: compiling {path} and {BENCH} in {folder}", flush=True)
    try:
        compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise GateLevelError(f"iverilog ran past {TOOL_SECONDS} s") from error
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    errors = compile_errors(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or errors:
        shown = "\n".join(errors[:20]) or f"exit code {compiled.returncode}"
        raise GateLevelError(f"iverilog did not compile the bench on {path} ({folder / 'compile.log'}):\n{shown}")

    # simulate
    print(f"{label}: running the bench", flush=True)
    code, output = stream([simulator, "-n", "bench.vvp"], folder, folder / "run.log", label)
    if code != 0:
        raise GateLevelError(f"vvp exited with code {code} ({folder / 'run.log'})")
    figures = read_figures(output)
    print(f"{label}: {len(figures)} figures read from {folder / 'run.log'}", flush=True)
    return figures
