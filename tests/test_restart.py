"""benches/restart.sp with its post script, on a fixture and on written waveforms."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from test_benches import parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "restart_post.py"
sys.path.insert(0, str(ROOT / "benches"))
import restart_post  # noqa: E402

CASES = restart_post.CASES
CODES = restart_post.CODES
FIGURES = {"t90_restart_us": 12, "settle_restart_pct": 12, "rail_excursion_mv": 12,
           **{f"t90_f{fall}_o{off}_us": 3 for fall, off in CASES}}


def test_the_deck_on_a_rise_of_known_time_constants(tmp_path):
    # IOUT7, tau 5 us, is the last through 0.9: t90 = 5 ln 10 = 11.513 us after every ramp's end.
    # From 20 us after it the largest error is IOUT7's, 100 exp(-20/5) = 1.832 %.
    figures = run_deck("restart.sp", "restart_rise.spice", tmp_path, FIGURES)
    for value in figures["t90_restart_us"]:
        assert value == pytest.approx(5 * math.log(10), rel=0.01)
    for value in figures["settle_restart_pct"]:
        assert value == pytest.approx(100 * math.exp(-4), rel=0.01)
    assert figures["rail_excursion_mv"] == [0.0] * 12


# ---- written waveforms ----

def write_case(folder, fall, off, code, ratio_of, vdd=1.2, nets_of=None, step=0.1e-6):
    end = restart_post.ramp_end_s(fall, off)
    last = end + restart_post.RUN_AFTER_S
    names = ["time", "vdd", *restart_post.GATE_NETS, *restart_post.RATIOS]
    rows = [" ".join(names)]
    count = int(round(last / step)) + 1
    for index in range(count):
        t = index * step
        supply = vdd if t < 2e-6 or t >= end else 0.0
        nets = nets_of(t) if nets_of else [0.5] * len(restart_post.GATE_NETS)
        rows.append(" ".join(f"{x:.9e}" for x in [t, supply, *nets, *ratio_of(t, end)]))
    (folder / restart_post.run_file(fall, off, code)).write_text("\n".join(rows) + "\n")


def write_all(folder, ratio_of, nr=0.1, **kwargs):
    for code in CODES:
        (folder / f"restart_op_c{code}.txt").write_text(f" time nr\n 0 {nr}\n")
        for fall, off in CASES:
            write_case(folder, fall, off, code, ratio_of, **kwargs)


def rise(crossing_us, slow=7):
    """Every output 1 before the fall, 0 to the ramp's end, then a line through 0.9 at
    crossing_us after it for output slow and 0.1 us earlier for the others."""
    def ratio_of(t, end):
        if t < 2e-6:
            return [1.0] * 8
        if t < end:
            return [0.0] * 8
        after = (t - end) * 1e6
        out = []
        for k in range(8):
            at = crossing_us if k == slow else crossing_us - 0.1
            out.append(min(1.0, 0.9 * after / at))
        return out
    return ratio_of


def run_post(folder, vdd="1.2"):
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True,
                          env={"SIGNOFF_VDD": vdd, "PATH": "/usr/bin:/bin"})


@pytest.mark.parametrize("crossing", [19.95, 20.05])
def test_t90_on_both_sides_of_the_limit(tmp_path, crossing):
    write_all(tmp_path, rise(crossing))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout, FIGURES)
    for value in figures["t90_restart_us"]:
        assert value == pytest.approx(crossing, abs=0.06)
    assert (max(figures["t90_restart_us"]) > 20) == (crossing > 20)


@pytest.mark.parametrize("slow", [0, 7])
def test_the_last_output_sets_t90_in_either_place(tmp_path, slow):
    write_all(tmp_path, rise(10.0, slow=slow))
    figures = parse_figures(run_post(tmp_path).stdout, FIGURES)
    for value in figures["t90_restart_us"]:
        assert value == pytest.approx(10.0, abs=0.06)


def test_a_run_that_did_not_begin_settled_fails(tmp_path):
    def ratio_of(t, end):
        return [0.95 if t < 2e-6 else (0.0 if t < end else 1.0)] * 8
    write_all(tmp_path, ratio_of)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "did not begin in the normal state" in done.stderr


def test_charge_above_the_off_supply_is_not_an_excursion_and_one_after_the_ramp_is(tmp_path):
    def off_charge(t):
        return [0.35] * len(restart_post.GATE_NETS)
    write_all(tmp_path, rise(5.0), nets_of=off_charge)
    figures = parse_figures(run_post(tmp_path).stdout, FIGURES)
    assert figures["rail_excursion_mv"] == [0.0] * 12

    def spike_after(t):
        return [1.5 if 30e-6 < t < 31e-6 else 0.35] + [0.35] * (len(restart_post.GATE_NETS) - 1)
    write_all(tmp_path, rise(5.0), nets_of=spike_after)
    figures = parse_figures(run_post(tmp_path).stdout, FIGURES)
    assert max(figures["rail_excursion_mv"]) == pytest.approx(300, abs=1)


def test_a_missing_file_fails(tmp_path):
    write_all(tmp_path, rise(5.0))
    (tmp_path / restart_post.run_file(10, 20, 31)).unlink()
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "no such waveform file" in done.stderr


def test_a_garbled_file_fails(tmp_path):
    write_all(tmp_path, rise(5.0))
    path = tmp_path / restart_post.run_file(1, 1, 16)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path).returncode == 1


def test_a_run_cut_short_fails(tmp_path):
    write_all(tmp_path, rise(5.0))
    path = tmp_path / restart_post.run_file(1, 20, 0)
    path.write_text("\n".join(path.read_text().splitlines()[:500]) + "\n")
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "spans" in done.stderr


def test_an_operating_point_on_a_false_root_fails(tmp_path):
    write_all(tmp_path, rise(5.0), nr=-0.7)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "false DC solution" in done.stderr


def test_no_supply_is_bad_input(tmp_path):
    write_all(tmp_path, rise(5.0))
    done = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
