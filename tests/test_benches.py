"""Tests of the measurement logic of benches/supply.sp, benches/line.sp and benches/startup.sp with
its post script.

The deck's line `.include ../netlist/bias_core.spice` is replaced by a fixture subcircuit
`bias_core` from tests/fixtures/ whose outputs are ideal B-source sinks with a known waveform. The
deck keeps its `.lib $PDK_ROOT/...` line (the loads are the kit's pfet_01v8_lvt). ngspice -b runs
the modified deck in a tmp folder, one process per deck, and for startup.sp benches/startup_post.py
then reads the waveforms the deck wrote there. The `name = value` lines are compared with figures
computed from the waveform's formula (the arithmetic is in the comments), within 1 %. A fixture
may read the trim code the deck applies from its TRIM inputs; the others ignore them, so the
start-up bench prints the same figures at each of its three codes.

A run that exits non-zero, prints an ngspice error, prints no figure, prints a figure a wrong
number of times or prints a value that does not parse as a finite number raises BenchError, and
the test fails. A missing PDK_ROOT or ngspice fails the test (never a skip).
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import tomllib

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
INCLUDE_LINE = ".include ../netlist/bias_core.spice"
KIT_LIB = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
NGSPICE_TIMEOUT_S = 300
# the decks' own supply, which the fixtures run at
VDD_V = 1.2

SUPPLY_FIGURES = {"idd_ua": 1}
LINE_FIGURES = {"line_pct_per_v": 8}
# the start-up bench's trim codes, in the order it prints them
CODES = (0, 16, 31)
STARTUP_FIGURES = {
    "t90_ramp1us_us": 3,
    "settle_ramp1us_pct": 3,
    "t90_ramp1ms_us": 3,
    "settle_ramp1ms_pct": 3,
    "t90_zero_us": 3,
    "settle_zero_pct": 3,
}
# rail_excursion_mv once for each run at each code
STARTUP_ALL = STARTUP_FIGURES | {"zero_start_pct": 3, "rail_excursion_mv": 9}
POST = {"startup.sp": ROOT / "benches" / "startup_post.py", "restart.sp": ROOT / "benches" / "restart_post.py"}

# Limits used only to state which side of a row a fixture's figure falls on.
T90_LIMIT_US = 20.0          # startup rows, <= 20 us
SETTLE_LIMIT_PCT = 10.0      # the 10 % settling limit of case 5

LN10 = math.log(10.0)        # 2.302585
LN2_5 = math.log(2.5)        # 0.916291


class BenchError(RuntimeError):
    """The run is void: no figure, an unparsed figure, an ngspice error or a non-zero exit."""


# --------------------------------------------------------------------------------------------
# runner

FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
ERROR_RE = re.compile(r"^\s*(error\b|simulation interrupted)", re.IGNORECASE)


def check_environment():
    """Fail (never skip) when the kit or ngspice is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail(
            "PDK_ROOT is not set: the bench decks load "
            "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, whose pfet_01v8_lvt the "
            "output loads need. Set PDK_ROOT to the folder that holds sky130A.",
            pytrace=False,
        )
    lib = Path(pdk_root) / KIT_LIB
    if not lib.is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: the kit's library {lib} does not exist.", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench decks cannot run.", pytrace=False)


def parse_figures(stdout, expected):
    """`name = value` lines of the figures named in `expected` (name -> count printed).

    Raises BenchError if no figure is printed, a figure is printed a wrong number of times, or a
    value does not parse as a finite number.
    """
    figures = {name: [] for name in expected}
    for line in stdout.splitlines():
        m = FIGURE_RE.match(line)
        if not m or m.group(1) not in expected:
            continue
        name, text = m.group(1), m.group(2)
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"unparsed value of {name}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"non-finite value of {name}: {line.strip()!r}")
        figures[name].append(value)
    if not any(figures.values()):
        raise BenchError(f"no figure printed (expected {sorted(expected)})")
    wrong = {n: len(v) for n, v in figures.items() if len(v) != expected[n]}
    if wrong:
        raise BenchError(
            "figures printed a wrong number of times: "
            + ", ".join(f"{n} {c} times, expected {expected[n]}" for n, c in wrong.items())
        )
    return figures


