# bench/measure.sh: the block measurements of the model bench at one corner (a bash library).
# Sourced by bench/model (and by bench/loop for the bands it measures). Every function works in
# $SIGNOFF_DIR, writes its decks with `.include $SIGNOFF_HEADER` and `.include $SIGNOFF_NETLIST`,
# runs ngspice one deck at a time (batch mode; the header sets one thread), and appends its keys
# to the parameter file $PARAMS (interface section B of the architecture: `key value ...`, SI
# units). A simulation that fails or a figure that cannot be read stops the caller (exit 1);
# nothing is written for it.
#
# Functions (in the order bench/model calls them):
#   meas_init FILE      checks the environment and tools, starts FILE with its header lines
#   meas_filter         rp_ohm cp_f c2_f: the loop_filter's .param values in the netlist times
#                       rfac, cfac
#   meas_ring [B ...]   ring_vpts, ring_f B ...: the VCO (blocks/vco.sp) loaded by the divider
#                       (blocks/divider.sp, P = 7, S = 0, running) on its clock tap and cload on
#                       out, vctrl held by the bench and stepped through the grid, one transient
#                       (one ngspice session) a band; the frequency of out over the end of each
#                       hold, after the ring's bias has settled (balro_meas freq); with
#                       MEAS_RING_FORM=short (bench/model) the short form of the table
#   meas_ring_settle    ring_vbp_settle_ns, ring_settle_ns: how long the ring takes from its start
#                       until vbp, and then its frequency, stay at their 8..12 ns values
#   meas_cin            ring_cin_f: charge drawn by a +-10 mV vctrl step while the ring runs
#   meas_pump           pump_vpts, icp_up T, icp_dn T: the pump fed by bias_gen, DC sweeps
#   meas_pfd            pfd_reset_s, pfd_delay_s: pfd with the pump as its load, zero offset
#   meas_div            div_delay_s: ring clock-tap edge (ck) to fb edge in the running loop's
#                       VCO + divider at the band nearest N*fref
#   meas_force          vlo_v vmid_v vhi_v force_r_ohm force_settle_s (bias_gen, vctrl_force,
#                       loop_filter and the ring's vctrl input)
#   meas_leak           leak_a: current into vctrl with the pump and the force path off
#   meas_area           area_est_um2: an estimate from the netlist's devices and capacitors
#   meas_inputs_key     the md5 of everything a measurement reads (below); meas_init writes it
#                       into the file's header as '# Inputs: md5 KEY'
#   meas_ring_group     meas_ring, meas_ring_settle, meas_cin and meas_div, or their lines from
#                       the committed parameter file of the corner when its ring key (below)
#                       equals this run's
# Run time of each function goes to $SIGNOFF_DIR/measure_times.txt.

MEAS_ROOT=${MEAS_ROOT:-$(pwd)}
MEAS_BIN=$MEAS_ROOT/build/meas/balro_meas
# the level files vco.sp, divider.sp, balro.sp (the caller may name a folder of candidate blocks)
MEAS_LEVELS=${MEAS_LEVELS:-$MEAS_ROOT/blocks}

calc() { awk "BEGIN { printf \"%.9g\", $* }"; }
die() { echo "measure: $*" >&2; exit 1; }
fig() { awk -v k="$1" '$1 == k && $2 == "=" {print $3}' "$2"; }
bit() { echo $(( ($1 >> $2) & 1 )); }

# ngspice in batch mode; a run fails on a non-zero exit or on any error or abort in its log
# (ngspice can exit 0 after an abort).
meas_sim() {
  local deck=$1 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    tail -20 "$log" >&2; die "ngspice failed on $deck (see $SIGNOFF_DIR/$log)"
  fi
  if grep -Eiq "^error|fatal|timestep too small|aborted|simulation interrupted|no such vector" "$log"; then
    grep -Ei "error|fatal|timestep|abort|interrupt|singular|failed" "$log" | head -5 >&2
    die "$deck failed (see $SIGNOFF_DIR/$log)"
  fi
}

