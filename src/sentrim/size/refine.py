"""The equations' sizes refined against ngspice, one session a corner."""

from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from sentrim import netlist, ngspice, spec as config, tables
from sentrim.netlist import Design, Device
from sentrim.session import FALSE_ROOT as FALSE_ROOT_ECHO, FalseRoot, Point, Session, SessionError, corner_line
from sentrim.size import mismatch
from sentrim.size.circuit import operating_point
from sentrim.size.design_spec import DEVICE_KINDS, DesignSpec
from sentrim.size.kit import DESIGN, Condition, Kit, ModelError
from sentrim.size.startup import startup_budget
from sentrim.tables import TableError


class RefineError(RuntimeError):
    """A refinement that cannot go on: a session failed, or no candidate met every constraint."""


@dataclass(frozen=True)
class Variable:
    name: str
    role: str
    size: str  # "w" or "l"


VARIABLES = (
    Variable("r1_l", "r1", "l"),
    Variable("m1_w", "m1", "w"), Variable("m1_l", "m1", "l"),
    Variable("m3_w", "m3", "w"), Variable("m3_l", "m3", "l"),
    Variable("mbn1_l", "mbn1", "l"),
    Variable("mbp2_w", "mbp2", "w"), Variable("mbp2_l", "mbp2", "l"),
    Variable("mbn2_w", "mbn2", "w"), Variable("mbn2_l", "mbn2", "l"),
    Variable("md_w", "md", "w"),
    Variable("base_w", "base", "w"),
)
# roles that carry another role's sizes
FOLLOWERS = {"m1": ("m2",)}
BIAS_ROLES = ("mbn1", "mbp1", "mbp2", "mbn2")
RANGE = 2.0
# W bins of the ngspice library that do not join: no W strictly between these
W_GAP_UM = (0.42, 0.84)
BIAS_W_MIN_UM = 1.0

# Bin edges of the kit's ngspice library in um. A varied size on an edge ran a different bin as a
# deck parameter than as a literal: MBP2 at L 8 um moved I(0) at ss_rlow by 1.4e-5 of itself.
BIN_EDGES_UM = {
    "nfet_01v8_lvt": {"l": (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 100.0),
                      "w": (0.42, 0.55, 0.64, 0.84, 1.0, 1.65, 3.0, 3.01, 5.0, 5.05, 7.0, 100.0)},
    "pfet_01v8_lvt": {"l": (0.35, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0, 20.0, 100.0),
                      "w": (0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 100.0)},
}

TARGET_A = 1e-6
CODES = 32
MAX_CODE = CODES - 1
LINE_CODE = 16
LINE_VDD = (1.1, 1.2, 1.4)
GMR_TEMPS = (-40.0, 27.0, 85.0)
TEST_CURRENT_A = 1e-6

# the saturated devices whose VDS - VDSAT the headroom constraint holds
HEADROOM = ("XM1", "XM1C", "XM2_0", "XM2C_0", "XM3", "XM3C", "XM4", "XM4C", "XMBN1", "XMBP2", "XMO_0",
            "XMU4_0B", "XMOC_0", "XMD_0", "XMDC_0", "XMS0_0", "XMSC0_0")
PMOS_NAMES = ("XM3", "XM3C", "XM4", "XM4C", "XMBP2", "XMO_0", "XMU4_0B", "XMOC_0")

INFEASIBLE = 10.0
# COBYLA's first and last trust radius in the unit cube: 0.15 moves a size by 23 %, 1e-3 by 0.14 %
RHO_BEGIN = 0.15
RHO_END = 1e-3
COBYLA_AIM = 0.01
FALSE_ROOT_SCORE = 1e3


# ---- variables, their rules and the candidate design ----

def _role(design: Design, variable: Variable) -> Device:
    return getattr(design, variable.role)


def start(design: Design) -> dict[str, float]:
    return {v.name: getattr(_role(design, v), v.size) for v in VARIABLES}


def bounds(design: Design) -> dict[str, tuple[float, float]]:
    """Each variable within a factor of 2 of the equations' value and inside what both libraries
    and the tables serve."""
    found = {}
    for variable in VARIABLES:
        device = _role(design, variable)
        value = getattr(device, variable.size)
        low, high = value / RANGE, value * RANGE
        if device.device in tables.DEVICES:
            sweep = tables.DEVICES[device.device]
            if variable.size == "l":
                low, high = max(low, sweep.lengths[0]), min(high, sweep.lengths[-1])
            else:
                if low < W_GAP_UM[1]:
                    low = W_GAP_UM[1]
                if variable.role in BIAS_ROLES:
                    low = max(low, BIAS_W_MIN_UM)
        low, high = netlist.snap(low), netlist.snap(high, up=False)
        if not low <= value <= high:
            raise RefineError(f"{variable.name}: the equations' {value:g} um lies outside its range "
                              f"{low:g} to {high:g} um")
        found[variable.name] = (low, high)
    return found