def run_deck(deck_name, fixture_name, tmp_path, expected):
    """Run benches/<deck_name> with its bias_core include replaced by tests/fixtures/<fixture_name>.

    One ngspice -b process, cwd a folder under tmp_path. Returns name -> list of values.
    """
    check_environment()
    deck_lines = (BENCHES / deck_name).read_text().splitlines()
    hits = [i for i, line in enumerate(deck_lines) if line.strip() == INCLUDE_LINE]
    if len(hits) != 1:
        raise BenchError(
            f"benches/{deck_name} has {len(hits)} lines '{INCLUDE_LINE}', expected 1"
        )
    fixture = (FIXTURES / fixture_name).read_text().rstrip("\n")
    deck_lines[hits[0]] = f"* bias_core: test fixture tests/fixtures/{fixture_name}\n{fixture}"

    run_dir = tmp_path / Path(fixture_name).stem
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / deck_name).write_text("\n".join(deck_lines) + "\n")
    # one thread a ngspice run
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    try:
        # ngspice reads $ROOT of the decks' include lines from the environment
        proc = subprocess.run(
            ["ngspice", "-b", deck_name],
            cwd=run_dir,
            capture_output=True,
            text=True,
            timeout=NGSPICE_TIMEOUT_S,
            env=dict(os.environ, ROOT=str(ROOT)),
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {deck_name} in {NGSPICE_TIMEOUT_S} s") from None
    (run_dir / "ngspice.stdout").write_text(proc.stdout)
    (run_dir / "ngspice.stderr").write_text(proc.stderr)

    errors = [
        line.strip()
        for line in (proc.stdout + "\n" + proc.stderr).splitlines()
        if ERROR_RE.match(line)
    ]
    if proc.returncode != 0:
        raise BenchError(
            f"ngspice exited {proc.returncode} on {deck_name} with {fixture_name}: "
            + " | ".join(errors[:6])
        )
    if errors:
        printed = [line.strip() for line in proc.stdout.splitlines()
                   if (m := FIGURE_RE.match(line)) and m.group(1) in expected]
        raise BenchError(
            f"ngspice printed errors on {deck_name} with {fixture_name}: " + " | ".join(errors[:6])
            + "; figures printed: " + (", ".join(printed) or "none")
        )
    printed = proc.stdout
    if deck_name in POST:
        post = subprocess.run([sys.executable, str(POST[deck_name]), str(run_dir)], cwd=ROOT,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S,
                              env=dict(os.environ, SIGNOFF_VDD=str(VDD_V)))
        (run_dir / "post.stdout").write_text(post.stdout)
        if post.returncode != 0:
            raise BenchError(f"{POST[deck_name].name} exited {post.returncode} on {fixture_name}: "
                             + post.stderr.strip()[-400:])
        printed = post.stdout
    return parse_figures(printed, expected)


# --------------------------------------------------------------------------------------------
# comparison


def within_1pct(actual, hand):
    """Within 1 % of a non-zero hand value; exactly 0 (to 1e-9) for a hand value of 0."""
    if hand == 0.0:
        return abs(actual) <= 1e-9
    return abs(actual - hand) <= 0.01 * abs(hand)


def compare(rows):
    """rows: (label, printed, hand value or (low, high) bracket, unit). Prints the table and
    asserts all rows at once, so a failing test still shows every figure."""
    lines, bad = [], []
    for label, printed, hand, unit in rows:
        if isinstance(hand, tuple):
            low, high = hand
            ok = low * 0.99 <= printed <= high * 1.01
            hand_text = f"{low:.4g} to {high:.4g}"
        else:
            ok = within_1pct(printed, hand)
            hand_text = f"{hand:.6g}"
        verdict = "ok" if ok else "MISS"
        line = f"{label:28s} printed {printed:12.6g} {unit:5s} hand {hand_text:>18s} {verdict}"
        lines.append(line)
        if not ok:
            bad.append(line)
    print("\n" + "\n".join(lines))
    assert not bad, "figures off the hand calculation:\n" + "\n".join(bad)


def startup_rows(figs, hand):
    """One row for each figure at each code. A hand value is one for every code, or a dict by code."""
    rows = []
    for name in STARTUP_FIGURES:
        for index, code in enumerate(CODES):
            value = hand[name][code] if isinstance(hand[name], dict) else hand[name]
            rows.append((f"{name} code {code}", figs[name][index], value,
                         "us" if name.startswith("t90") else "%"))
    return rows


# --------------------------------------------------------------------------------------------
# runner self-test (no ngspice)


def test_parser_rejects_void_output():
    good = "t90_zero_us = 1.351316e+01\nReference value :  0.00000e+00\n"
    assert parse_figures(good, {"t90_zero_us": 1}) == {"t90_zero_us": [13.51316]}
    for text in (
        "",                                             # no figure
        "No. of Data Rows : 61\n",                      # no figure
        "t90_zero_us = nan\n",                          # not finite
        "t90_zero_us = 1.0e+00x\n",                     # unparsed
        "t90_zero_us = 1.0\nt90_zero_us = 2.0\n",       # printed twice, expected once
    ):
        with pytest.raises(BenchError):
            parse_figures(text, {"t90_zero_us": 1})


# --------------------------------------------------------------------------------------------
# case 0: supply.sp, the largest block current over the 32 codes


@pytest.mark.parametrize(
    "fixture_name, hand_ua",
    [("supply_largest_first.spice", 4.00), ("supply_largest_last.spice", 3.55),
     ("supply_largest_inside.spice", 3.00)],
    ids=["code_0", "code_31", "code_21"],
)
def test_supply_largest_code(tmp_path, fixture_name, hand_ua):
    # Each fixture draws I(code) from VDD to VSS, the code read from its TRIM inputs, with the
    # largest at code 0, 31 or 21 (the arithmetic is in each fixture's header). The loads' 8 uA
    # and the fixture's 1 Mohm ties, which carry nothing in the operating point, stay out of
    # VBLK, and rshunt adds 1.2 pA.
    figs = run_deck("supply.sp", fixture_name, tmp_path, SUPPLY_FIGURES)
    compare([("idd_ua", figs["idd_ua"][0], hand_ua, "uA")])


# --------------------------------------------------------------------------------------------
# case 1: line.sp


def test_line_linear(tmp_path):
    # Fixture line_linear.spice: I_k = I0_k (1 + a_k (VDD - 1.2 V)), I0_k = (0.65 + 0.1 k) uA,
    # a_k = 0.01 (k + 1) (code/16) /V. Linear, so over 1.1 to 1.4 V: max - min = I0_k a_k 0.3 V,
    # I(1.2 V) = I0_k, line_pct_per_v = 100 I0_k a_k 0.3 / I0_k / 0.3 = 100 a_k, k + 1 %/V at
    # code 16. At code 0 every figure would read 0, at code 31 about twice the hand value.
    hand = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]   # %/V, IOUT0 first
    figs = run_deck("line.sp", "line_linear.spice", tmp_path, LINE_FIGURES)
    compare([(f"line_pct_per_v IOUT{k}", v, hand[k], "%/V")
             for k, v in enumerate(figs["line_pct_per_v"])])


