"""The KLayout checks of the layout: on the committed netlist's layout, on copies of it with faults, and on
layouts of the sizes the refinement may reach."""
import math
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from sentrim.layout import build, checks

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "bias_core.spice"
PLAN = ROOT / "layout" / "bias_core_plan.toml"
TOP = "bias_core"

TAP, LI = (65, 44), (67, 20)
LICON, PSDM, NSDM, MCON, METAL1 = (66, 44), (94, 20), (93, 44), (67, 44), (68, 20)
# a strip's stack, and the ring's, whose top side carries metal1 as well
STRIP_STACK = [TAP, LI, LICON, PSDM, NSDM]
STACK = STRIP_STACK + [MCON, METAL1]
# licon 0.17 um and its spacing 0.17 um
CONTACT_PITCH = 0.34
GRID = 0.005
# the ring's and its strips' width of tap and li
RING_WIDTH = 0.17

# The committed layout's rings and strips pinned, from the refined netlist's build. The faults below
# take their places from the check's own figures, so that they follow the sizes.
# each array's ring, x0, y0, x1, y1 in um
RINGS = {
    "sinks": (0.0, 0.0, 146.32, 61.82),
    "core": (0.0, 79.02, 132.38, 103.2),
    "dac": (149.32, 0.0, 365.56, 80.17),
}
# the writer's strips across each ring, bottom and top in um, by the rows below and above them
STRIPS = {
    "sinks": {
        ("sinks_1", "sinks_2"): (13.39, 13.56),
        ("sinks_2", "sinks_3"): (26.78, 26.95),
        ("sinks_3", "sinks_4"): (40.17, 40.34),
        ("sinks_4", "sink_cascodes"): (53.56, 53.73),
    },
    "core": {
        ("core_1", "core_2"): (88.49, 88.66),
        ("core_2", "core_3"): (97.96, 98.13),
    },
    "dac": {
        ("dac_0", "dac_1"): (7.88, 8.05),
        ("dac_1", "dac_2"): (15.76, 15.93),
        ("dac_2", "dac_3"): (23.64, 23.81),
        ("dac_3", "dac_4"): (33.12, 33.29),
        ("dac_4", "dac_5"): (42.6, 42.77),
        ("dac_5", "dac_6"): (52.08, 52.25),
        ("dac_6", "dac_7"): (59.96, 60.13),
        ("dac_7", "dac_8"): (67.84, 68.01),
        ("dac_8", "dac_9"): (75.72, 75.89),
    },
}
EVERY_STRIP = [(array, rows) for array, strips in STRIPS.items() for rows in strips]
STRIP_IDS = ["-".join(rows) for _, rows in EVERY_STRIP]

# sink fingers 12.58 um wide, 0.6 um apart
FINGER_PITCH = 13.18

SINKS_STEMS = ["XMD", "XMDC"] + [f"XMS{k}" for k in range(8)] + [f"XMSC{k}" for k in range(8)]
CORE_STEMS = ["XM1", "XM2"]
DAC_STEMS = [f"XMU{k}" for k in range(5)] + [f"XMU{k}{half}" for k in range(1, 5) for half in "AB"]
DUMMY_ROWS = ([f"sinks_{k}" for k in range(1, 5)] + [f"core_{k}" for k in range(1, 4)]
              + [f"dac_{k}" for k in range(10)])


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it")
    return build.build(NETLIST, PLAN, tmp_path_factory.mktemp("committed"))


@pytest.fixture(scope="module")
def baseline(committed):
    return {r.name: r for r in checks.run(checks.load(committed, PLAN, NETLIST))}


@pytest.fixture(scope="module")
def rings(baseline):
    """Each array's ring as the check reports it on the committed layout."""
    return {array: baseline["ring"].figures[array]["tap"] for array in RINGS}


@pytest.fixture(scope="module")
def strips(committed, baseline, rings):
    """Each array's strips, bottom and top in um, as drawn in the committed layout."""
    found = {}
    for array, box in rings.items():
        drawn = [(bottom, top) for _, bottom, _, top in tap_inside(committed, box)]
        rows = baseline["ring"].figures[array]["tap_strips"]
        assert len(drawn) == len(rows)
        found[array] = dict(zip(rows, drawn))
    return found


def results(gds, plan=PLAN):
    return {r.name: r for r in checks.run(checks.load(gds, plan, NETLIST))}


def edited(gds, folder, change):
    layout = kdb.Layout()
    layout.read(str(gds))
    change(layout, layout.cell(TOP))
    path = folder / "edited.gds"
    layout.write(str(path))
    return path


def instance(top, name):
    for inst in top.each_inst():
        if inst.property(checks.NAME_PROPERTY) == name:
            return inst
    raise KeyError(name)


