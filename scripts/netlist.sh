#!/usr/bin/env bash
# Netlists from the schematics
set -euo pipefail

repo=$(cd "$(dirname "$0")/.." && pwd)
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || { echo "netlist: no xschemrc at $rcfile" >&2; exit 1; }
command -v xschem > /dev/null || { echo "netlist: xschem not found" >&2; exit 1; }

# Without a .xschem folder in HOME some xschem runs exit 1 and write nothing
mkdir -p "$HOME/.xschem"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

fail() {
    echo "netlist: $*" >&2
    exit 1
}

symbol_pins() {
    awk '/^B 5 / && match($0, /name=[^ }]+/) { printf " %s", substr($0, RSTART + 5, RLENGTH - 5) }' "$1"
}

netlist() {
    local kind=$1 cell=$2 output=$3 title=${4:-}
    local options='set undo_type memory'
    [ "$kind" = cell ] && options="$options; set top_is_subckt 1"
    echo "netlist: xschem/$cell.sch -> $output"

    # Run from xschem/ because xschem looks up the project's own symbols in the current folder
    rm -f "$work/$cell.spice"
    (cd "$repo/xschem" && xschem -n -s -q -x --rcfile "$rcfile" --tcl "$options" \
        -o "$work" -N "$cell.spice" "$cell.sch") > "$work/xschem.log" 2>&1 ||
        { cat "$work/xschem.log" >&2; fail "xschem failed on $cell.sch"; }
    [ -s "$work/$cell.spice" ] || { cat "$work/xschem.log" >&2; fail "xschem wrote no netlist for $cell.sch"; }
    if grep -q 'IS MISSING' "$work/$cell.spice"; then
        grep 'IS MISSING' "$work/$cell.spice" >&2
        fail "$cell.sch uses a symbol that xschem cannot find"
    fi
    if [ "$kind" = cell ]; then
        local ports=".subckt $cell$(symbol_pins "$repo/xschem/$cell.sym")"
        grep -qFx "$ports" "$work/$cell.spice" || fail "$cell.spice lacks the line '$ports'"
        echo "netlist:   $ports"
    fi

    # Strip the checkout folder from the path comments so that the output is the same in any clone
    mkdir -p "$(dirname "$repo/$output")"
    {
        [ -z "$title" ] || printf '%s\n' "$title"
        sed "s|$repo/||g" "$work/$cell.spice"
    } > "$repo/$output"
}

# Netlist every schematic, or only those named on the command line
wanted=" $* "
netlist_if() {
    [ $# -gt 0 ] || return 0
    if [ "$wanted" = "  " ] || [[ "$wanted" == *" $2 "* ]]; then
        netlist "$@"
    fi
}

netlist_if cell diff_pair cells/diff_pair.spice
netlist_if cell ptap_ring cells/ptap_ring.spice
netlist_if cell current_mirror cells/current_mirror.spice
netlist_if cell latch_pair cells/latch_pair.spice
netlist_if cell resistor_array cells/resistor_array.spice
netlist_if cell nwell_ring cells/nwell_ring.spice
netlist_if cell cascode_pair cells/cascode_pair.spice

# Primitive sizes of the comparator
netlist_if cell diff_pair_input cells/diff_pair_input.spice
netlist_if cell diff_pair_steer cells/diff_pair_steer.spice
netlist_if cell current_mirror_tail cells/current_mirror_tail.spice
netlist_if cell resistor_array_load cells/resistor_array_load.spice
netlist_if cell resistor_array_bias cells/resistor_array_bias.spice

# Own cells and the comparator
netlist_if cell enable cells/enable.spice
netlist_if cell equalisers cells/equalisers.spice
netlist_if cell strobe_buffer cells/strobe_buffer.spice
netlist_if cell slave_latch cells/slave_latch.spice
netlist_if cell sr_latch cells/sr_latch.spice
netlist_if cell cs_cap cells/cs_cap.spice
netlist_if cell comparator cells/comparator.spice

netlist_if bench pair_tb benches/pair.spice "Pair offset bench"
netlist_if bench mirror_tb benches/mirror.spice "Mirror ratio bench"
netlist_if bench latch_tb benches/latch.spice "Latch offset bench"
netlist_if bench resistors_tb benches/resistors.spice "Resistor ratio bench"
netlist_if bench regen_tb benches/regen.spice "Comparator regeneration bench"
netlist_if bench settling_tb benches/settling.spice "Comparator settling bench"
netlist_if bench offset_tb benches/offset.spice "Comparator offset bench"
netlist_if bench offset_fine_tb benches/offset_fine.spice "Comparator fine offset bench"
netlist_if bench memory_tb benches/memory.spice "Comparator memory bench"
netlist_if bench kickback_tb benches/kickback.spice "Comparator kickback bench"
netlist_if bench energy_tb benches/energy.spice "Comparator energy bench"
netlist_if bench icmr_tb benches/icmr.spice "Comparator input common-mode bench"
netlist_if bench noise_tb benches/noise.spice "Comparator noise bench"
echo "netlist: done"
