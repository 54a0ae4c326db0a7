#!/usr/bin/env bash
# bench/jitter.sh: the jitter estimate at the slow corner (architecture section 4; the rows
# jitter, max 5 ps, and jitter_stretch, max 4 ps, are at ss only). An ESTIMATE: ngspice has no
# periodic noise analysis and its devices are silent in a transient, so the ring's phase noise
# comes from its impulse sensitivity function (ISF, charge kicks) and the device noise of .noise
# runs at the cycle's bias points; the pump, bias_gen and Rp noise enter through the closed loop
# (equations in model/noise.h, the kick fit in model/isf.h).
#
# Two uses, both from the project root with signoff's environment:
#   * sourced by bench/model after the model:  jitter_run PARAMS   (prints the figures)
#   * as a command bench of its own:  bash bench/jitter.sh   on the parameter file
#     $BALRO_JITTER_PARAMS (default tests/cases/params_$SIGNOFF_CORNER.txt)
# At tt and ff it prints no figure and says so in its log (stderr).
#
# Steps (in $SIGNOFF_DIR):
#  1. the lock point at N = 28: balro_model calibrate (band, trim, vctrl of the model's cold
#     start on this corner's parameter file)
#  2. the ISF: the VCO as in the ring table (bench/measure.sh, ring_deck_head: the divider, or in
#     the short form prescaler45 alone, on the clock tap, cload on out) at that band and vctrl,
#     JIT_KICKS charge kicks of JIT_Q on ring node n1, JIT_SPACE cycles apart, each a little
#     later in the cycle, in ONE transient at 200 steps a cycle; each kick's lasting phase
#     shift from the output's rising edges (balro_jitter isf), and the stage's input and output
#     voltages at each kick's phase in a clean cycle before the first kick
#  3. .noise of one ring_stage (its input n3 and output n1 held at those voltages, its bias nets
#     from a ring_bias, both wired as in vco.sp; band bits at the band's levels) at each kick's
#     phase: the noise current into n1 of every device (ngspice's per-device densities, thermal
#     and 1/f). No KLU.
#  4. .noise of the pump with both up and dn on (the reset overlap), fed by bias_gen, at the
#     calibrated trim, vctrl held at the lock point: the noise current into vctrl
#  5. the reference and feedback edges: ref_buffer's two inverters, each at the middle of its
#     rising output edge (.noise with the output held at vdd/2, the input at its rail) and its
#     delay from a transient with real edges and loads (pfd, el_sampler); the fb driver taken as
#     ref_buffer's second inverter (the same devices and load by design)
#  6. balro_jitter estimate: a device's ring .noise 100 times (power) above every bias point
#     within two each side is a .noise artifact (docs/notes/jitter-rd-noise-spike.md) and is
#     interpolated from its neighbours (counted: jitter_noise_bounded); then
#     phase noise by source through the closed loop at N = 28 (the
#     model's lock point, band and trim), integrated 1..125 MHz -> jitter_ps and each share;
#     a table of L(f) by source, pn_<corner>.txt (its plot: make plots-phase-noise)
# Not in the estimate (the log says so): the divider's gates before the fb driver (clock tap
# buffer, prescaler, counters), the pfd's flops, flicker in the edge paths, and the external
# reference's own phase noise.
# Exits non-zero when a simulation or a step fails; no figure is printed for a step that did not run.

JIT_N=28          # the jitter row's 7.0 GHz
JIT_KICKS=40      # 20..50 kicks (architecture section 4)
JIT_SPACE=7       # ring cycles from one kick to the next: 2.5 to recover, >= 4 edges each side
JIT_Q=1e-15       # C a kick: about 1% of the node's charge swing (~150 fF x 0.67 V); the fit takes the shift as linear in q
JIT_PW=2e-12      # s, base of the triangular kick (1 mA peak for 1 fC)
JIT_START=3e-9    # s, the first fit window opens here (the ring's bias settles within 1 ns)
JIT_SKIP_CYC=2.5  # cycles after a kick left out of the fit while the ring's amplitude recovers

