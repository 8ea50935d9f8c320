"""Kit devices drawn by Magic's sky130 generators, and the places of their terminals.

Pass 1 of the layout writer asks Magic to draw one cell for each distinct device (model, W, L,
guard ring, turn) and to write it as GDS. read_footprint() then finds, in that GDS, the metal1
of each terminal: the two source/drain stripes, the gate bar on top, the guard ring's top side,
or a resistor's two heads. A device whose metal does not read as expected is an error.
"""
from __future__ import annotations

from dataclasses import dataclass

from sentrim import models

GRID = 0.005          # the kit's manufacturing grid, um
M1 = (68, 20)         # metal1 drawing layer in the kit's GDS

RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


class DeviceError(ValueError):
    """A device cannot be drawn, or its drawn terminals cannot be found."""


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Kind:
    """One distinct drawn device: the generator and the parameters it is called with."""
    generator: str        # e.g. sky130_fd_pr__nfet_01v8_lvt
    params: tuple         # ((name, value), ...) in the generator's terms
    rotate: int = 0       # clockwise turn in degrees, as Magic's getcell takes it
    mos: bool = True

    @property
    def key(self) -> str:
        text = self.generator.replace("sky130_fd_pr__", "")
        for name, value in self.params:
            text += f"_{name}{value}"
        if self.rotate:
            text += f"_r{self.rotate}"
        return text.replace(".", "p")

    def tcl_params(self) -> str:
        return " ".join(f"{name} {value}" for name, value in self.params)


def kind_of(device, guard: bool) -> Kind:
    model = device.model
    if model == models.MODEL["res_xhigh_po"]:
        suffix = RES_WIDTHS.get(round(device.w, 2))
        if suffix is None:
            raise DeviceError(f"{device.name}: res_xhigh_po is drawn at W of "
                              f"{', '.join(str(w) for w in RES_WIDTHS)} um only, not {device.w:g}")
        # turned 90 degrees clockwise, so the generator's left guard side ends on top
        params = (("w", f"{device.w:g}"), ("l", f"{snap(device.l):g}"), ("guard", 1), ("viagl", 100))
        return Kind(f"{model}_{suffix}", params, rotate=90, mos=False)
    if models.TERMINALS.get(model) == models.MOS:
        params = [("w", f"{snap(device.w):g}"), ("l", f"{snap(device.l):g}"), ("nf", 1), ("m", 1)]
        params += [("guard", 1), ("viagt", 100)] if guard else [("guard", 0)]
        return Kind(model, tuple(params))
    raise DeviceError(f"{device.name}: no generator for {model}")


@dataclass
class Footprint:
    """A drawn device in its own coordinates (origin at the cell's centre, after the turn)."""
    kind: Kind
    bbox: tuple                 # (x0, y0, x1, y1) of every layer, um
    pads: dict                  # terminal role -> (x, y) where a via1 lands on its metal1
    guard_strip: tuple = None   # (x0, y0, x1, y1) of the guard ring's top metal1, if any


def _turn(box, rotate):
    x0, y0, x1, y1 = box
    if rotate == 0:
        return box
    if rotate == 90:                      # clockwise: (x, y) -> (y, -x)
        return (y0, -x1, y1, -x0)
    raise DeviceError(f"turn of {rotate} degrees is not drawn")


def read_footprint(kind: Kind, gds_path: str) -> Footprint:
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(gds_path)
    top = [cell for cell in layout.top_cells()]
    if len(top) != 1:
        raise DeviceError(f"{gds_path}: expected one top cell, found {len(top)}")
    top = top[0]
    dbu = layout.dbu
    box = top.dbbox()
    bbox = _turn((box.left, box.bottom, box.right, box.top), kind.rotate)
    index = layout.find_layer(*M1)
    if index is None:
        raise DeviceError(f"{gds_path}: no metal1 in the drawn {kind.generator}")
    rects = []
    for polygon in kdb.Region(top.begin_shapes_rec(index)).merged().each():
        b = polygon.bbox()
        if not polygon.is_box():
            raise DeviceError(f"{gds_path}: metal1 that is not a rectangle at {b}")
        rects.append(_turn((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu), kind.rotate))
    guard = dict(kind.params).get("guard") == 1
    pads, strip = (_mos_pads if kind.mos else _res_pads)(rects, guard, gds_path)
    pads = {role: (snap(x), snap(y)) for role, (x, y) in pads.items()}
    return Footprint(kind, tuple(snap(v) for v in bbox), pads, strip)


def _size(r):
    return r[2] - r[0], r[3] - r[1]


def _centre(r):
    return (r[0] + r[2]) / 2, (r[1] + r[3]) / 2


def _guard(rects, gds_path):
    """The guard ring's metal1: the widest horizontal strip, which must lie above all else."""
    wide = max(rects, key=lambda r: _size(r)[0])
    if _centre(wide)[1] < max(_centre(r)[1] for r in rects if r is not wide):
        raise DeviceError(f"{gds_path}: the guard ring's metal1 is not on top")
    return wide


def _mos_pads(rects, guard, gds_path):
    strip = None
    if guard:
        strip = _guard(rects, gds_path)
        rects = [r for r in rects if r is not strip]
    tall = [r for r in rects if _size(r)[1] > _size(r)[0]]
    flat = [r for r in rects if _size(r)[1] <= _size(r)[0]]
    if len(tall) != 2 or len(flat) != 2:
        raise DeviceError(f"{gds_path}: expected two source/drain stripes and two gate bars in "
                          f"metal1, found {len(tall)} and {len(flat)}")
    left, right = sorted(tall, key=lambda r: _centre(r)[0])
    gate = max(flat, key=lambda r: _centre(r)[1])
    pads = {"d": _centre(left), "s": _centre(right), "g": _centre(gate)}
    if guard:
        # the guard's via1 sits left of the left stripe, at least 0.5 um from it, on the strip
        x_sd = _centre(left)[0]
        x = min(x_sd - 0.5, (strip[0] + left[0]) / 2)
        if x - 0.16 < strip[0] - 0.12:
            raise DeviceError(f"{gds_path}: no room for a via on the guard ring left of the drain")
        pads["b"] = (x, _centre(strip)[1])
    return pads, strip


def _res_pads(rects, guard, gds_path):
    if not guard:
        raise DeviceError(f"{gds_path}: a resistor is drawn with its guard ring")
    strip = _guard(rects, gds_path)
    heads = [r for r in rects if r is not strip]
    if len(heads) != 2:
        raise DeviceError(f"{gds_path}: expected two resistor heads in metal1, found {len(heads)}")
    left, right = sorted(heads, key=lambda r: _centre(r)[0])
    pads = {"r0": _centre(left), "r1": _centre(right), "b": (_centre(strip)[0], _centre(strip)[1])}
    return pads, strip


def pass1_tcl(kinds, gds_dir: str) -> str:
    """Magic Tcl that draws each kind once and writes it to GDS_DIR/KEY.gds."""
    lines = ["# Written by sentrim.layout (pass 1): one drawn cell per device kind, for its terminals.",
             "drc off", "crashbackups stop"]
    for kind in kinds:
        lines.append(f"set c [magic::gencell_makecell sky130::{kind.generator} {kind.tcl_params()}]")
        lines.append("load $c")
        lines.append(f"gds write {gds_dir}/{kind.key}.gds")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"
