"""Tests of sentrim.ngspice: headers, runs, the pool and the resistor map."""

import io
import os
import re
import shutil
import threading
import time
from pathlib import Path

import pytest

from sentrim import decks, ngspice, spec
from sentrim.ngspice import HeaderError, NetlistError, RunError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).resolve().parent / "fixtures"
LIBRARY = Path("sky130A") / "libs.tech" / "ngspice"
XHIGH_MODEL = Path("sky130A") / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__res_xhigh_po.model.spice"
TABLE = spec.load("signoff/bias_core.toml", ROOT)
TIMEOUT_S = 600
TEST_CURRENT_A = 1e-6

# (w, l) in um of the test resistors
RESISTORS = ((0.35, 15.9), (0.35, 5.0), (0.69, 10.0), (1.41, 20.0))


def check_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the headers load the kit's ngspice library", pytrace=False)
    if not (Path(pdk_root) / LIBRARY / "sky130.lib.spice").is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: no {LIBRARY}/sky130.lib.spice", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)


def resistor_deck(header_text, resistors=RESISTORS):
    lines = ["* res_xhigh_po test resistors, 1 uA each, terminal b and the body on 0", header_text]
    prints = []
    for k, (w, l) in enumerate(resistors):
        lines.append(f"I{k} 0 n{k} {TEST_CURRENT_A!r}")
        lines.append(f"X{k} n{k} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}")
        prints += [f"let r{k}_ohm = v(n{k})/{TEST_CURRENT_A!r}", f"print r{k}_ohm"]
    return "\n".join(lines + [".control", "op", *prints, ".endc", ".end", ""])


def reset_deck(header_text):
    """One nfet_01v8_lvt diode at 0.6 V read before and after a reset."""
    return "\n".join([
        "* one device across a reset", header_text,
        "XM d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "VD d 0 0.6",
        ".control", "op", "let id_na = -1e9*i(vd)", "print id_na", "reset", "op",
        "let id_na = -1e9*i(vd)", "print id_na", ".endc", ".end", ""])


def headroom_deck():
    deck_path = ROOT / "benches" / "headroom.sp"
    schematic = ROOT / "netlist" / "bias_core.spice"
    tt = TABLE.corner("tt")
    return decks.compose_deck(deck_path.read_text(), deck_path, ngspice.header(tt, 27), schematic,
                              schematic, tt)


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    """The runs that load the kit, all in one pool, a load of the ngspice library each."""
    check_environment()
    base = tmp_path_factory.mktemp("kit_runs")
    mismatch = ngspice.header(TABLE.corner("ss_rhigh"), 27, seed=11)
    decks = {
        "ss_rhigh": resistor_deck(ngspice.header(TABLE.corner("ss_rhigh"), 27)),
        # the ss corner keeps the typical resistor: the header that drops the high resistor
        "ss": resistor_deck(ngspice.header(TABLE.corner("ss"), 27)),
        "tt_m40": resistor_deck(ngspice.header(TABLE.corner("tt"), -40), RESISTORS[:1]),
        "tt_27": resistor_deck(ngspice.header(TABLE.corner("tt"), 27), RESISTORS[:1]),
        "tt_85": resistor_deck(ngspice.header(TABLE.corner("tt"), 85), RESISTORS[:1]),
        "headroom": headroom_deck(),
        "mismatch": reset_deck(mismatch),
        "mismatch_without_seed": reset_deck(re.sub(r"^\.option seed=\d+\n", "", mismatch, flags=re.MULTILINE)),
    }
    temps = {"tt_m40": -40, "tt_85": 85}

    def job(name, text):
        folder = base / name
        return ngspice.Job(name, folder,
                           lambda: ngspice.run(text, folder, TIMEOUT_S, expect_temp_c=temps.get(name, 27)))

    outcomes = ngspice.pool([job(name, text) for name, text in decks.items()])
    return {outcome.job.name: outcome for outcome in outcomes}


def figures(kit_runs, name):
    outcome = kit_runs[name]
    if outcome.failed:
        pytest.fail(f"the {name} run failed: {outcome.error}", pytrace=False)
    return outcome.figures


