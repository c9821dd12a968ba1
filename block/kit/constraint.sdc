# Timing constraints of the kit's sklansky8 (SDC)

# The adder is combinational, so a virtual clock times every path from an input port to an
# output port. Its 10 ns period is a bound far above the adder's delay at 1.8 V, so the flow's
# timing repair finds nothing to resize.
create_clock -name virtual -period 10

set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# every output drives four sky130_fd_sc_hd__inv_1 inputs (2.3 fF each at tt)
set_load 0.0092 [all_outputs]
