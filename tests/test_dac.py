"""Tests of the dac bench, its measures in sentrim.measure and benches/dac_post.py."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sentrim.measure import DAC_CODES, CodeTableError, dac_figures, read_codes

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).resolve().parent / "fixtures"
DECK = ROOT / "benches" / "dac.sp"
POST = ROOT / "benches" / "dac_post.py"
NETLIST = ROOT / "netlist" / "bias_core.spice"
INCLUDE_LINE = ".include ../netlist/bias_core.spice"
KIT_LIB = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
TABLE = "dac_codes.txt"
FIGURES = ("rising_steps", "dnl_abs_max_lsb", "lsb_pct", "i0_ua", "i31_ua")
NGSPICE_TIMEOUT_S = 300
VDD_V = 1.2

# a curve near the design's, 0.74 uA at code 0 and 20.6 nA a code
BASE_A = 0.74e-6
UNIT_A = 20.6e-9


def limits():
    table = tomllib.loads((ROOT / "signoff" / "bias_core.limits.toml").read_text())
    rows = {row["name"]: row for row in table["spec"]}
    return rows["dnl"]["max"], rows["dac_monotonic"]["min"]


def curve(special):
    """32 currents whose steps are UNIT_A times special[k] at the given k and 1 elsewhere.

    The special steps add up to their count, so I(31) - I(0) = 31 UNIT_A and the LSB is
    UNIT_A: each special step's DNL is special[k] - 1 and every other step's is 0.
    """
    assert math.isclose(sum(special.values()), len(special))
    currents = [BASE_A]
    for k in range(DAC_CODES - 1):
        currents.append(currents[-1] + UNIT_A * special.get(k, 1.0))
    return currents


def one_step(k, size):
    """One step of size LSB at k, the other 30 equal, the LSB still UNIT_A."""
    rest = (DAC_CODES - 1 - size) / (DAC_CODES - 2)
    return curve({j: size if j == k else rest for j in range(DAC_CODES - 1)})


def write_table(folder, currents, codes=None, nr=None, vdd=None):
    """A table as the deck writes it, VDD 1.2 V and nr 0.12 V at every code unless nr or vdd say."""
    codes = range(len(currents)) if codes is None else codes
    nr, vdd = nr or {}, vdd or {}
    rows = [" code              mean              vdd               nr               "]
    rows += [f" {float(code):.10e}  {value:.10e}  {vdd.get(code, VDD_V):.10e}  {nr.get(code, 0.12):.10e} "
             for code, value in zip(codes, currents)]
    (folder / TABLE).write_text("\n".join(rows) + "\n")
    return folder / TABLE


def bench_environment(supply=str(VDD_V)):
    """The environment a post runs in, SIGNOFF_VDD at supply or left out for None."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return environment


def post(folder=None, environment=None):
    arguments = [sys.executable, str(POST)] + ([str(folder)] if folder else [])
    return subprocess.run(arguments, capture_output=True, text=True, timeout=120,
                          env=environment or bench_environment())


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name.strip(), []).append(float(value))
    return found


def post_figures(folder):
    done = post(folder)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert sorted(found) == sorted(FIGURES)
    assert all(len(values) == 1 for values in found.values()), done.stdout
    return {name: values[0] for name, values in found.items()}


# DNL either side of the limit

