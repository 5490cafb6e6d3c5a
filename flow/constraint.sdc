# Heltra calibration logic (heltra_logic): timing constraints for the stock
# OpenROAD flow (flow/run_flow.sh) and for the routed design's corner timing
# (flow/sta_corner.tcl). Port bits as in rtl/heltra_logic.sv:
#   i[3] cal_clk  i[2] rst_n  i[1] tx_en  i[0] cmp
#   o_hi[43] cal_done  o_hi[42] cal_err  o_hi[41] ena  o_hi[40] enb
#   o_hi[39:38] sel  o_hi[37] swap  o_hi[36] cmpen  o_hi[35:32] cd[6:3]
#   o_lo[31:29] cd[2:0]  o_lo[28:22] cu  o_lo[21:16] enp  o_lo[15:10] enn
#   o_lo[9:5] code_p  o_lo[4:0] code_n
# Fractions of the period are used for every port budget below.

current_design heltra_logic

set clk_period 100.0
set clk_port [get_ports {i[3]}]

# CAL_CLK, 10 MHz (Heltra architecture, section Top-level ports)
create_clock -name cal_clk -period $clk_period $clk_port
# on-chip 10 MHz clock from the chip's clock logic: 0.2 ns of jitter for setup,
# 0.05 ns for hold
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]
# The clock reaches the pin through a kit-device inverter of 1/2 um, as the
# whole-circuit benches drive CAL_CLK. The kit's sg13g2_inv_1 into the 28 fF
# that the routed design's clock pin shows rises in 0.12 ns at typical and
# 0.18 ns at slow (Liberty tables); 0.3 ns leaves room for the wire.
set_input_transition 0.3 $clk_port

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# After the clock tree is built (flow/post_cts.tcl, the final timing) the
# clock is propagated through it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------- inputs ----------------
# All three non-clock inputs are asynchronous to CAL_CLK. Each gets a late
# arrival as a fraction of the period, which bounds its on-chip path to the
# synchroniser, and no hold or removal check: an asynchronous input can change
# at any time, and its first flop's metastability is resolved by the second.
set in_pct 0.5
# the chip's inputs come through kit inverters like the clock's: 0.3 ns
set in_slew 0.3

# cmp (i[0]): from the comparator's output stage (an sg13_hv NOR on VDD,
# PMOS 4 um / 0.4 um, NMOS 2 um / 0.45 um), asynchronous: it changes when the
# comparator decides, and enters a two-flop synchroniser (cmp_s1, cmp_s2 in
# heltra_cal) whose second flop is used two cycles after the trial. Its
# falling edge is slow: the pull-down's gate sees only VDRV (0.87 V), ~0.17 V
# over the hv threshold, which by square law gives ~15 uA into ~20 fF (5 fF
# at the stage, drains, the pin, ~100 um of wire): ~2 ns, an estimate, not a
# simulation; the Liberty tables reach 2.5 ns.
set_input_delay -clock cal_clk -max [expr {$in_pct * $clk_period}] [get_ports {i[0]}]
set_input_delay -clock cal_clk -min 0.0 [get_ports {i[0]}]
set_input_transition 2.0 [get_ports {i[0]}]
# asynchronous input into a synchroniser: no hold check
set_false_path -hold -from [get_ports {i[0]}]

# tx_en (i[1]): from the chip, asynchronous; two-flop synchroniser (tx_s1,
# tx_s2 in heltra_ctrl) before it gates the registered main enables.
set_input_delay -clock cal_clk -max [expr {$in_pct * $clk_period}] [get_ports {i[1]}]
set_input_delay -clock cal_clk -min 0.0 [get_ports {i[1]}]
set_input_transition $in_slew [get_ports {i[1]}]
# asynchronous input into a synchroniser: no hold check
set_false_path -hold -from [get_ports {i[1]}]

# rst_n (i[2]): from the chip, asynchronous. It clears the registers at once;
# heltra_cal releases through a two-flop reset synchroniser (rst_sync), and
# heltra_ctrl's registers see the release directly, which is safe: at release
# their D inputs are 0 (enp, enn, tx_s2) or an asynchronous input into a
# synchroniser (tx_s1). Recovery is bounded like the other inputs.
set_input_delay -clock cal_clk -max [expr {$in_pct * $clk_period}] [get_ports {i[2]}]
set_input_delay -clock cal_clk -min 0.0 [get_ports {i[2]}]
set_input_transition $in_slew [get_ports {i[2]}]
# asynchronous reset: assertion needs no timing and release is synchronised
# or harmless (above), so no removal (hold) check from the pin
set_false_path -hold -from [get_ports {i[2]}]

# ---------------- outputs ----------------
# Each output must have settled a tenth of a period after the clock edge
# (output delay 0.9 period) where an analog block waits on it: the replica and
# the comparator then have the rest of the two cycles before the decision is
# sampled. The status pins go to the chip's logic, which gets half a period.
# Minimum output delay 0: the loads are static gates with no hold time.
set out_pct_analog 0.9
set out_pct_status 0.5

# replica's static gate drivers (ena, enb, cd, cu) and the comparator's input
# select, swap and enable (sel, swap, cmpen): gate_drv inputs, 2 um of lv gate
# each; enb feeds 16 of them (~65 fF), plus ~100 um of wire: 0.08 pF
set replica_ports [get_ports {o_hi[41] o_hi[40] o_hi[39] o_hi[38] o_hi[37] o_hi[36]
                              o_hi[35] o_hi[34] o_hi[33] o_hi[32]
                              o_lo[31] o_lo[30] o_lo[29] o_lo[28] o_lo[27] o_lo[26]
                              o_lo[25] o_lo[24] o_lo[23] o_lo[22]}]
set_load 0.08 $replica_ports
set_output_delay -clock cal_clk -max [expr {$out_pct_analog * $clk_period}] $replica_ports
set_output_delay -clock cal_clk -min 0.0 $replica_ports

# predrivers' enable inputs (enp, enn), each to both outputs' predrivers: the
# largest, enn[0], meets 30 um of lv gate in each (~120 fF) plus wire: 0.15 pF
set predriver_ports [get_ports {o_lo[21] o_lo[20] o_lo[19] o_lo[18] o_lo[17] o_lo[16]
                                o_lo[15] o_lo[14] o_lo[13] o_lo[12] o_lo[11] o_lo[10]}]
set_load 0.15 $predriver_ports
set_output_delay -clock cal_clk -max [expr {$out_pct_analog * $clk_period}] $predriver_ports
set_output_delay -clock cal_clk -min 0.0 $predriver_ports

# status pins (cal_done, cal_err, code_p, code_n) to the chip: a receiver and
# ~100 um of wire, 0.02 pF
set status_ports [get_ports {o_hi[43] o_hi[42]
                             o_lo[9] o_lo[8] o_lo[7] o_lo[6] o_lo[5]
                             o_lo[4] o_lo[3] o_lo[2] o_lo[1] o_lo[0]}]
set_load 0.02 $status_ports
set_output_delay -clock cal_clk -max [expr {$out_pct_status * $clk_period}] $status_ports
set_output_delay -clock cal_clk -min 0.0 $status_ports
