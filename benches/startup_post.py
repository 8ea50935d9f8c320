#!/usr/bin/env python3
"""startup figures from the three waveform files that benches/startup.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sentrim.measure import (WaveformError, rail_excursion_mv, read_waveform,  # noqa: E402
                             settle_pct, t90_us)

OUTPUTS = 8
GATE_NETS = ("ng", "pg", "ncas", "pcas", "nd")
RATIOS = tuple(f"r{k}" for k in range(OUTPUTS))

# file, ramp end and run end in s, figure suffix
RUNS = (
    ("startup_ramp1us.txt", 1e-6, 201e-6, "ramp1us"),
    ("startup_ramp1ms.txt", 1e-3, 1.2e-3, "ramp1ms"),
    ("startup_zero.txt", 0.0, 200e-6, "zero"),
)


def check_span(path: Path, time: list[float], run_end: float) -> None:
    """A waveform cut short would settle early and pass, so each run must span its whole length."""
    if time[0] != 0.0 or time[-1] < run_end * (1 - 1e-9):
        raise WaveformError(f"{path}: spans {time[0]:.6g} to {time[-1]:.6g} s, not 0 to {run_end:.6g} s")


def figures(folder: Path) -> list[tuple[str, float]]:
    found = []
    for name, ramp_end, run_end, suffix in RUNS:
        wave = read_waveform(folder / name, ["vdd", *GATE_NETS, *RATIOS])
        check_span(folder / name, wave["time"], run_end)
        ratios = [wave[r] for r in RATIOS]
        found.append((f"t90_{suffix}_us", t90_us(wave["time"], ratios, ramp_end)))
        found.append((f"settle_{suffix}_pct", settle_pct(wave["time"], ratios, ramp_end)))
        if suffix == "zero":
            found.append(("zero_start_pct", 100 * min(r[0] for r in ratios)))
        found.append(("rail_excursion_mv", rail_excursion_mv(wave["vdd"], [wave[n] for n in GATE_NETS])))
    return found


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: no folder: give it or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder))
    except WaveformError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
