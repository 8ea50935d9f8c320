"""The header of netlist/bias_core.spice, above the writer's subcircuit."""

from __future__ import annotations

from pathlib import Path

from sentrim import netlist
from sentrim.netlist import Design


def netlist_text(design: Design, spec_path: Path, refined: list[str] = ()) -> str:
    header = [
        "bias_core: constant-gm bias reference with a 5-bit trim DAC, SKY130, VDD 1.2 V.",
        f"Written by `sentrim size {spec_path.as_posix()}` (src/sentrim/size/) from the device tables;",
        "edit the design spec, not this file. The model behind the sizes and its check against",
        "ngspice are in reports/model_vs_sim.md.",
        "This netlist is the one source of every size: the layout writer reads each finger's W and L",
        "and the resistor's segments, W and L from it alone.",
        "Ports: VDD VSS TRIM0 ... TRIM4 IOUT0 ... IOUT7 (TRIM4 the MSB, CMOS levels; NMOS sinks of",
        "1 uA each at tt, 27 C once trimmed).",
        "Nets labelled in the layout's top cell: the gate nets ng pg ncas pcas nd, and nr, R1's top.",
        *refined,
    ]
    return netlist.write(design, header)
