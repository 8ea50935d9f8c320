"""benches/psrr.sp: the ripple of each output for 1 V of ac on VDD, against a hand calculation and
against the line bench."""

import math
import os
import shutil
import subprocess

import pytest

from test_benches import (BENCHES, INCLUDE_LINE, LINE_FIGURES, ROOT, BenchError, check_environment,
                          compare, parse_figures, run_deck)

PSRR_FIGURES = {"psrr_10hz_db": 8, "psrr_1mhz_db": 8}


@pytest.fixture
def known(tmp_path):
    return run_deck("psrr.sp", "line_linear.spice", tmp_path, PSRR_FIGURES)


@pytest.mark.parametrize("name", ["psrr_10hz_db", "psrr_1mhz_db"])
def test_psrr_reads_the_hand_values(known, name):
    # Fixture line_linear.spice: I_k = I0_k (1 + a_k (VDD - 1.2 V)) with a_k = 0.01 (k + 1) /V at
    # code 16, ideal sinks with no capacitance. 1 V of ac on VDD moves I_k by I0_k a_k at any
    # frequency, so psrr = -20 log10(a_k) = 40 - 20 log10(k + 1) dB: 40, 33.979, 30.458, 27.959,
    # 26.021, 24.437, 23.098, 21.938. A factor of 2 moves each by 6 dB, a swapped sense flips it.
    hand = [40 - 20 * math.log10(k + 1) for k in range(8)]
    compare([(f"{name} IOUT{k}", value, hand[k], "dB") for k, value in enumerate(known[name])])


def run_committed(deck_name, folder, expected):
    """A bench deck on the committed netlist at tt, 27 C, in the combined library of its .lib line."""
    check_environment()
    text = (BENCHES / deck_name).read_text()
    if text.count(INCLUDE_LINE) != 1:
        raise BenchError(f"benches/{deck_name} does not include the netlist once")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text.replace(INCLUDE_LINE, f'.include "{ROOT / "netlist" / "bias_core.spice"}"'))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    # ngspice reads $ROOT of the decks' include lines from the environment
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, ROOT=str(ROOT)))
    (folder / "ngspice.stdout").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {deck_name}")
    return parse_figures(done.stdout, expected)


def test_psrr_at_10_hz_agrees_with_the_line_bench(tmp_path):
    # The line bench ramps VDD from 1.1 to 1.4 V, the psrr bench takes the slope at 1.2 V. On the
    # committed netlist at tt they read 0.763 and 0.804 %/V, so 15 % holds them together while a
    # factor of 2 or a swapped sign of the dB would fail.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    psrr = run_committed("psrr.sp", tmp_path / "psrr", PSRR_FIGURES)
    line = run_committed("line.sp", tmp_path / "line", LINE_FIGURES)
    for k in range(8):
        slope_pct_per_v = 100 * 10 ** (-psrr["psrr_10hz_db"][k] / 20)
        assert slope_pct_per_v == pytest.approx(line["line_pct_per_v"][k], rel=0.15)
        # ripple at 1 MHz is larger than at 10 Hz
        assert psrr["psrr_1mhz_db"][k] < psrr["psrr_10hz_db"][k]
