# Timing constraints of dovik_block (SDC)

# The block is purely combinational, so a virtual clock times every path from an input port
# to an output port. Its 10 us period (ns, the Liberty time unit) is a reporting bound with
# room for the ss corner, not a target.
create_clock -name virtual -period 10000

set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# Inputs switch about as fast as an inv_1 that drives four inverters at tt (75 ns falling,
# 90 ns rising), and every output drives four inv_1 inputs.
set_input_transition 80 [all_inputs]
set_load 0.0073 [all_outputs]
