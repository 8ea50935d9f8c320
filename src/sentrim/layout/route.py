"""Placement and routing of the plan's rows.

The scheme is simple and correct by construction:
- Rows are stacked from the bottom up, all starting at one x. Each row owns the routing channel
  just above it (above its guard ring's top side, for an array group's last row).
- Every terminal rises on its own metal2 wire from a via1 on its metal1 to its net's metal3
  track in that channel (via2). Terminals of one row never share an x, so metal2 wires never meet.
- A net that lies in more than one channel, or that is labelled, runs on a metal4 spine at the
  left of all rows; each of its tracks reaches left to the spine (via3).
Nothing here is checked against the kit's rules: signoff's DRC and LVS judge the result.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .devices import Footprint, snap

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
SPINE_PITCH = 1.0      # metal4 spines
CHANNEL_MARGIN = 0.6   # from a row's top to its first track, and from the last track to the next row
SPINE_TO_ROWS = 2.0    # from the last spine to the rows
RING_MARGIN = 0.8      # from an array's devices to its ring
RING_W = 0.17          # the ring's tap and local interconnect width
TERMINAL_MIN_DX = 0.45 # two terminals of one row closer than this in x would short their wires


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


def _ring(d, x0, y0, x1, y1):
    """A p-tap guard ring on VSS: tap and local interconnect all round, metal1 on its top side."""
    w = RING_W
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for side in sides:
        d.paint("psubdiff", *side)
        d.paint("locali", *side)
    inset = 0.3
    d.paint("psubdiffcont", x0 + inset, y0, x1 - inset, y0 + w)
    d.paint("psubdiffcont", x0 + inset, y1 - w, x1 - inset, y1)
    d.paint("psubdiffcont", x0, y0 + inset, x0 + w, y1 - inset)
    d.paint("psubdiffcont", x1 - w, y0 + inset, x1, y1 - inset)
    d.paint("viali", x0 + inset, y1 - w, x1 - inset, y1)
    d.paint("metal1", x0 + inset - 0.06, y1 - w - 0.03, x1 - inset + 0.06, y1 + 0.03)
    return (x0 + inset + 0.3, y1 - w / 2)       # where its via1 lands


def _strip(d, x0, x1, y):
    """A p-tap strip on VSS from the ring's left side to its right, its bottom edge at y."""
    w, inset = RING_W, 0.3
    d.paint("psubdiff", x0, y, x1, y + w)
    d.paint("locali", x0, y, x1, y + w)
    d.paint("psubdiffcont", x0 + inset, y, x1 - inset, y + w)


