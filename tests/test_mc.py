"""Tests of sentrim.mc, the mismatch runs."""

import json
import math
import os
import shutil
import stat
import textwrap
from pathlib import Path

import pytest

from sentrim import cli, mc, ngspice, spec
from sentrim.mc import Sample

ROOT = Path(__file__).resolve().parents[1]
TABLE = spec.load("signoff/bias_core.toml", ROOT)

# A stand-in for ngspice -b that loads no kit. It writes the match bench's table with currents
# from the deck's seed, and fails on the seed in FAKE_FAIL_SEED.
FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, re, sys
    deck = open(sys.argv[-1]).read()
    temp = float(re.findall(r"^\\.temp\\s+(\\S+)", deck, re.M)[-1])
    seed = int(re.findall(r"^\\.option seed=(\\d+)", deck, re.M)[-1])
    print("Note: Compatibility modes selected: hs a")
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    if str(seed) == os.environ.get("FAKE_FAIL_SEED"):
        print("Error: stand-in failure")
        sys.exit(1)
    if "match_outputs.txt" in deck:
        currents = [1e-6 * (1 + 0.002 * ((seed * 7 + k * 3) % 5 - 2)) for k in range(8)]
        with open("match_outputs.txt", "w") as table:
            table.write("v-sweep " + " ".join(f"out{k}" for k in range(8)) + " nr\\n")
            table.write("0 " + " ".join(repr(value) for value in currents) + " 0.12\\n")