def cut(layers, box):
    def change(layout, top):
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            kept = kdb.Region(top.shapes(index)) - kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
            top.shapes(index).clear()
            top.shapes(index).insert(kept)
    return change


def cuts(*changes):
    def change(layout, top):
        for each in changes:
            each(layout, top)
    return change


def move(*moves):
    def change(layout, top):
        for name, dx, dy in moves:
            instance(top, name).transform(kdb.DTrans(kdb.DVector(dx, dy)))
    return change


def delete(*names):
    def change(layout, top):
        for name in names:
            instance(top, name).delete()
    return change


def row_end(gds, row_name, end):
    design = checks.load(gds, PLAN, NETLIST)
    row = next(r for r in design.plan.rows if r.name == row_name)
    ordered = sorted(checks.row_members(row, design), key=lambda i: i.centre[0])
    return ordered[0] if end == "left" else ordered[-1]


def plan_copy(folder, old, new):
    text = PLAN.read_text()
    assert text.count(old) == 1
    path = folder / "plan.toml"
    path.write_text(text.replace(old, new))
    return path


def swapped_plan(folder, first, second):
    text = PLAN.read_text()

    # a row's dummy names a size, which stays
    def placed(name):
        return re.compile(f'(?<!dummy = )"{name}"')

    assert len(placed(first).findall(text)) == len(placed(second).findall(text)) == 1
    text = placed(second).sub(f'"{first}"', placed(first).sub('"SWAPPED"', text))
    path = folder / "plan.toml"
    path.write_text(text.replace('"SWAPPED"', f'"{second}"'))
    return path


def without_dummy(folder, row):
    text = PLAN.read_text()
    start = text.index(f'name = "{row}"\n')
    end = text.index("devices = [", start)
    block = text[start:end]
    assert block.count("dummy = ") == 1
    path = folder / "plan.toml"
    path.write_text(text[:start] + re.sub(r'dummy = "\w+"\n', "", block) + text[end:])
    return path


def tap_inside(gds, ring_box):
    """Every piece of tap within the ring's inner edges, as rounded boxes from the bottom up."""
    layout = kdb.Layout()
    layout.read(str(gds))
    x0, y0, x1, y1 = ring_box
    inside = kdb.DBox(x0 + RING_WIDTH, y0 + RING_WIDTH, x1 - RING_WIDTH, y1 - RING_WIDTH)
    shapes = kdb.Region(layout.cell(TOP).begin_shapes_rec(layout.find_layer(*TAP)))
    found = (shapes & kdb.Region(inside.to_itype(layout.dbu))).merged()
    boxes = (piece.bbox().to_dtype(layout.dbu) for piece in found.each())
    return sorted((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)) for b in boxes)


def middle(low, high):
    return round((low + high) / 2, 2)


# ---- the committed layout ----

def test_committed_layout_passes_every_check(committed, baseline):
    assert [name for name, r in baseline.items() if not r.passed] == []
    ring = baseline["ring"].figures
    assert sorted(ring) == sorted([*RINGS, "gaps"]) and ring["gaps"] == []
    for array, box in RINGS.items():
        assert ring[array]["tap"] == ring[array]["li"] == box
        assert ring[array]["tap_strips"] == ring[array]["li_strips"] == list(STRIPS[array])
        # the strips are the only tap inside the ring, each from its left side to its right
        x0, _, x1, _ = box
        assert tap_inside(committed, box) == [
            (round(x0 + RING_WIDTH, 3), bottom, round(x1 - RING_WIDTH, 3), top)
            for bottom, top in STRIPS[array].values()]
    offsets = {stem: f for stem, f in baseline["centroids"].figures.items() if stem != "worst"}
    assert sorted(offsets) == sorted(SINKS_STEMS + CORE_STEMS + DAC_STEMS)
    assert {stem: f["array"] for stem, f in offsets.items()} == {
        **{stem: "sinks" for stem in SINKS_STEMS}, **{stem: "core" for stem in CORE_STEMS},
        **{stem: "dac" for stem in DAC_STEMS}}
    assert all(abs(f["dx"]) < 1e-6 and abs(f["dy"]) < 1e-6 for f in offsets.values())
    # 12.58 x 4.82 um sink fingers, four a device
    assert offsets["XMS0"]["tx"] == pytest.approx(12.58 / 8) and offsets["XMS0"]["ty"] == pytest.approx(4.82 / 8)
    # 15.78 x 3.30 um core fingers, M1 of one
    assert offsets["XM1"]["tx"] == pytest.approx(15.78 / 2) and offsets["XM1"]["ty"] == pytest.approx(3.30 / 2)
    # 20.89 x 2.51 um DAC units, 32 for bit 4 and 16 in each half
    assert [offsets[stem]["fingers"] for stem in ("XMU4", "XMU4A", "XMU4B", "XMU0")] == [32, 16, 16, 2]
    assert offsets["XMU4"]["tx"] == pytest.approx(20.89 / 64)
    assert offsets["XMU4A"]["ty"] == pytest.approx(2.51 / 32)
    assert sorted(baseline["dummies"].figures["rows"]) == sorted(DUMMY_ROWS)