def rule_breaks(design: Design) -> list[str]:
    """Every size of the design that breaks a rule of the refinement."""
    breaks = []
    for role, device in vars(design).items():
        if not isinstance(device, Device):
            continue
        for size in (device.w, device.l):
            if abs(round(size / netlist.GRID_UM) * netlist.GRID_UM - size) > 1e-9:
                breaks.append(f"{role}: {size} um off the {netlist.GRID_UM:g} um grid")
        if device.device not in tables.DEVICES:
            continue
        sweep = tables.DEVICES[device.device]
        if not sweep.lengths[0] - 1e-9 <= device.l <= sweep.lengths[-1] + 1e-9:
            breaks.append(f"{role}: L {device.l:g} um outside {sweep.lengths[0]:g} to {sweep.lengths[-1]:g} um")
        if W_GAP_UM[0] + 1e-9 < device.w < W_GAP_UM[1] - 1e-9:
            breaks.append(f"{role}: W {device.w:g} um between {W_GAP_UM[0]:g} and {W_GAP_UM[1]:g} um")
        if role in BIAS_ROLES and device.w < BIAS_W_MIN_UM - 1e-9:
            breaks.append(f"{role}: W {device.w:g} um under {BIAS_W_MIN_UM:g} um")
    return breaks


def to_sizes(unit: list[float], ranges: dict[str, tuple[float, float]]) -> dict[str, float]:
    """A point of the unit cube, log-spaced over each range and snapped to the grid."""
    sizes = {}
    for variable, u in zip(VARIABLES, unit):
        low, high = ranges[variable.name]
        u = min(max(float(u), 0.0), 1.0)
        value = low * (high / low) ** u
        snapped = round(round(value / netlist.GRID_UM) * netlist.GRID_UM, 3)
        sizes[variable.name] = min(max(snapped, low), high)
    return sizes


def off_edges(sizes: dict[str, float], design: Design) -> dict[str, float]:
    """Each varied size moved one grid step up where it sits on a bin edge."""
    moved = dict(sizes)
    for variable in VARIABLES:
        edges = BIN_EDGES_UM.get(_role(design, variable).device, {}).get(variable.size, ())
        if any(abs(moved[variable.name] - edge) < netlist.GRID_UM / 2 for edge in edges):
            moved[variable.name] = round(moved[variable.name] + netlist.GRID_UM, 3)
    return moved


def to_unit(sizes: dict[str, float], ranges: dict[str, tuple[float, float]]) -> list[float]:
    unit = []
    for variable in VARIABLES:
        low, high = ranges[variable.name]
        unit.append(math.log(sizes[variable.name] / low) / math.log(high / low) if high > low else 0.0)
    return unit


def candidate(design: Design, sizes: dict[str, float], named: bool = False) -> Design:
    """The design with the candidate's sizes; named, its varied sizes written as deck parameters."""
    changes: dict[str, dict] = {}
    for variable in VARIABLES:
        changes.setdefault(variable.role, {})[variable.size] = sizes[variable.name]
    devices = {}
    for role, sizes_of in changes.items():
        device = getattr(design, role)
        names = (f"w_{role}" if "w" in sizes_of else None, f"l_{role}" if "l" in sizes_of else None)
        updated = replace(device, **sizes_of, names=names if named else (None, None))
        for target in (role, *FOLLOWERS.get(role, ())):
            devices[target] = replace(updated, count=getattr(design, target).count)
    return replace(design, **devices)


def parameters(sizes: dict[str, float]) -> dict[str, float]:
    return {f"{v.size}_{v.role}": sizes[v.name] for v in VARIABLES}


def gate_area(design: Design) -> float:
    """Total gate area in um2 of every MOS device of the netlist."""
    area = 0.0
    for line in netlist.write(design, []).splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or "res_xhigh" in line:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        area += float(sizes["w"]) * float(sizes["l"])
    return area


# ---- the sessions' deck and points ----

def _device_read(name: str, kind: str, quantity: str) -> str:
    return f"@m.xdut.{name.lower()}.msky130_fd_pr__{kind}[{quantity}]"


def _kind(name: str) -> str:
    return DEVICE_KINDS["pmos"] if name in PMOS_NAMES else DEVICE_KINDS["nmos"]


