#!/usr/bin/env bash
# Writes tests/faults/no_hold.patch from the committed netlist and layout plan; run it from the
# project's root whenever either file's lines move.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
header="Deliberate test bug (planted fault no_hold): removes the power-up hold's pull-up XMPH
from the netlist and from the plan, so that schematic and layout lose it alike.
Without it the sense reads the charge that nd keeps through a short power-down and lets go
at a few % of I_op, and signoff must fail startup_restart_low_supply. Applied by signoff to
a copy of the project, never to the project. Written by tests/faults/no_hold.sh."
remove_devices no_hold "$header" XMPH
