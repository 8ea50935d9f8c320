#!/usr/bin/env bash
# Writes tests/faults/no_hold.patch from the committed netlist and layout plan; run it from the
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
for device in ("XMPH",):
    entry = re.compile(r"\s*\"" + device + r"\",")
    if len(entry.findall(text)) != 1:
        sys.exit(f"no_hold.sh: the plan does not place {device} once")
    text = entry.sub("", text)
plan.write_text(text)
netlist = root / "netlist" / "bias_core.spice"
lines = netlist.read_text().splitlines(keepends=True)
kept = [line for line in lines if not line.startswith("XMPH ")]
if len(kept) != len(lines) - 1:
    sys.exit("no_hold.sh: the netlist does not hold XMPH once")
netlist.write_text("".join(kept))
'
header="Deliberate test bug (planted fault no_hold): removes the power-up hold's pull-up XMPH
from the netlist and from the plan, so that schematic and layout lose it alike.
Without it the sense reads the charge that nd keeps through a short power-down and lets go
at a few % of I_op, and signoff must fail startup_restart_low_supply. Applied by signoff to
a copy of the project, never to the project. Written by tests/faults/no_hold.sh."
write_patch no_hold "$edit" "$header"
