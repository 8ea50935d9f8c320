"""Device tables by condition, and the resistor's model card."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from sentrim import ngspice, spec as config, tables

# the design point's corner and temperature
DESIGN = ("tt", 27.0)


class ModelError(RuntimeError):
    """The equations found no operating point or no size."""


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float

    @property
    def label(self) -> str:
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


class Kit:
    """Device tables by corner and temperature, and the resistor's model."""

    def __init__(self, folder: Path = tables.FOLDER):
        self.folder = Path(folder)
        self._tables: dict[tuple, tables.Table] = {}
        self._var_mult: dict[str, float] = {}

    def table(self, device: str, corner: str, temp: float) -> tables.Table:
        key = (device, corner, float(temp))
        if key not in self._tables:
            self._tables[key] = tables.load(device, corner, temp, self.folder)
        return self._tables[key]

    def var_mult(self, corner: str) -> float:
        if corner not in self._var_mult:
            self._var_mult[corner] = resistor_var_mult(corner)
        return self._var_mult[corner]

    def resistor_ohm(self, w: float, l: float, corner: str, temp: float) -> float:
        return resistor_ohm(w, l, self.var_mult(corner), temp)


VAR_MULT_RE = re.compile(r"sky130_fd_pr__res_xhigh_po__var_mult\s*=\s*([-+0-9.eE]+)")


def resistor_var_mult(corner_name: str) -> float:
    """The res_xhigh_po spread of the corner, from the kit's r+c file that its header includes."""
    corner = config.load(tables.CONFIG).corner(corner_name)
    header = ngspice.header(corner, 27)
    folder = ngspice.library_folder()
    candidates = []
    for line in header.splitlines():
        match = re.match(r'\.include\s+"([^"]+)"', line)
        if match and "r+c" in match.group(1) and match.group(1).endswith("__lin.spice"):
            candidates.append(Path(match.group(1)))
    if corner.res is None and not candidates:
        candidates = [folder / "r+c" / "res_typical__cap_typical__lin.spice"]
    if len(candidates) != 1:
        raise ModelError(f"corner {corner_name}: {len(candidates)} resistor files in its header")
    found = VAR_MULT_RE.search(candidates[0].read_text())
    if found is None:
        raise ModelError(f"{candidates[0]}: no res_xhigh_po var_mult")
    return float(found.group(1))


def resistor_ohm(w: float, l: float, var_mult: float, temp: float) -> float:
    """res_xhigh_po by the kit's model card: body and two heads, each with its temperature terms
    about 27 C, as the kit's ngspice library applies them."""
    leff = l - 0.0592
    we = (w - 0.056) - 0.0672 * max(0.69 - w, 0.0)
    delta = temp - 27.0
    body = 2000.0 * leff / we * (1 - 1.47e-3 * delta + 2.7e-6 * delta ** 2)
    head = 188.2 / (we + 1.41) * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)
    return (1 + var_mult) * (body + 2 * head)


def resistor_length(ohm: float, w: float, var_mult: float) -> float:
    """The drawn L of res_xhigh_po at 27 C for ohm at width w, the inverse of resistor_ohm."""
    we = (w - 0.056) - 0.0672 * max(0.69 - w, 0.0)
    head = 188.2 / (we + 1.41)
    body = ohm / (1 + var_mult) - 2 * head
    if body <= 0:
        raise ModelError(f"{ohm:.0f} ohm is under the heads of a {w:g} um res_xhigh_po")
    return body * we / 2000.0 + 0.0592
