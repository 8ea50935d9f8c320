"""The trim search against the exhaustive sweep, the trim deck's table, benches/trim_post.py and `sentrim trim`."""

import os
import random
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sentrim import trim

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).resolve().parent / "fixtures"
# `sentrim trim --corner tt --seed 11` on the committed netlist, its run folder's trim_codes.txt
SAMPLE_TABLE = FIXTURES / "trim_codes_tt_seed11.txt"
POST = ROOT / "benches" / "trim_post.py"
VDD_V = 1.2

BASE = 0.7e-6
STEP = 0.02e-6


def linear(base=BASE, step=STEP):
    return [base + step * code for code in range(trim.CODES)]


def both(means, target):
    found = trim.search(lambda code: means[code], target)
    return found, trim.sweep(means, target)


# ---- the search and the sweep on made curves ----

@pytest.mark.parametrize("code", [0, 1, 7, 14, 15, 16, 23, 30])
def test_a_target_a_tenth_of_an_lsb_either_side_of_a_midpoint(code):
    means = linear()
    middle = BASE + STEP * (code + 0.5)
    below, sweep_below = both(means, middle - 0.1 * STEP)
    above, sweep_above = both(means, middle + 0.1 * STEP)
    assert (below.code, sweep_below) == (code, code)
    assert (above.code, sweep_above) == (code + 1, code + 1)


def test_a_target_below_i0_ends_at_code_0_after_six_points():
    means = linear()
    found, swept = both(means, BASE - 0.5 * STEP)
    assert (found.code, swept) == (0, 0)
    assert len(found.points) == 6 and found.points[-1] == 0
    result = trim.trim([[value] * trim.OUTPUTS for value in means], BASE - 0.5 * STEP)
    code, short = result.end
    assert code == 0 and short == pytest.approx(-0.5 * STEP)


def test_a_target_above_i31_ends_at_code_31_after_five_points():
    means = linear()
    top = means[-1]
    found, swept = both(means, top + 3 * STEP)
    assert (found.code, swept) == (31, 31)
    assert found.points == (16, 24, 28, 30, 31)
    result = trim.trim([[value] * trim.OUTPUTS for value in means], top + 3 * STEP)
    code, short = result.end
    assert code == 31 and short == pytest.approx(3 * STEP)


def test_a_target_inside_the_range_has_no_end():
    result = trim.trim([[value] * trim.OUTPUTS for value in linear()], BASE + 10.3 * STEP)
    assert result.end is None and result.code == 10


@pytest.mark.parametrize("code", [0, 3, 15, 16, 30])
def test_an_exact_tie_takes_the_lower_code(code):
    # binary fractions, so the midpoint ties exactly
    means = [0.5 + 0.03125 * k for k in range(trim.CODES)]
    target = 0.5 + 0.03125 * (code + 0.5)
    assert abs(means[code] - target) == abs(means[code + 1] - target)
    found, swept = both(means, target)
    assert (found.code, swept) == (code, code)


def test_nearest_picks_the_nearer_in_either_order_and_the_lower_on_a_tie():
    assert trim.nearest({3: 0.98, 4: 1.01}, 1.0) == 4
    assert trim.nearest({3: 1.01, 4: 0.98}, 1.0) == 3
    assert trim.nearest({4: 1.25, 3: 0.75}, 1.0) == 3
    assert trim.nearest({3: 0.75, 4: 1.25}, 1.0) == 3
    assert trim.nearest([0.75, 1.25], 1.0) == 0


def test_search_equals_the_sweep_on_1000_random_monotonic_curves():
    draw = random.Random(20261223)
    for case in range(1000):
        steps = [draw.uniform(0.05, 1.95) * STEP for _ in range(trim.CODES - 1)]
        means = [draw.uniform(0.5e-6, 0.9e-6)]
        for step in steps:
            means.append(means[-1] + step)
        target = draw.uniform(means[0] - 2 * STEP, means[-1] + 2 * STEP)
        found, swept = both(means, target)
        assert found.code == swept, f"case {case}: search {found.code}, sweep {swept}"
        assert len(found.points) in (5, 6)


def test_a_non_monotonic_curve_reports_its_code_diff():
    means = linear()
    # code 16 reads above the target, so the search never tries the upper half
    means[16] = means[-1] + STEP
    target = means[20]
    result = trim.trim([[value] * trim.OUTPUTS for value in means], target)
    assert result.code == 15 and result.sweep_code == 20
    assert result.code_diff == -5


