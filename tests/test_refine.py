"""Tests of sentrim.size.refine: the rules, the constraints, the score and the optimisers."""

import contextlib
import math
import os
import re
import shutil
import signal
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sentrim import netlist, session, spec as config, tables
from sentrim.netlist import Design, Device
from sentrim.session import FalseRoot, Point, Session
from sentrim.size import design_spec, refine
from sentrim.size.refine import PLAN, Evaluation

ROOT = Path(__file__).resolve().parents[1]
SPEC = design_spec.load_spec(ROOT / "specs" / "bias_1u.toml")
LIMITS = refine.Limits.of(SPEC)
TARGET = SPEC["target"]
SIGMA = LIMITS.sigma_widen_pct / 100
EDGE = 1e-6
NMOS, PMOS, NATIVE, RESISTOR = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "res_xhigh_po"
LIBRARY = Path("sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"


def equations_design() -> Design:
    """netlist/bias_core.spice as the equations wrote it."""
    return Design(
        m1=Device(NMOS, 2.55, 10.5), m2=Device(NMOS, 2.55, 10.5, 16),
        m1c=Device(NMOS, 5.4, 1), m2c=Device(NMOS, 5.4, 1),
        r1=Device(RESISTOR, 1.41, 165.695),
        m3=Device(PMOS, 14.3, 13.1), mpc=Device(PMOS, 20.7, 1),
        mbn1=Device(NMOS, 1, 8.25), mbp1=Device(PMOS, 1, 8),
        mbp2=Device(PMOS, 8.75, 8), mbn2=Device(NMOS, 1.15, 12, 2),
        native=Device(NATIVE, 0.42, 0.8), pullup=Device(PMOS, 1, 4),
        sense=Device(NMOS, 8, 1), pulldown=Device(NMOS, 1, 1),
        hold_charge=Device(PMOS, 0.42, 20), hold_cap=Device(NMOS, 8, 8), hold_pullup=Device(PMOS, 4, 1),
        base=Device(PMOS, 10.15, 13.1, 2), unit=Device(PMOS, 1.5, 19.95),
        switch=Device(PMOS, 0.42, 4),
        inverter_n=Device(NMOS, 0.42, 4), inverter_p=Device(PMOS, 0.42, 4),
        md=Device(NMOS, 3.9, 11.75, 4), mdc=Device(NMOS, 5.4, 1, 2),
        ms=Device(NMOS, 3.9, 11.75, 4), msc=Device(NMOS, 5.4, 1, 2))


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_the_literal_design_is_the_equations_netlist():
    # the netlist of the equations alone, as committed before the refinement
    written = netlist.write(equations_design(), [])
    fixture = ROOT / "tests" / "fixtures" / "refine" / "equations_netlist.spice"
    assert device_lines(written) == device_lines(fixture.read_text())


# ---- the rules ----

def test_bounds_keep_every_variable_inside_the_rules():
    design = equations_design()
    ranges = refine.bounds(design)
    assert set(ranges) == {v.name for v in refine.VARIABLES}
    for variable in refine.VARIABLES:
        device = getattr(design, variable.role)
        value, (low, high) = getattr(device, variable.size), ranges[variable.name]
        assert value / 2 - 1e-9 <= low <= value <= high <= value * 2 + 1e-9, variable.name
        for end in (low, high):
            assert abs(round(end / netlist.GRID_UM) * netlist.GRID_UM - end) < 1e-9, variable.name
        if device.device in (NMOS, PMOS):
            if variable.size == "l":
                assert high <= 20.0, variable.name
            else:
                assert low >= 0.84, variable.name
                if variable.role in ("mbn1", "mbp1", "mbp2", "mbn2"):
                    assert low >= 1.0, variable.name


def test_every_unit_point_gives_a_design_within_the_rules():
    design = equations_design()
    ranges = refine.bounds(design)
    draws = np.random.default_rng(26).uniform(-0.1, 1.1, size=(300, len(refine.VARIABLES)))
    ends = [np.zeros(len(refine.VARIABLES)), np.ones(len(refine.VARIABLES))]
    for unit in [*ends, *draws]:
        trial = refine.candidate(design, refine.to_sizes(list(unit), ranges))
        assert refine.rule_breaks(trial) == [], unit
        netlist.write(trial, [])


def test_the_start_survives_the_unit_cube():
    design = equations_design()
    ranges = refine.bounds(design)
    sizes = refine.start(design)
    assert refine.rule_breaks(design) == []
    assert refine.to_sizes(refine.to_unit(sizes, ranges), ranges) == sizes
    assert refine.candidate(design, sizes) == design


@pytest.mark.parametrize("role, change, words", [
    ("unit", {"l": 20.05}, "L 20.05 um outside"),
    ("switch", {"w": 0.6}, "W 0.6 um between"),
    ("mbp1", {"w": 0.9}, "W 0.9 um under"),
    ("m3", {"w": 14.302}, "14.302 um off the"),
], ids=["long", "gap", "narrow bias", "off grid"])
def test_rule_breaks_catch(role, change, words):
    design = equations_design()
    broken = replace(design, **{role: replace(getattr(design, role), **change)})
    assert [line for line in refine.rule_breaks(broken) if line.startswith(role) and words in line]


def test_rule_breaks_catch_the_resistor_off_the_grid():
    design = equations_design()
    broken = replace(design, r1=replace(design.r1, l=165.6951))
    assert [line for line in refine.rule_breaks(broken) if line.startswith("r1") and "grid" in line]


def test_a_candidate_carries_m1_onto_m2_and_names_its_parameters():
    design = equations_design()
    sizes = dict(refine.start(design), m1_w=3.0, m1_l=12.0)
    trial = refine.candidate(design, sizes)
    assert (trial.m2.w, trial.m2.l, trial.m2.count) == (3.0, 12.0, 16)
    named = netlist.write(refine.candidate(design, sizes, named=True), [])
    assert set(re.findall(r"\{(\w+)\}", named)) == set(refine.parameters(sizes))
    assert all("w={w_m1} l={l_m1}" in line for line in device_lines(named) if line.startswith("XM2_"))


def check_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / LIBRARY).is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: no {LIBRARY}", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)


