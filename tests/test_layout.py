"""Tests of the layout writer: what it refuses, and what it draws from the committed netlist.

The refusals run in Python alone. The last test runs the whole writer (Magic, in a tmp folder)
on netlist/bias_core.spice and reads the GDS back with KLayout.
"""
import shutil
from pathlib import Path

import pytest

from sentrim.layout import build, devices, netlist, plan as planmod, route
from sentrim.layout.devices import Footprint
from sentrim.layout.netlist import NetlistError
from sentrim.layout.plan import PlanError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "bias_core.spice"
PLAN = ROOT / "layout" / "bias_core_plan.toml"

SMALL = """* two devices
.subckt cell VDD VSS OUT
XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB g g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends cell
"""
SMALL_PLAN = """[[row]]
name = "one"
devices = ["XA", "XB"]
"""


def test_small_netlist_and_plan_agree():
    subckt = netlist.parse(SMALL, "small.spice")
    planmod.check(planmod.parse(SMALL_PLAN, "small.toml"), subckt)
    assert subckt.devices["XA"].w == 2.0 and subckt.devices["XA"].nets["d"] == "OUT"


def test_netlist_device_unknown_to_the_plan_is_refused():
    text = SMALL.replace(".ends", "XC OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4\n.ends")
    with pytest.raises(PlanError, match=r"XC not in the plan"):
        planmod.check(planmod.parse(SMALL_PLAN, "small.toml"), netlist.parse(text, "small.spice"))


def test_plan_device_missing_from_the_netlist_is_refused():
    text = SMALL_PLAN.replace('"XB"]', '"XB", "XQ"]')
    with pytest.raises(PlanError, match=r"places XQ, which small.spice does not hold"):
        planmod.check(planmod.parse(text, "small.toml"), netlist.parse(SMALL, "small.spice"))


@pytest.mark.parametrize("line, message", [
    ("XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=four", r"small.spice:3: parameter 'l=four'"),
    ("XA OUT g VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4", r"small.spice:3: XA .* needs 4 nets, has 3"),
    ("XA OUT g VSS VSS nfet_made_up w=2 l=4", r"small.spice:3: XA has no model"),
    ("XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2", r"small.spice:3: XA has no l="),
    ("XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=2", r"small.spice:3: XA has nf=2"),
    ("MA OUT g VSS VSS nmos w=2 l=4", r"small.spice:3: cannot read"),
    ("XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=-2 l=4", r"small.spice:3: XA has w = -2"),
])
def test_garbled_netlist_line_is_refused(line, message):
    text = SMALL.replace("XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4", line)
    with pytest.raises(NetlistError, match=message):
        netlist.parse(text, "small.spice")


