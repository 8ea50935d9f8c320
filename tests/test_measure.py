"""Tests of sentrim.measure and benches/startup_post.py on synthetic waveforms."""

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sentrim.measure import (SupplyError, WaveformError, bench_supply, false_root, overshoot_pct, pair_means,
                             peak_pct, rail_excursion_mv, read_point_nr, read_waveform, settle_pct, smallest,
                             supply, t90_us)

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_post.py"
NETS = ("ng", "pg", "ncas", "pcas", "nd")
STEP = 10e-9
# the bench's codes in the order the post prints them, and each run's ramp end and run end in s
CODES = (0, 16, 31)
RUNS = {"ramp1us": (1e-6, 201e-6), "ramp1ms": (1e-3, 1.2e-3), "zero": (0.0, 200e-6)}
# a step of 100 ns (1 us in the 1 ms run) for the tests that need no fine grid
COARSE = 100e-9
VDD_V = 1.2


def grid(stop, step=STEP):
    return [k * step for k in range(int(round(stop / step)) + 1)]


def alternating(time, amplitude):
    return [1 + amplitude * (-1) ** k for k in range(len(time))]


def row_max(figure):
    """The tightest max of the rows on startup.FIGURE, in the project's table or the locked one."""
    rows = []
    for name in ("bias_core.toml", "bias_core.limits.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        rows += [row for row in config.get("spec", []) if row["figure"] == f"startup.{figure}"]
    assert rows, f"no row holds startup.{figure}"
    assert all("max" in row for row in rows), f"a row on startup.{figure} has no max"
    return min(row["max"] for row in rows)


def rail_limit_mv():
    return row_max("rail_excursion_mv")


def run_name(run, code):
    return f"startup_{run}_c{code}.txt"


def write_run(path, time, vdd, nets, ratios):
    names = ["time", "vdd", *NETS, *(f"r{k}" for k in range(8))]
    rows = [" ".join(names)]
    for j, t in enumerate(time):
        values = [t, vdd[j], *(nets[n][j] for n in NETS), *(r[j] for r in ratios)]
        rows.append(" ".join(f"{v:.9e}" for v in values))
    path.write_text("\n".join(rows) + "\n")


def settled_run(run, amplitude=0.0, step=STEP):
    """Time, VDD, gate nets and ratios of one settled run at 1.2 V, each output alternating by
    amplitude about its I_op. The zero run's outputs start at 0."""
    time = grid(RUNS[run][1], 1e-6 if run == "ramp1ms" else step)
    vdd = [1.2] * len(time)
    nets = {"ng": [0.5] * len(time), "pg": [0.7] * len(time), "ncas": [0.7] * len(time),
            "pcas": [0.4] * len(time), "nd": [0.5] * len(time)}
    ratios = [alternating(time, amplitude) for _ in range(8)]
    if run == "zero":
        for r in ratios:
            r[0] = 0.0
    return time, vdd, nets, ratios


def write_point(folder, code, nr):
    """The operating point's nr at code as the deck writes it, after the op plot's scale."""
    path = folder / f"startup_op_c{code}.txt"
    path.write_text(f" vdd             nr\n {VDD_V:.8e}  {nr:.8e}\n")
    return path


def settled_folder(folder, amplitude=0.0, step=STEP, nr=None):
    """Nine settled runs, the three runs at each of the three codes, and each code's operating
    point with nr at 0.12 V unless nr says."""
    nr = nr or {}
    for code in CODES:
        for run in RUNS:
            write_run(folder / run_name(run, code), *settled_run(run, amplitude, step))
        write_point(folder, code, nr.get(code, 0.12))


def post(folder, supply_text=str(VDD_V)):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if supply_text is not None:
        environment["SIGNOFF_VDD"] = supply_text
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True,
                          timeout=120, env=environment)


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name.strip(), []).append(float(value))
    return found


# alternation about a settled value

def test_alternation_reads_settled():
    # r = 1 + 0.1 (-1)^k at a 10 ns step: raw points touch 0.9 and 1.1, neighbour means are 1.0
    time = grid(201e-6)
    ratios = [alternating(time, 0.10) for _ in range(8)]
    assert t90_us(time, ratios, 1e-6) == 0.0
    assert settle_pct(time, ratios, 1e-6) < 1.0