# value of `name = value` printed by ngspice (print/echo) in a log; fails when absent or not a number
logval() {  # $1 name, $2 log
  local v
  v=$(awk -v k="$1" '$1 == k && $2 == "=" {v = $3} END {print v}' "$2")
  [[ "$v" =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || die "no figure $1 in $2"
  echo "$v"
}

meas_time() {  # $1 name, $2 start (s since epoch)
  echo "$1 $(( $(date +%s) - $2 ))" >> "$SIGNOFF_DIR/measure_times.txt"
}

# What every measurement of this library reads: the corner's header (models, temperature, supply,
# wire and corner parameters), the kit's model files and ngspice's version (meas_kit_id), the
# cells (less the netlist's first line, which names the bench), the level files, this library
# and the ring table's form and N. Two parameter files with the
# same key come from the same simulations (bench/loop takes the committed file of its corner
# when the keys agree).
meas_inputs_key() {
  { cat "$SIGNOFF_HEADER"
    meas_kit_id
    sed '1{/^\* The cells of bench /d}' "$SIGNOFF_NETLIST"
    cat "$MEAS_LEVELS/vco.sp" "$MEAS_LEVELS/divider.sp" "$MEAS_LEVELS/balro.sp" "$MEAS_ROOT/bench/measure.sh"
    echo "form ${MEAS_RING_FORM:-long} n ${BALRO_N:-28}"
  } | md5sum | cut -c1-16
}

# The kit's files that the header includes and ngspice's version, for the keys: a key made on
# another kit or simulator differs.
meas_kit_id() {
  local f
  for f in $(awk 'tolower($1) == ".include" || tolower($1) == ".lib" { print $2 }' "$SIGNOFF_HEADER"); do
    echo "kit file $(basename "$f") $(md5sum < "$f" | cut -c1-32)"
  done
  ngspice -v 2>/dev/null | grep -Eo 'ngspice-[0-9][0-9.]*' | head -1
}

# What the ring group (meas_ring, meas_ring_settle, meas_cin, meas_div) reads: the header and the
# kit, the cells that vco.sp and divider.sp instantiate (and the cells those instantiate) with
# the netlist's lines outside any cell, the two level files, this library and the form and N.
# The other cells (the pump, bias_gen, the pfd, ...) are not in it, so a change there, a planted
# fault for one, leaves the ring's lines valid.
meas_ring_key() {
  { cat "$SIGNOFF_HEADER"
    meas_kit_id
    awk -v lv="$MEAS_LEVELS/vco.sp $MEAS_LEVELS/divider.sp" '
      function refs(line,   n, t, k) {   # the cell an X line names: its last word without "="
        n = split(line, t, /[ \t]+/)
        for (k = n; k > 1; k--) if (t[k] != "" && t[k] !~ /=/) return tolower(t[k])
        return ""
      }
      FNR == 1 && FILENAME == ARGV[1] { next }          # the first line names the bench
      FILENAME == ARGV[1] {
        if (tolower($1) == ".subckt") { cur = tolower($2); order[++nc] = cur; next }
        if (tolower($1) == ".ends") { cur = ""; next }
        if (cur == "") { if ($0 !~ /^\*/ && NF) glob = glob $0 "\n"; next }
        body[cur] = body[cur] $0 "\n"
        if ($1 ~ /^[Xx]/) { r = refs($0); if (r != "") uses[cur] = uses[cur] " " r }
        next
      }
      $1 ~ /^[Xx]/ { r = refs($0); if (r != "") want[r] = 1 }
      END {
        do { grew = 0
          for (c in want) { m = split(uses[c], u, " "); for (k = 1; k <= m; k++) if (!(u[k] in want)) { want[u[k]] = 1; grew = 1 } }
        } while (grew)
        printf "%s", glob
        for (k = 1; k <= nc; k++) if (order[k] in want) printf ".subckt %s\n%s", order[k], body[order[k]]
      }' "$SIGNOFF_NETLIST" "$MEAS_LEVELS/vco.sp" "$MEAS_LEVELS/divider.sp"
    cat "$MEAS_LEVELS/vco.sp" "$MEAS_LEVELS/divider.sp" "$MEAS_ROOT/bench/measure.sh"
    echo "form ${MEAS_RING_FORM:-long} n ${BALRO_N:-28}"
  } | md5sum | cut -c1-16
}

# The ring group. Its lines in the parameter file lie between '# Ring group: md5 KEY ...' and
# '# Ring group end', with the figures its callers print on '# ring_group_vars ...'. With
# MEAS_RING_COMMITTED=FILE, and FILE holding the group under this run's ring key, those lines
# are copied from FILE (the same simulations, run when FILE was made: make blocks); otherwise the
# four functions run here. MEAS_RING_GROUP_FROM says which (committed or measured).
meas_ring_group() {
  local key t0 f=${MEAS_RING_COMMITTED:-}
  t0=$(date +%s)
  key=$(meas_ring_key)
  if [ -n "$f" ] && [ -f "$f" ] && grep -q "^# Ring group: md5 $key " "$f" \
     && awk -v k="$key" '$0 ~ "^# Ring group: md5 " k " " { g = 1 } g && /^# Ring group end/ { e = 1 } END { exit !e }' "$f"; then
    awk -v k="$key" '$0 ~ "^# Ring group: md5 " k " " { g = 1 } g { print } g && /^# Ring group end/ { exit }' "$f" \
      | sed "1s|\$| (lines from ${f#$MEAS_ROOT/})|" >> "$PARAMS"
    eval "$(awk '$1 == "#" && $2 == "ring_group_vars" { for (k = 3; k <= NF; k++) if ($k ~ /^RING_[A-Z_]+=[-+0-9.eE]+$/) print $k }' "$PARAMS")"
    [ -n "${RING_SETTLE_NS:-}" ] && [ -n "${RING_VBP_NS:-}" ] && [ -n "${RING_SETTLE_BAND:-}" ] \
      || die "the ring group in $f has no ring_group_vars line"
    MEAS_RING_GROUP_FROM=committed
    meas_time ring_group_committed "$t0"
    return 0
  fi
  echo "# Ring group: md5 $key (header, kit, the VCO's and divider's cells, vco.sp, divider.sp, bench/measure.sh, ring form ${MEAS_RING_FORM:-long}, N ${BALRO_N:-28})" >> "$PARAMS"
  meas_ring
  meas_ring_settle
  meas_cin
  meas_div
  echo "# ring_group_vars RING_SETTLE_NS=$RING_SETTLE_NS RING_VBP_NS=$RING_VBP_NS RING_SETTLE_BAND=$RING_SETTLE_BAND" >> "$PARAMS"
  echo "# Ring group end" >> "$PARAMS"
  MEAS_RING_GROUP_FROM=measured
}

meas_header() {
  cat <<EOD
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap itl1=500 itl4=50
Vdd vdd 0 {vdd}
EOD
}

meas_init() {  # $1 parameter file (absolute path)
  PARAMS=$1
  : "${SIGNOFF_DIR:?run me through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
  : "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}" "${SIGNOFF_FREF:?}"
  : "${SIGNOFF_RFAC:?}" "${SIGNOFF_CFAC:?}"
  for f in "$MEAS_BIN" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$MEAS_LEVELS/vco.sp" \
           "$MEAS_LEVELS/divider.sp" "$MEAS_LEVELS/balro.sp"; do
    [ -f "$f" ] || die "missing $f (run make all)"
  done
  command -v ngspice > /dev/null || die "ngspice not found"
  VDD=$SIGNOFF_VDD; FREF=$SIGNOFF_FREF; VTH=$(calc "$VDD/2")
  MEAS_N=${BALRO_N:-28}
  FTGT=$(calc "$MEAS_N*$FREF")
  # the vctrl grid of the ring and the pump: the window 0.28..0.68*vdd with vlo, vmid, vhi
  # (0.36, 0.48, 0.60*vdd) on it
  MEAS_XPTS="0.28 0.32 0.36 0.42 0.48 0.54 0.60 0.64 0.68"
  MEAS_VPTS=""
  for x in $MEAS_XPTS; do MEAS_VPTS="$MEAS_VPTS $(calc "$x*$VDD")"; done
  MEAS_VPTS=${MEAS_VPTS# }
  [ "$SIGNOFF_CORNER" = ff ] && RING_STEP=2.0p
  mkdir -p "$(dirname "$PARAMS")"
  {
    echo "# Generated (do not edit): Balro model parameters at corner $SIGNOFF_CORNER by bench/measure.sh (bench/model); run: ${BALRO_RUN_CMD:-signoff sim, bench model, --corner $SIGNOFF_CORNER}, $(date -u +%Y-%m-%dT%H:%MZ)."
    echo "# Schematic block simulations (ngspice, ASAP7 $SIGNOFF_PROCESS models); SI units."
    echo "# Netlist: md5 $(md5sum < "$SIGNOFF_NETLIST" | cut -c1-12) of the leaf blocks; tree: $(git -C "$MEAS_ROOT" describe --always --dirty 2>/dev/null || echo 'not a git tree')."
    echo "# Inputs: md5 $(meas_inputs_key) (header, kit, cells, level files, bench/measure.sh, ring form ${MEAS_RING_FORM:-long}, N ${BALRO_N:-28})"
    echo "corner $SIGNOFF_CORNER"
    echo "vdd $VDD"
    echo "temp $SIGNOFF_TEMP"
    echo "fref $FREF"
    echo "win_lo_v $(calc "0.28*$VDD")"
    echo "win_hi_v $(calc "0.68*$VDD")"
  } > "$PARAMS"
  : > "$SIGNOFF_DIR/measure_times.txt"
  cd "$SIGNOFF_DIR"
}

# ---- filter ------------------------------------------------------------------------------------
meas_filter() {
  local rp cp c2
  pval() {  # .param NAME = VALUE in the netlist, VALUE with an SI suffix (k, p, n, f, meg)
    awk -v k="$1" '$1 == ".param" { s = $0; sub(/^\.param[ \t]+/, "", s); gsub(/[ \t]/, "", s)
      n = split(s, kv, "="); if (n == 2 && kv[1] == k) print kv[2] }' "$SIGNOFF_NETLIST" | tail -1
  }
  si() {  # number with an SI suffix -> plain number
    awk -v s="$1" 'BEGIN { m["f"]=1e-15; m["p"]=1e-12; m["n"]=1e-9; m["u"]=1e-6; m["m"]=1e-3;
      m["k"]=1e3; m["meg"]=1e6; m["g"]=1e9; s = tolower(s)
      if (match(s, /^[-+]?[0-9.]+(e[-+]?[0-9]+)?/)) { x = substr(s, 1, RLENGTH); u = substr(s, RLENGTH + 1)
        if (u == "") { printf "%.9g", x; exit } if (u in m) { printf "%.9g", x * m[u]; exit } }
      exit 1 }'
  }
  rp=$(si "$(pval loop_filter_rp)") || die "no loop_filter_rp in the netlist"
  cp=$(si "$(pval loop_filter_cp)") || die "no loop_filter_cp in the netlist"
  c2=$(si "$(pval loop_filter_c2)") || die "no loop_filter_c2 in the netlist"
  [ -n "$rp" ] && [ -n "$cp" ] && [ -n "$c2" ] || die "loop filter values not found in $SIGNOFF_NETLIST"
  {
    echo "# loop filter: the netlist's loop_filter values times rfac $SIGNOFF_RFAC, cfac $SIGNOFF_CFAC"
    echo "rp_ohm $(calc "$rp*$SIGNOFF_RFAC")"
    echo "cp_f $(calc "$cp*$SIGNOFF_CFAC")"
    echo "c2_f $(calc "$c2*$SIGNOFF_CFAC")"
  } >> "$PARAMS"
}

# ---- ring table --------------------------------------------------------------------------------
# The VCO as in the loop: band bits from the logic through 1 kOhm with the global wire load, the
# divider on the clock tap (P = 7, S = 0, running: div_rst low), cload on out. vctrl is held by
# the bench, as the force path holds it during calibration, and steps through the grid in one
# transient a band (one ngspice session a band): the first point for RING_T1, every later one for
# RING_TS, with 50 ps ramps between. The frequency of a point is that of out over the last
# RING_TW of its hold (balro_meas freq), after the bias has settled (meas_ring_settle shows how
# long that takes). Why a held vctrl and not the loop filter with its nodes started at the point:
# the bottom plates of the bank's off switches float and drift for tens of ns after a start
# (docs/notes/loop-ring-settling.md), so each point needs a long run from a start, but the
# plates carry over from one held point to the next; and with the filter the running ring's
# input charge moves vctrl by about 0.25 mV during the run, which would mislabel the point.
# The ring starts with n1 low and n2 high. Maximum step 2.8 ps (trap), the loop bench's step:
# 50 steps a cycle at 7 GHz, more below (docs/notes/measure-ring-step.md).
RING_T1=8e-9
RING_TS=3.5e-9
RING_TW=2.5e-9
RING_STEP=2.8p   # at ff 2.0 ps (meas_init): the ring runs up to 15 GHz there, and at 2.8 ps the
                 # band 0 run stopped at its start whatever drove the bits (measure-band-bit-step.md)

# The short form (MEAS_RING_FORM=short, the model bench's; the note "model bench: the ring table
# in its short form") keeps the grid and the staircase and changes four things:
# - the clock tap drives prescaler45 alone, its mc held low. At S = 0 pulse_swallow never raises
#   mc, so the tap sees the same load, and the deck loses half its devices. The settle
#   and cin decks of this form do the same; the divider delay needs fb and keeps the divider.
# - each off bit's plate starts near its running level (.ic, as bench/loop does), so the first
#   point needs no 8 ns run from the operating point.
# - a window is 1.0..2.5 ns, long enough for 3 periods at 0.8 times the lowest frequency of the
#   band measured before it (bands slow by 16% a code at most, so balro_meas freq finds its 3
#   rising edges), and 2.5 ns for the first band. A window that still holds too few edges has
#   its band run again with 2.5 ns.
# - the fastest bands run with a finer step (below).
MEAS_RING_FORM=${MEAS_RING_FORM:-long}
RING_LEAD1=1.5e-9     # start to the first window
RING_LEAD=1.0e-9      # step to its window, the early window from 0.5 ns
RING_TW_MIN=1.0e-9
RING_PLATE_13=0.12    # out - x of an off plate at t = 0 over vdd, stages 1 and 3
RING_PLATE_2=0.15     # stage 2 (bench/loop's fits: 0.11..0.14 and 0.145..0.165 at tt, ss, ff)
RING_CYCLE_STEPS=36   # least steps a cycle at a band's top in the short form

# The step's error grows as (step*f)^2, to 0.44% at band 0's top at tt and 0.49% at ff. In the
# short form a band whose top would get fewer than RING_CYCLE_STEPS steps a cycle runs with
# 1/(RING_CYCLE_STEPS*f) instead, so no point reads more than 0.3% slow. The top is taken from
# the band measured before it, which is faster, and for the first band from a 1.2 ns probe at
# the grid's top. A band keeps RING_STEP when the band before it tops out under 9.9 GHz
# (13.9 GHz at ff), as every lock band for N = 16..28 does (docs/notes/osc-bench-early-window.md).

# the band bits b3..b0 of band $1 with the global wire load on each: from the logic's level
# through 1 kOhm; or, once a run at this corner has stopped at a band bit (MEAS_BIT_DRIVE=direct:
# 'timestep too small, trouble with node "b0"', docs/notes/measure-band-bit-step.md), held at the
# level itself, as a static logic output holds its rail
MEAS_BIT_DRIVE=r1k
band_bits() {
  local k
  if [ "$MEAS_BIT_DRIVE" = direct ]; then
    echo "* band bits b3..b0 = $(bit $1 3)$(bit $1 2)$(bit $1 1)$(bit $1 0), held at their levels (the 1 kOhm drive stopped at a bit node)"
    for k in 0 1 2 3; do echo "Vb$k b$k 0 {$(bit $1 $k)*vdd}"; done
  else
    echo "* band bits b3..b0 = $(bit $1 3)$(bit $1 2)$(bit $1 1)$(bit $1 0), from the logic through 1 kOhm"
    for k in 0 1 2 3; do echo "Vb$k b${k}d 0 {$(bit $1 $k)*vdd}"; echo "Rb$k b${k}d b$k 1k"; done
  fi
  for k in 0 1 2 3; do echo "Cw_b$k b$k 0 {cwg*cfac*wlf}"; done
}

# meas_sim for a deck with band bits: a stop at a band-bit node switches the corner's bits to
# direct drive (recorded in the parameter file), has the deck written again ($2..: the command
# that writes it) and runs it once more
meas_sim_bits() {  # $1 deck, $2... deck writer
  local deck=$1 log=${1%.sp}.log
  shift
  if ngspice -b "$deck" > "$log" 2>&1 && ! grep -Eiq "^error|fatal|timestep too small|aborted|simulation interrupted|no such vector" "$log"; then
    return 0
  fi
  if [ "$MEAS_BIT_DRIVE" = r1k ] && grep -Eiq 'timestep too small.*trouble with node "b[0-3]"' "$log"; then
    MEAS_BIT_DRIVE=direct
    echo "# band bits: held at their levels from $deck on ($(grep -Eo 'trouble with node "b[0-3]"' "$log" | head -1) with 1 kOhm; docs/notes/measure-band-bit-step.md)" >> "$PARAMS"
    echo "$deck: $(grep -m1 -i 'timestep too small' "$log")" >> bit_drive.txt
    "$@" > "$deck"
    meas_sim "$deck"
    return 0
  fi
  grep -Ei "error|fatal|timestep|abort|interrupt" "$log" | head -5 >&2
  die "$deck failed (see $SIGNOFF_DIR/$log)"
}

# the deck of the ring with vctrl from the source Vc; $3 is Vc's value or a pwl(...); $4
# "prescaler" puts prescaler45 alone on the clock tap (the short ring table)
ring_deck_head() {  # $1 band, $2 title, $3 vctrl source, [$4 load]
  local load
  if [ "${4:-divider}" = prescaler ]; then
    load="* the divider's prescaler at N = 28 (S = 0: pulse_swallow holds mc low), running
Xpre ck 0 pck vdd 0 prescaler45
Cw_pck pck 0 {cwg*cfac*wlf}"
    echo "* Balro model bench: $2 (band $1, VCO loaded by the prescaler)"
  else
    load="* divider at N = 28 (P = 7, S = 0), running, as in lock
Xdiv ck vdd vdd vdd 0 0 0 fb pck vdd 0 divider"
    echo "* Balro model bench: $2 (band $1, VCO loaded by the divider)"
  fi
  meas_header
  cat <<EOD
.include $MEAS_LEVELS/vco.sp
.include $MEAS_LEVELS/divider.sp
$(band_bits $1)
* vctrl held by the bench
Vc vctrl 0 $3
Xvco vctrl b0 b1 b2 b3 out ck vdd 0 vco
$load
Cload out 0 {cload}
Cw_vctrl vctrl 0 {cwg*cfac*wlf}
Cw_ck ck 0 {cwg*cfac*wlf}
Cw_out out 0 {cwg*cfac*wlf}
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}
EOD
}