def test_step_of_1_6_lsb_fails_the_limit(tmp_path):
    # others (31 - 1.6) / 30 = 0.98 LSB, DNL -0.02
    limit, _ = limits()
    found = dac_figures(one_step(12, 1.6))
    assert found["lsb"] == pytest.approx(UNIT_A, rel=1e-9)
    assert found["dnl"][12] == pytest.approx(0.6, abs=1e-9)
    assert found["dnl"][3] == pytest.approx(-0.02, abs=1e-9)
    assert found["dnl_abs_max_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert found["dnl_abs_max_lsb"] > limit
    write_table(tmp_path, one_step(12, 1.6))
    assert post_figures(tmp_path)["dnl_abs_max_lsb"] == pytest.approx(0.6, rel=1e-5)


def test_step_of_1_4_lsb_passes_the_limit(tmp_path):
    # others (31 - 1.4) / 30 = 0.98667 LSB, DNL -0.01333
    limit, _ = limits()
    found = dac_figures(one_step(12, 1.4))
    assert found["dnl_abs_max_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert found["dnl_abs_max_lsb"] <= limit
    write_table(tmp_path, one_step(12, 1.4))
    assert post_figures(tmp_path)["dnl_abs_max_lsb"] == pytest.approx(0.4, rel=1e-5)


# monotonic count

def test_falling_step_is_counted(tmp_path):
    _, least = limits()
    found = dac_figures(one_step(20, -0.3))
    assert found["rising_steps"] == 30
    assert found["rising_steps"] < least
    assert found["dnl"][20] == pytest.approx(-1.3, abs=1e-9)
    write_table(tmp_path, one_step(20, -0.3))
    assert post_figures(tmp_path)["rising_steps"] == 30


def test_flat_step_is_not_rising():
    assert dac_figures(one_step(7, 0.0))["rising_steps"] == 30


def test_even_curve_rises_at_every_step():
    found = dac_figures(curve({}))
    assert found["rising_steps"] == 31
    assert found["dnl_abs_max_lsb"] == pytest.approx(0.0, abs=1e-9)


# the worst DNL in either order and of either sign

@pytest.mark.parametrize("special, worst", [
    ({1: 1.45, 15: 0.8, 29: 0.75}, 0.45),     # largest positive first
    ({1: 0.75, 15: 0.8, 29: 1.45}, 0.45),     # largest positive last
    ({2: 0.45, 14: 1.2, 28: 1.35}, 0.55),     # largest negative first
    ({2: 1.35, 14: 1.2, 28: 0.45}, 0.55),     # largest negative last
], ids=["positive_first", "positive_last", "negative_first", "negative_last"])
def test_worst_dnl_in_either_order(special, worst):
    assert dac_figures(curve(special))["dnl_abs_max_lsb"] == pytest.approx(worst, abs=1e-9)


# curves with no LSB

@pytest.mark.parametrize("currents", [[1e-6] * DAC_CODES, list(reversed(curve({}))), curve({})[:31]],
                         ids=["flat", "falling", "31_codes"])
def test_curve_without_lsb_raises(currents):
    with pytest.raises(CodeTableError):
        dac_figures(currents)


# damaged code tables

def damage(folder, how):
    path = write_table(folder, curve({}))
    lines = path.read_text().splitlines()
    if how == "missing_code":
        del lines[17]
    elif how == "repeated_code":
        lines[17] = lines[17].replace(lines[17].split()[0], f"{15.0:.10e}")
    elif how == "garbled_line":
        lines[9] = lines[9][:20] + "#x" + lines[9][22:]
    elif how == "fewer_codes":
        lines = lines[:21]
    elif how == "empty":
        lines = []
    elif how == "no_header":
        lines = lines[1:]
    elif how == "nan":
        lines[5] = lines[5].replace(lines[5].split()[1], "nan")
    elif how == "code_out_of_range":
        lines[32] = lines[32].replace(lines[32].split()[0], f"{32.0:.10e}")
    elif how == "two_columns":
        lines = [" ".join(line.split()[:2]) for line in lines]
    elif how == "unrun_code":
        lines[4] = lines[4].replace(lines[4].split()[0], f"{-1.0:.10e}")
    path.write_text("\n".join(lines) + "\n" * bool(lines))
    return path


@pytest.mark.parametrize("how", ["missing_code", "repeated_code", "garbled_line", "fewer_codes",
                                 "empty", "no_header", "nan", "code_out_of_range", "unrun_code",
                                 "two_columns"])
def test_damaged_table_fails(tmp_path, how):
    path = damage(tmp_path, how)
    with pytest.raises(CodeTableError):
        read_codes(path, VDD_V)
    done = post(tmp_path)
    assert done.returncode == 1, done.stderr
    assert done.stdout == ""


def test_no_table_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "no such code table" in done.stderr


def test_no_folder_exits_2():
    done = post(environment=bench_environment())
    assert done.returncode == 2
    assert done.stdout == ""


def test_folder_from_signoff_dir(tmp_path):
    write_table(tmp_path, curve({}))
    done = post(environment=dict(bench_environment(), SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["rising_steps"] == [31.0]


def test_table_in_any_row_order(tmp_path):
    currents = curve({4: 1.3, 9: 0.7})
    order = list(range(DAC_CODES))[::-1]
    write_table(tmp_path, [currents[code] for code in order], order)
    assert read_codes(tmp_path / TABLE, VDD_V) == pytest.approx(currents, rel=1e-9)


# nr outside the rails, a false root of the resistor

@pytest.mark.parametrize("code, volts, passes", [
    (12, 9.6e7, False), (12, 1.2 + 0.21, False), (12, 1.2 + 0.19, True),
    (5, -0.21, False), (5, -0.19, True),
])
def test_nr_outside_the_rails_fails(tmp_path, code, volts, passes):
    write_table(tmp_path, curve({}), nr={code: volts})
    if passes:
        assert len(read_codes(tmp_path / TABLE, VDD_V)) == DAC_CODES
        assert post(tmp_path).returncode == 0
        return
    with pytest.raises(CodeTableError, match=f"nr at .* V at code {code}, more than 0.2 V outside"):
        read_codes(tmp_path / TABLE, VDD_V)
    done = post(tmp_path)
    assert done.returncode == 1 and done.stdout == ""


@pytest.mark.parametrize("volts, passes", [(1.2 + 0.201, False), (1.2 + 0.199, True),
                                           (-0.201, False), (-0.199, True)],
                         ids=["above_vdd_out", "above_vdd_in", "below_vss_out", "below_vss_in"])
def test_post_bounds_nr_by_the_supply_just_either_side(tmp_path, volts, passes):
    write_table(tmp_path, curve({}), nr={20: volts})
    done = post(tmp_path)
    assert (done.returncode == 0) is passes, done.stderr
    if not passes:
        assert "nr at" in done.stderr and done.stdout == ""


def test_the_bound_follows_the_bench_supply(tmp_path):
    # nr at 1.35 V lies inside the rails of 1.2 V but 0.25 V over those of 1.1 V
    write_table(tmp_path, curve({}), nr={9: 1.35}, vdd={code: 1.1 for code in range(DAC_CODES)})
    with pytest.raises(CodeTableError, match="nr at 1.35 V at code 9"):
        read_codes(tmp_path / TABLE, 1.1)
    assert post(tmp_path, bench_environment("1.1")).returncode == 1
    write_table(tmp_path, curve({}), nr={9: 1.35})
    assert len(read_codes(tmp_path / TABLE, VDD_V)) == DAC_CODES


@pytest.mark.parametrize("column_v, passes", [(1.2009, True), (1.2011, False), (1.1991, True), (1.1989, False)])
def test_a_vdd_column_off_the_supply_is_garbled(tmp_path, column_v, passes):
    write_table(tmp_path, curve({}), vdd={12: column_v})
    if passes:
        assert len(read_codes(tmp_path / TABLE, VDD_V)) == DAC_CODES
        return
    with pytest.raises(CodeTableError, match="garbled"):
        read_codes(tmp_path / TABLE, VDD_V)


def test_a_garbled_vdd_column_does_not_move_the_bound(tmp_path):
    # A vdd column of 9.6e7 V once let nr at 9.6e7 V pass; the bound is now the bench's supply.
    write_table(tmp_path, curve({}), nr={12: 9.6e7}, vdd={12: 9.6e7})
    with pytest.raises(CodeTableError):
        read_codes(tmp_path / TABLE, VDD_V)
    done = post(tmp_path)
    assert done.returncode == 1 and done.stdout == ""


@pytest.mark.parametrize("supply", [None, "", "1.2V", "nan", "inf", "-1.2", "12", "0"],
                         ids=["missing", "empty", "unit", "nan", "inf", "negative", "no_point", "zero"])
def test_a_missing_or_garbled_supply_fails_the_post(tmp_path, supply):
    write_table(tmp_path, curve({}))
    done = post(tmp_path, bench_environment(supply))
    assert done.returncode == 2 and done.stdout == ""
    assert "SIGNOFF_VDD" in done.stderr


@pytest.mark.parametrize("supply", ["nan", "1.2V", True, None])
def test_read_codes_refuses_a_supply_that_is_no_number(tmp_path, supply):
    write_table(tmp_path, curve({}))
    with pytest.raises(CodeTableError, match="supply"):
        read_codes(tmp_path / TABLE, supply)


# one real run at tt

def test_lsb_of_a_real_run(tmp_path):
    fixture = (FIXTURES / "dac_tt_codes.txt").read_text().splitlines()
    assert fixture[0].startswith("# written by")
    (tmp_path / TABLE).write_text("\n".join(fixture[1:]) + "\n")
    # from the fixture's rows for codes 0 and 31
    i0_a, i31_a = 7.0139334249e-07, 1.3517816464e-06
    # (1.3517816464 - 0.70139334249) uA / 31 = 0.65038830391 uA / 31 = 0.0209802679 uA
    lsb_hand_ua = 0.0209802679
    found = post_figures(tmp_path)
    assert found["i0_ua"] == pytest.approx(1e6 * i0_a, rel=1e-6)
    assert found["i31_ua"] == pytest.approx(1e6 * i31_a, rel=1e-6)
    assert found["lsb_pct"] == pytest.approx(100 * lsb_hand_ua, rel=1e-6)
    # the unit ratio: the base is 33 units (two XMO fingers), so I(k) = u (33 + k) and the LSB is
    # near I(0) / 33 = 0.02125 uA; a factor of 2 in the LSB falls far outside 10 %
    assert found["lsb_pct"] == pytest.approx(100 * 1e6 * i0_a / 33, rel=0.10)
    assert found["lsb_pct"] * 2 != pytest.approx(100 * 1e6 * i0_a / 33, rel=0.10)
    assert found["rising_steps"] == 31


# the deck itself

def check_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: benches/dac.sp loads the kit's combined library", pytrace=False)
    if not (Path(pdk_root) / KIT_LIB).is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: no {KIT_LIB}", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: benches/dac.sp cannot run", pytrace=False)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception):
        check_environment()


def test_deck_at_tt(tmp_path):
    check_environment()
    lines = DECK.read_text().splitlines()
    hits = [k for k, line in enumerate(lines) if line.strip() == INCLUDE_LINE]
    assert len(hits) == 1, f"benches/dac.sp has {len(hits)} lines '{INCLUDE_LINE}'"
    lines[hits[0]] = f".include {NETLIST}"
    (tmp_path / "dac.sp").write_text("\n".join(lines) + "\n")
    # as signoff runs ngspice
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    # ngspice reads $ROOT of the deck's include lines from the environment
    done = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=NGSPICE_TIMEOUT_S, env=dict(bench_environment(), ROOT=str(ROOT)))
    (tmp_path / "ngspice.stdout").write_text(done.stdout)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"error|could not find", line, re.IGNORECASE)]
    assert done.returncode == 0 and not errors, errors[:4]
    assert len(read_codes(tmp_path / TABLE, VDD_V)) == DAC_CODES
    found = post_figures(tmp_path)
    assert found["rising_steps"] == 31