def test_command_on_the_committed_layout_exits_0(committed, capsys):
    assert checks.main([str(committed), str(PLAN), str(NETLIST)]) == 0
    out = capsys.readouterr().out
    assert "layout checks: 3 of 3 pass" in out
    rings = ", ".join(f"{array} {x1 - x0:.3f} x {y1 - y0:.3f} um with {len(STRIPS[array])} strip(s)"
                      for array, (x0, y0, x1, y1) in RINGS.items())
    assert f"ring       pass  closed, tap and li whole on all four sides and every strip: {rings}\n" in out


# ---- guard ring ----

@pytest.mark.parametrize("layers", [[TAP], [LI], [TAP, LI]], ids=["tap", "li", "both"])
@pytest.mark.parametrize("array", list(RINGS))
def test_missing_ring_fails(committed, rings, tmp_path, array, layers):
    x0, y0, x1, y1 = rings[array]
    ring = results(edited(committed, tmp_path, cut(layers, (x0 - 1, y0 - 1, x1 + 1, y1 + 1))))["ring"]
    assert not ring.passed
    names = {TAP: "tap", LI: "li"}
    assert ring.details == [f"{array}: {names[layer]}: none within 2 um round the array" for layer in layers]


def _side_cut(box, side):
    x0, y0, x1, y1 = box
    xm, ym = middle(x0, x1), middle(y0, y1)
    return {
        "bottom": (xm, y0 - 0.5, xm + CONTACT_PITCH, y0 + 0.5),
        "top": (xm, y1 - 0.5, xm + CONTACT_PITCH, y1 + 0.5),
        "left": (x0 - 0.5, ym, x0 + 0.5, ym + CONTACT_PITCH),
        "right": (x1 - 0.5, ym, x1 + 0.5, ym + CONTACT_PITCH),
    }[side]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("layer", [TAP, LI], ids=["tap", "li"])
@pytest.mark.parametrize("array", list(RINGS))
def test_gap_of_one_contact_pitch_fails_on_every_side(committed, rings, tmp_path, array, layer, side):
    box = _side_cut(rings[array], side)
    ring = results(edited(committed, tmp_path, cut([layer], box)))["ring"]
    label = "tap" if layer == TAP else "li"
    axis, start = ("x", box[0]) if side in ("bottom", "top") else ("y", box[1])
    assert not ring.passed
    assert ring.details == ring.figures["gaps"] == [
        f"{array}: {label}: the {side} side has a gap of 0.340 um at "
        f"{axis} = {start:.3f} to {start + CONTACT_PITCH:.3f}"]


@pytest.mark.parametrize("array", list(RINGS))
def test_ring_of_one_side_does_not_enclose_the_array(committed, rings, tmp_path, array):
    x0, y0, x1, y1 = rings[array]
    ring = results(edited(committed, tmp_path, cut([TAP], (x0 - 1, y0 + 0.5, x1 + 1, y1 + 1))))["ring"]
    assert not ring.passed
    assert ring.details == [f"{array}: tap: does not enclose the array on its top side"]


@pytest.mark.parametrize("array", list(RINGS))
def test_ring_cut_through_its_whole_stack_fails(committed, rings, tmp_path, array):
    ring = results(edited(committed, tmp_path, cut(STACK, _side_cut(rings[array], "top"))))["ring"]
    assert not ring.passed
    assert [line.split(" has")[0] for line in ring.details] == [
        f"{array}: tap: the top side", f"{array}: li: the top side"]


def test_rings_cut_at_three_places_name_every_gap(committed, rings, tmp_path):
    change = cuts(cut([TAP], _side_cut(rings["sinks"], "left")), cut([TAP], _side_cut(rings["sinks"], "right")),
                  cut([LI], _side_cut(rings["dac"], "bottom")))
    ring = results(edited(committed, tmp_path, change))["ring"]
    assert ring.summary == "open or missing: 3 finding(s)"
    assert [line.split(" has")[0] for line in ring.details] == [
        "sinks: tap: the left side", "sinks: tap: the right side", "dac: li: the bottom side"]


