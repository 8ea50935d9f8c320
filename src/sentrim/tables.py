"""Device tables: gm/ID sweeps of the kit's devices, and their look-up."""

from __future__ import annotations

import math
import os
import re
import shutil
import sys
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from sentrim import models, ngspice, spec
from sentrim.decks import DeckError, parse_names, parse_temps, temp_tag, temp_text
from sentrim.ngspice import RunError

KIT = ngspice.KIT
FOLDER = Path("build/tables")
CONFIG = "signoff/bias_core.toml"
TEMPS = (-40.0, 27.0, 85.0)
TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE = "tables.sp.j2"
FORMAT = 1
TIMEOUT_S = 600
OK, FAILED, BAD_INPUT = 0, 1, 2

QUANTITIES = ("id_w", "gm_id", "gm_gds", "vt", "vdsat", "cgg_w", "cgs_w", "cgd_w")
# BSIM4 operating-point values read per point; cgbo is left out, 1e-20 F at W = L = 1 um
PARAMETERS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo")
GRIDS = ("w", "l", "vsb", "vds", "vgs")
# Interpolated in log: W, and L but for the capacitances, which grow as L; the current, exponential
# in VGS below threshold, and gm/gds, a power of L.
LOG_QUANTITIES = ("id_w", "gm_gds")
LINEAR_L = ("cgg_w", "cgs_w", "cgd_w")
# the quantities that vgs_for inverts, with the sense they run in VGS
MONOTONIC = {"id_w": 1, "gm_id": -1}
VECTOR_RE = re.compile(r"^(?:[iv]\()?@m\.(x\w+)\.m\w+\[(\w+)\]\)?$")
VERSION_RE = re.compile(r"^Command:\s*(ngspice-[^,\s]+)", re.MULTILINE)
SIZE_TOLERANCE_UM = 1e-6


class TableError(ValueError):
    """Bad input for a table: unknown device or kit, a size or a point outside the sweep, a bad table file."""


def _steps(start: float, stop: float, step: float) -> tuple[float, ...]:
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + step * index, 9) for index in range(count))


@dataclass(frozen=True)
class Segment:
    """One DC sweep of the drain source: start, stop, step in V."""
    start: float
    stop: float
    step: float

    @property
    def values(self) -> tuple[float, ...]:
        return _steps(self.start, self.stop, self.step)


@dataclass(frozen=True)
class Sweep:
    """A device's sweep. Voltages are magnitudes: VSG, VSD and VBS for the pfet."""
    model: str
    polarity: int
    widths: tuple[float, ...]
    lengths: tuple[float, ...]
    min_length: float
    vgs: Segment
    vds: tuple[Segment, ...]
    vsb: tuple[float, ...]
    # the only (W, L) that the ngspice library models; None: every W with every L
    bins: tuple[tuple[float, float], ...] | None = None
    # below this W (um) only the grid's own widths, no interpolation
    exact_below: float = 0.0

    @property
    def vgs_grid(self) -> tuple[float, ...]:
        return self.vgs.values

    @property
    def vds_grid(self) -> tuple[float, ...]:
        return tuple(value for segment in self.vds for value in segment.values)

    def grids(self) -> dict[str, np.ndarray]:
        return {"w": np.array(self.widths), "l": np.array(self.lengths), "vsb": np.array(self.vsb),
                "vds": np.array(self.vds_grid), "vgs": np.array(self.vgs_grid)}

    def modelled(self) -> np.ndarray:
        if self.bins is None:
            return np.ones((len(self.widths), len(self.lengths)), dtype=bool)
        mask = np.zeros((len(self.widths), len(self.lengths)), dtype=bool)
        for w, l in self.bins:
            mask[self.widths.index(w), self.lengths.index(l)] = True
        return mask