def test_line_parabola(tmp_path):
    # Fixture line_parabola.spice: I_k = I0_k (1 + c_k (VDD - v_k)^2), vertex v_k inside 1.1 to
    # 1.4 V on the 5 mV grid. Over the sweep the extremes are the vertex (I0_k) and the end
    # farther from it, d_k = max(v_k - 1.1, 1.4 - v_k): max - min = |c_k| d_k^2 I0_k;
    # I(1.2 V) = I0_k (1 + c_k (1.2 - v_k)^2);
    # line = 100 |c_k| d_k^2 / (1 + c_k (1.2 - v_k)^2) / 0.3 V.
    #  k  v_k   c_k   d_k   |c|d^2    I(1.2)/I0             line %/V  (|I(1.4)-I(1.1)| gives)
    #  0  1.15  +1    0.25  0.0625    1 + 0.0025 = 1.0025   20.7814   19.950
    #  1  1.20  -1    0.20  0.04      1                     13.3333   10.000
    #  2  1.25  +2    0.15  0.045     1 + 0.005  = 1.005    14.9254    0
    #  3  1.30  -2    0.20  0.08      1 - 0.02   = 0.98     27.2109   20.408
    #  4  1.35  +0.5  0.25  0.03125   1 + 0.01125= 1.01125  10.3008    9.889
    #  5  1.30  +1.5  0.20  0.06      1 + 0.015  = 1.015    19.7044   14.778
    #  6  1.25  -0.5  0.15  0.01125   1 - 0.00125= 0.99875   3.7547    0
    #  7  1.15  -1.5  0.25  0.09375   1 - 0.00375= 0.99625  31.3676   30.113
    # Each hand value differs from the endpoint difference by more than 1 %, so the test tells
    # max - min from |I(1.4) - I(1.1)|.
    # ngspice's DC sweep takes each B-source current from its linearisation at the previous 5 mV
    # point (one Newton step; VDD is a source, so nothing is left to converge): the swept currents
    # read I_exact - c_k (5 mV)^2 I0_k, i.e. 2.5e-5 c_k relative, and I(1.2 V) comes from the op
    # (exact). The printed figures sit up to 0.12 % off the values above, inside the 1 %.
    hand = [20.7814, 13.3333, 14.9254, 27.2109, 10.3008, 19.7044, 3.7547, 31.3676]
    figs = run_deck("line.sp", "line_parabola.spice", tmp_path, LINE_FIGURES)
    compare([(f"line_pct_per_v IOUT{k}", v, hand[k], "%/V")
             for k, v in enumerate(figs["line_pct_per_v"])])


