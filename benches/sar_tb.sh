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

# The header does not load the model, and pre_osdi in .control comes too late: .spiceinit loads it.
echo "osdi $model" > "$run/.spiceinit"
header=${SIGNOFF_HEADER:-$run/typical.spice}
[ -n "${SIGNOFF_HEADER:-}" ] || printf '.temp 27\n.param vdd=1.8\n' > "$header"
sed "s|\$ROOT|$root|g" benches/search.spice > "$run/search.spice"
sed -e "s|\$ROOT|$root|g" -e "s|\$SIGNOFF_HEADER|$header|" benches/sar_tb.spice > "$run/sar_tb.spice"

cd "$run"
status=0
ngspice -b sar_tb.spice > sar_tb.log 2>&1 || status=$?
grep -E '^(case [0-9]+:|cases = |failures = )' sar_tb.log || true

# A failed measure fails its case in the deck; any other error voids the run.
if [ "$status" != 0 ] || grep '^Error' sar_tb.log | grep -qv '^Error: measure '; then
    grep '^Error' sar_tb.log >&2 || true
    echo "ngspice exited with $status; see $run/sar_tb.log" >&2
    exit 1
fi
grep -Eq '^cases = [1-9][0-9]*$' sar_tb.log && grep -Eq '^failures = [0-9]+$' sar_tb.log