@pytest.mark.parametrize("text, message", [
    ("", r"no \.subckt"),
    (SMALL.replace(".ends cell\n", ""), r"has no \.ends"),
    (".subckt cell A\n.ends\n", r"holds no device"),
    (SMALL.replace("XB g g", "XA g g"), r"XA appears twice"),
])
def test_broken_netlist_is_refused(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse(text, "small.spice")


@pytest.mark.parametrize("text, message", [
    ("[[row]]\nname = 'one'\n", r"devices must be a list"),
    ("[[row]]\nname = 'one'\ndevices = ['XA']\nwidth = 3\n", r"unknown key\(s\) width"),
    ("[[row]]\nname = 'one'\ndevices = ['XA', 'XA']\n", r"XA is placed twice"),
    ("[[row]\n", r"not TOML"),
    ("[[row]]\nname = 'one'\ndevices = ['XA']\ngap = 0.1\n", r"gap must be"),
    ("[[row]]\nname = 'one'\ndevices = ['XA']\ncolumn = -1\n", r"column must be"),
    ("[[row]]\nname = 'one'\ndevices = ['XA']\ncolumn = 1.5\n", r"column must be"),
    ("[[row]]\nname = 'one'\ndevices = ['XA', '-']\n", r"needs the row's dummy size"),
    ("[[row]]\nname = 'one'\ndummy = 'XA'\ndevices = ['-']\n", r"stands in an array"),
    ("[[row]]\nname = 'one'\ndevices = ['XA']\n[[row]]\nname = 'one'\ndevices = ['XB']\n",
     r"a second row named one"),
    ("[[row]]\nname = 'one'\ngroup = 'pair'\ndevices = ['XA']\n[[row]]\nname = 'two'\ndevices = ['XB']\n"
     "[[row]]\nname = 'three'\ngroup = 'pair'\ndevices = ['XC']\n", r"must follow one another"),
    ("[[row]]\nname = 'one'\ngroup = 'pair'\ndevices = ['XA']\n[[row]]\nname = 'two'\ngroup = 'pair'\n"
     "column = 1\ndevices = ['XB']\n", r"must follow one another in one column"),
    ("[[row]]\nname = 'one'\ndevices = ['XA']\noverhang = 1\n", r"overhang must be true or false"),
    ("[[row]]\nname = 'one'\ngroup = 'pair'\noverhang = true\ndevices = ['XA']\n", r"does not overhang"),
])
def test_broken_plan_is_refused(text, message):
    with pytest.raises(PlanError, match=message):
        planmod.parse(text, "small.toml")


MIXED = SMALL.replace(".ends", "XP OUT g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4\n.ends")


@pytest.mark.parametrize("plan, message", [
    ("[[row]]\nname = 'one'\ngroup = 'pair'\ndevices = ['XA', 'XB', 'XP']\n", r"array pair holds .*nfet.*pfet"),
    ("[[row]]\nname = 'one'\ngroup = 'pair'\ndevices = ['XA', 'XB']\n[[row]]\nname = 'two'\n"
     "devices = ['XP']\n", None),
])
def test_an_array_holds_one_kind_of_device(plan, message):
    subckt = netlist.parse(MIXED, "mixed.spice")
    if message is None:
        planmod.check(planmod.parse(plan, "mixed.toml"), subckt)
        return
    with pytest.raises(PlanError, match=message):
        planmod.check(planmod.parse(plan, "mixed.toml"), subckt)


def test_an_array_of_pmos_holds_bodies_on_vdd():
    text = MIXED.replace(".ends", "XQ OUT g VDD OUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4\n.ends")
    plan = ("[[row]]\nname = 'one'\ndevices = ['XA', 'XB']\n[[row]]\nname = 'two'\ngroup = 'pmos'\n"
            "devices = ['XP', 'XQ']\n")
    with pytest.raises(PlanError, match=r"XQ has its body on OUT; the ring of array pmos is on VDD"):
        planmod.check(planmod.parse(plan, "mixed.toml"), netlist.parse(text, "mixed.spice"))


# ---- the router's tracks ----

def test_nets_whose_spans_do_not_overlap_share_a_track():
    spans = {"a": (0.0, 1.0), "b": (1.3, 2.0), "c": (0.5, 3.0), "d": (2.29, 4.0)}
    # b starts 0.3 um after a ends, d 0.29 um after b ends
    assert route._tracks(spans) == {"a": 0, "b": 0, "c": 1, "d": 2}
    assert route._tracks(dict(reversed(list(spans.items())))) == {"a": 0, "b": 0, "c": 1, "d": 2}


def test_a_track_is_at_least_a_micron_long():
    assert route._span([5.0]) == (4.5, 5.5)
    assert route._span([5.0, 5.5]) == (4.75, 5.75)
    assert route._span([5.0, 7.0]) == (4.8, 7.2)


# ---- a row that overhangs ----

TWO_COLUMNS = """* two columns and a resistor
.subckt cell VSS OUT
XA OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XB g g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XC OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XD g g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XR OUT VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l={length}
.ends cell
"""
TWO_COLUMNS_PLAN = """[[row]]
name = "pair"
devices = ["XA", "XB"]

[[row]]
name = "upper"
devices = ["XD"]

[[row]]
name = "single"
column = 1
devices = ["XC"]

[[row]]
name = "resistor"
column = 1
overhang = true
devices = ["XR"]
"""


def footprint(device):
    """A stand-in for pass 1's drawn cell: a transistor 6 x 4 um, a resistor 2 um longer than its body."""
    kind = devices.kind_of(device, guard=True)
    if kind.mos:
        return Footprint(kind, (-3.0, -2.0, 3.0, 2.0),
                         {"d": (-1.5, 0.0), "s": (1.5, 0.0), "g": (0.0, 1.0), "b": (-2.5, 1.8)})
    half = device.l / 2
    return Footprint(kind, (-half - 1, -1.5, half + 1, 1.5),
                     {"r0": (-half, 0.0), "r1": (half, 0.0), "b": (0.0, 1.3)})


def routed(length, monkeypatch):
    monkeypatch.setattr(route, "LABELLED_NETS", ())
    subckt = netlist.parse(TWO_COLUMNS.format(length=length), "two.spice")
    plan = planmod.parse(TWO_COLUMNS_PLAN, "two.toml")
    planmod.check(plan, subckt)
    prints = {name: footprint(device) for name, device in subckt.devices.items()}
    drawing = route.route(plan, subckt, prints, lambda name, in_array: name)
    boxes = {p.name: (p.x + p.footprint.bbox[0], p.y + p.footprint.bbox[1],
                      p.x + p.footprint.bbox[2], p.y + p.footprint.bbox[3]) for p in drawing.instances}
    return boxes, drawing


# column 0 holds XA and XB, 12.6 um with their gap, under XD, and column 1 from 15.6 um holds
# XC alone, 6 um
@pytest.mark.parametrize("length, left, right", [(2, 15.6, 19.6), (10, 9.6, 21.6), (30, 0.0, 32.0)],
                         ids=["within-its-column", "over-column-0", "longer-than-both"])
def test_an_overhanging_row_reaches_left_over_the_columns_before_it(monkeypatch, length, left, right):
    boxes, drawing = routed(length, monkeypatch)
    x0, y0, x1, _ = boxes["XR"]
    assert (x0, x1) == pytest.approx((left, right))
    assert drawing.bbox[2] == pytest.approx(max(right, 21.6), abs=0.5)
    below = [box for name, box in boxes.items() if name != "XR" and box[0] < x1 and box[2] > x0]
    assert below and all(box[3] + route.CHANNEL_MARGIN < y0 for box in below)


def test_an_overhanging_row_within_its_column_stands_on_that_column_alone(monkeypatch):
    within, _ = routed(2, monkeypatch)
    over, _ = routed(10, monkeypatch)
    assert within["XC"][3] < within["XR"][1] < within["XD"][3] < over["XR"][1]


def test_missing_files_are_refused(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.read(tmp_path / "none.spice")
    with pytest.raises(PlanError, match="cannot read"):
        planmod.read(tmp_path / "none.toml")


def test_cli_exits_2_on_bad_input(tmp_path, capsys):
    bad = tmp_path / "bad.spice"
    bad.write_text(SMALL.replace("w=2 l=4", "w=2 l=4 nf=2", 1))
    plan = tmp_path / "plan.toml"
    plan.write_text(SMALL_PLAN)
    assert build.main([str(bad), str(plan), str(tmp_path / "out")]) == 2
    assert "nf=2" in capsys.readouterr().err


def test_committed_netlist_matches_the_plan():
    planmod.check(planmod.read(PLAN), netlist.read(NETLIST))


def test_layout_of_the_committed_netlist(tmp_path):
    """The whole writer on the committed netlist: a GDS with every device, port and gate-net label."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it")
    import klayout.db as kdb

    gds = build.build(NETLIST, PLAN, tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("bias_core")
    assert top is not None, "no top cell bias_core"
    # one instance per netlist device, two dummies for each row that names one, one a slot
    subckt = netlist.read(NETLIST)
    rows = planmod.parse(PLAN.read_text()).rows
    dummies = sum(2 + row.devices.count(planmod.SLOT) for row in rows if row.dummy)
    # four rows of sinks, three of the core pair, ten of the DAC with 18 slots among them
    assert dummies == 2 * 17 + 18
    assert sum(1 for _ in top.each_inst()) == len(subckt.devices) + dummies
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            texts.add(shape.text.string)
    wanted = set(subckt.ports) | {"ng", "pg", "ncas", "pcas", "nd", "nr"}
    assert wanted <= texts, f"labels missing: {sorted(wanted - texts)}"
