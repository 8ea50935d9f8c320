"""Magic Tcl for the top cell: the kit's generators draw each device, then wires, vias, rings,
wells and labels are painted, and the cell is written as GDS."""
from __future__ import annotations


def _um(value: float) -> str:
    return f"{value:.3f}um"


def top_tcl(name: str, drawing, gds_path: str, mag_dir: str, lef_path: str) -> str:
    kinds = {}
    for p in drawing.instances:
        kinds[p.footprint.kind.key] = p.footprint.kind
    out = [f"# Written by sentrim.layout from the netlist and the layout plan: the top cell {name}.",
           "# Do not edit: rebuild with `make design`.",
           "drc off", "crashbackups stop", "snap internal"]
    for key, kind in sorted(kinds.items()):
        out.append(f"set K({key}) [magic::gencell_makecell sky130::{kind.generator} {kind.tcl_params()}]")
    out += [f"load {name} -force", "box 0 0 0 0"]
    for p in drawing.instances:
        kind = p.footprint.kind
        turn = f" {kind.rotate}" if kind.rotate else ""
        out.append(f"getcell $K({kind.key}){turn} child 0 0 parent {_um(p.x)} {_um(p.y)}")
        out.append(f"identify {p.name}")
    for layer, x0, y0, x1, y1 in drawing.shapes:
        out.append(f"box {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}")
        out.append(f"paint {layer}")
    port = 1
    for text, layer, x, y, is_port in drawing.labels:
        out.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        out.append(f"label {text} c {layer}")
        if is_port:
            out.append(f"port make {port}")
            port += 1
    # -hide covers each metal layer but the pins with one obstruction
    out += ["select top cell", f"cd {mag_dir}", "writeall force", f"gds write {gds_path}",
            f"lef write {lef_path} -hide", "quit -noprompt"]
    return "\n".join(out) + "\n"
