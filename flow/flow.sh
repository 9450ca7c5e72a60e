#!/bin/sh
set -eu

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/sky130hd/alrmix_sar/base
reports=$work/reports/sky130hd/alrmix_sar/base
logs=$work/logs/sky130hd/alrmix_sar/base
export TMPDIR=/tmp

orfs() {
    make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" \
        WORK_HOME="$work" "$@"
}

# number after the last match of a pattern, or a failed run
last_number() {
    value=$(sed -n "s/$1 *\(-\{0,1\}[0-9][0-9.eE+-]*\).*/\1/p" "$2" 2>/dev/null | tail -n 1 | sed 's/\.$//')
    [ -n "$value" ] || { echo "no '$1' in $2" >&2; exit 1; }
    echo "$value"
}

# PLACE AND ROUTE
mkdir -p "$work"
orfs > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

# DRC
# A copy of the stock deck runs on one thread instead of four, and with the front-end rules it leaves out.
sed -e 's/^threads(4)/threads(1)/' -e 's/^FEOL *= *false/FEOL = true/' \
    "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc" && grep -q '^FEOL = true' "$work/sky130hd.lydrc"
orfs KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" drc > "$work/drc.log" 2>&1 || { tail -n 40 "$work/drc.log"; exit 1; }

route=$(last_number ".*Number of violations =" "$logs/5_2_route.log")
antenna_nets=$(grep "ANT-0002" "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p')
antenna_pins=$(grep "ANT-0001" "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Found \([0-9]*\) pin violations.*/\1/p')
drc=$(cat "$reports/6_drc_count.rpt")
for count in "$route" "$antenna_nets" "$antenna_pins" "$drc"; do
    case $count in ''|*[!0-9]*) echo "unreadable violation count '$count'" >&2; exit 1 ;; esac
done

# TIMING
# One session a corner with only its own Liberty loaded, as in the flow's CORNERS, so that no corner's
# latency mixes into another's.
: > "$work/slacks.txt"
for corner in SLOW FAST; do
    libs=$(orfs -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: *//p")
    [ -n "$libs" ]
    log=$work/timing_$corner.log
    RESULTS=$results LIBERTY=$libs SDC=$root/flow/alrmix_sar.sdc \
        openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "$log" 2>&1
    endpoints=$(last_number "^endpoints" "$log")
    setup=$(last_number "^setup_slack" "$log")
    hold=$(last_number "^hold_slack" "$log")
    [ "$endpoints" -gt 0 ]
    echo "$corner $setup $hold" >> "$work/slacks.txt"
done

echo "route_violations = $route"
echo "antenna_violations = $((antenna_nets + antenna_pins))"
echo "drc_violations = $drc"
echo "violations = $((route + antenna_nets + antenna_pins + drc))"

# Slacks are in seconds. One above 1 us is the timer's infinity, which means nothing was timed.
awk '
    NF != 3 || $2 !~ /^-?[0-9]/ || $3 !~ /^-?[0-9]/ || $2 > 1e-6 || $3 > 1e-6 { bad = 1 }
    NR == 1 || $2 < setup { setup = $2 }
    NR == 1 || $3 < hold { hold = $3 }
    END {
        if (bad || NR != 2) exit 1
        printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\n", setup * 1e9, hold * 1e9
    }' "$work/slacks.txt"
