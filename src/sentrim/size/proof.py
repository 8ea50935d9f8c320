"""The equation model against ngspice's operating point and mismatch runs: reports/model_vs_sim.md."""

from __future__ import annotations

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

import jinja2
from scipy.stats import chi2

from sentrim import decks, models, ngspice, spec as config, tables
from sentrim.netlist import Design, Device
from sentrim.size.circuit import operating_point
from sentrim.size.kit import DESIGN, Condition
from sentrim.size.mismatch import sigma_model
from sentrim.size.startup import startup_budget

LIMIT_PCT = 15.0
GOAL_PCT = 5.0
WORK = Path("build/size")
UNTRIMMED_DECK = Path("benches/untrimmed.sp")
PELGROM_DIODES = 100
PELGROM_SEED = 1
TIMEOUT_S = 300
HEADROOM = (("ss", -40.0), ("sf", -40.0))
TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).resolve().parents[1] / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# what each row of the report compares: label, the model's key, unit
NODES = (("ng", "ng_v", "V"), ("pg", "pg_v", "V"), ("ncas", "ncas_v", "V"), ("pcas", "pcas_v", "V"),
         ("nd", "nd_v", "V"))
CURRENTS = (("core branch, M1", "i_core_ua", "uA"), ("trim DAC at code 16", "i_feed_ua", "uA"),
            ("output, IOUT0", "i_out_ua", "uA"), ("ncas bias, MBP2", "i_ncas_bias_ua", "uA"),
            ("pcas bias, MBN1", "i_pcas_bias_ua", "uA"), ("supply", "supply_ua", "uA"))
ROLES = {"XM1": "core diode", "XM1C": "core cascode", "XM2_0": "core, K side", "XM2C_0": "core cascode",
         "XM3": "core PMOS", "XM3C": "core PMOS cascode", "XM4": "core PMOS", "XM4C": "core PMOS cascode",
         "XMBN1": "pcas bias", "XMBP2": "ncas bias", "XMO_0": "DAC base", "XMU4_0B": "DAC unit, bit 4",
         "XMOC_0": "DAC cascode",
         "XMD_0": "output diode", "XMDC_0": "diode cascode", "XMS0_0": "sink", "XMSC0_0": "sink cascode"}


@dataclass
class Report:
    text: str
    misses: list[str]


def error_pct(model: float, simulated: float) -> float:
    """(model - simulated) / |simulated| in %; a simulated zero with a model off it is infinitely off."""
    if simulated == 0:
        return 0.0 if model == 0 else math.inf
    return 100.0 * (model - simulated) / abs(simulated)


def verdict(error: float) -> str:
    size = abs(error)
    if size <= GOAL_PCT:
        return "within goal"
    if size <= LIMIT_PCT:
        return "within limit"
    return "MISS"


def _vector(name: str, parameter: str, design: Design) -> str:
    device = design.m3.device if name.startswith(("XM3", "XM4", "XMO", "XMU", "XMBP")) else design.m1.device
    return f"@m.xdut.{name.lower()}.m{models.MODEL[device]}[{parameter}]"


def op_values(design: Design) -> list[tuple[str, str]]:
    """The names the operating-point deck prints and the ngspice expressions behind them."""
    values = [(f"{node}_v", f"v(xdut.{node})") for node, _, _ in NODES]
    values += [("nr_v", "v(xdut.nr)"), ("iout0_a", "i(vi0)"), ("supply_a", "i(vblk)")]
    for name in (*ROLES, "XMU4_0A"):
        for parameter in ("id", "vds", "vdsat", "gm"):
            values.append((f"{parameter}_{name.lower()}", _vector(name, parameter, design)))
    return values


def op_deck(design: Design, netlist: Path, corner: config.Corner, temp: float, vdd: float,
            load: tuple[float, float], nodeset: dict) -> str:
    return TEMPLATES.get_template("operating_point.sp.j2").render(
        label=f"{corner.name}, {temp:g} C, {vdd:g} V", header=ngspice.header(corner, temp).rstrip("\n"),
        netlist=Path(netlist).resolve(), vdd=vdd, load_w=load[0], load_l=load[1], nodeset=nodeset,
        values=op_values(design))