MEAN = "(" + " + ".join(f"i(vi{index})" for index in range(netlist.OUTPUTS)) + ")/8"
READS = {
    "output": (("mean", MEAN), ("iout0", "i(vi0)"), ("nr", "v(xdut.nr)")),
    "supply": (("idd", "i(vblk)"), ("mean", MEAN), ("nr", "v(xdut.nr)")),
    "gmr": (("mean", MEAN), ("gm", "@m.xl0.msky130_fd_pr__pfet_01v8_lvt[gm]"),
            ("r", f"v(nrt)/{TEST_CURRENT_A!r}"), ("nr", "v(xdut.nr)")),
    "sense": (("native", _device_read("XMST1", DEVICE_KINDS["native"], "id") + " + "
               + _device_read("XMST2", DEVICE_KINDS["native"], "id")),
              ("core", _device_read("XM1", DEVICE_KINDS["nmos"], "id")), ("nr", "v(xdut.nr)")),
    "headroom": tuple((f"margin_{name.lower()}",
                       f"abs({_device_read(name, _kind(name), 'vds')}) - abs({_device_read(name, _kind(name), 'vdsat')})")
                      for name in HEADROOM) + (("nr", "v(xdut.nr)"),),
}


def bench_lines(index: int, load: tuple[float, float]) -> list[str]:
    """Supply, trim sources, the block, its loads, the gm*R test resistor and the corner mark."""
    lines = ["VDD vdd 0 1.2", "VBLK vdd vblk 0",
             *(f"ET{bit} TRIM{bit} 0 vdd 0 1" for bit in range(netlist.BITS)),
             "XDUT vblk 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 bias_core"]
    for output in range(netlist.OUTPUTS):
        lines += [f"XL{output} g{output} g{output} vdd vdd sky130_fd_pr__pfet_01v8_lvt w={load[0]!r} l={load[1]!r}",
                  f"VI{output} g{output} IOUT{output} 0"]
    return lines + [f"IRT 0 nrt {TEST_CURRENT_A!r}", "XRT nrt 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=15.9",
                    corner_line(index),
                    ".nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5",
                    ".options rshunt=1e12"]


def deck(corner, index: int, design: Design, sizes: dict[str, float], load: tuple[float, float]) -> str:
    """A session's deck: the corner's models, the block with its varied sizes as parameters and the
    benches' loads, trim sources and supply."""
    named = candidate(design, sizes, named=True)
    body = netlist.write(named, ["bias_core for a refinement session, its varied sizes as parameters"])
    return "\n".join([
        f"* refinement session, corner {corner.name}",
        ngspice.header(corner, DESIGN[1]).rstrip("\n"),
        *(f".param {name}={value!r}" for name, value in sorted(parameters(sizes).items())),
        body.rstrip("\n"),
        *bench_lines(index, load),
        ".end",
        "",
    ])


@dataclass(frozen=True)
class Plan:
    """The corners of the sessions and the conditions each constraint is read at."""

    supply: str = "tt"
    range_high: str = "ff_rhigh"
    range_low: str = "ss_rlow"
    headroom: tuple[str, ...] = ("ss", "sf")
    line: tuple[tuple[str, float], ...] = (("sf", -40.0), ("ff_rhigh", 85.0))
    gmr: tuple[str, ...] = ("ff_rhigh", "ss_rhigh")
    sense: tuple[str, float, float] = ("ff_rhigh", 85.0, 1.4)

    @property
    def corners(self) -> tuple[str, ...]:
        names = [self.supply, self.range_high, self.range_low, *self.headroom,
                 *(c for c, _ in self.line), *self.gmr, self.sense[0]]
        return tuple(dict.fromkeys(names))


PLAN = Plan()


def predicted_code(low: float, high: float) -> float:
    """The code, not rounded, where the mean would cross the target on a straight line from
    code 0 to code 31, held inside the codes."""
    if not high > low:
        return float(MAX_CODE)
    return min(max((TARGET_A - low) / (high - low) * MAX_CODE, 0.0), float(MAX_CODE))


def bracket(code: float) -> tuple[int, int, float]:
    """The two codes either side of code and the weight of the upper one."""
    lower = min(math.floor(code), MAX_CODE - 1)
    return lower, lower + 1, code - lower


def corner_points(corner: str, plan: Plan, vdd: float, vdd_min: float, temp_min: float,
                  read) -> dict[str, dict]:
    """Every point this corner's session reads for one candidate, by name; read(Point) runs one."""
    found: dict[str, dict] = {}

    def take(name: str, temp: float, volts: float, code: int, kind: str) -> dict:
        found[name] = dict(read(Point(temp, volts, code, READS[kind])), point_temp=temp, point_code=code)
        return found[name]

    if corner == plan.supply:
        take("supply", DESIGN[1], vdd, MAX_CODE, "supply")
    if corner in (plan.range_high, plan.range_low, *plan.gmr):
        low = take("code0", DESIGN[1], vdd, 0, "output")["mean"]
        high = take("code31", DESIGN[1], vdd, MAX_CODE, "output")["mean"]
        if corner in plan.gmr:
            # gm*R at the two codes about the predicted one, so that the figure moves smoothly
            code = predicted_code(low, high)
            for end in bracket(code)[:2]:
                for temp in GMR_TEMPS:
                    take(f"gmr_{temp:g}_{end}", temp, vdd, end, "gmr")["predicted"] = code
    if corner in plan.headroom:
        take("headroom", temp_min, vdd_min, MAX_CODE, "headroom")
    for line_corner, temp in plan.line:
        if corner == line_corner:
            for volts in LINE_VDD:
                take(f"line_{temp:g}_{volts:g}", temp, volts, LINE_CODE, "output")
    if corner == plan.sense[0]:
        take("sense", plan.sense[1], plan.sense[2], 0, "sense")
    return found