def test_alternation_past_the_threshold_still_reads_settled():
    # at +-12 % a raw point reads 0.88, below 0.9 to the run's end: t90 would read 200 us
    time = grid(201e-6)
    ratios = [alternating(time, 0.12) for _ in range(8)]
    assert min(smallest(ratios)) < 0.9
    assert t90_us(time, ratios, 1e-6) == 0.0
    assert settle_pct(time, ratios, 1e-6) < 1.0


def test_post_on_alternating_runs(tmp_path):
    settled_folder(tmp_path, amplitude=0.10)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    for name in ("t90_ramp1us_us", "t90_ramp1ms_us"):
        assert figures[name] == [0.0] * 3
    # the zero run starts at 0, so the first midpoint is near 0.5 and the crossing follows at once
    assert len(figures["t90_zero_us"]) == 3 and max(figures["t90_zero_us"]) < 0.02
    for name in ("settle_ramp1us_pct", "settle_ramp1ms_pct", "settle_zero_pct"):
        assert len(figures[name]) == 3 and max(figures[name]) < 1.0
    assert figures["zero_start_pct"] == [0.0] * 3
    assert figures["rail_excursion_mv"] == [0.0] * 9
    # the neighbour means of the alternation are 1.0 through the 1 ms ramp
    assert figures["peak_ramp1ms_pct"] == [pytest.approx(100.0)] * 3
    # and 1.0 after each ramp, so no overshoot
    for name in ("overshoot_ramp1us_pct", "overshoot_ramp1ms_pct", "overshoot_zero_pct"):
        assert figures[name] == [pytest.approx(0.0, abs=1e-9)] * 3
    assert len(figures) == 12


# t90 and settling by hand

def test_t90_linear_rise():
    # r rises linearly from 0 at 2 us to 1 at 12 us: 0.9 at 11 us, 10 us after a 1 us ramp.
    # On a straight line the neighbour means lie on the line, so the crossing is exact.
    time = grid(201e-6)
    r = [min(1.0, max(0.0, (t - 2e-6) / 10e-6)) for t in time]
    assert t90_us(time, [r], 1e-6) == pytest.approx(10.0, rel=1e-6)


def test_t90_still_below_at_the_end_reads_the_run_length():
    time = grid(201e-6)
    assert t90_us(time, [[0.5] * len(time)], 1e-6) == pytest.approx(200.0, rel=1e-9)


def test_t90_picks_the_slowest_in_either_order():
    time = grid(101e-6)
    fast = [min(1.0, t / 2e-6) for t in time]
    slow = [min(1.0, t / 30e-6) for t in time]   # 0.9 at 27 us
    assert t90_us(time, [fast, slow], 1e-6) == pytest.approx(26.0, rel=1e-6)
    assert t90_us(time, [slow, fast], 1e-6) == pytest.approx(26.0, rel=1e-6)


def test_settle_picks_the_worst_in_either_order():
    time = grid(101e-6)
    near = [1.02] * len(time)
    far = [0.93] * len(time)
    assert settle_pct(time, [near, far], 1e-6) == pytest.approx(7.0, rel=1e-9)
    assert settle_pct(time, [far, near], 1e-6) == pytest.approx(7.0, rel=1e-9)


def test_settle_reads_the_window_start_between_loose_steps():
    # r = 1 + 0.05 exp(-t/4 us) at a 1 us step. The window opens at 21 us, between the midpoints
    # 20.5 and 21.5 us, where the error is 5 exp(-21/4) % = 0.0262 %. The first midpoint after
    # the start, 21.5 us, would read 0.0233 %, 11 % low.
    time = grid(201e-6, 1e-6)
    r = [1 + 0.05 * math.exp(-t / 4e-6) for t in time]
    hand = 5 * math.exp(-21 / 4)
    assert settle_pct(time, [r], 1e-6) == pytest.approx(hand, rel=0.02)


def test_settle_needs_its_window():
    time = grid(10e-6)
    with pytest.raises(WaveformError):
        settle_pct(time, [[1.0] * len(time)], 1e-6)


