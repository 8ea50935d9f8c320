"""`sentrim mc`, the mismatch benches on fixed-seed samples of the kit's ngspice library."""

from __future__ import annotations

import datetime
import json
import math
import re
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from sentrim import decks, judge, ngspice, spec
from sentrim.decks import DeckError, relative
from sentrim.judge import Judged, spread

CONFIG = "signoff/bias_core.toml"
WORK = "build/mc"
OUT = "results/mc.json"
BENCHES = ("match", "dac", "untrimmed", "trim")
# signoff runs a row with samples and no corner list at the typical corner alone
TYPICAL = "tt"
OK, FAILED, BAD_INPUT = 0, 1, 2

INTEGER_RE = re.compile(r"^\s*[+-]?\d+\s*$")
DEV_RE = re.compile(r"^dev(\d+)_pct$")


class InputError(Exception):
    """Bad input, exit 2 with nothing written."""


def add_arguments(parser) -> None:
    parser.add_argument("--runs", required=True, metavar="N", help="mismatch samples, from 1")
    parser.add_argument("--seed", required=True, metavar="S",
                        help="seed of sample 1. Sample K runs ngspice seed S + K - 1, as in `sentrim trim`")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                        help=f"schematic is {decks.SCHEMATIC}, extracted is {decks.EXTRACTED} "
                        f"from `{decks.EXTRACT_COMMAND}`")
    parser.add_argument("--corner", default=TYPICAL, metavar="NAME",
                        help=f"a corner of the limits table, default {TYPICAL}")
    parser.add_argument("--temp", metavar="C", help="temperature in C, default the corner's")
    parser.add_argument("--benches", metavar="NAMES",
                        help=f"benches, with commas, default {','.join(BENCHES)}")
    parser.add_argument("--jobs", type=int, metavar="N", help="ngspice runs at once, default the cores")
    parser.add_argument("--out", default=OUT, metavar="FILE", help=f"results file, default {OUT}")
    parser.add_argument("--note", action="append", default=[], metavar="TEXT",
                        help="a line for the results file's notes, such as the run's name")
    parser.add_argument("--config", default=CONFIG, metavar="FILE", help=f"sign-off configuration, default {CONFIG}")
    parser.add_argument("--work", default=WORK, metavar="DIR", help=f"folder of the jobs' folders, default {WORK}")


# ---- input ----

def parse_integer(text: str, option: str, least: int, what: str) -> int:
    if not INTEGER_RE.match(text):
        raise InputError(f"--{option} {text!r} is not an integer, give {what}")
    value = int(text)
    if value < least:
        raise InputError(f"--{option} {value} is not {what}")
    return value


@dataclass(frozen=True)
class Sample:
    bench: str
    corner: str
    temp: float
    number: int
    seed: int

    @property
    def name(self) -> str:
        return f"{self.bench}.{self.corner}.{decks.temp_tag(self.temp)}.seed{self.seed}"


def row_corners(row: spec.Row) -> tuple[str, ...]:
    return row.corners or (TYPICAL,)


# ---- judging ----

def judge_samples(row: spec.Row, samples: list[Sample], outcomes: dict[Sample, ngspice.Outcome],
                  as_printed: tuple[str, ...] = ()) -> Judged:
    """One row over every sample of its bench, by the worst sample or, for a 3sigma row, by mean +- 3 sigma."""
    runs = len(samples)
    failed = [sample.name for sample in samples if outcomes[sample].failed]
    if failed:
        return Judged(row, runs, 0, None, None, None, None, "job failed",
                      f"failed in {', '.join(failed)}")
    values, owners, missing = [], [], []
    for sample in samples:
        found = outcomes[sample].figures.get(row.value_name, [])
        if not found:
            missing.append(sample.name)
        values += found
        owners += [sample.number] * len(found)
    if missing:
        mean, sigma = spread(values)
        return Judged(row, runs, len(values), mean, sigma, None, None, "no figure",
                      f"no {row.value_name} in {', '.join(missing)}")
    return judge.samples(row, values, owners, runs, as_printed)


def evaluate(config: spec.Spec, corner: spec.Corner, temp: float, benches: list[str],
             samples: list[Sample], outcomes: dict[Sample, ngspice.Outcome]
             ) -> tuple[list[Judged], list[tuple[spec.Row, str]]]:
    """Every row with samples whose bench ran, at the corner and temperature of the run."""
    known = {bench.name for bench in config.benches}
    judged, not_judged = [], []
    for row in config.rows:
        if not row.samples:
            not_judged.append((row, "no samples, run by `sentrim corners`"))
            continue
        if row.at_other:
            not_judged.append((row, f"at {', '.join(sorted(row.at_other))}, not run by this command"))
            continue
        if row.bench not in benches:
            not_judged.append((row, f"bench {row.bench} not run" if row.bench in known
                               else f"no bench {row.bench} in the configuration"))
            continue
        if corner.name not in row_corners(row):
            not_judged.append((row, f"at {', '.join(row_corners(row))}, not {corner.name}"))
            continue
        if not judge.applies(row, corner, temp):
            not_judged.append((row, f"not at {decks.temp_text(temp)} C"))
            continue
        own = [sample for sample in samples if sample.bench == row.bench]
        judged.append(judge_samples(row, own, outcomes, config.bench(row.bench).as_printed))
    return judged, not_judged