# the run of record on the extracted layout, where code 12 at sf, -40 C first landed on a false root

def project_copy(destination):
    """The project's working tree, tracked files and new ones, as a fresh folder."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, check=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (destination / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, destination / name)
    return destination


@pytest.fixture(scope="module")
def layout_dac_run(tmp_path_factory):
    """The dac bench's nominal die at sf, -40 C on a fresh layout of the committed netlist."""
    check_environment()
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH: the layout's dac run needs it", pytrace=False)
    tmp_path = tmp_path_factory.mktemp("layout_dac")
    project = project_copy(tmp_path / "project")
    environment = dict(bench_environment(), PYTHONPATH=str(project / "src"))
    built = subprocess.run([sys.executable, "-m", "sentrim", "layout", "netlist/bias_core.spice",
                            "layout/bias_core_plan.toml", "build/layout"], cwd=project, env=environment,
                           capture_output=True, text=True, timeout=900)
    assert built.returncode == 0, built.stderr[-2000:]
    # the nominal die alone: the run of record's code 12 is not a mismatch sample's
    done = subprocess.run(["signoff", "sim", "signoff/bias_core.toml", "dac", "--corner", "sf",
                           "--at", "temp=-40", "--samples", "0"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=1800)
    (tmp_path / "signoff.stdout").write_text(done.stdout + "\n* stderr\n" + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    tables = [path for path in (project / "build" / "signoff").rglob(TABLE)
              if "sf_temp_-40" in path.parent.name and "sample" not in path.parent.name]
    assert len(tables) == 1, tables
    return tables[0].parent, done.stdout


def test_code_12_at_sf_minus_40_reads_the_true_root_on_the_layout(layout_dac_run):
    folder, stdout = layout_dac_run
    assert "Extracted netlists" in stdout
    assert re.search(r"^row dnl, met", stdout, re.MULTILINE), stdout[-2000:]
    currents = read_codes(folder / TABLE, VDD_V)
    assert currents[11] < currents[12] < currents[13]
    rows = {round(float(line.split()[0])): [float(field) for field in line.split()]
            for line in (folder / TABLE).read_text().splitlines()[1:] if line.strip()}
    assert all(-0.2 <= row[3] <= VDD_V + 0.2 for row in rows.values())
    limit, least = limits()
    found = dac_figures(currents)
    assert found["dnl_abs_max_lsb"] <= limit and found["rising_steps"] >= least
    log = (folder / "run.log").read_text()
    fired = re.findall(r"^code (\d+): nr at (\S+) V, solved again with", log, re.MULTILINE)
    assert all(float(volts) > VDD_V + 0.2 or float(volts) < -0.2 for _, volts in fired)


@pytest.mark.xfail(strict=True, reason="the refined netlist's layout lands on no false root at code 12, "
                   "sf, -40 C, so this repeat of run AR9 no longer sees the guard solve a point again")
def test_the_guard_solves_code_12_again_on_the_layout(layout_dac_run):
    folder, _ = layout_dac_run
    log = (folder / "run.log").read_text()
    fired = re.findall(r"^code (\d+): nr at (\S+) V, solved again with", log, re.MULTILINE)
    assert "12" in {code for code, _ in fired}, log[-2000:]