# ---- constraints and score ----

@dataclass
class Evaluation:
    sizes: dict[str, float]
    figures: dict[str, float] = field(default_factory=dict)
    slacks: dict[str, float] = field(default_factory=dict)
    objective: float = math.inf
    false_root: str | None = None
    seconds: float = 0.0
    points: dict = field(default_factory=dict)

    @property
    def feasible(self) -> bool:
        return self.false_root is None and all(value >= 0 for value in self.slacks.values())

    @property
    def violation(self) -> float:
        return sum(-value for value in self.slacks.values() if value < 0)

    @property
    def score(self) -> float:
        return score(self)


def score(evaluation: Evaluation) -> float:
    """The objective when every constraint holds; else INFEASIBLE plus the summed shortfalls,
    each in its own constraint's scale, so a larger shortfall always ranks worse."""
    if evaluation.false_root is not None:
        return FALSE_ROOT_SCORE
    if evaluation.feasible:
        return evaluation.objective
    return INFEASIBLE + evaluation.violation


@dataclass(frozen=True)
class Limits:
    sigma_widen_pct: float
    half_lsb_max_pct: float
    margin_mv: float
    library_mv: dict
    line_max_pct_per_v: float
    gmr_drift_max_pct: float
    sense_max: float
    supply_goal_ua: float
    area_weight: float
    startup_ratio_min: float

    @classmethod
    def of(cls, spec: DesignSpec) -> "Limits":
        r, dac = spec["refine"], spec["dac"]
        return cls(sigma_widen_pct=dac["widen_sigmas"] * dac["untrimmed_sigma_pct"],
                   half_lsb_max_pct=dac["half_lsb_max_pct"], margin_mv=r["margin_mv"],
                   library_mv={"ss": r["library_ss_mv"], "sf": r["library_sf_mv"]},
                   line_max_pct_per_v=r["line_max_pct_per_v"], gmr_drift_max_pct=r["gmr_drift_max_pct"],
                   sense_max=r["sense_native_max"], supply_goal_ua=spec["target"]["supply_goal_ua"],
                   area_weight=r["area_weight"], startup_ratio_min=r["startup_ratio_min"])


def line_pct(points: dict, temp: float) -> float:
    values = [points[f"line_{temp:g}_{volts:g}"]["iout0"] for volts in LINE_VDD]
    nominal = points[f"line_{temp:g}_1.2"]["iout0"]
    return 100 * (max(values) - min(values)) / nominal / (LINE_VDD[-1] - LINE_VDD[0])


def gmr_drift_pct(points: dict) -> float:
    """gm*R drift, each temperature's product interpolated between the codes about the predicted one."""
    code = next(value["predicted"] for name, value in points.items() if name.startswith("gmr_"))
    lower, upper, weight = bracket(code)

    def product(temp: float, end: int) -> float:
        point = points[f"gmr_{temp:g}_{end}"]
        return point["gm"] * point["r"]

    products = {temp: (1 - weight) * product(temp, lower) + weight * product(temp, upper) for temp in GMR_TEMPS}
    reference = products[27.0]
    if not reference > 0:
        raise RefineError(f"gm*R at 27 C reads {reference}")
    return 100 * max(abs(value / reference - 1) for temp, value in products.items() if temp != 27.0)


