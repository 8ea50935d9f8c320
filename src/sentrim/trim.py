"""The trim search, the exhaustive sweep, and one die's run of both."""

from __future__ import annotations

import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

from sentrim import decks, measure, ngspice, spec
from sentrim.session import Point, Session, SessionError, corner_line

BITS = 5
CODES = 1 << BITS
OUTPUTS = 8
TARGET_A = 1e-6
DECK = Path("benches/trim.sp")
TABLE = "trim_codes.txt"
# the last row of the table reads code 0 again
ROWS = CODES + 1
# the gate nets, and R1's top, where a false root of the resistor's body shows first
NETS = ("ng", "pg", "ncas", "pcas", "nd", "nr")
COLUMNS = ("row", "code", *(f"out{k}" for k in range(OUTPUTS)), "vdd", *NETS)
# the repeat of code 0 must read the same die to a part in 1e9
REPEAT_TOLERANCE = 1e-9


class TrimError(ValueError):
    """A curve or a code table that cannot be trimmed: missing, garbled, or of another die."""


# ---- the search and the sweep ----

def _finite(values: Sequence[float], what: str) -> None:
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise TrimError(f"{what}: a value is not a finite number")


def nearest(means: dict[int, float] | Sequence[float], target: float) -> int:
    """The code whose mean is nearest target, the lower code on an exact tie."""
    pairs = sorted(means.items()) if isinstance(means, dict) else list(enumerate(means))
    if not pairs:
        raise TrimError("no code to choose from")
    _finite([value for _, value in pairs] + [target], "nearest")
    return min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))[0]


@dataclass(frozen=True)
class Search:
    code: int
    points: tuple[int, ...]


