# sar_logic timing constraints

set period 8.333
set half_period [expr {$period / 2.0}]

# Clocks
create_clock -name clk -period $period [get_ports clk]

# The comparator clock rises at the falling edge of CLK, delayed by the gates.
# It is created combinational, so that its latency is traced through the gates
# and never through the enable latch of either clock gate.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational -invert [get_ports comp_clk]

# Drive and loads (pF), the array drivers, switches and comparator with their wires
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.020 [get_ports track]
set_load 0.012 [get_ports comp_clk]
set_load 0.0065 [get_ports {dac_p[*] dac_n[*]}]
set_load 0.005 [get_ports {dout[*] dvalid}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow repairs against budgets tightened by FLOW_TIGHTEN_NS, because its
# two-corner session mixes the comparator clock's latencies and otherwise
# stops short of the slow corner. Sign-off timing runs one corner at a time
# without it.
set tighten 0.0
if {[info exists ::env(FLOW_TIGHTEN_NS)]} {
    set tighten $::env(FLOW_TIGHTEN_NS)
}

# Comparator decision within the 3 ns decision-time limit of its clock edge
set_input_delay -clock comp_clk -max [expr {3.0 + $tighten}] [get_ports comp]
set_input_delay -clock comp_clk -min 0.0 [get_ports comp]

# The array must settle for 3.5 ns before the comparator clock rises, which
# leaves the switch commands 0.67 ns after the rising CLK edge. They are timed
# against the comparator clock itself because that edge ends the settling.
set_output_delay -clock comp_clk -max [expr {3.5 + $tighten}] [get_ports {track dac_p[*] dac_n[*]}]
set_output_delay -clock comp_clk -min 0.0 [get_ports {track dac_p[*] dac_n[*]}]

# Output word
set_output_delay -clock clk -max $half_period [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] dvalid}]

# MODE and RST_N are asynchronous to CLK and each enters a two-stage
# synchroniser. Their paths keep a half-cycle bound on wire and buffer delay,
# so that the first stage sees a clean edge, and have no hold check.
set_input_delay -clock clk 0.0 [get_ports {mode rst_n}]
set_max_delay -ignore_clock_latency $half_period -from [get_ports {mode rst_n}]
set_false_path -hold -from [get_ports {mode rst_n}]
