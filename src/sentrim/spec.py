"""The sign-off configuration and its included limits table, read as sentrim needs them."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# The keys that signoff accepts for an analog configuration.
TOP_KEYS = {
    "include", "kind", "kit", "name", "patience", "vars", "limits", "cell", "bench", "corner",
    "spec", "fault", "goal", "rebuilt", "spice", "library",
}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "lib", "params"}
BENCH_KEYS = {"name", "deck", "command", "post", "minutes", "cell", "may_fail", "as_printed",
              "no_corners"}
SPEC_KEYS = {"name", "figure", "min", "max", "corners", "at", "stretch", "samples", "statistic",
             "unit", "about", "reason", "cell", "out_of_reach"}
SPICE_KEYS = {"include", "init", "options", "osdi"}
STATISTICS = {"mean", "sigma", "sigma/mean", "3sigma"}


class SpecError(ValueError):
    """The configuration cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None
    params: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str | None = None
    command: str | None = None
    post: str | None = None
    minutes: float = 5.0
    cell: str | None = None
    as_printed: tuple[str, ...] = ()


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    corners: tuple[str, ...] | None = None
    at_temp: tuple[float, ...] = ()
    at_other: dict = field(default_factory=dict)
    stretch: bool = False
    samples: int | None = None
    statistic: str | None = None
    unit: str | None = None
    about: str | None = None

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def value_name(self) -> str:
        return self.figure.split(".", 1)[1]


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: tuple[Corner, ...]
    benches: tuple[Bench, ...]
    rows: tuple[Row, ...]
    spice_options: str | None = None
    spice_init: tuple[str, ...] = ()

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner {name!r}")

    def bench(self, name: str) -> Bench:
        for bench in self.benches:
            if bench.name == name:
                return bench
        raise SpecError(f"{self.path}: no bench {name!r}")


def _read(path: Path, root: Path, seen: tuple[Path, ...]) -> list[tuple[Path, dict]]:
    if path in seen:
        raise SpecError(f"{path}: included twice ({' -> '.join(str(item) for item in seen)})")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML: {error}") from None
    unknown = set(data) - TOP_KEYS
    if unknown:
        raise SpecError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(item, str) for item in include):
        raise SpecError(f"{path}: include must be a path or a list of paths")
    parts = []
    for item in include:
        parts += _read((root / item).resolve(), root, seen + (path,))
    return parts + [(path, data)]


def _number(where: str, key: str, value, *, required: bool = False) -> float | None:
    if value is None:
        if required:
            raise SpecError(f"{where}: {key} is missing")
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def _text(where: str, key: str, value, *, required: bool = False) -> str | None:
    if value is None:
        if required:
            raise SpecError(f"{where}: {key} is missing")
        return None
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{where}: {key} = {value!r} is not a word")
    return value


