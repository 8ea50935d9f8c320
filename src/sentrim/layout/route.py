"""Placement and routing of the plan's rows, in columns side by side.

The scheme is simple and correct by construction:
- Each column is a stack of rows from the bottom up. Each row owns the routing channel just
  above it (above its ring's top side, for an array's last row). An array's rows are centred
  on its widest.
- Every terminal rises on its own metal2 wire from a via1 on its metal1 to its net's metal3
  track in that channel (via2). Terminals of one row never share an x, so metal2 wires never meet.
  Nets whose spans do not overlap share a track.
- A net in more than one channel of a column, or labelled, runs on a metal4 spine over the
  column's rows, near its terminals; each of its tracks reaches the spine (via3).
- A net in more than one column runs on a metal3 track of a band above the columns, which each
  column's spine of that net reaches.
- A row that overhangs, when longer than its column is wide, ends at the column's right side and
  reaches left over the columns before it, above their rows.
Nothing here is checked against the kit's rules: signoff's DRC and LVS judge the result.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .devices import Footprint, snap
from .plan import SLOT, rail_of

# widths and pads, um (sky130: metal2 0.14 min, metal3 and metal4 0.30 min)
M2_W = 0.14
M3_W = 0.30
M4_W = 0.30
VIA1_PAD = 0.32        # metal1 and metal2 squares around a via1 (its contact area is 0.26)
VIA1_CUT = 0.26
VIA2_PAD = 0.40        # metal2 and metal3 around a via2 (contact area 0.28)
VIA2_CUT = 0.28
VIA3_PAD = 0.40        # metal3 and metal4 around a via3 (contact area 0.32)
VIA3_CUT = 0.32
TRACK_PITCH = 0.8      # metal3 tracks
M3_SPACE = 0.3         # metal3 least spacing
TRACK_MIN = 1.0        # the shortest metal3 track
SPINE_PITCH = 1.0      # metal4 spines
SPINE_EDGE = 0.5       # from a column's side to its outermost spine
CHANNEL_MARGIN = 0.6   # from a row's top to its first track, and from the last track to the next row
COLUMN_GAP = 3.0       # between columns
RING_MARGIN = 0.8      # from an array's devices to its ring
RING_W = 0.17          # the ring's tap and local interconnect width
WELL_OVER_TAP = 0.25   # n-well beyond a PMOS array's n-tap ring
TERMINAL_MIN_DX = 0.45 # two terminals of one row closer than this in x would short their wires
BOUNDARY_GAP = 1.5     # between neighbours of a row in different wells, and round thick oxide
# the gate nets, and R1's top, where the benches look for the resistor's false roots
LABELLED_NETS = ("ng", "pg", "ncas", "pcas", "nd", "nr")

TAPS = {"VSS": ("psubdiff", "psubdiffcont"), "VDD": ("nsubdiff", "nsubdiffcont")}


class RouteError(ValueError):
    """The plan cannot be routed by this scheme."""


@dataclass
class Placed:
    name: str
    footprint: Footprint
    x: float
    y: float
    nets: dict          # terminal role -> net


@dataclass
class Drawing:
    instances: list = field(default_factory=list)   # Placed
    shapes: list = field(default_factory=list)      # (layer, x0, y0, x1, y1)
    labels: list = field(default_factory=list)      # (text, layer, x, y, is_port)
    bbox: tuple = (0, 0, 0, 0)

    def paint(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)),
                            snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _via1(d, x, y):
    d.square("metal1", x, y, VIA1_PAD)
    d.square("metal2", x, y, VIA1_PAD)
    d.square("via1", x, y, VIA1_CUT)


def _via2(d, x, y):
    d.square("metal2", x, y, VIA2_PAD)
    d.square("metal3", x, y, VIA2_PAD)
    d.square("via2", x, y, VIA2_CUT)


def _via3(d, x, y):
    d.square("metal3", x, y, VIA3_PAD)
    d.square("metal4", x, y, VIA3_PAD)
    d.square("via3", x, y, VIA3_CUT)


def _ring(d, box, rail):
    """A tap ring on the rail: tap and local interconnect all round, metal1 on its top side."""
    x0, y0, x1, y1 = box
    w, inset = RING_W, 0.3
    tap, contact = TAPS[rail]
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for side in sides:
        d.paint(tap, *side)
        d.paint("locali", *side)
    d.paint(contact, x0 + inset, y0, x1 - inset, y0 + w)
    d.paint(contact, x0 + inset, y1 - w, x1 - inset, y1)
    d.paint(contact, x0, y0 + inset, x0 + w, y1 - inset)
    d.paint(contact, x1 - w, y0 + inset, x1, y1 - inset)
    d.paint("viali", x0 + inset, y1 - w, x1 - inset, y1)
    d.paint("metal1", x0 + inset - 0.06, y1 - w - 0.03, x1 - inset + 0.06, y1 + 0.03)
    if rail == "VDD":
        m = WELL_OVER_TAP
        d.paint("nwell", x0 - m, y0 - m, x1 + m, y1 + m)


def _strip(d, x0, x1, y, rail):
    """A tap strip on the rail from the ring's left side to its right, its bottom edge at y."""
    # its contacts stop well short of the sides', which licon.2 keeps 0.17 um apart
    w, inset = RING_W, 0.6
    tap, contact = TAPS[rail]
    d.paint(tap, x0, y, x1, y + w)
    d.paint("locali", x0, y, x1, y + w)
    d.paint(contact, x0 + inset, y, x1 - inset, y + w)


