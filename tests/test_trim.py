"""The trim search against the exhaustive sweep, the trim deck's table, benches/trim_post.py and `sentrim trim`."""

import os
import random
import re
import shutil
import stat
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sentrim import decks, ngspice, session, spec, trim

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

def sentrim(*args, cwd=ROOT, path=None, **settings):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT / "src")
    if path is not None:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    env.update(settings)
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


# the die of the fixture table, where the session and the table part most
DIE_CORNER, DIE_SEED = "tt", 11


def table_run(folder):
    """benches/trim.sp in one ngspice process on the die of DIE_CORNER and DIE_SEED, as signoff's
    trim bench reads it."""
    corner = spec.load(ROOT / trim.CONFIG, ROOT).corner(DIE_CORNER)
    _, text, _, _ = decks.choose_netlist(ROOT, "schematic")
    folder.mkdir(parents=True)
    netlist = folder / "bias_core.spice"
    netlist.write_text(text)
    deck = trim.deck(ROOT, ngspice.header(corner, trim.TEMP_C, seed=DIE_SEED), netlist, corner)
    return trim.run(deck, folder, trim.TIMEOUT_S, temp_c=trim.TEMP_C, vdd=corner.vdd)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("PDK_ROOT and ngspice are needed to run `sentrim trim`", pytrace=False)
    work = tmp_path_factory.mktemp("trim")
    cases = {"ss": ["--target", "1.0u", "--corner", "ss"],
             "above_range": ["--target", "2u", "--corner", "ss"],
             "die": ["--target", "1.0u", "--corner", DIE_CORNER, "--seed", str(DIE_SEED)]}
    with ThreadPoolExecutor(max_workers=4) as pool:
        done = {name: pool.submit(sentrim, *args, "--work", str(work / name)) for name, args in cases.items()}
        table = pool.submit(table_run, work / "table")
        found = {name: future.result() for name, future in done.items()}
        found["table"] = table.result()
        found["work"] = work
        return found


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


SEARCH_RE = re.compile(r"^\s*search\s+code (\d+) after (\d+) points \(([\d ]+)\)", re.MULTILINE)
SWEEP_RE = re.compile(r"^\s*sweep\s+code (\d+) after (\d+) points", re.MULTILINE)


def test_sentrim_trim_prints_both_codes_and_their_points(runs):
    done = runs["ss"]
    assert done.returncode == 0, done.stderr
    search = SEARCH_RE.search(done.stdout)
    sweep = SWEEP_RE.search(done.stdout)
    assert search and sweep, done.stdout
    assert search.group(1) == sweep.group(1) and int(search.group(2)) in (5, 6)
    assert int(sweep.group(2)) == trim.CODES


def test_the_adaptive_code_equals_the_table_code_on_one_die(runs):
    done, table = runs["die"], runs["table"]
    assert done.returncode == 0, done.stderr
    found = SEARCH_RE.search(done.stdout)
    assert found, done.stdout
    code, count = int(found.group(1)), int(found.group(2))
    points = [int(word) for word in found.group(3).split()]
    assert code == table.code == table.sweep_code
    assert count == len(points) <= trim.SEARCH_POINTS
    # the same path as the search on the table's means
    assert tuple(points) == table.search.points
    folder = runs["work"] / "die" / f"{DIE_CORNER}_schematic_seed{DIE_SEED}"
    assert session.model_loads(folder) == 1
    asked = re.findall(r'set point = ".*, code (\d+)"', (folder / session.LOG).read_text())
    assert [int(word) for word in asked] == points + list(range(trim.CODES))
    rows = [line.split() for line in (folder / trim.POINTS).read_text().splitlines()[1:]]
    searched = {int(row[2]): float(row[3]) for row in rows if row[0] == "search"}
    assert list(searched) == points
    # At codes 8, 12 and 15 the session and the table converge up to 2 parts in 1e6 apart, within
    # the solver's tolerance and a ten-thousandth of an LSB.
    for point, mean in searched.items():
        assert mean == pytest.approx(table.means[point], rel=1e-5), f"code {point}"


def test_the_session_deck_drops_the_control_block_and_marks_its_corner():
    text = "* bench\nVDD vdd 0 1.2\n.control\nop\n.endc\n.end\n"
    found = trim.session_deck(text, 3).splitlines()
    assert found == ["* bench", "VDD vdd 0 1.2", session.corner_line(3), ".end"]
    for broken in ("* bench\nVDD vdd 0 1.2\n.end\n", "* bench\n.control\nop\n.end\n",
                   "* bench\n.control\n.endc\n"):
        with pytest.raises(trim.TrimError):
            trim.session_deck(broken, 3)


# A stand-in for `ngspice -p` that loads no kit. It answers the session's commands until its case
# makes it fail.
FAKE_SESSION = textwrap.dedent("""\
    #!{python}
    import os, re, sys
    case = os.environ["FAKE_NGSPICE"]
    index = re.search(r"^VCORNER corner_mark 0 (\\d+)", open("run.sp").read(), re.M).group(1)
    values, points = {{}}, 0
    for line in sys.stdin:
        line = line.strip()
        if line.startswith("source "):
            print("Note: Compatibility modes selected: hs a")
        elif line.startswith("echo @@sentrim"):
            print(line[5:])
        elif line.startswith("alter vdd dc="):
            values["point_vdd"] = line.split("=")[1]
        elif line.startswith("set point"):
            points += 1
            if case == "dies" and points == 3:
                sys.exit(3)
            print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
        elif line.startswith("print "):
            name = line.split()[1]
            value = values.get(name, "1e-06" if name.startswith("out") else "0.5")
            value = index if name == "point_corner" else value
            if case == "garbage":
                print(f"{{name}} = #{{value}}@")
            elif case != "silent":
                print(f"{{name}} = {{value}}")
        elif line == "quit":
            break
        sys.stdout.flush()
""")


@pytest.mark.parametrize("case, why", [("garbage", "does not parse"), ("silent", "printed no value"),
                                       ("dies", "ngspice died")])
def test_a_session_that_fails_exits_1_naming_the_corner(tmp_path, case, why):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is needed for the session's header", pytrace=False)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_SESSION.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    done = sentrim("--target", "1.0u", "--corner", "ss", "--work", str(tmp_path / "work"), path=bin_folder,
                   FAKE_NGSPICE=case)
    assert done.returncode == 1, (done.stdout, done.stderr)
    assert "corner ss" in done.stderr and why in done.stderr, done.stderr
    assert "search  code" not in done.stdout