def test_the_search_reads_each_code_once():
    reads = []
    means = linear()

    def mean_at(code):
        reads.append(code)
        return means[code]

    found = trim.search(mean_at, BASE + 14.4 * STEP)
    assert found.code == 14 and sorted(reads) == sorted(set(reads)) and len(reads) == 5


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_curve_that_is_not_finite_fails(bad):
    means = linear()
    means[16] = bad
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: means[code], 1e-6)
    with pytest.raises(trim.TrimError):
        trim.sweep(means, 1e-6)


def test_trim_refuses_a_wrong_count_and_a_current_that_is_no_target():
    rows = [[value] * trim.OUTPUTS for value in linear()]
    with pytest.raises(trim.TrimError):
        trim.trim(rows[:31], 1e-6)
    with pytest.raises(trim.TrimError):
        trim.trim(rows, 0.0)
    with pytest.raises(trim.TrimError):
        trim.sweep(linear()[:30], 1e-6)


# ---- one die's table, from a real run ----

def test_the_residual_of_one_run_against_a_hand_calculation():
    # Codes 12 and 13 of the fixture hold the target between them. Their eight outputs in nA,
    # rounded: 997.12 986.26 981.02 986.46 985.31 984.02 982.93 975.62, mean 984.84, and
    # 1018.62 1007.59 1002.25 1007.79 1006.62 1005.31 1004.20 996.77, mean 1006.14. Code 13 is
    # 6.14 nA off the target against 15.16 nA, so the residual is +0.614 %. I(0) and I(31) read
    # 725.88 and 1396.06 nA, so the LSB is 670.18 / 31 = 21.62 nA and the residual 0.284 LSB.
    found = trim.trim_table(SAMPLE_TABLE, VDD_V, 1e-6)
    assert found.code == 13 and found.sweep_code == 13
    assert found.means[12] == pytest.approx(984.84e-9, abs=0.01e-9)
    assert found.mean == pytest.approx(1006.14e-9, abs=0.01e-9)
    assert found.residual_pct == pytest.approx(0.614, abs=0.001)
    assert found.lsb == pytest.approx(21.62e-9, abs=0.005e-9)
    assert found.residual_lsb == pytest.approx(0.284, abs=0.001)


def table_lines():
    return SAMPLE_TABLE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / trim.TABLE
    path.write_text("\n".join(lines) + "\n")
    return path


def set_field(line, column, value):
    fields = line.split()
    fields[trim.COLUMNS.index(column)] = value
    return " ".join(fields)


def test_the_fixture_table_reads():
    table = trim.read_table(SAMPLE_TABLE, VDD_V)
    assert len(table.outputs) == trim.CODES and table.repeat == table.outputs[0]


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no such"):
        trim.read_table(tmp_path / trim.TABLE, VDD_V)


@pytest.mark.parametrize("edit", ["empty", "header", "short", "garbled", "nan", "code", "extra"])
def test_a_garbled_table_fails(tmp_path, edit):
    lines = table_lines()
    if edit == "empty":
        lines = []
    elif edit == "header":
        lines[0] = lines[0].replace("out7", "out8")
    elif edit == "short":
        lines = lines[:-2]
    elif edit == "garbled":
        lines[5] = set_field(lines[5], "out3", "1.0e-06x")
    elif edit == "nan":
        lines[5] = set_field(lines[5], "out3", "nan")
    elif edit == "code":
        lines[5] = set_field(lines[5], "code", "5.0")
    elif edit == "extra":
        lines[5] = lines[5] + " 1.0"
    with pytest.raises(trim.TrimError):
        trim.read_table(write(tmp_path, lines), VDD_V)


def test_a_repeat_of_code_0_from_another_die_fails(tmp_path):
    lines = table_lines()
    value = float(lines[-1].split()[trim.COLUMNS.index("out2")])
    lines[-1] = set_field(lines[-1], "out2", repr(value * (1 + 1e-6)))
    with pytest.raises(trim.TrimError, match="not one die"):
        trim.read_table(write(tmp_path, lines), VDD_V)


@pytest.mark.parametrize("volts, fails", [(1.2 + 0.199, False), (1.2 + 0.201, True), (-0.199, False), (-0.201, True)])
def test_a_gate_net_just_past_the_rails_fails(tmp_path, volts, fails):
    lines = table_lines()
    lines[9] = set_field(lines[9], "pcas", repr(volts))
    path = write(tmp_path, lines)
    if fails:
        with pytest.raises(trim.TrimError, match="pcas"):
            trim.read_table(path, VDD_V)
    else:
        assert trim.read_table(path, VDD_V).worst_net[0] == "pcas"