def test_the_deck_declares_each_parameter_and_marks_its_corner():
    check_kit()
    design = equations_design()
    sizes = refine.start(design)
    corner = config.load(tables.CONFIG, ROOT).corner("ss")
    text = refine.deck(corner, 4, design, sizes, tuple(SPEC["load"]["pmos"]))
    declared = {line.split()[1].split("=")[0] for line in text.splitlines() if line.startswith(".param ")}
    assert set(refine.parameters(sizes)) <= declared
    assert session.corner_line(4) in text.splitlines()


SINGLE = refine.Plan(supply="tt", range_high="tt", range_low="tt", headroom=("tt",), line=(("tt", 27.0),),
                     gmr=("tt",), sense=("tt", 85.0, 1.4))


def test_one_session_reads_every_kind_of_point_on_the_kit(tmp_path, monkeypatch):
    check_kit()
    monkeypatch.chdir(ROOT)
    design = equations_design()
    sizes = refine.start(design)
    corner = config.load(tables.CONFIG).corner("tt")
    one = Session("tt", 0, tmp_path / "tt", refine.deck(corner, 0, design, sizes, tuple(SPEC["load"]["pmos"])))
    try:
        def read():
            return refine.corner_points("tt", SINGLE, TARGET["vdd"], TARGET["vdd_min"], TARGET["temp_min"],
                                        lambda point: one.point(point).values)

        first = read()
        wider = dict(sizes, m1_w=refine.bounds(design)["m1_w"][1])
        one.alter(refine.parameters(wider))
        other = read()
        one.alter(refine.parameters(sizes))
        again = read()
    finally:
        one.close()
    limits = replace(LIMITS, library_mv={"tt": {}})
    figures, slacks = refine.simulated({"tt": first}, SINGLE, limits)
    assert all(math.isfinite(value) for value in slacks.values())
    assert 0.3 < figures["i0_low_ua"] < 1.0 < figures["i31_high_ua"] < 2.0
    assert 1.0 < figures["supply_ua"] < 5.0
    assert other["code31"]["mean"] != pytest.approx(first["code31"]["mean"], rel=1e-3)
    for name, values in first.items():
        for key, value in values.items():
            assert again[name][key] == pytest.approx(value, rel=1e-9), (name, key)
    assert session.model_loads(tmp_path) == 1