LVT_VGS = Segment(0.0, 1.8, 0.025)
# from 10 mV: at VDS = 0 the channel carries no current and gm/ID has no value
LVT_VDS = (Segment(0.01, 0.01, 0.01), Segment(0.025, 0.3, 0.025), Segment(0.35, 1.8, 0.05))
VSB = (0.0, 0.15, 0.3, 0.5, 0.75)
# The kit's narrow W bins do not join: at L 1 um, tt, 27 C the nfet's current per W falls 39 % from
# W 0.55 to 0.64 um, and interpolation between 0.42 and 0.84 um read up to 34 % off. Below 0.84 um
# only those two widths are served.
WIDTHS = (0.42, 0.84, 1.0, 2.0, 4.0, 8.0)
# 20 um at most: the kit's combined library, which signoff simulates, models no longer lvt device
LVT_LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0)
NATIVE_BINS = ((0.42, 0.5), (0.7, 0.5), (1.0, 0.5), (4.0, 0.5), (10.0, 0.5),
               (0.42, 0.6), (0.7, 0.6), (1.0, 0.6), (0.42, 0.8))

DEVICES: dict[str, Sweep] = {
    "nfet_01v8_lvt": Sweep(
        model=models.MODEL["nfet_01v8_lvt"], polarity=1, widths=WIDTHS, lengths=LVT_LENGTHS,
        min_length=0.35, vgs=LVT_VGS, vds=LVT_VDS, vsb=VSB, exact_below=0.84),
    "pfet_01v8_lvt": Sweep(
        model=models.MODEL["pfet_01v8_lvt"], polarity=-1, widths=WIDTHS,
        lengths=LVT_LENGTHS, min_length=0.35, vgs=LVT_VGS, vds=LVT_VDS, vsb=VSB,
        exact_below=0.84),
    "nfet_03v3_nvt": Sweep(
        model=models.MODEL["nfet_03v3_nvt"], polarity=1, widths=(0.42, 0.7, 1.0, 4.0, 10.0),
        lengths=(0.5, 0.6, 0.8), min_length=0.5, vgs=Segment(-0.6, 1.4, 0.025),
        vds=(Segment(0.01, 0.01, 0.01), Segment(0.025, 0.3, 0.025), Segment(0.35, 1.4, 0.05)),
        vsb=VSB, bins=NATIVE_BINS),
}
NATIVE = "nfet_03v3_nvt"


def _sweep(device: str) -> Sweep:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}: the tables hold {', '.join(DEVICES)}")
    return DEVICES[device]


def make_command(device: str, corner: str, temp: float) -> str:
    return f"sentrim tables --devices {device} --corners {corner} --temps {temp_text(temp)}"


def path_for(device: str, corner: str, temp: float, folder: str | Path = FOLDER) -> Path:
    _sweep(device)
    return Path(folder) / f"{device}_{corner}_{temp_tag(float(temp))}.npz"


def _check_model(device: str, w: float, l: float) -> Sweep:
    sweep = _sweep(device)
    for name, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise TableError(f"{device}: {name} {value!r} is not a size in um")
    if l < sweep.min_length - SIZE_TOLERANCE_UM:
        raise TableError(f"{device}: L {l:g} um is under its {sweep.min_length:g} um minimum")
    if sweep.bins is not None and not any(abs(w - bw) <= SIZE_TOLERANCE_UM and abs(l - bl) <= SIZE_TOLERANCE_UM
                                          for bw, bl in sweep.bins):
        bins = ", ".join(f"{bw:g}/{bl:g}" for bw, bl in sweep.bins)
        raise TableError(f"{device}: W/L {w:g}/{l:g} um is not one of the nine sizes that the "
                         f"kit's ngspice library models ({bins})")
    if w < sweep.exact_below - SIZE_TOLERANCE_UM and not any(abs(w - grid) <= SIZE_TOLERANCE_UM
                                                            for grid in sweep.widths):
        narrow = ", ".join(f"{grid:g}" for grid in sweep.widths if grid <= sweep.exact_below)
        raise TableError(f"{device}: W {w:g} um lies where the kit's narrow W bins do not join; "
                         f"below {sweep.exact_below:g} um use W {narrow} um")
    return sweep


