#!/bin/bash
gnuplot=$1; dir=$2
cases=tests/cases
mkdir -p "$dir"
rm -f "$dir"/*.png
pass=0; fail=0
ok()  { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $1"; }

# a PNG with its signature, and nothing written on a failure
drawn() {  # name png command...
  local name=$1 png=$2; shift 2
  if "$@" > "$dir/$name.out" 2>&1 && [ "$(head -c 4 "$png" 2>/dev/null | od -An -c | tr -d ' ')" = "211PNG" ]; then
    ok
  else
    bad "$name: no PNG ($(tail -1 "$dir/$name.out"))"
  fi
}
refused() {  # name png command...
  local name=$1 png=$2; shift 2
  if "$@" > "$dir/$name.out" 2>&1; then bad "$name: accepted"
  elif [ -s "$png" ]; then bad "$name: refused, but wrote $png"
  else ok
  fi
}
garble() {  # file line -> the file with that line's third field replaced by a word
  awk -v n="$2" 'NR == n { $3 = "garbled" } { print }' "$1"
}

# TUNING
tuning() {  # log stem
  awk -v curves="$dir/$2_f.txt" -v gain="$dir/$2_kvco.txt" -f plots/tuning.awk "$1" > "$dir/$2_bands.txt" &&
    "$gnuplot" -c plots/tuning.gp "$dir/$2_f.txt" "$dir/$2_kvco.txt" "$dir/$2.png" "test run"
}
drawn tuning "$dir/tuning.png" tuning $cases/plots_tuning_run.txt tuning
[ "$(grep -c 'kvco_cal min 10 max 10 GHz/V' "$dir/tuning_bands.txt")" = 16 ] && ok ||
  bad "tuning: 16 bands at 10 GHz/V read $(head -2 "$dir/tuning_bands.txt")"
refused tuning_missing "$dir/tuning_missing.png" tuning "$dir/no_such_file" tuning_missing
garble $cases/plots_tuning_run.txt 40 > "$dir/tuning_garbled.txt"
refused tuning_garbled "$dir/tuning_garbled.png" tuning "$dir/tuning_garbled.txt" tuning_garbled
grep -v '^f_b3_k4_' $cases/plots_tuning_run.txt > "$dir/tuning_gap.txt"
refused tuning_gap "$dir/tuning_gap.png" tuning "$dir/tuning_gap.txt" tuning_gap
grep -v tune_vdd_v $cases/plots_tuning_run.txt > "$dir/tuning_novdd.txt"
refused tuning_novdd "$dir/tuning_novdd.png" tuning "$dir/tuning_novdd.txt" tuning_novdd

# a kink at 0.48 vdd: 5 GHz/V below, 15 above, in rising and in falling line order
kink() {  # k -> f
  awk -v k="$1" 'BEGIN { print (k <= 4) ? 5 + 5 * 0.05 * k * 0.7 : 5 + 5 * 0.05 * 4 * 0.7 + 15 * 0.05 * (k - 4) * 0.7 }'
}
for order in "0 1 2 3 4 5 6 7 8" "8 7 6 5 4 3 2 1 0"; do
  for k in $order; do echo "f_b3_k${k}_ghz = $(kink "$k")"; done > "$dir/kink.txt"
  echo "tune_vdd_v = 0.7" >> "$dir/kink.txt"
  awk -v curves="$dir/kink_f.txt" -v gain="$dir/kink_kvco.txt" -f plots/tuning.awk "$dir/kink.txt" |
    grep -q 'band 3: .*kvco_cal min 5 max 15 GHz/V' && ok || bad "kink, points $order"
done

# LOCK TRANSIENT
lock() {  # transistors model png
  "$gnuplot" -c plots/lock.gp "$1" "$2" "$3" "test run"
}
drawn lock "$dir/lock.png" lock $cases/plots_lock_transistors.txt $cases/plots_lock_model.txt "$dir/lock.png"
refused lock_missing "$dir/lock_missing.png" \
  lock $cases/plots_lock_transistors.txt "$dir/no_such_file" "$dir/lock_missing.png"
awk 'NR == 9 { $2 = "garbled" } { print }' $cases/plots_lock_model.txt > "$dir/lock_garbled.txt"
refused lock_garbled "$dir/lock_garbled.png" \
  lock $cases/plots_lock_transistors.txt "$dir/lock_garbled.txt" "$dir/lock_garbled.png"

# PHASE NOISE
noise() {  # table png
  "$gnuplot" -c plots/phase_noise.gp "$1" "$2" "test run"
}
drawn phase_noise "$dir/phase_noise.png" noise $cases/plots_phase_noise.txt "$dir/phase_noise.png"
refused phase_noise_missing "$dir/phase_noise_missing.png" noise "$dir/no_such_file" "$dir/phase_noise_missing.png"
garble $cases/plots_phase_noise.txt 7 > "$dir/phase_noise_garbled.txt"
refused phase_noise_garbled "$dir/phase_noise_garbled.png" \
  noise "$dir/phase_noise_garbled.txt" "$dir/phase_noise_garbled.png"
cut -d' ' -f1-5 $cases/plots_phase_noise.txt > "$dir/phase_noise_short.txt"
refused phase_noise_short "$dir/phase_noise_short.png" \
  noise "$dir/phase_noise_short.txt" "$dir/phase_noise_short.png"

# COLD START
cold() {  # trace png
  "$gnuplot" -c plots/cold_start.gp "$1" "$2" "test run"
}
drawn cold_start "$dir/cold_start.png" cold $cases/plots_cold_start.txt "$dir/cold_start.png"
refused cold_start_missing "$dir/cold_start_missing.png" cold "$dir/no_such_file" "$dir/cold_start_missing.png"
garble $cases/plots_cold_start.txt 20 > "$dir/cold_start_garbled.txt"
refused cold_start_garbled "$dir/cold_start_garbled.png" \
  cold "$dir/cold_start_garbled.txt" "$dir/cold_start_garbled.png"

echo "plots-test: $pass passed, $fail failed"
[ $fail = 0 ]
