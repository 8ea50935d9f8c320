"""`sentrim corners`: the benches at corners and temperatures on the kit's ngspice library."""

from __future__ import annotations

import datetime
import json
import math
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from sentrim import ngspice, spec
from sentrim.ngspice import RunError

CONFIG = "signoff/bias_core.toml"
SCHEMATIC = Path("netlist/bias_core.spice")
EXTRACTED = Path("build/extracted/bias_core.spice")
EXTRACT_COMMAND = "signoff extract signoff/bias_core.toml"
WORK = "build/corners"
OUT = "results/corners.json"
OK, FAILED, BAD_INPUT = 0, 1, 2

INCLUDE_RE = re.compile(r"""^\s*\.(lib|include|inc)\s+(?:"([^"]*)"|'([^']*)'|(\S+))(.*)$""", re.IGNORECASE)
TEMP_LINE_RE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
PARAM_LINE_RE = re.compile(r"^\s*\.param\b", re.IGNORECASE)
VDD_PARAM_RE = re.compile(r"(?<![\w.])(vdd\s*=\s*)(\{[^}]*\}|[^\s{}]+)", re.IGNORECASE)


class InputError(Exception):
    """Bad input: exit 2, nothing written."""


def add_arguments(parser) -> None:
    parser.add_argument("--corners", required=True, metavar="NAMES",
                        help="corners of the limits table, with commas: tt,ff,ss_rhigh")
    parser.add_argument("--temps", required=True, metavar="TEMPS",
                        help="temperatures in C, with commas: -40,27,85")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                        help=f"schematic: {SCHEMATIC}; extracted: {EXTRACTED}, from `{EXTRACT_COMMAND}`")
    parser.add_argument("--benches", metavar="NAMES",
                        help="benches, with commas (default: every bench that a row of the table reads)")
    parser.add_argument("--jobs", type=int, metavar="N", help="ngspice runs at once (default: the cores)")
    parser.add_argument("--out", default=OUT, metavar="FILE", help=f"results file, default {OUT}")
    parser.add_argument("--config", default=CONFIG, metavar="FILE", help=f"sign-off configuration, default {CONFIG}")
    parser.add_argument("--work", default=WORK, metavar="DIR", help=f"folder of the jobs' folders, default {WORK}")


# ---- input ----

def parse_names(text: str, option: str) -> list[str]:
    names = [item.strip() for item in text.split(",")]
    if any(not name for name in names):
        raise InputError(f"--{option} {text!r}: an empty name in the list")
    if len(set(names)) != len(names):
        raise InputError(f"--{option} {text!r}: a name given twice")
    return names


def parse_temps(text: str) -> list[float]:
    temps = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise InputError(f"--temps {text!r}: {item.strip()!r} is not a temperature in C") from None
        if not math.isfinite(value) or value < -273.15:
            raise InputError(f"--temps {text!r}: {item.strip()!r} is not a temperature in C")
        temps.append(value)
    if len(set(temps)) != len(temps):
        raise InputError(f"--temps {text!r}: a temperature given twice")
    return temps


def temp_text(temp: float | None) -> str:
    if temp is None:
        return "own"
    return str(int(temp)) if float(temp).is_integer() else f"{temp:g}"


def temp_tag(temp: float | None) -> str:
    text = temp_text(temp)
    return "m" + text[1:] if text.startswith("-") else text


def _header_block(header_text: str, corner: spec.Corner, options: str | None) -> list[str]:
    lines = header_text.rstrip("\n").splitlines()
    if options:
        lines.append(f".options {options}")
    lines += [f".param {name}={value!r}" for name, value in corner.params.items()]
    return lines