# ---- constraints ----

BASE_UA = {"ff_rhigh": (0.75, 0.015), "ss_rlow": (0.85, 0.02)}


def synthetic(corner, point):
    """A candidate that meets every constraint with room, its mean current straight in the code."""
    kind = next(kind for kind, reads in refine.READS.items() if reads == point.reads)
    start_ua, step_ua = BASE_UA.get(corner, (0.8, 0.017))
    mean = 1e-6 * (start_ua + point.code * step_ua)
    found = {"point_corner": 0.0, "point_vdd": point.vdd, "nr": 0.3, "mean": mean}
    if kind == "output":
        found["iout0"] = mean * (1 + 0.005 * (point.vdd - 1.2))
    elif kind == "supply":
        found["idd"] = 3e-6
    elif kind == "gmr":
        found.update(gm=1e-5 * (1 + 1e-4 * (point.temp - 27)), r=1e5)
    elif kind == "headroom":
        found.update({name: 0.15 for name, _ in point.reads if name.startswith("margin_")})
    elif kind == "sense":
        found.update(native=1e-12, core=1e-6)
    return found


def candidate_points(plan=PLAN):
    return {corner: refine.corner_points(corner, plan, TARGET["vdd"], TARGET["vdd_min"], TARGET["temp_min"],
                                         lambda point, corner=corner: synthetic(corner, point))
            for corner in plan.corners}


def test_the_points_of_the_default_plan():
    points = candidate_points()
    assert set(points) == {"tt", "ff_rhigh", "ss_rlow", "ss", "sf", "ss_rhigh"}
    assert set(points["tt"]) == {"supply"}
    assert set(points["ss"]) == {"headroom"}
    assert set(points["sf"]) == {"headroom", "line_-40_1.1", "line_-40_1.2", "line_-40_1.4"}
    assert set(points["ss_rlow"]) == {"code0", "code31"}
    # the synthetic mean crosses 1 uA at code 16.7 at ff_rhigh and 11.8 at ss_rhigh
    gmr = {f"gmr_{temp}_{code}" for temp in (-40, 27, 85) for code in (16, 17)}
    assert set(points["ff_rhigh"]) == {"code0", "code31", "sense", *gmr,
                                       "line_85_1.1", "line_85_1.2", "line_85_1.4"}
    gmr = {f"gmr_{temp}_{code}" for temp in (-40, 27, 85) for code in (11, 12)}
    assert set(points["ss_rhigh"]) == {"code0", "code31", *gmr}
    assert points["ss_rhigh"]["gmr_85_12"]["predicted"] == pytest.approx(0.2 / 0.017)


def test_the_synthetic_candidate_meets_every_constraint():
    _, slacks = refine.simulated(candidate_points(), PLAN, LIMITS)
    assert set(slacks) == {"range_high", "range_low", "half_lsb", "headroom_ss", "headroom_sf", "line_sf",
                           "line_ff_rhigh", "gmr_ff_rhigh", "gmr_ss_rhigh", "sense"}
    assert min(slacks.values()) > 0.1


# Each setter puts one figure where its constraint's slack reads the given value, in the
# constraint's own scale, worked out from the limit rather than from simulated().

def set_range_high(points, slack):
    codes = points[PLAN.range_high]
    codes["code31"]["mean"] = (31 * refine.TARGET_A * (1 + SIGMA + slack * SIGMA) - codes["code0"]["mean"]) / 30


