"""Second simulations and hand checks for the figures of the characterisation benches
(headroom, line_stages, startup_budget), which no row of the specification re-simulates.

Each deck runs as it is, at tt and 27 C with its own .lib line, on the committed netlist.
"""
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def run(deck_text, tmp_path, name="deck.sp"):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the decks load the kit from it", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    # a folder a deck, so that a run beside it never reads a .spiceinit half written
    folder = tmp_path / Path(name).stem
    folder.mkdir()
    # one thread a ngspice run
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / name).write_text(deck_text)
    # ngspice expands the decks' $ROOT includes from the environment
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, ROOT=str(ROOT)))
    out = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", out, re.I | re.M):
        raise AssertionError(f"ngspice failed on {name}:\n{out[-2000:]}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise AssertionError(f"{name} printed no figure")
    return figures


def bench(name, tmp_path):
    text = (ROOT / "benches" / name).read_text()
    text = text.replace(".include ../netlist/bias_core.spice", f".include {ROOT / 'netlist' / 'bias_core.spice'}")
    return run(text, tmp_path, name)


def side_by_side(*runs):
    """Each (function, arguments...) in a thread of its own; their results in order."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(*call) for call in runs]
        return [future.result() for future in futures]


def test_line_stages_whole_chain_equals_the_line_bench(tmp_path):
    """out_line_pct_per_v of line_stages and line_pct_per_v of IOUT0 in the line bench are two
    simulations of one figure (same sweep, same loads): they agree within 0.1 %."""
    stages, line = side_by_side((bench, "line_stages.sp", tmp_path), (bench, "line.sp", tmp_path))
    assert stages["out_line_pct_per_v"][0] == pytest.approx(line["line_pct_per_v"][0], rel=1e-3)
    # the stage shares multiply to the whole: (1 + a)(1 + b)(1 + c) ~ 1 + a + b + c for small
    # shares; their sum bounds the whole chain's figure from above, to first order
    total = sum(stages[k][0] for k in ("core_line_pct_per_v", "feed_line_pct_per_v", "sink_line_pct_per_v"))
    assert stages["out_line_pct_per_v"][0] <= total * 1.05


def test_headroom_stacks_add_up(tmp_path):
    """A hand calculation by KVL: M1's gate is the top of its cascode, so VGS(M1) = VDS(M1) + VDS(M1C); the
    PMOS diode M3 likewise: VSG(M3) = VSD(M3) + VSD(M3C). A sign or device mix-up breaks it."""
    f = bench("headroom.sp", tmp_path)
    assert f["vgs_xm1_mv"][0] == pytest.approx(f["vds_xm1_mv"][0] + f["vds_xm1c_mv"][0], rel=1e-3)
    assert f["vgs_xm3_mv"][0] == pytest.approx(f["vds_xm3_mv"][0] + f["vds_xm3c_mv"][0], rel=1e-3)
    # and the margin is VDS less VDSAT: positive and below VDS for the core pair
    for dev in ("xm1", "xm2_0", "xm3", "xm4"):
        assert 0 < f[f"margin_{dev}_mv"][0] < f[f"vds_{dev}_mv"][0]


def test_startup_budget_against_a_lone_native(tmp_path):
    """The natives' current at the zero state: sn at VDD (1.2 V), source at 0 V, drain at VDD.
    A second deck with one lone nfet_03v3_nvt 0.42/0.8 um at VGS = VDS = 1.2 V must read the same
    current within 1 %; and need = C dV / 5 us is recomputed from the printed C and V."""
    lone = f"""lone native at VGS = VDS = 1.2 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
XN d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
VD d 0 1.2
VG g 0 1.2
.control
op
let inat_na = -1e9*i(vd)
print inat_na
.endc
.end
"""
    f, g = side_by_side((bench, "startup_budget.sp", tmp_path), (run, lone, tmp_path, "lone.sp"))
    assert f["iinj_ng_na"][0] == pytest.approx(g["inat_na"][0], rel=0.01)
    assert f["iinj_ncas_na"][0] == pytest.approx(g["inat_na"][0], rel=0.01)
    for net in ("ng", "ncas"):
        need = f[f"cg_{net}_ff"][0] * 1e-15 * f[f"v_{net}_mv"][0] * 1e-3 / 5e-6 * 1e9
        assert f[f"need_{net}_na"][0] == pytest.approx(need, rel=1e-3)