# the 1 ms ramp's peak

def test_peak_reads_the_ramp_only_in_either_order():
    # output a peaks at 1.3 during the ramp, output b reaches 2.0 only after it
    time = grid(20e-6, 1e-6)
    a = [1.3 if k == 5 else 1.0 for k in range(len(time))]
    b = [2.0 if k == 15 else 0.5 for k in range(len(time))]
    # neighbour means around 5 us read (1.0 + 1.3) / 2 = 1.15
    assert peak_pct(time, [a, b], 10e-6) == pytest.approx(115.0)
    assert peak_pct(time, [b, a], 10e-6) == pytest.approx(115.0)


def test_peak_needs_a_point_in_the_ramp():
    time = [2e-6, 3e-6, 4e-6]
    with pytest.raises(WaveformError):
        peak_pct(time, [[1.0, 1.0, 1.0]], 1e-6)


# the overshoot after the ramp

def test_overshoot_reads_after_the_ramp_only_in_either_order():
    # output a peaks at 1.3 during the ramp, output b at 1.2 after it
    time = grid(20e-6, 1e-6)
    a = [1.3 if k == 5 else 1.0 for k in range(len(time))]
    b = [1.2 if k == 15 else 1.0 for k in range(len(time))]
    # neighbour means around 15 us read (1.0 + 1.2) / 2 = 1.1, so 10 % over I_op
    assert overshoot_pct(time, [a, b], 10e-6) == pytest.approx(10.0)
    assert overshoot_pct(time, [b, a], 10e-6) == pytest.approx(10.0)


@pytest.mark.parametrize("top, hand", [(1.0, 0.0), (0.9, 0.0), (1.0202, 1.01)])
def test_overshoot_is_zero_unless_an_output_passes_its_i_op(top, hand):
    # a single point of 1.0202 reads 1.0101 in its neighbours' means
    time = grid(20e-6, 1e-6)
    r = [top if k == 15 else min(top, 1.0) for k in range(len(time))]
    assert overshoot_pct(time, [r], 10e-6) == pytest.approx(hand, abs=1e-9)


def test_overshoot_needs_a_point_after_the_ramp():
    time = [1e-6, 2e-6, 3e-6]
    with pytest.raises(WaveformError):
        overshoot_pct(time, [[1.0, 1.0, 1.0]], 5e-6)


# rail excursion

def test_excursion_above_and_below_in_either_order():
    vdd = [1.2, 1.2, 1.2]
    above = [1.2, 1.25, 1.2]     # 50 mV above VDD
    below = [0.0, -0.08, 0.0]    # 80 mV below VSS
    assert rail_excursion_mv(vdd, [above, below]) == pytest.approx(80.0)
    assert rail_excursion_mv(vdd, [below, above]) == pytest.approx(80.0)
    assert rail_excursion_mv(vdd, [[0.5, 0.6, 0.7]]) == 0.0


def test_excursion_follows_a_ramping_supply():
    # 1.0 V on a supply still at 0.9 V is 100 mV above it
    assert rail_excursion_mv([0.3, 0.9], [[0.3, 1.0]]) == pytest.approx(100.0)


def test_excursion_just_past_the_row():
    limit = rail_limit_mv()
    vdd = [1.2, 1.2]
    over = rail_excursion_mv(vdd, [[1.2, 1.2 + (limit + 1) / 1000]])
    under = rail_excursion_mv(vdd, [[1.2, 1.2 + (limit - 1) / 1000]])
    assert over > limit >= under


# the post's figures against their rows, one code at a time

def bad_run(name, run, past):
    """A run whose figure sits just past its row (past) or just inside it, and that figure."""
    limit = row_max(name)
    margin = 1.0 if name == "rail_excursion_mv" else 0.1
    value = limit + (margin if past else -margin)
    time, vdd, nets, ratios = settled_run(run, step=COARSE)
    if name.startswith("t90"):
        # output 3 rises linearly over 20 us and passes 0.9 at the ramp's end plus value; the
        # neighbour means there lie on the line, so the crossing reads exactly there
        start = RUNS[run][0] + value * 1e-6 - 18e-6
        ratios[3] = [min(1.0, max(0.0, (t - start) / 20e-6)) for t in time]
    elif name.startswith("settle"):
        ratios[5] = [r if r == 0.0 else 1 + value / 100 for r in ratios[5]]
    elif name == "zero_start_pct":
        for r in ratios:
            r[0] = value / 100
    else:
        # pg above VDD at one point in the middle
        middle = len(time) // 2
        nets["pg"][middle] = vdd[middle] + value / 1000
    return (time, vdd, nets, ratios), value