def check_size(device: str, w: float, l: float) -> None:
    """TableError unless the kit's ngspice library models the device at W, L (um) and its sweep spans them."""
    sweep = _check_model(device, w, l)
    for name, value, grid in (("W", w, sweep.widths), ("L", l, sweep.lengths)):
        if not grid[0] - SIZE_TOLERANCE_UM <= value <= grid[-1] + SIZE_TOLERANCE_UM:
            raise TableError(f"{device}: {name} {value:g} um is outside the swept {grid[0]:g} to {grid[-1]:g} um")


# ---- the table ----

def _number(value, what: str, unit: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise TableError(f"{what} {value!r} is not a number in {unit}")
    return float(value)


def _bracket(grid: np.ndarray, value: float, what: str, unit: str, log: bool = False
             ) -> tuple[list[int], list[float]]:
    """The grid indices either side of value and their weights; TableError outside the grid."""
    value = _number(value, what, unit)
    tolerance = 1e-9 * max(1.0, abs(value))
    if value < grid[0] - tolerance or value > grid[-1] + tolerance:
        raise TableError(f"{what} {value:g} {unit} is outside the swept {grid[0]:g} to {grid[-1]:g} {unit}")
    if len(grid) == 1:
        return [0], [1.0]
    index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    low, high = grid[index], grid[index + 1]
    if log:
        share = math.log(value / low) / math.log(high / low)
    else:
        share = (value - low) / (high - low)
    share = min(max(share, 0.0), 1.0)
    return [index, index + 1], [1.0 - share, share]


def _exact(grid: np.ndarray, value: float, what: str) -> tuple[list[int], list[float]]:
    hits = np.flatnonzero(np.abs(grid - value) <= SIZE_TOLERANCE_UM)
    if len(hits) != 1:
        raise TableError(f"{what} {value:g} um is not one of the swept {', '.join(f'{x:g}' for x in grid)} um")
    return [int(hits[0])], [1.0]


@dataclass
class Table:
    device: str
    model: str
    corner: str
    process: str
    res: str
    cap: str
    temp: float
    kit: str
    header_kind: str
    ngspice_version: str
    grids: dict[str, np.ndarray]
    modelled: np.ndarray
    data: dict[str, np.ndarray]
    path: Path

    def _axes(self, quantity: str, w: float, l: float, vsb: float, vds: float) -> list[tuple[list[int], list[float]]]:
        sweep = _check_model(self.device, w, l)
        if sweep.bins is not None:
            sizes = [_exact(self.grids["w"], w, f"{self.device} W"), _exact(self.grids["l"], l, f"{self.device} L")]
        else:
            sizes = [_bracket(self.grids["w"], w, f"{self.device} W", "um", log=True),
                     _bracket(self.grids["l"], l, f"{self.device} L", "um", log=quantity not in LINEAR_L)]
        for index_w in sizes[0][0]:
            for index_l in sizes[1][0]:
                if not self.modelled[index_w, index_l]:
                    raise TableError(f"{self.device}: W/L {w:g}/{l:g} um is not modelled")
        body, drain = ("VBS", "VSD") if sweep.polarity < 0 else ("VSB", "VDS")
        return sizes + [_bracket(self.grids["vsb"], vsb, f"{self.device} {body}", "V"),
                        _bracket(self.grids["vds"], vds, f"{self.device} {drain}", "V")]

    def _quantity(self, quantity: str) -> tuple[np.ndarray, bool]:
        if quantity not in self.data:
            raise TableError(f"unknown quantity {quantity!r}: the tables hold {', '.join(QUANTITIES)}")
        return self.data[quantity], quantity in LOG_QUANTITIES

    def _curve(self, values: np.ndarray, log: bool, axes, vgs_axis) -> np.ndarray:
        """The quantity at the bracketing VGS points, the other axes interpolated; log where it is."""
        block = values[np.ix_(*[index for index, _ in axes], vgs_axis)].astype(float)
        if log:
            block = np.log(block)
        for _, weights in axes:
            block = np.tensordot(np.array(weights), block, axes=(0, 0))
        return block

    def _gate_label(self) -> str:
        return "VSG" if DEVICES[self.device].polarity < 0 else "VGS"

    def lookup(self, quantity: str, *, w: float, l: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """The quantity at the point, multilinear on the grid. W, L in um; voltages in V, magnitudes
        for the pfet (VSG, VSD, VBS)."""
        values, log = self._quantity(quantity)
        vgs = _number(vgs, f"{self.device} {self._gate_label()}", "V")
        if vgs < 0 and self.device != NATIVE:
            raise TableError(f"{self.device}: {self._gate_label()} {vgs:g} V is negative; only "
                             f"{NATIVE} is swept below 0 V")
        axes = self._axes(quantity, w, l, vsb, vds)
        indices, weights = _bracket(self.grids["vgs"], vgs, f"{self.device} {self._gate_label()}", "V")
        curve = self._curve(values, log, axes, indices)
        value = float(np.dot(weights, curve))
        return math.exp(value) if log else value

    def vgs_for(self, quantity: str, value: float, *, w: float, l: float, vds: float, vsb: float = 0.0) -> float:
        """The VGS (VSG for the pfet) at which id_w rises to value, or gm_id falls to value from its
        peak; the inverse of lookup."""
        values, log = self._quantity(quantity)
        if quantity not in MONOTONIC:
            raise TableError(f"vgs_for inverts {' and '.join(MONOTONIC)} only, not {quantity!r}")
        value = _number(value, quantity, "its unit")
        if log and value <= 0:
            raise TableError(f"{quantity} {value:g} cannot be reached")
        axes = self._axes(quantity, w, l, vsb, vds)
        grid = self.grids["vgs"]
        curve = self._curve(values, log, axes, list(range(len(grid))))
        sense = MONOTONIC[quantity]
        target = math.log(value) if log else value
        # The branch that runs in the quantity's sense to the top of the sweep, from the last point
        # of its extreme: deep below threshold gm/ID is flat to the table's float32 digits.
        ordered = sense * curve
        start = len(ordered) - 1 - int(np.argmin(ordered[::-1]))
        rising = ordered[start:]
        if len(rising) < 2 or np.any(np.diff(rising) < 0):
            raise TableError(f"{self.path.name}: {quantity} is not monotonic in {self._gate_label()} "
                             f"from {grid[start]:g} V at W/L {w:g}/{l:g} um")
        goal = sense * target
        if not rising[0] <= goal <= rising[-1]:
            low, high = sorted((curve[start], curve[-1]))
            low, high = (math.exp(low), math.exp(high)) if log else (low, high)
            raise TableError(f"{self.device}: {quantity} {value:g} is outside the {low:.4g} to {high:.4g} that "
                             f"{self._gate_label()} {grid[start]:g} to {grid[-1]:g} V gives at W/L "
                             f"{w:g}/{l:g} um")
        index = min(int(np.searchsorted(rising, goal, side="left")), len(rising) - 1)
        if index == 0:
            return float(grid[start])
        low, high = rising[index - 1], rising[index]
        share = (goal - low) / (high - low) if high > low else 0.0
        return float(grid[start + index - 1] + share * (grid[start + index] - grid[start + index - 1]))


def _garbled(path: Path, device: str, corner: str, temp: float, why: str) -> TableError:
    return TableError(f"{path}: {why}; make it with `{make_command(device, corner, temp)}`")


def load(device: str, corner: str, temp: float, folder: str | Path = FOLDER) -> Table:
    path = path_for(device, corner, temp, folder)
    sweep = DEVICES[device]
    if not path.is_file():
        raise _garbled(path, device, corner, temp, "no such table")
    try:
        with np.load(path, allow_pickle=False) as stored:
            fields = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise _garbled(path, device, corner, temp, f"not a readable table ({error})") from None
    missing = [key for key in ("format", "device", "corner", "temp", *GRIDS, "modelled", *QUANTITIES)
               if key not in fields]
    if missing:
        raise _garbled(path, device, corner, temp, f"no {', '.join(missing)}")
    try:
        label = {key: str(fields[key]) for key in ("device", "model", "corner", "process", "res", "cap",
                                                      "kit", "header_kind", "ngspice_version")}
        stored_temp = float(fields["temp"])
        stored_format = int(fields["format"])
    except (KeyError, TypeError, ValueError) as error:
        raise _garbled(path, device, corner, temp, f"a bad label ({error})") from None
    if stored_format != FORMAT:
        raise _garbled(path, device, corner, temp, f"format {stored_format}, not {FORMAT}")
    if (label["device"], label["corner"]) != (device, corner) or abs(stored_temp - float(temp)) > 1e-9:
        raise _garbled(path, device, corner, temp, f"holds {label['device']} {label['corner']} "
                                                   f"{temp_text(stored_temp)} C")
    grids = {key: np.asarray(fields[key], dtype=float) for key in GRIDS}
    shape = tuple(len(grids[key]) for key in GRIDS)
    if any(grid.ndim != 1 or len(grid) < 1 or np.any(np.diff(grid) <= 0) for grid in grids.values()):
        raise _garbled(path, device, corner, temp, "a grid that does not rise")
    modelled = np.asarray(fields["modelled"], dtype=bool)
    if modelled.shape != shape[:2]:
        raise _garbled(path, device, corner, temp, f"modelled mask of shape {modelled.shape}")
    data = {}
    for quantity in QUANTITIES:
        values = fields[quantity]
        if values.shape != shape:
            raise _garbled(path, device, corner, temp, f"{quantity} of shape {values.shape}, grids {shape}")
        if not np.all(np.isfinite(values[modelled])):
            raise _garbled(path, device, corner, temp, f"{quantity} holds a value that is not finite")
        data[quantity] = values
    if np.any(data["id_w"][modelled] <= 0):
        raise _garbled(path, device, corner, temp, "id_w holds a value at or below zero")
    return Table(device=device, model=label["model"] or sweep.model, corner=corner, process=label["process"],
                 res=label["res"], cap=label["cap"], temp=stored_temp, kit=label["kit"],
                 header_kind=label["header_kind"], ngspice_version=label["ngspice_version"],
                 grids=grids, modelled=modelled, data=data, path=path)


# ---- the runs ----

def _render(sweep: Sweep, header: str, corner: str, temp: float) -> tuple[str, list[str], dict]:
    sizes, vectors = [], []
    mask = sweep.modelled()
    for index_w, w in enumerate(sweep.widths):
        for index_l, l in enumerate(sweep.lengths):
            if mask[index_w, index_l]:
                name = f"w{index_w}l{index_l}"
                sizes.append({"name": name, "w": w, "l": l, "index": (index_w, index_l)})
                vectors += [f"@m.x{name}.m{sweep.model}[{parameter}]" for parameter in PARAMETERS]
    bodies, raws = [], []
    for index_b, value in enumerate(sweep.vsb):
        segments = []
        for index_s, segment in enumerate(sweep.vds):
            raw = f"b{index_b}s{index_s}.raw"
            raws.append(raw)
            segments.append({"start": segment.start, "stop": segment.stop, "step": segment.step, "raw": raw})
        bodies.append({"value": value, "segments": segments})
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = environment.get_template(TEMPLATE).render(
        model=sweep.model, corner=corner, temp=temp_text(temp), header=header.rstrip("\n"), sizes=sizes,
        polarity=sweep.polarity, vectors=vectors, bodies=bodies,
        vgs={"start": sweep.vgs.start, "stop": sweep.vgs.stop, "step": sweep.vgs.step}, count=len(raws))
    return deck, raws, {size["name"]: size["index"] for size in sizes}


def read_raw(path: Path) -> tuple[dict[str, np.ndarray], str]:
    """The vectors of an ngspice binary raw file of one real plot, and the ngspice version it names."""
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RunError(f"{path}: cannot read the raw file: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path}: no binary section")
    text = blob[:marker].decode(errors="replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", text, re.MULTILINE))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RunError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise RunError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    listing = re.split(r"^Variables:[ \t]*$", text, maxsplit=1, flags=re.MULTILINE)
    if len(listing) != 2:
        raise RunError(f"{path}: no variable listing")
    names = [line.split()[1] for line in listing[1].splitlines() if len(line.split()) >= 3]
    if len(names) != count:
        raise RunError(f"{path}: {len(names)} variables listed, header says {count}")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RunError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    version = VERSION_RE.search(text)
    if version is None:
        raise RunError(f"{path}: no ngspice version in the header")
    return {name: values[:, index] for index, name in enumerate(names)}, version.group(1)


def _measure(sweep: Sweep, folder: Path, raws: list[str], names: dict) -> tuple[dict[str, np.ndarray], str]:
    """The quantities on the table's grid from the run's raw files."""
    grids = sweep.grids()
    shape = tuple(len(grids[key]) for key in GRIDS)
    raw_values = {parameter: np.full(shape, np.nan) for parameter in PARAMETERS}
    vgs = grids["vgs"]
    versions = set()
    raw_index = 0
    for index_b, body in enumerate(sweep.vsb):
        offset = 0
        for segment in sweep.vds:
            drains = np.array(segment.values)
            path = folder / raws[raw_index]
            raw_index += 1
            vectors, version = read_raw(path)
            versions.add(version)
            expected = len(vgs) * len(drains)
            # the gate sweep is the inner loop
            checks = (("v(g)", np.tile(vgs, len(drains))), ("v(d)", np.repeat(drains, len(vgs))),
                      ("v(b)", np.full(expected, -body)))
            for node, want in checks:
                got = vectors.get(node)
                if got is None or len(got) != expected:
                    raise RunError(f"{path}: {node} has {0 if got is None else len(got)} points, "
                                   f"expected {expected}")
                if np.max(np.abs(sweep.polarity * got - want)) > 1e-6:
                    raise RunError(f"{path}: {node} departs from the sweep grid")
            seen = set()
            for vector, column in vectors.items():
                match = VECTOR_RE.match(vector)
                if match is None:
                    continue
                instance, parameter = match.groups()
                if instance[1:] not in names or parameter not in raw_values:
                    raise RunError(f"{path}: unexpected vector {vector}")
                index_w, index_l = names[instance[1:]]
                block = column.reshape(len(drains), len(vgs))
                raw_values[parameter][index_w, index_l, index_b, offset:offset + len(drains), :] = block
                seen.add((instance, parameter))
            if len(seen) != len(names) * len(PARAMETERS):
                raise RunError(f"{path}: {len(seen)} device vectors, expected {len(names) * len(PARAMETERS)}")
            offset += len(drains)
    mask = sweep.modelled()
    widths = grids["w"][:, None, None, None, None]
    current = raw_values["id"]
    # the pfet reports its values in the nfet's sense: ID, vth and vdsat come out positive
    if np.any(~np.isfinite(current[mask])) or np.any(current[mask] <= 0):
        bad = int(np.sum(~(current[mask] > 0)))
        raise RunError(f"{folder}: {bad} points with ID at or below zero or not finite")
    with np.errstate(divide="ignore", invalid="ignore"):
        quantities = {
            "id_w": current / widths,
            "gm_id": raw_values["gm"] / current,
            "gm_gds": raw_values["gm"] / raw_values["gds"],
            "vt": raw_values["vth"],
            "vdsat": raw_values["vdsat"],
            # BSIM4's cgg, cgs, cgd are intrinsic, cgs and cgd as dQg/dV (negative); overlaps come apart
            "cgg_w": (raw_values["cgg"] + raw_values["cgso"] + raw_values["cgdo"]) / widths,
            "cgs_w": (raw_values["cgso"] - raw_values["cgs"]) / widths,
            "cgd_w": (raw_values["cgdo"] - raw_values["cgd"]) / widths,
        }
    for quantity, values in quantities.items():
        bad = int(np.sum(~np.isfinite(values[mask])))
        if bad:
            raise RunError(f"{folder}: {quantity} is not finite at {bad} points")
        values[~mask] = 0.0
    if len(versions) != 1:
        raise RunError(f"{folder}: raw files name ngspice versions {sorted(versions)}")
    return {key: values.astype(np.float32) for key, values in quantities.items()}, versions.pop()


def _write(path: Path, sweep: Sweep, device: str, corner: spec.Corner, temp: float, header: str,
           quantities: dict[str, np.ndarray], version: str, seconds: float) -> None:
    fields = dict(sweep.grids())
    fields.update(quantities)
    fields.update(
        format=np.array(FORMAT), device=np.array(device), model=np.array(sweep.model),
        corner=np.array(corner.name), process=np.array(corner.process), res=np.array(corner.res or ""),
        cap=np.array(corner.cap or corner.res or ""), temp=np.array(float(temp)), kit=np.array(KIT),
        header_kind=np.array(ngspice.HEADER_KIND), header=np.array(header),
        ngspice_version=np.array(version), modelled=sweep.modelled(), seconds=np.array(seconds))
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, **fields)
    os.replace(partial, path)


