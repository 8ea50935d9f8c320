# write_patch NAME EDIT HEADER, sourced by the fault scripts, writes tests/faults/NAME.patch.
# EDIT is Python that changes the copies under the folder given as its first argument. HEADER
# opens the patch and says that it is a deliberate test bug.
write_patch() {
    local name=$1 edit=$2 header=$3 work file status changed=0
    work=$(mktemp -d)
    trap 'rm -rf "$work"' RETURN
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