jitter_env() {
  : "${SIGNOFF_DIR:?run me through signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
  : "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_FREF:?}"
  JIT_ROOT=${MEAS_ROOT:-$(pwd)}
  JIT_MODEL=$JIT_ROOT/build/model/balro_model
  JIT_BIN=$JIT_ROOT/build/model/balro_jitter
  for f in "$JIT_MODEL" "$JIT_BIN"; do
    [ -x "$f" ] || { echo "jitter: $f is not built (make model-build)" >&2; return 1; }
  done
  VDD=$SIGNOFF_VDD; FREF=$SIGNOFF_FREF; VTH=$(calc "$VDD/2")
}

# the kicks: k-th at JIT_START + (k + 1) JIT_SPACE T + (k + 0.5)/JIT_KICKS T
jitter_kicks() {  # $1 period T
  local k
  echo "t_s q_c"
  for k in $(seq 0 $((JIT_KICKS - 1))); do
    echo "$(calc "$JIT_START + ($k + 1)*$JIT_SPACE*$1 + ($k + 0.5)/$JIT_KICKS*$1") $JIT_Q"
  done
}

# a current source into ring node n1: one triangle of charge JIT_Q a kick
jitter_kick_source() {  # $1 kicks table
  local pwl="0 0" t
  while read -r t _; do
    [ "$t" = t_s ] && continue
    pwl="$pwl $(calc "$t - $JIT_PW/2") 0 $t $(calc "2*$JIT_Q/$JIT_PW") $(calc "$t + $JIT_PW/2") 0"
  done < "$1"
  echo "* charge kicks into ring node n1 (current into the node; $JIT_Q C each)"
  echo "Ik 0 xvco.n1 pwl($pwl)"
}

jitter_isf_deck() {  # $1 band, $2 vctrl, $3 kicks table, $4 step, $5 stop
  if [ "${MEAS_RING_FORM:-long}" = short ]; then
    ring_deck_head "$1" "ring ISF from $JIT_KICKS charge kicks at the lock point" "$2" prescaler
  else
    ring_deck_head "$1" "ring ISF from $JIT_KICKS charge kicks at the lock point" "$2"
  fi
  jitter_kick_source "$3"
  cat <<EOD
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xvco.n1) v(xvco.n3)
tran $4 $5
wrdata isf.txt v(out) v(xvco.n1) v(xvco.n3)
.endc
.end
EOD
}

# The ring's bias block and the stage that drives n1, wired as in the VCO's level file (vco.sp):
# the ring_bias line and the ring_stage line whose output is n1, with n3 -> in, n1 -> out,
# vss -> 0, and named Xb and Xs (the estimate's sources: xs the stage, xb the shared bias). A
# vco.sp without both lines stops the run.
jitter_ring_wiring() {
  awk '
    /^\.subckt[ \t]+vco[ \t]/ { on = 1; next }
    /^\.ends/ { on = 0 }
    !on || /^\*/ || NF < 3 { next }
    { for (i = 2; i < NF; i++) { if ($i == "vss") $i = "0"; else if ($i == "n3") $i = "in"; else if ($i == "n1") $i = "out" } }
    $NF == "ring_bias" && !b { $1 = "Xb"; print; b = 1; next }
    $NF == "ring_stage" && $3 == "out" && !s { $1 = "Xs"; print; s = 1 }
    END { if (!b || !s) exit 1 }
  ' "${MEAS_LEVELS:-$JIT_ROOT/blocks}/vco.sp"
}

