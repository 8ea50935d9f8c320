"""The start-up devices' current against the gate charge of ng, ncas and pg."""

from __future__ import annotations

from sentrim import netlist
from sentrim.netlist import Design, Device
from sentrim.size.design_spec import DesignSpec
from sentrim.size.kit import Condition, Kit
from sentrim.size.lookup import Lookup


def startup_budget(design: Design, kit: Kit, spec: DesignSpec, op: dict) -> dict:
    """The start-up devices' current in the zero state against C_gate dV / settle_us on ng, ncas and pg."""
    start = spec["startup"]
    condition = Condition(start["corner"], start["temp"], spec["target"]["vdd"])
    lookup = Lookup(kit, condition)
    design_lookup = Lookup(kit, op["condition"])
    d = design
    points = op["points"]

    def cgg(name: str, device: Device) -> float:
        _, vgs, vds, vsb = points[name]
        return design_lookup.quantity("cgg_w", device, vgs, vds, vsb)

    c_ng = cgg("XM1", d.m1) + cgg("XM2_0", d.m2) + cgg("XMBN1", d.mbn1)
    # ncas: every NMOS cascode, the stack of MBN2, MSN2 and MPU
    c_ncas = cgg("XM1C", d.m1c) + cgg("XM2C_0", d.m2c) + cgg("XMDC_0", d.mdc) \
        + spec["target"]["outputs"] * cgg("XMSC0_0", d.msc) \
        + 2 * design_lookup.quantity("cgg_w", Device(d.mbn2.device, d.mbn2.w, d.mbn2.l),
                                     op["ncas_v"], op["ncas_v"]) \
        + design_lookup.quantity("cgg_w", d.sense, op["ncas_v"], 0.05) \
        + design_lookup.quantity("cgg_w", d.pullup, spec["target"]["vdd"] - op["ncas_v"], 0.05)
    # pg: the core's PMOS, MBP2, the DAC's base and both devices of each of its 2^bits - 1 units
    unit_vsg, unit_middle = points["XM3"][1], points["XMU4_0B"][3]
    units = 2 ** netlist.BITS - 1
    c_pg = cgg("XM3", d.m3) + cgg("XM4", d.m3) + cgg("XMBP2", d.mbp2) + cgg("XMO_0", d.base) \
        + units * (design_lookup.quantity("cgg_w", d.unit, unit_vsg, unit_middle) + cgg("XMU4_0B", d.unit))
    vdd = spec["target"]["vdd"]
    injection = lookup.current(d.native, vdd, vdd)
    # the pull-down at the end of pg's fall, where its drain sits lowest
    pulldown = lookup.current(d.pulldown, vdd, op["pg_v"])
    settle = 1e-6 * start["settle_us"]
    need_ng = c_ng * op["ng_v"] / settle
    need_ncas = c_ncas * op["ncas_v"] / settle
    need_pg = c_pg * (vdd - op["pg_v"]) / settle
    return {"condition": condition, "c_ng_ff": 1e15 * c_ng, "c_ncas_ff": 1e15 * c_ncas, "c_pg_ff": 1e15 * c_pg,
            "injection_ua": 1e6 * injection, "pulldown_ua": 1e6 * pulldown,
            "need_ng_na": 1e9 * need_ng, "need_ncas_na": 1e9 * need_ncas, "need_pg_na": 1e9 * need_pg,
            "ratio_ng": injection / need_ng, "ratio_ncas": injection / need_ncas, "ratio_pg": pulldown / need_pg}
