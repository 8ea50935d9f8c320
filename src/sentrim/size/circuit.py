"""The operating point of bias_core solved on the tables."""

from __future__ import annotations

import math

from scipy.optimize import brentq

from sentrim.netlist import Design, Device
from sentrim.size.kit import Condition, Kit, ModelError
from sentrim.size.lookup import TOLERANCE_V, Lookup
from sentrim.tables import TableError

SOLVE_PASSES = 400
DAMPING = 0.6
# the step halves every DAMPING_PASSES passes, which ends a two-pass ring at a kink of the tables
DAMPING_PASSES = 100
# the code of the line bench and of the model's operating point; headroom is checked at the top code
DAC_CODE = 16


def _margin(lookup: Lookup, device: Device, vgs: float, vds: float, vsb: float) -> float:
    return vds - lookup.quantity("vdsat", device, vgs, vds, vsb)


def operating_point(design: Design, kit: Kit, condition: Condition, ncas: float | None = None,
                    load: Device | None = None, code: int = DAC_CODE) -> dict:
    """Branch currents, node voltages, gm and VDS - VDSAT of bias_core at condition and trim code,
    solved on the tables. With ncas given, the cascode bias is held there instead of solved."""
    d, lookup, vdd = design, Lookup(kit, condition), condition.vdd
    load = load or Device("pfet_01v8_lvt", 2.0, 1.0)
    resistor = d.r1.count * kit.resistor_ohm(d.r1.w, d.r1.l, condition.corner, condition.temp)
    v = {"vds1": 0.15, "vds2": 0.12, "vsd3": 0.25, "vsd4": 0.25, "ncas": 0.65 if ncas is None else ncas,
         "pcas": 0.35, "vsd_mo": 0.25, "drop": 0.0, "vds_d": 0.15, "vds_s": 0.15, "current": 0.5e-6}
    for solve_pass in range(SOLVE_PASSES):
        old = dict(v)
        damping = DAMPING / 2 ** (solve_pass // DAMPING_PASSES)

        def loop(current: float) -> float:
            vgs1 = lookup.vgs(d.m1, current, v["vds1"])
            drop = current * resistor
            return vgs1 - lookup.vgs(d.m2, current, v["vds2"], drop) - drop

        # the resistor's drop stays inside the tables' VSB sweep
        highest = min(2e-5, 0.45 / resistor)
        try:
            current = brentq(loop, 1e-9, highest, xtol=1e-14)
        except TableError:
            raise
        except ValueError:
            raise ModelError(f"{condition.label}: the core loop has no root between 1 nA and "
                             f"{1e6 * highest:.2f} uA") from None
        drop = current * resistor
        vgs1 = lookup.vgs(d.m1, current, v["vds1"])
        vgs2 = lookup.vgs(d.m2, current, v["vds2"], drop)
        vsg3 = lookup.vgs(d.m3, current, v["vsd3"])
        pg = vdd - vsg3
        # cascodes of the core
        n1d = v["ncas"] - lookup.vgs(d.m1c, current, vgs1 - v["vds1"], v["vds1"])
        n2d = v["ncas"] - lookup.vgs(d.m2c, current, pg - (v["vds2"] + drop), v["vds2"] + drop)
        p3d = v["pcas"] + lookup.vgs(d.mpc, current, (vdd - v["vsd3"]) - pg, v["vsd3"])
        p4d = v["pcas"] + lookup.vgs(d.mpc, current, (vdd - v["vsd4"]) - vgs1, v["vsd4"])
        # ncas: MBP2 into the stack of two MBN2
        bias_current = lookup.current(d.mbp2, vsg3, vdd - v["ncas"])
        if ncas is None:
            stack = _stack(lookup, d.mbn2, bias_current)
            new_ncas, middle = stack
        else:
            new_ncas, middle = ncas, math.nan
        # pcas: MBN1 into the diode MBP1
        pcas_current = lookup.current(d.mbn1, vgs1, v["pcas"])
        new_pcas = vdd - lookup.diode_vgs(d.mbp1, pcas_current)
        # trim DAC at code, diode and sinks; a unit's drain lies its switch's drop above po
        feed_cascode = Device(d.mpc.device, d.mpc.w, d.mpc.l, d.base.count)
        unit_current, unit_middle = series_current(lookup, d.unit, vsg3, v["vsd_mo"] - v["drop"])
        feed_current = lookup.current(d.base, vsg3, v["vsd_mo"]) + code * unit_current
        switch_drop = _switch_drop(lookup, d.switch, vdd - (v["vsd_mo"] - v["drop"]), unit_current)
        nd = lookup.vgs(d.md, feed_current, v["vds_d"])
        po = v["pcas"] + lookup.vgs(feed_cascode, feed_current, (vdd - v["vsd_mo"]) - nd, v["vsd_mo"])
        dd = v["ncas"] - lookup.vgs(d.mdc, feed_current, nd - v["vds_d"], v["vds_d"])
        sink_current = lookup.current(d.ms, nd, v["vds_s"])
        vout = vdd - lookup.diode_vgs(load, sink_current)
        s = v["ncas"] - lookup.vgs(d.msc, sink_current, vout - v["vds_s"], v["vds_s"])
        update = dict(vds1=n1d, vds2=n2d - drop, vsd3=vdd - p3d, vsd4=vdd - p4d, ncas=new_ncas,
                      pcas=new_pcas, vsd_mo=vdd - po, drop=switch_drop, vds_d=dd, vds_s=s)
        # a damped step: the plain fixed point can ring between the cascode's two sides
        v.update({key: old[key] + damping * (value - old[key]) for key, value in update.items()})
        v["current"] = current
        if all(abs(v[key] - old[key]) < (TOLERANCE_V if key != "current" else 1e-13) for key in v):
            break
    else:
        raise ModelError(f"{condition.label}: the operating point did not settle in {SOLVE_PASSES} passes")
    ncas_v, pcas_v = v["ncas"], v["pcas"]
    gm1 = lookup.quantity("gm_id", d.m1, vgs1, v["vds1"]) * current
    gm2 = lookup.quantity("gm_id", d.m2, vgs2, v["vds2"], drop) * current
    points = {
        "XM1": (d.m1, vgs1, v["vds1"], 0.0),
        "XM1C": (d.m1c, ncas_v - v["vds1"], vgs1 - v["vds1"], v["vds1"]),
        "XM2_0": (Device(d.m2.device, d.m2.w, d.m2.l), vgs2, v["vds2"], drop),
        "XM2C_0": (d.m2c, ncas_v - v["vds2"] - drop, pg - v["vds2"] - drop, v["vds2"] + drop),
        "XM3": (d.m3, vsg3, v["vsd3"], 0.0),
        "XM3C": (d.mpc, (vdd - v["vsd3"]) - pcas_v, (vdd - v["vsd3"]) - pg, v["vsd3"]),
        "XM4": (d.m3, vsg3, v["vsd4"], 0.0),
        "XM4C": (d.mpc, (vdd - v["vsd4"]) - pcas_v, (vdd - v["vsd4"]) - vgs1, v["vsd4"]),
        "XMBN1": (d.mbn1, vgs1, pcas_v, 0.0),
        "XMBP2": (d.mbp2, vsg3, vdd - ncas_v, 0.0),
        "XMO_0": (Device(d.base.device, d.base.w, d.base.l), vsg3, v["vsd_mo"], 0.0),
        "XMU4_0B": (d.unit, vsg3 - unit_middle, v["vsd_mo"] - v["drop"] - unit_middle, unit_middle),
        "XMOC_0": (d.mpc, (vdd - v["vsd_mo"]) - pcas_v, (vdd - v["vsd_mo"]) - nd, v["vsd_mo"]),
        "XMD_0": (Device(d.md.device, d.md.w, d.md.l), nd, v["vds_d"], 0.0),
        "XMDC_0": (Device(d.mdc.device, d.mdc.w, d.mdc.l), ncas_v - v["vds_d"], nd - v["vds_d"], v["vds_d"]),
        "XMS0_0": (Device(d.ms.device, d.ms.w, d.ms.l), nd, v["vds_s"], 0.0),
        "XMSC0_0": (Device(d.msc.device, d.msc.w, d.msc.l), ncas_v - v["vds_s"], vout - v["vds_s"], v["vds_s"]),
    }
    margins = {name: 1e3 * _margin(lookup, device, vgs, vds, vsb)
               for name, (device, vgs, vds, vsb) in points.items()}
    supply = 2 * current + bias_current + pcas_current + feed_current
    return {
        "condition": condition, "resistor_ohm": resistor,
        "i_core_ua": 1e6 * current, "i_feed_ua": 1e6 * feed_current, "i_out_ua": 1e6 * sink_current,
        "code": code, "i_unit_na": 1e9 * unit_current, "switch_drop_mv": 1e3 * v["drop"],
        "i_ncas_bias_ua": 1e6 * bias_current, "i_pcas_bias_ua": 1e6 * pcas_current,
        "supply_ua": 1e6 * supply,
        "ng_v": vgs1, "pg_v": pg, "ncas_v": ncas_v, "pcas_v": pcas_v, "nd_v": nd, "nr_mv": 1e3 * drop,
        "nbn2_v": middle, "iout_v": vout,
        "gm1_us": 1e6 * gm1, "gm2_us": 1e6 * gm2,
        "gm_id_m1": gm1 / current, "gm_id_m2": gm2 / current,
        "gm_id_m3": lookup.quantity("gm_id", d.m3, vsg3, v["vsd3"]),
        "unit_vsd": v["vsd_mo"] - v["drop"],
        "gm_id_md": lookup.quantity("gm_id", Device(d.md.device, d.md.w, d.md.l), nd, v["vds_d"]),
        "gm_id_ms": lookup.quantity("gm_id", Device(d.ms.device, d.ms.w, d.ms.l), nd, v["vds_s"]),
        "margin_mv": margins,
        "points": points,
        "loop_slope_v": _loop_slope(lookup, d, resistor, current, v),
    }


def series_current(lookup: Lookup, device: Device, vsg: float, vsd: float) -> tuple[float, float]:
    """Current and middle node, below VDD, of two devices in series with one gate, at VSD vsd."""
    def balance(middle: float) -> float:
        return lookup.current(device, vsg, middle) - lookup.current(device, vsg - middle, vsd - middle, middle)

    low, high = 1e-4, vsd - 0.01
    if high <= low:
        raise ModelError(f"{lookup.condition.label}: {1e3 * vsd:.1f} mV across a DAC unit leaves no room")
    try:
        middle = brentq(balance, low, high, xtol=1e-10)
    except TableError:
        raise
    except ValueError:
        raise ModelError(f"{lookup.condition.label}: no middle node for a DAC unit at VSD {vsd:.3f} V") from None
    return lookup.current(device, vsg, middle), middle


def _switch_drop(lookup: Lookup, switch: Device, vsg: float, current: float) -> float:
    """The on switch's VDS at current, gate at VSS and source at VDD - vsg below VDD."""
    first = lookup.current(switch, vsg, 0.01)
    if first >= current:
        return 0.01 * current / first  # under the sweep's first VDS: the channel is a plain resistor
    try:
        return brentq(lambda vds: lookup.current(switch, vsg, vds) - current, 0.01, 0.3, xtol=1e-10)
    except TableError:
        raise
    except ValueError:
        raise ModelError(f"{lookup.condition.label}: a DAC switch cannot carry {1e9 * current:.1f} nA "
                         f"with {vsg:.3f} V on its gate") from None


def _loop_slope(lookup: Lookup, d: Design, resistor: float, current: float, v: dict) -> float:
    """-I d/dI (VGS1 - VGS2 - I R): how far an offset in the loop moves ln I, inverted."""
    def loop(value: float) -> float:
        drop = value * resistor
        return lookup.vgs(d.m1, value, v["vds1"]) - lookup.vgs(d.m2, value, v["vds2"], drop) - drop
    step = current * 1e-3
    return -current * (loop(current + step) - loop(current - step)) / (2 * step)


def _stack_middle(lookup: Lookup, device: Device, gate: float, current: float) -> float:
    """The middle node of the two series devices of MBN2 whose gate is gate, at current."""
    single = Device(device.device, device.w, device.l)

    def lower(middle: float) -> float:
        return lookup.current(single, gate, middle) - current

    if lower(0.01) >= 0:
        return 0.01  # under the sweep's first VDS: far above the gate voltage any real stack sees
    try:
        return brentq(lower, 0.01, gate, xtol=1e-9)
    except TableError:
        raise
    except ValueError:
        raise ModelError(f"{lookup.condition.label}: MBN2's lower device cannot carry "
                         f"{1e9 * current:.1f} nA at gate {gate:.3f} V") from None


def _stack(lookup: Lookup, device: Device, current: float) -> tuple[float, float]:
    single = Device(device.device, device.w, device.l)

    def upper(gate: float) -> float:
        if lookup.current(single, gate, gate) < current:
            return -current  # the lower device alone cannot carry it: the gate is too low
        middle = _stack_middle(lookup, device, gate, current)
        return lookup.current(single, gate - middle, gate - middle, middle) - current

    try:
        gate = brentq(upper, 0.2, 1.4, xtol=1e-9)
    except TableError:
        raise
    except ValueError:
        raise ModelError(f"{lookup.condition.label}: no ncas for MBN2 at {1e9 * current:.1f} nA") from None
    return gate, _stack_middle(lookup, device, gate, current)
