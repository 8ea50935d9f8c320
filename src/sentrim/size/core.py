"""Sizes of the core and of its cascode bias."""

from __future__ import annotations

import math
from dataclasses import replace

from scipy.optimize import brentq

from sentrim import netlist, tables
from sentrim.netlist import Design, Device
from sentrim.size.circuit import operating_point
from sentrim.size.design_spec import DesignSpec
from sentrim.size.kit import Condition, Kit, ModelError, resistor_length, resistor_ohm
from sentrim.size.lookup import Lookup
from sentrim.tables import TableError

SIZE_STEP_UM = 0.05
LENGTH_STEP_UM = 0.05


def geometry(lookup: Lookup, device_name: str, gm_id: float, current: float, area: float,
             fingers: int = 1, vds: float = 0.2, strict: bool = True) -> tuple[float, float]:
    """W and L of one finger at gm_id and current per finger, with fingers x W x L at least area;
    not strict, the longest swept L when the area lies beyond it."""
    grid = tables.DEVICES[device_name].lengths
    low, high = max(grid[0], 0.35), grid[-1]

    def width(length: float) -> float:
        w = 2.0
        for _ in range(6):
            w = current / lookup.id_w_at(device_name, gm_id, w, length, vds)
        return w

    def short(length: float) -> float:
        return fingers * width(length) * length - area

    if short(high) < 0 and not strict:
        return netlist.snap(width(high), SIZE_STEP_UM), high
    if short(high) < 0:
        raise ModelError(f"{device_name}: {fingers} x W x L reaches {area + short(high):.1f} um2 at most "
                         f"at gm/ID {gm_id:g}, under the {area:.1f} um2 needed")
    if short(low) >= 0:
        length = low
    else:
        length = brentq(short, low, high, xtol=1e-4)
    length = netlist.snap(length, LENGTH_STEP_UM)
    return netlist.snap(width(length), SIZE_STEP_UM), length


def cascode(lookup: Lookup, device_name: str, gm_id: float, current: float, length: float) -> float:
    w = 2.0
    for _ in range(6):
        w = current / lookup.id_w_at(device_name, gm_id, w, length, 0.2)
    return netlist.snap(w, SIZE_STEP_UM)


def ratioed(device_name: str, aspect: float, length: float) -> Device:
    """A device of W/L aspect at length, or longer where that W would fall under 1 um."""
    width = aspect * length
    if width < 1.0:
        width, length = 1.0, netlist.snap(1.0 / aspect, SIZE_STEP_UM)
    return Device(device_name, netlist.snap(width, SIZE_STEP_UM), length)


def size_resistor(design: Design, kit: Kit, condition: Condition, branch: float) -> Design:
    """The length of each of R1's segments in series for the branch current: first the loop at the
    design's VDS, then the whole operating point around it."""
    var_mult = kit.var_mult(condition.corner)
    w, segments = design.r1.w, design.r1.count
    lookup = Lookup(kit, condition)
    # the first operating point's VDS of M1 and M2
    vds1, vds2, drop = 0.15, 0.12, 0.05
    for _ in range(20):
        drop = lookup.vgs(design.m1, branch, vds1) - lookup.vgs(design.m2, branch, vds2, drop)
    estimate = resistor_length(drop / branch / segments, w, var_mult)
    estimate_temp = resistor_ohm(w, estimate, var_mult, condition.temp) / resistor_ohm(w, estimate, var_mult, 27.0)
    estimate = resistor_length(drop / branch / estimate_temp / segments, w, var_mult)

    def error(length: float) -> float:
        trial = replace(design, r1=Device(design.r1.device, w, length, segments))
        return operating_point(trial, kit, condition)["i_core_ua"] * 1e-6 - branch

    try:
        length = brentq(error, 0.8 * estimate, 1.25 * estimate, xtol=1e-3)
    except (ValueError, ModelError) as error_text:
        raise ModelError(f"no res_xhigh_po length near {estimate:.2f} um at W {w:g} um gives "
                         f"{1e6 * branch:g} uA: {error_text}") from None
    return replace(design, r1=Device(design.r1.device, w, netlist.snap(length, netlist.GRID_UM, up=False),
                                     segments))


# the NMOS devices of a current path whose VDS ncas divides
NCAS_PATH = ("XM1", "XM1C", "XM2_0", "XM2C_0", "XMD_0", "XMDC_0", "XMS0_0", "XMSC0_0")


def least_margin(margins: dict) -> float:
    """The least VDS - VDSAT of the NMOS current paths, in mV."""
    return min(margins[name] for name in NCAS_PATH)


def size_ncas(design: Design, kit: Kit, spec: DesignSpec) -> Design:
    """MBN2's width for the ncas that gives the NMOS current paths their largest least VDS - VDSAT
    at the headroom corner, lowest supply and coldest temperature."""
    target = spec["target"]
    condition = Condition(spec["cascode"]["corner"], target["temp_min"], target["vdd_min"])

    def least(ncas: float) -> float:
        try:
            margins = operating_point(design, kit, condition, ncas=ncas)["margin_mv"]
        except (ModelError, TableError):
            return -math.inf
        return least_margin(margins)

    # a scan for the peak, then a golden-section search around it
    scan = [(least(0.5 + 0.02 * step), 0.5 + 0.02 * step) for step in range(23)]
    best, at = max(scan)
    if not math.isfinite(best):
        raise ModelError(f"{condition.label}: no ncas from 0.5 to 0.94 V gives an operating point")
    low, high = max(at - 0.02, 0.5), min(at + 0.02, 0.94)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if least(left) >= least(right):
            high = right
        else:
            low = left
    ncas = 0.5 * (low + high)

    def error(width: float) -> float:
        trial = replace(design, mbn2=Device(design.mbn2.device, width, design.mbn2.l, 2))
        return operating_point(trial, kit, condition)["ncas_v"] - ncas

    try:
        width = brentq(error, 0.84, 8.0, xtol=1e-4)
    except ValueError:
        raise ModelError(f"{condition.label}: no MBN2 width from 0.84 to 8 um gives ncas {ncas:.3f} V") from None
    snapped = round(round(width / SIZE_STEP_UM) * SIZE_STEP_UM, 3)
    return replace(design, mbn2=Device(design.mbn2.device, snapped, design.mbn2.l, 2))