def simulated(points: dict[str, dict[str, dict]], plan: Plan, limits: Limits) -> tuple[dict, dict]:
    """The figures and the slacks (each >= 0 when met, in its own scale) of one candidate's points."""
    figures, slacks = {}, {}
    sigma = limits.sigma_widen_pct / 100

    def lsb(corner: str) -> float:
        return (points[corner]["code31"]["mean"] - points[corner]["code0"]["mean"]) / MAX_CODE

    high, low = points[plan.range_high]["code31"]["mean"], points[plan.range_low]["code0"]["mean"]
    figures["i31_high_ua"], figures["i0_low_ua"] = 1e6 * high, 1e6 * low
    need_high = TARGET_A * (1 + sigma) + lsb(plan.range_high)
    need_low = TARGET_A * (1 - sigma) - lsb(plan.range_low)
    slacks["range_high"] = (high - need_high) / TARGET_A / sigma
    slacks["range_low"] = (need_low - low) / TARGET_A / sigma
    # widened as the equations widen it, at the high corner
    half = 100 * lsb(plan.range_low) * (1 + sigma) / 2 / TARGET_A
    figures["half_lsb_pct"] = half
    slacks["half_lsb"] = (limits.half_lsb_max_pct - half) / limits.half_lsb_max_pct
    for corner in plan.headroom:
        margins = points[corner]["headroom"]
        worst = math.inf
        for name in HEADROOM:
            need = limits.margin_mv + max(0.0, limits.library_mv[corner].get(name, 0.0))
            margin = 1e3 * margins[f"margin_{name.lower()}"]
            worst = min(worst, (margin - need) / limits.margin_mv)
            figures[f"margin_{corner}_{name.lower()}_mv"] = margin
        slacks[f"headroom_{corner}"] = worst
    for corner, temp in plan.line:
        value = line_pct(points[corner], temp)
        figures[f"line_{corner}_pct_per_v"] = value
        slacks[f"line_{corner}"] = (limits.line_max_pct_per_v - value) / limits.line_max_pct_per_v
    for corner in plan.gmr:
        value = gmr_drift_pct(points[corner])
        figures[f"gmr_drift_{corner}_pct"] = value
        figures[f"gmr_code_{corner}"] = next(value["predicted"] for name, value in points[corner].items()
                                             if name.startswith("gmr_"))
        slacks[f"gmr_{corner}"] = (limits.gmr_drift_max_pct - value) / limits.gmr_drift_max_pct
    sense = points[plan.sense[0]]["sense"]
    ratio = abs(sense["native"]) / abs(sense["core"])
    figures["sense_native_ratio"] = ratio
    # in decades, since the natives' share spans many of them
    slacks["sense"] = math.log10(limits.sense_max / max(ratio, 1e-30))
    figures["supply_ua"] = 1e6 * points[plan.supply]["supply"]["idd"]
    return figures, slacks


def equations(design: Design, kit: Kit, spec: DesignSpec) -> tuple[dict, dict]:
    """Pelgrom needs and the start-up budget of a candidate, on the tables at the design point."""
    figures, slacks = {}, {}
    m = spec["matching"]
    sigma_design = m["untrimmed_sigma_pct"] / m["estimate_factor"]
    op = operating_point(design, kit, Condition(*DESIGN, spec["target"]["vdd"]))
    model = mismatch.sigma_model(design, op, spec)
    for name, share in (("core", m["share_core"]), ("feed", m["share_feed"]), ("diode", m["share_diode"])):
        allowed = math.sqrt(share) * sigma_design
        figures[f"sigma_{name}_pct"] = model[f"{name}_pct"]
        slacks[f"pelgrom_{name}"] = (allowed - model[f"{name}_pct"]) / allowed
    budget = startup_budget(design, kit, spec, op)
    for net in ("ng", "ncas", "pg"):
        figures[f"startup_ratio_{net}"] = budget[f"ratio_{net}"]
        need = spec["refine"]["startup_ratio_min"]
        slacks[f"startup_{net}"] = (budget[f"ratio_{net}"] - need) / need
    # how fast each gate net comes back from the start-up's overshoot: ng and pg by their diodes'
    # gm, ncas by the slew of its bias branch from VDD
    core = 1e-6 * op["i_core_ua"]
    release = {"ng": 1e-15 * budget["c_ng_ff"] / (1e-6 * op["gm1_us"]),
               "pg": 1e-15 * budget["c_pg_ff"] / (op["gm_id_m3"] * core),
               "ncas": 1e-15 * budget["c_ncas_ff"] * (spec["target"]["vdd"] - op["ncas_v"])
               / (1e-6 * op["i_ncas_bias_ua"])}
    limit = spec["refine"]["release_max_us"]
    for net, seconds in release.items():
        figures[f"release_{net}_us"] = 1e6 * seconds
        slacks[f"release_{net}"] = (limit - 1e6 * seconds) / limit
    return figures, slacks


def constraint_names(plan: Plan) -> list[str]:
    """Every slack a candidate is held to, named before the first evaluation."""
    names = [f"pelgrom_{name}" for name in ("core", "feed", "diode")]
    names += [f"startup_{net}" for net in ("ng", "ncas", "pg")]
    names += [f"release_{net}" for net in ("ng", "pg", "ncas")]
    names += ["range_high", "range_low", "half_lsb", "sense"]
    names += [f"headroom_{corner}" for corner in plan.headroom]
    names += [f"line_{corner}" for corner, _ in plan.line]
    names += [f"gmr_{corner}" for corner in plan.gmr]
    return names


# ---- the sessions and the evaluator ----

