#!/usr/bin/env python3
"""restart figures from the twelve waveform files that benches/restart.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sentrim.measure import (SupplyError, WaveformError, bench_supply, rail_excursion_mv,  # noqa: E402
                             read_point_nr, read_waveform, settle_pct, settled_before_pct, t90_us)

OUTPUTS = 8
GATE_NETS = ("ng", "pg", "ncas", "pcas", "nd")
RATIOS = tuple(f"r{k}" for k in range(OUTPUTS))

CODES = (0, 16, 31)
# fall and off times in us, in the deck's order
CASES = ((1, 1), (1, 20), (10, 1), (10, 20))
# the supply's fall starts here, and the ramp back takes 1 us
FALL_START_S = 2e-6
RAMP_S = 1e-6
RUN_AFTER_S = 200e-6
# up to here, half a microsecond before the fall, every output must sit this close to its I_op
SETTLED_BEFORE_S = 1.5e-6
SETTLED_PCT = 1.0


def run_file(fall: int, off: int, code: int) -> str:
    return f"restart_f{fall}_o{off}_c{code}.txt"


def ramp_end_s(fall: int, off: int) -> float:
    return FALL_START_S + 1e-6 * (fall + off) + RAMP_S


def case_figures(folder: Path, fall: int, off: int, code: int) -> list[tuple[str, float]]:
    path = folder / run_file(fall, off, code)
    wave = read_waveform(path, ["vdd", *GATE_NETS, *RATIOS])
    end = ramp_end_s(fall, off)
    time = wave["time"]
    if time[0] != 0.0 or time[-1] < (end + RUN_AFTER_S) * (1 - 1e-9):
        raise WaveformError(f"{path}: spans {time[0]:.6g} to {time[-1]:.6g} s, "
                            f"not 0 to {end + RUN_AFTER_S:.6g} s")
    ratios = [wave[r] for r in RATIOS]
    before = settled_before_pct(time, ratios, SETTLED_BEFORE_S)
    if before > SETTLED_PCT:
        raise WaveformError(f"{path}: an output sits {before:.3g} % off its I_op before the supply falls, "
                            "so the run did not begin in the normal state")
    # nets that kept charge stand above the supply while it is off
    after = next(k for k, t in enumerate(time) if t >= end)
    t90 = t90_us(time, ratios, end)
    return [
        ("t90_restart_us", t90),
        (f"t90_f{fall}_o{off}_us", t90),
        ("settle_restart_pct", settle_pct(time, ratios, end)),
        ("rail_excursion_mv", rail_excursion_mv(wave["vdd"][after:], [wave[n][after:] for n in GATE_NETS])),
    ]


def figures(folder: Path, vdd: float) -> list[tuple[str, float]]:
    """Every run's figures, code by code. One missing or garbled file, a run that did not begin
    settled, or an operating point on a false root, voids them all."""
    found = []
    for code in CODES:
        read_point_nr(folder / f"restart_op_c{code}.txt", vdd)
        for fall, off in CASES:
            found.extend(case_figures(folder, fall, off, code))
    return found


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("restart_post: no folder: give it or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vdd = bench_supply(os.environ)
    except SupplyError as error:
        print(f"restart_post: {error}", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder), vdd)
    except WaveformError as error:
        print(f"restart_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
