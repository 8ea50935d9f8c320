"""Tests of the layout writer: what it refuses, and what it draws from the committed netlist.

The refusals run in Python alone. The last test runs the whole writer (Magic, in a tmp folder)
on netlist/bias_core.spice and reads the GDS back with KLayout.
"""
import shutil
from pathlib import Path

import pytest

from sentrim.layout import build, netlist, plan as planmod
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
])
def test_broken_plan_is_refused(text, message):
    with pytest.raises(PlanError, match=message):
        planmod.parse(text, "small.toml")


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
    # one instance per netlist device, plus two dummies for each row that names one
    subckt = netlist.read(NETLIST)
    dummies = 2 * sum(1 for row in planmod.parse(PLAN.read_text()).rows if row.dummy)
    # the sinks' two rows and the four rows of DAC units
    assert dummies == 12
    assert sum(1 for _ in top.each_inst()) == len(subckt.devices) + dummies
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            texts.add(shape.text.string)
    wanted = set(subckt.ports) | {"ng", "pg", "ncas", "pcas", "nd"}
    assert wanted <= texts, f"labels missing: {sorted(wanted - texts)}"
