"""Gate, resistor body and footprint areas of the layout that `make design` writes."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sentrim import models
from sentrim.layout import netlist, plan as planmod
from sentrim.layout.netlist import NetlistError
from sentrim.layout.plan import SLOT, PlanError

# sky130 GDS layers, as the kit's KLayout LVS deck reads them
POLY = (66, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY_RES = (66, 13)
URPM = (79, 20)
# Magic writes each instance's `identify` name as GDS property 61
NAME_PROPERTY = 61
DUMMY = "DUMMY_"
RESISTOR = models.MODEL["res_xhigh_po"]


class AreaError(ValueError):
    """An input cannot be read, or holds nothing to measure."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    box: kdb.Box       # in database units, in the top cell
    gate: float        # um2 of poly over diffusion
    body: float        # um2 of xhigh_po body


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise AreaError(f"{path}: not a readable layout: {err}") from None
    return layout


def top_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise AreaError(f"no cell {name} in the layout")
    return cell


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _um2(layout, region):
    return region.area() * layout.dbu ** 2


def gate_area(layout, cell):
    return _um2(layout, _region(layout, cell, POLY) & _region(layout, cell, DIFF))


def body_area(layout, cell):
    # the body marker ends at the heads' inner contacts
    body = _region(layout, cell, POLY) & _region(layout, cell, POLY_RES) & _region(layout, cell, URPM)
    return _um2(layout, body)


def instances(layout, top):
    found, cache = {}, {}
    for inst in top.each_inst():
        name = inst.property(NAME_PROPERTY)
        if name is None:
            raise AreaError(f"an instance of {inst.cell.name} in {top.name} has no name "
                            f"(GDS property {NAME_PROPERTY})")
        name = str(name)
        if name in found:
            raise AreaError(f"two instances named {name} in {top.name}")
        if inst.is_regular_array():
            raise AreaError(f"{name}: an array instance; the writer places each device alone")
        index = inst.cell_index
        if index not in cache:
            cell = layout.cell(index)
            cache[index] = (gate_area(layout, cell), body_area(layout, cell))
        found[name] = Instance(name, inst.cell.name, inst.bbox(), *cache[index])
    return found


def planned_dummies(plan):
    return sum(2 + row.devices.count(SLOT) for row in plan.rows if row.dummy)


def measure(layout, top, subckt, plan=None):
    """The figures by name, in um, um2, % and counts."""
    placed = instances(layout, top)
    absent = [name for name in subckt.devices if name not in placed]
    if absent:
        raise AreaError(f"{top.name} lacks netlist device(s) {', '.join(absent)}")
    strangers = [name for name in placed if name not in subckt.devices and not name.startswith(DUMMY)]
    if strangers:
        raise AreaError(f"{top.name} holds instance(s) neither in the netlist nor dummies: "
                        f"{', '.join(strangers)}")
    transistors = [device for device in subckt.devices.values() if device.model != RESISTOR]
    resistors = [device for device in subckt.devices.values() if device.model == RESISTOR]
    dummies = [item for name, item in placed.items() if name.startswith(DUMMY)]
    if plan is not None and len(dummies) != planned_dummies(plan):
        raise AreaError(f"{top.name} holds {len(dummies)} dummies, the plan {planned_dummies(plan)}")
    blank = [device.name for device in transistors if placed[device.name].gate <= 0]
    blank += [item.name for item in dummies if item.gate <= 0]
    blank += [device.name for device in resistors if placed[device.name].body <= 0]
    if blank:
        raise AreaError(f"nothing measured in {', '.join(blank)}: no poly over diffusion "
                        "or no resistor body in its cell")

    drawn = sum(device.w * device.l for device in transistors)
    gate = sum(placed[device.name].gate for device in transistors)
    off = [device for device in transistors
           if abs(placed[device.name].gate - device.w * device.l) > 0.01 * device.w * device.l]

    # footprint: every instance's bounding box, united with the top cell's own tap (rings, strips)
    boxes = kdb.Region()
    for item in placed.values():
        boxes.insert(item.box)
    boxes.merge()
    index = layout.find_layer(*TAP)
    rings = kdb.Region() if index is None else kdb.Region(top.shapes(index)).merged()
    block = top.bbox()
    block_area = block.width() * block.height() * layout.dbu ** 2
    everything = _region(layout, top, POLY) & _region(layout, top, DIFF)

    return {
        "transistors": len(transistors),
        "gate_netlist_um2": drawn,
        "gate_measured_um2": gate,
        "gate_difference_percent": 100 * (gate - drawn) / drawn,
        "transistors_off_by_1_percent": len(off),
        "dummies": len(dummies),
        "dummy_gate_um2": sum(item.gate for item in dummies),
        "gate_whole_block_um2": _um2(layout, everything),
        "resistors": len(resistors),
        "resistor_netlist_um2": sum(device.w * device.l for device in resistors),
        "resistor_body_um2": sum(placed[device.name].body for device in resistors),
        "device_boxes_um2": _um2(layout, boxes),
        "rings_and_strips_um2": _um2(layout, rings),
        "footprint_um2": _um2(layout, (boxes + rings).merged()),
        "block_width_um": block.width() * layout.dbu,
        "block_height_um": block.height() * layout.dbu,
        "block_um2": block_area,
        "gate_share_percent": 100 * gate / block_area,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("plan")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        subckt = netlist.read(args.netlist)
        plan = planmod.read(args.plan)
        planmod.check(plan, subckt)
        layout = read_layout(args.gds)
        figures = measure(layout, top_cell(layout, subckt.name), subckt, plan)
    except (AreaError, NetlistError, PlanError) as err:
        print(f"layout_areas: {err}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
