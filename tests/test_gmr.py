"""Tests of benches/gmr.py: gm of the IOUT0 load times R of res_xhigh_po, at -40, 27 and 85 C.

Method: the script runs outside signoff, `python3 benches/gmr.py --header H --netlist N --vdd 1.2
--dir D` (no SIGNOFF_* variable set). It runs the trim search at 27 C (benches/trim.sp, all 32
codes in one ngspice process), then one ngspice process per temperature at that code. Its figures are checked
against a second simulation that does not use the bench's deck: the lone load pfet_01v8_lvt
(W 2 um, L 1 um) fed by an ideal sink equal to the IOUT0 current the bench measured, its VSG from
that operating point, its gm from a central difference dI/dVSG over +-1 mV at that VSG with the
drain held at the same voltage, times R = V/I of a lone res_xhigh_po (w 0.35, l 15.9) fed 1 uA.
One ngspice process holds the second simulation at all three temperatures, `option temp` between
them, and its log must show each analysis at its own temperature.

Cases:
0. The generated deck drives the TRIM inputs at the code it is given, from the deck's VDD. Code 19
   (10011) reads differently with its bits reversed, so a swapped bit order shows.
1. Committed netlist at tt (header: the kit's .lib line only): the three decks run, the script
   prints code, gm_r and gm_r_drift_pct, and gm_r at each temperature equals the second
   simulation's within 1 % (a factor of 2 in gm or R is far outside). The held code is the one
   that sentrim's search finds in the trim run's own table, and IOUT0 of the 27 C deck equals that
   table's IOUT0 at the code within 0.1 %, where one code away is about 2 %.
2. Fixture gmr_flat_1ua.spice (eight ideal 1.00 uA sinks) with a signoff-style header that holds
   its own `.temp 27`: VSG of the load at a fixed 1.00 uA must change with each deck's
   temperature (the deck's .temp overrides the header's), and the drift must be far above 5 %.
3. Garbled netlists: the script exits non-zero and prints no figure.
4. A missing input: exit 2 and no figure.

A missing PDK_ROOT or ngspice fails the test (never a skip).
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sentrim import trim

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gmr.py"
NETLIST = ROOT / "netlist" / "bias_core.spice"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
KIT_LIB = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
LIB_LINE = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
TEMPS = (-40, 27, 85)
TIMEOUT_S = 900
DRIFT_LIMIT_PCT = 5.0                  # the proposed row, gm_r_drift_pct <= 5 %
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

FIGURE_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FIGURES = ("code", "gm_r", "gm_r_drift_pct")


# --------------------------------------------------------------------------------------------
# helpers


def check_environment():
    """Fail (never skip) when the kit or ngspice is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the decks load "
                    "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.", pytrace=False)
    if not (Path(pdk_root) / KIT_LIB).is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: the kit's library {KIT_LIB} is not there.", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH.", pytrace=False)


def plain_env():
    """The environment without SIGNOFF_* (they would win over the options) or a start-up folder."""
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env["OMP_NUM_THREADS"] = "1"
    return env