class Sessions:
    """One session a corner, side by side, each its own process and folder."""

    def __init__(self, plan: Plan, design: Design, sizes: dict[str, float], spec: DesignSpec,
                 folder: Path, timeout_s: float = 120.0):
        corners = config.load(tables.CONFIG)
        self.plan, self.folder = plan, Path(folder)
        target = spec["target"]
        self.vdd, self.vdd_min, self.temp_min = target["vdd"], target["vdd_min"], float(target["temp_min"])
        self.sessions: dict[str, Session] = {}
        load = tuple(spec["load"]["pmos"])
        try:
            texts = {name: deck(corners.corner(name), index, design, sizes, load)
                     for index, name in enumerate(plan.corners)}
        except (config.SpecError, ngspice.HeaderError) as error:
            raise RefineError(f"no session deck: {error}") from None
        with ThreadPoolExecutor(max_workers=len(plan.corners)) as executor:
            futures = {name: executor.submit(Session, name, index, self.folder / name, texts[name], timeout_s)
                       for index, name in enumerate(plan.corners)}
            errors = []
            for name, future in futures.items():
                try:
                    self.sessions[name] = future.result()
                except (SessionError, OSError, ngspice.HeaderError) as error:
                    errors.append(str(error))
        if errors:
            self.close()
            raise RefineError("; ".join(errors))

    def points(self, sizes: dict[str, float]) -> dict[str, dict[str, dict]]:
        """Every corner's points for one candidate; FalseRoot where a point stayed outside the rails."""
        values = parameters(sizes)

        def one(name: str) -> dict:
            session = self.sessions[name]
            session.alter(values)
            return corner_points(name, self.plan, self.vdd, self.vdd_min, self.temp_min,
                                 lambda point: session.point(point).values)

        with ThreadPoolExecutor(max_workers=len(self.sessions)) as executor:
            futures = {name: executor.submit(one, name) for name in self.sessions}
            found, roots, errors = {}, [], []
            for name, future in futures.items():
                try:
                    found[name] = future.result()
                except FalseRoot as error:
                    roots.append(str(error))
                except SessionError as error:
                    errors.append(str(error))
        if errors:
            raise RefineError("; ".join(errors))
        if roots:
            raise FalseRoot("; ".join(roots))
        return found

    def close(self) -> None:
        for session in self.sessions.values():
            session.close()


class Evaluator:
    """Scores candidates in the unit cube; each new size set costs one evaluation."""

    def __init__(self, design: Design, spec: DesignSpec, kit: Kit, sessions: Sessions,
                 plan: Plan = PLAN):
        self.design, self.spec, self.kit, self.sessions, self.plan = design, spec, kit, sessions, plan
        self.ranges = bounds(design)
        self.limits = Limits.of(spec)
        self.area0 = gate_area(design)
        self.names = constraint_names(plan)
        self.cache: dict[tuple, Evaluation] = {}
        self.history: list[Evaluation] = []

    def __call__(self, unit) -> Evaluation:
        return self.sizes(to_sizes(list(unit), self.ranges))

    def sizes(self, sizes: dict[str, float]) -> Evaluation:
        sizes = off_edges(sizes, self.design)
        key = tuple(sizes[v.name] for v in VARIABLES)
        if key in self.cache:
            return self.cache[key]
        began = time.monotonic()
        evaluation = Evaluation(dict(sizes))
        trial = candidate(self.design, sizes)
        # the equations in this thread while the sessions simulate
        with ThreadPoolExecutor(max_workers=1) as executor:
            simulating = executor.submit(self.sessions.points, sizes)
            try:
                figures, slacks = equations(trial, self.kit, self.spec)
            except (ModelError, TableError, ValueError) as error:
                figures, slacks = {"equations": str(error)}, {"equations": -1.0}
            evaluation.figures.update(figures)
            evaluation.slacks.update(slacks)
            try:
                points = simulating.result()
            except FalseRoot as error:
                evaluation.false_root = str(error)
                points = None
        if points is not None:
            try:
                figures, slacks = simulated(points, self.plan, self.limits)
            except (ZeroDivisionError, RefineError) as error:
                # a candidate whose branches carry no current
                figures, slacks = {"simulated": str(error)}, {"simulated": -1.0}
                evaluation.figures.update(figures)
                evaluation.slacks.update(slacks)
                points = None
        if points is not None:
            evaluation.figures.update(figures)
            evaluation.slacks.update(slacks)
            evaluation.points = points
            area = gate_area(trial)
            evaluation.figures["gate_area_um2"] = area
            evaluation.objective = figures["supply_ua"] / self.limits.supply_goal_ua \
                + self.limits.area_weight * area / self.area0
        evaluation.seconds = time.monotonic() - began
        self.cache[key] = evaluation
        self.history.append(evaluation)
        return evaluation

    def other_starts(self) -> list[dict[str, float]]:
        """The equations' design scaled to a lower branch current: R1 longer by 1/s, M1's W/L and
        the output diode's width by s, so that the core keeps its inversion level and the outputs
        their range."""
        scale = self.spec["refine"]["second_start_current"]
        sizes = start(self.design)
        moved = dict(sizes, r1_l=sizes["r1_l"] / scale, m1_w=sizes["m1_w"] * math.sqrt(scale),
                     m1_l=sizes["m1_l"] / math.sqrt(scale), md_w=sizes["md_w"] * scale)
        snapped = to_sizes(to_unit({name: min(max(value, self.ranges[name][0]), self.ranges[name][1])
                                    for name, value in moved.items()}, self.ranges), self.ranges)
        return [snapped]

    def best(self) -> tuple[int, Evaluation] | None:
        feasible = [(index, e) for index, e in enumerate(self.history, 1) if e.feasible]
        if not feasible:
            return None
        return min(feasible, key=lambda item: (item[1].objective, item[0]))


