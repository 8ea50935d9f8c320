"""The output sinks, their diode and their cascodes."""

from __future__ import annotations

from sentrim.netlist import Device
from sentrim.size import core
from sentrim.size.design_spec import DEVICE_KINDS, DesignSpec
from sentrim.size.lookup import Lookup


def branch_target(spec: DesignSpec) -> float:
    """The sigma in % that one branch is sized for."""
    m = spec["matching"]
    return m["branch_sigma_pct"] / m["estimate_factor"]


def sink(lookup: Lookup, spec: DesignSpec) -> tuple[Device, float]:
    """One sink, the diode's size as well, for one branch's sigma; and the gate area that needs."""
    sinks, nmos = spec["sinks"], DEVICE_KINDS["nmos"]
    a_n = 1e-3 * spec["matching"]["pelgrom_nmos_mv_um"]
    output = 1e-6 * spec["target"]["output_ua"]
    fingers = sinks["fingers"]
    area = (100 * sinks["gm_id"] * a_n / branch_target(spec)) ** 2
    w, l = core.geometry(lookup, nmos, sinks["gm_id"], output / fingers, area, fingers)
    return Device(nmos, w, l, fingers), area


def cascode(lookup: Lookup, spec: DesignSpec) -> Device:
    """The cascode of a sink and of the diode, two fingers as in the layout's rows."""
    nmos, gm_id, length = DEVICE_KINDS["nmos"], spec["cascode"]["gm_id"], spec["cascode"]["l"]
    output = 1e-6 * spec["target"]["output_ua"]
    return Device(nmos, core.cascode(lookup, nmos, gm_id, output / 2, length), length, 2)
