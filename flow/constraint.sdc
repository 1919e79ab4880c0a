current_design sar_ctrl

set period 31.25
set half [expr {$period / 2}]

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers, and the input buffer of an analog cell with its wire as each load
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {comp rst_n}]
set outputs [all_outputs]
set_load 0.010 $outputs

# The analog cells take CLK at the converter's own pin, so port delays count
# from the clock at clk rather than from the registers' clock tree.

# comp is the comparator's latched decision: it changes after the falling edge,
# at most 10 ns later (the decision row) and at the earliest about 0.5 ns later
# at a large input, and holds through the rising edge
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]

# The analog cells act on each control half a cycle after it changes: the DAC
# settles while CLK is high, the comparator decides while it is low, and TPS and
# SAMPLE from the falling edge act before the next rising one. The MSB trial
# takes 13 ns of the 15.6 ns half cycle, which leaves 2.6 ns to the DAC's inputs.
# BPS gets the same budget, because it must open before the sampling segments
# turn on after SAMPLE rises. The other controls and the result, which the chip
# reads a cycle later, are in no settling budget and get a quarter of the half cycle.
set dac [get_ports {dp[*] dn[*] drv_en bps}]
set others [get_ports {sample tps cmp_en dout[*] dvalid d_sar[*] ones[*]}]
foreach {ports budget} [list $dac 2.6 $others [expr {$half / 4}]] {
  set_output_delay -clock clk -max [expr {$half - $budget}] $ports
  set_output_delay -clock clk -clock_fall -max [expr {$half - $budget}] -add_delay $ports
  set_output_delay -clock clk -min 0.0 -add_delay $ports
  set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $ports
}

# rst_n is asynchronous. Its input delay only keeps check_setup quiet, the bound
# replaces the recovery check and holds the reset tree within 3 ns, and the
# removal check is dropped.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 3.0
set_false_path -hold -from [get_ports rst_n]