def model_loads_of(folder: Path) -> int:
    from sentrim import session as sessions_module

    return sessions_module.model_loads(folder)


# ---- the optimisers ----

def run_cobyla(evaluator: Evaluator, count: int, seed: int) -> None:
    """scipy's COBYLA from the equations' sizes, started again from the best candidate while
    evaluations remain and the last start found a better one; seed is unused, COBYLA draws nothing."""
    from scipy.optimize import minimize

    del seed
    names = evaluator.names
    seen: dict[tuple, Evaluation] = {}

    def evaluate(unit) -> Evaluation:
        key = tuple(float(u) for u in unit)
        if key not in seen:
            seen[key] = evaluator(list(key))
        return seen[key]

    def objective(unit):
        evaluation = evaluate(unit)
        return evaluation.objective if evaluation.false_root is None and math.isfinite(evaluation.objective) \
            else FALSE_ROOT_SCORE

    def constraints(unit):
        evaluation = evaluate(unit)
        if evaluation.false_root is not None:
            return [-1.0] * len(names)
        # aimed a little inside, since COBYLA ends on a constraint from either side
        return [evaluation.slacks.get(name, -1.0) - COBYLA_AIM for name in names]

    starts = [start(evaluator.design), *getattr(evaluator, "other_starts", lambda: [])()]
    for index, sizes in enumerate(starts):
        share = count // len(starts) if index < len(starts) - 1 else count - len(seen)
        start_unit = list(to_unit(sizes, evaluator.ranges))
        best, spent = math.inf, 0
        # each start spends at least its first simplex, one evaluation a variable and two more
        while share - spent >= len(VARIABLES) + 2:
            before = len(seen)
            constraints(start_unit)
            minimize(objective, start_unit, method="COBYLA", bounds=[(0.0, 1.0)] * len(VARIABLES),
                     constraints=[{"type": "ineq", "fun": constraints}],
                     options={"maxiter": share - spent, "rhobeg": RHO_BEGIN, "tol": RHO_END})
            spent += len(seen) - before
            found, unit = min((score(evaluation), key) for key, evaluation in seen.items())
            if not found < best:
                break
            best, start_unit = found, list(unit)