# .noise of one stage at each kick's bias point: input n3 and output n1 held by sources, the
# output's source current read by a 1 V/A CCVS (so the density is the noise current into n1);
# the stage's bias nets from its ring_bias on the lock point's vctrl (wired as in vco.sp); the
# bank bits at the band's levels
jitter_ring_noise_deck() {  # $1 band, $2 vctrl, $3 isf table
  local k vin vout wiring
  wiring=$(jitter_ring_wiring) || { echo "jitter: no ring_bias or n1 ring_stage line in vco.sp" >&2; return 1; }
  echo "* Balro jitter: .noise of ring_stage at the cycle's bias points (band $1, vctrl $2 V)"
  meas_header
  echo "Vc vctrl 0 $2"
  for k in 0 1 2 3; do echo "Vb$k b$k 0 {$(bit "$1" $k)*vdd}"; done
  cat <<EOD
Vin in 0 dc 0 ac 1
Vo o 0 dc 0
Vs o out 0
Hs ns 0 Vs 1
* the stage and its bias, wired as in vco.sp
$wiring
.control
set filetype=ascii
EOD
  k=0
  while read -r _ _ _ _ _ _ _ _ vin vout; do
    [ "$vin" = vin_v ] && continue
    echo "alter vin dc = $vin"
    echo "alter vo dc = $vout"
    echo "noise v(ns) vin dec 10 1e5 1e9 1"
    echo "setplot noise$((2*k + 1))"
    echo "write ns_$k.raw"
    k=$((k + 1))
  done < "$3"
  printf '.endc\n.end\n'
}

# .noise of the pump with up and dn on, fed by bias_gen, vctrl held at the lock point
jitter_pump_noise_deck() {  # $1 trim, $2 vctrl
  local k
  echo "* Balro jitter: .noise of the pump (up and dn on, trim $1) fed by bias_gen, vctrl $2 V"
  meas_header
  cat <<EOD
Xbg iref vlo vtl vmid vth vhi en vdd 0 bias_gen
Cw_iref iref 0 {cwg*cfac*wlf}
Ren vdd en 1k
Rup vdd up 1k
Rupb 0 upb 1k
Rdn vdd dn 1k
Rdnb 0 dnb 1k
EOD
  for k in 0 1 2 3; do echo "Vt$k t${k}v 0 {$(bit "$1" $k)*vdd}"; echo "Rt$k t${k}v t$k 1k"; done
  cat <<EOD
Vvc vcs 0 dc $2 ac 1
Vs vcs vctrl 0
Hs ns 0 Vs 1
Xp up upb dn dnb t0 t1 t2 t3 iref vctrl en vdd 0 pump
.control
set filetype=ascii
noise v(ns) vvc dec 10 1e5 1e9 1
setplot noise1
write pn.raw
.endc
.end
EOD
}

# The reference path's edge noise: ref_buffer driven as the benches drive the ref pin (1 kOhm,
# 20 ps edges) and loaded by its real next stages, the pfd's and the early/late sampler's ref
# inputs (fb held low). The transient gives each inverter's delay on the rising output edge.
jitter_edge_tran_deck() {
  echo "* Balro jitter: ref_buffer's stage delays on a rising reference edge, loaded by pfd and el_sampler"
  meas_header
  cat <<EOD
Vref refs 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)
Rref refs refin 1k
Vfb fbl 0 0
Xrb refin bufout vdd 0 ref_buffer
Xpfd bufout fbl up upb dn dnb vdd 0 pfd
Xel bufout fbl el vdd 0 el_sampler
Cw_refin refin 0 {cwg*cfac*wlf}
Cw_bufout bufout 0 {cwg*cfac*wlf}
.control
tran 0.1p 400p
meas tran t_in when v(refin)=$VTH rise=1
meas tran t_mid when v(xrb.mid)=$VTH fall=1
meas tran t_out when v(bufout)=$VTH rise=1
print t_in t_mid t_out
.endc
.end
EOD
}

