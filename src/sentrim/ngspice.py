"""Corner headers from the kit's ngspice library, and ngspice runs in folders of their own."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

KIT = "sky130A"
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
RES_CAP = ("high", "low")
HEADER_KIND = "kit ngspice library"

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")
# printed by ngspice once the .spiceinit's ngbehavior has taken
BEHAVIOUR_NOTE = "Compatibility modes selected: hs a"

VALUE_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TEMP_RE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
# the lines of ngspice's output that void a run, as in benches/gmr.py
ERROR_RE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open input file|message: .*(failed to|cannot open|mismatched)|"
    r"^\s*too (few|many) parameters for subcircuit|unknown subckt|could not find|singular matrix|"
    r"^\s*warning: can't find|no circuit loaded|"
    # the last fallback of a DC solution; ngspice goes on with the failed iterate
    r"source stepping failed",
    re.IGNORECASE,
)

# Magic's fixed-width xhigh_po cells. The ngspice library maps them onto res_xhigh_po__base, which
# reads 22 % below the generic res_xhigh_po at 0.35/15.9 um. The combined library maps them onto
# the generic cell at their width, and so does map_resistors.
XHIGH_CELL_RE = re.compile(r"(?<!\S)sky130_fd_pr__res_xhigh_po_(0p35|0p69|1p41|2p85|5p73)(?!\S)",
                           re.IGNORECASE)
WIDTH_RE = re.compile(r"(?<!\S)w\s*=", re.IGNORECASE)


class HeaderError(ValueError):
    """No header can be composed for this corner."""


class RunError(RuntimeError):
    """A void run."""


class NetlistError(ValueError):
    """A netlist line that the resistor map cannot rewrite."""


def library_folder() -> Path:
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise HeaderError("PDK_ROOT is not set: it must name the folder that holds "
                          f"{KIT}/libs.tech/ngspice")
    return Path(root) / KIT / "libs.tech" / "ngspice"


def _kit_file(path: Path) -> Path:
    if not path.is_file():
        raise HeaderError(f"the kit file {path} does not exist (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    return path


def _number_text(value: float) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise HeaderError(f"{value} is not a finite number")
    return str(int(value)) if value.is_integer() else repr(value)


def header(corner, temp_c: float, seed: int | None = None) -> str:
    """The corner's models from the kit's ngspice library, its temperature and, for a mismatch
    sample, its seed. corner has name, process, res and cap (spec.Corner)."""
    if corner.process not in SECTIONS:
        raise HeaderError(f"corner {corner.name}: process {corner.process!r} is not one of "
                          f"{', '.join(SECTIONS)}")
    res, cap = corner.res, corner.cap
    if res is None and cap is not None:
        raise HeaderError(f"corner {corner.name}: cap {cap!r} without res")
    if res is not None:
        cap = res if cap is None else cap
        for key, value in (("res", res), ("cap", cap)):
            if value not in RES_CAP:
                raise HeaderError(f"corner {corner.name}: {key} {value!r} is not one of "
                                  f"{', '.join(RES_CAP)}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 0):
        raise HeaderError(f"corner {corner.name}: seed {seed!r} is not a count")
    try:
        temp = _number_text(temp_c)
    except (TypeError, ValueError):
        raise HeaderError(f"corner {corner.name}: temperature {temp_c!r} is not a number") from None

    folder = library_folder()
    mismatch = seed is not None
    what = f"{corner.process} devices, res {res or 'typical'}, cap {cap or 'typical'}"
    lines = [f"* corner {corner.name}: {what}, {temp} C, {HEADER_KIND}"
             + (f", mismatch seed {seed}" if mismatch else "")]
    if res is None:
        section = corner.process + ("_mm" if mismatch else "")
        lines += section_lines(_kit_file(folder / "sky130.lib.spice"), section)
    else:
        # what a section of sky130.lib.spice holds, in its order, for a crossing that no section joins
        files = [
            folder / "corners" / f"{corner.process}.spice",
            folder / "r+c" / f"res_{res}__cap_{cap}.spice",
            folder / "r+c" / f"res_{res}__cap_{cap}__lin.spice",
            folder / "corners" / corner.process / "specialized_cells.spice",
        ]
        lines.append(f".param mc_mm_switch={1 if mismatch else 0}")
        lines.append(".param mc_pr_switch=0")
        lines += [f'.include "{_kit_file(path)}"' for path in files]
    lines.append(f".temp {temp}")
    if mismatch:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def section_lines(library: Path, section: str) -> list[str]:
    """The .param and .include lines of one section of the library, with absolute paths.

    Written out rather than called by `.lib`, which took 13 to 16 s a process against 2 to 3 s
    here, with equal results.
    """
    inside, found, lines = False, False, []
    for number, line in enumerate(library.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            inside = found = True
            continue
        if not inside:
            continue
        if keyword == ".endl":
            return lines
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword in (".include", ".inc") and len(words) == 2:
            lines.append(f'.include "{_kit_file(library.parent / words[1].strip(chr(34) + chr(39)))}"')
        else:
            raise HeaderError(f"{library}:{number}: cannot read {line.strip()!r} in section {section}")
    raise HeaderError(f"the kit file {library} has no section {section}" if not found
                      else f"{library}: section {section} has no .endl")


def map_resistors(text: str) -> tuple[str, int]:
    """Rewrites each instance of a sky130_fd_pr__res_xhigh_po_WpNN cell to the generic
    sky130_fd_pr__res_xhigh_po at w=W.NN, keeping its other parameters; returns the text and the count."""
    out, count = [], 0
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        if line.lstrip()[:1].lower() != "x":
            out.append(line)
            continue
        match = XHIGH_CELL_RE.search(line)
        if match is None:
            out.append(line)
            continue
        if WIDTH_RE.search(line, match.end()):
            raise NetlistError(f"line {number}: {match.group(0)} is a fixed-width cell and carries a w: "
                               f"{line.strip()}")
        width = match.group(1).replace("p", ".")
        line = line[:match.start()] + f"sky130_fd_pr__res_xhigh_po w={width}" + line[match.end():]
        out.append(line)
        count += 1
    return "".join(out), count


def parse_values(text: str, where: str) -> dict[str, list[float]]:
    """Every `name = value` line of text; a value that does not parse or is not finite is a RunError."""
    values: dict[str, list[float]] = {}
    for line in text.splitlines():
        match = VALUE_RE.match(line)
        if match is None:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise RunError(f"{where}: {name} = {token!r} does not parse as a number") from None
        if not math.isfinite(value):
            raise RunError(f"{where}: {name} = {token} is not finite")
        values.setdefault(name, []).append(value)
    return values


def _environment(folder: Path) -> dict[str, str]:
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def run(deck_text: str, folder: str | Path, timeout_s: float, *, expect_temp_c: float | None = None,
        init: tuple[str, ...] = ()) -> dict[str, list[float]]:
    """Runs `ngspice -b` on the deck in folder, one thread; returns every `name = value` it printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + tuple(init)) + "\n")
    # signoff's file names, since a post script may read run.log
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    log = folder / "run.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=_environment(folder),
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as expired:
        partial = expired.stdout or ""
        log.write_text(partial if isinstance(partial, str) else partial.decode(errors="replace"))
        raise RunError(f"ngspice did not finish in {timeout_s:g} s; see {log}") from None
    log.write_text(done.stdout + ("\n* stderr\n" + done.stderr if done.stderr else ""))
    output = done.stdout + "\n" + done.stderr
    errors = [line.strip() for line in output.splitlines() if ERROR_RE.search(line)]
    if done.returncode != 0:
        raise RunError(f"ngspice exited {done.returncode}: " + (" | ".join(errors[:4]) or "no error line")
                       + f"; see {log}")
    if errors:
        raise RunError("ngspice printed errors: " + " | ".join(errors[:4]) + f"; see {log}")
    if BEHAVIOUR_NOTE not in output:
        raise RunError(f"the .spiceinit in {folder} did not take (no '{BEHAVIOUR_NOTE}'); see {log}")
    if expect_temp_c is not None:
        temps = TEMP_RE.findall(done.stdout)
        if not temps:
            raise RunError(f"no line 'Doing analysis at TEMP = ...'; see {log}")
        try:
            ran = [float(temp) for temp in temps]
        except ValueError:
            raise RunError(f"the analysis temperature {temps} does not parse; see {log}") from None
        if any(abs(temp - expect_temp_c) > 1e-6 for temp in ran):
            raise RunError(f"ran at TEMP = {sorted(set(ran))} C, not {expect_temp_c:g} C; see {log}")
    return parse_values(done.stdout, str(log))