# --------------------------------------------------------------------------------------------
# case 2: t90 of a rise, smallest output last and first

# Fixtures startup_rise_slowest_last.spice / _first.spice: I_k = I_op_k v(VDD)/1.2 V w_k(t),
# w_k = 1 - exp(-(t - 2 us)/tau_k) from 2 us, restarted from 0 at 1002 us (after the 1 ms ramp's
# end). The slowest output, tau = 5 us (IOUT7 in _last, IOUT0 in _first), is the smallest over its
# I_op at every time after 2 us; its 0.9 crossing is tau ln 10 = 5 us x 2.302585 = 11.5129 us after
# each start.
#   run 1 (ramp 0 to 1.2 V in 1 us): crossing at 2 + 11.5129 = 13.5129 us -> t90 = 12.5129 us
#   run 2 (ramp in 1 ms): crossing at 1002 + 11.5129 us -> t90 = 13.5129 us
#   run 3 (zero state, from t = 0): crossing at 13.5129 us -> t90 = 13.5129 us
# settle: the slowest output's 100 exp(-(t_w - t_start)/5 us) at the window's start, which the
# measure interpolates between two neighbouring midpoints; the brackets allow t_w up to 0.1 us
# (runs 1, 3) or 0.02 us (run 2) past the start:
#   run 1: t_w - 2 us in 19 to 19.1 us -> 100 e^-3.80 = 2.2371 down to 100 e^-3.82 = 2.1928 %
#   run 2: t_w - 1002 us in 18 to 18.02 us -> 100 e^-3.600 = 2.7324 down to 100 e^-3.604 = 2.7215 %
#   run 3: t_w in 20 to 20.1 us         -> 100 e^-3.60 = 2.7324 down to 100 e^-3.62 = 2.6783 %
RISE_HAND = {
    "t90_ramp1us_us": 2.0 + 5.0 * LN10 - 1.0,          # 12.5129 us
    "settle_ramp1us_pct": (100 * math.exp(-3.82), 100 * math.exp(-3.80)),
    "t90_ramp1ms_us": 1002.0 + 5.0 * LN10 - 1000.0,    # 13.5129 us
    "settle_ramp1ms_pct": (100 * math.exp(-3.604), 100 * math.exp(-3.60)),
    "t90_zero_us": 2.0 + 5.0 * LN10,                   # 13.5129 us
    "settle_zero_pct": (100 * math.exp(-3.62), 100 * math.exp(-3.60)),
}


def test_t90_rise_smallest_last(tmp_path):
    figs = run_deck("startup.sp", "startup_rise_slowest_last.spice", tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, RISE_HAND))


def test_t90_rise_smallest_first(tmp_path):
    figs = run_deck("startup.sp", "startup_rise_slowest_first.spice", tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, RISE_HAND))


# Fixture startup_rise_by_code.spice: every output rises as w above with tau = 3 us + 0.1 us x code
# (3.0, 4.6 and 6.1 us at codes 0, 16 and 31) and I_op (1 + code/31). t90 and settle follow as in
# RISE_HAND with that tau. An I_op taken at another code would settle the ratios away from 1.
#   code  tau     t90 run 1   runs 2, 3   settle run 1            run 2                run 3
#   0     3.0 us   7.9078 us   8.9078 us   100 e^-(19 to 19.1)/3   e^-(18 to 18.02)/3   e^-(18 to 18.1)/3
#   16    4.6 us  11.5919 us  12.5919 us   (same with 4.6 us)
#   31    6.1 us  15.0457 us  16.0457 us   (same with 6.1 us)
BY_CODE_TAU_US = {0: 3.0, 16: 4.6, 31: 6.1}