# ---- hand calculation of res_xhigh_po from the kit's model file ----

def hand_ohm(w, l, var_mult):
    """R in ohm of res_xhigh_po w x l um at 27 C, by the kit's sky130_fd_pr__res_xhigh_po.model.spice."""
    # leff = l - 0.0592 and weff = w - 0.056
    leff = l - 0.0592
    weff = w - 0.056
    # the effective width of both formulas, we = weff - 0.0672 max(0.69 - w, 0)
    we = weff - 0.0672 * max(0.69 - w, 0.0)
    # rbody0 = rsheet leff / we with rsheet = 2000, so 2000 N for N = leff / we squares
    squares = leff / we
    # rhead0 = 188.2 / (we + 1.41), one head of the two in series
    rhead0 = 188.2 / (we + 1.41)
    # body and heads each times (1 + var_mult), var_mult = 0.15 at res_high and 0 at res_typical,
    # so 2300 N plus the heads at res_high
    # The tc terms are taken about TNOM = 27 C and carry nothing at 27 C. The body's voltage terms
    # stay under 1e-4 of R at 1 uA. At w 0.35, l 15.9 and V = 0.135 V, bq2 V Efac is
    # 1.304 x 0.135 x 0.0366 = 0.0064, and bp2 (sqrt(1 + 0.0064^2) - 1) = -2.5e-6.
    # Worked case, w 0.35, l 15.9 at res_high
    #   leff = 15.8408, we = 0.294 - 0.0672 x 0.34 = 0.271152, N = 58.4204
    #   2300 N = 134367 ohm, rhead0 = 188.2 / 1.681152 = 111.947 ohm
    #   heads 2 x 1.15 x 111.947 = 257.5 ohm, R = 134624 ohm
    return 2000 * (1 + var_mult) * squares + 2 * rhead0 * (1 + var_mult)


def test_hand_calculation_matches_the_worked_case():
    assert hand_ohm(0.35, 15.9, 0.15) == pytest.approx(134624, rel=1e-4)


def test_the_model_file_holds_the_formulas_of_the_hand_calculation():
    check_environment()
    text = (Path(os.environ["PDK_ROOT"]) / XHIGH_MODEL).read_text()
    for formula in ("rsheet = 2000.0", "leff = {l-0.0592}", "weff = {w-0.056}",
                    "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                    "rbody0 = {rsheet*leff/(weff-0.0672*max(0.69-w,0))}",
                    "rhead = {rhead0*(1+sky130_fd_pr__res_xhigh_po__var_mult)",
                    "rbody = {rbody0*(1+sky130_fd_pr__res_xhigh_po__var_mult)"):
        assert formula in text, formula
    lin = (Path(os.environ["PDK_ROOT"]) / LIBRARY / "r+c" / "res_high__cap_high__lin.spice").read_text()
    assert re.search(r"sky130_fd_pr__res_xhigh_po__var_mult\s*=\s*0\.15\b", lin)


def within(measured, expected, rel):
    return abs(measured / expected - 1) <= rel


def test_ss_rhigh_reads_2300_ohm_a_square_plus_heads(kit_runs):
    # The kit's corners/ss.spice includes ../../../libs.ref files by relative path. This run, in a
    # folder far from the kit, fails on "Could not find include file" unless they resolve.
    found = figures(kit_runs, "ss_rhigh")
    for k, (w, l) in enumerate(RESISTORS):
        measured = found[f"r{k}_ohm"][0]
        expected = hand_ohm(w, l, 0.15)
        assert within(measured, expected, 0.01), f"w {w} l {l}: {measured:.1f} ohm, hand {expected:.1f} ohm"


def test_a_header_with_the_typical_resistor_fails_the_ss_rhigh_comparison(kit_runs):
    found = figures(kit_runs, "ss")
    for k, (w, l) in enumerate(RESISTORS):
        measured = found[f"r{k}_ohm"][0]
        assert not within(measured, hand_ohm(w, l, 0.15), 0.01)
        # 2000 ohm a square, the typical resistor, 13 % below
        assert within(measured, hand_ohm(w, l, 0.0), 0.01)


