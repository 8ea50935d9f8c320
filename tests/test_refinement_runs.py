"""The refinement's pins, its refusal under other releases and two equal runs."""

import re
import tomllib
from pathlib import Path

import pytest

from sentrim import cli, tables
from sentrim.netlist import Design, Device
from sentrim.size import command, refine, versions
from sentrim.size.design_spec import load_spec
from sentrim.size.header import netlist_text
from sentrim.size.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "bias_1u.toml"
NETLIST = ROOT / "netlist" / "bias_core.spice"
# a small run needs a start that meets every constraint, so the test's spec allows the project's
# 5 % of gm*R drift where the committed spec asks 4 %
SMALL_COUNT = len(refine.VARIABLES) + 2


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def read_design(path=NETLIST) -> Design:
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            sizes[words[0]] = (words[-3].replace("sky130_fd_pr__", ""),
                               float(words[-2].split("=")[1]), float(words[-1].split("=")[1]))

    def device(name, count=1):
        model, w, l = sizes[name]
        return Device(model, w, l, count)

    def count(pattern):
        return sum(1 for name in sizes if re.fullmatch(pattern, name))

    return Design(m1=device("XM1"), m2=device("XM2_0", count(r"XM2_\d+")), m1c=device("XM1C"),
                  m2c=device("XM2C_0"), r1=device("XR1"), m3=device("XM3"), mpc=device("XM3C"),
                  mbn1=device("XMBN1"), mbp1=device("XMBP1"), mbp2=device("XMBP2"), mbn2=device("XMBN2_0", 2),
                  native=device("XMST1"), pullup=device("XMPU"), sense=device("XMSN"), pulldown=device("XMSTP"),
                  hold_charge=device("XMHC"), hold_cap=device("XMCH"), hold_pullup=device("XMPH"),
                  base=device("XMO_0", count(r"XMO_\d+")), unit=device("XMU0_0A"), switch=device("XMSW0_0"),
                  inverter_n=device("XMIN0"), inverter_p=device("XMIP0"), md=device("XMD_0", 4),
                  mdc=device("XMDC_0", 2), ms=device("XMS0_0", 4), msc=device("XMSC0_0", 2))


def test_pyproject_pins_the_releases_the_refinement_checks():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    pinned = dict(entry.split("==") for entry in project["dependencies"] if "==" in entry)
    assert {name: pinned.get(name) for name in versions.PINS} == versions.PINS


def test_the_installed_releases_are_the_pinned_ones():
    assert versions.mismatches() == []


@pytest.mark.parametrize("package", sorted(versions.PINS))
def test_size_refuses_another_release(package, monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(versions.PINS, package, "0.0.1")
    out = tmp_path / "bias_core.spice"
    assert cli.main(["size", str(SPEC), "--netlist", str(out), "--no-report"]) == 2
    assert not out.exists()
    error = capsys.readouterr().err
    assert f"{package} {versions.installed(package)}, pinned 0.0.1" in error


def test_a_package_missing_is_a_mismatch():
    assert versions.mismatches({"nokit_optimiser": "1.0"}) == ["nokit_optimiser not installed, pinned 1.0"]


def test_two_small_refinements_write_equal_netlists(tmp_path):
    text = SPEC.read_text()
    relaxed = re.sub(r"^gmr_drift_max_pct = 4.0", "gmr_drift_max_pct = 5.0", text, flags=re.M)
    assert relaxed != text
    (tmp_path / "spec.toml").write_text(relaxed)
    spec = load_spec(tmp_path / "spec.toml")
    # the tables that `make size` builds, which a fresh clone does not hold yet
    tables.ensure_each(command.needed_tables(spec), folder=ROOT / "build" / "tables")
    kit = Kit(ROOT / "build" / "tables")
    design = read_design()
    written = []
    for run in ("first", "second"):
        found = refine.refine(design, spec, kit, tmp_path / run, count=SMALL_COUNT)
        assert found.loads == len(found.corners) == len(refine.PLAN.corners)
        written.append(netlist_text(found.design, SPEC.relative_to(ROOT), command.refinement_lines(found)))
    assert written[0] == written[1]
    assert versions.text() in written[0]
    assert refine.rule_breaks(read_design_from_text(written[0], tmp_path)) == []


def read_design_from_text(text, folder):
    path = folder / "written.spice"
    path.write_text(text)
    return read_design(path)