def by_code_hand():
    hand = {name: {} for name in STARTUP_FIGURES}
    for code, tau in BY_CODE_TAU_US.items():
        hand["t90_ramp1us_us"][code] = 2.0 + tau * LN10 - 1.0
        hand["t90_ramp1ms_us"][code] = 2.0 + tau * LN10
        hand["t90_zero_us"][code] = 2.0 + tau * LN10
        hand["settle_ramp1us_pct"][code] = (100 * math.exp(-19.1 / tau), 100 * math.exp(-19.0 / tau))
        hand["settle_ramp1ms_pct"][code] = (100 * math.exp(-18.02 / tau), 100 * math.exp(-18.0 / tau))
        hand["settle_zero_pct"][code] = (100 * math.exp(-18.1 / tau), 100 * math.exp(-18.0 / tau))
    return hand


def test_t90_follows_the_code(tmp_path):
    figs = run_deck("startup.sp", "startup_rise_by_code.spice", tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, by_code_hand()))


# --------------------------------------------------------------------------------------------
# case 3: up before the ramp's end


def test_t90_zero_when_up_before_ramp_end(tmp_path):
    # Fixture startup_up_before_ramp_end.spice: w_k = 1 - exp(-t/tau_k), slowest IOUT5 with
    # tau = 0.30 us. Run 1: the ratio (t/1 us)(1 - exp(-t/0.30 us)) is 0.95 x 0.958 = 0.910 at
    # 0.95 us, above 0.9 before the ramp's end (1 us) and rising: t90 = 0. Run 2: the ratio
    # passes 0.9 near 0.9 ms, before the 1 ms ramp's end, and rises: t90 = 0. Run 3 (VDD steady,
    # the ratio starts at 1 in the operating point, then follows w_5): crossing at
    # 0.30 us x ln 10 = 0.6908 us. Settle: 100 exp(-20 us/0.30 us) = 100 e^-67, i.e. 0 %.
    # (The crossing is interpolated linearly between midpoints at most 10 ns apart; on this
    # exponential the chord's error is under 1 ns, far inside the 1 %.) The bench's rshunt of
    # 1e12 ohm on every node moves an output by about 1e-6 of itself, so settle reads up to 1e-4 %.
    hand = {
        "t90_ramp1us_us": 0.0,
        "settle_ramp1us_pct": (0.0, SHUNT_PCT),
        "t90_ramp1ms_us": 0.0,
        "settle_ramp1ms_pct": (0.0, SHUNT_PCT),
        "t90_zero_us": 0.30 * LN10,                    # 0.6908 us
        "settle_zero_pct": (0.0, SHUNT_PCT),
    }
    figs = run_deck("startup.sp", "startup_up_before_ramp_end.spice", tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, hand))


# Zero-state run in which the smallest ratio is never below 0.9 (a core whose .ic did not reach
# its gate nets). Runs 1, 2: the ratio (VDD/1.2 V) w passes 0.9
# during the ramp (near 0.9 us and 0.9 ms) and stays above: t90 = 0. Run 3: VDD is steady at
# 1.2 V, the ratio starts at 1 and is never below 0.9: t90 reads 0 when the output
# was there before, so t90_zero = 0.
#  startup_never_below.spice: w = 0.98 + 0.02 exp(-t/5 us); settle |w - 1| = 0.02 (1 - e^(-t/5 us)),
#    largest at the run's end (t >= 200 us): 2 (1 - e^-40) = 2.0000 % in all three runs.
#  startup_flat_from_zero.spice: w = 1; settle 0 % in all three runs.
# the largest settle the benches' rshunt of 1e12 ohm leaves on a flat output, in %
SHUNT_PCT = 1e-4
NEVER_BELOW_T90 = {"t90_ramp1us_us": 0.0, "t90_ramp1ms_us": 0.0, "t90_zero_us": 0.0}


@pytest.mark.parametrize(
    "fixture_name, settle_hand",
    [("startup_never_below.spice", 2.0), ("startup_flat_from_zero.spice", (0.0, SHUNT_PCT))],
    ids=["droop_2pct", "flat"],
)
def test_t90_zero_state_never_below(tmp_path, fixture_name, settle_hand):
    hand = dict(NEVER_BELOW_T90)
    for name in ("settle_ramp1us_pct", "settle_ramp1ms_pct", "settle_zero_pct"):
        hand[name] = settle_hand
    figs = run_deck("startup.sp", fixture_name, tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, hand))