def printed_figures(samples: list[Sample], outcomes: dict[Sample, ngspice.Outcome],
                    judged: list[Judged]) -> list[dict]:
    """Mean, sigma and range of each figure that no judged row reads."""
    read = {judged_row.row.figure for judged_row in judged}
    values: dict[str, list[float]] = {}
    for sample in samples:
        outcome = outcomes[sample]
        if outcome.failed:
            continue
        for name, found in outcome.figures.items():
            figure = f"{sample.bench}.{name}"
            if figure not in read:
                values.setdefault(figure, []).extend(found)
    out = []
    for figure, found in values.items():
        mean, sigma = spread(found)
        out.append({"figure": figure, "count": len(found), "mean": mean, "sigma": sigma,
                    "min": min(found), "max": max(found)})
    return out


def matching(samples: list[Sample], outcomes: dict[Sample, ngspice.Outcome]) -> dict | None:
    """The sigma of each branch's dev over the samples, the largest, and the eight pooled."""
    values: dict[str, list[float]] = {}
    for sample in samples:
        outcome = outcomes[sample]
        if sample.bench != "match" or outcome.failed:
            continue
        for name, found in outcome.figures.items():
            if DEV_RE.match(name):
                values.setdefault(name, []).extend(found)
    sigmas = {name: spread(found)[1] for name, found in
              sorted(values.items(), key=lambda item: int(DEV_RE.match(item[0]).group(1)))}
    if not sigmas or any(sigma is None for sigma in sigmas.values()):
        return None
    largest = max(sigmas, key=sigmas.get)
    return {"sigma_pct": sigmas, "largest_sigma_pct": sigmas[largest], "largest_at": largest,
            "pooled_sigma_pct": math.sqrt(sum(sigma ** 2 for sigma in sigmas.values()) / len(sigmas))}


# ---- printing ----

def table(judged: list[Judged]) -> str:
    return judge.samples_table(judged)


def figure_table(figures: list[dict]) -> str:
    lines = [("figure", "values", "mean", "sigma", "min", "max")]
    for item in figures:
        lines.append((item["figure"], str(item["count"]), *(judge.number(item[key])
                                                          for key in ("mean", "sigma", "min", "max"))))
    return judge.columns(lines)


# ---- the command ----

@dataclass
class Plan:
    root: Path
    config: spec.Spec
    corner: spec.Corner
    temp: float
    benches: list[str]
    runs: int
    seed: int
    kind: str
    source: Path
    netlist_text: str
    cells_mapped: int
    netlist_path: Path
    work: Path
    out: Path
    workers: int | None
    samples: list[Sample]
    jobs: list[ngspice.Job]
    notes: list[str]


def plan(args, root: Path) -> Plan:
    """Reads and checks every input and composes every job, and writes nothing."""
    runs = parse_integer(args.runs, "runs", 1, "a count of samples from 1")
    seed = parse_integer(args.seed, "seed", 0, "an ngspice seed from 0")
    config = spec.load(args.config, root)
    by_name = {corner.name: corner for corner in config.corners}
    if args.corner not in by_name:
        raise InputError(f"unknown corner {args.corner!r}, the table has {', '.join(by_name)}")
    corner = by_name[args.corner]
    temp = corner.temp
    if args.temp is not None:
        temps = decks.parse_temps(args.temp, "temp")
        if len(temps) != 1:
            raise InputError(f"--temp {args.temp!r}: one temperature in C")
        temp = temps[0]
    known = [bench.name for bench in config.benches]
    benches = list(BENCHES) if args.benches is None else decks.parse_names(args.benches, "benches")
    unknown = [name for name in benches if name not in known]
    if unknown:
        raise InputError(f"unknown benches {', '.join(unknown)}, the configuration has {', '.join(known)}")
    commands = [name for name in benches if config.bench(name).command]
    if commands:
        raise InputError(f"bench {', '.join(commands)} runs its own ngspice processes by a command, and "
                         "sentrim mc runs deck benches alone, one process a sample")
    for row in config.rows:
        if row.statistic == "3sigma" and row.bench in benches and (row.max is None or row.min != -row.max):
            raise InputError(f"row {row.name} is a 3sigma row and needs min = -max, not {row.min} and {row.max}")
    if args.jobs is not None and args.jobs < 1:
        raise InputError(f"--jobs {args.jobs} is not a count from 1")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")

    source, netlist_text, cells_mapped, found = decks.choose_netlist(root, args.netlist)
    notes = list(args.note) + found
    work = (root / args.work / args.netlist).resolve()
    netlist_path = work / "bias_core.spice"

    samples, jobs = [], []
    for name in benches:
        bench = config.bench(name)
        for number in range(1, runs + 1):
            sample = Sample(name, corner.name, temp, number, seed + number - 1)
            samples.append(sample)
            jobs.append(decks.bench_job(root, config, bench, corner, temp, netlist_path, work / sample.name,
                                        sample.name, sample.seed))
    return Plan(root, config, corner, temp, benches, runs, seed, args.netlist, source, netlist_text,
                cells_mapped, netlist_path, work, root / args.out, args.jobs, samples, jobs, notes)