CASES = ([(f"t90_{run}_us", run) for run in RUNS] + [(f"settle_{run}_pct", run) for run in RUNS]
         + [("zero_start_pct", "zero")] + [("rail_excursion_mv", run) for run in RUNS])


@pytest.mark.parametrize("name, run", CASES, ids=[f"{name}-{run}" for name, run in CASES])
@pytest.mark.parametrize("code", [CODES[0], CODES[-1]], ids=["worst_code_first", "worst_code_last"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_a_code_just_past_its_row(tmp_path, name, run, code, past):
    # One code's run sits just past (or just inside) the row and the other codes are settled.
    # The post prints that code's figure in its place, and it is the largest printed value, the
    # one the row meets, whether the bad code comes first or last.
    settled_folder(tmp_path, step=COARSE)
    wave, expected = bad_run(name, run, past)
    write_run(tmp_path / run_name(run, code), *wave)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)[name]
    limit = row_max(name)
    if name == "rail_excursion_mv":
        assert len(values) == 9
        index = 3 * CODES.index(code) + list(RUNS).index(run)
    else:
        assert len(values) == 3
        index = CODES.index(code)
    assert values[index] == pytest.approx(expected, rel=1e-6)
    assert (values[index] > limit) == past
    others = values[:index] + values[index + 1:]
    assert all(v < limit - 0.5 for v in others), values
    assert max(values) == values[index]


# missing and garbled waveforms

@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("run", list(RUNS))
def test_missing_waveform_fails(tmp_path, run, code):
    # any one run file of any one code missing voids every figure
    settled_folder(tmp_path, step=COARSE)
    (tmp_path / run_name(run, code)).unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such waveform file" in done.stderr and run_name(run, code) in done.stderr


def test_files_of_another_code_do_not_stand_in(tmp_path):
    # a file under the old one-code name, or of a code the bench does not run, cannot stand in
    # for a missing code
    settled_folder(tmp_path, step=COARSE)
    (tmp_path / run_name("zero", 31)).rename(tmp_path / "startup_zero.txt")
    write_run(tmp_path / run_name("zero", 30), *settled_run("zero", step=COARSE))
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("damage", ["word", "short_row", "no_column", "header_only", "nan", "time_back"])
def test_garbled_waveform_fails(tmp_path, damage, code):
    settled_folder(tmp_path, step=COARSE)
    path = tmp_path / run_name("zero", code)
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[3], "abc", 1)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "no_column":
        lines[0] = lines[0].replace("pcas", "pcax")
    elif damage == "header_only":
        lines = lines[:1]
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[8], "nan", 1)
    elif damage == "time_back":
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveform(path, ["vdd", *NETS, *(f"r{k}" for k in range(8))])
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("run", list(RUNS))
def test_a_run_cut_short_fails(tmp_path, run, code):
    # a run that stopped at 30 us would settle inside a short window; its file must fail instead
    settled_folder(tmp_path, step=COARSE)
    path = tmp_path / run_name(run, code)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "spans" in done.stderr


def test_post_without_a_folder_is_bad_input():
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2


def test_pair_means_refuses_unequal_lengths():
    with pytest.raises(WaveformError):
        pair_means([0.0, 1.0], [1.0])
    assert pair_means([0.0, 2.0, 4.0], [1.0, 3.0, 5.0]) == ([1.0, 3.0], [2.0, 4.0])
    assert math.isclose(sum(pair_means([0, 1, 2, 3], [1.1, 0.9, 1.1, 0.9])[1]) / 3, 1.0)


# the supply, and nr at each code's operating point

@pytest.mark.parametrize("text, volts", [("1.2", 1.2), (" 1.1 ", 1.1), ("1.4", 1.4), (1.2, 1.2)])
def test_a_supply_reads(text, volts):
    assert supply(text) == volts