@dataclass(frozen=True)
class Plan:
    device: str
    corner: spec.Corner
    temp: float
    header: str
    path: Path


def _plans(devices, corners, temps, folder, config, kit) -> list[Plan]:
    """Every table to make, with its header; TableError on bad input, before anything is written."""
    if kit != KIT:
        raise TableError(f"kit {kit!r}: the tables are made for {KIT} only")
    devices = [devices] if isinstance(devices, str) else devices
    corners = [corners] if isinstance(corners, str) else corners
    temps = [temps] if isinstance(temps, (int, float)) else temps
    devices = list(DEVICES) if devices is None else list(devices)
    if not devices:
        raise TableError("no device given")
    for device in devices:
        _sweep(device)
    try:
        library = ngspice.library_folder()
    except ngspice.HeaderError as error:
        raise TableError(str(error)) from None
    if not (library / "sky130.lib.spice").is_file():
        raise TableError(f"PDK_ROOT={os.environ.get('PDK_ROOT')}: no {library / 'sky130.lib.spice'}")
    try:
        table = spec.load(config)
    except spec.SpecError as error:
        raise TableError(str(error)) from None
    try:
        corners = [corner.name for corner in table.corners] if corners is None else list(corners)
        chosen = [table.corner(name) for name in corners]
    except spec.SpecError as error:
        raise TableError(str(error)) from None
    if not chosen:
        raise TableError("no corner given")
    temps = list(TEMPS if temps is None else temps)
    if not temps:
        raise TableError("no temperature given")
    for temp in temps:
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp) \
                or temp < -273.15:
            raise TableError(f"temperature {temp!r} is not a temperature in C")
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise TableError(f"{folder} exists and is not a folder")
    plans, seen = [], set()
    for device in devices:
        for corner in chosen:
            for temp in temps:
                path = path_for(device, corner.name, temp, folder)
                if path in seen:
                    continue
                seen.add(path)
                try:
                    header = ngspice.header(corner, float(temp))
                except ngspice.HeaderError as error:
                    raise TableError(str(error)) from None
                plans.append(Plan(device, corner, float(temp), header, path))
    return plans


