#!/bin/bash
# tuning_plot_test.sh BIN DIR: balro_tuning_plot against logs of known answer.
# - two bands with f = f0 + 10 GHz/V * vctrl at vdd = 0.7 V: kvco_cal 10 in both (a factor of 2
#   or a step in the wrong unit would read 20, 5 or 14.3);
# - a band whose gain is 5 GHz/V below 0.48 vdd and 15 above, with its lines in rising and in
#   falling order: kvco_cal min 5 max 15 both ways;
# - a garbled value, no supply line, a gap in the points, an empty log, no file: exit 1.
bin=$1; dir=$2
[ -x "$bin" ] || { echo "tuning_plot_test: no $bin" >&2; exit 1; }
mkdir -p "$dir"
pass=0; fail=0
ok()  { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $1"; }
line() {  # band k f
  printf 'f_b%d_k%d_ghz = %.9f\n' "$1" "$2" "$3"
}
# 1: straight lines, 10 GHz/V
{ for b in 0 1; do for k in 0 1 2 3 4 5 6 7 8; do
    line $b $k "$(awk -v b=$b -v k=$k 'BEGIN { print 8 - b + 10 * (0.28 + 0.05 * k) * 0.7 }')"; done; done
  echo "tune_vdd_v = 0.7"; } > "$dir/lin.log"
out=$("$bin" --log "$dir/lin.log" --out "$dir/lin.png" --title lin) || bad "straight lines: exit $?"
[ "$(echo "$out" | grep -c 'kvco_cal min 10 max 10 GHz/V')" = 2 ] && ok || bad "straight lines: $out"
[ -s "$dir/lin.png" ] && ok || bad "straight lines: no PNG"
# 2: a kink at 0.48 vdd (point 4): 5 GHz/V below, 15 above; both line orders
kink() {  # k -> f
  awk -v k=$1 'BEGIN { print (k <= 4) ? 5 + 5 * 0.05 * k * 0.7 : 5 + 5 * 0.05 * 4 * 0.7 + 15 * 0.05 * (k - 4) * 0.7 }'
}
{ for k in 0 1 2 3 4 5 6 7 8; do line 3 $k "$(kink $k)"; done; echo "tune_vdd_v = 0.7"; } > "$dir/kink_up.log"
{ echo "tune_vdd_v = 0.7"; for k in 8 7 6 5 4 3 2 1 0; do line 3 $k "$(kink $k)"; done; } > "$dir/kink_down.log"
for o in up down; do
  out=$("$bin" --log "$dir/kink_$o.log" --out "$dir/kink_$o.png" --title kink) || bad "kink $o: exit $?"
  echo "$out" | grep -q 'band 3: .*kvco_cal min 5 max 15 GHz/V' && ok || bad "kink $o: $out"
done
# 3: logs that must fail
sed 's/^f_b1_k3_ghz = .*/f_b1_k3_ghz = 6.1x/' "$dir/lin.log" > "$dir/garbled.log"
grep -v tune_vdd_v "$dir/lin.log" > "$dir/novdd.log"
grep -v '^f_b0_k4_' "$dir/lin.log" > "$dir/gap.log"
: > "$dir/empty.log"
for c in garbled novdd gap empty missing; do
  "$bin" --log "$dir/$c.log" --out "$dir/$c.png" --title "$c" > /dev/null 2>&1
  [ $? = 1 ] && ok || bad "$c log did not exit 1"
done
echo "tuning_plot_test: $pass passed, $fail failed"
[ $fail = 0 ]