# the plates of band $1's off bits started near their running level: x = out(0) - level, with
# n1 and n3 low and n2 high at the start
ring_plate_ic() {  # $1 band
  local k j line=".ic"
  for j in 0 1 2 3; do
    [ "$(bit "$1" $j)" = 0 ] || continue
    for k in 1 2 3; do
      if [ $k = 2 ]; then line="$line v(xvco.xs$k.x$j)={(1-$RING_PLATE_2)*vdd}"
      else line="$line v(xvco.xs$k.x$j)={-$RING_PLATE_13*vdd}"; fi
    done
  done
  [ "$line" = .ic ] || echo "$line"
}

ring_table_deck() {  # $1 band, $2 vctrl pwl, $3 points
  if [ "$MEAS_RING_FORM" = short ]; then
    ring_deck_head "$1" "ring table" "$2" prescaler
    ring_plate_ic "$1"
  else
    ring_deck_head "$1" "ring table" "$2"
  fi
  cat <<EOD
.control
set wr_singlescale
set wr_vecnames
save v(out)
tran ${RSTEP:-$RING_STEP} $(ring_t_end $(($3 - 1)))
wrdata ring_b$1.txt v(out)
.endc
.end
EOD
}

# the first band's top: the ring at the grid's top for 1.2 ns, plates started, f over 0.4..1.2 ns
ring_probe_deck() {  # $1 band
  ring_deck_head "$1" "probe at the grid's top" "${MEAS_VPTS##* }" prescaler
  ring_plate_ic "$1"
  cat <<EOD
.control
set wr_singlescale
set wr_vecnames
save v(out)
tran $RING_STEP 1.2n
wrdata ring_probe.txt v(out)
.endc
.end
EOD
}

