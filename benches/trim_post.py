#!/usr/bin/env python3
"""trim figures from the code table that benches/trim.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sentrim.measure import SupplyError, bench_supply  # noqa: E402
from sentrim.trim import TABLE, TARGET_A, TrimError, trim_table  # noqa: E402


def figures(folder: Path, vdd: float) -> list[tuple[str, float]]:
    found = trim_table(folder / TABLE, vdd, TARGET_A)
    outputs = found.outputs[found.code]
    printed = [("iout_ua", 1e6 * value) for value in outputs]
    printed += [
        ("iout_mean_ua", 1e6 * found.mean),
        ("code", found.code),
        ("sweep_code", found.sweep_code),
        ("code_diff", found.code_diff),
        ("search_points", len(found.search.points)),
        ("residual_pct", found.residual_pct),
    ]
    if found.residual_lsb is not None:
        printed.append(("residual_lsb", found.residual_lsb))
    return printed


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_post: no folder: give it or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vdd = bench_supply(os.environ)
    except SupplyError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder), vdd)
    except TrimError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        text = str(value) if isinstance(value, int) else f"{value:.6e}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