# .noise of each ref_buffer inverter at the middle of its edge: its output held at vdd/2 by a
# source read through a 1 V/A CCVS, its input at the rail that drives the edge (stage 1: in at
# vdd, mid falling; stage 2: mid at 0, out rising), the same loads as the transient
jitter_edge_noise_deck() {
  echo "* Balro jitter: .noise of ref_buffer's two inverters at the middle of a rising output edge"
  meas_header
  cat <<EOD
Vin refin 0 dc {vdd} ac 1
Vfb fbl 0 0
Vm md 0 dc $VTH
Vs1 md xrb.mid 0
Hs1 ns1 0 Vs1 1
Vo od 0 dc $VTH
Vs2 od bufout 0
Hs2 ns2 0 Vs2 1
Xrb refin bufout vdd 0 ref_buffer
Xpfd bufout fbl up upb dn dnb vdd 0 pfd
Xel bufout fbl el vdd 0 el_sampler
.control
set filetype=ascii
op
let i1 = i(vs1)
print i1
noise v(ns1) vin dec 10 1e5 1e9 1
setplot noise1
write edge_1.raw
setplot op1
alter vin dc = 0
alter vm dc = 0
op
let i2 = i(vs2)
print i2
noise v(ns2) vin dec 10 1e5 1e9 1
setplot noise3
write edge_2.raw
.endc
.end
EOD
}

jitter_edges() {  # writes edges.txt
  local tin tmid tout i1 i2 td1 td2
  jitter_edge_tran_deck > edge_tran.sp
  meas_sim edge_tran.sp || return 1
  if grep -qi "failed" edge_tran.log; then echo "jitter: a delay measure failed (edge_tran.log)" >&2; return 1; fi
  tin=$(logval t_in edge_tran.log); tmid=$(logval t_mid edge_tran.log); tout=$(logval t_out edge_tran.log)
  td1=$(calc "$tmid - $tin"); td2=$(calc "$tout - $tmid")
  awk -v a="$td1" -v b="$td2" 'BEGIN { exit !(a > 0 && b > 0) }' || {
    echo "jitter: ref_buffer delays not positive ($td1, $td2 s)" >&2; return 1; }
  jitter_edge_noise_deck > edge_noise.sp
  meas_sim edge_noise.sp || return 1
  i1=$(logval i1 edge_noise.log); i2=$(logval i2 edge_noise.log)
  [ -s edge_1.raw ] && [ -s edge_2.raw ] || { echo "jitter: edge .noise wrote no raw file" >&2; return 1; }
  {
    echo "path gate raw group i_a td_s"
    echo "ref stage1 $SIGNOFF_DIR/edge_1.raw xrb $i1 $td1"
    echo "ref stage2 $SIGNOFF_DIR/edge_2.raw xrb $i2 $td2"
    # the fb driver (pulse_swallow Nfbp 4, Nfbn 3) has ref_buffer's second inverter's devices
    # and the same kind of load by design (ref_buffer's header): its edge noise is taken as that
    # stage's; the divider's earlier gates (clock tap, prescaler, counter) are not in it
    echo "fb driver $SIGNOFF_DIR/edge_2.raw xrb $i2 $td2"
  } > edges.txt
}

