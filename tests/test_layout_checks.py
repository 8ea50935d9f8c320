"""The KLayout checks of the layout, on the committed netlist's layout and on copies of it with faults."""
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
# the ring's whole stack, tap, li, licon, psdm, mcon and metal1
STACK = [TAP, LI, (66, 44), (94, 20), (67, 44), (68, 20)]
# licon 0.17 um and its spacing 0.17 um
CONTACT_PITCH = 0.34
GRID = 0.005
# the ring's and its strips' width of tap and li
RING_WIDTH = 0.17
# the writer's strips across the ring, bottom and top in um, by the rows below and above them
STRIPS = {("sinks_low", "sinks_high"): (15.79, 15.96), ("sinks_high", "sink_cascodes"): (31.58, 31.75)}
# the sinks' fingers, 13.18 um apart in a row, and the centres of their two rows 15.79 um apart
FINGER_PITCH = 13.18
ROW_PITCH = 15.79


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it")
    return build.build(NETLIST, PLAN, tmp_path_factory.mktemp("committed"))


@pytest.fixture(scope="module")
def baseline(committed):
    return {r.name: r for r in checks.run(checks.load(committed, PLAN, NETLIST))}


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


def move(*moves):
    def change(layout, top):
        for name, dx, dy in moves:
            instance(top, name).transform(kdb.DTrans(kdb.DVector(dx, dy)))
    return change


def row_end(gds, row_name, end):
    design = checks.load(gds, PLAN, NETLIST)
    row = next(r for r in design.plan.rows if r.name == row_name)
    ordered = sorted(checks.row_members(row, design), key=lambda i: i.centre[0])
    return ordered[0] if end == "left" else ordered[-1]


def plan_copy(folder, old, new):
    text = PLAN.read_text()
    assert old in text
    path = folder / "plan.toml"
    path.write_text(text.replace(old, new))
    return path


def swapped_plan(folder, first, second):
    text = PLAN.read_text()
    assert text.count(f'"{first}"') == text.count(f'"{second}"') == 1
    text = text.replace(f'"{first}"', '"SWAPPED"').replace(f'"{second}"', f'"{first}"')
    path = folder / "plan.toml"
    path.write_text(text.replace('"SWAPPED"', f'"{second}"'))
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


# ---- the committed layout ----

def test_committed_layout_passes_every_check(committed, baseline):
    assert [name for name, r in baseline.items() if not r.passed] == []
    ring = baseline["ring"].figures
    assert ring["tap"] == ring["li"] == (50.03, 0.0, 314.97, 39.84)
    assert ring["tap_strips"] == ring["li_strips"] == list(STRIPS)
    # the strips are the only tap inside the ring, each from its left side to its right
    x0, _, x1, _ = ring["tap"]
    assert tap_inside(committed, ring["tap"]) == [
        (round(x0 + RING_WIDTH, 3), bottom, round(x1 - RING_WIDTH, 3), top) for bottom, top in STRIPS.values()]
    offsets = {stem: f for stem, f in baseline["centroids"].figures.items() if stem != "worst"}
    assert sorted(offsets) == sorted(["XMD", "XMDC"] + [f"XMS{k}" for k in range(8)]
                                     + [f"XMSC{k}" for k in range(8)])
    assert all(abs(f["dx"]) < 1e-6 and abs(f["dy"]) < 1e-6 for f in offsets.values())
    # 12.58 x 4.82 um fingers, four a device
    assert offsets["XMS0"]["tx"] == pytest.approx(12.58 / 8) and offsets["XMS0"]["ty"] == pytest.approx(4.82 / 8)
    assert sorted(baseline["dummies"].figures["rows"]) == ["dac_units_1", "dac_units_2", "dac_units_3",
                                                   "dac_units_4", "sinks_high", "sinks_low"]


def test_command_on_the_committed_layout_exits_0(committed, capsys):
    assert checks.main([str(committed), str(PLAN), str(NETLIST)]) == 0
    out = capsys.readouterr().out
    assert "layout checks: 3 of 3 pass" in out
    assert "ring       pass  closed" in out
    assert "2 strip(s) between its rows" in out


