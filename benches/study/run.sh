#!/bin/sh
set -e

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run="$root/build/run/study"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2

# run folder
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp "$here/bufd_input_in_t3.sp" "$here/bufd_dis_charge.sp" "$run/"

# decks
cd "$run"
for deck in bufd_input_in_t3 bufd_dis_charge; do
    ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { echo "$deck failed, see $run/$deck.log" >&2; exit 1; }
    grep '^result ' "$deck.log" | sed 's/^result //'
done