# --------------------------------------------------------------------------------------------
# case 4: collapse after the ramp (design review, second round, case 1)


def test_collapse_after_ramp(tmp_path):
    # Fixture startup_collapse.spice: the ratio passes 0.9 before each ramp's end (0.9 us in run 1,
    # 950 us in run 2, at t = 0 in run 3), then falls at 5 us (runs 1, 3) or 1005 us (run 2) as
    # 0.3 + 0.7 exp(-(t - t_f)/1 us) and is still below 0.9 at the last point. t90 = the run length
    # after the ramp: 201 - 1 = 200 us, 1200 - 1000 = 200 us, 200 - 0 = 200 us, above the 20 us
    # limit. Settle: |0.3 - 1| = 70 % (the tail 70 e^-15 is below 3e-5 %).
    hand = {
        "t90_ramp1us_us": 200.0,
        "settle_ramp1us_pct": 70.0,
        "t90_ramp1ms_us": 200.0,
        "settle_ramp1ms_pct": 70.0,
        "t90_zero_us": 200.0,
        "settle_zero_pct": 70.0,
    }
    figs = run_deck("startup.sp", "startup_collapse.spice", tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, hand))
    for name in ("t90_ramp1us_us", "t90_ramp1ms_us", "t90_zero_us"):
        assert all(v > T90_LIMIT_US for v in figs[name]), f"{name} must fail the 20 us row at every code"


def test_a_core_that_never_turns_on(tmp_path):
    # Fixture startup_dead.spice: the outputs carry nothing in any transient. Every t90 reads the
    # run's length after its ramp, 200 us, and every settle 100 %; the 1 ms ramp's first pass
    # finds no turn-on and is kept as the run, so its file still spans 0 to 1.2 ms.
    hand = {
        "t90_ramp1us_us": 200.0,
        "settle_ramp1us_pct": 100.0,
        "t90_ramp1ms_us": 200.0,
        "settle_ramp1ms_pct": 100.0,
        "t90_zero_us": 200.0,
        "settle_zero_pct": 100.0,
    }
    figs = run_deck("startup.sp", "startup_dead.spice", tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, hand))
    log = (tmp_path / "startup_dead" / "ngspice.stdout").read_text()
    assert log.count("does not turn on") == len(CODES), "run 2 kept a first pass that turned on"


# --------------------------------------------------------------------------------------------
# case 5: wrong high state


def test_wrong_high_state(tmp_path):
    # Fixture startup_high_state.spice: the operating point gives I_op; the transient gives
    # w = 1.5 (1 - exp(-t/4 us)). The ratio 1.5 (1 - e^(-t/4 us)) = 0.9 at t = 4 us ln 2.5 =
    # 3.6652 us. Run 1: at the ramp's end the ratio is 1.5 (1 - e^-0.25) = 0.33, so the crossing is
    # at 3.6652 us: t90 = 2.6652 us. Run 2: (t/1 ms) 1.5 passes 0.9 near 0.6 ms, before the
    # ramp's end, and rises: t90 = 0. Run 3: t90 = 3.6652 us. Settle: |1.5 - 1| = 50 % in all runs,
    # which fails a 10 % limit while every t90 passes 20 us.
    hand = {
        "t90_ramp1us_us": 4.0 * LN2_5 - 1.0,            # 2.6652 us
        "settle_ramp1us_pct": 50.0,
        "t90_ramp1ms_us": 0.0,
        "settle_ramp1ms_pct": 50.0,
        "t90_zero_us": 4.0 * LN2_5,                     # 3.6652 us
        "settle_zero_pct": 50.0,
    }
    figs = run_deck("startup.sp", "startup_high_state.spice", tmp_path, STARTUP_FIGURES)
    compare(startup_rows(figs, hand))
    for name in ("settle_ramp1us_pct", "settle_ramp1ms_pct", "settle_zero_pct"):
        assert all(v > SETTLE_LIMIT_PCT for v in figs[name]), f"{name} must fail a 10 % limit at every code"
    for name in ("t90_ramp1us_us", "t90_ramp1ms_us", "t90_zero_us"):
        assert all(v <= T90_LIMIT_US for v in figs[name]), f"{name} is small in this fixture"


# --------------------------------------------------------------------------------------------
# case 6: garbled fixture


