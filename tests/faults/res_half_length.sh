#!/usr/bin/env bash
# Writes tests/faults/res_half_length.patch from the committed netlist; run it from the project's
# root whenever the core resistor's lines move.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
edit='
import re
import sys
from pathlib import Path
netlist = Path(sys.argv[1]) / "netlist" / "bias_core.spice"
lines = netlist.read_text().splitlines(keepends=True)
found = [k for k, line in enumerate(lines) if re.match(r"XR1(_\d+)? ", line)]
if not found:
    sys.exit("res_half_length.sh: the netlist holds no XR1")
for k in found:
    line = lines[k]
    match = re.search(r"(?<=\sl=)([0-9.]+)", line)
    if "sky130_fd_pr__res_xhigh_po" not in line or match is None:
        sys.exit(f"res_half_length.sh: {line.split()[0]} is not a res_xhigh_po with an l")
    half = float(match.group(1)) / 2
    lines[k] = line[:match.start()] + f"{half:.4f}".rstrip("0").rstrip(".") + line[match.end():]
netlist.write_text("".join(lines))
'
header="Deliberate test bug (planted fault res_half_length): halves the length of the core
resistor XR1 in the netlist, every segment of it where it has segments. The layout writer draws
the resistor from the netlist, so the layout loses the same length, snapped to the 5 nm grid.
The core current then lies far above the trim DAC's range, and signoff must fail
trimmed_output. Applied by signoff to a copy of the project, never to the project. Written by
tests/faults/res_half_length.sh."
write_patch res_half_length "$edit" "$header"
