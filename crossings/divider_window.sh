#!/bin/bash
set -eu

run=$1
stop=${2:-150n}
work=$run/../$(basename "$run")_window
rm -rf "$work"
mkdir -p "$work"
cp "$run/cells.spice" "$work/"
cp "$run/../../../spice/.spiceinit" "$work/"

# Longer window, then the rises of each output in input periods from the first
sed -e "s/^tran 25p 90n$/tran 25p $stop/" \
	-e '/^print ratio_n10 /a\
foreach n 10 15 20\
  let k = 1\
  while k < 31\
    let t = -1\
    meas tran t when v(div$n)=$&vh rise=$&k\
    if t > 0\
      let cycles = t/period\
      echo "rise n$n $&k $&t $&cycles"\
    end\
    let k = k + 1\
  end\
end' "$run/run.sp" > "$work/run.sp"
grep -q "^tran 25p $stop$" "$work/run.sp" || { echo "divider_window: no tran line to lengthen in $run/run.sp"; exit 1; }

cd "$work"
ngspice -b run.sp > run.log 2>&1 || true
grep -E "^rise n|^ratio_n|^ratio_error|^divider:" run.log