def pelgrom_deck(model: str, w: float, l: float, current: float, corner: config.Corner,
                 seed: int = PELGROM_SEED) -> str:
    return TEMPLATES.get_template("pelgrom.sp.j2").render(
        count=PELGROM_DIODES, model=model, w=w, l=l, current=f"{current:.6g}",
        pmos=model == models.MODEL["pfet_01v8_lvt"], header=ngspice.header(corner, 27.0, seed=seed).rstrip("\n"))


def simulated(figures: dict, design: Design) -> dict:
    """The simulated counterparts of the model's keys, from one operating-point run."""
    one = {name: values[0] for name, values in figures.items()}
    sim = {key: one[f"{node}_v"] for node, key, _ in NODES}
    sim["nr_mv"] = 1e3 * one["nr_v"]
    sim["i_core_ua"] = 1e6 * abs(one["id_xm1"])
    # code 16 turns on bit 4's sixteen units only
    sim["i_feed_ua"] = 1e6 * (design.base.count * abs(one["id_xmo_0"]) + 16 * abs(one["id_xmu4_0a"]))
    sim["i_out_ua"] = 1e6 * abs(one["iout0_a"])
    sim["i_ncas_bias_ua"] = 1e6 * abs(one["id_xmbp2"])
    sim["i_pcas_bias_ua"] = 1e6 * abs(one["id_xmbn1"])
    sim["supply_ua"] = 1e6 * abs(one["supply_a"])
    sim["gm1_us"] = 1e6 * one["gm_xm1"]
    sim["gm2_us"] = 1e6 * design.m2.count * one["gm_xm2_0"]
    sim["margin_mv"] = {name: 1e3 * (abs(one[f"vds_{name.lower()}"]) - abs(one[f"vdsat_{name.lower()}"]))
                        for name in ROLES}
    return sim


def mismatch_figures(outcomes: list[dict], outputs: int) -> dict:
    """sigma/mean in % of the mean output and of IOUT0, and one branch's sigma in %, over the samples."""
    rows = []
    for figures in outcomes:
        values = figures.get("iout_ua", [])
        if len(values) != outputs:
            raise ngspice.RunError(f"a mismatch sample printed {len(values)} output currents, not {outputs}")
        rows.append(values)
    if len(rows) < 2:
        raise ngspice.RunError(f"{len(rows)} mismatch samples: a sigma needs two")
    means = [statistics.fmean(row) for row in rows]
    first = [row[0] for row in rows]
    deviations = [math.sqrt(outputs / (outputs - 1)) * (value / statistics.fmean(row) - 1)
                  for row in rows for value in row]
    return {"samples": len(rows), "mean_ua": statistics.fmean(means),
            "mean_pct": 100 * statistics.stdev(means) / statistics.fmean(means),
            "iout0_pct": 100 * statistics.stdev(first) / statistics.fmean(first),
            "branch_pct": 100 * statistics.pstdev(deviations)}


def unit_deck(design: Design, corner: config.Corner, vdd: float, vsg: float, vsd: float, count: int,
              seed: int = PELGROM_SEED) -> str:
    unit = design.unit
    return TEMPLATES.get_template("unit_sigma.sp.j2").render(
        count=count, model=models.MODEL[unit.device], w=unit.w, l=unit.l, vdd=vdd, vsg=f"{vsg:.4f}",
        vsd=f"{vsd:.4f}", gate=f"{vdd - vsg:.4f}", drain=f"{vdd - vsd:.4f}",
        header=ngspice.header(corner, 27.0, seed=seed).rstrip("\n"))


