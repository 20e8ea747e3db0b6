#!/bin/sh
set -u

case $0 in
    */*) here=${0%/*} ;;
    *) here=. ;;
esac
here=$(cd "$here" && pwd)
root=${here%/*}
cell=chimatch_lna

fail() {
    echo "netlist: $*" >&2
    exit 1
}

# netlist checks
check_netlist() {
    netlist=$1
    if [ ! -f "$netlist" ]; then
        echo "netlist: $netlist was not written" >&2
        return 1
    fi
    if [ ! -s "$netlist" ]; then
        echo "netlist: $netlist is empty" >&2
        return 1
    fi
    if ! grep -q "^\.subckt $cell in out vdd vss\$" "$netlist"; then
        echo "netlist: $netlist has no '.subckt $cell in out vdd vss'" >&2
        return 1
    fi
    awk '
        function complain(message) {
            printf "%s:%d: %s\n", FILENAME, start, message > "/dev/stderr"
            errors++
        }
        function flush(    count, tokens, i, key, value, name, model, required, seen, nets, net) {
            if (card == "") return
            if (card ~ /tcleval\(/) complain("tcleval( left unevaluated")
            if (card ~ /@/) complain("unresolved @ attribute")
            count = split(card, tokens, /[ \t]+/)
            if (tolower(tokens[1]) == ".subckt") {
                subckt = tokens[2]
                split("", uses)
                split("", ports)
                for (i = 3; i <= count; i++) ports[tokens[i]] = 1
            } else if (tolower(tokens[1]) == ".ends") {
                for (net in uses)
                    if (uses[net] == 1 && !(net in ports))
                        complain(subckt ": net " net " reaches one pin only")
            } else if (tokens[1] ~ /^[Xx]/) {
                name = tokens[1]
                model = ""
                nets = 0
                for (i = 2; i <= count; i++) {
                    if (tokens[i] ~ /=/) {
                        key = substr(tokens[i], 1, index(tokens[i], "=") - 1)
                        value = substr(tokens[i], index(tokens[i], "=") + 1)
                        if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
                            complain(name ": " key " is not a plain number (" value ")")
                        seen[key] = 1
                    } else {
                        if (model != "") positional[++nets] = model
                        model = tokens[i]
                    }
                }
                for (i = 1; i <= nets; i++) {
                    uses[positional[i]]++
                    if (positional[i] ~ /^net[0-9]+$/)
                        complain(name ": net " positional[i] " has no label in the schematic")
                }
                required = ""
                if (model ~ /^sky130_fd_pr__[np]fet_/) required = "L W nf m"
                else if (model ~ /^sky130_fd_pr__res_/) required = "L m"
                else if (model ~ /^sky130_fd_pr__cap_mim_/) required = "W L m"
                count = split(required, tokens, " ")
                for (i = 1; i <= count; i++)
                    if (!(tokens[i] in seen)) complain(name ": " tokens[i] "= missing")
            }
            card = ""
        }
        /^\*/ { next }
        /^\+/ { card = card " " substr($0, 2); next }
        { flush(); card = $0; start = FNR }
        END { flush(); exit errors > 0 }
    ' "$netlist" || {
        echo "netlist: $netlist failed its checks" >&2
        return 1
    }
}

if [ "${1:-}" = "--check" ]; then
    [ $# -eq 2 ] || fail "usage: netlist.sh --check netlist.spice"
    check_netlist "$2" || exit 1
    exit 0
fi
[ $# -le 1 ] || fail "usage: netlist.sh [output folder] | netlist.sh --check netlist.spice"

# inputs
command -v xschem >/dev/null || fail "xschem not found on PATH"
command -v tclsh >/dev/null || fail "tclsh not found on PATH"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" ] || fail "sky130A xschem setup not found under \$PDK_ROOT"
sizes=$root/design/sizes.tcl
[ -f "$sizes" ] || fail "sizes file design/sizes.tcl not found"

# xschem hides the rc file's messages in batch mode, so check the sizes here first
tclsh "$root/bin/chimatch" sizes "$sizes" >/dev/null || fail "design/sizes.tcl does not load"

output=${1:-$root/build/netlist}
mkdir -p "$output" || fail "cannot create $output"
output=$(cd "$output" && pwd)
netlist=$output/$cell.spice
log=$output/xschem.log
rm -f "$netlist" "$log"

# xschem needs a writable ~/.xschem, which a fresh CI home lacks
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    export HOME=$output/home
fi
mkdir -p "$HOME/.xschem" || fail "cannot create $HOME/.xschem"

# memory undo keeps parallel batch runs from sharing undo files
(cd "$root" && xschem --rcfile "$here/xschemrc" -n -s -q -x -o "$output" -l "$log" \
    --tcl 'set undo_type memory; set lvs_netlist 1; set top_is_subckt 1' \
    "$here/$cell.sch" </dev/null)
status=$?
if [ $status -ne 0 ]; then
    [ -f "$log" ] && grep -v '^Sourcing\|^Using run time' "$log" >&2
    rm -f "$netlist"
    fail "xschem exited with status $status"
fi

# a rejected netlist is removed so that make does not take it as up to date
if ! check_netlist "$netlist"; then
    rm -f "$netlist"
    exit 1
fi
echo "$netlist"