@pytest.mark.parametrize(
    "deck_name, expected",
    [("supply.sp", SUPPLY_FIGURES), ("line.sp", LINE_FIGURES), ("startup.sp", STARTUP_FIGURES)],
    ids=["supply", "line", "startup"],
)
def test_garbled_fixture_voids_run(tmp_path, deck_name, expected):
    # Fixture garbled_no_bias_core.spice defines bias_kore, not bias_core: the deck's XDUT has no
    # subcircuit. ngspice must report an error or print no figure, and run_deck must raise.
    with pytest.raises(BenchError) as info:
        run_deck(deck_name, "garbled_no_bias_core.spice", tmp_path, expected)
    message = str(info.value)
    print(f"\n{deck_name}: BenchError: {message}")
    assert ("ngspice exited" in message or "ngspice printed errors" in message
            or "no figure printed" in message), message
    stdout = (tmp_path / "garbled_no_bias_core" / "ngspice.stdout").read_text()
    assert not any(
        (m := FIGURE_RE.match(line)) and m.group(1) in expected for line in stdout.splitlines()
    ), "a garbled run printed a figure"


# --------------------------------------------------------------------------------------------
# case 7: a gate net outside the rails


def rail_limit_mv():
    config = tomllib.loads((ROOT / "signoff" / "bias_core.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"] == "startup.rail_excursion_mv"]
    assert len(rows) == 1, "one row holds startup.rail_excursion_mv"
    return rows[0]["max"]


@pytest.mark.parametrize(
    "fixture_name, hand_mv, fails",
    [("startup_excursion_1v.spice", 1000.0, True), ("startup_excursion_20mv.spice", 20.0, False)],
    ids=["1V_above", "20mV_above"],
)
def test_rail_excursion(tmp_path, fixture_name, hand_mv, fails):
    # pcas sits at VDD + a from 10 to 12 us, a = 1 V or 20 mV, and nd 0.3 V or 10 mV below VSS
    # from 30 to 32 us; the flat tops last 1.9 us, far longer than the largest step (20 ns),
    # so each run samples them. Each run at each code reads 1000 a mV: 1000 mV fails the row,
    # 20 mV passes.
    figs = run_deck("startup.sp", fixture_name, tmp_path, STARTUP_ALL)
    values = figs["rail_excursion_mv"]
    compare([(f"rail_excursion_mv code {CODES[k // 3]} run {k % 3 + 1}", v, hand_mv, "mV")
             for k, v in enumerate(values)])
    limit = rail_limit_mv()
    assert all((v > limit) == fails for v in values), f"{values} against the {limit} mV row"


# --------------------------------------------------------------------------------------------
# case 8: a false root of the core resistor's body, nr far outside the rails


SOLVE_OP = BENCHES / "solve_op.inc"