def _tracks(spans):
    """Left-edge track assignment: {net: (x0, x1)} -> {net: track index}."""
    ends, given = [], {}
    for net in sorted(spans, key=lambda n: (spans[n][0], spans[n][1], n)):
        x0, x1 = spans[net]
        for index, end in enumerate(ends):
            if end + M3_SPACE <= x0:
                ends[index] = x1
                given[net] = index
                break
        else:
            given[net] = len(ends)
            ends.append(x1)
    return given


def _span(xs):
    """A track's extent in x, at least TRACK_MIN long (metal3's least area is 0.24 um2)."""
    pad = max(VIA2_PAD, VIA3_PAD) / 2
    x0, x1 = min(xs) - pad, max(xs) + pad
    grow = max(TRACK_MIN - (x1 - x0), 0.0) / 2
    return (snap(x0 - grow), snap(x1 + grow))


def _entries(row, subckt):
    dummy = subckt.devices[row.dummy] if row.dummy else None
    entries = []
    for index, name in enumerate(row.devices):
        if name == SLOT:
            entries.append((f"DUMMY_{index}_{row.name}", dummy, True))
        else:
            entries.append((name, subckt.devices[name], False))
    if dummy is not None:
        entries = [("DUMMY_L_" + row.name, dummy, True)] + entries + [("DUMMY_R_" + row.name, dummy, True)]
    return entries


