"""`sentrim corners`: the benches at corners and temperatures on the kit's ngspice library."""

from __future__ import annotations

import datetime
import json
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from sentrim import decks, judge, ngspice, spec
from sentrim.decks import DeckError, relative
from sentrim.judge import Verdict

CONFIG = "signoff/bias_core.toml"
WORK = "build/corners"
OUT = "results/corners.json"
OK, FAILED, BAD_INPUT = 0, 1, 2

class InputError(Exception):
    """Bad input: exit 2, nothing written."""


def add_arguments(parser) -> None:
    parser.add_argument("--corners", required=True, metavar="NAMES",
                        help="corners of the limits table, with commas: tt,ff,ss_rhigh")
    parser.add_argument("--temps", required=True, metavar="TEMPS",
                        help="temperatures in C, with commas: -40,27,85")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                        help=f"schematic: {decks.SCHEMATIC}; extracted: {decks.EXTRACTED}, from `{decks.EXTRACT_COMMAND}`")
    parser.add_argument("--benches", metavar="NAMES",
                        help="benches, with commas (default: every bench that a row of the table reads)")
    parser.add_argument("--jobs", type=int, metavar="N", help="ngspice runs at once (default: the cores)")
    parser.add_argument("--out", default=OUT, metavar="FILE", help=f"results file, default {OUT}")
    parser.add_argument("--config", default=CONFIG, metavar="FILE", help=f"sign-off configuration, default {CONFIG}")
    parser.add_argument("--work", default=WORK, metavar="DIR", help=f"folder of the jobs' folders, default {WORK}")


# ---- jobs ----

@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temp: float | None

    @property
    def name(self) -> str:
        return f"{self.bench}.{self.corner}.{decks.temp_tag(self.temp)}"


# ---- judging ----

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
                  for temp in ([None] if bench.command else temps) if judge.applies(row, corner, temp)]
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
            worst, status = judge.judge(row, values, bench.as_printed)
            verdicts.append(Verdict(row, corner.name, temp, list(values), worst, status))
    corner_order = {corner.name: index for index, corner in enumerate(corners)}
    temp_order = {temp: index for index, temp in enumerate(temps)}
    row_order = {row.name: index for index, row in enumerate(config.rows)}
    verdicts.sort(key=lambda verdict: (corner_order[verdict.corner], temp_order.get(verdict.temp, len(temps)),
                                       row_order[verdict.row.name]))
    return verdicts, not_judged


def table(verdicts: list[Verdict]) -> str:
    head = ("corner", "temp", "row", "worst", "limit", "verdict")
    rows = [head]
    for verdict in verdicts:
        worst = "-" if verdict.worst is None else f"{verdict.worst:.6g}"
        if len(verdict.values) > 1:
            worst += f" (of {len(verdict.values)})"
        rows.append((verdict.corner, decks.temp_text(verdict.temp), verdict.row.name, worst,
                     judge.limit_text(verdict.row), judge.status_text(verdict.binding, verdict.status)))
    return judge.columns(rows)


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


def plan(args, root: Path) -> Plan:
    """Reads and checks every input and composes every job; writes nothing."""
    config = spec.load(args.config, root)
    by_name = {corner.name: corner for corner in config.corners}
    names = decks.parse_names(args.corners, "corners")
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise InputError(f"unknown corners {', '.join(unknown)}; the table has {', '.join(by_name)}")
    corners = [by_name[name] for name in names]
    temps = decks.parse_temps(args.temps)
    known = [bench.name for bench in config.benches]
    if args.benches is None:
        read = {row.bench for row in config.rows}
        benches = [name for name in known if name in read]
    else:
        benches = decks.parse_names(args.benches, "benches")
        unknown = [name for name in benches if name not in known]
        if unknown:
            raise InputError(f"unknown benches {', '.join(unknown)}; the configuration has {', '.join(known)}")
    if args.jobs is not None and args.jobs < 1:
        raise InputError(f"--jobs {args.jobs}: at least 1")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")

    source, netlist_text, cells_mapped, notes = decks.choose_netlist(root, args.netlist)
    work = (root / args.work / args.netlist).resolve()
    netlist_path = work / "bias_core.spice"

    points, jobs = [], []
    for name in benches:
        bench = config.bench(name)
        for corner in corners:
            for temp in [None] if bench.command else temps:
                point = Point(name, corner.name, temp)
                points.append(point)
                jobs.append(decks.bench_job(root, config, bench, corner, temp, netlist_path, work / point.name,
                                            point.name))
    return Plan(root, config, corners, temps, benches, args.netlist, source, netlist_text, cells_mapped,
                netlist_path, work, (root / args.out), args.jobs, points, jobs, notes)


def results(the_plan: Plan, outcomes: list[ngspice.Outcome], verdicts: list[Verdict],
            not_judged: list[tuple[spec.Row, str]], argv: list[str], status: int) -> dict:
    root = the_plan.root
    return {
        "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
        "command": "sentrim " + shlex.join(argv),
        "config": relative(the_plan.config.path, root),
        "netlist": decks.netlist_record(the_plan.kind, the_plan.source, the_plan.netlist_path,
                                        the_plan.cells_mapped, root),
        "header": decks.HEADER_RECORD,
        "corners": [corner.name for corner in the_plan.corners],
        "temps": the_plan.temps,
        "benches": the_plan.benches,
        "notes": the_plan.notes,
        "jobs": [
            {"name": outcome.job.name, "bench": point.bench, "corner": point.corner, "temp": point.temp,
             "folder": relative(outcome.job.folder, root), "seconds": round(outcome.seconds, 2),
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
    except (InputError, DeckError, spec.SpecError, ngspice.HeaderError, ngspice.NetlistError) as error:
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
            print(f"  FAILED {outcome.job.name} in {relative(outcome.job.folder, root)}: {outcome.error}",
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
    judge.print_not_judged(not_judged)
    for outcome in failed_jobs:
        print(f"\nFAILED job {outcome.job.name} in {relative(outcome.job.folder, root)}: {outcome.error}")

    the_plan.out.parent.mkdir(parents=True, exist_ok=True)
    the_plan.out.write_text(json.dumps(results(the_plan, outcomes, verdicts, not_judged, argv, status),
                                       indent=2) + "\n")
    misses = sum(verdict.fails for verdict in verdicts)
    print(f"\nsentrim corners: {len(verdicts)} verdicts, {misses} binding misses, {len(failed_jobs)} failed jobs; "
          f"{relative(the_plan.out, root)}")
    return status
