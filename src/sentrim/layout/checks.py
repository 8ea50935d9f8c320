"""Checks of the layout that extraction cannot make, on the array's guard ring, centroids and dummies."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import netlist, plan as planmod
from .netlist import NetlistError
from .plan import PlanError

# Magic writes each instance's `identify` name as GDS property 61
NAME_PROPERTY = 61
RING_LAYERS = {"tap": (65, 44), "li": (67, 20)}
# sky130's licon is 0.17 um square, so no narrower band of the ring can carry its contacts
BAND = 0.17
# how far outside the array's devices the ring is looked for
SEARCH = 2.0
# A finger moved onto another's place shifts its device's centroid by at least its own extent
# over its finger count. Half of that passes grid rounding and fails any misplaced finger.
SHARE = 0.5
SLACK = 1e-6


class CheckError(ValueError):
    """An input cannot be read, so no check can run."""


@dataclass(frozen=True)
class Instance:
    name: str          # property 61, empty when the GDS names none
    cell: str
    box: tuple         # x0, y0, x1, y1, um

    @property
    def centre(self):
        return (self.box[0] + self.box[2]) / 2, (self.box[1] + self.box[3]) / 2


@dataclass
class Design:
    subckt: netlist.Subckt
    plan: planmod.Plan
    layout: object     # klayout.db.Layout
    top: object        # klayout.db.Cell
    instances: list    # Instance
    named: dict = field(default_factory=dict)


@dataclass
class Result:
    name: str
    passed: bool
    summary: str
    details: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


def read_gds(path, top_name):
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"{path}: not a readable layout: {err}") from None
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"{path}: no cell {top_name}, the netlist's subcircuit")
    return layout, top


def instances_of(top):
    found, named = [], {}
    for inst in top.each_inst():
        box = inst.dbbox()
        name = inst.property(NAME_PROPERTY)
        item = Instance("" if name is None else str(name), inst.cell.name,
                        (box.left, box.bottom, box.right, box.top))
        if item.name in named:
            raise CheckError(f"two instances named {item.name} in {top.name}")
        if item.name:
            named[item.name] = item
        found.append(item)
    return found, named


def load(gds, plan_path, netlist_path) -> Design:
    subckt = netlist.read(netlist_path)
    plan = planmod.read(plan_path)
    planmod.check(plan, subckt)
    layout, top = read_gds(gds, subckt.name)
    found, named = instances_of(top)
    return Design(subckt, plan, layout, top, found, named)


def arrays(plan):
    """The plan's arrays by name, each with its rows."""
    return plan.groups()


def _dummy_names(row):
    return re.compile(r"DUMMY_(L|R|\d+)_" + re.escape(row.name))


def row_members(row, design):
    """Every instance whose centre lies within the height of the row's own devices (its dummies,
    for a row of dummies) and no farther out in x than the widest of them."""
    names = row.placed or [i.name for i in design.instances if _dummy_names(row).fullmatch(i.name)]
    boxes = [design.named[name].box for name in names if name in design.named]
    if not boxes:
        return []
    x0, y0, x1, y1 = _bbox(boxes)
    # an end dummy's centre lies half its width and a gap out
    reach = max(b[2] - b[0] for b in boxes) if row.placed else SLACK
    return [i for i in design.instances
            if y0 <= i.centre[1] <= y1 and x0 - reach <= i.centre[0] <= x1 + reach]