def probe_deck(nr_v):
    """A core whose nr is forced to nr_v, solved by the benches' include."""
    return "\n".join([
        "* nr forced by a source, which no re-solve moves",
        ".param vdd=1.2 vnr=0",
        "VDD vdd 0 {vdd}",
        ".subckt core top",
        "Vnr nr 0 {vnr}",
        "Rload top 0 1meg",
        ".ends core",
        "XDUT vdd core",
        f".param vnr={nr_v!r}",
        ".control",
        'set point = "the probe"',
        f'.include "{SOLVE_OP}"',
        "let probe_nr = v(xdut.nr)",
        "print probe_nr",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize(
    "nr_v, passes",
    [(VDD_V + 0.201, False), (VDD_V + 0.199, True), (-0.201, False), (-0.199, True), (9.6e7, False)],
    ids=["above_vdd_out", "above_vdd_in", "below_vss_out", "below_vss_in", "far"],
)
def test_the_include_fails_a_point_outside_the_rails(tmp_path, nr_v, passes):
    from sentrim import ngspice

    check_environment()
    if passes:
        found = ngspice.run(probe_deck(nr_v), tmp_path, NGSPICE_TIMEOUT_S)
        assert found["probe_nr"] == pytest.approx([nr_v])
        assert "solved again" not in (tmp_path / "run.log").read_text()
        return
    with pytest.raises(ngspice.RunError, match=r"exited 1: error: the probe: nr at \S+ V after both re-solves"):
        ngspice.run(probe_deck(nr_v), tmp_path, NGSPICE_TIMEOUT_S)
    log = (tmp_path / "run.log").read_text()
    assert "the probe: nr at" in log and "solved again with itl1 at 1000" in log
    assert "solved again with gmin at 1e-15" in log and "probe_nr =" not in log


NR_RAILS = BENCHES / "nr_rails.inc"


def sweep_deck(peak_v):
    """A DC sweep whose nr passes through peak_v at one point, held by the rails include."""
    return "\n".join([
        "* nr follows a swept source",
        ".param vdd=1.2",
        "VDD vdd 0 {vdd}",
        ".subckt core top",
        "Vnr nr 0 0",
        "Rload top 0 1meg",
        ".ends core",
        "XDUT vdd core",
        ".control",
        f"dc v.xdut.vnr 0.1 {peak_v!r} {(peak_v - 0.1) / 4!r}",
        'set point = "the sweep"',
        f'.include "{NR_RAILS}"',
        "let sweep_top = vecmax(v(xdut.nr))",
        "print sweep_top",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("peak_v, passes", [(VDD_V + 0.201, False), (VDD_V + 0.199, True),
                                             (-0.201, False), (-0.199, True)],
                         ids=["above_vdd_out", "above_vdd_in", "below_vss_out", "below_vss_in"])
def test_the_rails_include_fails_a_sweep_that_leaves_the_rails(tmp_path, peak_v, passes):
    from sentrim import ngspice

    check_environment()
    if passes:
        found = ngspice.run(sweep_deck(peak_v), tmp_path, NGSPICE_TIMEOUT_S)
        assert found["sweep_top"] == pytest.approx([max(peak_v, 0.1)])
        return
    with pytest.raises(ngspice.RunError, match=r"exited 1: error: the sweep: nr up to"):
        ngspice.run(sweep_deck(peak_v), tmp_path, NGSPICE_TIMEOUT_S)


def test_both_includes_hold_the_measures_margin():
    from sentrim import measure

    margin = f"{measure.RAIL_MARGIN_V:g}"
    for path in (SOLVE_OP, NR_RAILS):
        text = path.read_text()
        above = re.findall(r"(?:> v\(vdd\) \+ |nr_above > )([0-9.]+)", text)
        below = re.findall(r"< -([0-9.]+)", text)
        assert above and below, f"{path.name}: no bound found"
        bounds = set(above) | set(below)
        assert bounds == {margin}, f"{path.name}: {bounds} against {margin} V"


def test_a_deck_without_nr_fails(tmp_path):
    from sentrim import ngspice

    check_environment()
    deck = probe_deck(0.12).replace("Vnr nr 0 {vnr}", "Vnr nq 0 {vnr}")
    with pytest.raises(ngspice.RunError, match=r"xdut\.nr"):
        ngspice.run(deck, tmp_path, NGSPICE_TIMEOUT_S)


def test_a_code_on_a_false_root_fails_the_supply_bench(tmp_path):
    # Fixture supply_false_root_code_12.spice holds nr at 9.6e7 V at code 12 whatever the solver does
    with pytest.raises(BenchError, match="ngspice exited 1") as info:
        run_deck("supply.sp", "supply_false_root_code_12.spice", tmp_path, SUPPLY_FIGURES)
    found = re.search(r"error: code 12: nr at (\S+) V after both re-solves", str(info.value))
    assert found and float(found.group(1)) == pytest.approx(9.6e7), str(info.value)
    log = (tmp_path / "supply_false_root_code_12" / "ngspice.stdout").read_text()
    assert re.search(r"^code 12: nr at \S+ V, solved again with itl1 at 1000$", log, re.MULTILINE)
    assert "code 11: nr at" not in log and "idd_ua =" not in log


def test_a_false_root_in_the_ramp_fails_the_line_bench(tmp_path):
    # Fixture line_false_root_on_ramp.spice: nr jumps to 4e8 V once VDD passes 1.3 V
    with pytest.raises(BenchError, match="ngspice exited 1") as info:
        run_deck("line.sp", "line_false_root_on_ramp.spice", tmp_path, LINE_FIGURES)
    assert "error: the ramp: nr up to" in str(info.value)


def test_startup_deck_writes_each_codes_nr(tmp_path):
    run_deck("startup.sp", "startup_flat_from_zero.spice", tmp_path, STARTUP_ALL)
    for code in CODES:
        lines = (tmp_path / "startup_flat_from_zero" / f"startup_op_c{code}.txt").read_text().split()
        assert lines[1] == "nr" and abs(float(lines[3])) < 1e-6, lines
