#!/usr/bin/env python3
"""dac figures from the code table that benches/dac.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sentrim.measure import CodeTableError, SupplyError, bench_supply, dac_figures, read_codes  # noqa: E402

TABLE = "dac_codes.txt"
# lsb_pct is the LSB over the 1 uA design target, not over any one code's current
TARGET_A = 1e-6


def figures(folder: Path, vdd: float) -> list[tuple[str, float]]:
    currents = read_codes(folder / TABLE, vdd)
    found = dac_figures(currents)
    return [
        ("rising_steps", found["rising_steps"]),
        ("dnl_abs_max_lsb", found["dnl_abs_max_lsb"]),
        ("lsb_pct", 100 * found["lsb"] / TARGET_A),
        ("i0_ua", 1e6 * currents[0]),
        ("i31_ua", 1e6 * currents[-1]),
    ]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dac_post: no folder: give it or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vdd = bench_supply(os.environ)
    except SupplyError as error:
        print(f"dac_post: {error}", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder), vdd)
    except CodeTableError as error:
        print(f"dac_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        text = str(value) if isinstance(value, int) else f"{value:.6e}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