def route(plan, subckt, footprints, kinds_of):
    """Place the plan's rows and route every net. kinds_of(name, in_array) -> Kind key."""
    d = Drawing()
    groups = plan.groups()
    rails = {group: rail_of(plan, subckt, group) for group in groups}

    # rows in x, each column from x = 0
    laid = []
    for index, row in enumerate(plan.rows):
        in_array = bool(row.group)
        entries = _entries(row, subckt)
        prints = [footprints[kinds_of(device.name, in_array)] for _, device, _ in entries]
        widths = [fp.bbox[2] - fp.bbox[0] for fp in prints]
        gaps = [row.gap if _well(a[1]) == _well(b[1]) != "thick oxide" else max(row.gap, BOUNDARY_GAP)
                for a, b in zip(entries, entries[1:])]
        laid.append({"row": row, "entries": entries, "prints": prints, "gaps": gaps + [0.0],
                     "width": sum(widths) + sum(gaps),
                     "height": max(fp.bbox[3] - fp.bbox[1] for fp in prints)})
    group_width = {g: max(item["width"] for item in laid if item["row"].group == g) for g in groups}
    column_width = {}
    for item in laid:
        row = item["row"]
        if row.group:
            inner = RING_MARGIN + RING_W
            x = inner + (group_width[row.group] - item["width"]) / 2
            right = 2 * inner + group_width[row.group]
        else:
            x, right = 0.0, item["width"]
        item["x"] = x
        column_width[row.column] = max(column_width.get(row.column, 0.0), 0.0 if row.overhang else right)
    column_x, x = {}, 0.0
    for column in sorted(column_width):
        column_x[column] = snap(x)
        # widened only for a row longer than this column and every column before it
        reach = [item["width"] - x for item in laid if item["row"].overhang and item["row"].column == column]
        column_width[column] = max([column_width[column], *reach])
        x += column_width[column] + COLUMN_GAP
    for item in laid:
        row = item["row"]
        x = column_x[row.column] + item["x"]
        if row.overhang:
            x = snap(min(x, column_x[row.column] + column_width[row.column] - item["width"]))
        placed = []
        for (name, device, is_dummy), fp, gap in zip(item["entries"], item["prints"], item["gaps"]):
            cx = snap(x - fp.bbox[0])
            cy = snap(item["height"] / 2 - (fp.bbox[1] + fp.bbox[3]) / 2)
            # a dummy is off with every terminal on its body's rail: VDD in a PMOS row's n-well
            rail = "VDD" if device.model.startswith("sky130_fd_pr__pfet") else "VSS"
            nets = {role: (rail if is_dummy else net) for role, net in device.nets.items()}
            if row.group:
                nets.pop("b", None)          # the array's ring holds the bodies
            placed.append(Placed(name, fp, cx, cy, nets))
            x += fp.bbox[2] - fp.bbox[0] + gap
        item["placed"] = placed
        if row.group:
            xs = [p.x + p.footprint.bbox[0] for p in placed]
            xe = [p.x + p.footprint.bbox[2] for p in placed]
            item["ring_x"] = (min(xs), max(xe))

    # ring extents in x and the terminals of every row, y still from the row's own bottom
    for index, item in enumerate(laid):
        row = item["row"]
        terminals = []
        for p in item["placed"]:
            for role, net in p.nets.items():
                px, py = p.footprint.pads[role]
                terminals.append((net, snap(p.x + px), snap(p.y + py)))
        item["last_of_group"] = bool(row.group) and (
            index == len(laid) - 1 or laid[index + 1]["row"].group != row.group)
        item["first_of_group"] = bool(row.group) and (index == 0 or laid[index - 1]["row"].group != row.group)
        if item["last_of_group"]:
            members = [m for m in laid if m["row"].group == row.group]
            x0 = min(m["ring_x"][0] for m in members) - RING_MARGIN - RING_W
            x1 = max(m["ring_x"][1] for m in members) + RING_MARGIN + RING_W
            item["ring"] = (snap(x0), snap(x1))
            terminals.append((rails[row.group], snap(x0 + 0.3 + 0.3),
                              snap(item["height"] + RING_MARGIN + RING_W / 2)))
        xs = sorted(t[1] for t in terminals)
        for a, b in zip(xs, xs[1:]):
            if b - a < TERMINAL_MIN_DX:
                raise RouteError(f"row {row.name}: two terminals {b - a:.3f} um apart at x = {a:.3f}")
        nets = {}
        for net, tx, ty in terminals:
            nets.setdefault(net, []).append((tx, ty))
        item["nets"] = nets

    # which nets need a spine, and in which columns
    labelled = set(subckt.ports) | set(LABELLED_NETS)
    where = {}
    for index, item in enumerate(laid):
        for net, points in item["nets"].items():
            where.setdefault(net, {}).setdefault(item["row"].column, []).append(index)
    for net, columns in where.items():
        count = sum(len(laid[i]["nets"][net]) for rows in columns.values() for i in rows)
        if count < 2 and net not in labelled:
            raise RouteError(f"net {net} has one terminal only")
    for net in labelled:
        if net not in where:
            raise RouteError(f"net {net} is to be labelled but no device touches it")
    crossing = sorted(net for net, columns in where.items() if len(columns) > 1)
    spine_x = {}
    for column in sorted(column_width):
        wanted = [net for net, columns in where.items() if column in columns and
                  (len(columns[column]) > 1 or net in crossing or net in labelled)]
        points = {net: sorted(x for i in where[net][column] for x, _ in laid[i]["nets"][net])
                  for net in wanted}
        x0 = column_x[column] + SPINE_EDGE
        slots = int((column_width[column] - 2 * SPINE_EDGE) // SPINE_PITCH) + 1
        if len(wanted) > slots:
            raise RouteError(f"column {column}: {len(wanted)} spines, room for {slots}")
        free = set(range(slots))
        for net in sorted(wanted, key=lambda n: (-len(points[n]), n)):
            xs = points[net]
            target = (xs[(len(xs) - 1) // 2] + xs[len(xs) // 2]) / 2
            slot = min(free, key=lambda k: (abs(x0 + k * SPINE_PITCH - target), k))
            free.discard(slot)
            spine_x[(column, net)] = snap(x0 + slot * SPINE_PITCH)

    # tracks of every channel; within an array the channels between its rows take the larger
    # count of each mirrored pair, so that the rows stand symmetric about the array's middle
    for item in laid:
        spans = {}
        for net, points in item["nets"].items():
            xs = [x for x, _ in points]
            if (item["row"].column, net) in spine_x:
                xs.append(spine_x[(item["row"].column, net)])
            spans[net] = _span(xs)
        item["tracks"] = _tracks(spans)
        item["count"] = max(item["tracks"].values()) + 1
    for group in groups:
        members = [item for item in laid if item["row"].group == group and not item["last_of_group"]]
        counts = [max(a["count"], b["count"]) for a, b in zip(members, reversed(members))]
        for item, count in zip(members, counts):
            item["count"] = count

    # each column from the bottom up
    track_y = {}
    boxes = {}
    strips = {g: [] for g in groups}
    y_of = {column: 0.0 for column in column_width}
    for index, item in enumerate(laid):
        row = item["row"]
        under = _under(item, column_x, column_width) if row.overhang else [row.column]
        y = max(y_of[column] for column in under)
        if item["first_of_group"]:
            boxes[row.group] = [None, y, None, None]
            y += RING_MARGIN + RING_W
        elif row.group:
            # a tap strip across the ring between this row and the channel below it (rule LU.2)
            strips[row.group].append(y)
            y += RING_W + RING_MARGIN
        for p in item["placed"]:
            p.y = snap(p.y + y)
        item["nets"] = {net: [(x, snap(py + y)) for x, py in points] for net, points in item["nets"].items()}
        top = y + item["height"]
        if item["last_of_group"]:
            rx0, rx1 = item["ring"]
            boxes[row.group] = (rx0, boxes[row.group][1], rx1, snap(top + RING_MARGIN + RING_W))
            top = boxes[row.group][3]
        y = top + CHANNEL_MARGIN
        for net, track in item["tracks"].items():
            track_y[(index, net)] = snap(y + VIA2_PAD / 2 + track * TRACK_PITCH)
        y += VIA2_PAD + (item["count"] - 1) * TRACK_PITCH + CHANNEL_MARGIN + 0.4
        for column in under:
            y_of[column] = y

    # the band above the columns, so that the spines that reach it leave the arrays below alone
    band_spans = {net: _span([spine_x[(c, net)] for c in where[net]]) for net in crossing}
    band_track = _tracks(band_spans)
    base = max(y_of.values())
    band_y = {net: snap(base + VIA3_PAD / 2 + band_track[net] * TRACK_PITCH) for net in crossing}

    # draw: instances, wires, vias, rings, wells
    for index, item in enumerate(laid):
        row, placed = item["row"], item["placed"]
        d.instances += placed
        if not row.group:
            # one n-well over each run of PMOS neighbours, so that their wells merge
            runs, run = [], []
            for p in placed:
                if p.footprint.kind.generator.startswith("sky130_fd_pr__pfet"):
                    run.append(p)
                elif run:
                    runs.append(run)
                    run = []
            for run in runs + ([run] if run else []):
                x0 = min(p.x + p.footprint.bbox[0] for p in run)
                x1 = max(p.x + p.footprint.bbox[2] for p in run)
                y0 = min(p.y + p.footprint.bbox[1] for p in run)
                y1 = max(p.y + p.footprint.bbox[3] for p in run)
                d.paint("nwell", x0, y0, x1, y1)
        for net, points in item["nets"].items():
            ty = track_y[(index, net)]
            vias2 = []
            for px, py in points:
                vias2.append(px)
                _via1(d, px, py)
                d.paint("metal2", px - M2_W / 2, py, px + M2_W / 2, ty)
                _via2(d, px, ty)
            pads = list(vias2)
            if (row.column, net) in spine_x:
                pads.append(spine_x[(row.column, net)])
                _via3(d, spine_x[(row.column, net)], ty)
            _plates(d, vias2, ty, ("metal2", "metal3"))
            _plates(d, pads, ty, ("metal3",))
            x0, x1 = _span(pads)
            d.paint("metal3", x0, ty - M3_W / 2, x1, ty + M3_W / 2)
    for group, box in boxes.items():
        _ring(d, box, rails[group])
        for sy in strips[group]:
            _strip(d, box[0], box[2], sy, rails[group])
    for net in crossing:
        xs = [spine_x[(c, net)] for c in where[net]]
        for x in xs:
            _via3(d, x, band_y[net])
        _plates(d, xs, band_y[net], ("metal3",))
        x0, x1 = _span(xs)
        d.paint("metal3", x0, band_y[net] - M3_W / 2, x1, band_y[net] + M3_W / 2)
    done = set()
    for (column, net), sx in sorted(spine_x.items()):
        ys = [track_y[(i, net)] for i in where[net][column]]
        if net in band_y:
            ys.append(band_y[net])
        # at least 1 um long: metal4's least area is 0.24 um2
        y0, y1 = min(ys) - VIA3_PAD / 2, max(max(ys) + VIA3_PAD / 2, min(ys) - VIA3_PAD / 2 + 1.0)
        d.paint("metal4", sx - M4_W / 2, y0, sx + M4_W / 2, y1)
        if net in labelled and net not in done:
            done.add(net)
            # the label sits on the spine, between its lowest and its next via
            ly = snap(min(ys) + VIA3_PAD / 2 + 0.3) if len(ys) > 1 else snap(min(ys))
            d.labels.append((net, "metal4", sx, ly, net in subckt.ports))
    xs = [s[1] for s in d.shapes] + [s[3] for s in d.shapes]
    ys = [s[2] for s in d.shapes] + [s[4] for s in d.shapes]
    for p in d.instances:
        xs += [p.x + p.footprint.bbox[0], p.x + p.footprint.bbox[2]]
        ys += [p.y + p.footprint.bbox[1], p.y + p.footprint.bbox[3]]
    d.bbox = (min(xs), min(ys), max(xs), max(ys))
    return d


def _under(item, column_x, column_width):
    """The columns that a row's devices stand over."""
    x0 = min(p.x + p.footprint.bbox[0] for p in item["placed"])
    x1 = max(p.x + p.footprint.bbox[2] for p in item["placed"])
    return [column for column, left in column_x.items() if left < x1 and left + column_width[column] > x0]


def _well(device):
    """Thin-oxide neighbours of one row in the same well keep the row's gap."""
    if device.model.startswith("sky130_fd_pr__pfet"):
        return "n-well"
    return "thick oxide" if "_03v3_" in device.model else "substrate"


def _plates(d, xs, y, layers):
    """Two pads of one net closer than metal spacing allows, as on a dummy whose terminals are
    all on one rail: one plate covers both."""
    close = sorted(xs)
    for a, b in zip(close, close[1:]):
        if b - a < VIA2_PAD + M3_SPACE:
            for layer in layers:
                d.paint(layer, a - VIA2_PAD / 2, y - VIA2_PAD / 2, b + VIA2_PAD / 2, y + VIA2_PAD / 2)