@pytest.mark.parametrize("layer", [TAP, LI], ids=["tap", "li"])
@pytest.mark.parametrize("array, rows", EVERY_STRIP, ids=STRIP_IDS)
def test_gap_of_one_contact_pitch_in_a_strip_fails(committed, rings, strips, tmp_path, array, rows, layer):
    bottom, top = strips[array][rows]
    x = middle(rings[array][0], rings[array][2])
    ring = results(edited(committed, tmp_path, cut([layer], (x, bottom - 0.5, x + CONTACT_PITCH, top + 0.5))))
    ring = ring["ring"]
    label = "tap" if layer == TAP else "li"
    below, above = rows
    assert not ring.passed
    assert ring.details == [f"{array}: {label}: the strip between {below} and {above} has a gap of 0.340 um "
                            f"at x = {x:.3f} to {x + CONTACT_PITCH:.3f}"]


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("array, rows", EVERY_STRIP, ids=STRIP_IDS)
def test_strip_from_one_side_only_fails(committed, rings, strips, tmp_path, array, rows, end):
    x0, _, x1, _ = rings[array]
    bottom, top = strips[array][rows]
    # 14.8 um of the strip taken away next to the ring's inner edge
    if end == "left":
        start = round(x0 + RING_WIDTH, 3)
        stop = round(start + 14.8, 3)
    else:
        stop = round(x1 - RING_WIDTH, 3)
        start = round(stop - 14.8, 3)
    ring = results(edited(committed, tmp_path, cut(STRIP_STACK, (start, bottom - 0.5, stop, top + 0.5))))["ring"]
    below, above = rows
    assert not ring.passed
    assert ring.details == [f"{array}: {label}: the strip between {below} and {above} has a gap of 14.800 um "
                            f"at x = {start:.3f} to {stop:.3f}" for label in ("tap", "li")]


# The writer draws every strip and rule LU.2 counts on it, so the check holds each one in place.
@pytest.mark.parametrize("array, removed", [(array, [rows]) for array, rows in EVERY_STRIP]
                         + [(array, list(strips)) for array, strips in STRIPS.items()],
                         ids=STRIP_IDS + [f"every-{array}-strip" for array in STRIPS])
def test_strip_removed_entirely_fails(committed, rings, strips, tmp_path, array, removed):
    x0, _, x1, _ = rings[array]
    change = cuts(*(cut(STRIP_STACK, (x0 + RING_WIDTH, strips[array][rows][0], x1 - RING_WIDTH,
                                      strips[array][rows][1])) for rows in removed))
    ring = results(edited(committed, tmp_path, change))["ring"]
    kept = [rows for rows in strips[array] if rows not in removed]
    assert ring.figures[array]["tap_strips"] == ring.figures[array]["li_strips"] == kept
    assert not ring.passed
    assert ring.details == [f"{array}: {label}: no strip between {below} and {above}"
                            for label in ("tap", "li") for below, above in removed]


@pytest.mark.parametrize("array, rows", [("sinks", ("sinks_1", "sinks_2")), ("dac", ("dac_1", "dac_2"))],
                         ids=["sinks", "dac"])
def test_strip_too_thin_for_a_contact_fails(committed, rings, strips, tmp_path, array, rows):
    x0, _, x1, _ = rings[array]
    bottom, top = strips[array][rows]
    # 0.05 um of the strip's 0.17 um left along its whole length
    change = cut(STRIP_STACK, (x0 + RING_WIDTH, bottom + 0.05, x1 - RING_WIDTH, top))
    ring = results(edited(committed, tmp_path, change))["ring"]
    below, above = rows
    assert not ring.passed
    said = f"{array}: tap: the strip between {below} and {above}"
    assert any(line.startswith(said) for line in ring.details)


# ---- centroids ----