def test_the_resistor_drifts_with_temperature_at_tt(kit_runs):
    r_cold = figures(kit_runs, "tt_m40")["r0_ohm"][0]
    r_room = figures(kit_runs, "tt_27")["r0_ohm"][0]
    r_hot = figures(kit_runs, "tt_85")["r0_ohm"][0]
    assert r_hot < r_room < r_cold
    # tc1 = -1.47e-3 and tc2 = 2.7e-6 on the body's instance line, about 27 C
    #   at -40 C, 1 + 1.47e-3 x 67 + 2.7e-6 x 67^2 = 1.1106
    #   at 85 C, 1 - 1.47e-3 x 58 + 2.7e-6 x 58^2 = 0.9238
    # The heads, 0.2 % of R at 0.35/15.9, drift less. The combined library reads flat within 0.01 %.
    assert within(r_cold / r_room, 1.1106, 0.005)
    assert within(r_hot / r_room, 0.9238, 0.005)


def test_iout0_at_tt_27c_agrees_with_signoff(kit_runs):
    fixture = (FIXTURES / "signoff_tt_headroom.txt").read_text()
    assert fixture.startswith("# made by `signoff sim signoff/bias_core.toml headroom --schematic --corner tt`")
    theirs = ngspice.parse_values("\n".join(line for line in fixture.splitlines() if not line.startswith("#")
                                            and not line.startswith("headroom tt:")), "fixture")
    ours = figures(kit_runs, "headroom")
    assert len(theirs["iout_na"]) == 1 and len(ours["iout_na"]) == 1
    assert within(ours["iout_na"][0], theirs["iout_na"][0], 0.01), (ours["iout_na"], theirs["iout_na"])


# ---- header text ----

def library():
    check_environment()
    return Path(os.environ["PDK_ROOT"]) / LIBRARY


def section_lines(process):
    """The .param and .include lines of a section of sky130.lib.spice, in its order."""
    text = (library() / "sky130.lib.spice").read_text()
    body = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.MULTILINE | re.DOTALL).group(1)
    return [line for line in body.splitlines() if line.startswith((".param", ".include"))]


def absolute(lines):
    out = []
    for line in lines:
        match = re.match(r'\.include "(.*)"$', line)
        out.append(f'.include "{library() / match.group(1)}"' if match else line)
    return out


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_section_header_holds_the_kit_section(process):
    text = ngspice.header(TABLE.corner(process), 27)
    lines = [line for line in text.splitlines() if line.startswith((".param", ".include"))]
    assert lines == absolute(section_lines(process))
    assert ".temp 27\n" in text
    assert ".option seed" not in text and ".param mc_mm_switch=0\n" in text
    assert not any(line.startswith(".lib") for line in text.splitlines())