def unit_sigma(figures: dict, count: int) -> dict:
    """sigma/mean of the units' currents in %, and its upper 90 % bound over count - 1 degrees."""
    values = figures.get("unit_na", [])
    if len(values) != count or count < 2:
        raise ngspice.RunError(f"the unit run printed {len(values)} currents, not {count}")
    if any(value <= 0 for value in values):
        raise ngspice.RunError("a DAC unit carried no current")
    mean = statistics.fmean(values)
    sigma = 100 * statistics.stdev(values) / mean
    return {"count": count, "mean_na": mean, "sigma_pct": sigma,
            "bound_pct": sigma * math.sqrt((count - 1) / chi2.ppf(0.10, count - 1))}


def pelgrom_coefficient(figures: dict, w: float, l: float) -> float:
    values = figures.get("vgs_v", [])
    if len(values) != PELGROM_DIODES:
        raise ngspice.RunError(f"the Pelgrom run printed {len(values)} gate voltages, not {PELGROM_DIODES}")
    return 1e3 * statistics.stdev(values) * math.sqrt(w * l)


def report(design: Design, spec, kit, netlist: Path, sized_for: dict, samples: int = 40,
           workers: int | None = None, work: Path = WORK, refined=None) -> Report:
    configuration = config.load(tables.CONFIG)
    target = spec["target"]
    load = tuple(spec["load"]["pmos"])
    conditions = [Condition(*DESIGN, target["vdd"])]
    conditions += [Condition(corner, temp, target["vdd_min"]) for corner, temp in HEADROOM]
    estimates = [operating_point(design, kit, condition, load=Device("pfet_01v8_lvt", *load))
                 for condition in conditions]
    jobs = []
    for condition, model in zip(conditions, estimates):
        nodeset = {node: round(model[key], 3) for node, key, _ in NODES}
        text = op_deck(design, netlist, configuration.corner(condition.corner), condition.temp,
                       condition.vdd, load, nodeset)
        folder = work / f"op_{condition.corner}_{decks.temp_tag(condition.temp)}"
        jobs.append(ngspice.Job(f"op {condition.label}", folder,
                                lambda t=text, f=folder, c=condition: ngspice.run(t, f, TIMEOUT_S,
                                                                                   expect_temp_c=c.temp)))
    tt = configuration.corner(DESIGN[0])
    deck_text = UNTRIMMED_DECK.read_text()
    for seed in range(1, samples + 1):
        header = ngspice.header(tt, DESIGN[1], seed=seed)
        text = decks.compose_deck(deck_text, UNTRIMMED_DECK, header, Path(netlist).resolve(),
                                  Path("netlist/bias_core.spice"), tt)
        folder = work / f"mismatch_{seed}"
        jobs.append(ngspice.Job(f"mismatch {seed}", folder, lambda t=text, f=folder: ngspice.run(t, f, TIMEOUT_S)))
    pelgrom = {"nmos": (design.m1, 1e-6 * spec["core"]["branch_ua"]),
               "pmos": (design.m3, 1e-6 * spec["core"]["branch_ua"])}
    for kind, (device, current) in pelgrom.items():
        text = pelgrom_deck(models.MODEL[device.device], device.w, device.l, current, tt)
        folder = work / f"pelgrom_{kind}"
        jobs.append(ngspice.Job(f"pelgrom {kind}", folder, lambda t=text, f=folder: ngspice.run(t, f, TIMEOUT_S)))
    # the units at the model's gate voltage and drain voltage of code 16
    unit_vsg = target["vdd"] - estimates[0]["pg_v"]
    text = unit_deck(design, tt, target["vdd"], unit_vsg, estimates[0]["unit_vsd"], samples)
    folder = work / "dac_units"
    jobs.append(ngspice.Job("DAC units", folder, lambda t=text, f=folder: ngspice.run(t, f, TIMEOUT_S)))
    outcomes = ngspice.pool(jobs, workers, progress="model against ngspice")
    failed = [outcome for outcome in outcomes if outcome.failed]
    if failed:
        raise ngspice.RunError(f"{len(failed)} of {len(outcomes)} runs failed, first {failed[0].job.name}: "
                               f"{failed[0].error}")
    ops = [simulated(outcome.figures, design) for outcome in outcomes[:len(conditions)]]
    mismatch = mismatch_figures([outcome.figures for outcome in outcomes[len(conditions):-3]],
                                target["outputs"])
    measured_pelgrom = {kind: pelgrom_coefficient(outcome.figures, device.w, device.l)
                        for (kind, (device, _)), outcome in zip(pelgrom.items(), outcomes[-3:-1])}
    units = unit_sigma(outcomes[-1].figures, samples)
    codes = sized_for["dac"]["codes"]
    ends = [operating_point(design, kit, conditions[0], load=Device("pfet_01v8_lvt", *load), code=code)
            for code in (0, codes)]
    sigma = sigma_model(design, estimates[0], spec)
    startup = startup_budget(design, kit, spec, estimates[0])
    version = kit.table(design.m1.device, *DESIGN).ngspice_version
    written = _write(design, spec, conditions, estimates, ops, mismatch, sigma, measured_pelgrom, startup,
                     sized_for, samples, version, units, ends)
    if refined is None:
        return written
    head, _, tail = written.text.partition("\n## ")
    return Report(head + "\n" + refinement_section(spec, *refined) + "\n## " + tail, written.misses)