def search(mean_at: Callable[[int], float], target: float, bits: int = BITS) -> Search:
    """Successive approximation: a bit stays while the mean stays at or below target, then the
    nearer of c and c + 1. Each code is read once. c + 1 was read as a rejected trial unless c is
    the top code, so the search reads 5 points, or 6 when it ends at c = 0."""
    _finite([target], "target")
    read: dict[int, float] = {}

    def mean(code: int) -> float:
        if code not in read:
            value = mean_at(code)
            _finite([value], f"the mean at code {code}")
            read[code] = value
        return read[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if mean(trial) <= target:
            code = trial
    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    chosen = nearest({candidate: mean(candidate) for candidate in candidates}, target)
    return Search(chosen, tuple(read))


def sweep(means: Sequence[float], target: float) -> int:
    """The exhaustive sweep: the code nearest target over all codes, the lower on a tie."""
    if len(means) != CODES:
        raise TrimError(f"{len(means)} means, expected {CODES}")
    return nearest(list(means), target)


@dataclass(frozen=True)
class Trim:
    """One die: the outputs at every code, the search's code and the sweep's."""
    target: float
    outputs: tuple[tuple[float, ...], ...]
    search: Search
    sweep_code: int

    @property
    def means(self) -> list[float]:
        return [sum(row) / len(row) for row in self.outputs]

    @property
    def code(self) -> int:
        return self.search.code

    @property
    def code_diff(self) -> int:
        return self.search.code - self.sweep_code

    @property
    def mean(self) -> float:
        return self.means[self.code]

    @property
    def residual_pct(self) -> float:
        return 100 * (self.mean - self.target) / self.target

    @property
    def lsb(self) -> float:
        means = self.means
        return (means[-1] - means[0]) / (CODES - 1)

    @property
    def residual_lsb(self) -> float | None:
        """The residual in LSB, None on a curve with I(31) <= I(0), which has no LSB."""
        return (self.mean - self.target) / self.lsb if self.lsb > 0 else None

    @property
    def end(self) -> tuple[int, float] | None:
        """For a target outside I(0) to I(31): the end code and the shortfall in A, target less
        the end's mean. None inside."""
        means = self.means
        if self.target < means[0]:
            return 0, self.target - means[0]
        if self.target > means[-1]:
            return CODES - 1, self.target - means[-1]
        return None


def trim(outputs: Sequence[Sequence[float]], target: float = TARGET_A) -> Trim:
    """The search and the sweep on one die's outputs, outputs[code][k] in A."""
    if len(outputs) != CODES:
        raise TrimError(f"{len(outputs)} codes of outputs, expected {CODES}")
    rows = tuple(tuple(row) for row in outputs)
    for code, row in enumerate(rows):
        if not row:
            raise TrimError(f"code {code}: no output")
        _finite(row, f"code {code}")
    _finite([target], "target")
    if target <= 0:
        raise TrimError(f"target {target} A is not a positive current")
    means = [sum(row) / len(row) for row in rows]
    return Trim(target, rows, search(lambda code: means[code], target), sweep(means, target))


# ---- the deck's table ----

@dataclass(frozen=True)
class Table:
    outputs: tuple[tuple[float, ...], ...]
    repeat: tuple[float, ...]
    worst_net: tuple[str, int, float, float]


def read_table(path: Path, vdd: float) -> Table:
    """The code table that benches/trim.sp writes at the supply vdd: 32 codes and the repeat of
    code 0. Its vdd column must read vdd within measure.SUPPLY_TOLERANCE_V, and every net must lie within
    measure.RAIL_MARGIN_V of vdd's rails."""
    try:
        vdd = measure.supply(vdd)
    except measure.SupplyError as error:
        raise TrimError(str(error)) from None
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such code table")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise TrimError(f"{path}: empty")
    number, header = lines[0]
    if [name.lower() for name in header] != list(COLUMNS):
        raise TrimError(f"{path}:{number}: header {' '.join(header)!r}, expected {' '.join(COLUMNS)!r}")
    if len(lines) - 1 != ROWS:
        raise TrimError(f"{path}: {len(lines) - 1} rows, expected {ROWS}")
    rows = []
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(COLUMNS):
            raise TrimError(f"{path}:{number}: {len(fields)} values, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TrimError(f"{path}:{number}: {' '.join(fields)!r} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"{path}:{number}: a value is not finite")
        if values[0] != row or values[1] != row % CODES:
            raise TrimError(f"{path}:{number}: row {fields[0]}, code {fields[1]}, expected row {row}, "
                            f"code {row % CODES}")
        found = dict(zip(COLUMNS, values))
        if abs(found["vdd"] - vdd) > measure.SUPPLY_TOLERANCE_V:
            raise TrimError(f"{path}:{number}: vdd {fields[COLUMNS.index('vdd')]} V against the bench's "
                            f"{vdd:g} V: a garbled table")
        rows.append(found)
    outputs = tuple(tuple(row[f"out{k}"] for k in range(OUTPUTS)) for row in rows)
    first, again = outputs[0], outputs[-1]
    for k, (a, b) in enumerate(zip(first, again)):
        if abs(b - a) > REPEAT_TOLERANCE * max(abs(a), abs(b)):
            raise TrimError(f"{path}: IOUT{k} at code 0 read {a:.9e} A, then {b:.9e} A after the other "
                            "codes: not one die")
    worst = None
    for row in rows:
        for net in NETS:
            excursion = measure.rail_excursion_v(row[net], vdd)
            if worst is None or excursion > worst[3]:
                worst = (net, int(row["code"]), row[net], excursion)
    if worst[3] > measure.RAIL_MARGIN_V:
        net, code, volts, _ = worst
        raise TrimError(f"{path}: {net} at {volts:.3f} V at code {code}, more than {measure.RAIL_MARGIN_V} V "
                        f"outside the rails of {vdd:g} V")
    return Table(outputs[:CODES], again, worst)


def trim_table(path: Path, vdd: float, target: float = TARGET_A) -> Trim:
    return trim(read_table(path, vdd).outputs, target)


# ---- one die in one ngspice process ----

def deck(root: Path, header_text: str, netlist: Path, corner) -> str:
    """benches/trim.sp with the header's models, the netlist under test and the corner's supply."""
    path = Path(root) / DECK
    if not path.is_file():
        raise TrimError(f"the trim deck {path} does not exist")
    return decks.compose_deck(path.read_text(), path, header_text, Path(netlist),
                              Path(root) / decks.SCHEMATIC, corner, root=root)


def run(deck_text: str, folder: Path, timeout_s: float, target: float = TARGET_A,
        temp_c: float = 27.0, *, vdd: float) -> Trim:
    """One ngspice process reads every code of one die at the supply vdd, and the search and the
    sweep read its table."""
    ngspice.run(deck_text, folder, timeout_s, expect_temp_c=temp_c)
    return trim_table(Path(folder) / TABLE, vdd, target)


# ---- one die in one ngspice session ----

SEARCH_POINTS = 6
POINTS = "trim_points.txt"
# one command of the session, a point or the load
SESSION_TIMEOUT_S = 120
READS = (*((f"out{k}", f"i(vi{k})") for k in range(OUTPUTS)),
         *((f"net_{net}", f"v(xdut.{net})") for net in NETS))


def session_deck(deck_text: str, index: int) -> str:
    """The trim deck without its control block, marked with the session's corner index."""
    out, inside, blocks, ends = [], False, 0, 0
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside, blocks = True, blocks + 1
        elif word == ".endc":
            inside = False
        elif not inside:
            if word == ".end":
                out.append(corner_line(index))
                ends += 1
            out.append(line)
    if blocks != 1 or inside or ends != 1:
        raise TrimError(f"the trim deck has {blocks} control blocks and {ends} .end lines, expected one each")
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Read:
    phase: str
    code: int
    outputs: tuple[float, ...]
    nets: dict[str, float]

    @property
    def mean(self) -> float:
        return sum(self.outputs) / len(self.outputs)


@dataclass(frozen=True)
class Die:
    """One die trimmed in one session: the search's reads one at a time, then the sweep's."""
    found: Trim
    reads: tuple[Read, ...]
    load_s: float
    search_s: float
    sweep_s: float
    folder: Path

    @property
    def search_points(self) -> int:
        return sum(read.phase == "search" for read in self.reads)

    @property
    def sweep_points(self) -> int:
        return sum(read.phase == "sweep" for read in self.reads)


def _check_rails(reads: Sequence[Read], vdd: float, where: str) -> None:
    net, code, volts, excursion = max(((net, read.code, volts, measure.rail_excursion_v(volts, vdd))
                                       for read in reads for net, volts in read.nets.items()),
                                      key=lambda item: item[3])
    if excursion > measure.RAIL_MARGIN_V:
        raise TrimError(f"{where}: {net} at {volts:.3f} V at code {code}, more than {measure.RAIL_MARGIN_V} V "
                        f"outside the rails of {vdd:g} V")


def _check_repeats(searched: Sequence[Read], swept: Sequence[Read], where: str) -> None:
    for first in searched:
        again = swept[first.code]
        for k, (a, b) in enumerate(zip(first.outputs, again.outputs)):
            if abs(b - a) > REPEAT_TOLERANCE * max(abs(a), abs(b)):
                raise TrimError(f"{where}: IOUT{k} at code {first.code} read {a:.9e} A in the search, then "
                                f"{b:.9e} A in the sweep: not one die")


def _write_points(path: Path, reads: Sequence[Read]) -> None:
    lines = ["phase step code mean nr"]
    step = {"search": 0, "sweep": 0}
    for read in reads:
        step[read.phase] += 1
        lines.append(f"{read.phase} {step[read.phase]} {read.code} {read.mean:.10e} {read.nets['nr']:.6f}")
    path.write_text("\n".join(lines) + "\n")


def run_session(deck_text: str, corner: str, index: int, folder: Path, target: float = TARGET_A,
                temp_c: float = 27.0, *, vdd: float, timeout_s: float = SESSION_TIMEOUT_S) -> Die:
    """One session loads the die once. The search reads its codes one at a time, each chosen from
    the points before it, then the sweep reads all 32 codes in the same session."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / POINTS).unlink(missing_ok=True)
    reads: list[Read] = []

    def take(phase: str, code: int) -> Read:
        values = session.point(Point(temp_c, vdd, code, READS)).values
        point = Read(phase, code, tuple(values[f"out{k}"] for k in range(OUTPUTS)),
                     {net: values[f"net_{net}"] for net in NETS})
        reads.append(point)
        return point

    def mean_at(code: int) -> float:
        if sum(read.phase == "search" for read in reads) >= SEARCH_POINTS:
            raise TrimError(f"corner {corner}: the search asked for code {code} after {SEARCH_POINTS} points")
        return take("search", code).mean

    started = time.monotonic()
    session = Session(corner, index, folder, deck_text, timeout_s)
    try:
        loaded = time.monotonic()
        searched = search(mean_at, target)
        searched_at = time.monotonic()
        swept = [take("sweep", code) for code in range(CODES)]
        swept_at = time.monotonic()
    finally:
        session.close()
    _write_points(folder / POINTS, reads)
    where = f"corner {corner}, {folder / POINTS}"
    outputs = tuple(read.outputs for read in swept)
    _finite([value for row in outputs for value in row] + [target], where)
    _check_rails(reads, vdd, where)
    _check_repeats([read for read in reads if read.phase == "search"], swept, where)
    means = [sum(row) / len(row) for row in outputs]
    found = Trim(target, outputs, searched, sweep(means, target))
    return Die(found, tuple(reads), loaded - started, searched_at - loaded, swept_at - searched_at, folder)


# ---- `sentrim trim` ----

CONFIG = "signoff/bias_core.toml"
WORK = "build/trim"
TEMP_C = 27.0
TIMEOUT_S = 600
OK, FAILED, BAD_INPUT = 0, 1, 2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CURRENT_RE = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)\s*([fpnum]?)\s*a?\s*$", re.IGNORECASE)


class InputError(Exception):
    """Bad input: exit 2."""


def parse_current(text: str) -> float:
    """A current such as 1.0u, 1uA, 1000n or 1e-6, in A."""
    match = CURRENT_RE.match(text)
    if match is None:
        raise InputError(f"--target {text!r} is not a current: give it as 1.0u, 1uA, 1000n or 1e-6")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"--target {text!r} is not a positive current")
    return value


def add_arguments(parser) -> None:
    parser.add_argument("--target", default="1.0u", metavar="CURRENT",
                        help="the mean output to trim to, default 1.0u (A)")
    parser.add_argument("--corner", required=True, metavar="NAME", help="a corner of the limits table, e.g. ss")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                        help="schematic is netlist/bias_core.spice, extracted is build/extracted/bias_core.spice")
    parser.add_argument("--sample", type=int, metavar="K",
                        help="mismatch sample K, from 1, the die of ngspice seed S + K - 1")
    parser.add_argument("--seed", type=int, metavar="S", help="the seed of sample 1")
    parser.add_argument("--config", default=CONFIG, metavar="FILE", help=f"sign-off configuration, default {CONFIG}")
    parser.add_argument("--work", default=WORK, metavar="DIR", help=f"folder of the run's folder, default {WORK}")


@dataclass(frozen=True)
class Request:
    target: float
    corner: object
    index: int
    netlist_kind: str
    source: Path
    netlist_text: str
    notes: tuple[str, ...]
    seed: int | None
    sample: int | None
    folder: Path


def request(args, root: Path) -> Request:
    target = parse_current(args.target)
    config = spec.load(Path(root) / args.config, root)
    names = [corner.name for corner in config.corners]
    if args.corner not in names:
        raise InputError(f"unknown corner {args.corner!r}; the table has {', '.join(names)}")
    corner = config.corner(args.corner)
    if args.sample is not None and args.seed is None:
        raise InputError(f"--sample {args.sample} needs --seed: a mismatch sample is drawn from a seed")
    if args.sample is not None and args.sample < 1:
        raise InputError(f"--sample {args.sample}: samples count from 1")
    if args.seed is not None and args.seed < 0:
        raise InputError(f"--seed {args.seed}: a seed is a count from 0")
    sample = args.sample if args.sample is not None else (1 if args.seed is not None else None)
    seed = None if args.seed is None else args.seed + sample - 1
    source, text, _, notes = decks.choose_netlist(Path(root), args.netlist)
    tag = f"{corner.name}_{args.netlist}" + ("" if seed is None else f"_seed{seed}")
    return Request(target, corner, names.index(corner.name), args.netlist, source, text, tuple(notes), seed,
                   sample, Path(root) / args.work / tag)


def report(die: Die, req: Request) -> tuple[str, int]:
    found = die.found
    sample = "nominal die" if req.seed is None else f"mismatch sample {req.sample}, ngspice seed {req.seed}"
    ua = 1e6
    outputs = " ".join(f"{ua * value:.4f}" for value in found.outputs[found.code])
    lines = [
        f"sentrim trim: corner {req.corner.name}, {TEMP_C:g} C, {req.netlist_kind} netlist, "
        f"kit ngspice library, {sample}, target {ua * req.target:.4f} uA",
        f"  session models loaded once in {die.load_s:.2f} s, {die.search_points + die.sweep_points} points, "
        f"{die.folder / POINTS}",
        f"  search  code {found.code} after {die.search_points} points "
        f"({' '.join(str(code) for code in found.search.points)}), each read before the next, "
        f"{die.search_s:.2f} s",
        f"  outputs IOUT0 to IOUT7 at code {found.code}: {outputs} uA",
    ]
    lsb = found.residual_lsb
    lsb_text = (f"{lsb:+.3f} LSB of {1e9 * found.lsb:.2f} nA" if lsb is not None
                else f"no LSB, I(31) {ua * found.means[-1]:.4f} uA is not above I(0) {ua * found.means[0]:.4f} uA")
    lines.append(f"  mean    {ua * found.mean:.4f} uA, residual {found.residual_pct:+.3f} % ({lsb_text})")
    status = OK
    swept = f"  sweep   code {found.sweep_code} after {die.sweep_points} points, {die.sweep_s:.2f} s"
    if found.code_diff == 0:
        lines.append(f"{swept}: agrees")
    else:
        lines.append(f"{swept}: DISAGREES, code_diff {found.code_diff:+d}")
        status = FAILED
    end = found.end
    if end is not None:
        code, short = end
        lines.append(f"  range   the target lies outside I(0) {ua * found.means[0]:.4f} to I(31) "
                     f"{ua * found.means[-1]:.4f} uA: end code {code}, short by {ua * short:+.4f} uA "
                     f"({100 * short / req.target:+.2f} %)")
        status = FAILED
    return "\n".join(lines), status


def main(args) -> int:
    root = Path.cwd().resolve()
    try:
        req = request(args, root)
        header_text = ngspice.header(req.corner, TEMP_C, seed=req.seed)
        for note in req.notes:
            print(f"sentrim trim: note: {note}", file=sys.stderr)
        req.folder.mkdir(parents=True, exist_ok=True)
        netlist = req.folder / "bias_core.spice"
        netlist.write_text(req.netlist_text)
        text = session_deck(deck(root, header_text, netlist, req.corner), req.index)
    except (InputError, TrimError, spec.SpecError, decks.DeckError, ngspice.HeaderError,
            ngspice.NetlistError) as error:
        print(f"sentrim trim: {error}", file=sys.stderr)
        return BAD_INPUT
    try:
        die = run_session(text, req.corner.name, req.index, req.folder, req.target, TEMP_C, vdd=req.corner.vdd)
    except (SessionError, TrimError) as error:
        print(f"sentrim trim: {error}", file=sys.stderr)
        return FAILED
    text, status = report(die, req)
    print(text)
    return status