jitter_run() {  # $1 parameter file
  local P=$1 t0 band trim vlock per stop step k np corner
  corner=$SIGNOFF_CORNER
  if [ "$corner" != ss ]; then
    echo "jitter: skipped at corner $corner (the jitter rows are at ss only; no jitter figure here)" >&2
    return 0
  fi
  jitter_env || return 1
  [ -f "$P" ] || { echo "jitter: no parameter file $P" >&2; return 1; }
  t0=$(date +%s)
  cd "$SIGNOFF_DIR" || return 1
  echo "jitter: an ESTIMATE from charge-kick ISF and .noise (no periodic noise analysis in ngspice); not in it: the divider's gates before the fb driver, the pfd's flops, the external reference" >&2

  # 1. lock point
  "$JIT_MODEL" calibrate --params "$P" --n $JIT_N > jit_cal.txt 2> jit_cal.err || {
    cat jit_cal.err >&2; echo "jitter: balro_model calibrate failed" >&2; return 1; }
  band=$(fig band jit_cal.txt); trim=$(fig trim jit_cal.txt); vlock=$(fig lock_vctrl_v jit_cal.txt)
  [ -n "$band" ] && [ -n "$trim" ] && [ -n "$vlock" ] || { echo "jitter: no lock point in jit_cal.txt" >&2; return 1; }

  # 2. ISF
  per=$(calc "1/($JIT_N*$FREF)")
  step=$(calc "$per/200")
  jitter_kicks "$per" > kicks.txt
  stop=$(calc "$JIT_START + ($JIT_KICKS + 1)*$JIT_SPACE*$per + $per")
  jitter_isf_deck "$band" "$vlock" kicks.txt "$step" "$stop" > isf.sp
  meas_sim_bits isf.sp jitter_isf_deck "$band" "$vlock" kicks.txt "$step" "$stop" || return 1
  "$JIT_BIN" isf --wave isf.txt --kicks kicks.txt --node-col "v(xvco.n1)" --in-col "v(xvco.n3)" \
    --out-col "v(out)" --vth "$VTH" --skip "$(calc "$JIT_SKIP_CYC*$per")" --t-first "$JIT_START" \
    --t-last "$(calc "$stop - 0.25*$per")" --out isf_table.txt > isf.fig 2> isf.err || {
    cat isf.err >&2; echo "jitter: the ISF measurement failed" >&2; return 1; }
  rm -f isf.txt
  # the kicked ring must run at the lock point's frequency (a parameter file from another ring
  # would put the estimate at the wrong frequency): within 3% of N fref
  awk -v f="$(fig isf_f_ghz isf.fig)" -v t="$(calc "$JIT_N*$FREF*1e-9")" \
    'BEGIN { d = f/t - 1; if (d < 0) d = -d; exit !(f > 0 && d <= 0.03) }' || {
    echo "jitter: the kicked ring ran at $(fig isf_f_ghz isf.fig) GHz, not within 3% of N*fref (is the parameter file this ring's?)" >&2
    return 1; }

  # 3. ring stage .noise at each kick's bias point
  jitter_ring_noise_deck "$band" "$vlock" isf_table.txt > ring_noise.sp || return 1
  meas_sim ring_noise.sp || return 1
  np=$(($(wc -l < isf_table.txt) - 1))
  : > ring_raw.txt
  for k in $(seq 0 $((np - 1))); do
    [ -s "ns_$k.raw" ] || { echo "jitter: ring .noise wrote no ns_$k.raw" >&2; return 1; }
    echo "$SIGNOFF_DIR/ns_$k.raw" >> ring_raw.txt
  done

  # 4. pump .noise
  jitter_pump_noise_deck "$trim" "$vlock" > pump_noise.sp
  meas_sim pump_noise.sp || return 1
  [ -s pn.raw ] || { echo "jitter: pump .noise wrote no pn.raw" >&2; return 1; }

  # 5. the reference and feedback edges
  jitter_edges || return 1

  # 6. estimate and table
  "$JIT_BIN" estimate --params "$P" --n $JIT_N --isf isf_table.txt --ring-raw ring_raw.txt \
    --pump-raw pn.raw --edges edges.txt --out "pn_$corner.txt" > jitter.fig 2> jitter.err || {
    cat jitter.err >&2; echo "jitter: balro_jitter estimate failed" >&2; return 1; }
  # the spike guard's replacements (noise.h; counted in jitter.fig as jitter_noise_bounded)
  grep "spike guard" jitter.err >&2 || true
  cat isf.fig
  cat jitter.fig
  echo "jitter_run_s = $(( $(date +%s) - t0 ))"
}

# run as a command bench of its own
if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  set -euo pipefail
  ROOT=$(pwd)
  MEAS_ROOT=$ROOT
  # shellcheck source=bench/measure.sh
  source "$ROOT/bench/measure.sh"
  P=${BALRO_JITTER_PARAMS:-$ROOT/tests/cases/params_${SIGNOFF_CORNER:?run me through signoff}.txt}
  case $P in /*) ;; *) P=$ROOT/$P ;; esac
  PARAMS=${SIGNOFF_DIR:?}/jitter_params_notes.txt   # where meas_sim_bits notes a change of the bit drive
  jitter_run "$P"
fi