# the maximum step of band $1 (RSTEP): RING_STEP, or less for a fast band in the short form
ring_step() {  # $1 band, $2 the band measured before it in this call (or empty)
  local ftop=
  RSTEP=$RING_STEP
  [ "$MEAS_RING_FORM" = short ] || return 0
  RSTEP=$(calc "${RING_STEP%p}e-12")
  if [ -n "$2" ]; then
    ftop=$(awk '{ f = $3; for (k = 4; k <= NF; k++) if ($k > f) f = $k; print f }' "ring_f_b$2.txt")
  else
    ring_probe_deck "$1" > ring_probe.sp
    meas_sim_bits ring_probe.sp ring_probe_deck "$1"
    # fewer than 3 rising edges in 0.8 ns: a slow band, which keeps RING_STEP
    if "$MEAS_BIN" freq --file ring_probe.txt --col out --vth "$VTH" --from 0.4e-9 --to 1.2e-9 \
        > ring_probe.freq 2> ring_probe.err; then
      ftop=$(calc "$(fig freq_ghz ring_probe.freq)*1e9")
    fi
    rm -f ring_probe.txt
  fi
  [ -n "$ftop" ] || return 0
  RSTEP=$(awk -v h="${RING_STEP%p}e-12" -v f="$ftop" -v n="$RING_CYCLE_STEPS" \
    'BEGIN { g = int(1e14/(n*f))/1e14; printf "%.4g", (g < h) ? g : h }')
}

# holds of the band about to run: RT1 (first point), RTS (every later one), RTW (window)
ring_holds() {  # $1 band, $2 the band measured before it in this call (or empty), [$3 window]
  RTW=${3:-$RING_TW}
  if [ "$MEAS_RING_FORM" != short ]; then
    RT1=$RING_T1; RTS=$RING_TS; RTW=$RING_TW
    return 0
  fi
  if [ -z "${3:-}" ] && [ -n "$2" ] && [ "$2" -lt "$1" ]; then
    RTW=$(awk -v hi="$RING_TW" -v lo="$RING_TW_MIN" '{ f = $3; for (k = 4; k <= NF; k++) if ($k < f) f = $k
      w = int(3/(0.8*f)*1e10 + 0.999)/1e10; if (w < lo) w = lo; if (w > hi) w = hi; printf "%.3g", w }' "ring_f_b$2.txt")
  fi
  RT1=$(calc "$RTW + $RING_LEAD1")
  RTS=$(calc "$RTW + $RING_LEAD")
}

# end of the hold of grid point k (0-based)
ring_t_end() { calc "$RT1 + $1*$RTS"; }

# the staircase: point k held until ring_t_end k, 50 ps ramps
ring_pwl() {
  local k=0 v pwl="pwl(0 ${MEAS_VPTS%% *}"
  for v in $MEAS_VPTS; do
    [ $k -gt 0 ] && pwl="$pwl $(calc "$(ring_t_end $((k - 1))) + 50e-12") $v"
    pwl="$pwl $(ring_t_end $k) $v"
    k=$((k + 1))
  done
  echo "$pwl)"
}

# the frequencies of band $1's run, and each window against the same window 0.5 ns earlier
# (settled within the hold); fails when a window holds too few edges
ring_read() {  # $1 band
  local b=$1 k=0 v te f fe row="ring_f $1"
  : > "ring_half_b$b.txt"
  for v in $MEAS_VPTS; do
    te=$(ring_t_end $k)
    "$MEAS_BIN" freq --file "ring_b$b.txt" --col out --vth "$VTH" --from "$(calc "$te - $RTW")" \
      --to "$te" > "ring_b${b}_p$k.freq" 2> "ring_b${b}_p$k.err" || return 1
    "$MEAS_BIN" freq --file "ring_b$b.txt" --col out --vth "$VTH" --from "$(calc "$te - $RTW - 0.5e-9")" \
      --to "$(calc "$te - 0.5e-9")" > early.freq 2> "ring_b${b}_p$k.err" || return 1
    f=$(fig freq_ghz "ring_b${b}_p$k.freq"); fe=$(fig freq_ghz early.freq)
    [ -n "$f" ] && [ -n "$fe" ] || return 1
    echo "$b $v $(calc "($f/$fe - 1)*100")" >> "ring_half_b$b.txt"
    row="$row $(calc "$f*1e9")"
    k=$((k + 1))
  done
  echo "$row" > "ring_f_b$b.txt"
}

ring_run() {  # $1 band, $2 points
  local deck=ring_b$1.sp pwl
  pwl=$(ring_pwl)
  ring_table_deck "$1" "$pwl" "$2" > "$deck"
  meas_sim_bits "$deck" ring_table_deck "$1" "$pwl" "$2"
}

