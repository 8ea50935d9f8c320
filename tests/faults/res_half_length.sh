#!/usr/bin/env bash
# Writes tests/faults/res_half_length.patch from the committed netlist; run it from the project's
# root whenever the core resistor's line moves.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
edit='
import re
import sys
from pathlib import Path
netlist = Path(sys.argv[1]) / "netlist" / "bias_core.spice"
lines = netlist.read_text().splitlines(keepends=True)
found = [k for k, line in enumerate(lines) if line.startswith("XR1 ")]
if len(found) != 1:
    sys.exit("res_half_length.sh: the netlist does not hold XR1 once")
line = lines[found[0]]
match = re.search(r"(?<=\sl=)([0-9.]+)", line)
if "sky130_fd_pr__res_xhigh_po" not in line or match is None:
    sys.exit("res_half_length.sh: XR1 is not a res_xhigh_po with an l")
half = float(match.group(1)) / 2
lines[found[0]] = line[:match.start()] + f"{half:g}" + line[match.end():]
netlist.write_text("".join(lines))
'
header="Deliberate test bug (planted fault res_half_length): halves the length of the core
resistor XR1 in the netlist. The layout writer draws the resistor from the netlist, so the
layout loses the same length, snapped to the 5 nm grid. The core current then lies far above
the trim DAC's range, and signoff must fail trimmed_output. Applied by signoff to a copy of the
project, never to the project. Written by tests/faults/res_half_length.sh."
write_patch res_half_length "$edit" "$header"