def test_a_section_the_library_lacks_fails(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text(".lib tt\n.param mc_mm_switch=0\n.endl tt\n")
    assert ngspice.section_lines(tmp_path / "sky130.lib.spice", "tt") == [".param mc_mm_switch=0"]
    with pytest.raises(HeaderError, match="no section"):
        ngspice.section_lines(tmp_path / "sky130.lib.spice", "nokit")
    (tmp_path / "sky130.lib.spice").write_text(".lib tt\n.param mc_mm_switch=0\n")
    with pytest.raises(HeaderError, match="no .endl"):
        ngspice.section_lines(tmp_path / "sky130.lib.spice", "tt")
    (tmp_path / "sky130.lib.spice").write_text(".lib tt\n.model nokit nmos\n.endl tt\n")
    with pytest.raises(HeaderError, match="cannot read"):
        ngspice.section_lines(tmp_path / "sky130.lib.spice", "tt")


@pytest.mark.parametrize("name", ["ss_rhigh", "ss_rlow", "ff_rhigh", "ff_rlow"])
def test_crossing_header_holds_what_the_kit_section_holds(name):
    corner = TABLE.corner(name)
    expected = []
    for line in section_lines(corner.process):
        line = line.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        match = re.match(r'\.include "(.*)"$', line)
        expected.append(f'.include "{library() / match.group(1)}"' if match else line)
    text = ngspice.header(corner, 85)
    lines = [line for line in text.splitlines() if line.startswith((".param", ".include"))]
    assert lines == expected
    assert text.rstrip().endswith(".temp 85")
    assert ".lib" not in text


def test_mismatch_header():
    tt = TABLE.corner("tt")
    text = ngspice.header(tt, 27, seed=11)
    lines = [line for line in text.splitlines() if line.startswith((".param", ".include"))]
    assert lines == absolute(section_lines("tt_mm"))
    assert ".option seed=11\n" in text
    assert ngspice.header(tt, 27, seed=11) == text
    assert ngspice.header(tt, 27, seed=12) != text
    crossing = ngspice.header(TABLE.corner("ss_rhigh"), 27, seed=11)
    assert ".param mc_mm_switch=1\n" in crossing and ".option seed=11\n" in crossing


def test_a_mismatch_sample_holds_across_a_reset_only_with_its_seed(kit_runs):
    held = figures(kit_runs, "mismatch")["id_na"]
    redrawn = figures(kit_runs, "mismatch_without_seed")["id_na"]
    assert len(held) == 2 and held[0] == held[1]
    assert len(redrawn) == 2 and redrawn[0] != redrawn[1]


def test_header_errors(monkeypatch, tmp_path):
    tt = TABLE.corner("tt")
    for bad in (spec.Corner("bad", "nokit", 1.2, 27),
                spec.Corner("bad", "ss", 1.2, 27, res="nokit", cap="nokit"),
                spec.Corner("bad", "ss", 1.2, 27, cap="high")):
        with pytest.raises(HeaderError):
            ngspice.header(bad, 27)
    with pytest.raises(HeaderError):
        ngspice.header(tt, 27, seed=-1)
    with pytest.raises(HeaderError):
        ngspice.header(tt, float("nan"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(HeaderError, match="does not exist"):
        ngspice.header(tt, 27)
    with pytest.raises(HeaderError, match="does not exist"):
        ngspice.header(TABLE.corner("ss_rhigh"), 27)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(HeaderError, match="PDK_ROOT is not set"):
        ngspice.header(tt, 27)


# ---- the resistor map ----

def test_resistor_map_rewrites_a_fixed_width_cell():
    text, count = ngspice.map_resistors("X0 nr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=15.9\n")
    assert (text, count) == ("X0 nr VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=15.9\n", 1)


@pytest.mark.parametrize("cell, width", [("0p35", "0.35"), ("0p69", "0.69"), ("1p41", "1.41"),
                                         ("2p85", "2.85"), ("5p73", "5.73")])
def test_resistor_map_keeps_l_and_mult(cell, width):
    text, count = ngspice.map_resistors(f"X7 a b VSS sky130_fd_pr__res_xhigh_po_{cell} l=20 mult=2\n")
    assert (text, count) == (f"X7 a b VSS sky130_fd_pr__res_xhigh_po w={width} l=20 mult=2\n", 1)


def test_resistor_map_leaves_other_lines():
    lines = ("XR1 nr VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=15.9\n"
             "X1 s0 ncas IOUT0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1\n"
             "* X0 was sky130_fd_pr__res_xhigh_po_0p35 l=15.9\n")
    assert ngspice.map_resistors(lines) == (lines, 0)


def test_resistor_map_refuses_a_width_on_a_fixed_width_cell():
    with pytest.raises(NetlistError):
        ngspice.map_resistors("X0 a b VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=15.9\n")


# ---- runs without the kit ----

def plain_deck(control, circuit="V1 a 0 1\nR1 a 0 1k"):
    return f"* plain\n{circuit}\n.control\n{control}\n.endc\n.end\n"


def run_plain(tmp_path, control, **options):
    check_environment()
    return ngspice.run(plain_deck(control), tmp_path / "run", options.pop("timeout_s", 60), **options)


def test_run_returns_every_value_printed(tmp_path):
    found = run_plain(tmp_path, "op\nlet x = v(a)\nprint x\nlet x = 2*v(a)\nprint x",
                      expect_temp_c=27)
    assert found == {"x": [1.0, 2.0]}
    folder = tmp_path / "run"
    assert (folder / ".spiceinit").read_text().splitlines() == list(ngspice.SPICEINIT)
    assert "x = 1.0000000000e+00" in (folder / "run.log").read_text()


@pytest.mark.parametrize("control, circuit, words", [
    ("op\nfoo", None, "no such command"),
    ("op", "V1 a 0 1\nM1 a a 0 0 nomodel w=1u l=1u", "could not find a valid modelname"),
    ("op", '.include "nokit.spice"\nV1 a 0 1\nR1 a 0 1k', "exited 1"),
    ("op\necho \"vx = 1.2.3\"", None, "does not parse"),
    ("op\necho \"vx = nan\"", None, "not finite"),
    ("op\necho \"vx = inf\"", None, "not finite"),
    # a DC solution that every fallback missed, as ngspice words it
    ("op\necho \"Warning: source stepping failed\"", None, "source stepping failed"),
])
def test_run_errors(tmp_path, control, circuit, words):
    check_environment()
    deck = plain_deck(control, circuit) if circuit else plain_deck(control)
    with pytest.raises(RunError, match=re.escape(words)):
        ngspice.run(deck, tmp_path / "run", 60)


def test_run_time_out(tmp_path):
    with pytest.raises(RunError, match="did not finish in 1 s"):
        ngspice.run(plain_deck("tran 1p 1m", "V1 a 0 sin(0 1 1meg)\nR1 a 0 1k"), tmp_path / "run", 1)


def test_run_temperature_that_did_not_take(tmp_path):
    with pytest.raises(RunError, match="not 27 C"):
        ngspice.run(plain_deck("op\nprint v(a)", "V1 a 0 1\nR1 a 0 1k\n.temp 50"), tmp_path / "run", 60,
                    expect_temp_c=27)


# ---- the pool ----

def test_pool_reports_a_failed_job_with_its_folder(tmp_path):
    def fail():
        raise RunError("ngspice exited 1")

    def crash():
        raise KeyError("x")

    jobs = [ngspice.Job("good", tmp_path / "good", lambda: {"x": [1.0]}),
            ngspice.Job("bad", tmp_path / "bad", fail),
            ngspice.Job("crash", tmp_path / "crash", crash)]
    outcomes = ngspice.pool(jobs, 2)
    assert [o.job.name for o in outcomes] == ["good", "bad", "crash"]
    assert not outcomes[0].failed and outcomes[0].figures == {"x": [1.0]}
    assert outcomes[1].failed and outcomes[1].job.folder == tmp_path / "bad"
    assert outcomes[2].failed and "KeyError" in outcomes[2].error


def test_pool_runs_at_most_its_workers_at_once():
    lock = threading.Lock()
    running, peak = [0], [0]

    def work():
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return {}

    ngspice.pool([ngspice.Job(str(k), Path(f"job{k}"), work) for k in range(8)], 3)
    assert peak[0] == 3


def test_pool_refuses_two_jobs_in_one_folder(tmp_path):
    jobs = [ngspice.Job(name, tmp_path / "shared", lambda: {}) for name in ("a", "b")]
    with pytest.raises(ValueError, match="share one folder"):
        ngspice.pool(jobs, 2)


class _Stream(io.StringIO):
    def __init__(self, live):
        super().__init__()
        self.live = live

    def isatty(self):
        return self.live


@pytest.mark.parametrize("live", [False, True])
def test_progress_counts_every_job_and_its_failures(live):
    stream = _Stream(live)
    bar = ngspice.Progress("tables", 20, stream)
    for k in range(20):
        bar.step(failed=k == 3)
    text = stream.getvalue()
    assert text.rstrip().endswith("20/20, 1 failed")
    assert ("#" * ngspice.Progress.WIDTH) in text
    if not live:
        assert len(text.splitlines()) == 11  # one line a tenth, and the first job


def test_pool_draws_its_progress_bar(tmp_path, capsys):
    jobs = [ngspice.Job(str(k), tmp_path / str(k), lambda: {}) for k in range(4)]
    ngspice.pool(jobs, 2, progress="runs")
    err = capsys.readouterr().err
    assert "runs [" in err and err.rstrip().endswith("4/4")
