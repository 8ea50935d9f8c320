"""Die-to-die mismatch by Pelgrom's law on each mirror and on the loop."""

from __future__ import annotations

import math

from sentrim.netlist import Design
from sentrim.size.design_spec import DesignSpec


def sigma_model(design: Design, op: dict, spec: DesignSpec) -> dict:
    """Die-to-die sigma in % of the untrimmed output, by Pelgrom's law on each mirror and the loop."""
    m = spec["matching"]
    a_n, a_p, a_r = 1e-3 * m["pelgrom_nmos_mv_um"], 1e-3 * m["pelgrom_pmos_mv_um"], m["pelgrom_resistor_um"]
    d = design
    area1 = d.m1.w * d.m1.l
    area3 = d.m3.w * d.m3.l
    offset_n = a_n * math.sqrt(1 / area1 + 1 / (d.m2.count * area1))
    offset_p = op["gm_id_m3"] * a_p * math.sqrt(2 / area3) / op["gm_id_m1"]
    slope = op["loop_slope_v"]
    resistor = a_r / math.sqrt(d.r1.w * d.r1.l * d.r1.count) * (1e-3 * op["nr_mv"]) / slope
    core = 100 * math.sqrt(offset_n ** 2 + offset_p ** 2) / slope
    core = math.hypot(core, 100 * resistor)
    # the base and M3; the code's units add under 0.2 % at code 16
    feed = 100 * op["gm_id_m3"] * a_p * math.sqrt(1 / area3 + 1 / (d.base.count * d.base.w * d.base.l))
    diode = 100 * op["gm_id_md"] * a_n / math.sqrt(d.md.count * d.md.w * d.md.l)
    branch = 100 * op["gm_id_ms"] * a_n / math.sqrt(d.ms.count * d.ms.w * d.ms.l)
    mean = math.sqrt(core ** 2 + feed ** 2 + diode ** 2 + branch ** 2 / d_outputs(spec))
    return {"core_pct": core, "feed_pct": feed, "diode_pct": diode, "branch_pct": branch,
            "mean_pct": mean, "iout0_pct": math.sqrt(mean ** 2 + branch ** 2 * (1 - 1 / d_outputs(spec))),
            "offset_nmos_mv": 1e3 * offset_n, "offset_pmos_mv": 1e3 * offset_p, "loop_slope_mv": 1e3 * slope}


def d_outputs(spec: DesignSpec) -> int:
    return spec["target"]["outputs"]
