# write_patch NAME EDIT HEADER, sourced by the fault scripts, writes tests/faults/NAME.patch.
# EDIT is Python that changes the copies under the folder given as its first argument. HEADER
# opens the patch and says that it is a deliberate test bug.
write_patch() {
    local name=$1 edit=$2 header=$3 work file status changed=0
    work=$(mktemp -d)
    trap 'rm -rf "${work:-}"' RETURN
    mkdir -p "$work/a/layout" "$work/a/netlist"
    cp layout/bias_core_plan.toml "$work/a/layout/"
    cp netlist/bias_core.spice "$work/a/netlist/"
    cp -r "$work/a" "$work/b"
    python3 - "$work/b" <<< "$edit"
    {
        printf '%s\n' "$header"
        for file in layout/bias_core_plan.toml netlist/bias_core.spice; do
            # diff exits 0 on equal files, 1 when they differ and 2 on trouble
            status=0
            (cd "$work" && diff -u "a/$file" "b/$file") > "$work/patch.diff" || status=$?
            [ "$status" -le 1 ] || { echo "$name.sh: diff of $file exited $status" >&2; return 1; }
            [ "$status" -eq 1 ] || continue
            changed=$((changed + 1))
            sed -e "s|^--- a/\([^\t]*\).*|--- a/\1|" -e "s|^+++ b/\([^\t]*\).*|+++ b/\1|" "$work/patch.diff"
        done
    } > "tests/faults/$name.patch.new"
    [ "$changed" -gt 0 ] || { echo "$name.sh: the edit changed no file" >&2; rm -f "tests/faults/$name.patch.new"; return 1; }
    mv "tests/faults/$name.patch.new" "tests/faults/$name.patch"
}

# remove_devices NAME HEADER DEVICE..., for the faults that take devices out of netlist and plan
# alike, writes tests/faults/NAME.patch through write_patch.
remove_devices() {
    local name=$1 header=$2
    shift 2
    local edit='
import os
import re
import sys
from pathlib import Path
root, name, devices = Path(sys.argv[1]), os.environ["FAULT_NAME"], os.environ["FAULT_DEVICES"].split()
plan = root / "layout" / "bias_core_plan.toml"
text = plan.read_text()
for device in devices:
    entry = re.compile(r"\s*\"" + device + r"\",")
    if len(entry.findall(text)) != 1:
        sys.exit(f"{name}.sh: the plan does not place {device} once")
    text = entry.sub("", text)
plan.write_text(text)
netlist = root / "netlist" / "bias_core.spice"
lines = netlist.read_text().splitlines(keepends=True)
kept = [line for line in lines if line.split(" ", 1)[0] not in devices]
if len(kept) != len(lines) - len(devices):
    sys.exit(f"{name}.sh: the netlist does not hold each of {devices} once")
netlist.write_text("".join(kept))
'
    FAULT_NAME=$name FAULT_DEVICES="$*" write_patch "$name" "$edit" "$header"
}