def compose_deck(text: str, deck_path: Path, header_text: str, netlist_path: Path, schematic_path: Path,
                 corner: spec.Corner, options: str | None = None) -> str:
    """The bench deck with its model lines replaced by the header, its netlist include by
    netlist_path and its vdd by the corner's."""
    lines = text.splitlines()
    if not lines:
        raise InputError(f"{deck_path} is empty")
    pdk_root = ngspice.library_folder().parents[2].resolve()
    block = _header_block(header_text, corner, options)
    vdd = repr(float(corner.vdd))
    out, header_at, netlists, vdds = [lines[0]], None, 0, 0
    for number, line in enumerate(lines[1:], 2):
        match = INCLUDE_RE.match(line)
        if match:
            keyword = match.group(1).lower()
            target = next(group for group in match.group(2, 3, 4) if group is not None)
            path = Path(os.path.expandvars(target))
            path = (path if path.is_absolute() else deck_path.parent / path).resolve()
            if keyword == "lib" or path.is_relative_to(pdk_root):
                if header_at is None:
                    header_at = len(out)
                    out += block
                continue
            if path == schematic_path.resolve():
                netlists += 1
                out.append(f'.include "{netlist_path}"')
                continue
            out.append(f'.{keyword} "{path}"{match.group(5)}')
            continue
        if TEMP_LINE_RE.match(line):
            raise InputError(f"{deck_path}:{number}: the deck sets its own .temp, which would "
                             "override the corner's temperature")
        if PARAM_LINE_RE.match(line) and VDD_PARAM_RE.search(line):
            line = VDD_PARAM_RE.sub(lambda found: found.group(1) + vdd, line)
            vdds += 1
        out.append(line)
    if netlists != 1:
        raise InputError(f"{deck_path}: {netlists} lines include {schematic_path}, expected one")
    if header_at is None:
        header_at = 1
        out[1:1] = block
    if vdds == 0:
        out.insert(header_at + len(block), f".param vdd={vdd}")
    return "\n".join(out) + "\n"


# ---- jobs ----

@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temp: float | None

    @property
    def name(self) -> str:
        return f"{self.bench}.{self.corner}.{temp_tag(self.temp)}"


def _plain_environment() -> dict[str, str]:
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    env["OMP_NUM_THREADS"] = "1"
    return env