def set_range_low(points, slack):
    codes = points[PLAN.range_low]
    codes["code0"]["mean"] = (31 * refine.TARGET_A * (1 - SIGMA - slack * SIGMA) - codes["code31"]["mean"]) / 30


def set_half_lsb(points, slack, widened=False):
    half_pct = LIMITS.half_lsb_max_pct * (1 - slack) / ((1 + SIGMA) if widened else 1)
    codes = points[PLAN.range_low]
    codes["code31"]["mean"] = codes["code0"]["mean"] + refine.MAX_CODE * 2 * half_pct / 100 * refine.TARGET_A


def set_headroom(corner, name):
    def change(points, slack):
        need_mv = LIMITS.margin_mv + max(0.0, LIMITS.library_mv[corner][name])
        points[corner]["headroom"][f"margin_{name.lower()}"] = 1e-3 * (need_mv + slack * LIMITS.margin_mv)
    return change


def set_line(corner, temp):
    def change(points, slack):
        pct_per_v = LIMITS.line_max_pct_per_v * (1 - slack)
        nominal = points[corner][f"line_{temp:g}_1.2"]["iout0"]
        points[corner][f"line_{temp:g}_1.1"]["iout0"] = nominal
        points[corner][f"line_{temp:g}_1.4"]["iout0"] = nominal * (1 + pct_per_v / 100 * 0.3)
    return change


def set_gmr(corner):
    def change(points, slack):
        for name, values in points[corner].items():
            if name.startswith("gmr_"):
                drift = LIMITS.gmr_drift_max_pct / 100 * (1 - slack) if name.startswith("gmr_85_") else 0.0
                values.update(gm=1e-5 * (1 + drift), r=1e5)
    return change


def set_sense(points, slack):
    values = points[PLAN.sense[0]]["sense"]
    values["native"] = LIMITS.sense_max * (1 - slack) * values["core"]


# half_lsb by 20 %, clear of whether half an LSB is widened or not
EDGES = [
    ("range_high", set_range_high, EDGE), ("range_low", set_range_low, EDGE), ("half_lsb", set_half_lsb, 0.2),
    ("headroom_ss", set_headroom("ss", "XM3C"), EDGE), ("headroom_ss", set_headroom("ss", "XM1C"), EDGE),
    ("headroom_sf", set_headroom("sf", "XMSC0_0"), EDGE), ("headroom_sf", set_headroom("sf", "XM1"), EDGE),
    ("line_sf", set_line("sf", -40.0), EDGE), ("line_ff_rhigh", set_line("ff_rhigh", 85.0), EDGE),
    ("gmr_ff_rhigh", set_gmr("ff_rhigh"), EDGE), ("gmr_ss_rhigh", set_gmr("ss_rhigh"), EDGE),
    ("sense", set_sense, EDGE),
]
EDGE_IDS = ["range_high", "range_low", "half_lsb", "ss XM3C", "ss XM1C", "sf XMSC0_0", "sf XM1", "line sf",
            "line ff_rhigh", "gmr ff_rhigh", "gmr ss_rhigh", "sense"]


@pytest.mark.parametrize("slack, change, edge", EDGES, ids=EDGE_IDS)
def test_a_figure_past_its_limit_breaks_only_its_constraint(slack, change, edge):
    inside, past = candidate_points(), candidate_points()
    change(inside, edge)
    change(past, -edge)
    _, held = refine.simulated(inside, PLAN, LIMITS)
    _, broken = refine.simulated(past, PLAN, LIMITS)
    assert held[slack] >= 0
    assert broken[slack] < 0
    assert [name for name, value in broken.items() if value < 0] == [slack]


