"""The xschem symbol: its pins in the netlist's port order, read back by xschem's own netlister."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sentrim import symbol
from sentrim.layout import netlist

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "bias_core.spice"
PIN_RE = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$", re.MULTILINE)
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def pins(text):
    return [(name, direction, (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2)
            for x0, y0, x1, y1, name, direction in PIN_RE.findall(text)]


def test_the_pins_follow_the_subcircuits_ports():
    subckt = netlist.read(NETLIST)
    text = symbol.symbol_text(subckt.name, list(subckt.ports), "netlist/bias_core.spice")
    found = pins(text)
    assert [name for name, *_ in found] == list(subckt.ports)
    directions = {name: direction for name, direction, *_ in found}
    assert directions["VDD"] == directions["VSS"] == "inout"
    assert {directions[f"TRIM{k}"] for k in range(5)} == {"in"}
    assert {directions[f"IOUT{k}"] for k in range(8)} == {"out"}
    # no two pins on one point
    assert len({(x, y) for *_, x, y in found}) == len(found)


@pytest.mark.parametrize("ports", [[], ["VDD", "VDD", "IOUT0"]], ids=["none", "repeated"])
def test_ports_that_draw_no_symbol_fail(ports):
    with pytest.raises(symbol.SymbolError):
        symbol.symbol_text("cell", ports, "nokit.spice")


def test_a_missing_netlist_exits_2(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "sentrim.symbol", str(tmp_path / "none.spice"),
                           str(tmp_path / "out.sym")], env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "not a file" in done.stderr
    assert not (tmp_path / "out.sym").exists()


def test_xschem_netlists_an_instance_with_the_ports_in_order(tmp_path):
    # A schematic puts a pin of the top level on each of the symbol's pins, and xschem writes the
    # instance line. Its nodes must come in the subcircuit's port order.
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH", pytrace=False)
    subckt = netlist.read(NETLIST)
    (tmp_path / "bias_core.sym").write_text(symbol.symbol_text(subckt.name, list(subckt.ports), "netlist"))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {bias_core.sym} 0 0 0 0 {name=x1}"]
    for k, (name, direction, x, y) in enumerate(pins((tmp_path / "bias_core.sym").read_text())):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} {x:g} {y:g} 0 0 {{name=p{k} lab={name}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "--netlist_filename",
                           "top.spice", "top.sch", "-l", str(tmp_path / "xschem.log")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, (tmp_path / "xschem.log").read_text()[-2000:]
    instance = [line.split() for line in (tmp_path / "top.spice").read_text().splitlines()
                if line.lower().startswith("x1 ")]
    assert instance == [["x1", *subckt.ports, "bias_core"]]