""")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the configuration, netlist and benches as the working folder, the stand-in
    ngspice first on PATH."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the headers name the kit's ngspice library", pytrace=False)
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    for name in ("bias_core.toml", "bias_core.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    shutil.copytree(ROOT / "netlist", root / "netlist")
    shutil.copytree(ROOT / "benches", root / "benches")
    # the post scripts import sentrim from beside the benches
    (root / "src").symlink_to(ROOT / "src")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_FAIL_SEED", raising=False)
    monkeypatch.chdir(root)
    return root


def written(root):
    return sorted(str(p.relative_to(root)) for p in root.rglob("*")
                  if p.parts[len(root.parts)] in ("results", "build"))


def results(root, name="results/mc.json"):
    return json.loads((root / name).read_text())


# ---- bad input ----

@pytest.mark.parametrize("argv, words", [
    (["--runs", "0", "--seed", "11"], "--runs 0 is not a count of samples from 1"),
    (["--runs", "-3", "--seed", "11"], "--runs -3"),
    (["--runs", "4.5", "--seed", "11"], "'4.5' is not an integer"),
    (["--runs", "many", "--seed", "11"], "'many' is not an integer"),
    (["--runs", "3", "--seed", "1.5"], "--seed '1.5' is not an integer"),
    (["--runs", "3", "--seed", "x"], "--seed 'x' is not an integer"),
    (["--runs", "3", "--seed", "-1"], "--seed -1 is not an ngspice seed from 0"),
    (["--runs", "3", "--seed", "11", "--benches", "match,nokit"], "unknown benches nokit"),
    (["--runs", "3", "--seed", "11", "--benches", "gmr"], "sentrim mc runs deck benches"),
    (["--runs", "3", "--seed", "11", "--corner", "nokit"], "unknown corner 'nokit', the table has tt"),
    (["--runs", "3", "--seed", "11", "--temp", "hot"], "not a temperature"),
    (["--runs", "3", "--seed", "11", "--temp", "27,85"], "--temp '27,85': one temperature in C"),
    (["--runs", "3", "--seed", "11", "--netlist", "extracted"], "run `signoff extract signoff/bias_core.toml`"),
    (["--runs", "3", "--seed", "11", "--jobs", "0"], "--jobs 0 is not a count from 1"),
    (["--seed", "11"], "--runs"),
], ids=["runs_0", "runs_negative", "runs_fraction", "runs_word", "seed_fraction", "seed_word", "seed_negative",
        "bench", "command_bench", "corner", "temp", "two_temps", "extracted", "jobs", "no_runs"])
def test_bad_input_exits_2_with_a_message_and_writes_nothing(project, capsys, argv, words):
    out = project / "elsewhere" / "mc.json"
    assert cli.main(["mc", *argv, "--out", str(out)]) == 2
    assert words in capsys.readouterr().err
    assert written(project) == [] and not out.parent.exists()


def test_a_missing_kit_exits_2_and_writes_nothing(project, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    assert cli.main(["mc", "--runs", "2", "--seed", "11", "--benches", "match"]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert written(project) == []


# ---- judging on made figures ----

def outcome(figures=None, error=None):
    job = ngspice.Job("j", Path("build/mc/j"), lambda: {})
    return ngspice.Outcome(job, figures, error, 0.0)


def made(bench, figures, corner="tt"):
    """Samples of one bench from seed 11, each given its figures, or an error as a string."""
    samples, outcomes = [], {}
    for number, found in enumerate(figures, 1):
        sample = Sample(bench, corner, 27.0, number, 10 + number)
        samples.append(sample)
        outcomes[sample] = outcome(error=found) if isinstance(found, str) else outcome(found)
    return samples, outcomes


def judge(bench, figures, corner="tt"):
    samples, outcomes = made(bench, figures, corner)
    judged, not_judged = mc.evaluate(TABLE, TABLE.corner(corner), 27.0, [bench], samples, outcomes)
    return {item.row.name: item for item in judged}, {row.name: reason for row, reason in not_judged}


def devs(dev0):
    return {f"dev{k}_pct": [dev0 if k == 0 else 0.0] for k in range(8)}


@pytest.mark.parametrize("three_sigma, status", [(4.5 * (1 - 1e-6), "met"), (4.5 * (1 + 1e-6), "miss")])
def test_a_3sigma_row_just_inside_the_limit_holds_and_just_past_it_fails(three_sigma, status):
    # 40 samples at +-d have mean 0 and sample sigma d sqrt(40/39)
    d = three_sigma / 3 / math.sqrt(40 / 39)
    judged, _ = judge("match", [devs(d if number % 2 else -d) for number in range(40)])
    row = judged["matching_out0"]
    assert row.status == status and row.fails == (status == "miss")
    assert row.high == pytest.approx(three_sigma, rel=1e-9) and row.low == pytest.approx(-three_sigma, rel=1e-9)
    assert row.mean == pytest.approx(0, abs=1e-12) and abs(row.worst) == pytest.approx(d)
    assert all(judged[f"matching_out{k}"].status == "met" for k in range(1, 8))


def test_an_offset_with_no_spread_fails_a_3sigma_row():
    judged, _ = judge("match", [devs(4.6)] * 40)
    assert judged["matching_out0"].status == "miss" and judged["matching_out0"].sigma == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name, good, bad", [("dnl_abs_max_lsb", 0.1, 0.6), ("rising_steps", 31, 30)])
@pytest.mark.parametrize("at", [3, 38])
def test_an_all_samples_row_picks_the_worst_sample_in_either_order(name, good, bad, at):
    values = [good] * 40
    values[at] = bad
    values[20] = 0.45 if name == "dnl_abs_max_lsb" else 32
    row_name = {"dnl_abs_max_lsb": "dnl_mc", "rising_steps": "dac_monotonic_mc"}[name]
    for ordered in (values, list(reversed(values))):
        judged, _ = judge("dac", [{name: [value]} for value in ordered])
        row = judged[row_name]
        assert (row.worst, row.status) == (bad, "miss") and row.fails
        assert ordered[row.worst_sample - 1] == bad


def test_an_all_samples_row_holds_when_every_sample_holds():
    judged, _ = judge("dac", [{"dnl_abs_max_lsb": [0.1 + 0.01 * k], "rising_steps": [31]} for k in range(40)])
    assert judged["dnl_mc"].status == "met" and judged["dnl_mc"].worst == pytest.approx(0.49)
    assert judged["dnl_mc"].worst_sample == 40 and judged["dac_monotonic_mc"].status == "met"


def test_fewer_samples_than_the_row_asks_do_not_hold():
    judged, _ = judge("trim", [{"code_diff": [0], "iout_mean_ua": [1.0]}] * 3)
    assert judged["trim_agree_mc"].status == "short" and judged["trim_agree_mc"].fails
    assert "3 of the row's 40 samples" in judged["trim_agree_mc"].note
    assert judged["trimmed_mean_mc"].status == "short" and not judged["trimmed_mean_mc"].fails


def test_a_failed_job_or_a_missing_figure_fails_its_rows_and_is_named():
    figures = [{"code_diff": [0], "iout_mean_ua": [1.0]}] * 40
    figures[6] = "ngspice exited 1"
    judged, _ = judge("trim", figures)
    assert judged["trim_agree_mc"].status == "job failed" and judged["trim_agree_mc"].fails
    assert "trim.tt.27.seed17" in judged["trim_agree_mc"].note
    figures[6] = {"iout_mean_ua": [1.0]}
    judged, _ = judge("trim", figures)
    assert judged["trim_agree_mc"].status == "no figure" and "trim.tt.27.seed17" in judged["trim_agree_mc"].note


def test_a_row_is_judged_only_at_its_corners():
    figures = [{"code_diff": [0], "iout_mean_ua": [1.0]}] * 40
    judged, not_judged = judge("trim", figures, "ff_rhigh")
    assert set(judged) == {"trimmed_mean_mc_ends"} and judged["trimmed_mean_mc_ends"].status == "met"
    assert not_judged["trim_agree_mc"] == "at tt, not ff_rhigh"
    judged, not_judged = judge("trim", figures)
    assert "trimmed_mean_mc_ends" not in judged
    assert not_judged["trimmed_mean_mc_ends"] == "at ff_rhigh, ss_rlow, not tt"
    assert "no samples" in not_judged["trimmed_output"] and not_judged["dnl_mc"] == "bench dac not run"


# ---- the command, with the stand-in ngspice ----

def test_a_good_run_holds_and_each_sample_runs_its_seed(project, capsys):
    assert cli.main(["mc", "--runs", "40", "--seed", "11", "--benches", "match", "--jobs", "4",
                     "--note", "run T1"]) == 0
    out = capsys.readouterr().out
    assert "matching_out7" in out and "MISS" not in out and "branch sigma" in out
    found = results(project)
    assert found["seeds"] == list(range(11, 51)) and found["notes"] == ["run T1"]
    assert found["command"] == "sentrim mc --runs 40 --seed 11 --benches match --jobs 4 --note 'run T1'"
    assert {row["row"] for row in found["rows"]} == {f"matching_out{k}" for k in range(8)}
    assert all(row["status"] == "met" for row in found["rows"]) and found["exit"] == 0
    for job in found["jobs"]:
        deck = (project / job["folder"] / "run.sp").read_text()
        assert f".option seed={10 + job['sample']}" in deck.splitlines() and job["seed"] == 10 + job["sample"]


def test_a_failed_job_fails_the_command_and_is_named(project, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_FAIL_SEED", "12")
    assert cli.main(["mc", "--runs", "3", "--seed", "11", "--benches", "match"]) == 1
    captured = capsys.readouterr()
    assert "FAILED job match.tt.27.seed12 in build/mc/schematic/match.tt.27.seed12" in captured.out
    found = results(project)
    assert [("error" in job) for job in found["jobs"]] == [False, True, False] and found["exit"] == 1
    assert all(row["status"] == "job failed" and "match.tt.27.seed12" in row["note"] for row in found["rows"])


def test_a_crossing_corner_draws_its_mismatch(project):
    assert cli.main(["mc", "--runs", "1", "--seed", "5", "--benches", "match", "--corner", "ff_rhigh"]) == 0
    deck = (project / "build/mc/schematic/match.ff_rhigh.27.seed5/run.sp").read_text().splitlines()
    assert ".param mc_mm_switch=1" in deck and ".option seed=5" in deck
    assert all(item["reason"] == "at tt, not ff_rhigh" for item in results(project)["not_judged"]
               if item["row"].startswith("matching"))


# ---- one real run ----

def test_a_short_real_run_writes_its_results(tmp_path, monkeypatch):
    # about 10 s on 3 cores, three dies of the match and trim benches
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("PDK_ROOT and ngspice are needed for a real run", pytrace=False)
    monkeypatch.chdir(ROOT)
    out = tmp_path / "mc.json"
    status = cli.main(["mc", "--runs", "3", "--seed", "11", "--benches", "match,trim", "--jobs", "3",
                       "--out", str(out), "--work", str(tmp_path / "work")])
    found = json.loads(out.read_text())
    assert found["exit"] == status == 1
    assert (found["corner"], found["temp"], found["runs"], found["seeds"]) == ("tt", 27, 3, [11, 12, 13])
    assert found["netlist"]["kind"] == "schematic" and found["header"]["kind"] == "kit ngspice library"
    assert [job["name"] for job in found["jobs"]] == [f"{bench}.tt.27.seed{seed}" for bench in ("match", "trim")
                                                      for seed in (11, 12, 13)]
    assert all("error" not in job for job in found["jobs"])
    trim_job = found["jobs"][3]["figures"]
    assert len(trim_job["iout_ua"]) == 8 and trim_job["code_diff"] == [0]
    rows = {row["row"]: row for row in found["rows"]}
    assert set(rows) == {f"matching_out{k}" for k in range(8)} | {"trim_agree_mc", "trimmed_mean_mc"}
    for row in rows.values():
        assert row["runs"] == 3 and row["status"] in ("short", "miss")
        assert all(isinstance(row[key], float | int) for key in ("mean", "sigma", "worst", "worst_sample"))
    assert all("three_sigma" in rows[f"matching_out{k}"] for k in range(8))
    assert rows["trim_agree_mc"]["status"] == "short" and rows["trim_agree_mc"]["worst"] == 0
    assert 0.97 < rows["trimmed_mean_mc"]["mean"] < 1.03
    skipped = {item["row"]: item["reason"] for item in found["not_judged"]}
    assert skipped["dnl_mc"] == "bench dac not run" and "not tt" in skipped["trimmed_mean_mc_ends"]
    assert {item["figure"] for item in found["figures"]} >= {"match.iout_mean_ua", "trim.code"}
    assert 0 < found["matching"]["largest_sigma_pct"] < 5