def test_a_false_root_of_the_resistor_fails(tmp_path):
    # the gate nets inside the rails and nr far out, as the dac bench read at sf, -40 C (run AR6)
    lines = table_lines()
    lines[13] = set_field(lines[13], "nr", "9.588343e+07")
    with pytest.raises(trim.TrimError, match="nr at 95883430.000 V at code 12"):
        trim.read_table(write(tmp_path, lines), VDD_V)


@pytest.mark.parametrize("volts, fails", [(1.2 + 0.201, True), (1.2 + 0.199, False), (-0.201, True), (-0.199, False)],
                         ids=["above_vdd_out", "above_vdd_in", "below_vss_out", "below_vss_in"])
def test_nr_just_either_side_of_the_rails(tmp_path, volts, fails):
    lines = table_lines()
    lines[13] = set_field(lines[13], "nr", repr(volts))
    path = write(tmp_path, lines)
    if fails:
        with pytest.raises(trim.TrimError, match="nr at .* V at code 12"):
            trim.read_table(path, VDD_V)
    else:
        assert trim.read_table(path, VDD_V).worst_net[:2] == ("nr", 12)
    done = post(tmp_path)
    assert (done.returncode == 1) is fails, done.stderr
    assert ("nr at" in done.stderr) is fails


def test_the_bound_follows_the_bench_supply(tmp_path):
    # nr at 1.35 V lies inside the rails of 1.2 V, 0.25 V over those of 1.1 V
    lines = [line if number == 0 else set_field(line, "vdd", "1.1") for number, line in enumerate(table_lines())]
    lines[13] = set_field(lines[13], "nr", "1.35")
    path = write(tmp_path, lines)
    with pytest.raises(trim.TrimError, match="nr at 1.350 V at code 12"):
        trim.read_table(path, 1.1)
    assert post(tmp_path, "1.1").returncode == 1


@pytest.mark.parametrize("column_v, passes", [("1.2009", True), ("1.2011", False), ("1.1991", True), ("1.1989", False)])
def test_a_vdd_column_off_the_supply_is_garbled(tmp_path, column_v, passes):
    lines = table_lines()
    lines[7] = set_field(lines[7], "vdd", column_v)
    path = write(tmp_path, lines)
    if passes:
        assert len(trim.read_table(path, VDD_V).outputs) == trim.CODES
        return
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.read_table(path, VDD_V)


def test_a_garbled_vdd_column_does_not_move_the_bound(tmp_path):
    # a vdd column as high as the false root once let it pass
    lines = table_lines()
    lines[13] = set_field(set_field(lines[13], "nr", "9.588343e+07"), "vdd", "9.588343e+07")
    with pytest.raises(trim.TrimError):
        trim.read_table(write(tmp_path, lines), VDD_V)
    done = post(tmp_path)
    assert done.returncode == 1 and "iout_ua" not in done.stdout


@pytest.mark.parametrize("supply", ["nan", "1.2V", None])
def test_read_table_refuses_a_supply_that_is_no_number(supply):
    with pytest.raises(trim.TrimError, match="supply"):
        trim.read_table(SAMPLE_TABLE, supply)


@pytest.mark.parametrize("first, second", [("ng", "nd"), ("nd", "ng")])
def test_the_rail_check_names_the_worse_net_in_either_order(tmp_path, first, second):
    lines = table_lines()
    lines[3] = set_field(lines[3], first, "1.45")
    lines[20] = set_field(lines[20], second, "-0.3")
    with pytest.raises(trim.TrimError, match=f"{second} at -0.300 V"):
        trim.read_table(write(tmp_path, lines), VDD_V)


# ---- benches/trim_post.py ----

def post(folder, supply=str(VDD_V)):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if supply is not None:
        env["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, str(POST), *( [str(folder)] if folder else [])], env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_the_rows_figures(tmp_path):
    shutil.copy(SAMPLE_TABLE, tmp_path / trim.TABLE)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split("=")[0].strip() for line in done.stdout.splitlines()]
    assert names.count("iout_ua") == trim.OUTPUTS
    assert "code_diff = 0" in done.stdout and "code = 13" in done.stdout
    assert "iout_mean_ua = 1.00614" in done.stdout


