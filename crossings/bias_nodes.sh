#!/bin/bash
set -eu

run=$1
work=$run/../$(basename "$run")_nodes
rm -rf "$work"
mkdir -p "$work"
cp "$run/cells.spice" "$work/"
cp "$run/../../../spice/.spiceinit" "$work/"

sed -e '/^print i_unit_ua /a\
meas tran st_v find v(xdut.st) at=9.9u\
meas tran nbias_v find v(nbias) at=9.9u\
meas tran pbias_v find v(pbias) at=9.9u\
meas tran ns_v find v(xdut.ns) at=9.9u\
print st_v nbias_v pbias_v ns_v' "$run/run.sp" > "$work/run.sp"
grep -q "^meas tran st_v " "$work/run.sp" || { echo "bias_nodes: no print line to follow in $run/run.sp"; exit 1; }

cd "$work"
# A bias that never starts makes the bench quit with an error, after its nodes are printed
ngspice -b run.sp > run.log 2>&1 || true
for name in i_unit_ua st_v nbias_v pbias_v ns_v; do
	grep -q "^$name = " run.log || { echo "bias_nodes: no $name in $work/run.log"; exit 1; }
done
grep -E "^(i_unit_ua|st_v|nbias_v|pbias_v|ns_v) = " run.log