def temp_tag(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        m = FIGURE_RE.match(line)
        if m and m.group(1) in FIGURES:
            found.setdefault(m.group(1), []).append(m.group(2))
    return found


def run_script(tmp_path, netlist, header_text, label, extra=None):
    """Run benches/gmr.py; returns (CompletedProcess, run folder)."""
    check_environment()
    folder = tmp_path / label
    folder.mkdir(parents=True, exist_ok=True)
    header = tmp_path / f"{label}_header.spice"
    header.write_text(header_text)
    args = [sys.executable, str(SCRIPT), "--header", str(header), "--netlist", str(netlist),
            "--vdd", "1.2", "--dir", str(folder)]
    proc = subprocess.run(args + (extra or []), cwd=ROOT, env=plain_env(), capture_output=True,
                          text=True, timeout=3 * TIMEOUT_S)
    (folder / "script.stdout").write_text(proc.stdout)
    (folder / "script.stderr").write_text(proc.stderr)
    return proc, folder


def run_ok(tmp_path, netlist, header_text, label):
    """A run that must succeed: returns (figures, gmr.json summary, folder)."""
    proc, folder = run_script(tmp_path, netlist, header_text, label)
    assert proc.returncode == 0, f"gmr.py exited {proc.returncode}: {proc.stderr.strip()}"
    found = figures_of(proc.stdout)
    figures = {}
    for name in FIGURES:
        assert len(found.get(name, [])) == 1, f"{name} printed {len(found.get(name, []))} times"
        figures[name] = float(found[name][0])
        assert math.isfinite(figures[name]), f"{name} = {found[name][0]} is not finite"
    summary = json.loads((folder / "gmr.json").read_text())
    log = (folder / "trim" / "run.log").read_text()
    assert re.search(r"Doing analysis at TEMP = 27\.0+ ", log), "the trim search ran elsewhere than 27 C"
    for t in TEMPS:
        log = (folder / f"gmr_{temp_tag(t)}" / "run.log").read_text()
        assert re.search(rf"Doing analysis at TEMP = {t}\.0+ ", log), f"deck at {t} C ran elsewhere"
    return figures, summary, folder


def ngspice(folder, name, text):
    """One ngspice -b run of a reference deck; returns {name: float} of its `name = value` lines."""
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / name).write_text(text)
    env = plain_env() | {"SPICE_USERINIT_DIR": str(init)}
    proc = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=TIMEOUT_S)
    (folder / (name + ".log")).write_text(proc.stdout + proc.stderr)
    bad = [line for line in (proc.stdout + proc.stderr).splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    assert proc.returncode == 0 and not bad, f"reference deck {name} failed: {bad[:3]}"
    values = {}
    for line in proc.stdout.splitlines():
        m = FIGURE_RE.match(line)
        if m:
            try:
                values[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                # other `name = text` lines of ngspice's log are not values; a reference value
                # that does not parse is missing here, and its use below raises KeyError
                continue
    return values


def reference_gm_r(folder, currents):
    """Second simulation at each temperature of currents ({temp_c: A}), one ngspice process.

    Circuit A: the load diode-connected, fed by an ideal sink of the current -> VSG; the lone
    resistor fed 1 uA -> R. Circuit B: a second lone load, its gate and drain held at VDD - VSG;
    gate stepped +-1 mV; gm = |dI| / 2 mV (the drain held, so gds does not enter).
    """
    first = next(iter(currents.values()))
    control = []
    for temp_c, current_a in currents.items():
        tag = temp_tag(temp_c)
        control += [
            f"option temp={temp_c}",
            f"alter ia = {current_a!r}",
            "op",
            f"let ref_vsg_{tag} = v(vdd) - v(ga)", f"let ref_r_{tag} = v(nrt)/1e-6",
            f"print ref_vsg_{tag}", f"print ref_r_{tag}",
            f"let gate = 1.2 - ref_vsg_{tag}",
            "alter vgh = gate",
            "alter vd = gate",
            "dc VG -1e-3 1e-3 1e-3",
            f"let ref_id_lo_{tag} = abs(i(vd)[0])", f"let ref_id_mid_{tag} = abs(i(vd)[1])",
            f"let ref_id_hi_{tag} = abs(i(vd)[2])",
            f"print ref_id_lo_{tag}", f"print ref_id_mid_{tag}", f"print ref_id_hi_{tag}",
        ]
    deck = "\n".join([
        f"* reference at {', '.join(f'{t} C' for t in currents)}", LIB_LINE,
        "VDD vdd 0 1.2",
        "* A, VSG of the load and R",
        "XA ga ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1",
        f"IA ga 0 {first!r}",
        "IRT 0 nrt 1e-6",
        "XRT nrt 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=15.9",
        "* B, the gate at VGH + VG so that the sweep of VG is the step alone",
        "XB db gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1",
        "VG gb gh 0",
        "VGH gh 0 0.6",
        "VD db 0 0.6",
        ".control", *control, ".endc", ".end", ""])
    found = ngspice(folder, "reference.sp", deck)
    # an op and a dc sweep a temperature, in the order of currents
    log = (folder / "reference.sp.log").read_text()
    ran = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+) ", log)]
    assert ran == [t for t in currents for _ in range(2)], f"reference analyses ran at {ran} C"
    result = {}
    for temp_c, current_a in currents.items():
        tag = temp_tag(temp_c)
        vsg, r = found[f"ref_vsg_{tag}"], found[f"ref_r_{tag}"]
        assert found[f"ref_id_mid_{tag}"] == pytest.approx(current_a, rel=2e-3), \
            f"circuit B missed the bias point at {temp_c} C"
        gm = abs(found[f"ref_id_lo_{tag}"] - found[f"ref_id_hi_{tag}"]) / 2e-3
        result[temp_c] = {"vsg": vsg, "gm": gm, "r": r, "gm_r": gm * r}
    return result


def table(rows):
    print("\n" + "\n".join(rows))


@pytest.fixture
def beside():
    """A second thread, for a simulation that waits on nothing of the test's own run."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        yield pool


# --------------------------------------------------------------------------------------------
# case 0: the deck drives the trim inputs at the code given


def test_the_deck_holds_the_code_given():
    sys.path.insert(0, str(SCRIPT.parent))
    import gmr
    lines = gmr.deck_text(Path("/nowhere/header.spice"), Path("/nowhere/bias_core.spice"), 1.2, 27,
                          19).splitlines()
    assert ".param b0=1 b1=1 b2=0 b3=0 b4=1" in lines
    for k in range(5):
        assert f"ET{k} TRIM{k} 0 vdd 0 {{b{k}}}" in lines
    xdut = [line for line in lines if line.startswith("XDUT ")]
    assert xdut == ["XDUT vdd 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 " + " ".join(f"IOUT{k}" for k in range(8))
                    + " bias_core"]
    assert ".nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5" in lines
    # the operating point through the benches' include, which fails a false root of R1's body
    assert f'.include "{ROOT / "benches" / "solve_op.inc"}"' in lines and "op" not in lines
    assert 'set point = "code 19 at 27 C"' in lines
    for code in (-1, 32):
        with pytest.raises(ValueError):
            gmr.deck_text(Path("/nowhere/header.spice"), Path("/nowhere/bias_core.spice"), 1.2, 27, code)


# --------------------------------------------------------------------------------------------
# case 1: committed netlist at tt


def test_committed_netlist_tt(tmp_path):
    figures, summary, folder = run_ok(tmp_path, NETLIST, LIB_LINE + "\n", "committed_tt")
    searched = trim.trim_table(folder / "trim" / trim.TABLE, 1.2)
    code = searched.code
    assert summary["code"] == figures["code"] == code
    temps = summary["temps"]
    # The held code reaches the decks. The trim deck's 1 pA/V shunts move IOUT0 by about 5e-5.
    at_code = searched.outputs[code][0]
    assert temps["27"]["iout0_a"] == pytest.approx(at_code, rel=1e-3), "IOUT0 at 27 C is not the held code's"
    for other in (code - 1, code + 1):
        if 0 <= other < trim.CODES:
            assert abs(searched.outputs[other][0] / at_code - 1) > 1e-2, f"code {other} reads as code {code}"
    assert figures["gm_r"] == pytest.approx(temps["27"]["gm_r"], rel=1e-5)
    drift = 100 * max(abs(temps[str(t)]["gm_r"] / temps["27"]["gm_r"] - 1) for t in (-40, 85))
    assert figures["gm_r_drift_pct"] == pytest.approx(drift, rel=1e-4)
    refs = reference_gm_r(tmp_path / "reference", {t: temps[str(t)]["iout0_a"] for t in TEMPS})
    rows, bad = [], []
    for t in TEMPS:
        got = temps[str(t)]
        ref = refs[t]
        rows.append(f"{t:+4d} C  IOUT0 {got['iout0_a'] * 1e6:.4f} uA  gm {got['gm_s'] * 1e6:.4f} uS"
                    f" (fd {ref['gm'] * 1e6:.4f})  R {got['r_ohm'] / 1e3:.3f} kohm"
                    f" (ref {ref['r'] / 1e3:.3f})  gm*R {got['gm_r']:.5f} (ref {ref['gm_r']:.5f})")
        if abs(got["gm_r"] / ref["gm_r"] - 1) > 0.01:
            bad.append(rows[-1])
        assert got["vsg0_v"] == pytest.approx(ref["vsg"], abs=1e-3), f"VSG at {t} C"
    rows.append(f"code {code}, gm_r = {figures['gm_r']:.5f}, "
                f"gm_r_drift_pct = {figures['gm_r_drift_pct']:.3f} %")
    table(rows)
    assert not bad, "gm*R off the second simulation by more than 1 %:\n" + "\n".join(bad)
    # a sane bias: IOUT0 within 0.5 to 1.5 uA at every temperature
    for t in TEMPS:
        assert 0.5e-6 < temps[str(t)]["iout0_a"] < 1.5e-6, f"IOUT0 at {t} C"


# --------------------------------------------------------------------------------------------
# case 2: a flat 1.00 uA block drifts; the deck's temperature takes


def test_flat_current_drifts(tmp_path, beside):
    # Weak-inversion estimate: gm = I/(n UT), so gm(-40 C)/gm(27 C) = 300.15/233.15 = 1.29, a 29 %
    # drift. The load at 1 uA (W/L = 2) sits in moderate inversion: at tt, 27 C, gm/I = 11.2 /V
    # against 1/(n UT) of about 30 /V, so the simulated drift is smaller. At tt it gave
    # gm*R ratios 1.166 (-40 C) and 0.912 (85 C), gm_r_drift_pct = 16.57 %; the second
    # simulation (lone load at 1.00 uA) gave 16.54 %. Still more than three times the 5 % limit.
    # A signoff-style header that sets its own temperature: the deck's `.temp T` after it must win.
    header = LIB_LINE + "\n.temp 27\n"
    check_environment()
    # the second simulation needs nothing of the bench's run, so it runs beside it
    second = beside.submit(reference_gm_r, tmp_path / "reference", {t: 1e-6 for t in TEMPS})
    figures, summary, _ = run_ok(tmp_path, FIXTURES / "gmr_flat_1ua.spice", header, "flat")
    temps = summary["temps"]
    rows = []
    for t in TEMPS:
        got = temps[str(t)]
        rows.append(f"{t:+4d} C  IOUT0 {got['iout0_a'] * 1e6:.4f} uA  VSG {got['vsg0_v'] * 1e3:.2f} mV"
                    f"  gm {got['gm_s'] * 1e6:.4f} uS  gm*R {got['gm_r']:.5f}"
                    f"  ratio {got['ratio_to_27c']:.4f}")
        assert got["iout0_a"] == pytest.approx(1e-6, rel=1e-3), f"IOUT0 at {t} C is not the fixture's"
    rows.append(f"gm_r = {figures['gm_r']:.5f}, gm_r_drift_pct = {figures['gm_r_drift_pct']:.3f} %")
    table(rows)
    # The temperature takes: VSG at a fixed 1.00 uA falls with temperature, by tens of mV.
    vsg = [temps[str(t)]["vsg0_v"] for t in TEMPS]
    assert vsg[0] - vsg[1] > 0.03 and vsg[1] - vsg[2] > 0.03, f"VSG {vsg} V did not follow the temperature"
    # The drift is far above the 5 % limit.
    assert figures["gm_r_drift_pct"] > 2 * DRIFT_LIMIT_PCT
    # and equals the second simulation's (the lone load at 1.00 uA) within 0.5 percentage point
    ref = {t: found["gm_r"] for t, found in second.result().items()}
    ref_drift = 100 * max(abs(ref[t] / ref[27] - 1) for t in (-40, 85))
    print(f"second simulation: drift {ref_drift:.3f} %")
    assert figures["gm_r_drift_pct"] == pytest.approx(ref_drift, abs=0.5)


# --------------------------------------------------------------------------------------------
# case 3: garbled netlists void the run


@pytest.mark.parametrize("fixture", ["gmr_garbled_truncated.spice", "garbled_no_bias_core.spice"],
                         ids=["truncated", "no_bias_core"])
def test_garbled_netlist_fails(tmp_path, fixture):
    proc, folder = run_script(tmp_path, FIXTURES / fixture, LIB_LINE + "\n", "garbled")
    assert proc.returncode != 0, "a garbled netlist must exit non-zero"
    assert not figures_of(proc.stdout), f"figures printed: {proc.stdout!r}"
    assert not (folder / "gmr.json").exists()
    assert "gmr:" in proc.stderr


# --------------------------------------------------------------------------------------------
# case 4: a missing input


def test_missing_input_exits_2(tmp_path):
    check_environment()
    env = plain_env()
    args = [sys.executable, str(SCRIPT), "--netlist", str(NETLIST), "--vdd", "1.2",
            "--dir", str(tmp_path / "run")]
    proc = subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2 and not figures_of(proc.stdout)
    assert "--header" in proc.stderr
    args = [sys.executable, str(SCRIPT), "--header", str(tmp_path / "none.spice"), "--netlist",
            str(NETLIST), "--vdd", "1.2", "--dir", str(tmp_path / "run")]
    proc = subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2 and not figures_of(proc.stdout)
    assert "does not exist" in proc.stderr
