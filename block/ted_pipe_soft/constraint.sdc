# ============================================================================
# constraint.sdc    clocks and ports of ted_pipe_soft
# ============================================================================

current_design ted_pipe_soft

set clk_period 5.0
set window     0.25
set io_pct     0.2

# clk_d is clk delayed by the detection window, as the shadow flops see it
create_clock -name clk   -period $clk_period [get_ports clk]
create_clock -name clk_d -period $clk_period \
    -waveform [list $window [expr {$clk_period / 2 + $window}]] [get_ports clk_d]

set data_inputs [list [get_ports a*] [get_ports b*] [get_ports rst_n]]
set_input_delay  [expr {$clk_period * $io_pct}] -clock clk $data_inputs
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]

# The shadow flops take the data of the same cycle, one window after clk
# captures it. Hold stays at the clk_d edge of the launch cycle, which is
# the minimum delay that the hold-fix buffers must cover.
set_multicycle_path -setup 2 -from [get_clocks clk] -to [get_clocks clk_d]
