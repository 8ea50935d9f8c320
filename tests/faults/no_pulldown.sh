#!/usr/bin/env bash
# Writes tests/faults/no_pulldown.patch from the committed netlist and layout plan; run it from the
# project's root whenever either file's lines move.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/write_patch.sh"
header="Deliberate test bug (planted fault no_pulldown): removes the start-up pull-down XMSTP
from the netlist and from the plan, so that schematic and layout lose it alike.
Without it pg falls more slowly after a 1 us ramp to 1.1 V at -40 C, which
startup_ramp_1us_low_supply reads; with the power-up hold the row still holds, and the
fault stands on signoff/pending. Applied by signoff to a copy of the project, never to
the project. Written by tests/faults/no_pulldown.sh."
remove_devices no_pulldown "$header" XMSTP
