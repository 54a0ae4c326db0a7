# shellcheck shell=bash
# Sourced by bench/model after bench/measure.sh (meas_sim, logval, die, bit, meas_time).

ICP_SEEDS=$(seq 1 20)
ICP_TRIM=8
ICP_X=0.48

# ---- draws as in bench/pfdcp ----
# pfdcp's cell list, in its order
icp_pfdcp_cells() {
  awk '/^\[\[/ { inb = ($0 == "[[bench]]"); isp = 0; incell = 0; next }
    inb && /^name *= *"pfdcp"/ { isp = 1 }
    inb && /^cell *=/ { incell = 1; buf = "" }
    incell { buf = buf " " $0; if ($0 ~ /\]/) { incell = 0; if (isp) cells = buf } }
    END { gsub(/cell *= *\[|\]|[",]/, " ", cells); n = split(cells, c, /[ \t]+/)
      for (i = 1; i <= n; i++) if (c[i] != "") printf "%s ", c[i] }' "$MEAS_ROOT/signoff/balro.toml"
}

# bench/mismatch.awk draws in netlist order, so the netlist's cells (each after its "* NAME"
# line) are put in pfdcp's order, up to the later of bias_gen and pump. A seed here is then the
# same sample as in pfdcp.
icp_cells() {  # $1 output file
  local order
  order=$(icp_pfdcp_cells)
  [[ " $order " == *" bias_gen "* && " $order " == *" pump "* ]] ||
    die "icp: no pfdcp cell list with bias_gen and pump in signoff/balro.toml"
  awk -v order="$order" '
    FNR == NR { if ($0 ~ /^\* [A-Za-z0-9_]+$/) cur = $2
      if (cur != "") body[cur] = body[cur] $0 "\n"; next }
    END { n = split(order, o, " "); left = 2
      for (i = 1; i <= n && left > 0; i++) {
        if (!(o[i] in body)) { print "icp: cell " o[i] " is not in the netlist" > "/dev/stderr"; exit 1 }
        printf "%s", body[o[i]]
        if (o[i] == "bias_gen" || o[i] == "pump") left-- } }' "$SIGNOFF_NETLIST" > "$1" ||
    die "icp: the netlist's cells could not be put in pfdcp's order"
}

# bias_gen and pump of one seed's rewritten netlist, renamed NAME_sSEED
icp_subckts() {  # $1 rewritten netlist, $2 seed
  awk -v s="$2" '
    tolower($1) == ".subckt" && ($2 == "bias_gen" || $2 == "pump") { keep = 1; $2 = $2 "_s" s }
    keep && /^[Xx]/ { print "icp: a subcircuit call inside " $0 > "/dev/stderr"; exit 1 }
    keep { print }
    tolower($1) == ".ends" && keep { keep = 0; n++ }
    END { if (n != 2) { print "icp: bias_gen or pump missing from the rewrite" > "/dev/stderr"; exit 1 } }' "$1"
}

# ---- decks ----
# logic levels through 1 kOhm, vctrl held at x*vdd by vcs
icp_sources() {
  local k
  for k in upl upbl dnl dnbl t0l t1l t2l t3l; do echo "V$k $k 0 0"; done
  for k in up upb dn dnb t0 t1 t2 t3; do echo "E$k ${k}v 0 ${k}l 0 {vdd}"; echo "R$k ${k}v $k 1k"; done
  echo "Ren vdd en 1k"
  echo "Vx xl 0 $ICP_X"
  echo "Evc vcs 0 xl 0 {vdd}"
}

icp_logic() {  # $1 up, $2 dn, $3 trim
  local k
  echo "alter vupl dc = $1"; echo "alter vupbl dc = $((1 - $1))"
  echo "alter vdnl dc = $2"; echo "alter vdnbl dc = $((1 - $2))"
  for k in 0 1 2 3; do echo "alter vt${k}l dc = $(bit "$3" $k)"; done
}

# bias_gen into the pump's iref; the output current through the ammeter Vm$1
icp_sample() {  # $1 name, $2 seed
  cat <<EOD
Xb$1 iref$1 vlo$1 vtl$1 vmid$1 vth$1 vhi$1 en vdd 0 bias_gen_s$2
Cw_iref$1 iref$1 0 {cwg*cfac*wlf}
Xp$1 up upb dn dnb t0 t1 t2 t3 iref$1 vc$1 en vdd 0 pump_s$2
Vm$1 vc$1 vcs 0
EOD
}

# Icp at trim 8 and vmid for every seed; the whole pump table of the lowest and the highest
# (icp_lo_table.txt, icp_hi_table.txt). Sets ICP_SIGMA_PCT, ICP_MEAN_UA, ICP_LO_SEED, ICP_LO_UA,
# ICP_HI_SEED, ICP_HI_UA.
meas_icp_seeds() {
  local t0 s n t d k
  t0=$(date +%s)
  : "${SIGNOFF_SIGVT2:?}"
  icp_cells icp_cells.spice
  echo "* icp seeds: no top circuit" > icp_top.in
  for s in $ICP_SEEDS; do
    awk -v seed="$s" -v sig2="$SIGNOFF_SIGVT2" -v tag="icp_mm_s$s" -f "$MEAS_ROOT/bench/mismatch.awk" \
      icp_cells.spice icp_top.in || die "icp: mismatch.awk failed (seed $s)"
    icp_subckts "icp_mm_s$s.spice" "$s" > "icp_sub_s$s.spice" || die "icp: seed $s"
    n=$(awk '$1 ~ /^(bias_gen|pump)\./' "icp_mm_s$s.draws" | wc -l)
    [ "$n" -gt 0 ] && [ "$n" -eq "$(grep -c delvtrand "icp_sub_s$s.spice")" ] ||
      die "icp: seed $s has $n draws for bias_gen and pump, not one a transistor"
  done

  # trim 8 at vmid
  # A deck a seed with the default solver and no direct Newton (0.3 s a seed): all 20 in one
  # deck took 41 s, and 4 s with KLU, but KLU found the matrix singular at ff (-40 C), there and
  # in one seed's deck alone. Direct Newton always failed here after its 500 iterations.
  for s in $ICP_SEEDS; do
    { echo "* Balro model bench: Icp at trim $ICP_TRIM, vctrl $ICP_X vdd, bias_gen feeding the pump, mismatch seed $s"
      echo ".include $SIGNOFF_HEADER"
      echo ".include $SIGNOFF_DIR/icp_sub_s$s.spice"
      echo ".options method=trap itl1=500 itl4=50 noopiter"
      echo "Vdd vdd 0 {vdd}"
      icp_sources
      icp_sample 1 "$s"
      echo ".control"
      icp_logic 1 0 "$ICP_TRIM"
      echo "op"
      echo "let iu = i(vm1)"; echo "print iu"
      icp_logic 0 1 "$ICP_TRIM"
      echo "op"
      echo "let id = -i(vm1)"; echo "print id"
      printf '.endc\n.end\n'
    } > "icp_s$s.sp"
    meas_sim "icp_s$s.sp"
    echo "$s $(logval iu "icp_s$s.log") $(logval id "icp_s$s.log")"
  done > icp_seeds.txt
  # seed, up, dn, their mean (uA)
  awk '{ printf "%d %.4f %.4f %.4f\n", $1, $2*1e6, $3*1e6, ($2 + $3)*0.5e6 }' icp_seeds.txt > icp_seeds_ua.txt
  awk '$2 <= 0 || $3 <= 0 { exit 1 }' icp_seeds_ua.txt || die "icp: a current is not positive (icp_seeds_ua.txt)"
  read -r ICP_LO_SEED ICP_LO_UA ICP_HI_SEED ICP_HI_UA ICP_MEAN_UA ICP_SIGMA_PCT < <(awk '
    { n++; s += $4; s2 += $4*$4; if (n == 1 || $4 < lo) { lo = $4; ls = $1 } if (n == 1 || $4 > hi) { hi = $4; hs = $1 } }
    END { m = s/n; printf "%d %.3f %d %.3f %.3f %.3f\n", ls, lo, hs, hi, m, 100*sqrt((s2 - n*m*m)/(n - 1))/m }' icp_seeds_ua.txt)

  # pump table of the two ends
  { echo "* Balro model bench: pump currents for trim 0..15 of seeds $ICP_LO_SEED (lowest Icp) and $ICP_HI_SEED (highest)"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_DIR/icp_sub_s$ICP_LO_SEED.spice"
    echo ".include $SIGNOFF_DIR/icp_sub_s$ICP_HI_SEED.spice"
    echo ".options method=trap itl1=500 itl4=50 noopiter"
    echo "Vdd vdd 0 {vdd}"
    icp_sources
    icp_sample lo "$ICP_LO_SEED"
    icp_sample hi "$ICP_HI_SEED"
    echo ".control"
    echo "set wr_singlescale"
    for t in $(seq 0 15); do
      icp_logic 1 0 "$t"
      echo "dc vx 0.28 0.6801 0.02"
      echo "let ulo = i(vmlo)"; echo "let uhi = i(vmhi)"
      echo "wrdata icp_up_t$t.txt ulo uhi"
      icp_logic 0 1 "$t"
      echo "dc vx 0.28 0.6801 0.02"
      echo "let dlo = -i(vmlo)"; echo "let dhi = -i(vmhi)"
      echo "wrdata icp_dn_t$t.txt dlo dhi"
    done
    printf '.endc\n.end\n'
  } > icp_table.sp
  meas_sim icp_table.sp
  for d in lo hi; do
    for t in $(seq 0 15); do
      for k in up dn; do
        awk -v d="$d" -v k="$k" -v t="$t" -v c=$([ "$d" = lo ] && echo 2 || echo 3) '
          { if ($c <= 0) bad = 1; s = s sprintf(" %.6g", $c); n++ }
          END { if (bad || n != 21) exit 1; print "icp_" k " " t s }' "icp_${k}_t$t.txt" ||
          die "icp: seed table $d, $k, trim $t: not 21 positive currents"
      done
    done > "icp_${d}_table.txt"
  done
  meas_time icp_seeds "$t0"
}

# params_icp_lo.txt and params_icp_hi.txt beside the finished parameter file: copies with the
# two tables in place of the nominal one
icp_params() {  # $1 parameter file
  local d seed dir
  dir=$(dirname "$1")
  for d in lo hi; do
    seed=$([ "$d" = lo ] && echo "$ICP_LO_SEED" || echo "$ICP_HI_SEED")
    [ -s "icp_${d}_table.txt" ] || die "icp: no table for the $d seed (run meas_icp_seeds first)"
    awk -v tab="icp_${d}_table.txt" -v seed="$seed" -v d="$d" '
      $1 == "icp_up" || $1 == "icp_dn" { if (!done) {
          print "# pump: mismatch seed " seed " of bias_gen and the pump, the " (d == "lo" ? "lowest" : "highest") " Icp at trim 8 of 20 (bench/icp_seeds.sh)"
          while ((getline l < tab) > 0) print l; done = 1 }
        next }
      { print }
      END { if (!done) exit 1 }' "$1" > "$dir/params_icp_$d.txt" || die "icp: $1 has no pump table"
  done
}