def _job(plan: Plan) -> ngspice.Job:
    sweep = DEVICES[plan.device]
    folder = plan.path.parent / "runs" / plan.path.stem
    deck, raws, names = _render(sweep, plan.header, plan.corner.name, plan.temp)

    def work() -> dict[str, list[float]]:
        start = time.monotonic()
        if folder.exists():
            shutil.rmtree(folder)
        values = ngspice.run(deck, folder, TIMEOUT_S, expect_temp_c=plan.temp)
        if values.get("sweeps") != [float(len(raws))]:
            raise RunError(f"the deck in {folder} did not reach its end (sweeps = {values.get('sweeps')})")
        quantities, version = _measure(sweep, folder, raws, names)
        seconds = time.monotonic() - start
        _write(plan.path, sweep, plan.device, plan.corner, plan.temp, plan.header, quantities, version, seconds)
        for raw in raws:
            (folder / raw).unlink()
        return {"seconds": [seconds]}

    return ngspice.Job(plan.path.stem, folder, work)


def _run(plans: list[Plan], workers: int | None, progress: bool) -> list[Path]:
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        raise TableError(f"workers = {workers!r} is not a positive count")
    if not plans:
        return []
    plans[0].path.parent.mkdir(parents=True, exist_ok=True)
    outcomes = ngspice.pool([_job(plan) for plan in plans], workers, progress="tables" if progress else None)
    failed = [outcome for outcome in outcomes if outcome.failed]
    if failed:
        raise RunError(f"{len(failed)} of {len(outcomes)} table runs failed: "
                       + "; ".join(f"{outcome.job.name}: {outcome.error}" for outcome in failed))
    return [plan.path for plan in plans]


