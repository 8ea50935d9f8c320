"""The match measure: dev_k of the eight outputs, its 3 sigma rule, and benches/match_post.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sentrim.measure import MatchError, match_devs, read_outputs, three_sigma

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "match_post.py"
HEADER = "vdd out0 out1 out2 out3 out4 out5 out6 out7 nr"
VDD_V = 1.2


def write(folder, lines):
    path = folder / "match_outputs.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def good_row(currents, nr=0.12):
    return "1.2 " + " ".join(repr(value) for value in currents) + f" {nr!r}"


# ---- dev_k ----

def test_the_factor_against_a_hand_calculation():
    # Eight outputs of mean 1.00 uA, output 0 at 1.05 uA. By hand, 100 x sqrt(8/7) x 0.05 =
    # 100 x 1.069045 x 0.05 = 5.345 %. Without the factor it would read 5.000 %, doubled 10.69 %.
    devs = match_devs([1.05e-6, 0.95e-6] + [1.0e-6] * 6)
    assert devs[0] == pytest.approx(5.345, abs=0.001)
    assert devs[1] == pytest.approx(-5.345, abs=0.001)
    assert devs[2:] == pytest.approx([0.0] * 6, abs=1e-9)


def test_unequal_outputs_keep_their_places_in_either_order():
    currents = [1.02e-6, 0.98e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.01e-6, 0.99e-6]
    forward = match_devs(currents)
    backward = match_devs(list(reversed(currents)))
    assert forward == pytest.approx(list(reversed(backward)))
    assert forward[0] > 0 > forward[1] and backward[7] > 0 > backward[6]


def test_a_common_scale_moves_no_dev():
    currents = [1.0e-6, 1.1e-6, 0.9e-6, 1.0e-6, 1.05e-6, 0.95e-6, 1.0e-6, 1.0e-6]
    assert match_devs([2 * value for value in currents]) == pytest.approx(match_devs(currents))


@pytest.mark.parametrize("currents", [
    [1e-6] * 7, [1e-6] * 9, [1e-6] * 7 + [float("nan")], [1e-6] * 7 + [0.0], [1e-6] * 7 + [-1e-6],
], ids=["seven", "nine", "nan", "zero", "negative"])
def test_outputs_that_are_not_eight_positive_currents_fail(currents):
    with pytest.raises(MatchError):
        match_devs(currents)


# ---- the 3 sigma rule over samples ----

def spread(mean, sigma, count=40):
    """count values of exactly that mean and sample sigma."""
    half = count // 2
    step = sigma * math.sqrt((count - 1) / count)
    return [mean + step] * half + [mean - step] * half


def test_the_spread_helper_is_exact():
    found = three_sigma(spread(0.3, 1.2))
    assert found["mean"] == pytest.approx(0.3) and found["sigma"] == pytest.approx(1.2)


@pytest.mark.parametrize("mean, holds", [(1.5 - 0.003, True), (1.5 + 0.003, False)])
def test_mean_plus_3_sigma_just_either_side_of_the_limit(mean, holds):
    found = three_sigma(spread(mean, 1.0))
    assert found["high"] == pytest.approx(mean + 3.0)
    assert found["holds"] is holds


@pytest.mark.parametrize("mean, holds", [(-1.5 + 0.003, True), (-1.5 - 0.003, False)])
def test_mean_minus_3_sigma_just_either_side_of_the_limit(mean, holds):
    found = three_sigma(spread(mean, 1.0))
    assert found["low"] == pytest.approx(mean - 3.0)
    assert found["holds"] is holds


@pytest.mark.parametrize("offset, holds", [(4.6, False), (-4.6, False), (4.4, True)])
def test_an_offset_with_no_spread_counts(offset, holds):
    found = three_sigma([offset] * 40)
    assert found["sigma"] == pytest.approx(0, abs=1e-12) and found["holds"] is holds


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]],
                         ids=["none", "one", "nan", "inf"])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(MatchError):
        three_sigma(values)


# ---- the deck's table ----

def test_a_table_reads(tmp_path):
    currents = [1.0e-6 + 1e-9 * k for k in range(8)]
    assert read_outputs(write(tmp_path, [HEADER, good_row(currents)]), VDD_V) == pytest.approx(currents)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MatchError, match="no such"):
        read_outputs(tmp_path / "match_outputs.txt", VDD_V)


@pytest.mark.parametrize("lines", [
    [],
    [HEADER],
    [HEADER, good_row([1e-6] * 8), good_row([1e-6] * 8)],
    [HEADER.replace("out7", "out8"), good_row([1e-6] * 8)],
    [HEADER, good_row([1e-6] * 7)],
    [HEADER, "1.2 " + " ".join(["1e-6"] * 7) + " 1e-6x 0.12"],
    [HEADER, good_row([1e-6] * 7 + [-1e-9])],
    [HEADER.replace(" nr", ""), "1.2 " + " ".join(["1e-6"] * 8)],
    [HEADER, "1.2 " + " ".join(["1e-6"] * 8) + " nan"],
], ids=["empty", "no_row", "two_rows", "header", "short", "garbled", "negative", "no_nr", "nr_nan"])
def test_a_garbled_table_fails(tmp_path, lines):
    with pytest.raises(MatchError):
        read_outputs(write(tmp_path, lines), VDD_V)


@pytest.mark.parametrize("nr, passes", [(1.2 + 0.201, False), (1.2 + 0.199, True), (-0.201, False), (-0.199, True),
                                        (3.7e8, False)],
                         ids=["above_vdd_out", "above_vdd_in", "below_vss_out", "below_vss_in", "far"])
def test_nr_outside_the_rails_fails(tmp_path, nr, passes):
    # a false root leaves every output near 30 pA, still a positive current
    currents = [1e-6] * 8 if passes else [30e-12] * 8
    path = write(tmp_path, [HEADER, good_row(currents, nr)])
    if passes:
        assert read_outputs(path, VDD_V) == pytest.approx(currents)
    else:
        with pytest.raises(MatchError, match="nr at .* V, more than 0.2 V outside"):
            read_outputs(path, VDD_V)
    done = post(tmp_path)
    assert (done.returncode == 0) is passes, done.stderr
    assert ("dev0_pct" in done.stdout) is passes


def test_the_bound_follows_the_bench_supply(tmp_path):
    # nr at 1.35 V lies inside the rails of 1.2 V, 0.25 V over those of 1.1 V
    path = write(tmp_path, [HEADER, good_row([1e-6] * 8, 1.35)])
    assert read_outputs(path, VDD_V) == pytest.approx([1e-6] * 8)
    with pytest.raises(MatchError, match="nr at 1.35 V"):
        read_outputs(path, 1.1)
    assert post(tmp_path, "1.1").returncode == 1


@pytest.mark.parametrize("supply", [None, "", "1.2V", "nan", "-1.2", "12"],
                         ids=["missing", "empty", "unit", "nan", "negative", "no_point"])
def test_post_fails_without_a_supply(tmp_path, supply):
    write(tmp_path, [HEADER, good_row([1e-6] * 8)])
    done = post(tmp_path, supply)
    assert done.returncode == 2 and done.stdout == "" and "SIGNOFF_VDD" in done.stderr


def post(folder, supply=str(VDD_V)):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if supply is not None:
        env["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, str(POST), *([str(folder)] if folder else [])], env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_eight_devs(tmp_path):
    write(tmp_path, [HEADER, good_row([1.05e-6, 0.95e-6] + [1.0e-6] * 6)])
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "dev0_pct = 5.345" in done.stdout and "dev1_pct = -5.345" in done.stdout
    assert sum(line.startswith("dev") for line in done.stdout.splitlines()) == 8


def test_post_fails_on_a_garbled_table_and_without_a_folder(tmp_path):
    write(tmp_path, [HEADER, good_row([1e-6] * 7)])
    done = post(tmp_path)
    assert done.returncode == 1 and "dev0_pct" not in done.stdout
    assert post(None).returncode == 2


# dev7_pct of signoff's 40 samples at tt on the schematic, as its post printed them (run K2)
SIGNOFF_DEV7 = [
    -3.825672e-02, 3.423710e-01, -4.483191e-01, 6.805117e-01, -1.570369e+00, -9.346547e-01,
    6.434858e-01, 4.255890e-01, -4.234750e-01, -8.959520e-01, 1.324085e+00, 6.758251e-01,
    2.899785e-01, -1.891876e-01, -4.036966e-01, 1.349200e+00, -1.517589e+00, 4.398262e-01,
    2.168146e-01, -8.628945e-02, -1.459377e+00, -1.523777e+00, -1.543401e+00, -5.750667e-01,
    8.709097e-02, -1.250730e+00, 1.233241e-01, 9.527262e-01, -1.094898e+00, 4.897413e-01,
    -8.709544e-01, -2.739265e-01, -3.981717e-01, -8.821275e-01, -2.329249e-01, -6.194764e-01,
    6.454094e-01, -8.795582e-01, 9.281396e-01, 1.216752e-01,
]


def test_the_rule_reads_signoffs_own_3_sigma_ends():
    # signoff printed matching_out7 as "-2.6675 to 2.2487", its sample sigma 0.819
    found = three_sigma(SIGNOFF_DEV7)
    assert found["low"] == pytest.approx(-2.6675, abs=1e-4)
    assert found["high"] == pytest.approx(2.2487, abs=1e-4)
    assert found["sigma"] == pytest.approx(0.819, abs=1e-3)