def judged_entry(item: Judged) -> dict:
    entry = {"row": item.row.name, "figure": item.row.figure, "binding": item.binding,
             "statistic": item.row.statistic, "samples": item.row.samples, "runs": item.runs,
             "values": item.count, "min": item.row.min, "max": item.row.max, "unit": item.row.unit,
             "mean": item.mean, "sigma": item.sigma, "worst": item.worst, "worst_sample": item.worst_sample}
    if item.low is not None:
        entry["three_sigma"] = {"low": item.low, "high": item.high}
    entry["status"] = item.status
    if item.note:
        entry["note"] = item.note
    return entry


def results(the_plan: Plan, outcomes: list[ngspice.Outcome], judged: list[Judged],
            not_judged: list[tuple[spec.Row, str]], figures: list[dict], match: dict | None,
            argv: list[str], status: int) -> dict:
    root = the_plan.root
    return {
        "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
        "command": "sentrim " + shlex.join(argv),
        "config": relative(the_plan.config.path, root),
        "netlist": decks.netlist_record(the_plan.kind, the_plan.source, the_plan.netlist_path,
                                          the_plan.cells_mapped, root),
        "header": decks.HEADER_RECORD,
        "corner": the_plan.corner.name,
        "temp": the_plan.temp,
        "benches": the_plan.benches,
        "runs": the_plan.runs,
        "seeds": [the_plan.seed + number for number in range(the_plan.runs)],
        "notes": the_plan.notes,
        "jobs": [
            {"name": sample.name, "bench": sample.bench, "sample": sample.number, "seed": sample.seed,
             "folder": relative(outcome.job.folder, root), "seconds": round(outcome.seconds, 2),
             **({"error": outcome.error} if outcome.failed else {"figures": outcome.figures})}
            for sample, outcome in zip(the_plan.samples, outcomes)
        ],
        "rows": [judged_entry(item) for item in judged],
        "not_judged": [{"row": row.name, "figure": row.figure, "reason": reason} for row, reason in not_judged],
        "figures": figures,
        "matching": match,
        "exit": status,
    }


def main(args, argv: list[str]) -> int:
    root = Path.cwd().resolve()
    try:
        the_plan = plan(args, root)
    except (InputError, DeckError, spec.SpecError, ngspice.HeaderError, ngspice.NetlistError) as error:
        print(f"sentrim mc: {error}", file=sys.stderr)
        return BAD_INPUT
    for note in the_plan.notes:
        print(f"sentrim mc: note: {note}", file=sys.stderr)

    the_plan.work.mkdir(parents=True, exist_ok=True)
    the_plan.netlist_path.write_text(the_plan.netlist_text)
    print(f"sentrim mc: {len(the_plan.jobs)} jobs, {the_plan.runs} samples from seed {the_plan.seed}, "
          f"{the_plan.corner.name}, {decks.temp_text(the_plan.temp)} C, {the_plan.kind} netlist "
          f"({the_plan.cells_mapped} resistor cells mapped), {ngspice.HEADER_KIND}", file=sys.stderr)

    def report(outcome: ngspice.Outcome) -> None:
        if outcome.failed:
            print(f"  FAILED {outcome.job.name} in {relative(outcome.job.folder, root)}: {outcome.error}",
                  file=sys.stderr)

    outcomes = ngspice.pool(the_plan.jobs, the_plan.workers, report, progress="sentrim mc")
    by_sample = dict(zip(the_plan.samples, outcomes))
    judged, not_judged = evaluate(the_plan.config, the_plan.corner, the_plan.temp, the_plan.benches,
                                  the_plan.samples, by_sample)
    figures = printed_figures(the_plan.samples, by_sample, judged)
    match = matching(the_plan.samples, by_sample)
    failed_jobs = [outcome for outcome in outcomes if outcome.failed]
    status = FAILED if failed_jobs or any(item.fails for item in judged) else OK

    if judged:
        print(table(judged))
    if figures:
        print("\nprinted, judged by no row here:")
        print(figure_table(figures))
    if match is not None:
        print(f"\nmatching: branch sigma {match['largest_sigma_pct']:.4g} % at most ({match['largest_at']}), "
              f"{match['pooled_sigma_pct']:.4g} % pooled over the {len(match['sigma_pct'])}")
    judge.print_not_judged(not_judged)
    for outcome in failed_jobs:
        print(f"\nFAILED job {outcome.job.name} in {relative(outcome.job.folder, root)}: {outcome.error}")

    the_plan.out.parent.mkdir(parents=True, exist_ok=True)
    the_plan.out.write_text(json.dumps(results(the_plan, outcomes, judged, not_judged, figures, match, argv,
                                               status), indent=2) + "\n")
    misses = sum(item.fails for item in judged)
    print(f"\nsentrim mc: {len(judged)} rows judged, {misses} binding not held, {len(failed_jobs)} failed jobs; "
          f"{relative(the_plan.out, root)}")
    return status
