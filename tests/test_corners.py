"""Tests of sentrim.spec and sentrim.corners, the command run with a stand-in ngspice."""

import json
import math
import os
import shutil
import stat
import textwrap
import time
from pathlib import Path

import pytest

from sentrim import cli, corners, decks, ngspice, spec
from sentrim.corners import Point
from sentrim.decks import DeckError

ROOT = Path(__file__).resolve().parents[1]
TABLE = spec.load("signoff/bias_core.toml", ROOT)

# A stand-in for ngspice -b that loads no kit. It reads the deck's last .temp and prints what the
# case in FAKE_NGSPICE needs.
FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, re, sys
    deck = open(sys.argv[-1]).read()
    temp = float(re.findall(r"^\\.temp\\s+(\\S+)", deck, re.M)[-1])
    case = os.environ.get("FAKE_NGSPICE", "good")
    print("Note: Compatibility modes selected: hs a")
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    if case == "exit":
        print("Error: stand-in failure")
        sys.exit(1)
    if case == "silent":
        sys.exit(0)
    if "idd_ua" in deck:
        idd = {"good": "2.5", "miss": "5.5", "garbled": "2.5.5"}.get(case, "2.5")
        if case == "miss_cold":
            idd = "5.5" if temp < 0 else "2.5"
        print(("other_ua" if case == "missing" else "idd_ua") + " = " + idd)
    if "line_pct_per_v" in deck:
        for k in range(8):
            print(f"line_pct_per_v = {1.0 + 0.1 * k}")