# ---- guard ring ----

@pytest.mark.parametrize("layers", [[TAP], [LI], [TAP, LI]], ids=["tap", "li", "both"])
def test_missing_ring_fails(committed, baseline, tmp_path, layers):
    x0, y0, x1, y1 = baseline["ring"].figures["tap"]
    gds = edited(committed, tmp_path, cut(layers, (x0 - 1, y0 - 1, x1 + 1, y1 + 1)))
    ring = results(gds)["ring"]
    assert not ring.passed
    names = {"tap": TAP, "li": LI}
    for label, layer in names.items():
        said = [line for line in ring.details if line.startswith(label + ":")]
        assert (said == [f"{label}: none within 2 um round the array"]) == (layer in layers)


def _side_cut(box, side):
    x0, y0, x1, y1 = box
    xm, ym = round((x0 + x1) / 2, 2), round((y0 + y1) / 2, 2)
    return {
        "bottom": (xm, y0 - 0.5, xm + CONTACT_PITCH, y0 + 0.5),
        "top": (xm, y1 - 0.5, xm + CONTACT_PITCH, y1 + 0.5),
        "left": (x0 - 0.5, ym, x0 + 0.5, ym + CONTACT_PITCH),
        "right": (x1 - 0.5, ym, x1 + 0.5, ym + CONTACT_PITCH),
    }[side]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("layer", [TAP, LI], ids=["tap", "li"])
def test_gap_of_one_contact_pitch_fails_on_every_side(committed, baseline, tmp_path, side, layer):
    box = _side_cut(baseline["ring"].figures["tap"], side)
    ring = results(edited(committed, tmp_path, cut([layer], box)))["ring"]
    label = "tap" if layer == TAP else "li"
    axis, start = ("x", box[0]) if side in ("bottom", "top") else ("y", box[1])
    assert not ring.passed
    assert ring.details == [f"{label}: the {side} side has a gap of 0.340 um at "
                            f"{axis} = {start:.3f} to {start + CONTACT_PITCH:.3f}"]


def test_ring_of_one_side_does_not_enclose_the_array(committed, baseline, tmp_path):
    x0, y0, x1, y1 = baseline["ring"].figures["tap"]
    ring = results(edited(committed, tmp_path, cut([TAP], (x0 - 1, y0 + 0.5, x1 + 1, y1 + 1))))["ring"]
    assert not ring.passed
    assert ring.details == ["tap: does not enclose the array on its top side"]


def test_ring_cut_through_its_whole_stack_fails(committed, baseline, tmp_path):
    box = _side_cut(baseline["ring"].figures["tap"], "top")
    ring = results(edited(committed, tmp_path, cut(STACK, box)))["ring"]
    assert not ring.passed
    assert [line.split(" has")[0] for line in ring.details] == ["tap: the top side", "li: the top side"]


def test_ring_cut_at_two_places_names_both_gaps(committed, baseline, tmp_path):
    ring_box = baseline["ring"].figures["tap"]
    def change(layout, top):
        cut([TAP], _side_cut(ring_box, "left"))(layout, top)
        cut([TAP], _side_cut(ring_box, "right"))(layout, top)
    ring = results(edited(committed, tmp_path, change))["ring"]
    assert [line.split(" has")[0] for line in ring.details] == ["tap: the left side", "tap: the right side"]


