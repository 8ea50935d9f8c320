"""scripts/layout_areas.py on small layouts written here, and on the committed netlist's layout."""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from sentrim.layout import netlist, plan as planmod

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "bias_core.spice"
PLAN = ROOT / "layout" / "bias_core_plan.toml"
SCRIPT = ROOT / "scripts" / "layout_areas.py"

# sky130's GDS layers, written here again so that the script's own numbers are checked too
POLY, DIFF, TAP, POLY_RES, URPM = (66, 20), (65, 20), (65, 44), (66, 13), (79, 20)

spec = importlib.util.spec_from_file_location("layout_areas", SCRIPT)
areas = importlib.util.module_from_spec(spec)
# dataclasses look their module up in sys.modules
sys.modules[spec.name] = areas
spec.loader.exec_module(areas)

SMALL = """* two transistors and a resistor
.subckt cell VDD VSS OUT
XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB g g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XR OUT VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
.ends cell
"""
SMALL_PLAN = """[[row]]
name = "one"
dummy = "XB"
devices = ["XA", "XB"]

[[row]]
name = "two"
devices = ["XR"]
"""


def um(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return kdb.Box(um(x0), um(y0), um(x1), um(y1))


def transistor(layout, name, w, l):
    """Poly l wide and w + 1 um tall over diffusion w tall and l + 2 um wide: a gate of w by l."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*POLY)).insert(box(-l / 2, -w / 2 - 0.5, l / 2, w / 2 + 0.5))
    cell.shapes(layout.layer(*DIFF)).insert(box(-l / 2 - 1, -w / 2, l / 2 + 1, w / 2))
    return cell


def resistor(layout, name, w, l):
    """Poly with heads of 1 um past a body marker w by l."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*POLY)).insert(box(-w / 2, -l / 2 - 1, w / 2, l / 2 + 1))
    cell.shapes(layout.layer(*POLY_RES)).insert(box(-w / 2, -l / 2, w / 2, l / 2))
    cell.shapes(layout.layer(*URPM)).insert(box(-w, -l / 2 - 0.2, w, l / 2 + 0.2))
    return cell


def write(path, placements, top_name="cell", rings=()):
    """placements: (instance name, cell maker, w, l, x); one cell per distinct size."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    cells = {}
    for name, maker, w, l, x in placements:
        if (maker, w, l) not in cells:
            cells[(maker, w, l)] = maker(layout, f"{maker.__name__}_{len(cells)}", w, l)
        inst = top.insert(kdb.CellInstArray(cells[(maker, w, l)].cell_index(), kdb.Trans(um(x), 0)))
        inst.set_property(areas.NAME_PROPERTY, name)
    for ring in rings:
        top.shapes(layout.layer(*TAP)).insert(box(*ring))
    layout.write(str(path))
    return path


def small():
    subckt = netlist.parse(SMALL, "small.spice")
    plan = planmod.parse(SMALL_PLAN, "small.toml")
    planmod.check(plan, subckt)
    return subckt, plan


def measured(path, plan=True):
    subckt, layout_plan = small()
    layout = areas.read_layout(path)
    return areas.measure(layout, areas.top_cell(layout, subckt.name), subckt,
                         layout_plan if plan else None)


EVERY = [("XA", transistor, 2, 4, 0), ("XB", transistor, 2, 1, 10),
         ("DUMMY_L_one", transistor, 2, 1, -10), ("DUMMY_R_one", transistor, 2, 1, 20),
         ("XR", resistor, 1.41, 10, 30)]


def test_the_layers_are_the_kits():
    root = os.environ.get("PDK_ROOT")
    deck = Path(root or "", "sky130A", "libs.tech", "klayout", "lvs", "sky130.lvs")
    if not root or not deck.is_file():
        pytest.fail(f"no LVS deck at {deck}; PDK_ROOT must name the kit")
    kit = {}
    for line in deck.read_text().splitlines():
        match = re.fullmatch(r"(\w+)\s*=\s*(?:input|polygons)\((\d+)\s*,\s*(\d+)\s*\)\s*", line)
        if match:
            kit.setdefault(match[1], (int(match[2]), int(match[3])))
    assert (kit["poly"], kit["diff"], kit["tap"], kit["poly_res"], kit["urpm"]) == (
        POLY, DIFF, TAP, POLY_RES, URPM)
    assert (areas.POLY, areas.DIFF, areas.TAP, areas.POLY_RES, areas.URPM) == (
        POLY, DIFF, TAP, POLY_RES, URPM)


def test_a_poly_rectangle_over_diffusion_gives_its_exact_area():
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = transistor(layout, "one", 2.55, 10.5)
    assert areas.gate_area(layout, cell) == pytest.approx(2.55 * 10.5, abs=1e-9)


def test_the_resistor_body_is_poly_under_its_marker():
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = resistor(layout, "body", 1.41, 165.7)
    assert areas.body_area(layout, cell) == pytest.approx(1.41 * 165.7, abs=1e-9)
    assert areas.gate_area(layout, cell) == 0


@pytest.mark.parametrize("order", [[0, 1], [1, 0]], ids=["A first", "B first"])
def test_two_devices_of_unequal_area_keep_their_own(tmp_path, order):
    pair = [EVERY[i] for i in order] + EVERY[2:]
    layout = areas.read_layout(write(tmp_path / "pair.gds", pair))
    found = areas.instances(layout, layout.cell("cell"))
    assert found["XA"].gate == pytest.approx(8.0)
    assert found["XB"].gate == pytest.approx(2.0)
    figures = measured(tmp_path / "pair.gds")
    assert figures["gate_netlist_um2"] == pytest.approx(10.0)
    assert figures["gate_measured_um2"] == pytest.approx(10.0)
    assert figures["transistors_off_by_1_percent"] == 0


def test_swapped_cells_show_as_devices_off(tmp_path):
    swapped = [("XA", transistor, 2, 1, 0), ("XB", transistor, 2, 4, 10)] + EVERY[2:]
    figures = measured(write(tmp_path / "swapped.gds", swapped))
    assert figures["gate_measured_um2"] == pytest.approx(10.0)
    assert figures["transistors_off_by_1_percent"] == 2


def test_the_small_layout_figures(tmp_path):
    rings = [(-20, -7, 40, -6.83), (-20, 7, 40, 7.17)]
    figures = measured(write(tmp_path / "small.gds", EVERY, rings=rings))
    assert figures["transistors"] == 2
    assert figures["dummies"] == 2
    assert figures["dummy_gate_um2"] == pytest.approx(4.0)
    assert figures["gate_whole_block_um2"] == pytest.approx(14.0)
    assert figures["resistor_netlist_um2"] == pytest.approx(14.1)
    assert figures["resistor_body_um2"] == pytest.approx(14.1)
    # boxes: A 6 x 3, the others 3 x 3, the resistor 2.82 x 12 (its marker is twice its width)
    assert figures["device_boxes_um2"] == pytest.approx(18 + 3 * 9 + 2.82 * 12)
    assert figures["rings_and_strips_um2"] == pytest.approx(2 * 60 * 0.17)
    assert figures["footprint_um2"] == pytest.approx(18 + 27 + 2.82 * 12 + 2 * 60 * 0.17)
    assert figures["block_um2"] == pytest.approx(60 * 14.17)
    assert figures["gate_share_percent"] == pytest.approx(100 * 10 / (60 * 14.17))


def test_dummies_the_plan_does_not_hold_are_refused(tmp_path):
    extra = EVERY + [("DUMMY_0_one", transistor, 2, 1, 40)]
    with pytest.raises(areas.AreaError, match=r"3 dummies, the plan 2"):
        measured(write(tmp_path / "extra.gds", extra))
    assert measured(tmp_path / "extra.gds", plan=False)["dummies"] == 3


def test_a_device_without_gate_is_refused_not_counted_as_zero(tmp_path):
    path = write(tmp_path / "blank.gds", EVERY)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.delete_layer(layout.find_layer(*DIFF))
    layout.write(str(path))
    with pytest.raises(areas.AreaError, match=r"nothing measured in XA, XB, DUMMY_"):
        measured(path)


def test_a_missing_device_and_a_wrong_top_are_refused(tmp_path):
    with pytest.raises(areas.AreaError, match=r"lacks netlist device\(s\) XB"):
        measured(write(tmp_path / "short.gds", [p for p in EVERY if p[0] != "XB"]))
    with pytest.raises(areas.AreaError, match=r"no cell cell in the layout"):
        measured(write(tmp_path / "other.gds", EVERY, top_name="other"))


def run_script(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, env=env, cwd=ROOT, timeout=120)


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (b"", "not a readable layout"),
    (b"garbled, not a stream\n" * 20, "not a readable layout"),
], ids=["missing", "empty", "garbled"])
def test_an_unreadable_layout_fails_with_a_message(tmp_path, content, message):
    path = tmp_path / "bias_core.gds"
    if content is not None:
        path.write_bytes(content)
    done = run_script(path, PLAN, NETLIST)
    assert done.returncode == 2
    assert message in done.stderr and str(path) in done.stderr
    assert done.stdout == ""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it")
    outdir = tmp_path_factory.mktemp("layout")
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "sentrim", "layout", str(NETLIST), str(PLAN), str(outdir)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=600)
    assert done.returncode == 0, done.stderr
    return outdir / "bias_core.gds"


def test_a_truncated_layout_fails_with_a_message(built, tmp_path):
    path = tmp_path / "bias_core.gds"
    path.write_bytes(built.read_bytes()[:5000])
    done = run_script(path, PLAN, NETLIST)
    assert done.returncode == 2
    assert "not a readable layout" in done.stderr and done.stdout == ""


def test_the_netlist_gate_agrees_with_the_drawn_gate(built):
    done = run_script(built, PLAN, NETLIST)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    subckt = netlist.read(NETLIST)
    drawn = sum(d.w * d.l for d in subckt.devices.values() if d.model != areas.RESISTOR)
    assert figures["gate_netlist_um2"] == pytest.approx(drawn, abs=1e-3)
    assert figures["gate_measured_um2"] == pytest.approx(drawn, rel=0.01)
    assert figures["transistors_off_by_1_percent"] == 0
    assert figures["resistor_body_um2"] == pytest.approx(figures["resistor_netlist_um2"], rel=0.01)
    assert figures["transistors"] == len(subckt.devices) - 1
    assert figures["dummies"] == areas.planned_dummies(planmod.read(PLAN))
    assert figures["gate_whole_block_um2"] == pytest.approx(
        figures["gate_measured_um2"] + figures["dummy_gate_um2"], abs=1e-3)
