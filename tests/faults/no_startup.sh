#!/usr/bin/env bash
# Writes tests/faults/no_startup.patch from the committed netlist and layout plan; run it from the
# project's root whenever either file's lines move.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
edit='
import sys
from pathlib import Path
root = Path(sys.argv[1])
plan = root / "layout" / "bias_core_plan.toml"
text = plan.read_text()
row = """# The start-up natives (3.3 V devices in thick oxide), in a row of their own.
[[row]]
name = "startup"
gap = 1.5
devices = [
    "XMST1", "XMST2",
]

"""
if row not in text:
    sys.exit("no_startup.sh: the plan'"'"'s start-up row is not where the patch expects it")
text = text.replace(row, "")
entry = "\"XMSN2\", \"XMSTP\", \"XR1\","
if text.count(entry) != 1:
    sys.exit("no_startup.sh: the plan'"'"'s core_n row does not hold XMSTP where the patch expects it")
plan.write_text(text.replace(entry, "\"XMSN2\", \"XR1\","))
netlist = root / "netlist" / "bias_core.spice"
lines = netlist.read_text().splitlines(keepends=True)
kept = [line for line in lines if not line.startswith(("XMST1 ", "XMST2 ", "XMSTP "))]
if len(kept) != len(lines) - 3:
    sys.exit("no_startup.sh: the netlist does not hold XMST1, XMST2 and XMSTP once each")
netlist.write_text("".join(kept))
'
header="Deliberate test bug (planted fault no_startup): removes the start-up devices, the natives
XMST1 and XMST2 and the pull-down XMSTP, from the netlist and the layout plan, so that
schematic and layout lose them alike. Without them the core stays in its zero-current state
and signoff must fail startup_zero_state. Applied by signoff to a copy of the project, never
to the project. Written by tests/faults/no_startup.sh."
write_patch no_startup "$edit" "$header"