""")


def check_environment():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the headers name the kit's ngspice library", pytrace=False)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the project's configuration, netlist and benches as the working folder, with the
    stand-in ngspice first on PATH."""
    check_environment()
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    for name in ("bias_core.toml", "bias_core.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    shutil.copytree(ROOT / "netlist", root / "netlist")
    shutil.copytree(ROOT / "benches", root / "benches")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_NGSPICE", raising=False)
    monkeypatch.chdir(root)
    return root


def sentrim(*argv):
    return cli.main(["corners", *argv])


def results(root):
    return json.loads((root / "results" / "corners.json").read_text())


def written(root):
    return sorted(str(p.relative_to(root)) for p in root.rglob("*")
                  if p.parts[len(root.parts)] in ("results", "build"))


# ---- spec ----

def test_the_table_reads_as_signoff_has_it():
    assert [c.name for c in TABLE.corners] == ["tt", "ff", "ss", "fs", "sf", "ss_rhigh", "ss_rlow",
                                               "ff_rhigh", "ff_rlow"]
    assert TABLE.corner("ss_rhigh") == spec.Corner("ss_rhigh", "ss", 1.2, 27, "high", "high")
    assert TABLE.corner("ff_rlow") == spec.Corner("ff_rlow", "ff", 1.2, 27, "low", "low")
    assert TABLE.corner("sf").res is None
    rows = {r.name: r for r in TABLE.rows}
    assert rows["supply_current"].corners == ("tt",) and rows["supply_current"].max == 5
    assert rows["supply_current_all"].stretch and rows["supply_current_all"].at_temp == (-40, 27, 85)
    assert rows["trimmed_output"].min == 0.97 and rows["trimmed_output"].max == 1.03
    assert rows["matching_out3"].samples == 40 and rows["matching_out3"].statistic == "3sigma"
    assert rows["line_sensitivity"].bench == "line" and rows["line_sensitivity"].value_name == "line_pct_per_v"
    assert TABLE.bench("gmr").command == "python3 benches/gmr.py" and TABLE.bench("gmr").deck is None
    assert TABLE.bench("supply").deck == "benches/supply.sp"


@pytest.mark.parametrize("text, words", [
    ("[[corner]\nname = 'tt'\n", "not TOML"),
    ("nokit = 1\n", "unknown keys nokit"),
    ("[[spec]]\nname = 'a'\nfigure = 'supply.idd_ua'\nmax = 5\nnokit = 1\n", "unknown keys nokit"),
    ("[[spec]]\nname = 'a'\nfigure = 'idd_ua'\nmax = 5\n", "not BENCH.NAME"),
    ("[[spec]]\nname = 'a'\nfigure = 'supply.idd_ua'\nmax = 'five'\n", "not a number"),
    ("[[spec]]\nname = 'a'\nfigure = 'supply.idd_ua'\nmax = 5\ncorners = ['nokit']\n", "not defined"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n", "vdd is missing"),
    ("[[bench]]\nname = 'a'\n", "one of deck or command"),
    ("include = 'signoff/nokit.toml'\n", "no such file"),
])
def test_a_garbled_configuration_is_an_error(tmp_path, text, words):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.toml").write_text(text)
    with pytest.raises(spec.SpecError, match=words):
        spec.load("signoff/x.toml", tmp_path)


def test_a_missing_configuration_is_an_error(tmp_path):
    with pytest.raises(spec.SpecError, match="no such file"):
        spec.load("signoff/nokit.toml", tmp_path)


# ---- judging at corners ----

def row(low=None, high=None, **more):
    return spec.Row(name="r", figure="b.x_ua", min=low, max=high, **more)


def outcome(figures=None, error=None):
    job = ngspice.Job("j", Path("build/corners/j"), lambda: {})
    return ngspice.Outcome(job, figures, error, 0.0)


def evaluate(changes=None):
    """tt and ss at -40 and 27 C, benches supply, line and gmr, every figure met unless changed."""
    chosen = [TABLE.corner("tt"), TABLE.corner("ss")]
    temps = [-40.0, 27.0]
    outcomes = {}
    for corner in chosen:
        for temp in temps:
            outcomes[Point("supply", corner.name, temp)] = outcome({"idd_ua": [2.5]})
            outcomes[Point("line", corner.name, temp)] = outcome({"line_pct_per_v": [1.0] * 8})
        outcomes[Point("gmr", corner.name, None)] = outcome({"gm_r": [1.3], "gm_r_drift_pct": [3.0]})
    outcomes.update(changes or {})
    return corners.evaluate(TABLE, chosen, temps, ["supply", "line", "gmr"], outcomes)


def test_each_row_is_held_where_it_applies():
    verdicts, not_judged = evaluate()
    points = {(v.row.name, v.corner, v.temp) for v in verdicts}
    assert ("supply_current", "tt", 27.0) in points
    assert not {p for p in points if p[0] == "supply_current"} - {("supply_current", "tt", 27.0)}
    assert {p for p in points if p[0] == "supply_current_all"} == {
        ("supply_current_all", c, t) for c in ("tt", "ss") for t in (-40.0, 27.0)}
    assert ("line_sensitivity", "ss", -40.0) in points
    assert {p for p in points if p[0] == "gm_r_drift"} == {("gm_r_drift", "tt", None), ("gm_r_drift", "ss", None)}
    assert all(v.status in ("met", "printed") for v in verdicts)
    skipped = {r.name: reason for r, reason in not_judged}
    assert "mismatch" in skipped["matching_out3"] and "mismatch" in skipped["trim_agree_mc"]
    assert "startup" in skipped["startup_ramp_1us"]


def test_line_judges_each_of_its_eight_values():
    values = [1.0] * 8
    values[5] = 8.5
    verdicts, _ = evaluate({Point("line", "ss", -40.0): outcome({"line_pct_per_v": values})})
    [miss] = [v for v in verdicts if v.fails]
    assert (miss.row.name, miss.corner, miss.temp, miss.worst) == ("line_sensitivity", "ss", -40.0, 8.5)


def test_a_stretch_miss_does_not_fail():
    verdicts, _ = evaluate({Point("supply", "ss", -40.0): outcome({"idd_ua": [5.5]})})
    [miss] = [v for v in verdicts if v.status == "miss"]
    assert miss.row.name == "supply_current_all" and not miss.fails


def test_a_missing_figure_and_a_failed_job_fail():
    verdicts, _ = evaluate({Point("supply", "tt", 27.0): outcome({"other_ua": [1.0]})})
    assert {(v.row.name, v.status) for v in verdicts if v.fails} == {("supply_current", "no figure")}
    verdicts, _ = evaluate({Point("gmr", "ss", None): outcome(error="command exited 1\nmore")})
    [failed] = [v for v in verdicts if v.fails]
    assert (failed.row.name, failed.status, failed.note) == ("gm_r_drift", "job failed", "command exited 1")


# ---- the command, with the stand-in ngspice ----

def test_a_good_run_writes_its_results(project, capsys):
    assert sentrim("--corners", "tt,ss_rhigh", "--temps", "-40,27", "--benches", "supply,line") == 0
    out = capsys.readouterr().out
    assert "supply_current" in out and "MISS" not in out
    found = results(project)
    assert found["header"]["kind"] == "kit ngspice library"
    assert found["netlist"]["kind"] == "schematic" and found["netlist"]["resistor_cells_mapped"] == 0
    assert found["command"] == "sentrim corners --corners tt,ss_rhigh --temps -40,27 --benches supply,line"
    jobs = {job["name"]: job for job in found["jobs"]}
    assert set(jobs) == {f"{b}.{c}.{t}" for b in ("supply", "line") for c in ("tt", "ss_rhigh") for t in ("m40", "27")}
    assert jobs["supply.tt.27"]["folder"] == "build/corners/schematic/supply.tt.27"
    assert jobs["supply.tt.27"]["figures"] == {"idd_ua": [2.5]}
    assert (project / "build/corners/schematic/supply.tt.27/run.sp").is_file()
    line_rows = [r for r in found["rows"] if r["row"] == "line_sensitivity"]
    assert len(line_rows) == 4 and all(r["worst"] == pytest.approx(1.7) for r in line_rows)
    assert found["exit"] == 0


def test_the_extracted_netlist_runs_with_its_resistor_cells_mapped(project):
    extracted = project / "build" / "extracted" / "bias_core.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text(".subckt bias_core VDD VSS\nX0 nr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=15.9\n.ends\n")
    assert sentrim("--corners", "tt", "--temps", "27", "--benches", "supply", "--netlist", "extracted") == 0
    found = results(project)
    assert found["netlist"]["resistor_cells_mapped"] == 1
    simulated = (project / found["netlist"]["simulated"]).read_text()
    assert "X0 nr VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=15.9" in simulated
    deck = (project / "build/corners/extracted/supply.tt.27/run.sp").read_text()
    assert f'.include "{project / found["netlist"]["simulated"]}"' in deck


@pytest.mark.parametrize("case, words", [
    ("miss", "MISS"),
    ("missing", "MISS (no figure)"),
    ("exit", "FAILED job supply.tt.27"),
    ("garbled", "does not parse"),
    ("silent", "printed no figure"),
])
def test_a_failed_row_or_job_fails_the_command(project, monkeypatch, capsys, case, words):
    monkeypatch.setenv("FAKE_NGSPICE", case)
    assert sentrim("--corners", "tt", "--temps", "27", "--benches", "supply") == 1
    captured = capsys.readouterr()
    assert words in captured.out + captured.err
    assert results(project)["exit"] == 1
    if case in ("exit", "garbled", "silent"):
        [job] = results(project)["jobs"]
        assert job["folder"] in captured.out and "error" in job


def test_a_stretch_miss_is_printed_and_passes(project, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_NGSPICE", "miss_cold")
    assert sentrim("--corners", "tt", "--temps", "-40,27", "--benches", "supply") == 0
    assert "miss (stretch)" in capsys.readouterr().out


def write_config(root, bench_lines, row_lines, minutes=1):
    text = ('include = "signoff/bias_core.limits.toml"\n\n[[bench]]\nname = "supply"\n'
            f'deck = "benches/supply.sp"\nminutes = {minutes}\n' + bench_lines + "\n" + row_lines)
    (root / "signoff" / "bias_core.toml").write_text(text)


def test_a_post_script_adds_figures_and_its_failure_fails(project, monkeypatch, capsys):
    (project / "benches" / "post_stand_in.py").write_text(textwrap.dedent("""\
        import os, sys
        from pathlib import Path
        folder = Path(os.environ["SIGNOFF_DIR"])
        assert (folder / "run.log").is_file() and Path.cwd() == Path(sys.argv[1])
        if os.environ.get("FAKE_POST") == "fail":
            sys.exit(3)
        print("post_value = 0.5")
    """))
    write_config(project, f'post = "python3 benches/post_stand_in.py {project}"\n',
                 '[[spec]]\nname = "post_row"\nfigure = "supply.post_value"\nmax = 1\n')
    assert sentrim("--corners", "tt", "--temps", "27") == 0
    [job] = results(project)["jobs"]
    assert job["figures"] == {"idd_ua": [2.5], "post_value": [0.5]}
    assert any(r["row"] == "post_row" and r["status"] == "met" for r in results(project)["rows"])
    monkeypatch.setenv("FAKE_POST", "fail")
    assert sentrim("--corners", "tt", "--temps", "27") == 1
    assert "post `python3 benches/post_stand_in.py" in capsys.readouterr().out


def test_a_post_script_that_hangs_fails_by_its_bench_minutes(project, capsys):
    write_config(project, 'post = "sleep 60 | cat"\n', "", minutes=0.02)
    start = time.monotonic()
    assert sentrim("--corners", "tt", "--temps", "27") == 1
    assert time.monotonic() - start < 30
    assert "did not finish in 1.2 s" in capsys.readouterr().out


def test_a_command_bench_runs_once_a_corner_without_signoff_variables(project, monkeypatch):
    (project / "benches" / "command_stand_in.py").write_text(textwrap.dedent("""\
        import argparse, os
        parser = argparse.ArgumentParser()
        for option in ("--header", "--netlist", "--vdd", "--dir"):
            parser.add_argument(option, required=True)
        args = parser.parse_args()
        assert ".temp 27" in open(args.header).read() and os.path.isfile(args.netlist)
        print(f"signoff_variables = {sum(k.startswith('SIGNOFF_') for k in os.environ)}")
        print(f"vdd_v = {float(args.vdd)}")
    """))
    write_config(project, '\n[[bench]]\nname = "cmd"\ncommand = "python3 benches/command_stand_in.py"\n',
                 '[[spec]]\nname = "cmd_row"\nfigure = "cmd.signoff_variables"\nmax = 0\n')
    monkeypatch.setenv("SIGNOFF_DIR", "/nowhere")
    assert sentrim("--corners", "tt,ss", "--temps", "-40,27", "--benches", "cmd") == 0
    jobs = results(project)["jobs"]
    assert [j["name"] for j in jobs] == ["cmd.tt.own", "cmd.ss.own"]
    assert all(j["figures"] == {"signoff_variables": [0.0], "vdd_v": [1.2]} for j in jobs)


# ---- bad input ----

@pytest.mark.parametrize("argv, words", [
    (["--corners", "tt,nokit", "--temps", "27"], "unknown corners nokit"),
    (["--corners", "tt", "--temps", "27", "--benches", "supply,nokit"], "unknown benches nokit"),
    (["--corners", "tt", "--temps", "27,abc"], "not a temperature"),
    (["--corners", "tt", "--temps", "27,,85"], "not a temperature"),
    (["--corners", "tt", "--temps", "nan"], "not a temperature"),
    (["--corners", "tt", "--temps", "27,27"], "given twice"),
    (["--corners", "tt", "--temps", "27", "--netlist", "extracted"],
     "run `signoff extract signoff/bias_core.toml`"),
    (["--corners", "tt", "--temps", "27", "--jobs", "0"], "--jobs 0"),
    (["--corners", "tt"], "--temps"),
    (["--corners", "tt", "--temps", "27", "--netlist", "nokit"], "invalid choice"),
])
def test_bad_input_exits_2_and_writes_nothing(project, capsys, argv, words):
    assert sentrim(*argv) == 2
    assert words in capsys.readouterr().err
    assert written(project) == []


def test_a_missing_kit_exits_2_and_writes_nothing(project, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    assert sentrim("--corners", "tt", "--temps", "27", "--benches", "supply") == 2
    assert "does not exist" in capsys.readouterr().err
    assert written(project) == []