def build(devices=None, corners=None, temps=None, folder: str | Path = FOLDER, workers: int | None = None,
          progress: bool = True, config: str | Path = CONFIG, kit: str = KIT) -> list[Path]:
    """Makes the tables, one ngspice process each; returns their paths. TableError on bad input
    before any run; RunError when a run fails, after the good tables are written."""
    plans = _plans(devices, corners, temps, folder, config, kit)
    return _run(plans, workers, progress)


def _current(path: Path, device: str) -> bool:
    """Whether the file is a table of this format on the device's present grids."""
    grids = DEVICES[device].grids()
    try:
        with np.load(path, allow_pickle=False) as stored:
            if int(stored["format"]) != FORMAT:
                return False
            return all(np.array_equal(stored[key], grids[key]) for key in GRIDS)
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile):
        return False


def ensure(devices, corners, temps, folder: str | Path = FOLDER, workers: int | None = None,
           progress: bool = True, config: str | Path = CONFIG) -> None:
    """Makes only the tables that are missing, unreadable or on other grids."""
    plans = _plans(devices, corners, temps, folder, config, KIT)
    _run([plan for plan in plans if not _current(plan.path, plan.device)], workers, progress)


def ensure_each(wanted, folder: str | Path = FOLDER, workers: int | None = None, progress: bool = True,
                config: str | Path = CONFIG) -> None:
    """Makes the missing tables among (device, corner, temp) triples, all in one pool."""
    plans, seen = [], set()
    for device, corner, temp in wanted:
        for plan in _plans([device], [corner], [temp], folder, config, KIT):
            if plan.path not in seen:
                seen.add(plan.path)
                plans.append(plan)
    _run([plan for plan in plans if not _current(plan.path, plan.device)], workers, progress)