def _entries(parts, key, keys):
    for path, data in parts:
        entries = data.get(key, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise SpecError(f"{path}: {key} must be an array of tables ([[{key}]])")
        for index, entry in enumerate(entries):
            where = f"{path}: {key} {entry.get('name', index + 1)!r}"
            unknown = set(entry) - keys
            if unknown:
                raise SpecError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
            yield where, entry


def _corner(where: str, entry: dict) -> Corner:
    for key in ("lib", "hbt"):
        if key in entry:
            raise SpecError(f"{where}: sentrim composes no header for a corner with {key}")
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{where}: params must be a table")
    for name, value in params.items():
        _number(where, f"params.{name}", value, required=True)
    return Corner(
        name=_text(where, "name", entry.get("name"), required=True),
        process=_text(where, "process", entry.get("process"), required=True),
        vdd=_number(where, "vdd", entry.get("vdd"), required=True),
        temp=_number(where, "temp", entry.get("temp"), required=True),
        res=_text(where, "res", entry.get("res")),
        cap=_text(where, "cap", entry.get("cap")),
        params=dict(params),
    )


def _bench(where: str, entry: dict) -> Bench:
    deck = _text(where, "deck", entry.get("deck"))
    command = _text(where, "command", entry.get("command"))
    if (deck is None) == (command is None):
        raise SpecError(f"{where}: give one of deck or command")
    minutes = _number(where, "minutes", entry.get("minutes", 5))
    if minutes <= 0:
        raise SpecError(f"{where}: minutes = {minutes} must be positive")
    as_printed = entry.get("as_printed", [])
    if not isinstance(as_printed, list) or not all(isinstance(name, str) for name in as_printed):
        raise SpecError(f"{where}: as_printed must be a list of figure names")
    return Bench(
        name=_text(where, "name", entry.get("name"), required=True),
        deck=deck,
        command=command,
        post=_text(where, "post", entry.get("post")),
        minutes=minutes,
        cell=_text(where, "cell", entry.get("cell")),
        as_printed=tuple(as_printed),
    )


def _row(where: str, entry: dict) -> Row:
    figure = _text(where, "figure", entry.get("figure"), required=True)
    bench, _, value = figure.partition(".")
    if not bench or not value or "." in value:
        raise SpecError(f"{where}: figure {figure!r} is not BENCH.NAME")
    corners = entry.get("corners")
    if corners is not None:
        if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
            raise SpecError(f"{where}: corners must be a list of corner names")
        corners = tuple(corners)
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"{where}: at must be a table")
    temps = at.get("temp", [])
    if not isinstance(temps, list):
        temps = [temps]
    at_temp = tuple(_number(where, "at.temp", temp, required=True) for temp in temps)
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: stretch must be true or false")
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise SpecError(f"{where}: samples = {samples!r} is not a positive count")
    statistic = _text(where, "statistic", entry.get("statistic"))
    if statistic is not None and statistic not in STATISTICS:
        raise SpecError(f"{where}: statistic {statistic!r} is not one of {', '.join(sorted(STATISTICS))}")
    low = _number(where, "min", entry.get("min"))
    high = _number(where, "max", entry.get("max"))
    if low is not None and high is not None and low > high:
        raise SpecError(f"{where}: min {low} is above max {high}")
    if low is None and high is None and not stretch:
        raise SpecError(f"{where}: a binding row needs min or max")
    return Row(
        name=_text(where, "name", entry.get("name"), required=True),
        figure=figure,
        min=low,
        max=high,
        corners=corners,
        at_temp=at_temp,
        at_other={key: value for key, value in at.items() if key != "temp"},
        stretch=stretch,
        samples=samples,
        statistic=statistic,
        unit=_text(where, "unit", entry.get("unit")),
        about=_text(where, "about", entry.get("about")),
    )


def _unique(path: Path, kind: str, names: list[str]) -> None:
    seen = set()
    for name in names:
        if name in seen:
            raise SpecError(f"{path}: {kind} {name!r} is given twice")
        seen.add(name)


def load(path: str | Path, root: str | Path | None = None) -> Spec:
    """Reads the configuration and every file it includes; paths are relative to root."""
    root = Path.cwd() if root is None else Path(root)
    path = (root / path).resolve()
    parts = _read(path, root.resolve(), ())

    kinds = {data["kind"] for _, data in parts if "kind" in data}
    if kinds and kinds != {"analog"}:
        raise SpecError(f"{path}: kind {', '.join(sorted(kinds))}, expected analog")

    corners = tuple(_corner(where, entry) for where, entry in _entries(parts, "corner", CORNER_KEYS))
    benches = tuple(_bench(where, entry) for where, entry in _entries(parts, "bench", BENCH_KEYS))
    rows = tuple(_row(where, entry) for where, entry in _entries(parts, "spec", SPEC_KEYS))
    _unique(path, "corner", [corner.name for corner in corners])
    _unique(path, "bench", [bench.name for bench in benches])
    _unique(path, "spec row", [row.name for row in rows])
    names = {corner.name for corner in corners}
    for row in rows:
        for name in row.corners or ():
            if name not in names:
                raise SpecError(f"{path}: spec {row.name!r} names corner {name!r}, which is not defined")

    options, init = None, ()
    spices = [(where, data["spice"]) for where, data in parts if "spice" in data]
    if len(spices) > 1:
        raise SpecError(f"{path}: [spice] is given in more than one file")
    if spices:
        where, spice = spices[0]
        if not isinstance(spice, dict) or set(spice) - SPICE_KEYS:
            raise SpecError(f"{where}: [spice] holds only {', '.join(sorted(SPICE_KEYS))}")
        if spice.get("include") or spice.get("osdi"):
            raise SpecError(f"{where}: sentrim does not load spice.include or spice.osdi")
        options = _text(str(where), "spice.options", spice.get("options"))
        init = spice.get("init", [])
        if not isinstance(init, list) or not all(isinstance(line, str) for line in init):
            raise SpecError(f"{where}: spice.init must be a list of lines")
        init = tuple(init)

    return Spec(path=path, corners=corners, benches=benches, rows=rows,
                spice_options=options, spice_init=init)
