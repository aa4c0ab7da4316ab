#!/bin/bash
# Runs each block's shortest bench once at every crossing of the specification's ranges.
set -u

CONFIG=crossings/panhold_crossings.toml
OUT=${CROSSINGS_OUT:-build/crossings}
CORNERS=${CORNERS:-"ss_cold ff_hot_low ss_rc_low ff_rc_high"}
BENCHES=${BENCHES:-"vco divider pfd_cp bias comparator hold_buffer sampler"}
LONG_BENCHES=${LONG_BENCHES:-"base_delay"}
JOBS=2

run_one() {
	local bench=$1 corner=$2
	local log=$OUT/logs/$bench.$corner.log
	local start=$(date +%s)
	signoff sim $CONFIG "$bench" --corner "$corner" -j 1 --out "$OUT/$corner/$bench" > "$log" 2>&1
	local status=$?
	echo "exit $status after $(( $(date +%s) - start )) s" >> "$log"
	echo "$status" > "$OUT/logs/$bench.$corner.rc"
}

mkdir -p "$OUT/logs"

# SHORT BENCHES, TWO AT A TIME
for bench in $BENCHES; do
	for corner in $CORNERS; do
		while [ "$(jobs -rp | wc -l)" -ge $JOBS ]; do
			wait -n
		done
		run_one "$bench" "$corner" &
	done
done
wait

# DELAY-LINE BENCH ALONE
# Its script keeps two ngspice runs going at once, so it takes both cores by itself.
for bench in $LONG_BENCHES; do
	for corner in $CORNERS; do
		run_one "$bench" "$corner"
	done
done

# SUMMARY
failed=0
for bench in $BENCHES $LONG_BENCHES; do
	for corner in $CORNERS; do
		log=$OUT/logs/$bench.$corner.log
		status=$(cat "$OUT/logs/$bench.$corner.rc" 2>/dev/null || echo missing)
		echo "== $bench at $corner: exit $status"
		grep -E "^row |error|Error|stopped|unmeasured" "$log" 2>/dev/null || echo "no row printed"
		[ "$status" = 0 ] || failed=1
	done
done
exit $failed
