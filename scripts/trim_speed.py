"""The trim of one die in one ngspice process against a process a point."""

from __future__ import annotations

import argparse
import json
import re
import statistics
import sys
import time
from pathlib import Path

from sentrim import decks, ngspice, spec, trim

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bias_core.toml"
TEMP_C = 27.0
TIMEOUT_S = 600.0
# largest relative difference of a current
LIMIT = 1e-6
METHODS = ("alter", "reset", "processes")
LABELS = {"alter": "(a) alter, one process", "reset": "(b) alterparam and reset, one process",
          "processes": "(c) a process a point"}

ALTER_RE = re.compile(r"^(\s*)alter et(\d) gain = (\$&bit\d)$", re.MULTILINE)
BITS_RE = re.compile(r"^\.param b0=0 b1=0 b2=0 b3=0 b4=0$", re.MULTILINE)
LOOP_RE = re.compile(r"^while n < 33$", re.MULTILINE)
TABLE_RE = re.compile(r"^setplot new$", re.MULTILINE)
ELAPSED_RE = re.compile(r"Total elapsed time \(seconds\) = (\S+)")


class SpeedError(RuntimeError):
    pass


def _one(pattern: re.Pattern, text: str, what: str) -> None:
    if len(pattern.findall(text)) != 1:
        raise SpeedError(f"the trim deck has no single line {pattern.pattern!r} for {what}")


# ---- decks ----

def reset_deck(text: str) -> str:
    """The code set by alterparam of b0 to b4, then a reset, in place of alter of the sources."""
    if len(ALTER_RE.findall(text)) != trim.BITS:
        raise SpeedError(f"the trim deck has not {trim.BITS} lines 'alter etN gain = $&bitN'")

    def swap(match: re.Match) -> str:
        indent, bit, value = match.groups()
        line = f"{indent}alterparam b{bit} = {value}"
        return line + f"\n{indent}reset" if int(bit) == trim.BITS - 1 else line

    return ALTER_RE.sub(swap, text)


def point_deck(text: str, code: int) -> str:
    """The circuit of the trim deck at one code and a single op."""
    _one(BITS_RE, text, "the trim inputs")
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(trim.BITS))
    circuit = BITS_RE.sub(f".param {bits}", text[:text.index("\n.control\n") + 1])
    outputs = [f"out{k}" for k in range(trim.OUTPUTS)]
    control = [".control", "op", *(f"let out{k} = i(vi{k})" for k in range(trim.OUTPUTS)),
               "print " + " ".join(outputs), ".endc", ".end"]
    return circuit + "\n".join(control) + "\n"


def split_deck(text: str) -> str:
    """The trim deck with ngspice's elapsed time printed before the first op and after the last."""
    _one(LOOP_RE, text, "the first op")
    _one(TABLE_RE, text, "the table")
    text = LOOP_RE.sub(lambda match: "rusage\n" + match.group(0), text)
    return TABLE_RE.sub(lambda match: "rusage\n" + match.group(0), text)


# ---- runs ----

def run_table(deck_text: str, folder: Path, vdd: float) -> list[tuple[float, ...]]:
    trim.run(deck_text, folder, TIMEOUT_S, temp_c=TEMP_C, vdd=vdd)
    table = trim.read_table(folder / trim.TABLE, vdd)
    return [*table.outputs, table.repeat]


def run_processes(texts: list[str], folder: Path) -> list[tuple[float, ...]]:
    rows = []
    for row, deck_text in enumerate(texts):
        where = folder / f"row{row:02d}"
        values = ngspice.run(deck_text, where, TIMEOUT_S, expect_temp_c=TEMP_C)
        try:
            rows.append(tuple(values[f"out{k}"][-1] for k in range(trim.OUTPUTS)))
        except KeyError as missing:
            raise SpeedError(f"{where}: ngspice printed no {missing.args[0]}") from None
    return rows


def split(deck_text: str, folder: Path) -> tuple[float, float]:
    """Seconds to the first op and over the 33 points, from ngspice's rusage. The log of (a) holds
    no times, so an untimed copy of its deck prints them."""
    ngspice.run(split_deck(deck_text), folder, TIMEOUT_S, expect_temp_c=TEMP_C)
    elapsed = [float(value) for value in ELAPSED_RE.findall((folder / "run.log").read_text())]
    if len(elapsed) != 2:
        raise SpeedError(f"{folder / 'run.log'}: {len(elapsed)} lines of elapsed time, expected 2")
    return elapsed[0], elapsed[1] - elapsed[0]