@pytest.mark.parametrize("text", ["", "1.2V", "nan", "inf", "-1.2", "0", "12", None, True],
                         ids=["empty", "unit", "nan", "inf", "negative", "zero", "no_point", "none", "bool"])
def test_a_garbled_supply_fails(text):
    with pytest.raises(SupplyError):
        supply(text)


def test_the_bench_supply_comes_from_signoff_vdd_alone():
    assert bench_supply({"SIGNOFF_VDD": "1.1"}) == 1.1
    for environ in ({}, {"SIGNOFF_VDD": ""}, {"SIGNOFF_VDD": "1,2"}, {"VDD": "1.2"}):
        with pytest.raises(SupplyError, match="SIGNOFF_VDD"):
            bench_supply(environ)


@pytest.mark.parametrize("nr, vdd, outside", [
    (1.2 + 0.201, 1.2, True), (1.2 + 0.199, 1.2, False), (-0.201, 1.2, True), (-0.199, 1.2, False),
    (1.35, 1.1, True), (1.35, 1.2, False), (9.6e7, 1.2, True),
])
def test_false_root_against_the_rails(nr, vdd, outside):
    assert false_root(nr, vdd) is outside


@pytest.mark.parametrize("damage", ["missing", "header", "two_rows", "word", "nan"])
def test_a_garbled_operating_point_fails(tmp_path, damage):
    path = write_point(tmp_path, 16, 0.12)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        path.write_text(lines[0].replace("nr", "nd") + "\n" + lines[1] + "\n")
    elif damage == "two_rows":
        path.write_text("\n".join(lines + lines[1:]) + "\n")
    elif damage == "word":
        path.write_text(lines[0] + "\n" + lines[1].replace("1.20000000e-01", "0.12x") + "\n")
    elif damage == "nan":
        path.write_text(lines[0] + "\n" + lines[1].replace("1.20000000e-01", "nan") + "\n")
    with pytest.raises(WaveformError):
        read_point_nr(path, VDD_V)
    run = tmp_path / "run"
    run.mkdir()
    settled_folder(run, step=COARSE)
    (run / path.name).unlink()
    if damage != "missing":
        (run / path.name).write_bytes(path.read_bytes())
    done = post(run)
    assert done.returncode == 1 and done.stdout == "" and path.name in done.stderr


@pytest.mark.parametrize("code, nr, passes", [
    (16, 1.2 + 0.201, False), (16, 1.2 + 0.199, True), (31, -0.201, False), (0, -0.199, True), (0, 3.7e8, False),
], ids=["above_vdd_out", "above_vdd_in", "below_vss_out", "below_vss_in", "far"])
def test_post_fails_a_false_root_at_any_code(tmp_path, code, nr, passes):
    settled_folder(tmp_path, step=COARSE, nr={code: nr})
    if passes:
        assert read_point_nr(tmp_path / f"startup_op_c{code}.txt", VDD_V) == pytest.approx(nr)
    done = post(tmp_path)
    assert (done.returncode == 0) is passes, done.stderr
    if passes:
        assert len(printed(done.stdout)["t90_zero_us"]) == 3
    else:
        assert f"startup_op_c{code}.txt: nr at" in done.stderr and done.stdout == ""


def test_post_bounds_nr_by_the_bench_supply(tmp_path):
    # nr at 1.35 V lies inside the rails of 1.2 V, 0.25 V over those of 1.1 V
    settled_folder(tmp_path, step=COARSE, nr={16: 1.35})
    assert post(tmp_path).returncode == 0
    done = post(tmp_path, "1.1")
    assert done.returncode == 1 and "nr at 1.35 V" in done.stderr


@pytest.mark.parametrize("supply_text", [None, "", "1.2V", "nan", "-1.2", "12"],
                         ids=["missing", "empty", "unit", "nan", "negative", "no_point"])
def test_post_fails_without_a_supply(tmp_path, supply_text):
    settled_folder(tmp_path, step=COARSE)
    done = post(tmp_path, supply_text)
    assert done.returncode == 2 and done.stdout == "" and "SIGNOFF_VDD" in done.stderr

