#!/usr/bin/env bash
# Writes tests/faults/mirror_finger.patch from the committed netlist; run it from the project's
# root whenever the sinks' lines move.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
edit='
import re
import sys
from pathlib import Path
netlist = Path(sys.argv[1]) / "netlist" / "bias_core.spice"
lines = netlist.read_text().splitlines(keepends=True)
found = [k for k, line in enumerate(lines) if line.startswith("XMS3_0 ")]
if len(found) != 1:
    sys.exit("mirror_finger.sh: the netlist does not hold XMS3_0 once")
line = lines[found[0]]
match = re.search(r"(?<=\sw=)([0-9.]+)", line)
if match is None:
    sys.exit("mirror_finger.sh: XMS3_0 has no w")
half = float(match.group(1)) / 2
lines[found[0]] = line[:match.start()] + f"{half:g}" + line[match.end():]
netlist.write_text("".join(lines))
'
header="Deliberate test bug (planted fault mirror_finger): draws XMS3_0, one of the four fingers
of output 3's sink, at half its width in the netlist. The layout writer draws every finger from
the netlist and the plan keeps its place in the array, so schematic and layout change alike and
LVS stays clean. Output 3 then sinks about 12 % less than the others, and signoff must fail
matching_out3. Applied by signoff to a copy of the project, never to the project. Written by
tests/faults/mirror_finger.sh."
write_patch mirror_finger "$edit" "$header"