@pytest.mark.parametrize("rows", list(STRIPS), ids="-".join)
@pytest.mark.parametrize("layer", [TAP, LI], ids=["tap", "li"])
def test_gap_of_one_contact_pitch_in_a_strip_fails(committed, tmp_path, rows, layer):
    bottom, top = STRIPS[rows]
    ring = results(edited(committed, tmp_path, cut([layer], (200.0, bottom - 0.5, 200.0 + CONTACT_PITCH,
                                                             top + 0.5))))["ring"]
    label = "tap" if layer == TAP else "li"
    below, above = rows
    assert not ring.passed
    assert ring.details == [f"{label}: the strip between {below} and {above} has a gap of 0.340 um "
                            f"at x = 200.000 to 200.340"]


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("rows", list(STRIPS), ids="-".join)
def test_strip_from_one_side_only_fails(committed, baseline, tmp_path, rows, end):
    x0, _, x1, _ = baseline["ring"].figures["tap"]
    bottom, top = STRIPS[rows]
    # 14.8 um of the strip taken away next to the ring's inner edge
    if end == "left":
        start = round(x0 + RING_WIDTH, 3)
        stop = round(start + 14.8, 3)
    else:
        stop = round(x1 - RING_WIDTH, 3)
        start = round(stop - 14.8, 3)
    ring = results(edited(committed, tmp_path, cut([TAP, LI], (start, bottom - 0.5, stop, top + 0.5))))["ring"]
    below, above = rows
    assert not ring.passed
    assert ring.details == [f"{label}: the strip between {below} and {above} has a gap of 14.800 um "
                            f"at x = {start:.3f} to {stop:.3f}" for label in ("tap", "li")]


# Magic's DRC finds LU.2 met with either strip gone, since the upper sinks' N-diff still lies
# within 14.36 um of the upper strip, and fails it at 34 places with both gone. The writer draws
# every strip, so the check holds each one in place.
@pytest.mark.parametrize("removed", [[rows] for rows in STRIPS] + [list(STRIPS)],
                         ids=[*("-".join(rows) for rows in STRIPS), "both"])
def test_strip_removed_entirely_fails(committed, baseline, tmp_path, removed):
    x0, _, x1, _ = baseline["ring"].figures["tap"]
    def change(layout, top):
        for rows in removed:
            bottom, top_edge = STRIPS[rows]
            cut(STACK, (x0 + RING_WIDTH, bottom, x1 - RING_WIDTH, top_edge))(layout, top)
    ring = results(edited(committed, tmp_path, change))["ring"]
    assert ring.figures["tap_strips"] == ring.figures["li_strips"] == [
        rows for rows in STRIPS if rows not in removed]
    assert not ring.passed
    for below, above in removed:
        assert any(f"between {below} and {above}" in line for line in ring.details), ring.details


# ---- centroids ----

def rebuilt_centroids(folder, first, second):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it")
    plan = swapped_plan(folder, first, second)
    return results(build.build(NETLIST, plan, folder / "swapped"), plan)["centroids"]


def test_two_fingers_swapped_within_a_row_fail(tmp_path):
    found = rebuilt_centroids(tmp_path, "XMS0_0", "XMS1_0")
    assert not found.passed
    assert found.summary.startswith("XMS0, XMS1 off the array's centroid, worst ")
    # one finger a pitch away, over four fingers
    assert found.figures["XMS0"]["dx"] == pytest.approx(FINGER_PITCH / 4)
    assert found.figures["XMS1"]["dx"] == pytest.approx(-FINGER_PITCH / 4)
    assert all(abs(f["dy"]) < 1e-6 for stem, f in found.figures.items() if stem != "worst")
    assert all(abs(f["dx"]) < 1e-6 for stem, f in found.figures.items()
               if stem not in ("worst", "XMS0", "XMS1"))


# XMS6_2 lies straight above XMS0_0, so only y moves. XMS3_2 lies a pitch left of XMS4_0.
@pytest.mark.parametrize("upper, lower, shift", [("XMS6_2", "XMS0_0", 0.0),
                                                 ("XMS3_2", "XMS4_0", FINGER_PITCH)],
                         ids=["same-column", "next-column"])