meas_ring() {  # [bands...] (default 0..15)
  local t0 bands b prev= npts
  t0=$(date +%s)
  bands=${*:-$(seq 0 15)}
  npts=$(echo $MEAS_VPTS | wc -w)
  echo "ring_vpts $npts $MEAS_VPTS" > ring_vpts.txt
  : > ring_half_diff.txt
  : > ring_windows.txt
  : > ring_window_retry.txt
  : > ring_steps.txt
  for b in $bands; do
    ring_holds "$b" "$prev"
    ring_step "$b" "$prev"
    echo "$b $RSTEP" >> ring_steps.txt
    ring_run "$b" "$npts"
    if ! ring_read "$b"; then
      # too few edges in a short window: the band again with the long one
      if [ "$MEAS_RING_FORM" = short ] && awk -v w="$RTW" -v l="$RING_TW" 'BEGIN { exit !(w < l) }'; then
        echo "$b" >> ring_window_retry.txt
        ring_holds "$b" "" "$RING_TW"
        ring_run "$b" "$npts"
        ring_read "$b" || { cat "ring_b${b}"_p*.err >&2; die "no frequency at band $b"; }
      else
        cat "ring_b${b}"_p*.err >&2; die "no frequency at band $b"
      fi
    fi
    cat "ring_half_b$b.txt" >> ring_half_diff.txt
    echo "$b $(calc "$RTW*1e9")" >> ring_windows.txt
    rm -f "ring_b$b.txt"
    prev=$b
  done
  RING_HALF_PCT=$(awk '{ d = $3 < 0 ? -$3 : $3; if (d > m) m = d } END { printf "%.3g", m }' ring_half_diff.txt)
  {
    if [ "$MEAS_RING_FORM" = short ]; then
      echo "# ring (short form): VCO + prescaler45 (mc low, as at S 0) on ck + cload; the off bits' plates started at out - x = $RING_PLATE_13 vdd (stages 1, 3),"
      echo "# $RING_PLATE_2 vdd (stage 2); vctrl held by the bench, one staircase a band: first point window + $(calc "$RING_LEAD1*1e9") ns, then window + $(calc "$RING_LEAD*1e9") ns a point;"
      echo "# f of out over the last window of each hold, window (ns) by band: $(awk '{ printf "%s%s:%s", s, $1, $2; s = " " }' ring_windows.txt);"
      [ ! -s ring_window_retry.txt ] || echo "# bands run again with the long window (too few edges in the short one): $(tr '\n' ' ' < ring_window_retry.txt)"
    else
      echo "# ring: VCO + divider (P 7, S 0, running) on ck + cload; vctrl held by the bench, one staircase a band:"
      echo "# first point $(calc "$RING_T1*1e9") ns, then $(calc "$RING_TS*1e9") ns a point; f of out over the last $(calc "$RING_TW*1e9") ns of each hold;"
    fi
    echo "# trap, max step $RING_STEP: reads slow by 3.8*(step*f)^2, $(calc "380*(${RING_STEP%p}e-12*7e9)^2")% at 7 GHz (docs/notes/measure-ring-step.md);"
    [ "$MEAS_RING_FORM" != short ] || echo "# at least $RING_CYCLE_STEPS steps a cycle at a band's top, max step (ps) by band: $(awk '{ printf "%s%s:%.3g", s, $1, $2*1e12; s = " " }' ring_steps.txt);"
    echo "# each window and the same window 0.5 ns earlier differ by $RING_HALF_PCT% at most"
    cat ring_vpts.txt
    for b in $bands; do cat "ring_f_b$b.txt"; done
  } >> "$PARAMS"
  meas_time ring "$t0"
}

# the band whose f(vmid) lies nearest N*fref (from the table just measured)
ring_band_near() {  # $1 target frequency
  awk -v t="$1" '$1 == "ring_f" { d = $7 - t; if (d < 0) d = -d; if (best == "" || d < bd) { best = $2; bd = d } }
    END { if (best == "") exit 1; print best }' "$PARAMS"
}

# How long the ring takes to settle from a start: the band nearest N*fref at vmid (held), 12 ns.
# ring_vbp_settle_ns: vbp's mean over 0.5 ns windows within 0.1 mV of its 8..12 ns mean from then
# on; ring_settle_ns: the frequency of out over 0.5 ns windows within 0.02% of its 8..12 ns value
# from then on (the bank's floating plates keep it moving after vbp has settled).
ring_settle_deck() {  # $1 band, $2 vctrl
  if [ "$MEAS_RING_FORM" = short ]; then
    ring_deck_head "$1" "ring settle from its start" "$2" prescaler
  else
    ring_deck_head "$1" "ring settle from its start" "$2"
  fi
  cat <<EOD
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xvco.vbp)
tran $RING_STEP 12n
wrdata ring_settle.txt v(out) v(xvco.vbp)
.endc
.end
EOD
}

meas_ring_settle() {
  local t0 b vmid k a fa fr
  t0=$(date +%s)
  b=$(ring_band_near "$FTGT") || die "no ring table for the settle run"
  vmid=$(calc "0.48*$VDD")
  ring_settle_deck "$b" "$vmid" > ring_settle.sp
  meas_sim_bits ring_settle.sp ring_settle_deck "$b" "$vmid"
  "$MEAS_BIN" freq --file ring_settle.txt --col out --vth "$VTH" --from 8e-9 --to 12e-9 > ring_settle_ref.freq
  fr=$(fig freq_ghz ring_settle_ref.freq); [ -n "$fr" ] || die "no settled frequency"
  : > ring_settle_windows.txt
  for k in $(seq 0 21); do
    a=$(calc "0.2e-9 + $k*0.5e-9")
    "$MEAS_BIN" freq --file ring_settle.txt --col out --vth "$VTH" --from "$a" --to "$(calc "$a+0.5e-9")" > rs.freq
    fa=$(fig freq_ghz rs.freq); [ -n "$fa" ] || die "no frequency in the settle window at $a s"
    echo "$a $fa $(calc "($fa/$fr - 1)*100")" >> ring_settle_windows.txt
  done
  RING_SETTLE_NS=$(awk 'BEGIN { s = 0 } { d = $3 < 0 ? -$3 : $3; if (d > 0.02) s = $1 + 0.5e-9 } END { printf "%.3g", s*1e9 }' ring_settle_windows.txt)
  RING_VBP_NS=$(awk 'NR > 1 { dt = $1 - pt; pt = $1; if ($1 > 8e-9) { sr += $3*dt; dr += dt }
      w = int(($1 - 0.2e-9)/0.5e-9); if ($1 > 0.2e-9 && w < 22) { s[w] += $3*dt; d[w] += dt } }
    END { if (dr <= 0) exit 1; r = sr/dr; st = 0
      for (w = 0; w < 22; w++) { if (d[w] <= 0) exit 1; e = s[w]/d[w] - r; if (e < 0) e = -e; if (e > 1e-4) st = 0.2e-9 + (w + 1)*0.5e-9 }
      printf "%.3g", st*1e9 }' ring_settle.txt) || die "no vbp settle figure"
  RING_SETTLE_BAND=$b
  {
    echo "# ring settle from a start: band $b at vmid; vbp within 0.1 mV of its 8..12 ns mean (0.5 ns windows) from $RING_VBP_NS ns;"
    echo "# frequency within 0.02% of its 8..12 ns value from $RING_SETTLE_NS ns (the off bank plates: docs/notes/loop-ring-settling.md)"
  } >> "$PARAMS"
  meas_time ring_settle "$t0"
}

# ---- the running ring's vctrl input capacitance (L11) ------------------------------------------
# The ring runs at the band nearest N*fref with vctrl held by a source at vmid; at 2.5 ns the
# source steps by +10 mV (one run) or -10 mV (another) in 20 ps; a third run has no step. The
# ring's own kick-back current on vctrl carries far more charge a cycle than the step, so each
# run integrates the source's current over whole ring cycles: from the first rising edge of out
# after 2.2 ns to the first after 3.8 ns. The charge less the no-step run's mean current times
# that span, over the step, is the capacitance; ring_cin_f is the mean of the two signs.
cin_deck() {  # $1 band, $2 vmid, $3 step sign
  local b=$1 vmid=$2 s=$3 load
  load="Xdiv ck vdd vdd vdd 0 0 0 fb pck vdd 0 divider"
  [ "$MEAS_RING_FORM" != short ] || load="Xpre ck 0 pck vdd 0 prescaler45
Cw_pck pck 0 {cwg*cfac*wlf}"
  echo "* Balro model bench: running ring's vctrl input charge, step $s x 10 mV"
  meas_header
  cat <<EOD
.include $MEAS_LEVELS/vco.sp
.include $MEAS_LEVELS/divider.sp
$(band_bits $b)
* vctrl from the source through an ammeter (no filter: the charge is the ring's alone)
Vc vcs 0 pwl(0 $vmid 2.5n $vmid 2.52n $(calc "$vmid + $s*0.01"))
Vam vcs vctrl 0
Xvco vctrl b0 b1 b2 b3 out ck vdd 0 vco
$load
Cload out 0 {cload}
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}
.control
save i(vam) v(out)
tran $RING_STEP 4.5n
meas tran ta when v(out)=$VTH rise=1 td=2.2n
meas tran tb when v(out)=$VTH rise=1 td=3.8n
meas tran q integ i(vam) from=\$&ta to=\$&tb
let span = tb - ta
print q span
.endc
.end
EOD
}

