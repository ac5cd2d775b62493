# ------------------------------------------------------------------------------
# kimpad_logic.sdc  --  clocks and crossings of the converter logic
# ------------------------------------------------------------------------------

set cco_period 1.25
set ref_period 26.709

# ---------------------------------------------------------------- clocks
# clk_cco is the highest CCO frequency, 800 MHz. The falling-edge capture
# path is clocked through an inverter on the same clock, and no data passes
# between the two capture paths.
create_clock -name clk_cco -period $cco_period [get_ports {pins_in[3]}]
create_clock -name clk_ref -period $ref_period [get_ports {pins_in[2]}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set async_inputs [get_ports {pins_in[1] pins_in[0]}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 $outputs
set_output_delay -max [expr {0.2 * $ref_period}] -clock clk_ref $outputs
set_output_delay -min 0.0                        -clock clk_ref $outputs

# ---------------------------------------------------------------- asynchronous paths
# The quarter index and the counter clear enter clk_cco through
# synchronizers, bounded to one CCO period so that both bits of the index
# and the release reach their first flops within one edge. No hold check.
set_max_delay $cco_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_cco]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_cco]

# The snapshot is held for a whole quarter and sampled two reference edges
# after its ready flag at the earliest, so one reference period bounds the
# adders between the snapshot registers and the sample register.
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks clk_cco] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_cco] -to [get_clocks clk_ref]

# rst_n and start are asynchronous to both clocks and only reach
# synchronizers and reset pins.
set_max_delay [expr {0.2 * $ref_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
