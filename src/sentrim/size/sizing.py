"""The whole design by the equations, sized in passes."""

from __future__ import annotations

import math

from sentrim.netlist import Design, Device
from sentrim.size import core, sinks
from sentrim.size.circuit import operating_point
from sentrim.size.dac import DAC_ROLES, size_dac
from sentrim.size.design_spec import DEVICE_KINDS, DesignSpec
from sentrim.size.kit import DESIGN, Condition, Kit
from sentrim.size.lookup import Lookup

SIZING_PASSES = 4
THERMAL_UM_V = 8.617333e-5  # k/q in V/K


def size(spec: DesignSpec, kit: Kit) -> tuple[Design, dict]:
    """The design by the equations, and the figures they were sized to."""
    target, core_spec, m = spec["target"], spec["core"], spec["matching"]
    nmos, pmos, native = (DEVICE_KINDS[kind] for kind in ("nmos", "pmos", "native"))
    design_point = Condition(*DESIGN, target["vdd"])
    lookup = Lookup(kit, design_point)
    branch = 1e-6 * core_spec["branch_ua"]
    ratio = round(target["output_ua"] / core_spec["branch_ua"])
    k = core_spec["k"]
    sigma_design = m["untrimmed_sigma_pct"] / m["estimate_factor"]
    a_n, a_p = 1e-3 * m["pelgrom_nmos_mv_um"], 1e-3 * m["pelgrom_pmos_mv_um"]
    cascode, pcas, starting = spec["cascode"], spec["pcas"], spec["startup_devices"]

    ms, sink_area = sinks.sink(lookup, spec)
    ncasc2 = sinks.cascode(lookup, spec)
    # cascodes at gm/ID for a small VDSAT
    cl = cascode["l"]
    ncasc = Device(nmos, core.cascode(lookup, nmos, cascode["gm_id"], branch, cl), cl)
    pcasc = Device(pmos, core.cascode(lookup, pmos, cascode["gm_id_pmos"], branch, cl), cl)

    fixed = dict(
        m1c=ncasc, m2c=ncasc, mpc=pcasc, mdc=ncasc2, msc=ncasc2, md=ms, ms=ms,
        mbp1=Device(pmos, *pcas["mbp1"]),
        native=Device(native, *starting["native"]),
        pullup=Device(pmos, *starting["pullup"]),
        sense=Device(nmos, *starting["sense"]),
        pulldown=Device(nmos, *starting["pulldown"]),
        hold_charge=Device(pmos, *starting["hold_charge"]),
        hold_cap=Device(nmos, *starting["hold_cap"]),
        hold_pullup=Device(pmos, *starting["hold_pullup"]),
    )
    # a first guess of the loop slope, n UT ln K in weak inversion, replaced by the model's below
    slope = 1.3 * THERMAL_UM_V * (DESIGN[1] + 273.15) * math.log(k)
    resistor_share = 0.0
    design = None
    for sizing_pass in range(SIZING_PASSES):
        strict = sizing_pass == SIZING_PASSES - 1
        core_sigma = math.sqrt(max(m["share_core"] * sigma_design ** 2 - resistor_share ** 2, 1e-6))
        offset = core_sigma / 100 * slope
        offset_pair = offset * math.sqrt(m["share_pair"])
        offset_mirror = offset * math.sqrt(1 - m["share_pair"])
        area1 = a_n ** 2 * (1 + 1 / k) / offset_pair ** 2
        w1, l1 = core.geometry(lookup, nmos, core_spec["gm_id_nmos"], branch, area1, strict=strict)
        feed_sigma = math.sqrt(m["share_feed"]) * sigma_design
        area3 = max(2 * (core_spec["gm_id_pmos"] * a_p / (core_spec["gm_id_nmos"] * offset_mirror)) ** 2,
                    (1 + 1 / ratio) * (100 * core_spec["gm_id_pmos"] * a_p / feed_sigma) ** 2)
        w3, l3 = core.geometry(lookup, pmos, core_spec["gm_id_pmos"], branch, area3, strict=strict)
        m1 = Device(nmos, w1, l1)
        m3 = Device(pmos, w3, l3)
        mbn1 = core.ratioed(nmos, pcas["mbn1_ratio"] * w1 / l1, pcas["mbn1_l"])
        mbp2 = core.ratioed(pmos, cascode["bias_ratio"] * w3 / l3, cascode["bias_pmos_l"])
        mbn2 = Device(nmos, 1.0, cascode["bias_l"], 2)
        # the first pass starts from a base of M3's size and the longest unit the sweep holds
        dac_devices = {key: getattr(design, key) for key in DAC_ROLES} if design else dict(
            base=Device(pmos, w3, l3, spec["dac"]["base_fingers"]), unit=Device(pmos, 1.0, 20.0),
            switch=Device(pmos, *spec["dac"]["switch"]), inverter_n=Device(nmos, *spec["dac"]["inverter_n"]),
            inverter_p=Device(pmos, *spec["dac"]["inverter_p"]))
        resistor = Device(DEVICE_KINDS["resistor"], core_spec["resistor_w"], 20.0, core_spec["resistor_segments"])
        trial = Design(m1=m1, m2=Device(nmos, w1, l1, k), r1=resistor,
                       m3=m3, mbn1=mbn1, mbp2=mbp2, mbn2=mbn2, **dac_devices, **fixed)
        trial = core.size_resistor(trial, kit, design_point, branch)
        trial = core.size_ncas(trial, kit, spec)
        trial = core.size_resistor(trial, kit, design_point, branch)
        trial, dac_figures = size_dac(trial, kit, spec, design_point)
        op = operating_point(trial, kit, design_point)
        slope = op["loop_slope_v"]
        resistor_share = 100 * m["pelgrom_resistor_um"] / math.sqrt(trial.r1.w * trial.r1.l * trial.r1.count) \
            * (1e-3 * op["nr_mv"]) / slope
        design = trial
    return design, {"sigma_design_pct": sigma_design, "branch_target_pct": sinks.branch_target(spec),
                    "sink_area_um2": sink_area, "dac": dac_figures}