meas_cin() {
  local t0 b vmid s i0 qp qm
  t0=$(date +%s)
  b=$(ring_band_near "$FTGT") || die "no ring table for the cin run"
  vmid=$(calc "0.48*$VDD")
  for s in 0 1 -1; do
    cin_deck "$b" "$vmid" "$s" > "cin_$s.sp"
    meas_sim_bits "cin_$s.sp" cin_deck "$b" "$vmid" "$s"
  done
  i0=$(calc "$(logval q cin_0.log)/$(logval span cin_0.log)")
  qp=$(calc "$(logval q cin_1.log) - $i0*$(logval span cin_1.log)")
  qm=$(calc "$(logval q cin_-1.log) - $i0*$(logval span cin_-1.log)")
  CIN_P=$(calc "$qp/0.01"); CIN_M=$(calc "-($qm)/0.01")
  awk -v a="$CIN_P" -v b="$CIN_M" 'BEGIN { exit !(a > 0 && b > 0) }' || die "ring input charge has the wrong sign ($CIN_P, $CIN_M F)"
  {
    echo "# ring_cin_f: running ring (band $b, vmid), charge of a +-10 mV vctrl step over whole ring cycles / 10 mV: +step $CIN_P F, -step $CIN_M F"
    echo "ring_cin_f $(calc "($CIN_P + $CIN_M)/2")"
  } >> "$PARAMS"
  meas_time cin "$t0"
}

# ---- pump --------------------------------------------------------------------------------------
# The pump fed by bias_gen (iref_cp into the pump's iref port, as in balro.sp), en high; the logic
# inputs through 1 kOhm from ideal levels (DC); vctrl held by a source over the grid. For each
# trim: up alone (source current, into vctrl) and dn alone (sink current).
meas_pump() {
  local t0 t k
  t0=$(date +%s)
  { echo "* Balro model bench: pump currents against vctrl for trim 0..15, fed by bias_gen"
    meas_header
    cat <<EOD
Xbias iref vlo vtl vmid vth vhi en vdd 0 bias_gen
Cw_iref iref 0 {cwg*cfac*wlf}
Vupl upl 0 0
Vupbl upbl 0 1
Vdnl dnl 0 0
Vdnbl dnbl 0 1
Vt0l t0l 0 0
Vt1l t1l 0 0
Vt2l t2l 0 0
Vt3l t3l 0 0
Eup upv 0 upl 0 {vdd}
Eupb upbv 0 upbl 0 {vdd}
Edn dnv 0 dnl 0 {vdd}
Ednb dnbv 0 dnbl 0 {vdd}
Et0 t0v 0 t0l 0 {vdd}
Et1 t1v 0 t1l 0 {vdd}
Et2 t2v 0 t2l 0 {vdd}
Et3 t3v 0 t3l 0 {vdd}
Rup upv up 1k
Rupb upbv upb 1k
Rdn dnv dn 1k
Rdnb dnbv dnb 1k
Rt0 t0v t0 1k
Rt1 t1v t1 1k
Rt2 t2v t2 1k
Rt3 t3v t3 1k
Ren vdd en 1k
* vctrl held at x*vdd over the grid; i(vmeas) is the pump's output current (+ out of the pump)
Vx xl 0 0.48
Evc vcs 0 xl 0 {vdd}
Vmeas vctrl vcs 0
Xp up upb dn dnb t0 t1 t2 t3 iref vctrl en vdd 0 pump
.control
set wr_singlescale
set wr_vecnames
EOD
    for t in $(seq 0 15); do
      for k in 0 1 2 3; do echo "alter vt${k}l dc = $(bit "$t" $k)"; done
      echo "alter vupl dc = 1"; echo "alter vupbl dc = 0"; echo "alter vdnl dc = 0"; echo "alter vdnbl dc = 1"
      echo "dc vx $(echo $MEAS_XPTS | tr ' ' '\n' | head -1) 0.6801 0.02"
      echo "let iu = i(vmeas)"
      echo "wrdata pump_up_t$t.txt iu"
      echo "alter vupl dc = 0"; echo "alter vupbl dc = 1"; echo "alter vdnl dc = 1"; echo "alter vdnbl dc = 0"
      echo "dc vx 0.28 0.6801 0.02"
      echo "let id = -i(vmeas)"
      echo "wrdata pump_dn_t$t.txt id"
    done
    printf '.endc\n.end\n'
  } > pump.sp
  meas_sim pump.sp
  # the pump grid: the sweep's points 0.28, 0.30 .. 0.68 of vdd
  local n vpts
  n=$(awk 'NR > 1' pump_up_t0.txt | wc -l)
  [ "$n" -eq 21 ] || die "pump sweep has $n points, not 21"
  vpts=$(awk -v vdd="$VDD" 'NR > 1 { printf " %.9g", $1*vdd }' pump_up_t0.txt)
  {
    echo "# pump: fed by bias_gen (iref_cp), en high, DC; up alone / dn alone at each trim; A, positive"
    echo "pump_vpts $n$vpts"
    for t in $(seq 0 15); do
      for d in up dn; do
        [ "$(awk 'NR > 1' "pump_${d}_t$t.txt" | wc -l)" -eq "$n" ] || die "pump $d trim $t: wrong row count"
        awk -v d="$d" -v t="$t" 'NR > 1 { if ($2 <= 0) bad = 1; s = s sprintf(" %.6g", $2) }
          END { if (bad) exit 1; print "icp_" d " " t s }' "pump_${d}_t$t.txt" || die "pump $d trim $t: a current is not positive"
      done
    done
  } >> "$PARAMS"
  meas_time pump "$t0"
}

