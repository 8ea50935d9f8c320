"""Tests of sentrim.measure and benches/startup_post.py on synthetic waveforms."""

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sentrim.measure import (WaveformError, pair_means, rail_excursion_mv, read_waveform,
                             settle_pct, smallest, t90_us)

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_post.py"
NETS = ("ng", "pg", "ncas", "pcas", "nd")
STEP = 10e-9


def grid(stop, step=STEP):
    return [k * step for k in range(int(round(stop / step)) + 1)]


def alternating(time, amplitude):
    return [1 + amplitude * (-1) ** k for k in range(len(time))]


def rail_limit_mv():
    config = tomllib.loads((ROOT / "signoff" / "bias_core.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["figure"] == "startup.rail_excursion_mv")


def write_run(path, time, vdd, nets, ratios):
    names = ["time", "vdd", *NETS, *(f"r{k}" for k in range(8))]
    rows = [" ".join(names)]
    for j, t in enumerate(time):
        values = [t, vdd[j], *(nets[n][j] for n in NETS), *(r[j] for r in ratios)]
        rows.append(" ".join(f"{v:.9e}" for v in values))
    path.write_text("\n".join(rows) + "\n")


def settled_folder(folder, amplitude=0.0):
    """Three settled runs at 1.2 V, each output alternating by amplitude about its I_op."""
    for name, stop in (("startup_ramp1us.txt", 201e-6), ("startup_ramp1ms.txt", 1.2e-3),
                       ("startup_zero.txt", 200e-6)):
        step = 1e-6 if "1ms" in name else STEP
        time = grid(stop, step)
        vdd = [1.2] * len(time)
        nets = {"ng": [0.5] * len(time), "pg": [0.7] * len(time), "ncas": [0.7] * len(time),
                "pcas": [0.4] * len(time), "nd": [0.5] * len(time)}
        ratios = [alternating(time, amplitude) for _ in range(8)]
        if name == "startup_zero.txt":
            for r in ratios:
                r[0] = 0.0
        write_run(folder / name, time, vdd, nets, ratios)


def post(folder):
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True,
                          timeout=120)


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
        assert figures[name] == [0.0]
    # the zero run starts at 0, so the first midpoint is near 0.5 and the crossing follows at once
    assert figures["t90_zero_us"][0] < 0.02
    for name in ("settle_ramp1us_pct", "settle_ramp1ms_pct", "settle_zero_pct"):
        assert figures[name][0] < 1.0
    assert figures["zero_start_pct"] == [0.0]
    assert figures["rail_excursion_mv"] == [0.0, 0.0, 0.0]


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


def test_settle_needs_its_window():
    time = grid(10e-6)
    with pytest.raises(WaveformError):
        settle_pct(time, [[1.0] * len(time)], 1e-6)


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


# missing and garbled waveforms

def test_missing_waveform_fails(tmp_path):
    settled_folder(tmp_path)
    (tmp_path / "startup_ramp1ms.txt").unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such waveform file" in done.stderr


@pytest.mark.parametrize("damage", ["word", "short_row", "no_column", "header_only", "nan", "time_back"])
def test_garbled_waveform_fails(tmp_path, damage):
    settled_folder(tmp_path)
    path = tmp_path / "startup_zero.txt"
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


@pytest.mark.parametrize("name", ["startup_ramp1us.txt", "startup_ramp1ms.txt", "startup_zero.txt"])
def test_a_run_cut_short_fails(tmp_path, name):
    # a run that stopped at 30 us would settle inside a short window; its file must fail instead
    settled_folder(tmp_path)
    path = tmp_path / name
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