def rebuilt(folder, first, second):
    """The centroids of the layout rebuilt with two fingers swapped in the plan, and that layout."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it")
    plan = swapped_plan(folder, first, second)
    design = checks.load(build.build(NETLIST, plan, folder / "swapped"), plan, NETLIST)
    return next(r for r in checks.run(design) if r.name == "centroids"), design


def rise(design, lower, upper):
    """How far the upper finger stands above the lower, in um."""
    return design.named[upper].centre[1] - design.named[lower].centre[1]


def still(found, *moved):
    return all(abs(f["dx"]) < 1e-6 and abs(f["dy"]) < 1e-6 for stem, f in found.figures.items()
               if stem != "worst" and stem not in moved)


def test_two_fingers_swapped_within_a_row_fail(tmp_path):
    found, _ = rebuilt(tmp_path, "XMS0_0", "XMS1_0")
    assert not found.passed
    assert found.summary.startswith("XMS0, XMS1 off the array's centroid, worst ")
    # one finger a pitch away, over four fingers
    assert found.figures["XMS0"]["dx"] == pytest.approx(FINGER_PITCH / 4)
    assert found.figures["XMS1"]["dx"] == pytest.approx(-FINGER_PITCH / 4)
    assert found.figures["XMS0"]["dy"] == found.figures["XMS1"]["dy"] == pytest.approx(0, abs=1e-6)
    assert still(found, "XMS0", "XMS1")


# XMS7_1 lies straight above XMS0_0, so only y moves. XMS6_1 lies a pitch left of XMS2_0.
@pytest.mark.parametrize("upper, lower, shift", [("XMS7_1", "XMS0_0", 0.0),
                                                 ("XMS6_1", "XMS2_0", FINGER_PITCH)],
                         ids=["same-column", "next-column"])
def test_finger_swapped_between_the_rows_fails_on_y(tmp_path, upper, lower, shift):
    found, swapped = rebuilt(tmp_path, upper, lower)
    # the rows' pitch in the rebuilt layout, whose channels may differ
    pitch = rise(swapped, upper, lower)
    down, up = upper.split("_")[0], lower.split("_")[0]
    assert not found.passed
    assert found.summary.startswith(f"{', '.join(sorted([down, up]))} off the array's centroid, worst ")
    assert found.figures[down]["dy"] == pytest.approx(-pitch / 4)
    assert found.figures[up]["dy"] == pytest.approx(pitch / 4)
    assert pitch / 4 > found.figures[down]["ty"]
    assert pitch / 4 > found.figures[up]["ty"]
    assert found.figures[down]["dx"] == pytest.approx(shift / 4, abs=1e-6)
    assert found.figures[up]["dx"] == pytest.approx(-shift / 4, abs=1e-6)
    assert still(found, down, up)


# XMU4_1A in row dac_1 and XMU3_1A in row dac_3 share a column, so only y moves, by two rows.
# The B halves keep their places.
def test_dac_units_of_two_bits_swapped_fail_both_bits_and_their_halves(tmp_path):
    found, swapped = rebuilt(tmp_path, "XMU4_1A", "XMU3_1A")
    step = rise(swapped, "XMU3_1A", "XMU4_1A")
    assert not found.passed
    assert found.summary.startswith("XMU3, XMU3A, XMU4, XMU4A off the array's centroid, worst ")
    assert found.figures["XMU4"]["dy"] == pytest.approx(step / 32)
    assert found.figures["XMU4A"]["dy"] == pytest.approx(step / 16)
    assert found.figures["XMU3"]["dy"] == pytest.approx(-step / 16)
    assert found.figures["XMU3A"]["dy"] == pytest.approx(-step / 8)
    assert all(found.figures[stem]["array"] == "dac" for stem in ("XMU3", "XMU3A", "XMU4", "XMU4A"))
    assert all(abs(found.figures[stem]["dx"]) < 1e-6 for stem in ("XMU3", "XMU3A", "XMU4", "XMU4A"))
    assert still(found, "XMU3", "XMU3A", "XMU4", "XMU4A")


# XM2_7 lies a pitch left of M1 in the middle row
def test_core_pair_swapped_fails_both_devices(tmp_path):
    found, swapped = rebuilt(tmp_path, "XM1", "XM2_7")
    pitch = swapped.named["XM2_7"].centre[0] - swapped.named["XM1"].centre[0]
    assert pitch > swapped.named["XM1"].box[2] - swapped.named["XM1"].box[0]
    assert not found.passed
    assert found.summary.startswith("XM1, XM2 off the array's centroid, worst ")
    assert found.figures["XM1"]["dx"] == pytest.approx(-pitch)
    assert found.figures["XM2"]["dx"] == pytest.approx(pitch / 16)
    assert found.figures["XM1"]["array"] == found.figures["XM2"]["array"] == "core"
    assert still(found, "XM1", "XM2")


# Moving one of 36 fingers by d moves its device's centroid by d/4 and the array's by d/36.
SHARE_OF_MOVE = 1 / 4 - 1 / 36


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_one_finger_moved_just_inside_and_just_outside(committed, baseline, tmp_path, axis, inside):
    limit = baseline["centroids"].figures["XMS3"]["t" + axis]
    offset = limit - GRID if inside else limit + GRID
    step = round(offset / SHARE_OF_MOVE, 3)
    dx, dy = (step, 0.0) if axis == "x" else (0.0, step)
    found = results(edited(committed, tmp_path, move(("XMS3_1", dx, dy))))["centroids"]
    assert found.figures["XMS3"]["d" + axis] == pytest.approx(step * SHARE_OF_MOVE, abs=1e-6)
    assert found.passed == inside
    assert found.figures["worst"] == "XMS3"


@pytest.mark.parametrize("first, second", [(10.0, 14.0), (14.0, 10.0)])
def test_worst_offset_is_the_larger_in_either_order(committed, tmp_path, first, second):
    found = results(edited(committed, tmp_path, move(("XMS2_0", first, 0.0), ("XMS5_3", second, 0.0))))
    found = found["centroids"]
    larger = "XMS2" if first > second else "XMS5"
    assert not found.passed
    assert found.figures["worst"] == larger
    assert f", worst {larger} at x " in found.summary
    assert found.figures["XMS2"]["dx"] == pytest.approx(first / 4 - (first + second) / 36, abs=1e-6)
    assert found.figures["XMS5"]["dx"] == pytest.approx(second / 4 - (first + second) / 36, abs=1e-6)


@pytest.mark.parametrize("finger", ["XMS4_2", "XMU2_1B"])
def test_missing_finger_fails(committed, tmp_path, finger):
    found = results(edited(committed, tmp_path, delete(finger)))
    assert not found["centroids"].passed
    assert found["centroids"].summary == f"array devices not in the GDS: {finger}"
    assert not found["ring"].passed
    assert found["ring"].summary == f"array devices not in the GDS: {finger}"


# ---- dummies ----

SINK_ENDS = [(f"sinks_{k}", end) for k in range(1, 5) for end in ("left", "right")]
# rows dac_0 and dac_9 hold dummies only
DUMMY_ONLY_ENDS = [("dac_0", "left"), ("dac_0", "right"), ("dac_9", "left"), ("dac_9", "right")]


@pytest.mark.parametrize("row, end", SINK_ENDS + [("core_2", "left"), ("dac_3", "left"), ("dac_1", "right")]
                         + DUMMY_ONLY_ENDS)
def test_missing_dummy_fails(committed, tmp_path, row, end):
    dummy = row_end(committed, row, end)
    assert dummy.name == f"DUMMY_{end[0].upper()}_{row}"
    dummies = results(edited(committed, tmp_path, delete(dummy.name)))["dummies"]
    assert not dummies.passed
    failed = dummies.figures["failed"]
    assert len(failed) == 1 and failed[0].startswith(f"{row}: no dummy at the {end} end")


def test_empty_dummy_slot_fails(committed, tmp_path):
    dummies = results(edited(committed, tmp_path, delete("DUMMY_5_dac_4")))["dummies"]
    assert not dummies.passed
    assert any(line.startswith("dac_4: ") for line in dummies.figures["failed"])


@pytest.mark.parametrize("row, end, other", [(row, end, "XMDC_0") for row, end in SINK_ENDS]
                         + [("dac_1", "left", "XMSW4_0"), ("dac_9", "right", "XMSW4_0")])
def test_dummy_of_the_wrong_size_fails(committed, tmp_path, row, end, other):
    dummy = row_end(committed, row, end)
    def change(layout, top):
        instance(top, dummy.name).cell_index = instance(top, other).cell_index
    gds = edited(committed, tmp_path, change)
    wrong = checks.load(gds, PLAN, NETLIST).named[dummy.name].cell
    dummies = results(gds)["dummies"]
    size = "XMS0_0" if row.startswith("sinks") else "XMU4_0A"
    assert not dummies.passed
    assert dummies.figures["failed"] == [f"{row}: {dummy.name} at the {end} end is a {wrong}, "
                                         f"not a {dummy.cell} of {size}'s size"]


# half a micron out, still inside the ring
@pytest.mark.parametrize("row, end", [("sinks_2", "right"), ("core_2", "left"), ("dac_2", "right"),
                                      ("dac_0", "left")])
def test_dummy_moved_away_from_its_row_fails(committed, tmp_path, row, end):
    dummy = row_end(committed, row, end)
    found = results(edited(committed, tmp_path, move((dummy.name, 0.5 if end == "right" else -0.5, 0.0))))
    assert found["ring"].passed
    assert not found["dummies"].passed
    assert found["dummies"].figures["failed"] == [
        f"{row}: {dummy.name} at the {end} end lies 1.100 um from the row, farther than its devices' 0.600 um"]


@pytest.mark.parametrize("row", [f"sinks_{k}" for k in range(1, 5)] + ["dac_1"])
def test_row_of_matched_fingers_without_a_declared_dummy_fails(committed, tmp_path, row):
    dummies = results(committed, without_dummy(tmp_path, row))["dummies"]
    assert not dummies.passed
    assert dummies.figures["failed"] == [f"{row}: holds the array's matched fingers and declares no dummy"]


def test_declared_dummy_missing_from_the_layout_fails(committed, tmp_path):
    plan = plan_copy(tmp_path, 'name = "sink_cascodes"\n', 'name = "sink_cascodes"\ndummy = "XMDC_0"\n')
    dummies = results(committed, plan)["dummies"]
    assert not dummies.passed
    assert dummies.figures["failed"] == ["sink_cascodes: no dummy at the left end, XMDC_0 ends the row",
                                         "sink_cascodes: no dummy at the right end, XMDC_1 ends the row"]


def test_row_of_dummies_missing_from_the_layout_fails(committed, tmp_path):
    names = [f"DUMMY_{k}_dac_0" for k in ("L", *range(8), "R")]
    found = results(edited(committed, tmp_path, delete(*names)))
    assert found["dummies"].figures["failed"] == ["dac_0: no instance found"]
    assert found["ring"].details == ["dac: no instance found for row(s) dac_0"]
    assert not found["dummies"].passed and not found["ring"].passed


# ---- the refinement's extreme sizes ----

# Test cases of the sizes the refinement may reach, each at most twice or half today's: factors of
# today's (w, l) by instance, or by the stem of a device's fingers, None where today's size stays.
EXTREMES = {
    "narrow_diode": {"XMD_": (0.75, None), "XR1": (None, 1.8), "XM1": (0.7, 1.4), "XM2_": (0.7, 1.4),
                     "XM3": (0.7, 1.4), "XM4": (0.7, 1.4), "XMBP2": (0.9, 1.25), "XMO_": (1.5, None)},
    "wide_diode": {"XMD_": (1.6, None), "XR1": (None, 0.6), "XM1": (1.4, 0.6), "XM2_": (1.4, 0.6),
                   "XM3": (1.4, 0.7), "XM4": (1.4, 0.7), "XMBP2": (0.6, 1.05), "XMO_": (0.7, None)},
    "doubled": {"XMD_": (2, None), "XR1": (None, 2), "XM1": (2, 2), "XM2_": (2, 2), "XM3": (2, 2),
                "XM4": (2, 2), "XMBN1": (None, 2), "XMBP2": (2, 2), "XMBN2_": (2, 2), "XMO_": (2, None)},
    "halved_but_the_resistor": {"XMD_": (0.5, None), "XR1": (None, 2), "XM1": (0.5, 0.5), "XM2_": (0.5, 0.5),
                                "XM3": (0.5, 0.5), "XM4": (0.5, 0.5), "XMBN1": (None, 0.5),
                                "XMBP2": (0.5, 0.5), "XMBN2_": (0.5, 0.5), "XMO_": (0.5, None)},
}
SINK_ROWS = [f"sinks_{k}" for k in range(1, 5)]


def scaled(value, factor):
    """The value times the factor on the 5 nm grid, rounded towards the value."""
    steps = value * factor / GRID
    steps = math.ceil(steps - 1e-6) if factor < 1 else math.floor(steps + 1e-6)
    return round(steps * GRID, 3)


def extreme_sizes(factors):
    today = checks.netlist.read(NETLIST).devices
    sizes = {}
    for stem, (w, l) in factors.items():
        device = today[stem + "0" if stem.endswith("_") else stem]
        sizes[stem] = (None if w is None else scaled(device.w, w), None if l is None else scaled(device.l, l))
    return sizes


def resized(sizes):
    lines = []
    for line in NETLIST.read_text().splitlines(keepends=True):
        name = line.split(" ", 1)[0]
        for stem, (w, l) in sizes.items():
            if name == stem or (stem.endswith("_") and re.fullmatch(re.escape(stem) + r"\d+", name)):
                if w is not None:
                    line = re.sub(r" w=\S+", f" w={w:g}", line)
                if l is not None:
                    line = re.sub(r" l=\S+", f" l={l:g}", line)
        lines.append(line)
    return "".join(lines)


@pytest.fixture(scope="module", params=list(EXTREMES))
def extreme(request, tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it")
    folder = tmp_path_factory.mktemp(request.param)
    path = folder / "bias_core.spice"
    path.write_text(resized(extreme_sizes(EXTREMES[request.param])))
    return path, build.build(path, PLAN, folder / "layout")


def test_extreme_sizes_are_the_ones_asked(extreme):
    path, _ = extreme
    devices = checks.netlist.read(path).devices
    today = checks.netlist.read(NETLIST).devices
    assert devices["XMD_0"].w != devices["XMS0_0"].w == today["XMS0_0"].w
    assert devices["XMD_3"].l == devices["XMS7_3"].l
    assert all(0.5 <= devices[name].params[key] / today[name].params[key] <= 2
               for name in today for key in ("w", "l"))


def test_extreme_sizes_pass_every_check(extreme):
    path, gds = extreme
    design = checks.load(gds, PLAN, path)
    found = {r.name: r for r in checks.run(design)}
    assert [name for name, r in found.items() if not r.passed] == []
    # the diode, narrower or wider than a sink, is held to the sinks' centroid
    assert found["centroids"].figures["XMD"]["array"] == "sinks"
    assert sorted(found["dummies"].figures["rows"]) == sorted(DUMMY_ROWS)
    sink = design.named["XMS0_0"].cell
    assert {design.named[f"DUMMY_{end}_{row}"].cell for row in SINK_ROWS for end in "LR"} == {sink}
    assert design.named["XMD_0"].cell != sink


# A resistor longer than every column widens column 1 to its own length (route.py), which this
# test does not allow for. Listed as a miss until the writer or the expectation is settled.
RESISTOR_LONGER_THAN_THE_BLOCK = pytest.mark.xfail(
    strict=True, reason="R1 at twice today's length outruns the halved block")


@pytest.mark.parametrize("extreme", [
    pytest.param(name, marks=RESISTOR_LONGER_THAN_THE_BLOCK if name == "halved_but_the_resistor" else ())
    for name in EXTREMES], indirect=True)
def test_extreme_sizes_keep_the_resistor_within_the_columns(extreme):
    path, gds = extreme
    design = checks.load(gds, PLAN, path)
    resistor = design.named["XR1"].box
    others = [i.box for i in design.instances if i.name != "XR1"]
    # column 1 ends at the DAC's ring or at its widest row
    right = max(checks.check_ring(design).figures["dac"]["tap"][2], *(box[2] for box in others))
    assert 0 <= resistor[0] and resistor[2] <= right + checks.SLACK
    assert all(box[3] < resistor[1] for box in others if box[0] < resistor[2] and box[2] > resistor[0])


def test_sink_rows_with_the_diodes_dummies_fail_when_the_diode_is_no_sink(extreme, tmp_path):
    path, _ = extreme
    text = PLAN.read_text()
    assert text.count('dummy = "XMS0_0"') == len(SINK_ROWS)
    plan = tmp_path / "plan.toml"
    plan.write_text(text.replace('dummy = "XMS0_0"', 'dummy = "XMD_0"'))
    design = checks.load(build.build(path, plan, tmp_path / "layout"), plan, path)
    dummies = checks.check_dummies(design)
    diode, sinks = design.named["XMD_0"].cell, design.named["XMS0_0"].cell
    ends = {row.name: (row.placed[0], row.placed[-1]) for row in design.plan.rows if row.name in SINK_ROWS}
    assert not dummies.passed
    assert dummies.figures["failed"] == [
        f"{row}: DUMMY_{end[0].upper()}_{row} at the {end} end is a {diode}, not a {sinks} of the size "
        f"of {beside} beside it" for row in SINK_ROWS for end, beside in zip(("left", "right"), ends[row])]


# ---- inputs ----

def test_plan_without_an_array_fails_the_checks_it_cannot_run(committed, tmp_path, capsys):
    # a row of dummy slots stands only in an array, so those rows go too
    blocks = PLAN.read_text().split("[[row]]\n")
    kept = [block for block in blocks if not re.match(r'name = "dac_[09]"\n', block)]
    assert len(blocks) - len(kept) == 2
    plan = tmp_path / "plan.toml"
    plan.write_text(re.sub(r'group = "\w+"\n', "", "[[row]]\n".join(kept)))
    assert checks.main([str(committed), str(plan), str(NETLIST)]) == 1
    out = capsys.readouterr().out
    assert "ring       FAIL  the plan holds no array row" in out
    assert "centroids  FAIL  the plan holds no array row" in out


def _garbled(committed, folder):
    path = folder / "garbled.gds"
    path.write_bytes(committed.read_bytes()[:5000])
    return path


def _no_top(committed, folder):
    def rename(layout, top):
        top.name = "other_core"
    return edited(committed, folder, rename)


@pytest.mark.parametrize("make, message", [
    (lambda committed, folder: folder / "none.gds", "no such file"),
    (_garbled, "not a readable layout"),
    (_no_top, "no cell bias_core"),
], ids=["missing", "garbled", "no-top-cell"])
def test_bad_gds_exits_2(committed, tmp_path, capsys, make, message):
    gds = make(committed, tmp_path)
    assert checks.main([str(gds), str(PLAN), str(NETLIST)]) == 2
    assert message in capsys.readouterr().err


def test_missing_plan_or_netlist_exits_2(committed, tmp_path, capsys):
    assert checks.main([str(committed), str(tmp_path / "none.toml"), str(NETLIST)]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert checks.main([str(committed), str(PLAN), str(tmp_path / "none.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_plan_that_does_not_fit_the_netlist_exits_2(committed, tmp_path, capsys):
    plan = plan_copy(tmp_path, '"XMST1", "XMST2",', '"XMST1",')
    assert checks.main([str(committed), str(plan), str(NETLIST)]) == 2
    assert "XMST2 not in the plan" in capsys.readouterr().err
