#!/bin/bash
set -u

CONFIG=crossings/panhold_crossings.toml
OUT=${CROSSINGS_OUT:-build/crossings}
CORNERS=${CROSSINGS-"ss_cold ff_hot_low ss_rc_low ff_rc_high"}
BENCHES=${CROSSING_BENCHES-"vco divider pfd_cp bias comparator hold_buffer sampler"}
LONG_BENCHES=${CROSSING_LONG_BENCHES-"base_delay"}
LOOP_BENCHES=${CROSSING_LOOP_BENCHES-"loop loop_early loop_whole"}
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

run_paired() {
	local bench corner
	for bench in "$@"; do
		for corner in $CORNERS; do
			while [ "$(jobs -rp | wc -l)" -ge $JOBS ]; do
				wait -n
			done
			run_one "$bench" "$corner" &
		done
	done
	wait
}

mkdir -p "$OUT/logs"

# SHORT BENCHES, TWO AT A TIME
run_paired $BENCHES

# DELAY-LINE BENCH ALONE
# Its script keeps two ngspice runs going at once, so it takes both cores by itself.
for bench in $LONG_BENCHES; do
	for corner in $CORNERS; do
		run_one "$bench" "$corner"
	done
done

# CLOSED LOOP, TWO AT A TIME
# Each run takes 30 to 70 CPU-minutes: the lock search, then a late (loop) or early (loop_early)
# pi/4 step with the transistor run for loop, or the whole transistor loop with and without the late
# step (loop_whole).
run_paired $LOOP_BENCHES

# NODE LISTINGS AND SWEEPS
failed=0
if [[ " $BENCHES " == *" bias "* ]]; then
	for corner in $CORNERS; do
		crossings/bias_nodes.sh "$OUT/$corner/bias/spec/bias/$corner" > "$OUT/logs/bias_nodes.$corner.txt" 2>&1 || failed=1
	done
	if [[ " $CORNERS " == *" ss_cold "* ]]; then
		signoff sim $CONFIG bias --corner ss_cold -j 1 --at vdd=1.65,1.71,1.75,1.8,1.89 \
			--out "$OUT/sweeps/bias_vdd" > "$OUT/logs/bias_sweep_vdd.log" 2>&1
		signoff sim $CONFIG bias --corner ss_cold -j 1 --at temp=-40,-30,-20,-10,0,27 \
			--out "$OUT/sweeps/bias_temp" > "$OUT/logs/bias_sweep_temp.log" 2>&1
	fi
fi
if [[ " $BENCHES " == *" divider "* ]]; then
	for corner in $CORNERS; do
		while [ "$(jobs -rp | wc -l)" -ge $JOBS ]; do
			wait -n
		done
		crossings/divider_window.sh "$OUT/$corner/divider/spec/divider/$corner" 150n \
			> "$OUT/logs/divider_window.$corner.txt" 2>&1 &
	done
	wait
	for corner in $CORNERS; do
		grep -q "^ratio_error" "$OUT/logs/divider_window.$corner.txt" || failed=1
	done
fi
if [[ " $BENCHES " == *" sampler "* ]]; then
	for corner in $CORNERS; do
		crossings/sampler_swing.sh "$OUT/$corner/sampler/spec/sampler/$corner" \
			> "$OUT/logs/sampler_swing.$corner.txt" 2>&1 || failed=1
	done
fi

# SUMMARY
for bench in $BENCHES $LONG_BENCHES $LOOP_BENCHES; do
	for corner in $CORNERS; do
		log=$OUT/logs/$bench.$corner.log
		status=$(cat "$OUT/logs/$bench.$corner.rc" 2>/dev/null || echo missing)
		echo "== $bench at $corner: exit $status"
		grep -E "^row |error|Error|stopped|unmeasured" "$log" 2>/dev/null || echo "no row printed"
		[ "$status" = 0 ] || failed=1
	done
done
for listing in "$OUT"/logs/*.txt; do
	[ -e "$listing" ] || continue
	echo "== $(basename "$listing" .txt)"
	cat "$listing"
done
for sweep in "$OUT"/logs/bias_sweep_*.log; do
	[ -e "$sweep" ] || continue
	echo "== $(basename "$sweep" .log)"
	grep -E "^bias |^row " "$sweep" || { echo "no figure printed"; failed=1; }
done
exit $failed