def difference(reference: list, other: list) -> tuple[float, int, int]:
    """The largest relative difference of any output, with its row and output."""
    worst = (0.0, 0, 0)
    for row, (first, second) in enumerate(zip(reference, other, strict=True)):
        for k, (a, b) in enumerate(zip(first, second, strict=True)):
            scale = max(abs(a), abs(b))
            relative = abs(a - b) / scale if scale > 0 else 0.0
            if relative > worst[0]:
                worst = (relative, row, k)
    return worst


# ---- command line ----

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Wall time of one die's 33 trim points in one "
                                     "ngspice process against a process a point, run one after another.")
    parser.add_argument("--corner", default="tt", help=f"a corner of {CONFIG} (tt)")
    sample = parser.add_mutually_exclusive_group()
    sample.add_argument("--seed", type=int, default=1, help="mismatch seed (1)")
    sample.add_argument("--nominal", action="store_true", help="the corner without mismatch")
    parser.add_argument("--netlist", type=Path, default=ROOT / decks.SCHEMATIC)
    parser.add_argument("--repeat", type=int, default=1, help="runs of each, in alternating order (1)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim_speed.json")
    args = parser.parse_args(argv)
    if args.repeat < 1:
        parser.error(f"--repeat {args.repeat} is not a count")
    seed = None if args.nominal else args.seed
    netlist = args.netlist.resolve()
    work = args.out.resolve().with_suffix("")

    try:
        corner = spec.load(CONFIG, ROOT).corner(args.corner)
        alter = trim.deck(ROOT, ngspice.header(corner, TEMP_C, seed=seed), netlist, corner)
        texts = {"alter": alter, "reset": reset_deck(alter),
                 "processes": [point_deck(alter, row % trim.CODES) for row in range(trim.ROWS)]}
    except (spec.SpecError, ngspice.HeaderError, decks.DeckError, trim.TrimError, SpeedError) as error:
        print(f"trim_speed: {error}", file=sys.stderr)
        return 1
    def table(text: str, folder: Path) -> list[tuple[float, ...]]:
        return run_table(text, folder, corner.vdd)

    runners = {"alter": table, "reset": table, "processes": run_processes}

    sample_text = "no mismatch" if seed is None else f"seed {seed}"
    print(f"trim_speed: corner {corner.name}, {sample_text}, {netlist}, {trim.ROWS} points, "
          f"{args.repeat} repeat(s)")
    seconds = {method: [] for method in METHODS}
    worst = {"reset": (0.0, 0, 0), "processes": (0.0, 0, 0)}
    try:
        for repeat in range(args.repeat):
            rows = {}
            for method in METHODS if repeat % 2 == 0 else METHODS[::-1]:
                start = time.monotonic()
                rows[method] = runners[method](texts[method], work / f"repeat{repeat + 1}" / method)
                seconds[method].append(time.monotonic() - start)
                print(f"  repeat {repeat + 1}  {LABELS[method]:40} {seconds[method][-1]:8.2f} s", flush=True)
            for method in worst:
                worst[method] = max(worst[method], difference(rows["alter"], rows[method]))
        loading, points = split(alter, work / "split")
    except (ngspice.RunError, trim.TrimError, SpeedError) as error:
        print(f"trim_speed: {error}", file=sys.stderr)
        return 1

    median = {method: statistics.median(seconds[method]) for method in METHODS}
    ratio = {method: median[method] / median["alter"] for method in ("processes", "reset")}
    print(f"median seconds  (a) {median['alter']:.2f}  (b) {median['reset']:.2f}  "
          f"(c) {median['processes']:.2f}")
    print(f"ratio  (c)/(a) {ratio['processes']:.1f}  (b)/(a) {ratio['reset']:.2f}")
    print(f"(a) in ngspice's rusage  {loading:.2f} s to the first op, {points:.2f} s over "
          f"{trim.ROWS} points")
    for method, label in (("reset", "(b)"), ("processes", "(c)")):
        relative, row, k = worst[method]
        where = f"  IOUT{k} at row {row}, code {row % trim.CODES}" if relative > 0 else ""
        print(f"largest relative difference of an output current, {label} against (a)  "
              f"{relative:.2e}{where}")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps({
        "corner": corner.name, "seed": seed, "netlist": str(netlist), "points": trim.ROWS,
        "seconds": seconds, "median_seconds": median,
        "ratio_processes_to_alter": ratio["processes"], "ratio_reset_to_alter": ratio["reset"],
        "alter_to_first_op_s": loading, "alter_points_s": points,
        "difference_reset": worst["reset"][0], "difference_processes": worst["processes"][0],
    }, indent=2) + "\n")
    print(f"wrote {args.out}")

    failed = [label for method, label in (("reset", "(b)"), ("processes", "(c)"))
              if worst[method][0] > LIMIT]
    if failed:
        print(f"trim_speed: {' and '.join(failed)} read currents that differ from (a) by more than "
              f"{LIMIT:g} relative", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
