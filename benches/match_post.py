#!/usr/bin/env python3
"""match figures from the output table that benches/match.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from sentrim.measure import MatchError, SupplyError, bench_supply, match_devs, read_outputs  # noqa: E402

TABLE = "match_outputs.txt"


def figures(folder: Path, vdd: float) -> list[tuple[str, float]]:
    currents = read_outputs(folder / TABLE, vdd)
    printed = [(f"dev{k}_pct", dev) for k, dev in enumerate(match_devs(currents))]
    printed.append(("iout_mean_ua", 1e6 * sum(currents) / len(currents)))
    return printed


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("match_post: no folder: give it or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vdd = bench_supply(os.environ)
    except SupplyError as error:
        print(f"match_post: {error}", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder), vdd)
    except MatchError as error:
        print(f"match_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
