#!/usr/bin/env bash
# Writes tests/faults/no_startup.patch from the committed netlist and layout plan; run it from the
# project's root whenever either file's lines move.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
header="Deliberate test bug (planted fault no_startup): removes the start-up devices, the natives
XMST1 and XMST2 and the pull-down XMSTP, from the netlist and the layout plan, so that
schematic and layout lose them alike. Without them the core stays in its zero-current state
and signoff must fail startup_zero_state. Applied by signoff to a copy of the project, never
to the project. Written by tests/faults/no_startup.sh."
remove_devices no_startup "$header" XMST1 XMST2 XMSTP