def run_tpe(evaluator: Evaluator, count: int, seed: int) -> None:
    """Optuna's TPE with constraints, its first trial the equations' sizes."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    first = to_unit(start(evaluator.design), evaluator.ranges)
    study.enqueue_trial({v.name: u for v, u in zip(VARIABLES, first)})

    def objective(trial):
        unit = [trial.suggest_float(v.name, 0.0, 1.0) for v in VARIABLES]
        evaluation = evaluator(unit)
        if evaluation.false_root is not None:
            trial.set_constraint("shortfall", FALSE_ROOT_SCORE)
            return FALSE_ROOT_SCORE
        trial.set_constraint("shortfall", evaluation.violation if not evaluation.feasible else 0.0)
        return evaluation.objective

    study.optimize(objective, n_trials=count)


OPTIMISERS = {"cobyla": run_cobyla, "tpe": run_tpe}


@dataclass
class Refinement:
    design: Design
    start: Evaluation
    best: Evaluation
    best_at: int
    evaluations: int
    optimiser: str
    seconds: float
    loads: int
    corners: tuple[str, ...]
    history: list[Evaluation]


def refine(design: Design, spec: DesignSpec, kit: Kit, folder: Path, *, count: int | None = None,
           optimiser: str | None = None, seed: int | None = None, plan: Plan = PLAN) -> Refinement:
    """Refines the equations' design against ngspice; RefineError when a session fails or no
    candidate meets every constraint."""
    from sentrim import session as sessions_module

    r = spec["refine"]
    count = r["evaluations"] if count is None else count
    optimiser = r["optimiser"] if optimiser is None else optimiser
    seed = r["seed"] if seed is None else seed
    if optimiser not in OPTIMISERS:
        raise RefineError(f"optimiser {optimiser!r} is not one of {', '.join(OPTIMISERS)}")
    breaks = rule_breaks(design)
    if breaks:
        raise RefineError("the equations' design breaks the refinement's rules: " + "; ".join(breaks))
    began = time.monotonic()
    folder = Path(folder)
    sessions = Sessions(plan, design, start(design), spec, folder)
    try:
        evaluator = Evaluator(design, spec, kit, sessions, plan)
        first = evaluator.sizes(start(design))
        OPTIMISERS[optimiser](evaluator, count, seed)
    finally:
        sessions.close()
    loads = sessions_module.model_loads(folder)
    found = evaluator.best()
    if found is None:
        raise RefineError(f"no candidate of {len(evaluator.history)} met every constraint; the equations' "
                          f"design fails {', '.join(k for k, v in first.slacks.items() if v < 0) or 'a false root'}")
    best_at, best = found
    refined = candidate(design, best.sizes)
    breaks = rule_breaks(refined)
    if breaks:
        raise RefineError("the refined design breaks the rules: " + "; ".join(breaks))
    return Refinement(refined, first, best, best_at, len(evaluator.history), optimiser,
                      time.monotonic() - began, loads, plan.corners, evaluator.history)


# ---- the proof: the sessions' figures against batch runs of the written netlist ----

PROOF_TOLERANCE = 1e-6
# Relative to the value or 1 nA, the larger. The natives' leakage of about 1e-14 A sits far under
# ngspice's abstol of 1 pA and moved by 2e-4 of itself between a session and a batch run.
PROOF_FLOOR = 1e-9
BATCH_TIMEOUT_S = 300


def kind_of(name: str) -> str:
    for prefix, kind in (("supply", "supply"), ("code", "output"), ("line_", "output"), ("gmr_", "gmr"),
                         ("headroom", "headroom"), ("sense", "sense")):
        if name.startswith(prefix):
            return kind
    raise RefineError(f"point {name!r} is of no known kind")


def batch_deck(corner, index: int, netlist_path: Path, load: tuple[float, float],
               points: dict[str, dict]) -> tuple[str, list[tuple[str, tuple[str, ...]]]]:
    """One `ngspice -b` deck of the written netlist that reads a corner's points in the session's
    order, and each point's printed names."""
    from sentrim.session import guard_lines, point_lines

    guard = [line if line != f'echo "{FALSE_ROOT_ECHO}"' else "quit 1" for line in guard_lines()]
    body, names = [], []
    for number, (name, values) in enumerate(points.items()):
        point = Point(values["point_temp"], values["point_vdd"], int(values["point_code"]), READS[kind_of(name)])
        printed, lines = point_lines(point, f"{corner.name}, {name}", guard, prefix=f"p{number}_")
        body += lines
        names.append((name, printed))
    text = "\n".join([
        f"* refinement proof, corner {corner.name}: the written netlist in one batch run",
        ngspice.header(corner, DESIGN[1]).rstrip("\n"),
        f'.include "{Path(netlist_path).resolve()}"',
        *bench_lines(index, load),
        ".control", *body, ".endc", ".end", ""])
    return text, names


@dataclass
class Proof:
    worst: float
    where: str
    compared: int
    corners: tuple[str, ...]
    points: dict


def prove(evaluation: Evaluation, netlist_path: Path, spec: DesignSpec, folder: Path,
          plan: Plan = PLAN, workers: int | None = None) -> Proof:
    """Runs each corner's points of the evaluation on the written netlist with `ngspice -b` and
    holds every value to the session's within PROOF_TOLERANCE relative; RefineError otherwise."""
    corners = config.load(tables.CONFIG)
    load = tuple(spec["load"]["pmos"])
    jobs, decks = [], {}
    for index, name in enumerate(plan.corners):
        text, names = batch_deck(corners.corner(name), index, netlist_path, load, evaluation.points[name])
        decks[name] = names
        work = Path(folder) / name
        jobs.append(ngspice.Job(name, work, lambda t=text, w=work: ngspice.run(t, w, BATCH_TIMEOUT_S)))
    outcomes = ngspice.pool(jobs, workers)
    failed = [o for o in outcomes if o.failed]
    if failed:
        raise RefineError(f"the proof's batch run at {failed[0].job.name} failed: {failed[0].error}")
    worst, where, compared = 0.0, "", 0
    batch: dict[str, dict[str, dict]] = {}
    for outcome in outcomes:
        corner = outcome.job.name
        for name, printed in decks[corner]:
            session_values = evaluation.points[corner][name]
            batch.setdefault(corner, {})[name] = {key: value for key, value in session_values.items()
                                                  if key in ("point_temp", "point_code", "predicted")}
            for key in printed:
                found = outcome.figures.get(key, [])
                if len(found) != 1:
                    raise RefineError(f"the proof's batch run at {corner} printed {key} {len(found)} times")
                plain = key.split("_", 1)[1]
                reference = session_values[plain]
                batch[corner][name][plain] = found[0]
                difference = abs(found[0] - reference) / max(abs(reference), PROOF_FLOOR)
                compared += 1
                if difference > worst:
                    worst, where = difference, f"{corner}, {name}, {plain}"
    if worst > PROOF_TOLERANCE:
        raise RefineError(f"the sessions and the batch runs differ by {worst:.3g} relative at {where}")
    return Proof(worst, where, compared, plan.corners, batch)
