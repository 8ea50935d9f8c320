"""The design record, written out as netlist/bias_core.spice."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from sentrim import models

GRID_UM = 0.005
PORTS = "VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7"
BITS = 5
OUTPUTS = 8


class DesignError(ValueError):
    """A design record that cannot be written."""


def snap(value_um: float, step_um: float = GRID_UM, up: bool = True) -> float:
    """value on a grid of step_um, rounded up by default; the result is a multiple of the kit grid."""
    if not math.isfinite(value_um) or value_um <= 0:
        raise DesignError(f"size {value_um} um is not a positive length")
    if step_um < GRID_UM or abs(round(step_um / GRID_UM) - step_um / GRID_UM) > 1e-9:
        raise DesignError(f"grid {step_um} um is not a multiple of the kit grid {GRID_UM} um")
    count = value_um / step_um
    # a value a hair over a grid point is that point, so floating noise cannot move a size
    count = math.ceil(count - 1e-6) if up else math.floor(count + 1e-6)
    return round(max(count, 1) * step_um, 3)


def size_text(value_um: float) -> str:
    units = round(value_um / GRID_UM)
    if abs(units * GRID_UM - value_um) > 1e-9:
        raise DesignError(f"size {value_um} um is off the kit grid of {GRID_UM} um")
    return f"{units * GRID_UM:.3f}".rstrip("0").rstrip(".")


@dataclass(frozen=True)
class Device:
    device: str
    w: float
    l: float
    count: int = 1
    # parameter names for W and L in a session's deck, which alterparam sets
    names: tuple[str | None, str | None] = field(default=(None, None), compare=False)

    def __post_init__(self):
        if self.device not in models.MODEL:
            raise DesignError(f"unknown device {self.device!r}")
        if self.count < 1:
            raise DesignError(f"{self.device}: count {self.count}")
        for value in (self.w, self.l):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise DesignError(f"{self.device}: size {value!r} um is not a positive length")

    def line(self, name: str, nets: str) -> str:
        w, l = ("{" + given + "}" if given else size_text(value)
                for given, value in zip(self.names, (self.w, self.l)))
        return f"{name} {nets} {models.MODEL[self.device]} w={w} l={l}"


@dataclass
class Design:
    """Every device of bias_core by role; counts are parallel fingers unless a role says otherwise."""

    m1: Device
    m2: Device            # count = K, each the size of M1
    m1c: Device
    m2c: Device
    r1: Device            # count = segments in series
    m3: Device            # M3 and M4
    mpc: Device           # M3C, M4C and MOC
    mbn1: Device
    mbp1: Device
    mbp2: Device
    mbn2: Device          # count = devices in series
    native: Device        # MST1 and MST2
    pullup: Device
    sense: Device         # MSN and MSN2
    pulldown: Device      # MSTP
    hold_charge: Device   # MHC
    hold_cap: Device      # MCH
    hold_pullup: Device   # MPH
    base: Device          # the trim DAC's base, count = fingers
    unit: Device          # one of a DAC unit's two series devices; bit k has 2^k units
    switch: Device        # one for each unit
    inverter_n: Device
    inverter_p: Device
    md: Device            # count = fingers
    mdc: Device
    ms: Device            # count = fingers, each sink
    msc: Device
    notes: dict = field(default_factory=dict)

    def check(self) -> None:
        if self.m2.w != self.m1.w or self.m2.l != self.m1.l:
            raise DesignError("M2's fingers must be the size of M1")
        if self.md.l != self.ms.l or self.md.count != self.ms.count:
            raise DesignError("the output diode must have a sink's length and fingers")
        if self.mbn2.count != 2:
            raise DesignError("MBN2 is two devices in series")
        if self.unit.count != 1 or self.switch.count != 1:
            raise DesignError("a DAC unit and its switch are single devices")


def _fingers(name: str, count: int, always_suffix: bool = False) -> list[str]:
    if count == 1 and not always_suffix:
        return [name]
    return [f"{name}_{index}" for index in range(count)]


def write(design: Design, header: list[str]) -> str:
    """The netlist text; header lines are written as comments above the subcircuit."""
    design.check()
    d = design
    lines = [f"* {text}" if text else "*" for text in header]
    lines.append(f".subckt bias_core {PORTS}")
    resistor = f"R1 ({d.r1.count} segments in series)" if d.r1.count > 1 else "R1"
    lines.append(f"* Beta-multiplier core: M1 diode (1x) and M2 ({d.m2.count} parallel, K = {d.m2.count}) "
                 f"with {resistor} in its source;")
    lines.append("* low-voltage cascodes M1C, M2C (gate ncas); PMOS mirror M3/M4 with cascodes M3C/M4C "
                 "(gate pcas).")
    lines.append(d.m1.line("XM1", "n1d ng VSS VSS"))
    lines.append(d.m1c.line("XM1C", "ng ncas n1d VSS"))
    lines += [d.m1.line(name, "n2d ng nr VSS") for name in _fingers("XM2", d.m2.count, True)]
    lines += [d.m2c.line(name, "pg ncas n2d VSS") for name in _fingers("XM2C", d.m2c.count, True)]
    taps = ["nr"] + [f"nr{index}" for index in range(1, d.r1.count)] + ["VSS"]
    for index, name in enumerate(_fingers("XR1", d.r1.count)):
        lines.append(d.r1.line(name, f"{taps[index]} {taps[index + 1]} VSS"))
    lines.append(d.m3.line("XM3", "p3d pg VDD VDD"))
    lines.append(d.mpc.line("XM3C", "pg pcas p3d VDD"))
    lines.append(d.m3.line("XM4", "p4d pg VDD VDD"))
    lines.append(d.mpc.line("XM4C", "ng pcas p4d VDD"))
    lines.append("* Cascode bias: pcas from MBN1 (mirror of M1) into the PMOS diode MBP1; ncas from MBP2")
    lines.append("* (mirror of M3) into the NMOS diode MBN2, two devices in series.")
    lines.append(d.mbn1.line("XMBN1", "pcas ng VSS VSS"))
    lines.append(d.mbp1.line("XMBP1", "pcas pcas VDD VDD"))
    lines.append(d.mbp2.line("XMBP2", "ncas pg VDD VDD"))
    lines.append(d.mbn2.line("XMBN2_0", "ncas ncas nbn2 VSS"))
    lines.append(d.mbn2.line("XMBN2_1", "nbn2 ncas VSS VSS"))
    lines.append("* Start-up: while sn is high, the natives MST1 and MST2 inject from VDD into ng and ncas,")
    lines.append("* and MSTP pulls pg down, which carries the DAC's units.")
    lines.append("* MSN (gate nd) and MSN2 (gate ncas) in series pull sn low once the outputs' diode")
    lines.append("* carries current and the cascode bias is up; MPU (gate ncas) is the weak pull-up of sn.")
    lines.append(d.native.line("XMST1", "VDD sn ng VSS"))
    lines.append(d.native.line("XMST2", "VDD sn ncas VSS"))
    lines.append(d.pullup.line("XMPU", "sn ncas VDD VDD"))
    lines.append(d.sense.line("XMSN", "sn nd snx VSS"))
    lines.append(d.sense.line("XMSN2", "snx ncas VSS VSS"))
    lines.append(d.pulldown.line("XMSTP", "pg sn VSS VSS"))
    lines.append("* Power-up hold: MPH holds sn high after each rise of VDD until MHC has charged hold.")
    lines.append("* The native MHD lets hold fall with VDD, so a short power-down empties it; nd keeps")
    lines.append("* charge then, and the sense alone would let go at a few % of I_op.")
    lines.append(d.hold_charge.line("XMHC", "hold VSS VDD VDD"))
    lines.append(d.native.line("XMHD", "VDD hold hold VSS"))
    lines.append(d.hold_cap.line("XMCH", "VSS hold VSS VSS"))
    lines.append(d.hold_pullup.line("XMPH", "sn hold VDD VDD"))
    lines.append(f"* Trim DAC: the base MO ({d.base.count} fingers) and the units MUk_j (2^k for bit k) mirror M3;")
    lines.append("* each unit is two devices in series, MUk_jA from VDD to mk and MUk_jB from mk to uk;")
    lines.append("* the switches MSWk_j (gate tbk, TRIMk inverted by MIPk and MINk) join bit k's units to po,")
    lines.append("* and the cascodes MOC (gate pcas) feed the NMOS diode.")
    for name in _fingers("XMO", d.base.count, True):
        lines.append(d.base.line(name, "po pg VDD VDD"))
        lines.append(d.mpc.line(name.replace("XMO", "XMOC"), "nd pcas po VDD"))
    for bit in range(BITS):
        for index in range(2 ** bit):
            lines.append(d.unit.line(f"XMU{bit}_{index}A", f"m{bit} pg VDD VDD"))
            lines.append(d.unit.line(f"XMU{bit}_{index}B", f"u{bit} pg m{bit} VDD"))
    for bit in range(BITS):
        lines += [d.switch.line(f"XMSW{bit}_{index}", f"po tb{bit} u{bit} VDD") for index in range(2 ** bit)]
    for bit in range(BITS):
        lines.append(d.inverter_p.line(f"XMIP{bit}", f"tb{bit} TRIM{bit} VDD VDD"))
        lines.append(d.inverter_n.line(f"XMIN{bit}", f"tb{bit} TRIM{bit} VSS VSS"))
    lines.append(f"* Cascoded NMOS diode: MD, {d.md.count} fingers, its gate nd at the top of the "
                 "cascode MDC (gate ncas).")
    lines += [d.md.line(name, "dd nd VSS VSS") for name in _fingers("XMD", d.md.count, True)]
    lines += [d.mdc.line(name, "nd ncas dd VSS") for name in _fingers("XMDC", d.mdc.count, True)]
    lines.append(f"* Eight cascoded sinks: MSk, {d.ms.count} fingers of the diode's finger size; "
                 "MSCk cascodes (gate ncas).")
    for output in range(OUTPUTS):
        lines += [d.ms.line(name, f"s{output} nd VSS VSS")
                  for name in _fingers(f"XMS{output}", d.ms.count, True)]
        lines += [d.msc.line(name, f"IOUT{output} ncas s{output} VSS")
                  for name in _fingers(f"XMSC{output}", d.msc.count, True)]
    lines.append(".ends bias_core")
    return "\n".join(lines) + "\n"
