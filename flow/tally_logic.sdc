current_design tally_logic

# CLOCKS
# clk is CKS0, the reference divided by 2. cnt_clk comes from the helper divider chain, 112.5 MHz with the tank at
# 7.2 GHz, so 8 ns leaves a margin over the divider's whole range.
set clk_period 10.0
set cnt_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]

# The outside register master runs on CLK_CFG, which is CKS0 through the top's own buffer, some 0.2 ns after the
# clk pin. It is a virtual clock here, with that latency.
create_clock -name clk_cfg -period $clk_period
set_clock_latency -source 0.2 [get_clocks clk_cfg]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk cnt_clk}]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set analog_outputs [get_ports {en_ss en_fll byp pre en_h bank[*] trim[*] ld_rst cnt_en pfd_en vim_en lock}]
set register_inputs [get_ports {rg_addr[*] rg_wdata[*] rg_we}]
set register_outputs [get_ports {rg_rdata[*]}]
set asynchronous_inputs [get_ports {pg flag cmp lo hi ref_lost div_q0 div_q1}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $analog_outputs
set_load 0.020 $register_outputs
set_max_fanout 8 [current_design]

# REGISTER PORT
# The master gets 3.8 ns of each period on either side, with 0.1 ns of clock to output and of hold.
set_input_delay -clock clk_cfg -max 3.8 $register_inputs
set_input_delay -clock clk_cfg -min 0.1 $register_inputs
set_output_delay -clock clk_cfg -max 3.8 $register_outputs
set_output_delay -clock clk_cfg -min -0.1 $register_outputs

# ANALOG CONTROLS
# Level shifters and the analog blocks take the controls with no clock, so they get a bound from the clock pin
# instead of an output delay: half a period, which leaves the rest for lvlup and the top's wires.
set_max_delay [expr {$clk_period / 2}] -from [get_clocks clk] -to $analog_outputs

# ASYNCHRONOUS INPUTS
# Each enters through a synchroniser (REF_LOST through the sticky hold, which it sets without a clock). The input
# delay only gives the path a start; the bound below replaces its check, and hold is not checked.
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# REF_LOST must take the loop's enables and LOCK low within 2 ns of its rise, because the clock stops with the
# reference and no edge will do it. Noise raises the first CKS0 edge at least 30 ns after REF_LOST, and in 2 ns the
# helper's current moves the tank at most 2 MHz further than the 15 to 21 MHz it has moved before REF_LOST rises
# (failure note 215). The refloss bench holds the enables to this bound.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports ref_lost] -to [get_ports {en_ss en_fll pfd_en cnt_en lock}]

# RESET
# RST_N asserts every flop at once and is released through the reset synchroniser, which holds the flops' reset
# for two edges after it rises. Its assertion must reach every flop and output within half a period.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The register master reads nothing while it holds the IP in reset, so RST_N has no bound to RG_RDATA.
set_false_path -from [get_ports rst_n] -to $register_outputs

# COUNT CLOCK CROSSING
# The edge counter is read with no synchroniser, only while the chain stands still. Its bits and the TSPC states
# must still settle within one logic period of the stop.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks clk]

# The reset's release reaches the edge counter with no synchroniser of its own. That is safe because the chain is
# stopped then (CNT_EN is low in reset and until the first count), so the bound is one count clock period.
set_max_delay $cnt_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cnt_clk]