def test_the_library_difference_adds_only_where_positive():
    assert LIMITS.library_mv["ss"]["XM3C"] > 0 > LIMITS.library_mv["ss"]["XM1C"]
    assert LIMITS.library_mv["sf"]["XMSC0_0"] > 0 > LIMITS.library_mv["sf"]["XM1"]
    for name, holds in (("xm3c", False), ("xm1c", True)):
        points = candidate_points()
        points["ss"]["headroom"][f"margin_{name}"] = 1e-3 * (LIMITS.margin_mv + 1)
        _, slacks = refine.simulated(points, PLAN, LIMITS)
        assert (slacks["headroom_ss"] >= 0) == holds, name


def test_half_an_lsb_is_held_widened_like_the_equations():
    for edge, holds in ((EDGE, True), (-EDGE, False)):
        points = candidate_points()
        set_half_lsb(points, edge, widened=True)
        _, slacks = refine.simulated(points, PLAN, LIMITS)
        assert (slacks["half_lsb"] >= 0) == holds, edge


@pytest.mark.parametrize("corner, name", [
    ("sf", "line_-40_1.4"), ("ss", "headroom"), ("ss_rhigh", "gmr_85_12"), ("ff_rhigh", "gmr_-40_16"),
    ("tt", "supply"), ("ff_rhigh", "sense"), ("ss_rlow", "code0"),
])
def test_a_missing_point_raises(corner, name):
    points = candidate_points()
    del points[corner][name]
    with pytest.raises(KeyError):
        refine.simulated(points, PLAN, LIMITS)


def test_a_missing_margin_or_corner_raises():
    points = candidate_points()
    del points["sf"]["headroom"]["margin_xmd_0"]
    with pytest.raises(KeyError):
        refine.simulated(points, PLAN, LIMITS)
    points = candidate_points()
    del points["ss_rlow"]
    with pytest.raises(KeyError):
        refine.simulated(points, PLAN, LIMITS)


# ---- score ----

def broken_by(range_high, line_sf):
    points = candidate_points()
    set_range_high(points, range_high)
    set_line("sf", -40.0)(points, line_sf)
    figures, slacks = refine.simulated(points, PLAN, LIMITS)
    assert slacks["range_high"] == pytest.approx(range_high, abs=1e-9)
    assert slacks["line_sf"] == pytest.approx(line_sf, abs=1e-9)
    return Evaluation({}, figures, slacks, objective=1.3)


@pytest.mark.parametrize("larger, smaller", [((-2.0, 0.0), (0.0, -1.0)), ((0.0, -2.0), (-1.0, 0.0))],
                         ids=["range_high larger", "line_sf larger"])
def test_the_larger_shortfall_scores_worse(larger, smaller):
    worse, better = broken_by(*larger), broken_by(*smaller)
    assert not worse.feasible and not better.feasible
    assert refine.score(worse) > refine.score(better)


def test_every_infeasible_candidate_scores_above_every_feasible_one():
    draws = np.random.default_rng(7)
    # objectives up to 4, three times the equations' 1.34
    feasible = [Evaluation({}, slacks={"a": float(s), "b": 0.0}, objective=float(o))
                for s, o in zip(draws.uniform(0, 2, 200), draws.uniform(0, 4, 200))]
    infeasible = [Evaluation({}, slacks={"a": -float(s), "b": 1.0}, objective=float(o))
                  for s, o in zip(draws.uniform(1e-9, 3, 200), draws.uniform(0, 4, 200))]
    assert all(e.feasible for e in feasible) and not any(e.feasible for e in infeasible)
    assert min(map(refine.score, infeasible)) > max(map(refine.score, feasible))


@pytest.mark.parametrize("slacks", [{"a": 0.5}, {"a": -3.0}, {}], ids=["met", "broken", "none"])
def test_a_false_root_scores_false_root_score(slacks):
    evaluation = Evaluation({}, slacks=slacks, objective=0.2, false_root="tt, 27 C, 1.2 V, code 31")
    assert refine.score(evaluation) == refine.FALSE_ROOT_SCORE
    assert not evaluation.feasible


# ---- the evaluator ----

class StandIn:
    """The sessions' place in an Evaluator: synthetic points, or whatever its point raises."""

    def __init__(self, point=None):
        self.point, self.calls = point, 0

    def points(self, sizes):
        self.calls += 1
        if self.point is not None:
            self.point()
        return candidate_points()


