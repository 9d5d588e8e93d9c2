#!/bin/sh
set -eu

decks=$(cd "$(dirname "$0")" && pwd)
runs=${1:-/tmp/review_runs}

# KIT
# ngspice expands $PDK_ROOT in the decks' .lib lines, so it must name the kit's root.
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
if [ ! -f "$library" ]; then
    echo "no kit model library at $library" >&2
    exit 1
fi
export PDK_ROOT

mkdir -p "$runs"
cd "$runs"

# run one deck at one corner: deck corner process temperature vdda
run() {
    sed -e "s|^\.lib \(.*\) [a-z]*\$|.lib \1 $3|" \
        -e "s|^\.temp .*|.temp $4|" \
        -e "s|^\.param vdda=.*|.param vdda=$5|" \
        "$decks/$1.sp" > "$1_$2.sp"
    if ! ngspice -b -o "$1_$2.log" "$1_$2.sp" > /dev/null 2>&1; then
        echo "ngspice failed on $1 at $2, see $runs/$1_$2.log" >&2
        exit 1
    fi
    echo "# $1 $2: $3 $4 C $5 V"
    grep -E '^[a-z_]+ = ' "$1_$2.log"
}

# TAP SWITCH
run tap_switch ss_cold ss -40 1.62
run tap_switch tt tt 27 1.8
run tap_switch ss_hot ss 125 1.62

# PAIR HEADROOM
run pair_headroom ss_cold ss -40 1.62
run pair_headroom tt tt 27 1.8
run pair_headroom ff_cold ff -40 1.98
run pair_headroom ff_hot ff 125 1.98