def test_finger_swapped_between_the_rows_fails_on_y(tmp_path, upper, lower, shift):
    found = rebuilt_centroids(tmp_path, upper, lower)
    down, up = upper.split("_")[0], lower.split("_")[0]
    assert not found.passed
    assert found.summary.startswith(f"{', '.join(sorted([down, up]))} off the array's centroid, worst ")
    assert found.figures[down]["dy"] == pytest.approx(-ROW_PITCH / 4)
    assert found.figures[up]["dy"] == pytest.approx(ROW_PITCH / 4)
    assert ROW_PITCH / 4 > found.figures[down]["ty"]
    assert ROW_PITCH / 4 > found.figures[up]["ty"]
    assert found.figures[down]["dx"] == pytest.approx(shift / 4, abs=1e-6)
    assert found.figures[up]["dx"] == pytest.approx(-shift / 4, abs=1e-6)
    assert all(abs(f["dx"]) < 1e-6 and abs(f["dy"]) < 1e-6 for stem, f in found.figures.items()
               if stem not in ("worst", down, up))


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


def test_missing_finger_fails(committed, tmp_path):
    found = results(edited(committed, tmp_path, lambda layout, top: instance(top, "XMS4_2").delete()))
    assert not found["centroids"].passed
    assert found["centroids"].summary == "array devices not in the GDS: XMS4_2"
    assert not found["ring"].passed


# ---- dummies ----

SINK_ENDS = [("sinks_low", "left"), ("sinks_low", "right"), ("sinks_high", "left"), ("sinks_high", "right")]


@pytest.mark.parametrize("row, end", SINK_ENDS + [("dac_units_3", "left"), ("dac_units_1", "right")])
def test_missing_dummy_fails(committed, tmp_path, row, end):
    dummy = row_end(committed, row, end)
    found = results(edited(committed, tmp_path, lambda layout, top: instance(top, dummy.name).delete()))
    dummies = found["dummies"]
    assert not dummies.passed
    failed = dummies.figures["failed"]
    assert len(failed) == 1 and failed[0].startswith(f"{row}: no dummy at the {end} end, ")


@pytest.mark.parametrize("row, end", SINK_ENDS)
def test_dummy_of_the_wrong_size_fails(committed, tmp_path, row, end):
    dummy = row_end(committed, row, end)
    def change(layout, top):
        other = instance(top, "XMDC_0").cell_index
        instance(top, dummy.name).cell_index = other
    dummies = results(edited(committed, tmp_path, change))["dummies"]
    assert not dummies.passed
    assert dummies.details[0].startswith(f"{row}: {dummy.name} at the {end} end is a ")
    assert dummies.details[0].endswith("of XMD_0's size")


def test_dummy_moved_away_from_its_row_fails(committed, tmp_path):
    dummy = row_end(committed, "dac_units_2", "right")
    dummies = results(edited(committed, tmp_path, move((dummy.name, 5.0, 0.0))))["dummies"]
    assert not dummies.passed
    assert dummies.details[0] == (f"dac_units_2: {dummy.name} at the right end lies 5.600 um from the row, "
                                  "farther than its devices' 0.600 um")


@pytest.mark.parametrize("row", ["sinks_low", "sinks_high"])
def test_sinks_row_without_a_declared_dummy_fails(committed, tmp_path, row):
    plan = plan_copy(tmp_path, f'name = "{row}"\ngroup = "array"\ndummy = "XMD_0"\n',
                     f'name = "{row}"\ngroup = "array"\n')
    dummies = results(committed, plan)["dummies"]
    assert not dummies.passed
    assert dummies.details[0] == f"{row}: holds the array's matched fingers and declares no dummy"


def test_declared_dummy_missing_from_the_layout_fails(committed, tmp_path):
    plan = plan_copy(tmp_path, 'name = "core_pair"\n', 'name = "core_pair"\ndummy = "XM2_0"\n')
    dummies = results(committed, plan)["dummies"]
    assert not dummies.passed
    assert dummies.details[:2] == ["core_pair: no dummy at the left end, XM2_0 ends the row",
                                   "core_pair: no dummy at the right end, XM2_15 ends the row"]


# ---- inputs ----

def test_plan_without_an_array_fails_the_checks_it_cannot_run(committed, tmp_path, capsys):
    text = PLAN.read_text().replace('group = "array"\n', "")
    plan = tmp_path / "plan.toml"
    plan.write_text(text)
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