def route(plan, subckt, footprints, kinds_of):
    """Place the plan's rows and route every net. kinds_of(name, in_array) -> Kind key."""
    d = Drawing()
    rows = []            # (row, placed list, top y of the row's drawn part, extra terminals)
    channel_nets = []    # per row: {net: [x, ...]}
    track_y = {}         # (row index, net) -> y
    # first pass: the width of the spine area needs the spined nets, which needs the channels;
    # place rows at x = 0 and shift everything right once the spine count is known.
    y = 0.0
    groups = {}
    n_rows = len(plan.rows)
    for index, row in enumerate(plan.rows):
        names = list(row.devices)
        entries = [(name, subckt.devices[name], False) for name in names]
        if row.dummy:
            dummy = subckt.devices[row.dummy]
            entries = [("DUMMY_L_" + row.name, dummy, True)] + entries + [("DUMMY_R_" + row.name, dummy, True)]
        in_array = row.group == "array"
        first_of_group = in_array and (index == 0 or plan.rows[index - 1].group != row.group)
        last_of_group = in_array and (index == n_rows - 1 or plan.rows[index + 1].group != row.group)
        if first_of_group:
            groups[row.group] = {"bottom": y, "rows": [], "strips": []}
            y += RING_MARGIN + RING_W
        elif in_array:
            # a p-tap strip across the ring between this row and the channel below it (rule LU.2)
            groups[row.group]["strips"].append(y)
            y += RING_W + RING_MARGIN
        prints = [footprints[kinds_of(device.name, in_array)] for _, device, _ in entries]
        height = max(fp.bbox[3] - fp.bbox[1] for fp in prints)
        placed, x = [], 0.0
        for (name, device, is_dummy), fp in zip(entries, prints):
            cx = snap(x - fp.bbox[0])
            cy = snap(y + height / 2 - (fp.bbox[1] + fp.bbox[3]) / 2)
            # a dummy is off with every terminal on its body's rail: VDD in a PMOS row's n-well
            rail = "VDD" if device.model.startswith("sky130_fd_pr__pfet") else "VSS"
            nets = {role: (rail if is_dummy else net) for role, net in device.nets.items()}
            if in_array:
                nets.pop("b", None)          # the array's ring holds the bodies
            placed.append(Placed(name, fp, cx, cy, nets))
            x += fp.bbox[2] - fp.bbox[0] + row.gap
        top = y + height
        extra = []
        if in_array:
            groups[row.group]["rows"].append(index)
        if last_of_group:
            group = groups[row.group]
            xs = [p.x + p.footprint.bbox[0] for r in group["rows"] for p in (rows[r][1] if r != index else placed)]
            xe = [p.x + p.footprint.bbox[2] for r in group["rows"] for p in (rows[r][1] if r != index else placed)]
            rx0, rx1 = min(xs) - RING_MARGIN - RING_W, max(xe) + RING_MARGIN + RING_W
            ry0, ry1 = group["bottom"], top + RING_MARGIN + RING_W
            group["box"] = (rx0, ry0, rx1, ry1)
            top = ry1
        rows.append((row, placed, top, extra))
        y = top + CHANNEL_MARGIN
        # the channel: one track per net of this row's terminals
        terminals = []
        for p in placed:
            for role, net in p.nets.items():
                px, py = p.footprint.pads[role]
                terminals.append((net, snap(p.x + px), snap(p.y + py)))
        if last_of_group:
            rx0, ry0, rx1, ry1 = groups[row.group]["box"]
            terminals.append(("VSS", snap(rx0 + 0.3 + 0.3), snap(ry1 - RING_W / 2)))
        xs = sorted(t[1] for t in terminals)
        for a, b in zip(xs, xs[1:]):
            if b - a < TERMINAL_MIN_DX:
                raise RouteError(f"row {row.name}: two terminals {b - a:.3f} um apart at x = {a:.3f}")
        nets = {}
        for net, tx, ty in terminals:
            nets.setdefault(net, []).append((tx, ty))
        order = sorted(nets, key=lambda n: (min(t[0] for t in nets[n]), n))
        for i, net in enumerate(order):
            track_y[(index, net)] = snap(y + VIA2_PAD / 2 + i * TRACK_PITCH)
        channel_nets.append(nets)
        y += VIA2_PAD + (len(order) - 1) * TRACK_PITCH + CHANNEL_MARGIN + 0.4

    # which nets need a spine: in more than one channel, or labelled at the top
    labelled = set(subckt.ports) | {"ng", "pg", "ncas", "pcas", "nd"}
    count = {}
    for nets in channel_nets:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    for net, n in count.items():
        if n == 1 and sum(len(v) for nets in channel_nets for k, v in nets.items() if k == net) < 2 \
                and net not in labelled:
            raise RouteError(f"net {net} has one terminal only")
    for net in labelled:
        if net not in count:
            raise RouteError(f"net {net} is to be labelled but no device touches it")
    spined = sorted(net for net, n in count.items() if n > 1 or net in labelled)
    spine_x = {net: snap(1.0 + i * SPINE_PITCH) for i, net in enumerate(spined)}
    shift = snap(1.0 + len(spined) * SPINE_PITCH + SPINE_TO_ROWS)

    # draw: instances, wires, vias, rings, wells
    for index, (row, placed, top, extra) in enumerate(rows):
        for p in placed:
            p.x = snap(p.x + shift)
            d.instances.append(p)
        if all(p.footprint.kind.generator.startswith("sky130_fd_pr__pfet") for p in placed):
            # one n-well over the whole row, so the devices' wells merge
            x0 = min(p.x + p.footprint.bbox[0] for p in placed)
            x1 = max(p.x + p.footprint.bbox[2] for p in placed)
            y0 = min(p.y + p.footprint.bbox[1] for p in placed)
            y1 = max(p.y + p.footprint.bbox[3] for p in placed)
            d.paint("nwell", x0, y0, x1, y1)
        nets = channel_nets[index]
        for net, points in nets.items():
            ty = track_y[(index, net)]
            xs = []
            for px, py in points:
                px = snap(px + shift)
                xs.append(px)
                _via1(d, px, py)
                d.paint("metal2", px - M2_W / 2, py, px + M2_W / 2, ty)
                _via2(d, px, ty)
            # two via2 pads of one net closer than metal spacing allows, as on a dummy whose
            # terminals are all on one rail: one plate of metal2 and metal3 covers both
            close = sorted(xs)
            for a, b in zip(close, close[1:]):
                if b - a < VIA2_PAD + M3_SPACE:
                    for layer in ("metal2", "metal3"):
                        d.paint(layer, a - VIA2_PAD / 2, ty - VIA2_PAD / 2, b + VIA2_PAD / 2, ty + VIA2_PAD / 2)
            if net in spine_x:
                xs.append(spine_x[net])
                _via3(d, spine_x[net], ty)
            d.paint("metal3", min(xs) - VIA2_PAD / 2, ty - M3_W / 2, max(xs) + VIA2_PAD / 2, ty + M3_W / 2)
    for group in groups.values():
        x0, y0, x1, y1 = group["box"]
        _ring(d, x0 + shift, y0, x1 + shift, y1)
        for sy in group["strips"]:
            _strip(d, x0 + shift, x1 + shift, sy)
    for net, sx in spine_x.items():
        ys = [track_y[k] for k in track_y if k[1] == net]
        # at least 1 um long: metal4's least area is 0.24 um2
        y0, y1 = min(ys) - VIA3_PAD / 2, max(max(ys) + VIA3_PAD / 2, min(ys) - VIA3_PAD / 2 + 1.0)
        d.paint("metal4", sx - M4_W / 2, y0, sx + M4_W / 2, y1)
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