def _bbox(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _absent(design, names):
    return [name for name in names if name not in design.named]


# ---- guard ring ----

def check_ring(design) -> Result:
    groups = arrays(design.plan)
    if not groups:
        return Result("ring", False, "the plan holds no array row, so there is no ring to find")
    absent = _absent(design, [name for rows in groups.values() for row in rows for name in row.placed])
    if absent:
        return Result("ring", False, f"array devices not in the GDS: {', '.join(absent)}")
    details, figures, summaries = [], {}, []
    for group, rows in groups.items():
        found, figures[group] = _ring_of(design, group, rows)
        details += found
        if not found:
            x0, y0, x1, y1 = figures[group]["tap"]
            summaries.append(f"{group} {x1 - x0:.3f} x {y1 - y0:.3f} um with "
                             f"{len(figures[group]['tap_strips'])} strip(s)")
    figures["gaps"] = details
    if details:
        return Result("ring", False, f"open or missing: {len(details)} finding(s)", details, figures)
    return Result("ring", True, "closed, tap and li whole on all four sides and every strip: "
                  + ", ".join(summaries), [], figures)


def _ring_of(design, group, rows):
    import klayout.db as kdb

    members = {row.name: row_members(row, design) for row in rows}
    empty = [name for name, found in members.items() if not found]
    if empty:
        return [f"{group}: no instance found for row(s) {', '.join(empty)}"], {}
    inside = {id(i) for found in members.values() for i in found}
    dbu = design.layout.dbu

    def box(b):
        return kdb.DBox(*b).to_itype(dbu)

    array = box(_bbox([i.box for found in members.values() for i in found]))
    row_boxes = sorted(((box(_bbox([i.box for i in members[row.name]])), row.name) for row in rows),
                       key=lambda item: item[0].bottom)
    others = kdb.Region()
    for i in design.instances:
        if id(i) not in inside:
            others.insert(box(i.box))
    details, figures = [], {}
    for label, (layer, datatype) in RING_LAYERS.items():
        index = design.layout.find_layer(layer, datatype)
        shapes = kdb.Region() if index is None else kdb.Region(design.top.begin_shapes_rec(index))
        shapes.merge()
        found, ring, strips = _ring_gaps(label, shapes, array, row_boxes, others, dbu)
        details += [f"{group}: {line}" for line in found]
        if ring is not None:
            figures[label] = tuple(round(v * dbu, 3) for v in (ring.left, ring.bottom, ring.right, ring.top))
        figures[label + "_strips"] = strips
    return details, figures


def _ring_gaps(label, shapes, array, row_boxes, others, dbu):
    import klayout.db as kdb

    search, band = round(SEARCH / dbu), round(BAND / dbu)
    zone = kdb.Region(array.enlarged(search, search)) - kdb.Region(array) - others
    near = shapes & zone
    if near.is_empty():
        return [f"{label}: none within {SEARCH:g} um round the array"], None, []
    ring = near.bbox()
    short = [side for side, out in (("left", array.left - ring.left), ("bottom", array.bottom - ring.bottom),
                                    ("right", ring.right - array.right), ("top", ring.top - array.top))
             if out < band]
    if short:
        return [f"{label}: does not enclose the array on its {', '.join(short)} side"], ring, []
    bands = {
        "bottom": kdb.Box(ring.left, ring.bottom, ring.right, ring.bottom + band),
        "top": kdb.Box(ring.left, ring.top - band, ring.right, ring.top),
        "left": kdb.Box(ring.left, ring.bottom, ring.left + band, ring.top),
        "right": kdb.Box(ring.right - band, ring.bottom, ring.right, ring.top),
    }
    found = []
    for side, strip in bands.items():
        found += _gaps(f"{label}: the {side} side", strip, shapes, side in ("bottom", "top"), dbu)
    strips = []
    for (lower, below), (upper, above) in zip(row_boxes, row_boxes[1:]):
        if upper.bottom <= lower.top:
            continue
        within = shapes & kdb.Region(kdb.Box(ring.left + band, lower.top, ring.right - band, upper.bottom))
        if within.is_empty():
            # the writer joins every two rows of an array by a strip, and LU.2 counts on it
            found.append(f"{label}: no strip between {below} and {above}")
            continue
        # held to the full band from its lowest edge, so that a thinned strip shows a gap
        height = within.bbox()
        strip = kdb.Box(ring.left, height.bottom, ring.right, height.bottom + band)
        strips.append((below, above))
        found += _gaps(f"{label}: the strip between {below} and {above}", strip, shapes, True, dbu)
    return found, ring, strips


def _gaps(where, strip, shapes, along_x, dbu):
    import klayout.db as kdb

    found = []
    holes = (kdb.Region(strip) - shapes).merged()
    for hole in sorted((h.bbox() for h in holes.each()), key=lambda b: (b.left, b.bottom)):
        a, b = (hole.left, hole.right) if along_x else (hole.bottom, hole.top)
        axis = "x" if along_x else "y"
        found.append(f"{where} has a gap of {(b - a) * dbu:.3f} um at {axis} = {a * dbu:.3f} to {b * dbu:.3f}")
    return found


# ---- centroids ----

def matched_sets(rows, subckt):
    """An array's devices by length, and within a length by device: {(model, l): {stem: [fingers]}}.

    Devices of one length in one array are the fingers of one mirror, whose widths may differ, as
    an output diode narrower than its sinks.

    A stem is an instance name without its finger index and without the A or B of a series
    pair, so that a DAC bit's units are held as one. Where the A and the B devices of a stem have
    two fingers each or more, each is held on its own as well, under the stem with its letter.
    """
    sets = {}
    for row in rows:
        for name in row.placed:
            device = subckt.devices[name]
            sets.setdefault((device.model, device.l), {}).setdefault(_stem(name), []).append(name)
    for devices in sets.values():
        for stem, fingers in list(devices.items()):
            halves = {}
            for name in fingers:
                letter = re.fullmatch(r".*_\d+([AB])", name)
                if letter:
                    halves.setdefault(letter.group(1), []).append(name)
            if len(halves) == 2 and all(len(names) > 1 for names in halves.values()):
                for letter, names in sorted(halves.items()):
                    devices[stem + letter] = names
    return sets


def _stem(name):
    return re.sub(r"_\d+[AB]?$", "", name)


def _pairs(devices):
    """The stems that share out the array's fingers, without the A and B halves held again."""
    return {stem: fingers for stem, fingers in devices.items()
            if not (stem[-1] in "AB" and stem[:-1] in devices)}


def tolerance(boxes):
    """The largest offset in x and in y that a device of these fingers may have."""
    count = len(boxes)
    width = round(min(b[2] - b[0] for b in boxes), 6)
    height = round(min(b[3] - b[1] for b in boxes), 6)
    return SHARE * width / count, SHARE * height / count


def check_centroids(design) -> Result:
    groups = arrays(design.plan)
    if not groups:
        return Result("centroids", False, "the plan holds no array row, so there is no centroid to hold")
    absent = _absent(design, [name for rows in groups.values() for row in rows for name in row.placed])
    if absent:
        return Result("centroids", False, f"array devices not in the GDS: {', '.join(absent)}")
    details, figures, worst = [], {}, None
    for group, rows in groups.items():
        for (_, l), devices in matched_sets(rows, design.subckt).items():
            shared = _pairs(devices)
            if len(shared) < 2:
                continue
            every = [design.named[name].centre for fingers in shared.values() for name in fingers]
            cx = sum(c[0] for c in every) / len(every)
            cy = sum(c[1] for c in every) / len(every)
            details.append(f"{group}: L {l:g} um, {len(shared)} devices, {len(every)} fingers, "
                           f"centroid at x = {cx:.3f}, y = {cy:.3f} um")
            for stem, fingers in devices.items():
                boxes = [design.named[name].box for name in fingers]
                dx = round(sum((b[0] + b[2]) / 2 for b in boxes) / len(boxes) - cx, 6)
                dy = round(sum((b[1] + b[3]) / 2 for b in boxes) / len(boxes) - cy, 6)
                tx, ty = tolerance(boxes)
                ratio = max(abs(dx) / tx, abs(dy) / ty)
                figures[stem] = {"dx": dx, "dy": dy, "tx": tx, "ty": ty, "fingers": len(fingers),
                                 "array": group}
                off = abs(dx) > tx + SLACK or abs(dy) > ty + SLACK
                details.append(f"  {stem:<8} {len(fingers)} fingers  x {dx:+8.3f}  y {dy:+8.3f} um  "
                               f"within {tx:.4f}, {ty:.4f}{'  OFF' if off else ''}")
                if worst is None or ratio > worst[1]:
                    worst = (stem, ratio)
    if worst is None:
        return Result("centroids", False, "no length in an array has two devices to hold together")
    figures["worst"] = worst[0]
    w = figures[worst[0]]
    off = sorted(stem for stem, f in figures.items() if stem != "worst"
                 and (abs(f["dx"]) > f["tx"] + SLACK or abs(f["dy"]) > f["ty"] + SLACK))
    summary = (f"worst {worst[0]} at x {w['dx']:+.3f} um, y {w['dy']:+.3f} um "
               f"against {w['tx']:.4f}, {w['ty']:.4f} um")
    if off:
        return Result("centroids", False, f"{', '.join(off)} off the array's centroid, {summary}",
                      details, figures)
    return Result("centroids", True, summary, details, figures)


# ---- dummies ----

def rows_needing_dummies(design):
    """Rows that declare a dummy, and every array row holding its array's most numerous length."""
    largest = set()
    for rows in arrays(design.plan).values():
        sets = matched_sets(rows, design.subckt)
        devices = max(sets.values(), key=lambda d: sum(len(f) for f in _pairs(d).values()))
        largest |= {name for fingers in devices.values() for name in fingers}
    return [row for row in design.plan.rows
            if row.dummy or (row.group and largest & set(row.placed))]


def _dummy_cell(row, design):
    size = design.subckt.devices[row.dummy]
    for name in row.placed:
        device = design.subckt.devices[name]
        if (device.model, device.w, device.l) == (size.model, size.w, size.l) and name in design.named:
            return design.named[name].cell
    found = design.named.get(row.dummy)
    return found.cell if found else None


def check_dummies(design) -> Result:
    rows = rows_needing_dummies(design)
    if not rows:
        return Result("dummies", False, "no row of the plan calls for dummies")
    details, failed = [], []
    figures = {"rows": {}, "failed": failed}
    for row in rows:
        if not row.dummy:
            failed.append(f"{row.name}: holds the array's matched fingers and declares no dummy")
            continue
        absent = _absent(design, row.placed)
        expected = _dummy_cell(row, design)
        if absent or expected is None:
            failed.append(f"{row.name}: not in the GDS: {', '.join(absent or [row.dummy])}")
            continue
        ordered = sorted(row_members(row, design), key=lambda i: i.centre[0])
        if not ordered:
            failed.append(f"{row.name}: no instance found")
            continue
        # a dummy slot, or an end of a row of dummies, is held by its name
        lost = [f"{row.name}: no dummy in slot {index + 1}, {name} is not in the GDS"
                for index, name in ((index, f"DUMMY_{index}_{row.name}")
                                    for index, device in enumerate(row.devices) if device == planmod.SLOT)
                if name not in design.named]
        if not row.placed:
            lost += [f"{row.name}: no dummy at the {end} end, {name} is not in the GDS"
                     for end, name in (("left", f"DUMMY_L_{row.name}"), ("right", f"DUMMY_R_{row.name}"))
                     if name not in design.named]
        if lost:
            failed += lost
            continue
        # the row between its ends, dummy slots included
        own = ordered[1:-1] or ordered
        spaces = [b.box[0] - a.box[2] for a, b in zip(own, own[1:])]
        allowed = max(spaces) if spaces else row.gap
        ends = {}
        for end, candidate in (("left", ordered[0]), ("right", ordered[-1])):
            label = candidate.name or f"an unnamed {candidate.cell}"
            if candidate.name in design.subckt.devices:
                failed.append(f"{row.name}: no dummy at the {end} end, {candidate.name} ends the row")
                continue
            if candidate.cell != expected:
                failed.append(f"{row.name}: {label} at the {end} end is a {candidate.cell}, "
                              f"not a {expected} of {row.dummy}'s size")
                continue
            beside = own[0] if end == "left" else own[-1]
            if beside.name in design.subckt.devices and beside.cell != candidate.cell:
                failed.append(f"{row.name}: {label} at the {end} end is a {candidate.cell}, "
                              f"not a {beside.cell} of the size of {beside.name} beside it")
                continue
            space = own[0].box[0] - candidate.box[2] if end == "left" else candidate.box[0] - own[-1].box[2]
            if space > allowed + SLACK:
                failed.append(f"{row.name}: {label} at the {end} end lies {space:.3f} um from the row, "
                              f"farther than its devices' {allowed:.3f} um")
                continue
            ends[end] = (label, space)
        if len(ends) == 2:
            figures["rows"][row.name] = ends
            details.append(f"{row.name}: {ends['left'][0]} and {ends['right'][0]}, {expected}, "
                           f"{ends['left'][1]:.3f} and {ends['right'][1]:.3f} um from the row")
    if failed:
        return Result("dummies", False, f"{len(failed)} end(s) without a fitting dummy",
                      failed + details, figures)
    return Result("dummies", True, f"a dummy at both ends of {', '.join(r.name for r in rows)}",
                  details, figures)


CHECKS = (check_ring, check_centroids, check_dummies)


def run(design):
    return [check(design) for check in CHECKS]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m sentrim.layout.checks",
        description="Holds the layout to its plan: the array's guard ring closed, each device's fingers "
        "on the array's centroid, a dummy at both ends of the rows that need one.")
    parser.add_argument("gds", help="the layout, build/layout/bias_core.gds")
    parser.add_argument("plan", help="layout/bias_core_plan.toml")
    parser.add_argument("netlist", help="netlist/bias_core.spice")
    args = parser.parse_args(argv)
    try:
        design = load(args.gds, args.plan, args.netlist)
    except (CheckError, NetlistError, PlanError) as err:
        print(f"layout checks: {err}", file=sys.stderr)
        return 2
    results = run(design)
    for result in results:
        print(f"{result.name:<10} {'pass' if result.passed else 'FAIL'}  {result.summary}")
        for line in result.details:
            print(f"    {line}")
    failed = [r.name for r in results if not r.passed]
    print(f"layout checks: {len(results) - len(failed)} of {len(results)} pass"
          + (f", failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