def _fresh(folder: Path) -> None:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def run_script(command: str, root: Path, env: dict[str, str], log: Path, timeout_s: float,
               what: str) -> dict[str, list[float]]:
    """Runs command in bash from root; returns the `name = value` lines it printed."""
    # its own process group, so that a time-out also ends the ngspice runs it started
    with subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", command], cwd=root, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          start_new_session=True) as process:
        try:
            stdout, stderr = process.communicate(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise RunError(f"{what} `{command}` did not finish in {timeout_s:g} s") from None
    log.write_text(f"$ {command}\n" + stdout + ("\n* stderr\n" + stderr if stderr else ""))
    if process.returncode != 0:
        last = (stderr.strip().splitlines() or ["no message"])[-1]
        raise RunError(f"{what} `{command}` exited {process.returncode}: {last}; see {log}")
    return ngspice.parse_values(stdout, str(log))


def deck_work(root: Path, bench: spec.Bench, corner: spec.Corner, temp: float, deck_text: str,
              folder: Path, init: tuple[str, ...]) -> Callable[[], dict[str, list[float]]]:
    def work():
        _fresh(folder)
        timeout_s = bench.minutes * 60
        figures = ngspice.run(deck_text, folder, timeout_s, expect_temp_c=temp, init=init)
        if bench.post:
            env = _plain_environment() | {
                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner.name,
                "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": repr(corner.vdd),
                "SIGNOFF_TEMP": temp_text(temp),
            }
            more = run_script(bench.post, root, env, folder / "post.log", timeout_s, "post")
            for name, values in more.items():
                figures.setdefault(name, []).extend(values)
        if not figures:
            raise RunError(f"the run printed no figure; see {folder}")
        return figures
    return work


def command_work(root: Path, bench: spec.Bench, corner: spec.Corner, header_text: str, netlist: Path,
                 folder: Path) -> Callable[[], dict[str, list[float]]]:
    def work():
        _fresh(folder)
        header_file = folder / "header.spice"
        header_file.write_text(header_text)
        command = (f"{bench.command} --header {shlex.quote(str(header_file))} "
                   f"--netlist {shlex.quote(str(netlist))} --vdd {corner.vdd!r} "
                   f"--dir {shlex.quote(str(folder))}")
        figures = run_script(command, root, _plain_environment(), folder / "command.log",
                             bench.minutes * 60, "command")
        if not figures:
            raise RunError(f"the command printed no figure; see {folder}")
        return figures
    return work


# ---- judging ----

@dataclass
class Verdict:
    row: spec.Row
    corner: str
    temp: float | None
    values: list[float]
    worst: float | None
    status: str
    note: str = ""

    @property
    def binding(self) -> bool:
        return not self.row.stretch

    @property
    def fails(self) -> bool:
        return self.binding and self.status != "met"


def margin(row: spec.Row, value: float, as_printed: tuple[str, ...] = ()) -> float:
    """How far value is inside the row's limits; negative outside."""
    if not math.isfinite(value):
        return -math.inf
    margins = []
    if row.min is not None:
        margins.append(value - row.min)
    if row.max is not None:
        margins.append(row.max - value)
        # signoff fails a figure that meets a lone max only by being negative
        if row.min is None and value < 0 and row.value_name not in as_printed:
            margins.append(value)
    return min(margins) if margins else math.inf


def worst_of(row: spec.Row, values: list[float], as_printed: tuple[str, ...] = ()) -> float:
    """The value with the least margin; on equal margins the lower value, whatever the order."""
    if row.min is None and row.max is None:
        return max(values)
    return min(values, key=lambda value: (margin(row, value, as_printed), value))


def judge(row: spec.Row, values: list[float], as_printed: tuple[str, ...] = ()) -> tuple[float | None, str]:
    if not values:
        return None, "no figure"
    worst = worst_of(row, values, as_printed)
    if row.min is None and row.max is None:
        return worst, "printed"
    return worst, "met" if margin(row, worst, as_printed) >= 0 else "miss"


def applies(row: spec.Row, corner: spec.Corner, temp: float | None) -> bool:
    if row.corners is not None and corner.name not in row.corners:
        return False
    if temp is None:
        return True
    return math.isclose(temp, corner.temp, abs_tol=1e-9) or any(
        math.isclose(temp, other, abs_tol=1e-9) for other in row.at_temp)


def evaluate(config: spec.Spec, corners: list[spec.Corner], temps: list[float], benches: list[str],
             outcomes: dict[Point, ngspice.Outcome]) -> tuple[list[Verdict], list[tuple[spec.Row, str]]]:
    """Every row against every figure of the run, at the points where the row applies."""
    known = {bench.name for bench in config.benches}
    verdicts, not_judged = [], []
    for row in config.rows:
        if row.samples:
            not_judged.append((row, f"mismatch, {row.samples} samples: not run by this command"))
            continue
        if row.at_other:
            not_judged.append((row, f"at {', '.join(sorted(row.at_other))}: this command runs each corner's own"))
            continue
        if row.bench not in benches:
            not_judged.append((row, f"bench {row.bench} not run" if row.bench in known
                               else f"no bench {row.bench} in the configuration"))
            continue
        bench = config.bench(row.bench)
        points = [(corner, temp) for corner in corners
                  for temp in ([None] if bench.command else temps) if applies(row, corner, temp)]
        if not points:
            not_judged.append((row, "applies at no corner and temperature of this run"))
            continue
        for corner, temp in points:
            outcome = outcomes[Point(bench.name, corner.name, temp)]
            if outcome.failed:
                verdicts.append(Verdict(row, corner.name, temp, [], None, "job failed",
                                        outcome.error.splitlines()[0]))
                continue
            values = outcome.figures.get(row.value_name, [])
            worst, status = judge(row, values, bench.as_printed)
            verdicts.append(Verdict(row, corner.name, temp, list(values), worst, status))
    corner_order = {corner.name: index for index, corner in enumerate(corners)}
    temp_order = {temp: index for index, temp in enumerate(temps)}
    row_order = {row.name: index for index, row in enumerate(config.rows)}
    verdicts.sort(key=lambda verdict: (corner_order[verdict.corner], temp_order.get(verdict.temp, len(temps)),
                                       row_order[verdict.row.name]))
    return verdicts, not_judged


def limit_text(row: spec.Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        if row.min == row.max:
            return f"= {row.min:g}{unit}"
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.max is not None:
        return f"<= {row.max:g}{unit}"
    if row.min is not None:
        return f">= {row.min:g}{unit}"
    return "none"


def status_text(verdict: Verdict) -> str:
    if verdict.binding:
        return {"met": "met", "miss": "MISS", "no figure": "MISS (no figure)",
                "job failed": "FAILED (job)"}.get(verdict.status, verdict.status.upper())
    return f"{verdict.status} (stretch)"


def table(verdicts: list[Verdict]) -> str:
    head = ("corner", "temp", "row", "worst", "limit", "verdict")
    rows = [head]
    for verdict in verdicts:
        worst = "-" if verdict.worst is None else f"{verdict.worst:.6g}"
        if len(verdict.values) > 1:
            worst += f" (of {len(verdict.values)})"
        rows.append((verdict.corner, temp_text(verdict.temp), verdict.row.name, worst, limit_text(verdict.row),
                     status_text(verdict)))
    widths = [max(len(line[column]) for line in rows) for column in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows)


# ---- the command ----

@dataclass
class Plan:
    root: Path
    config: spec.Spec
    corners: list[spec.Corner]
    temps: list[float]
    benches: list[str]
    kind: str
    source: Path
    netlist_text: str
    cells_mapped: int
    netlist_path: Path
    work: Path
    out: Path
    workers: int | None
    points: list[Point]
    jobs: list[ngspice.Job]
    notes: list[str]


def _relative(path: Path, root: Path) -> str:
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def choose_netlist(root: Path, kind: str) -> tuple[Path, str, int, list[str]]:
    """The schematic or the extracted netlist, its text with Magic's resistor cells mapped, the
    count mapped, and a note when the extraction is older than the schematic."""
    notes = []
    schematic = root / SCHEMATIC
    if not schematic.is_file():
        raise InputError(f"the schematic netlist {SCHEMATIC} does not exist")
    if kind == "extracted":
        source = root / EXTRACTED
        if not source.is_file():
            raise InputError(f"the extracted netlist {EXTRACTED} does not exist: run `{EXTRACT_COMMAND}`")
        if source.stat().st_mtime < schematic.stat().st_mtime:
            notes.append(f"{EXTRACTED} is older than {SCHEMATIC}: the layout may not hold the netlist's "
                         f"sizes (make design, then {EXTRACT_COMMAND})")
    else:
        source = schematic
    text, cells_mapped = ngspice.map_resistors(source.read_text())
    return source, text, cells_mapped, notes


def netlist_record(kind: str, source: Path, simulated: Path, cells_mapped: int, root: Path) -> dict:
    return {"kind": kind, "source": _relative(source, root), "simulated": _relative(simulated, root),
            "resistor_cells_mapped": cells_mapped}


HEADER_RECORD = {"kind": ngspice.HEADER_KIND, "library": f"$PDK_ROOT/{ngspice.KIT}/libs.tech/ngspice"}


def print_not_judged(not_judged: list[tuple[spec.Row, str]]) -> None:
    if not not_judged:
        return
    print("\nnot judged here:")
    reasons: dict[str, list[str]] = {}
    for row, reason in not_judged:
        reasons.setdefault(reason, []).append(row.name)
    for reason, rows in reasons.items():
        print(f"  {reason}: {', '.join(rows)}")


def plan(args, root: Path) -> Plan:
    """Reads and checks every input and composes every job; writes nothing."""
    config = spec.load(args.config, root)
    by_name = {corner.name: corner for corner in config.corners}
    names = parse_names(args.corners, "corners")
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise InputError(f"unknown corners {', '.join(unknown)}; the table has {', '.join(by_name)}")
    corners = [by_name[name] for name in names]
    temps = parse_temps(args.temps)
    known = [bench.name for bench in config.benches]
    if args.benches is None:
        read = {row.bench for row in config.rows}
        benches = [name for name in known if name in read]
    else:
        benches = parse_names(args.benches, "benches")
        unknown = [name for name in benches if name not in known]
        if unknown:
            raise InputError(f"unknown benches {', '.join(unknown)}; the configuration has {', '.join(known)}")
    if args.jobs is not None and args.jobs < 1:
        raise InputError(f"--jobs {args.jobs}: at least 1")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")

    schematic = root / SCHEMATIC
    source, netlist_text, cells_mapped, notes = choose_netlist(root, args.netlist)
    work = (root / args.work / args.netlist).resolve()
    netlist_path = work / "bias_core.spice"

    points, jobs = [], []
    for name in benches:
        bench = config.bench(name)
        for corner in corners:
            if bench.command:
                point = Point(name, corner.name, None)
                folder = work / point.name
                text = ngspice.header(corner, corner.temp)
                points.append(point)
                jobs.append(ngspice.Job(point.name, folder,
                                        command_work(root, bench, corner, text, netlist_path, folder)))
                continue
            deck_path = root / bench.deck
            if not deck_path.is_file():
                raise InputError(f"bench {name}: the deck {bench.deck} does not exist")
            deck = deck_path.read_text()
            for temp in temps:
                point = Point(name, corner.name, temp)
                folder = work / point.name
                text = compose_deck(deck, deck_path, ngspice.header(corner, temp), netlist_path, schematic,
                                    corner, config.spice_options)
                points.append(point)
                jobs.append(ngspice.Job(point.name, folder,
                                        deck_work(root, bench, corner, temp, text, folder, config.spice_init)))
    return Plan(root, config, corners, temps, benches, args.netlist, source, netlist_text, cells_mapped,
                netlist_path, work, (root / args.out), args.jobs, points, jobs, notes)


def results(the_plan: Plan, outcomes: list[ngspice.Outcome], verdicts: list[Verdict],
            not_judged: list[tuple[spec.Row, str]], argv: list[str], status: int) -> dict:
    root = the_plan.root
    return {
        "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
        "command": "sentrim " + shlex.join(argv),
        "config": _relative(the_plan.config.path, root),
        "netlist": netlist_record(the_plan.kind, the_plan.source, the_plan.netlist_path, the_plan.cells_mapped,
                                  root),
        "header": HEADER_RECORD,
        "corners": [corner.name for corner in the_plan.corners],
        "temps": the_plan.temps,
        "benches": the_plan.benches,
        "notes": the_plan.notes,
        "jobs": [
            {"name": outcome.job.name, "bench": point.bench, "corner": point.corner, "temp": point.temp,
             "folder": _relative(outcome.job.folder, root), "seconds": round(outcome.seconds, 2),
             **({"error": outcome.error} if outcome.failed else {"figures": outcome.figures})}
            for point, outcome in zip(the_plan.points, outcomes)
        ],
        "rows": [
            {"row": verdict.row.name, "figure": verdict.row.figure, "corner": verdict.corner,
             "temp": verdict.temp, "binding": verdict.binding, "min": verdict.row.min, "max": verdict.row.max,
             "unit": verdict.row.unit, "values": verdict.values, "worst": verdict.worst,
             "status": verdict.status, **({"note": verdict.note} if verdict.note else {})}
            for verdict in verdicts
        ],
        "not_judged": [{"row": row.name, "figure": row.figure, "reason": reason} for row, reason in not_judged],
        "exit": status,
    }


def main(args, argv: list[str]) -> int:
    root = Path.cwd().resolve()
    try:
        the_plan = plan(args, root)
    except (InputError, spec.SpecError, ngspice.HeaderError, ngspice.NetlistError) as error:
        print(f"sentrim corners: {error}", file=sys.stderr)
        return BAD_INPUT
    for note in the_plan.notes:
        print(f"sentrim corners: note: {note}", file=sys.stderr)

    the_plan.work.mkdir(parents=True, exist_ok=True)
    the_plan.netlist_path.write_text(the_plan.netlist_text)
    print(f"sentrim corners: {len(the_plan.jobs)} jobs, {the_plan.kind} netlist "
          f"({the_plan.cells_mapped} resistor cells mapped), {ngspice.HEADER_KIND}", file=sys.stderr)

    def report(outcome: ngspice.Outcome) -> None:
        if outcome.failed:
            print(f"  FAILED {outcome.job.name} in {_relative(outcome.job.folder, root)}: {outcome.error}",
                  file=sys.stderr)
        else:
            count = sum(len(values) for values in outcome.figures.values())
            print(f"  done {outcome.job.name}: {count} values, {outcome.seconds:.1f} s", file=sys.stderr)

    outcomes = ngspice.pool(the_plan.jobs, the_plan.workers, report)
    by_point = dict(zip(the_plan.points, outcomes))
    verdicts, not_judged = evaluate(the_plan.config, the_plan.corners, the_plan.temps, the_plan.benches,
                                    by_point)
    failed_jobs = [outcome for outcome in outcomes if outcome.failed]
    status = FAILED if failed_jobs or any(verdict.fails for verdict in verdicts) else OK

    print(table(verdicts))
    print_not_judged(not_judged)
    for outcome in failed_jobs:
        print(f"\nFAILED job {outcome.job.name} in {_relative(outcome.job.folder, root)}: {outcome.error}")

    the_plan.out.parent.mkdir(parents=True, exist_ok=True)
    the_plan.out.write_text(json.dumps(results(the_plan, outcomes, verdicts, not_judged, argv, status),
                                       indent=2) + "\n")
    misses = sum(verdict.fails for verdict in verdicts)
    print(f"\nsentrim corners: {len(verdicts)} verdicts, {misses} binding misses, {len(failed_jobs)} failed jobs; "
          f"{_relative(the_plan.out, root)}")
    return status
