#!/usr/bin/env python3
"""startup figures from the nine waveform files that benches/startup.sp writes, three runs at three
codes, once each code's operating point has its nr inside the rails."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sentrim.measure import (SupplyError, WaveformError, bench_supply, overshoot_pct, peak_pct,  # noqa: E402
                             rail_excursion_mv, read_point_nr, read_waveform, settle_pct, t90_us)

OUTPUTS = 8
GATE_NETS = ("ng", "pg", "ncas", "pcas", "nd")
RATIOS = tuple(f"r{k}" for k in range(OUTPUTS))

# the trim codes, in the deck's order
CODES = (0, 16, 31)
# run, ramp end and run end in s
RUNS = (
    ("ramp1us", 1e-6, 201e-6),
    ("ramp1ms", 1e-3, 1.2e-3),
    ("zero", 0.0, 200e-6),
)


def run_file(run: str, code: int) -> str:
    return f"startup_{run}_c{code}.txt"


def check_span(path: Path, time: list[float], run_end: float) -> None:
    """A waveform cut short would settle early and pass, so each run must span its whole length."""
    if time[0] != 0.0 or time[-1] < run_end * (1 - 1e-9):
        raise WaveformError(f"{path}: spans {time[0]:.6g} to {time[-1]:.6g} s, not 0 to {run_end:.6g} s")


def code_figures(folder: Path, code: int, vdd: float) -> list[tuple[str, float]]:
    read_point_nr(folder / run_file("op", code), vdd)
    found = []
    for run, ramp_end, run_end in RUNS:
        path = folder / run_file(run, code)
        wave = read_waveform(path, ["vdd", *GATE_NETS, *RATIOS])
        check_span(path, wave["time"], run_end)
        ratios = [wave[r] for r in RATIOS]
        found.append((f"t90_{run}_us", t90_us(wave["time"], ratios, ramp_end)))
        found.append((f"settle_{run}_pct", settle_pct(wave["time"], ratios, ramp_end)))
        found.append((f"overshoot_{run}_pct", overshoot_pct(wave["time"], ratios, ramp_end)))
        if run == "zero":
            found.append(("zero_start_pct", 100 * min(r[0] for r in ratios)))
        if run == "ramp1ms":
            found.append(("peak_ramp1ms_pct", peak_pct(wave["time"], ratios, ramp_end)))
        found.append(("rail_excursion_mv", rail_excursion_mv(wave["vdd"], [wave[n] for n in GATE_NETS])))
    return found


def figures(folder: Path, vdd: float) -> list[tuple[str, float]]:
    """Every code's figures, code by code. One missing or garbled file, or an operating point on a
    false root, voids them all."""
    return [figure for code in CODES for figure in code_figures(folder, code, vdd)]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: no folder: give it or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vdd = bench_supply(os.environ)
    except SupplyError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder), vdd)
    except WaveformError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
