"""benches/sense_sweep.sp at 1.4 V through sentrim's header, the fast corners at 27 and 85 C."""

import dataclasses
import sys
from pathlib import Path

from sentrim import decks, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("ff", "ff_rhigh", "ff_rlow", "fs")
TEMPS_C = (27, 85)
VDD_V = 1.4
TIMEOUT_S = 300


def main() -> int:
    config = spec.load(ROOT / "signoff/bias_core.toml", ROOT)
    deck = ROOT / "benches/sense_sweep.sp"
    netlist = ROOT / "netlist/bias_core.spice"
    jobs = []
    for name in CORNERS:
        corner = dataclasses.replace(config.corner(name), vdd=VDD_V)
        for temp in TEMPS_C:
            text = decks.compose_deck(deck.read_text(), deck, ngspice.header(corner, temp), netlist, netlist,
                                      corner)
            folder = ROOT / "build" / "sense_sweep" / f"{name}_{temp}"
            jobs.append(ngspice.Job(f"{name} {temp} C", folder,
                                    lambda t=text, f=folder, c=temp: ngspice.run(t, f, TIMEOUT_S, expect_temp_c=c)))
    failed = 0
    for outcome in ngspice.pool(jobs):
        if outcome.failed:
            failed += 1
            print(f"{outcome.job.name}: FAILED {outcome.error}")
            continue
        values = ", ".join(f"{key} {value[0]:.4g}" for key, value in outcome.figures.items())
        print(f"{outcome.job.name}, {VDD_V} V: {values}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