@pytest.fixture
def no_equations(monkeypatch):
    monkeypatch.setattr(refine, "equations", lambda design, kit, spec: ({}, {"pelgrom_core": 0.5}))


def test_the_evaluator_scores_supply_and_area(no_equations):
    design = equations_design()
    sessions = StandIn()
    evaluator = refine.Evaluator(design, SPEC, None, sessions)
    evaluation = evaluator.sizes(refine.start(design))
    assert evaluation.feasible and evaluation.false_root is None
    assert evaluation.objective == pytest.approx(3.0 / LIMITS.supply_goal_ua + LIMITS.area_weight)
    assert evaluator(refine.to_unit(refine.start(design), evaluator.ranges)) is evaluation
    assert sessions.calls == 1 and evaluator.best() == (1, evaluation)


def rooted():
    raise FalseRoot("ss, -40 C, 1.1 V, code 31: nr outside the rails after both re-solves")


def test_the_evaluator_marks_a_false_root(no_equations):
    design = equations_design()
    evaluator = refine.Evaluator(design, SPEC, None, StandIn(rooted))
    evaluation = evaluator.sizes(refine.start(design))
    assert evaluation.false_root.startswith("ss, -40 C")
    assert refine.score(evaluation) == refine.FALSE_ROOT_SCORE
    assert evaluation.points == {} and evaluator.best() is None


OUTSIDE_RAILS = "\n".join([
    "* nr held by a source, at nrv", ".param nrv=0.6", "VDD vdd 0 1.2",
    *(f"ET{bit} TRIM{bit} 0 vdd 0 1" for bit in range(5)),
    "XDUT vdd 0 held", ".subckt held top bot", "R1 top nr 1k", "VNR nr bot {nrv}", ".ends",
    session.corner_line(2), ".end", ""])


def test_the_evaluator_marks_a_false_root_of_a_session(no_equations, tmp_path):
    one = Session("ss", 2, tmp_path / "ss", OUTSIDE_RAILS)
    try:
        one.alter({"nrv": 50.0})
        design = equations_design()
        evaluator = refine.Evaluator(design, SPEC, None, StandIn(lambda: one.point(Point(-40.0, 1.1, 31))))
        evaluation = evaluator.sizes(refine.start(design))
    finally:
        one.close()
    assert evaluation.false_root and refine.score(evaluation) == refine.FALSE_ROOT_SCORE


def test_a_candidate_that_stays_off_is_infeasible(no_equations):
    dead = candidate_points()
    for corner in dead.values():
        for values in corner.values():
            values.update({key: 0.0 for key in ("mean", "iout0", "idd", "gm", "native", "core")
                           if key in values})
    sessions = StandIn()
    sessions.points = lambda sizes: dead
    design = equations_design()
    evaluation = refine.Evaluator(design, SPEC, None, sessions).sizes(refine.start(design))
    assert not evaluation.feasible and refine.score(evaluation) > refine.INFEASIBLE


def ngspice_children():
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name, rest = text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()
        if name == "ngspice" and int(rest[1]) == os.getpid():
            found.append(int(stat.parent.name))
    return found


def test_sessions_with_an_unknown_corner_fail_and_leave_no_process(tmp_path, monkeypatch):
    check_kit()
    monkeypatch.chdir(ROOT)
    design = equations_design()
    before = set(ngspice_children())
    try:
        with pytest.raises(refine.RefineError, match="nokit"):
            refine.Sessions(replace(PLAN, range_high="nokit"), design, refine.start(design), SPEC, tmp_path)
        assert set(ngspice_children()) == before
    finally:
        for pid in set(ngspice_children()) - before:
            os.kill(pid, signal.SIGKILL)
            with contextlib.suppress(ChildProcessError):
                os.waitpid(pid, 0)