@dataclass
class Job:
    name: str
    folder: Path
    work: Callable[[], dict[str, list[float]]]


@dataclass
class Outcome:
    job: Job
    figures: dict[str, list[float]] | None
    error: str | None
    seconds: float

    @property
    def failed(self) -> bool:
        return self.error is not None


def _attempt(job: Job) -> Outcome:
    start = time.monotonic()
    try:
        figures = job.work()
    except RunError as error:
        return Outcome(job, None, str(error), time.monotonic() - start)
    except Exception as error:  # a crash in one job fails that job, not the pool
        return Outcome(job, None, f"{type(error).__name__}: {error}", time.monotonic() - start)
    return Outcome(job, figures, None, time.monotonic() - start)


class Progress:
    """A progress bar on stderr: redrawn in place on a terminal, a line at each tenth otherwise."""

    WIDTH = 30

    def __init__(self, label: str, total: int, stream=None):
        self.label, self.total, self.done, self.failed = label, total, 0, 0
        self.stream = stream if stream is not None else sys.stderr
        self.live = hasattr(self.stream, "isatty") and self.stream.isatty()
        self.shown_tenth = -1

    def line(self) -> str:
        filled = self.WIDTH * self.done // self.total if self.total else self.WIDTH
        failed = f", {self.failed} failed" if self.failed else ""
        return (f"{self.label} [{'#' * filled}{'.' * (self.WIDTH - filled)}] "
                f"{self.done}/{self.total}{failed}")

    def step(self, failed: bool) -> None:
        self.done += 1
        self.failed += bool(failed)
        if self.live:
            end = "\n" if self.done == self.total else ""
            self.stream.write("\r" + self.line() + end)
        else:
            tenth = 10 * self.done // self.total
            if tenth == self.shown_tenth:
                return
            self.shown_tenth = tenth
            self.stream.write(self.line() + "\n")
        self.stream.flush()


def pool(jobs: list[Job], workers: int | None = None,
         report: Callable[[Outcome], None] | None = None,
         progress: str | None = None) -> list[Outcome]:
    """Runs the jobs on workers threads, by default one a core this process may use, each job in
    its own folder; returns their outcomes in the jobs' order. With a progress label, a bar on
    stderr counts the jobs done."""
    if not jobs:
        return []
    workers = workers or len(os.sched_getaffinity(0)) or 1
    if workers < 1:
        raise ValueError(f"workers = {workers}")
    folders = [job.folder.resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two jobs share one folder")
    bar = Progress(progress, len(jobs)) if progress else None
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as executor:
        futures = {executor.submit(_attempt, job): index for index, job in enumerate(jobs)}
        outcomes: list[Outcome | None] = [None] * len(jobs)
        for future in as_completed(futures):
            outcome = future.result()
            if report is not None:
                report(outcome)
            if bar is not None:
                bar.step(outcome.failed)
            outcomes[futures[future]] = outcome
    return outcomes
