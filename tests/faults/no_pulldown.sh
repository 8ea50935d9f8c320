#!/usr/bin/env bash
# Writes tests/faults/no_pulldown.patch from the committed netlist and layout plan; run it from the
# project's root whenever either file's lines move.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
edit='
import re
import sys
from pathlib import Path
root = Path(sys.argv[1])
plan = root / "layout" / "bias_core_plan.toml"
text = plan.read_text()
for device in ("XMSTP",):
    entry = re.compile(r"\s*\"" + device + r"\",")
    if len(entry.findall(text)) != 1:
        sys.exit(f"no_pulldown.sh: the plan does not place {device} once")
    text = entry.sub("", text)
plan.write_text(text)
netlist = root / "netlist" / "bias_core.spice"
lines = netlist.read_text().splitlines(keepends=True)
kept = [line for line in lines if not line.startswith("XMSTP ")]
if len(kept) != len(lines) - 1:
    sys.exit("no_pulldown.sh: the netlist does not hold XMSTP once")
netlist.write_text("".join(kept))
'
header="Deliberate test bug (planted fault no_pulldown): removes the start-up pull-down XMSTP
from the netlist and from the plan, so that schematic and layout lose it alike.
Without it pg falls more slowly after a 1 us ramp to 1.1 V at -40 C, which
startup_ramp_1us_low_supply reads; with the power-up hold the row still holds, and the
fault stands on signoff/pending. Applied by signoff to a copy of the project, never to
the project. Written by tests/faults/no_pulldown.sh."
write_patch no_pulldown "$edit" "$header"
