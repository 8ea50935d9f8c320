"""Tests of benches/tc.py, the drift of each output at the code held from the 27 C search."""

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

from sentrim import ngspice as kit
from sentrim import spec, trim

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tc.py"
NETLIST = ROOT / "netlist" / "bias_core.spice"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
KIT_LIB = Path("sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"
TT = spec.Corner("tt", "tt", 1.2, 27)
LIMIT_PPM_PER_C = 1000.0
TIMEOUT_S = 900
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

FIGURE_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FIGURES = ("code", "tc_ppm_per_c")

sys.path.insert(0, str(SCRIPT.parent))
import tc  # noqa: E402


# --------------------------------------------------------------------------------------------
# helpers


def check_environment():
    """Fail (never skip) when the kit or ngspice is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the header loads $PDK_ROOT/sky130A/libs.tech/ngspice.",
                    pytrace=False)
    if not (Path(pdk_root) / KIT_LIB).is_file():
        pytest.fail(f"PDK_ROOT={pdk_root}: the kit's library {KIT_LIB} is not there.", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH.", pytrace=False)


def plain_env():
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env["OMP_NUM_THREADS"] = "1"
    return env


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        m = FIGURE_RE.match(line)
        if m and m.group(1) in FIGURES:
            found.setdefault(m.group(1), []).append(m.group(2))
    return found


def header_file(tmp_path):
    check_environment()
    path = tmp_path / "header_tt.spice"
    path.write_text(kit.header(TT, 27))
    return path


def run_script(tmp_path, netlist, label, env=None):
    """benches/tc.py outside signoff, no SIGNOFF_* set, on sentrim's tt header from the kit's
    ngspice library, where res_xhigh_po keeps its temperature coefficient. Returns
    (CompletedProcess, run folder, header)."""
    header = header_file(tmp_path)
    folder = tmp_path / label
    args = [sys.executable, str(SCRIPT), "--header", str(header), "--netlist", str(netlist),
            "--vdd", "1.2", "--dir", str(folder)]
    proc = subprocess.run(args, cwd=ROOT, env=env or plain_env(), capture_output=True, text=True,
                          timeout=3 * TIMEOUT_S)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "script.stdout").write_text(proc.stdout)
    (folder / "script.stderr").write_text(proc.stderr)
    return proc, folder, header


def ngspice(folder, text):
    """One ngspice -b run of a reference deck; returns {name: float} and the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "reference.sp").write_text(text)
    env = plain_env() | {"SPICE_USERINIT_DIR": str(folder)}
    proc = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    log = proc.stdout + proc.stderr
    (folder / "reference.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    assert proc.returncode == 0 and not bad, f"reference deck in {folder} failed: {bad[:3]}"
    values = {}
    for line in proc.stdout.splitlines():
        m = FIGURE_RE.match(line)
        if m:
            try:
                values[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    return values, log


def reference_outputs(folder, header, code, temp_c):
    """The 8 outputs at code and temp_c: its own process and .temp, DC sources on the TRIM inputs."""
    trims = [f"VT{k} TRIM{k} 0 {1.2 if code >> k & 1 else 0}" for k in range(5)]
    loads = [line for k in range(8) for line in
             (f"XL{k} g{k} g{k} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1", f"VI{k} g{k} IOUT{k} 0")]
    deck = "\n".join([
        f"* reference: code {code} at {temp_c} C",
        f'.include "{header}"',
        f".temp {temp_c}",
        f'.include "{NETLIST}"',
        "VDD vdd 0 1.2",
        *trims,
        "XDUT vdd 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 " + " ".join(f"IOUT{k}" for k in range(8)) + " bias_core",
        *loads,
        ".nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5",
        ".control", "op",
        *(f"let ref_out{k} = i(vi{k})" for k in range(8)),
        *(f"print ref_out{k}" for k in range(8)),
        ".endc", ".end", ""])
    values, log = ngspice(folder, deck)
    ran = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+) ", log)]
    assert ran == [temp_c], f"the reference at {temp_c} C ran at {ran} C"
    return [values[f"ref_out{k}"] for k in range(8)]


# --------------------------------------------------------------------------------------------
# case 0: the deck


def test_the_deck_holds_the_code_and_sweeps():
    lines = tc.deck_text(Path("/nowhere/header.spice"), Path("/nowhere/bias_core.spice"), 1.2, 19).splitlines()
    assert ".param b0=1 b1=1 b2=0 b3=0 b4=1" in lines
    assert "XDUT vdd 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 " + " ".join(f"IOUT{k}" for k in range(8)) \
        + " bias_core" in lines
    # the 27 C operating point through the benches' include, the sweep held inside the rails after it
    assert "dc temp -40 85 5" in lines and f'.include "{ROOT / "benches" / "solve_op.inc"}"' in lines
    assert 'set point = "code 19 at 27 C"' in lines
    sweep = lines.index("dc temp -40 85 5")
    assert lines[sweep + 1:sweep + 3] == ['set point = "the sweep"',
                                          f'.include "{ROOT / "benches" / "nr_rails.inc"}"']
    assert lines.index(".temp 27") > lines.index('.include "/nowhere/header.spice"')
    assert tc.TEMPS_C[0] == -40 and tc.TEMPS_C[-1] == 85 and len(tc.TEMPS_C) == 26


# --------------------------------------------------------------------------------------------
# case 1: committed netlist at tt


def test_committed_netlist_tt(tmp_path):
    """The script's curve at -40 and 85 C against separate ngspice processes at each, within 0.1 %.
    Its two ends differ by about 50 %, so a swapped sense or a factor of 2 is far outside."""
    proc, folder, header = run_script(tmp_path, NETLIST, "committed_tt")
    assert proc.returncode == 0, f"tc.py exited {proc.returncode}: {proc.stderr.strip()}"
    found = figures_of(proc.stdout)
    assert len(found.get("code", [])) == 1 and len(found.get("tc_ppm_per_c", [])) == 8, found
    figures = [float(value) for value in found["tc_ppm_per_c"]]
    assert all(math.isfinite(value) and value > 0 for value in figures)
    code = int(found["code"][0])
    searched = trim.trim_table(folder / "trim" / trim.TABLE, 1.2)
    assert code == searched.code
    summary = json.loads((folder / "tc.json").read_text())
    assert summary["code"] == code

    with ThreadPoolExecutor(max_workers=2) as pool:
        ends = dict(zip((-40, 85), pool.map(
            lambda t: reference_outputs(tmp_path / f"reference_{t}", header, code, t), (-40, 85))))

    curve = {int(t): values for t, values in summary["curve"].items()}
    at_27 = [out["at_27c_a"] for out in summary["outputs"]]
    rows, bad = [], []
    for k in range(8):
        for t in (-40, 85):
            if abs(curve[t][k] / ends[t][k] - 1) > 1e-3:
                bad.append(f"IOUT{k} at {t} C: {curve[t][k]:.6e} A against {ends[t][k]:.6e} A")
        rows.append(f"IOUT{k}  -40 C {curve[-40][k] * 1e6:.5f} uA (ref {ends[-40][k] * 1e6:.5f})"
                    f"  27 C {at_27[k] * 1e6:.5f} uA  85 C {curve[85][k] * 1e6:.5f} uA"
                    f" (ref {ends[85][k] * 1e6:.5f})  tc {figures[k]:.2f} ppm/C")
    print(f"\ncode {code}\n" + "\n".join(rows))
    assert not bad, "the sweep is off the separate processes by more than 0.1 %:\n" + "\n".join(bad)

    for k in range(8):
        assert at_27[k] == pytest.approx(searched.outputs[code][k], rel=1e-6), f"IOUT{k} at 27 C"
        values = [curve[t][k] for t in tc.TEMPS_C] + [at_27[k]]
        own = 1e6 * (max(values) - min(values)) / at_27[k] / 125
        assert figures[k] == pytest.approx(own, rel=1e-5), f"IOUT{k}: the figure against the curve"
        # the curve at tt rises from end to end, so its span is the three points'
        assert max(values) == curve[85][k] and min(values) == curve[-40][k], f"IOUT{k} is not monotonic"
        three = 1e6 * (ends[85][k] - ends[-40][k]) / at_27[k] / 125
        assert figures[k] == pytest.approx(three, rel=1e-3), f"IOUT{k}: the figure against the second simulation"


# --------------------------------------------------------------------------------------------
# case 2: the arithmetic


@pytest.mark.parametrize("currents", [(0.9, 1.0, 1.2), (1.2, 1.0, 0.9), (1.0, 1.2, 0.9), (1.0, 0.9, 1.2),
                                      (0.9, 1.2, 1.0), (1.2, 0.9, 1.0)])
def test_the_span_over_the_27c_value(currents):
    # over I(27 C) = 1.0, not the mean 1.033 or the max 1.2
    assert tc.tc_ppm_per_c([c * 1e-6 for c in currents], 1e-6) == pytest.approx(2400, rel=1e-9)


@pytest.mark.parametrize("ends", [(1e-6, 1.125001e-6), (1.125001e-6, 1e-6)], ids=["rising", "falling"])
def test_just_past_the_limit(ends):
    value = tc.tc_ppm_per_c([ends[0], 1e-6, ends[1]], 1e-6)
    assert value == pytest.approx(1000.008, rel=1e-7) and value > LIMIT_PPM_PER_C


def test_flat_and_span():
    assert tc.tc_ppm_per_c([1e-6] * 27, 1e-6) == 0
    assert tc.tc_ppm_per_c([1e-6, 1.25e-6], 1e-6, span_c=250) == pytest.approx(1000, rel=1e-12)


@pytest.mark.parametrize("currents, at_27", [([1e-6], 1e-6), ([1e-6, math.nan], 1e-6),
                                              ([1e-6, 1.1e-6], 0.0), ([1e-6, 1.1e-6], -1e-6)])
def test_no_figure_from_bad_currents(currents, at_27):
    with pytest.raises(ValueError):
        tc.tc_ppm_per_c(currents, at_27)


@pytest.mark.parametrize("order", ["in order", "reversed"])
def test_the_table_must_run_from_cold_to_hot(tmp_path, order):
    temps = list(tc.TEMPS_C) if order == "in order" else list(reversed(tc.TEMPS_C))
    rows = [" ".join(tc.COLUMNS)] + [" ".join([f"{t:.1f}"] + [f"{1e-6 + t * 1e-9:.6e}"] * 8) for t in temps]
    path = tmp_path / tc.CURVE
    path.write_text("\n".join(rows) + "\n")
    if order == "in order":
        curve = tc.read_curve(path)
        assert curve[-40][0] == pytest.approx(0.96e-6) and curve[85][7] == pytest.approx(1.085e-6)
    else:
        with pytest.raises(tc.RunError, match="expected -40 C"):
            tc.read_curve(path)


# --------------------------------------------------------------------------------------------
# case 3: garbled netlists void the run, at the trim search


@pytest.mark.parametrize("fixture", ["gmr_garbled_truncated.spice", "garbled_no_bias_core.spice"],
                         ids=["truncated", "no_bias_core"])
def test_garbled_netlist_fails(tmp_path, fixture):
    proc, folder, _ = run_script(tmp_path, FIXTURES / fixture, "garbled")
    assert proc.returncode != 0, "a garbled netlist must exit non-zero"
    assert not figures_of(proc.stdout), f"figures printed: {proc.stdout!r}"
    assert not (folder / "tc.json").exists()
    assert "tc:" in proc.stderr


# --------------------------------------------------------------------------------------------
# case 4: a missing input, and SIGNOFF_HEADER wins over --header


def test_missing_input_exits_2(tmp_path):
    header = header_file(tmp_path)
    run = str(tmp_path / "run")
    cases = [
        (["--netlist", str(NETLIST), "--vdd", "1.2", "--dir", run], {}, "--header"),
        (["--header", str(tmp_path / "none.spice"), "--netlist", str(NETLIST), "--vdd", "1.2", "--dir", run],
         {}, "does not exist"),
        (["--header", str(header), "--netlist", str(NETLIST), "--vdd", "1.2", "--dir", run],
         {"SIGNOFF_HEADER": str(tmp_path / "nokit.spice")}, "nokit.spice"),
    ]
    for args, extra, words in cases:
        proc = subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=plain_env() | extra,
                              capture_output=True, text=True, timeout=60)
        assert proc.returncode == 2 and not figures_of(proc.stdout), (args, extra, proc.stderr)
        assert words in proc.stderr