# ---- command line ----

def add_arguments(parser) -> None:
    parser.add_argument("--devices", metavar="NAMES", help=f"with commas (default: {','.join(DEVICES)})")
    parser.add_argument("--corners", metavar="NAMES",
                        help=f"corners of the configuration, with commas (default: all of {CONFIG})")
    parser.add_argument("--temps", metavar="TEMPS",
                        help=f"temperatures in C, with commas (default: {','.join(temp_text(t) for t in TEMPS)})")
    parser.add_argument("--out", default=str(FOLDER), metavar="DIR", help=f"tables folder, default {FOLDER}")
    parser.add_argument("--jobs", metavar="N", help="ngspice runs at once (default: the cores)")
    parser.add_argument("--kit", default=KIT, help=f"the kit, default {KIT}, the only one with tables")


def _jobs(text: str | None) -> int | None:
    if text is None:
        return None
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise TableError(f"--jobs {text!r} is not a positive count")
    return count


def main(args) -> int:
    start = time.monotonic()
    try:
        devices = None if args.devices is None else parse_names(args.devices, "devices")
        corners = None if args.corners is None else parse_names(args.corners, "corners")
        temps = None if args.temps is None else parse_temps(args.temps)
        workers = _jobs(args.jobs)
        plans = _plans(devices, corners, temps, args.out, CONFIG, args.kit)
    except (TableError, DeckError) as error:
        print(f"sentrim tables: {error}", file=sys.stderr)
        return BAD_INPUT
    try:
        paths = _run(plans, workers, progress=True)
    except RunError as error:
        print(f"sentrim tables: {error}", file=sys.stderr)
        return FAILED
    print(f"sentrim tables: {len(paths)} tables in {args.out}, {time.monotonic() - start:.0f} s")
    return OK
