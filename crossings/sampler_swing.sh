#!/bin/bash
set -eu

run=$1
work=$run/../$(basename "$run")_swing
rm -rf "$work"
mkdir -p "$work"
cp "$run/cells.spice" "$work/"
cp "$run/../../../spice/.spiceinit" "$work/"

sed -e '/^tran 10p 42n$/a\
meas tran p1_max max v(p1) from=3n to=42n\
meas tran p1_min min v(p1) from=3n to=42n\
meas tran hold_max max v(hold) from=3n to=42n\
print p1_max p1_min hold_max' "$run/run.sp" > "$work/run.sp"
grep -q "^meas tran p1_max " "$work/run.sp" || { echo "sampler_swing: no coarse sweep in $run/run.sp"; exit 1; }

# The bench may stop after the sweep, so ngspice's exit code does not decide
cd "$work"
ngspice -b run.sp > run.log 2>&1 || true
grep -E "^(p1_max|p1_min|hold_max) = " run.log || { echo "sampler_swing: no swing printed, see $work/run.log"; exit 1; }