def test_post_prints_a_disagreement(tmp_path):
    rows = [[value] * trim.OUTPUTS for value in linear()]
    rows[16] = [0.5e-6] * trim.OUTPUTS
    lines = [" ".join(trim.COLUMNS)]
    for row in range(trim.ROWS):
        code = row % trim.CODES
        lines.append(" ".join(map(repr, [row, code, *rows[code], 1.2, 0.5, 0.6, 0.7, 0.5, 0.5, 0.12])))
    # The target, 1 uA, is code 15 of the line. Code 16 reads low, so the search keeps bit 4
    # and ends at code 17.
    write(tmp_path, lines)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code = 17" in done.stdout and "sweep_code = 15" in done.stdout
    assert "code_diff = 2" in done.stdout


def test_post_fails_on_a_garbled_table_and_without_a_folder(tmp_path):
    write(tmp_path, table_lines()[:10])
    done = post(tmp_path)
    assert done.returncode == 1 and "iout_ua" not in done.stdout
    assert post(None).returncode == 2


@pytest.mark.parametrize("supply", [None, "", "1.2V", "nan", "-1.2", "12"],
                         ids=["missing", "empty", "unit", "nan", "negative", "no_point"])
def test_post_fails_without_a_supply(tmp_path, supply):
    shutil.copy(SAMPLE_TABLE, tmp_path / trim.TABLE)
    done = post(tmp_path, supply)
    assert done.returncode == 2 and done.stdout == "" and "SIGNOFF_VDD" in done.stderr


# ---- `sentrim trim` ----

def sentrim(*args, cwd=ROOT):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT / "src")
    return subprocess.run([sys.executable, "-m", "sentrim", "trim", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("text, amps", [("1.0u", 1e-6), ("1uA", 1e-6), ("1000n", 1e-6), ("1e-6", 1e-6),
                                        ("0.95U", 0.95e-6)])
def test_a_target_reads_as_a_current(text, amps):
    assert trim.parse_current(text) == pytest.approx(amps)


@pytest.mark.parametrize("args", [
    ["--target", "1.0V", "--corner", "ss"],
    ["--target", "abc", "--corner", "ss"],
    ["--target=0u", "--corner", "ss"],
    ["--target=-1u", "--corner", "ss"],
    ["--corner", "nokit_ss"],
    ["--corner", "ss", "--sample", "3"],
    ["--corner", "ss", "--sample", "0", "--seed", "4"],
    ["--corner", "ss", "--seed", "-2"],
    ["--corner", "ss", "--seed", "x"],
    ["--target", "1.0u"],
], ids=["volts", "word", "zero", "negative", "corner", "sample_without_seed", "sample_0", "seed_negative",
        "seed_word", "no_corner"])
def test_bad_input_exits_2_with_a_message(args, tmp_path):
    done = sentrim(*args, "--work", str(tmp_path))
    assert done.returncode == 2 and done.stderr.strip() and not done.stdout.strip()
    assert not any(tmp_path.iterdir())


def test_an_extracted_netlist_that_is_not_there_exits_2(tmp_path):
    work = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", work / "signoff")
    shutil.copytree(ROOT / "netlist", work / "netlist")
    shutil.copytree(ROOT / "benches", work / "benches")
    done = sentrim("--corner", "ss", "--netlist", "extracted", cwd=work)
    assert done.returncode == 2 and "signoff extract" in done.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("PDK_ROOT and ngspice are needed to run `sentrim trim`", pytrace=False)
    work = tmp_path_factory.mktemp("trim")
    cases = {"ss": ["--target", "1.0u", "--corner", "ss"],
             "above_range": ["--target", "2u", "--corner", "ss"]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(sentrim, *args, "--work", str(work / name)) for name, args in cases.items()}
        return {name: future.result() for name, future in done.items()}


def test_sentrim_trim_at_ss_agrees_with_its_sweep(runs):
    done = runs["ss"]
    assert done.returncode == 0, done.stderr
    assert "agrees" in done.stdout and "corner ss, 27 C" in done.stdout
    outputs = next(line for line in done.stdout.splitlines() if "IOUT0 to IOUT7" in line)
    values = [float(word) for word in outputs.split(":")[1].split()[:-1]]
    assert len(values) == trim.OUTPUTS and all(0.97 <= value <= 1.03 for value in values)


def test_a_target_past_the_range_exits_1_naming_the_end_code(runs):
    done = runs["above_range"]
    assert done.returncode == 1
    assert "end code 31" in done.stdout and "short by +" in done.stdout
