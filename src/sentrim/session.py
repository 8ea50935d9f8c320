"""ngspice sessions: one `ngspice -p` process a corner, its models loaded once."""

from __future__ import annotations

import queue
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

from sentrim import ngspice

LOAD_LINE = "model load"
LOG = "session.log"
DECK = "run.sp"
# the circuit's own record of its corner, read back at every point
CORNER_SOURCE = "VCORNER"
CORNER_NET = "corner_mark"
GUARD = Path(__file__).resolve().parents[2] / "benches" / "solve_op.inc"
# The shared guard ends a batch run with `quit 1`. A session must live on, so that line becomes
# this echo and the point is read as a false root.
FALSE_ROOT = "sentrim false root"
PROMPT_RE = re.compile(r"^(ngspice \d+ -> |> )")


class SessionError(RuntimeError):
    """A session that died, hung or printed what cannot be read; the message names its corner."""


class FalseRoot(SessionError):
    """A point whose nr stayed outside the rails after the guard's re-solves."""


@dataclass(frozen=True)
class Point:
    """One operating point: temperature in C, supply in V, trim code, and the (name, expression)
    pairs it prints."""

    temp: float
    vdd: float
    code: int
    reads: tuple[tuple[str, str], ...] = ()

    @property
    def label(self) -> str:
        return f"{self.temp:g} C, {self.vdd:g} V, code {self.code}"


@dataclass
class Reading:
    corner: str
    point: Point
    values: dict[str, float] = field(default_factory=dict)


def guard_lines(path: Path = GUARD) -> list[str]:
    """The shared false-root guard, with its `quit 1` turned into the session's echo."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SessionError(f"the guard {path} cannot be read: {error}") from None
    lines, swapped = [], 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped == "quit 1":
            lines.append(f'echo "{FALSE_ROOT}"')
            swapped += 1
        elif stripped.startswith('echo "error: '):
            # the batch run's error line, which would void the whole session here
            lines.append('echo "' + stripped[len('echo "error: '):])
        else:
            lines.append(stripped)
    if swapped != 1:
        raise SessionError(f"the guard {path} holds {swapped} 'quit 1' lines, expected one")
    return lines


class Session:
    """One ngspice process in its own folder, the deck's models loaded once."""

    def __init__(self, corner: str, index: int, folder: Path, deck_text: str, timeout_s: float = 120.0):
        if shutil.which("ngspice") is None:
            raise SessionError(f"corner {corner}: ngspice is not on PATH")
        self.corner, self.index, self.timeout_s = corner, index, timeout_s
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(ngspice.SPICEINIT) + "\n")
        (self.folder / DECK).write_text(deck_text)
        self.log = (self.folder / LOG).open("w")
        self.count = 0
        self.guard = guard_lines()
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, env=ngspice._environment(self.folder),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines: queue.Queue[str | None] = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        text = self.command([f"source {DECK}"])
        if ngspice.BEHAVIOUR_NOTE not in text:
            self.close()
            raise SessionError(f"corner {corner}: the .spiceinit did not take; see {self.folder / LOG}")
        self.log.write(f"{LOAD_LINE}: corner {corner}\n")
        self.log.flush()

    def _read(self) -> None:
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _fail(self, why: str) -> SessionError:
        self.close()
        return SessionError(f"corner {self.corner}: {why}; see {self.folder / LOG}")

    def command(self, lines: list[str]) -> str:
        """Sends the lines and returns what ngspice printed for them; errors fail the session."""
        if self.process.poll() is not None:
            raise self._fail(f"ngspice has exited ({self.process.returncode})")
        self.count += 1
        marker = f"@@sentrim {self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise self._fail("ngspice closed its input") from None
        got = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout_s)
            except queue.Empty:
                raise self._fail(f"no answer in {self.timeout_s:g} s") from None
            if line is None:
                self.process.wait()
                raise self._fail(f"ngspice died (exit {self.process.returncode})")
            self.log.write(line)
            if line.strip() == marker:
                break
            # pipe mode echoes each command after its prompt, and each line of a block after '>'
            if not PROMPT_RE.match(line):
                got.append(line)
        self.log.flush()
        text = "".join(got)
        errors = [line.strip() for line in got if ngspice.ERROR_RE.search(line)]
        if errors:
            raise self._fail("ngspice printed errors: " + " | ".join(errors[:4]))
        return text

    def alter(self, parameters: dict[str, float]) -> None:
        """A candidate's sizes, then a reset: the circuit is built again from the loaded deck."""
        self.command([f"alterparam {name} = {value!r}" for name, value in sorted(parameters.items())]
                     + ["reset"])

    def point(self, point: Point) -> Reading:
        if not 0 <= point.code < 32:
            raise SessionError(f"corner {self.corner}: code {point.code} is not a 5-bit code")
        where = f"{self.corner}, {point.label}"
        names, lines = point_lines(point, where, self.guard)
        text = self.command(lines)
        if any(line.strip() == FALSE_ROOT for line in text.splitlines()):
            raise FalseRoot(f"{where}: nr outside the rails after both re-solves")
        temps = ngspice.TEMP_RE.findall(text)
        if not temps or any(abs(float(temp) - point.temp) > 1e-6 for temp in temps):
            raise self._fail(f"{where}: ran at TEMP {temps or 'unknown'}")
        try:
            values = {name: found[-1] for name, found in ngspice.parse_values(text, where).items()}
        except ngspice.RunError as error:
            raise self._fail(str(error)) from None
        missing = [name for name in names if name not in values]
        if missing:
            raise self._fail(f"{where}: printed no value for {', '.join(missing)}")
        if round(values["point_corner"]) != self.index or abs(values["point_corner"] - self.index) > 1e-9:
            raise self._fail(f"{where}: the circuit reads corner mark {values['point_corner']:g}, "
                             f"not {self.index}")
        if abs(values["point_vdd"] - point.vdd) > 1e-9:
            raise self._fail(f"{where}: VDD reads {values['point_vdd']:g} V")
        return Reading(self.corner, point, values)

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()


def point_lines(point: Point, where: str, guard: list[str], prefix: str = "") -> tuple[tuple[str, ...], list[str]]:
    """The control lines of one point and the names it prints, each name after prefix."""
    bits = [(point.code >> bit) & 1 for bit in range(5)]
    reads = (("point_corner", f"v({CORNER_NET})"), ("point_vdd", "v(vdd)")) + tuple(point.reads)
    names = tuple(prefix + name for name, _ in reads)
    lines = [f"option temp={point.temp!r}", f"alter vdd dc={point.vdd!r}",
             *(f"alter et{bit} gain={value}" for bit, value in enumerate(bits)),
             f'set point = "{where}"', *guard,
             *(f"let {prefix}{name} = {expression}" for name, expression in reads),
             *(f"print {name}" for name in names),
             # each op keeps a plot, and a session slowed by a third over 400 points without this
             "destroy all"]
    return names, lines


def model_loads(folder: Path) -> int:
    """The count of model loads in the session logs under folder."""
    return sum(line.startswith(LOAD_LINE) for path in sorted(Path(folder).rglob(LOG))
               for line in path.read_text().splitlines())


CORNER_LINE_RE = re.compile(r"^\s*" + CORNER_SOURCE, re.IGNORECASE)


def corner_line(index: int) -> str:
    return f"{CORNER_SOURCE} {CORNER_NET} 0 {index}"