def refinement_section(spec, equations: Design, refined, checked) -> str:
    """Sizes and figures of the equations' design and the refined one side by side, with the
    refined design's figures from a batch run of the written netlist."""
    from sentrim.size import refine, versions

    limits = refine.Limits.of(spec)
    batch, _ = refine.simulated(checked.points, refine.PLAN, limits)
    ranges = refine.bounds(equations)
    start, best = refined.start.figures, refined.best.figures
    r = spec["refine"]
    lines = ["## Refinement against ngspice", "",
             f"The refinement run of `sentrim size {spec.path.as_posix()}`: {refined.optimiser}, "
             f"{refined.evaluations} evaluations, seed {r['seed']}, best at evaluation {refined.best_at}, "
             f"{refined.seconds:.0f} s, under {versions.text()}. One `ngspice -p` session a corner "
             f"({', '.join(refined.corners)}) loaded the models {refined.loads} times. The batch column is "
             f"one `ngspice -b` run a corner of the written netlist at the sessions' points, "
             f"{checked.compared} values within {checked.worst:.1g} relative of the sessions'.", "",
             "| size | equations | refined | range | unit |", "|---|---|---|---|---|"]
    for variable in refine.VARIABLES:
        low, high = ranges[variable.name]
        lines.append(f"| {variable.name} | {refined.start.sizes[variable.name]:g} | "
                     f"{refined.best.sizes[variable.name]:g} | {low:g} to {high:g} | um |")
    rows = [("supply at tt, 27 C, code 31", "supply_ua", "uA", f"goal {spec['target']['supply_goal_ua']:g} uA"),
            ("gate area", "gate_area_um2", "um2", ""),
            ("I(31) at ff_rhigh, 27 C, mean of 8", "i31_high_ua", "uA", ""),
            ("I(0) at ss_rlow, 27 C, mean of 8", "i0_low_ua", "uA", ""),
            ("half an LSB at ss_rlow", "half_lsb_pct", "% of 1 uA", f"at most {limits.half_lsb_max_pct:g} %"),
            ("line at sf, -40 C, code 16", "line_sf_pct_per_v", "%/V", f"at most {limits.line_max_pct_per_v:g}"),
            ("line at ff_rhigh, 85 C, code 16", "line_ff_rhigh_pct_per_v", "%/V",
             f"at most {limits.line_max_pct_per_v:g}"),
            ("gm*R drift at ff_rhigh", "gmr_drift_ff_rhigh_pct", "%", f"at most {limits.gmr_drift_max_pct:g}"),
            ("gm*R drift at ss_rhigh", "gmr_drift_ss_rhigh_pct", "%", f"at most {limits.gmr_drift_max_pct:g}"),
            ("natives over M1 at ff_rhigh, 85 C, 1.4 V, code 0", "sense_native_ratio", "", f"at most {limits.sense_max:g}"),
            *((f"{net}'s release time constant, by the equations", f"release_{net}_us", "us",
               f"at most {spec['refine']['release_max_us']:g} us") for net in ("ng", "pg", "ncas"))]
    lines += ["", "| figure | equations' sizes, sessions | refined, sessions | refined, batch | unit | limit |",
              "|---|---|---|---|---|---|"]
    for label, key, unit, limit in rows:
        shown = [f"{figures[key]:.5g}" if key in figures else "" for figures in (start, best, batch)]
        lines.append(f"| {label} | {' | '.join(shown)} | {unit} | {limit} |")
    lines += ["", "The least VDS - VDSAT at ss and sf, -40 C, 1.1 V, code 31, over "
              f"{len(refine.HEADROOM)} saturated devices, against {limits.margin_mv:g} mV and the two "
              "libraries' difference:", "", "| corner | equations' sizes | refined | refined, batch |",
              "|---|---|---|---|"]
    for corner in refine.PLAN.headroom:
        shown = []
        for figures in (start, best, batch):
            pairs = [(figures[f"margin_{corner}_{n.lower()}_mv"], n) for n in refine.HEADROOM
                     if f"margin_{corner}_{n.lower()}_mv" in figures]
            shown.append(f"{min(pairs)[0]:.1f} mV, {min(pairs)[1]}" if pairs else "")
        lines.append(f"| {corner} | {' | '.join(shown)} |")
    return "\n".join(lines) + "\n"


