"""The trim DAC's range, unit sigma and sizes."""

from __future__ import annotations

import math
from dataclasses import replace

from scipy.optimize import brentq

from sentrim import netlist, tables
from sentrim.netlist import Design, Device
from sentrim.size.circuit import operating_point, series_current
from sentrim.size.core import LENGTH_STEP_UM, SIZE_STEP_UM
from sentrim.size.design_spec import DEVICE_KINDS, DesignSpec
from sentrim.size.kit import Condition, Kit, ModelError
from sentrim.size.lookup import NARROWEST_TABLE_W, Lookup


DAC_ROLES = ("base", "unit", "switch", "inverter_n", "inverter_p")


def dac_range(spec: DesignSpec) -> dict:
    """The LSB and the base in units, in uA of output at tt, 27 C: I(0) must reach down to the
    target at the high corner and I(top) up to it at the low corner, each widened by the untrimmed
    sigma and by the model's error, with half an LSB at the high corner within its budget."""
    dac, target = spec["dac"], spec["target"]
    codes = 2 ** target["trim_bits"] - 1
    widen = dac["widen_sigmas"] * dac["untrimmed_sigma_pct"] / 100
    if widen >= 1:
        raise ModelError(f"a range widened by {100 * widen:.0f} % reaches zero current")
    allowance = 1 + dac["model_error_pct"] / 100
    low = target["output_ua"] / (dac["spread_high"] * (1 + widen)) / allowance
    high = target["output_ua"] / (dac["spread_low"] * (1 - widen)) * allowance
    step = dac["lsb_step_ua"]
    lsb = math.ceil((high - low) / codes / step - 1e-9) * step
    for _ in range(1000):
        base = math.floor(low / lsb + 1e-9)
        if (base + codes) * lsb >= high - 1e-12:
            break
        lsb += step
    else:
        raise ModelError("no LSB on its step covers the range")
    half = 50 * lsb * dac["spread_high"] * (1 + widen) / target["output_ua"]
    if half > dac["half_lsb_max_pct"]:
        raise ModelError(f"half an LSB reads {half:.2f} % at the high corner, over its "
                         f"{dac['half_lsb_max_pct']:g} % budget")
    return {"codes": codes, "lsb_ua": round(lsb, 6), "base_units": base, "low_ua": low, "high_ua": high,
            "half_lsb_pct": half, "widen_pct": 100 * widen}


def unit_sigma_target(spec: DesignSpec) -> float:
    """sigma of one unit in %, from the DNL budget of the middle step, which sums every unit."""
    return 100 * spec["dac"]["dnl_sigma_lsb"] / math.sqrt(2 ** spec["target"]["trim_bits"] - 1)


def _width_for(lookup: Lookup, device_name: str, current: float, vgs: float, vds: float, length: float) -> float:
    w = 1.0
    for _ in range(8):
        # narrower than the tables' narrow bins, the density of 0.84 um stands in while searching
        probe = max(w, NARROWEST_TABLE_W)
        w = current * probe / lookup.current(Device(device_name, probe, length), vgs, vds)
    return w


def size_dac(design: Design, kit: Kit, spec: DesignSpec, design_point: Condition) -> tuple[Design, dict]:
    """Base and unit from the range and the unit sigma at M3's gate voltage; the switch's width for
    its drop at the headroom corner and the top code."""
    dac, m = spec["dac"], spec["matching"]
    pmos = DEVICE_KINDS["pmos"]
    span = dac_range(spec)
    op = operating_point(design, kit, design_point)
    lookup = Lookup(kit, design_point)
    vsg = design_point.vdd - op["pg_v"]
    vsd = op["unit_vsd"]
    unit_current = 1e-6 * span["lsb_ua"]
    sigma_max = unit_sigma_target(spec)
    sigma = sigma_max / m["estimate_factor"]
    a_p = 1e-3 * m["pelgrom_pmos_mv_um"]
    low, high = 2.0, tables.DEVICES[pmos].lengths[-1]

    def width(length: float) -> float:
        w = 1.0
        for _ in range(8):
            probe = max(w, NARROWEST_TABLE_W)
            w = unit_current * probe / series_current(lookup, Device(pmos, probe, length), vsg, vsd)[0]
        return w

    def gm_id(w: float, length: float) -> float:
        probe = Device(pmos, max(w, NARROWEST_TABLE_W), length)
        current, middle = series_current(lookup, probe, vsg, vsd)
        step = 1e-4
        upper = series_current(lookup, probe, vsg + step, vsd)[0]
        return (upper - current) / step / current

    # two devices in series match as one of twice the length
    def short(length: float) -> float:
        w = width(length)
        return 2 * w * length - (100 * gm_id(w, length) * a_p / sigma) ** 2

    if short(high) < 0:
        # the combined library models no longer lvt device; the report measures what remains
        length = high
    else:
        length = low if short(low) >= 0 else brentq(short, low, high, xtol=1e-3)
        length = min(netlist.snap(length, LENGTH_STEP_UM), high)
    width_um = netlist.snap(width(length), SIZE_STEP_UM)
    if width_um < NARROWEST_TABLE_W:
        raise ModelError(f"the DAC unit's W {width_um:g} um lies under the tables' {NARROWEST_TABLE_W:g} um")
    unit = Device(pmos, width_um, length)
    fingers = dac["base_fingers"]
    base_current = span["base_units"] * unit_current / fingers
    base_w = netlist.snap(_width_for(lookup, pmos, base_current, vsg, op["points"]["XMO_0"][2], design.m3.l),
                          SIZE_STEP_UM)
    trial = replace(design, base=Device(pmos, base_w, design.m3.l, fingers), unit=unit)
    target = spec["target"]
    headroom = Condition(spec["cascode"]["corner"], target["temp_min"], target["vdd_min"])
    switch_l = dac["switch"][1]
    widths = [dac["switch"][0]] + [w for w in tables.WIDTHS if w > dac["switch"][0] and w >= NARROWEST_TABLE_W]
    for switch_w in widths:
        trial = replace(trial, switch=Device(pmos, switch_w, switch_l))
        top = operating_point(trial, kit, headroom, code=span["codes"])
        if top["switch_drop_mv"] <= dac["switch_drop_mv"]:
            break
    else:
        raise ModelError(f"{headroom.label}: no DAC switch up to W {widths[-1]:g} um keeps its drop within "
                         f"{dac['switch_drop_mv']:g} mV")
    return trial, {**span, "unit_sigma_max_pct": sigma_max, "unit_sigma_design_pct": sigma,
                   "unit_area_um2": 2 * unit.w * unit.l, "headroom": headroom,
                   "switch_drop_mv": top["switch_drop_mv"],
                   "unit_margin_mv": top["margin_mv"]["XMU4_0B"],
                   "unit_gm_id": gm_id(unit.w, unit.l)}
