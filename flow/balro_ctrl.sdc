# balro_ctrl timing constraints (architecture, section 3). Units are the asap7 Liberty's:
# ps and fF. Read by the flow at every step and again after the clock tree (flow/post_cts.tcl,
# with ::clock_tree_built set, so that the clocks are propagated).

current_design balro_ctrl

# ---- clocks ----
# Reference: 250 MHz from ref_buffer.
set ref_period 4000.0
# fb, the divided ring (watchdog domain). In lock fb = fref, but during band search and in a
# runaway the ring can run at its top with the divider at its lowest ratio: the ring's top at
# ff, -40 C is about 18.3 GHz (osc bench, CI run of 6952cbe), over N = 16 about 1.14 GHz.
# 1.2 GHz (833 ps) covers it with 5% to spare.
set fb_period 833.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk_i]
create_clock -name fb -period $fb_period [get_ports fb_i]

# After the tree (flow/post_cts.tcl) the clocks are propagated; before it they are ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Clock edges from the analog drivers (ref_buffer, the divider's fb driver) are not ideal;
# uncertainty for setup covers the reference's and the ring's jitter (a few ps rms) and the
# tree's estimate before routing; for hold, the skew estimate before the tree.
set_clock_uncertainty -setup 20.0 [all_clocks]
set_clock_uncertainty -hold 10.0 [all_clocks]

# ref and fb are asynchronous: the watchdog's Gray count (ref, falling edge) enters the fb
# domain through sync2 u_watchdog.u_gray_sync, its acknowledge through u_watchdog.u_ack_sync,
# and dead_o returns through u_dead_sync: all request/acknowledge or Gray crossings into two
# flops (architecture, section 3), so no path between the two clocks is timed.
set_clock_groups -asynchronous -group {ref_clk} -group {fb}

# ---- derate ----
# 5% on cell and net delays, early and late, at both corners (specification: slack at the
# slow and the fast corner with a 5% derate).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads ----
# Every input is driven by a kit buffer (the analog blocks' and the register master's last
# stage); every output drives 4 fF: an analog block's input (a few fins) and its wire.
set in_ports [all_inputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $in_ports
set_load 4.0 [all_outputs]
# Fanout limit of the flow's repair (counted in flow_fanout).
set_max_fanout 16 [current_design]

# ---- inputs ----
# Register port (addr, wdata, we) and straps: launched by the ref-clocked register master
# (and the straps, static after reset, given the same budget): 30% of the reference period
# before the pins at the latest (its clock-to-output and wire), 5% at the earliest.
set reg_in [get_ports {addr_i[*] wdata_i[*] we_i strap_n_i[*] strap_band_i[*] strap_trim_i[*] strap_ovr_i}]
set_input_delay -clock ref_clk -max [expr {0.30 * $ref_period}] $reg_in
set_input_delay -clock ref_clk -min [expr {0.05 * $ref_period}] $reg_in

# gray_i (mon_counter, prescaler rate), el_i (el_sampler) and trk_hi_i, trk_lo_i (the tracking
# comparators, clocked by the buffered reference) are asynchronous to ref: each goes into a
# two-flop synchroniser (u_cnt_front.u_gray_sync, u_el_sync, u_trk.u_cmp_sync). No setup or hold
# check is real there, but the wire to the first stage keeps a bound: the five Gray bits must
# reach their flops within one Gray step of each other, or a sample reads a code that was
# never counted. The prescaler's top rate (18.3 GHz / 4) gives a step of at least 218 ps;
# 150 ps from pin to first flop bounds the skew well inside it. The input delay of 0 only
# gives the bound a start; hold is not checked (false path).
set async_in [get_ports {gray_i[*] el_i trk_hi_i trk_lo_i}]
set_input_delay -clock ref_clk 0.0 $async_in
set_max_delay 150.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# rst_ni asserts asynchronously everywhere and is released through rst_sync's two flops in
# each domain (u_rst_sync in ref, u_watchdog.u_rst_fb in fb); its other paths are levels to
# the analog (div_rst_o = NOT rst_ni, pump_en_o), which no clock samples.
# The input delay only gives the pin a clock (check_setup clean); every path from it is false.
set_input_delay -clock ref_clk 0.0 [get_ports rst_ni]
set_false_path -from [get_ports rst_ni]

# ---- outputs ----
# Register read data to the ref-clocked master: 30% of the reference period at its pins
# (wire and its setup), as for the inputs.
set_output_delay -clock ref_clk -max [expr {0.30 * $ref_period}] [get_ports {rdata_o[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {rdata_o[*]}]
# Analog controls and flags from the ref domain (band, trim, ftrim, p, s, force_en, fsel, pump_en,
# div_rst, lock, lol, dead_ref, cal_fail): settled 20% of the reference period before the
# next edge, the budget of the wire to the analog block and its input stage (the analog
# blocks take a new code over many cycles; the sequencer waits at least 4 after each change).
# dead_ref_o, and the fb parts of lock_o and pump_en_o, come from the fb domain: against
# ref_clk they are cut by the clock groups above (an asynchronous level into the analog).
set ana_out [get_ports {band_o[*] trim_o[*] ftrim_o[*] p_o[*] s_o[*] force_en_o fsel_o[*] pump_en_o div_rst_o lock_o lol_o dead_ref_o cal_fail_o}]
set_output_delay -clock ref_clk -max [expr {0.20 * $ref_period}] $ana_out
set_output_delay -clock ref_clk -min 0.0 $ana_out