# ---- pfd ---------------------------------------------------------------------------------------
# pfd with the pump (fed by bias_gen, trim 8, en high) and the loop filter as its load; ref and fb
# 250 MHz pulses with 20 ps edges through transistor inverters, zero offset. The
# second pair of edges (at 5 ns) is measured: reset overlap = earlier fall of up, dn less the later
# rise; delay = ref at the pfd input (mid-swing) to up rising, and fb to dn rising, averaged.
meas_pfd() {
  local t0
  t0=$(date +%s)
  { echo "* Balro model bench: pfd reset overlap and delays at zero offset"
    meas_header
    cat <<EOD
.param tper={1/fref}
Xbias iref vlo vtl vmid vth vhi vdd vdd 0 bias_gen
Vrefp refp 0 pulse({vdd} 0 {1n-10p} 20p 20p {tper/2-20p} {tper})
Vfbp fbp 0 pulse({vdd} 0 {1n-10p} 20p 20p {tper/2-20p} {tper})
* drivers: inverters of 4 + 5 fins (the reference buffer's and the divider's fb driver's size)
Nbrn ref refp 0 0 nmos_lvt nfin=4 l=20n
Nbrp ref refp vdd vdd pmos_lvt nfin=5 l=20n
Nbfn fb fbp 0 0 nmos_lvt nfin=4 l=20n
Nbfp fb fbp vdd vdd pmos_lvt nfin=5 l=20n
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb 0 0 0 vdd iref vctrl vdd vdd 0 pump
Xlf vctrl vcp 0 loop_filter
Cw_ref ref 0 {cwg*cfac*wlf}
Cw_fb fb 0 {cwg*cfac*wlf}
Cw_up up 0 {cwg*cfac*wlf}
Cw_upb upb 0 {cwg*cfac*wlf}
Cw_dn dn 0 {cwg*cfac*wlf}
Cw_dnb dnb 0 {cwg*cfac*wlf}
Cw_iref iref 0 {cwg*cfac*wlf}
Cw_vctrl vctrl 0 {cwg*cfac*wlf}
.ic v(vctrl)={0.48*vdd} v(vcp)={0.48*vdd}
.control
save v(ref) v(fb) v(up) v(dn)
tran 0.5p 6n 0 1p
let vh = $VTH
meas tran tr when v(ref)=\$&vh rise=2
meas tran tf when v(fb)=\$&vh rise=2
meas tran tu_r when v(up)=\$&vh rise=2
meas tran td_r when v(dn)=\$&vh rise=2
meas tran tu_f when v(up)=\$&vh fall=2
meas tran td_f when v(dn)=\$&vh fall=2
let t_on = tu_r
if td_r gt tu_r
  let t_on = td_r
end
let t_off = tu_f
if td_f lt tu_f
  let t_off = td_f
end
let pfd_reset = t_off - t_on
let d_up = tu_r - tr
let d_dn = td_r - tf
let pfd_delay = (d_up + d_dn)/2
print pfd_reset d_up d_dn pfd_delay
.endc
.end
EOD
  } > pfd.sp
  meas_sim pfd.sp
  local rs dl du dd
  rs=$(logval pfd_reset pfd.log); dl=$(logval pfd_delay pfd.log)
  du=$(logval d_up pfd.log); dd=$(logval d_dn pfd.log)
  awk -v r="$rs" -v d="$dl" 'BEGIN { exit !(r > 0 && r < 1e-9 && d > 0 && d < 1e-9) }' || die "pfd figures out of range (reset $rs s, delay $dl s)"
  {
    echo "# pfd: zero offset, pump and filter as load; delay ref->up $du s, fb->dn $dd s (mean below)"
    echo "pfd_reset_s $rs"
    echo "pfd_delay_s $dl"
  } >> "$PARAMS"
  meas_time pfd "$t0"
}

# ---- divider delay -----------------------------------------------------------------------------
# VCO + divider as in the ring table, N = 28, at two bands: the band nearest N*fref (the loop's)
# and band 15 (slowest, where one VCO period exceeds the delay, so the clock edge that starts fb
# is the last ck rise before it). The delay at the loop's band is t_fb - t_ck for the ck edge that
# makes it nearest the slow band's delay (the same clock-to-fb path).
div_deck() {  # $1 band, $2 vctrl
  local bs=$1 v=$2
  ring_deck_head "$bs" "divider delay" "$v"
  cat <<EOD
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(fb)
tran $RING_STEP 16n
wrdata div_b$bs.txt v(ck) v(fb)
.endc
.end
EOD
}

meas_div() {
  local t0 b bs v d_lo d
  t0=$(date +%s)
  b=$(ring_band_near "$FTGT") || die "no ring table for the divider run"
  v=$(calc "0.48*$VDD")
  for bs in 15 "$b"; do
    div_deck "$bs" "$v" > "div_b$bs.sp"
    meas_sim_bits "div_b$bs.sp" div_deck "$bs" "$v"
    "$MEAS_BIN" edges --file "div_b$bs.txt" --col ck --vth "$VTH" --out "div_ck_b$bs.txt" > /dev/null || die "no ck edges (band $bs)"
    "$MEAS_BIN" edges --file "div_b$bs.txt" --col fb --vth "$VTH" --out "div_fb_b$bs.txt" > /dev/null || die "no fb edges (band $bs)"
  done
  # the last fb rise of each run, and the ck rises before it
  d_lo=$(awk 'FNR == 1 { f++ ; next } f == 1 && $2 == "rise" { ck[++n] = $1 } f == 2 && $2 == "rise" { tf = $1 }
    END { if (tf == "") exit 1; for (k = n; k >= 1; k--) if (ck[k] < tf) { printf "%.9g", (tf - ck[k])*1e-9; exit } exit 1 }' \
    div_ck_b15.txt div_fb_b15.txt) || die "no divider delay at band 15"
  d=$(awk -v dl="$d_lo" 'FNR == 1 { f++; next } f == 1 && $2 == "rise" { ck[++n] = $1 } f == 2 && $2 == "rise" { tf = $1 }
    END { if (tf == "") exit 1; best = ""; for (k = 1; k <= n; k++) if (ck[k] < tf) { x = (tf - ck[k])*1e-9; e = x - dl; if (e < 0) e = -e
      if (best == "" || e < be) { best = x; be = e } } if (best == "") exit 1; printf "%.9g", best }' \
    "div_ck_b$b.txt" "div_fb_b$b.txt") || die "no divider delay at band $b"
  {
    echo "# divider: ck rise to fb rise, VCO + divider N = 28 at vmid: band 15 $d_lo s (last ck rise before fb), band $b (below)"
    echo "div_delay_s $d"
  } >> "$PARAMS"
  meas_time div "$t0"
}

# ---- force path --------------------------------------------------------------------------------
# bias_gen, vctrl_force and the loop filter (netlist values), the pump (disabled) on vctrl and
# fed by bias_gen, the running ring's measured input charge per volt on vctrl. Levels from the operating point; a step vlo -> vhi (the
# largest) at 20 ns; settle = last time either vctrl or vcp is 1 mV or more from the final vhi;
# force_r_ohm = tau of vcp's tail (10 mV -> 1 mV) / (Cp + C2).
meas_force() {
  local t0 cp c2 cin
  t0=$(date +%s)
  cp=$(awk '$1 == "cp_f" {print $2}' "$PARAMS"); c2=$(awk '$1 == "c2_f" {print $2}' "$PARAMS")
  cin=$(awk '$1 == "ring_cin_f" {print $2}' "$PARAMS")
  [ -n "$cp" ] && [ -n "$c2" ] && [ -n "$cin" ] || die "meas_force needs meas_filter and meas_cin first"
  { echo "* Balro model bench: force path levels, resistance and settle"
    meas_header
    cat <<EOD
Xbias iref vlo vtl vmid vth vhi en vdd 0 bias_gen
Ren vdd en 1k
Xfrc vlo vmid vhi fsel0 fsel1 fen vctrl vcp vdd 0 vctrl_force
Rfen vdd fen 1k
* fsel1 fsel0 = 01 (vlo) until 20 ns, then 10 (vhi); 20 ps edges through 1 kOhm
Vf0 f0s 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Vf1 f1s 0 pwl(0 0 20n 0 20.02n {vdd})
Rf0 f0s fsel0 1k
Rf1 f1s fsel1 1k
Xlf vctrl vcp 0 loop_filter
* the pump on vctrl, disabled (en low), fed by bias_gen
Xp 0 vdd 0 vdd 0 0 0 vdd iref vctrl 0 vdd 0 pump
* the running ring's vctrl input: its measured charge per volt (ring_cin_f, meas_cin); a running
* VCO here would need a 3 ps step over the 1.2 us settle
Cring vctrl 0 $cin
Cw_vlo vlo 0 {cwg*cfac*wlf}
Cw_vmid vmid 0 {cwg*cfac*wlf}
Cw_vhi vhi 0 {cwg*cfac*wlf}
Cw_iref iref 0 {cwg*cfac*wlf}
Cw_vctrl vctrl 0 {cwg*cfac*wlf}
Cw_vcp vcp 0 {cwg*cfac*wlf}
Cw_fsel0 fsel0 0 {cwg*cfac*wlf}
Cw_fsel1 fsel1 0 {cwg*cfac*wlf}
Cw_fen fen 0 {cwg*cfac*wlf}
.control
op
let vlo_v = v(vlo)
let vmid_v = v(vmid)
let vhi_v = v(vhi)
print vlo_v vmid_v vhi_v
save v(vctrl) v(vcp) v(vhi)
tran 20p 1.2u 0 20p
meas tran vhi_end find v(vhi) at=1.19u
let ec = abs(v(vctrl) - vhi_end)
let ep = abs(v(vcp) - vhi_end)
meas tran tc when ec=1m cross=last from=20n to=1.19u
meas tran tp when ep=1m cross=last from=20n to=1.19u
meas tran tpa when ep=10m cross=last from=20n to=1.19u
let ts = tc
if tp gt tc
  let ts = tp
end
let force_settle = ts - 20n
let force_tau = (tp - tpa)/ln(10)
print force_settle force_tau vhi_end
.endc
.end
EOD
  } > force.sp
  meas_sim force.sp
  local vlo vmid vhi st tau
  vlo=$(logval vlo_v force.log); vmid=$(logval vmid_v force.log); vhi=$(logval vhi_v force.log)
  st=$(logval force_settle force.log); tau=$(logval force_tau force.log)
  awk -v s="$st" -v t="$tau" 'BEGIN { exit !(s > 0 && s < 1.1e-6 && t > 0) }' || die "force settle not found (settle $st s, tau $tau s)"
  FORCE_SETTLE_S=$st
  {
    echo "# force path: bias_gen ladder (op), step vlo -> vhi into the loop filter, the pump (off) and the running ring's input charge on vctrl"
    echo "vlo_v $vlo"
    echo "vmid_v $vmid"
    echo "vhi_v $vhi"
    echo "force_r_ohm $(calc "$tau/($cp + $c2)")"
    echo "force_settle_s $st"
  } >> "$PARAMS"
  meas_time force "$t0"
}

# ---- leakage into vctrl ------------------------------------------------------------------------
# Pump disabled (en low, trim 8, up and dn low), force path off (en low, selection vmid), the VCO
# on vctrl (band 8, stopped at its operating point), bias_gen on; vctrl held by a source over the
# grid. leak_a is the current into vctrl at vmid (signed, + into vctrl); the window's worst is in
# the comment.
meas_leak() {
  local t0
  t0=$(date +%s)
  { echo "* Balro model bench: leakage into vctrl, pump and force path off"
    meas_header
    cat <<EOD
.include $MEAS_LEVELS/vco.sp
Xbias iref vlo vtl vmid vth vhi vdd vdd 0 bias_gen
Xfrc vlo vmid vhi 0 0 0 vctrl vcp vdd 0 vctrl_force
Xlf vctrl vcp 0 loop_filter
Xp 0 vdd 0 vdd 0 0 0 vdd iref vctrl 0 vdd 0 pump
Xvco vctrl 0 0 0 vdd out ck vdd 0 vco
Cload out 0 {cload}
Vx xl 0 0.48
Evc vcs 0 xl 0 {vdd}
Vmeas vcs vctrl 0
.control
dc vx 0.28 0.6801 0.02
let il = i(vmeas)
let ilabs = abs(il)
let leak_worst = vecmax(ilabs)
let leak_mid = il[10]
print leak_mid leak_worst
.endc
.end
EOD
  } > leak.sp
  meas_sim leak.sp
  local lm lw
  lm=$(logval leak_mid leak.log); lw=$(logval leak_worst leak.log)
  # i(vmeas) flows from vcs into vctrl through the ammeter: the current the circuit draws from
  # vctrl. Leakage INTO vctrl (from the circuit) is its negative.
  {
    echo "# leakage: pump and force off, VCO stopped, vctrl held; worst |I| over the window $lw A"
    echo "leak_a $(calc "-($lm)")"
  } >> "$PARAMS"
  meas_time leak "$t0"
}

# ---- area estimate -----------------------------------------------------------------------------
# Devices: fins x fin pitch x (l + gate pitch - 20 nm), ASAP7's fin pitch 27 nm and contacted gate
# pitch 54 nm (the ASAP7 predictive kit's published design rules), summed over balro.sp's
# hierarchy; capacitors (ideal elements, netlist values at cfac = 1) at 10 fF/um2, a stated
# density for a MOM or MIM stack, since the kit has none. An estimate, and the file says so.
meas_area() {
  local t0
  t0=$(date +%s)
  cat "$SIGNOFF_NETLIST" "$MEAS_LEVELS/vco.sp" "$MEAS_LEVELS/divider.sp" "$MEAS_LEVELS/balro.sp" > area_netlist.sp
  awk -v top=balro '
    function si(s,   u, x) { s = tolower(s); if (!match(s, /^[-+]?[0-9.]+(e[-+]?[0-9]+)?/)) return "nan"
      x = substr(s, 1, RLENGTH) + 0; u = substr(s, RLENGTH + 1)
      if (u == "") return x; if (u ~ /^meg/) return x*1e6; if (u ~ /^f/) return x*1e-15; if (u ~ /^p/) return x*1e-12
      if (u ~ /^n/) return x*1e-9; if (u ~ /^u/) return x*1e-6; if (u ~ /^m/) return x*1e-3; if (u ~ /^k/) return x*1e3
      if (u ~ /^g/) return x*1e9; return "nan" }
    # a value: a number, or {a*b*...} of numbers and .param names (cfac = 1, wlf = 1 here)
    function val(s,   n, f, k, p, r) { gsub(/[{}]/, "", s); n = split(s, f, "*"); p = 1
      for (k = 1; k <= n; k++) { if (f[k] in P) r = P[f[k]]; else r = si(f[k]); if (r == "nan") { print "area: cannot read " s > "/dev/stderr"; bad = 1; return 0 } p *= r }
      return p }
    BEGIN { P["cfac"] = 1; P["rfac"] = 1; P["wlf"] = 1 }
    { sub(/^[ \t]+/, "") }
    /^\+/ { next }
    tolower($1) == ".param" { s = $0; sub(/^\.[pP][aA][rR][aA][mM][ \t]+/, "", s); gsub(/[ \t]*=[ \t]*/, "=", s)
      n = split(s, kv, /[ \t]+/); for (k = 1; k <= n; k++) { split(kv[k], q, "="); P[q[1]] = val(q[2]) } next }
    tolower($1) == ".subckt" { cur = $2; D[cur] = 1; next }
    tolower($1) == ".ends" { cur = ""; next }
    cur == "" { next }
    /^[NnMm]/ { nf = 1; l = 20e-9; for (k = 1; k <= NF; k++) { if ($k ~ /^nfin=/) { nf = val(substr($k, 6)) } if ($k ~ /^l=/) { l = val(substr($k, 3)) } }
      A[cur] += nf * 27e-9 * (l + 54e-9 - 20e-9); next }
    # drawn capacitors only: not the wire-load estimates Cw_* nor the extracted parasitics of kit cells
    /^[Cc]/ { if ($1 !~ /^[Cc][Ww]_/ && cur !~ /^PM_/ && cur !~ /_ASAP7_75t_L$/) C[cur] += val($4); next }
    /^[Xx]/ { sub_ = ""; for (k = NF; k >= 2; k--) if ($k !~ /=/) { sub_ = $k; break } I[cur, ++NI[cur]] = sub_; next }
    function tot(s, what,   k, t) { if (!(s in D)) { print "area: no subckt " s " in the netlist" > "/dev/stderr"; bad = 1; return 0 }
      t = (what == "A") ? A[s] : C[s]; for (k = 1; k <= NI[s]; k++) t += tot(I[s, k], what); return t }
    END { if (bad) exit 1; if (!(top in NI) && !(top in A)) { print "area: no subckt " top > "/dev/stderr"; exit 1 }
      a = tot(top, "A"); c = tot(top, "C"); if (bad) exit 1
      printf "%.6g %.6g\n", a*1e12, c }' area_netlist.sp > area.txt || die "area estimate failed"
  local ad cap
  read -r ad cap < area.txt
  [ -n "$ad" ] && [ -n "$cap" ] || die "area estimate failed"
  {
    echo "# area_est_um2: ESTIMATE. Devices $ad um2 (fins x 27 nm x (l + 34 nm)), capacitors $cap F at 10 fF/um2"
    echo "area_est_um2 $(calc "$ad + $cap/10e-15")"
  } >> "$PARAMS"
  meas_time area "$t0"
}