def _row(label: str, model: float, sim: float, unit: str, digits: int, misses: list[str], where: str) -> str:
    error = error_pct(model, sim)
    mark = verdict(error)
    if mark == "MISS":
        misses.append(f"{label} at {where}: model {model:.{digits}f} {unit}, ngspice {sim:.{digits}f} {unit}, "
                      f"{error:+.1f} %")
    return f"| {label} | {model:.{digits}f} | {sim:.{digits}f} | {unit} | {error:+.1f} | {mark} |"


def _write(design, spec, conditions, estimates, ops, mismatch, sigma, pelgrom, startup, sized_for,
           samples, version, units, ends) -> Report:
    misses: list[str] = []
    target, matching = spec["target"], spec["matching"]
    lines = ["# bias_core: the sizing model against ngspice", "",
             f"Written by `sentrim size {spec.path.as_posix()}`. Every simulated figure is an ngspice run "
             f"({version}) with the kit's ngspice library: an operating point at each condition below, "
             f"{samples} mismatch samples (seeds 1 to {samples}) of `benches/untrimmed.sp` at tt, 27 C, and "
             f"one run of {PELGROM_DIODES} diodes for each Pelgrom coefficient. The model solves the same "
             "circuit on the device tables (`sentrim tables`) and the resistor's model card. A quantity "
             f"more than {LIMIT_PCT:g} % off is a miss; the goal is {GOAL_PCT:g} %.", ""]
    head = ["| quantity | model | ngspice | unit | error % | verdict |", "|---|---|---|---|---|---|"]
    condition, model, sim = conditions[0], estimates[0], ops[0]
    lines += [f"## Operating point at {condition.label}", ""] + head
    for label, key, unit in CURRENTS:
        lines.append(_row(label, model[key], sim[key], unit, 4, misses, condition.label))
    for label, key, unit in NODES:
        lines.append(_row(label, model[key], sim[key], unit, 4, misses, condition.label))
    lines.append(_row("resistor drop, nr", model["nr_mv"], sim["nr_mv"], "mV", 2, misses, condition.label))
    lines.append(_row("gm of M1", model["gm1_us"], sim["gm1_us"], "uS", 4, misses, condition.label))
    lines.append(_row(f"gm of M2 ({design.m2.count} fingers)", model["gm2_us"], sim["gm2_us"], "uS", 4,
                      misses, condition.label))
    for condition, model, sim in zip(conditions[1:], estimates[1:], ops[1:]):
        lines += ["", f"## VDS - VDSAT at {condition.label}", "",
                  "Magnitudes for PMOS. A margin near zero makes a large relative error of a few mV.", ""]
        lines += head
        for label, key, unit in NODES:
            lines.append(_row(label, model[key], sim[key], unit, 4, misses, condition.label))
        for name, role in ROLES.items():
            lines.append(_row(f"{name} ({role})", model["margin_mv"][name], sim["margin_mv"][name], "mV", 1,
                              misses, condition.label))
    lines += ["", "## Mismatch at tt, 27 C", "",
              f"Targets: untrimmed output sigma at most {matching['untrimmed_sigma_pct']:g} %, one branch at "
              f"most {matching['branch_sigma_pct']:g} %. The equations size for the targets over "
              f"{matching['estimate_factor']:g}, since a {samples}-sample estimate may read that much high. "
              "Branch sigma follows the matching rows' figure, sqrt(8/7) (I_k / mean - 1).", "",
              "| figure | model % | ngspice % | target % | verdict |", "|---|---|---|---|---|"]
    for label, key, limit in (("untrimmed, mean of the 8 outputs", "mean_pct", matching["untrimmed_sigma_pct"]),
                              ("untrimmed, IOUT0", "iout0_pct", matching["untrimmed_sigma_pct"]),
                              ("one branch", "branch_pct", matching["branch_sigma_pct"])):
        met = mismatch[key] <= limit
        if not met:
            misses.append(f"{label}: {mismatch[key]:.2f} % over {samples} samples, target {limit:g} %")
        lines.append(f"| {label} | {sigma[key]:.2f} | {mismatch[key]:.2f} | {limit:g} | "
                     f"{'met' if met else 'MISS'} |")
    lines += ["", "The model's shares of the untrimmed sigma, in %: "
              f"core loop {sigma['core_pct']:.2f} (pair offset {sigma['offset_nmos_mv']:.3f} mV, PMOS "
              f"mirror {sigma['offset_pmos_mv']:.3f} mV, over a loop slope of {sigma['loop_slope_mv']:.1f} mV), "
              f"feed mirror {sigma['feed_pct']:.2f}, output diode {sigma['diode_pct']:.2f}, sinks "
              f"{sigma['branch_pct']:.2f} over sqrt({target['outputs']}). Mean output over the samples "
              f"{mismatch['mean_ua']:.4f} uA.", "",
              "| Pelgrom coefficient of VGS | in the spec | measured | unit | device and current |",
              "|---|---|---|---|---|"]
    for kind, device in (("nmos", design.m1), ("pmos", design.m3)):
        lines.append(f"| {device.device} | {matching[f'pelgrom_{kind}_mv_um']:g} | {pelgrom[kind]:.2f} | mV um | "
                     f"{device.w:g}/{device.l:g} um, {spec['core']['branch_ua']:g} uA |")
    dac = sized_for["dac"]
    unit = design.unit
    unit_met = units["bound_pct"] <= dac["unit_sigma_max_pct"]
    if not unit_met:
        misses.append(f"DAC unit sigma {units['sigma_pct']:.2f} %, upper 90 % bound {units['bound_pct']:.2f} %, "
                      f"over {dac['unit_sigma_max_pct']:.2f} %")
    lines += ["", "## Trim DAC", "",
              f"The range, in uA of output at tt, 27 C, before the tables' error: I(0) at most "
              f"{dac['low_ua']:.4f} and I({dac['codes']}) at least {dac['high_ua']:.4f}, which cover the design "
              f"spec's corner spreads {spec['dac']['spread_low']:g} and {spec['dac']['spread_high']:g} each "
              f"widened by {dac['widen_pct']:.1f} % and by {spec['dac']['model_error_pct']:g} % of model error. "
              f"The unit's sigma comes from {samples} units at the model's VSG and VSD of code 16, one run "
              f"(seed {PELGROM_SEED}); its bound is the upper 90 % limit of a {samples}-sample estimate.", "",
              "| figure | value | limit or target |", "|---|---|---|",
              f"| LSB, the unit's current by the model | {1e3 * dac['lsb_ua']:.1f} nA | half an LSB "
              f"{dac['half_lsb_pct']:.2f} % at the high corner, at most {spec['dac']['half_lsb_max_pct']:g} % |",
              f"| base | {dac['base_units']} units in {design.base.count} fingers of "
              f"{design.base.w:g}/{design.base.l:g} um | |",
              f"| I(0), I({dac['codes']}) by the model | {ends[0]['i_out_ua']:.4f}, {ends[1]['i_out_ua']:.4f} uA | "
              f"{dac['low_ua']:.4f}, {dac['high_ua']:.4f} uA |",
              f"| unit, two in series | {unit.w:g}/{unit.l:g} um each, {2 * unit.w * unit.l:.1f} um2, gm/ID "
              f"{dac['unit_gm_id']:.2f} | "
              f"sized for {dac['unit_sigma_design_pct']:.2f} % |",
              f"| unit sigma by the model | {100 * dac['unit_gm_id'] * 1e-3 * spec['matching']['pelgrom_pmos_mv_um'] / math.sqrt(2 * unit.w * unit.l):.2f} % | |",
              f"| unit sigma, {samples} units in ngspice | {units['sigma_pct']:.2f} % (mean "
              f"{units['mean_na']:.2f} nA) | |",
              f"| its upper 90 % bound | {units['bound_pct']:.2f} % | at most {dac['unit_sigma_max_pct']:.2f} %, "
              f"{'met' if unit_met else 'MISS'} |",
              f"| sigma of DNL at the middle step, from the bound | "
              f"{math.sqrt(dac['codes']) * units['bound_pct'] / 100:.3f} LSB | "
              f"{spec['dac']['dnl_sigma_lsb']:g} LSB |",
              f"| switch {design.switch.w:g}/{design.switch.l:g} um, drop at {dac['headroom'].label}, code "
              f"{dac['codes']} | {dac['switch_drop_mv']:.1f} mV | at most {spec['dac']['switch_drop_mv']:g} mV |",
              f"| unit's VDS - VDSAT there | {dac['unit_margin_mv']:.1f} mV | |"]
    supply = estimates[0]["supply_ua"]
    lines += ["", "## Budgets by the model", "",
              "| figure | value | limit or goal |", "|---|---|---|",
              f"| supply at tt, 27 C, code 16 | {supply:.3f} uA | |",
              f"| supply at tt, 27 C, code {dac['codes']}, the largest | {ends[1]['supply_ua']:.3f} uA | at most "
              f"{target['supply_max_ua']:g} uA, goal {target['supply_goal_ua']:g} uA |",
              f"| injection at the zero state, {startup['condition'].label} | {startup['injection_ua']:.2f} uA | "
              f"ng needs {startup['need_ng_na']:.1f} nA ({startup['c_ng_ff']:.0f} fF), ncas "
              f"{startup['need_ncas_na']:.1f} nA ({startup['c_ncas_ff']:.0f} fF) in "
              f"{spec['startup']['settle_us']:g} us |",
              f"| pull-down of pg at the zero state, {startup['condition'].label} | {startup['pulldown_ua']:.2f} uA | "
              f"pg needs {startup['need_pg_na']:.1f} nA ({startup['c_pg_ff']:.0f} fF) in "
              f"{spec['startup']['settle_us']:g} us |"]
    if startup["ratio_ng"] < 1 or startup["ratio_ncas"] < 1:
        misses.append(f"start-up injection {startup['injection_ua']:.2f} uA is under its budget")
    if startup["ratio_pg"] < 1:
        misses.append(f"start-up pull-down {startup['pulldown_ua']:.2f} uA is under its budget")
    if ends[1]["supply_ua"] > target["supply_max_ua"]:
        misses.append(f"supply {ends[1]['supply_ua']:.3f} uA by the model at code {dac['codes']}, over "
                      f"{target['supply_max_ua']:g} uA")
    lines += ["", "## Misses", ""]
    lines += [f"1. {miss}" for miss in misses] if misses else ["None."]
    return Report("\n".join(lines) + "\n", misses)