def test_refine_stops_before_any_session(tmp_path):
    design = equations_design()
    with pytest.raises(refine.RefineError, match="'simplex' is not one of cobyla, tpe"):
        refine.refine(design, SPEC, None, tmp_path, optimiser="simplex")
    broken = replace(design, switch=replace(design.switch, w=0.6))
    with pytest.raises(refine.RefineError, match="switch: W 0.6 um between"):
        refine.refine(broken, SPEC, None, tmp_path)
    assert session.model_loads(tmp_path) == 0


# ---- the optimisers ----

OPTIMUM = (0.5, 0.3) + (0.4,) * (len(refine.VARIABLES) - 2)
# COBYLA aims COBYLA_AIM inside each constraint, so it lands that far short of u0 = 0.5
AIMED = (0.5 - refine.COBYLA_AIM,) + OPTIMUM[1:]


class Bowl:
    """min sum (u - centre)^2 with u0 <= 0.5 and centre (0.8, 0.3, 0.4, ...): its optimum is OPTIMUM."""

    def __init__(self, used=len(refine.VARIABLES), root_at=None):
        self.design = equations_design()
        self.ranges = refine.bounds(self.design)
        self.used, self.root_at, self.history = used, root_at, []
        self.names = ["pelgrom_core", "u0"]

    def __call__(self, unit):
        unit = tuple(float(u) for u in unit)
        centre = (0.8,) + OPTIMUM[1:]
        objective = sum((u - c) ** 2 for u, c in zip(unit[:self.used], centre))
        evaluation = Evaluation({}, slacks={"pelgrom_core": 0.5, "u0": 0.5 - unit[0]}, objective=objective)
        if self.root_at is not None and max(abs(u - r) for u, r in zip(unit, self.root_at)) < 1e-12:
            # as the Evaluator gives it: the equations' slacks, none of the simulated ones
            evaluation = Evaluation({}, slacks={"pelgrom_core": 0.5}, false_root="tt: nr at 50 V")
        self.history.append((unit, evaluation))
        return evaluation

    def best(self):
        return min((e.objective, unit) for unit, e in self.history if e.feasible)


def test_cobyla_finds_the_constrained_optimum():
    bowl = Bowl()
    refine.run_cobyla(bowl, 150, seed=7)
    objective, unit = bowl.best()
    assert max(abs(u - o) for u, o in zip(unit, OPTIMUM)) < 1e-2 + refine.COBYLA_AIM
    assert 0.09 <= objective <= (0.8 - AIMED[0]) ** 2 + 1e-3
    again = Bowl()
    refine.run_cobyla(again, 150, seed=7)
    assert [unit for unit, _ in again.history] == [unit for unit, _ in bowl.history]


def test_cobyla_holds_the_constraints_when_the_start_is_a_false_root():
    bowl = Bowl()
    bowl.root_at = tuple(refine.to_unit(refine.start(bowl.design), bowl.ranges))
    refine.run_cobyla(bowl, 150, seed=7)
    assert [unit for unit, e in bowl.history if e.feasible], "no candidate held u0 <= 0.5"
    _, unit = bowl.best()
    assert max(abs(u - o) for u, o in zip(unit, OPTIMUM)) < 1e-2 + refine.COBYLA_AIM


def test_tpe_finds_the_constrained_optimum():
    # Two variables matter and ten do not. On seeds 1, 2, 3 and 7 the best of 150 trials lay within
    # 0.0022 of u0 = 0.5 and 0.022 of u1 = 0.3, objective at most 0.0916; seed 7 reached 0.0916 at
    # (0.4981, 0.2779). The bounds are about twice that.
    bowl = Bowl(used=2)
    refine.run_tpe(bowl, 150, seed=7)
    objective, unit = bowl.best()
    assert abs(unit[0] - 0.5) < 0.005 and abs(unit[1] - 0.3) < 0.05
    assert objective < 0.095
    again = Bowl(used=2)
    refine.run_tpe(again, 150, seed=7)
    assert [unit for unit, _ in again.history] == [unit for unit, _ in bowl.history]
