#!/bin/sh
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/sar_tb}
model=$root/build/model/alrmix.osdi
search=$root/build/sar/alrmix_sar_cosim.so
mkdir -p "$run"
for built in "$model" "$search"; do
    [ -f "$built" ] || { echo "missing $built (make build)" >&2; exit 1; }
done

# The header does not load the model, and pre_osdi in .control comes too late, so .spiceinit loads it.
echo "osdi $model" > "$run/.spiceinit"
header=${SIGNOFF_HEADER:-$run/typical.spice}
[ -n "${SIGNOFF_HEADER:-}" ] || printf '.temp 27\n.param vdd=1.8\n' > "$header"
sed "s|\$ROOT|$root|g" benches/search.spice > "$run/search.spice"

# CASES
# The deck prints how many cases it holds, and each run checks one of them.
cd "$run"
rm -f case_*.spice case_*.log
index=0
cases=1
while [ "$index" -lt "$cases" ]; do
    sed -e "s|\$ROOT|$root|g" -e "s|\$SIGNOFF_HEADER|$header|" -e "s|\$CASE|$index|" \
        "$root/benches/sar_tb.spice" > "case_$index.spice"
    status=0
    ngspice -b "case_$index.spice" > "case_$index.log" 2>&1 || status=$?
    grep -E '^case [0-9]+:' "case_$index.log" || true

    # A failed measure fails its case in the deck. Any other error voids the run.
    if [ "$status" != 0 ] || grep '^Error' "case_$index.log" | grep -qv '^Error: measure '; then
        grep '^Error' "case_$index.log" >&2 || true
        echo "ngspice exited with $status; see $run/case_$index.log" >&2
        exit 1
    fi
    cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "case_$index.log")
    [ -n "$cases" ] && [ "$(grep -Ec '^case [0-9]+: .*, failed [01]$' "case_$index.log")" = 1 ]
    index=$((index + 1))
done

echo "cases = $cases"
echo "failures = $(cat case_*.log | grep -Ec '^case [0-9]+: .*, failed 1$' || true)"
