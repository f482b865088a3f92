"""ngspice runs for the benches.

A Session keeps one ngspice process open in pipe mode, so a search can
run many transients after one load of the PSP models: each command is
followed by an echo of a marker, and the output up to the marker is its
answer. Every run has its own folder, runs on one thread, and logs all
that ngspice printed. An error line, a failed measure, an early exit or a
time-out raises SimulationError; none of them is ever read as a result.
"""

import os
import re
import selectors
import shutil
import subprocess
from pathlib import Path

from aster_keeper import kit, spec as specification

# pipe mode's prompt, which echoes each command line
PROMPT = re.compile(r"^\s*ngspice \d+ -> ")
# lines that make a run worthless
ERROR = re.compile(r"^\s*(error\b|fatal\b)|\berror:|failed!|simulation\(s\) aborted|timestep too small|"
                   r"no such command|no such variable|unable to open|could not find|undefined parameter|"
                   r"too (few|many) parameters", re.I)
COMMAND_SECONDS = 600


class SimulationError(RuntimeError):
    """A simulation that did not give a trustworthy result."""


def kit_root():
    return kit.kit_root(SimulationError)


def header(corner: "specification.Corner") -> str:
    """Models, temperature and vdd of a corner, as the kit's ngspice set-up wants them."""
    return (f".lib cornerMOSlv.lib mos_{corner.process}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n")


def prepare(folder: Path, signoff_header=None):
    """The run folder with the kit's start-up file; under signoff its own start-up file serves."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if signoff_header is None:
        shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


def errors(text):
    """The lines of ngspice's output that void a run.

    A prompt line echoes the command that was sent, and the commands hold
    none of the error words, so a prompt is taken off and the rest checked.
    """
    return [line.strip() for line in text.splitlines() if ERROR.search(PROMPT.sub("", line))]


class Session:
    """One ngspice process in pipe mode, working in its own folder."""

    def __init__(self, deck: Path):
        self.deck = Path(deck)
        self.folder = self.deck.parent
        self.log = open(self.folder / f"{self.deck.stem}.log", "w")
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, env=environment(),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.pending = b""
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.command("set num_threads=1")

    def _line(self, text):
        """The next whole line of output, read unbuffered so that select sees every byte."""
        while b"\n" not in self.pending:
            if not self.selector.select(timeout=COMMAND_SECONDS):
                self.close()
                raise SimulationError(f"ngspice gave no answer within {COMMAND_SECONDS} s to: {text.splitlines()[0]}")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.close()
                raise SimulationError(f"ngspice exited early; see {self.folder / (self.deck.stem + '.log')}")
            self.pending += chunk
        line, _, self.pending = self.pending.partition(b"\n")
        return line.decode(errors="replace") + "\n"

    def command(self, text: str) -> str:
        """Run control lines; returns what ngspice printed. Raises on any error line."""
        self.count += 1
        marker = f"ASTER_DONE_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n".encode())
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"ngspice exited early; see {self.log.name}") from error
        lines = []
        while True:
            line = self._line(text)
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.flush()
        output = "".join(lines)
        found = errors(output)
        if found:
            raise SimulationError(f"ngspice: {found[0]} (in {self.folder})")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
