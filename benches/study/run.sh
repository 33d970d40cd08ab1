#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: benches/study/run.sh NETLIST" >&2
    exit 2
fi
if [ ! -f "$1" ]; then
    echo "no netlist $1, run signoff extract first" >&2
    exit 1
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
netlist="$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
decks="bufd_input_in_t3 bufd_dis_charge"
failed=""

# name, process, vdd and temp of each corner of the specification
for corner in "tt tt 3.3 25" "ss ss 3.0 125"; do
    set -- $corner
    name=$1
    run="$root/build/run/study/$name"

    # run folder
    mkdir -p "$run"
    rm -f "$run"/*.log "$run"/*.sp "$run"/*.inc
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
    for deck in $decks; do
        cp "$here/$deck.sp" "$run/"
    done
    printf '* corner %s\n.lib cornerMOShv.lib mos_%s\n.param vdd=%s\n.temp %s\n' \
        "$name" "$2" "$3" "$4" > "$run/corner.inc"
    printf '.include %s\n' "$netlist" > "$run/cell.inc"

    # decks
    for deck in $decks; do
        log="$run/$deck.log"
        if ! (cd "$run" && ngspice -b "$deck.sp" > "$log" 2>&1); then
            echo "$deck at $name: ngspice failed, see $log" >&2
            failed="$failed $deck@$name"
            continue
        fi

        # ngspice goes on after an error in .control
        if grep -q '^Error' "$log"; then
            echo "$deck at $name: $(grep -m1 '^Error' "$log"), see $log" >&2
            failed="$failed $deck@$name"
            continue
        fi

        # every result echoed, every value a number
        want=$(grep -c '^echo "result ' "$run/$deck.sp" || true)
        got=$(grep -Ec '^result [A-Za-z0-9_]+ = -?[0-9.]+(e[-+]?[0-9]+)?$' "$log" || true)
        if [ "$want" -eq 0 ] || [ "$got" -ne "$want" ]; then
            echo "$deck at $name: $got of $want results, see $log" >&2
            failed="$failed $deck@$name"
            continue
        fi
        grep '^result ' "$log" | sed "s/^result /$name /"
    done
done

if [ -n "$failed" ]; then
    echo "study failed:$failed" >&2
    exit 1
fi
