# Report of the small case, written as block/sta.tcl writes the block's.
# Run in this folder: sta -no_init -exit small.tcl
define_corners tt ss
read_liberty -corner tt small.lib
read_liberty -corner ss small.lib
read_verilog small.v
link_design small
create_clock -name virtual -period 200
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 20 [get_ports {a c d}]
set_input_transition 10 [get_ports b]
set_load 0.0005 [get_ports y]
set_load 0.0025 [get_ports z]
sta::redirect_file_begin small.rpt
report_units
sta::redirect_file_end
report_checks -corner tt -path_delay max -group_path_count 5 -endpoint_path_count 1 \
    -fields {slew cap input_pins} -digits 6 >> small.rpt
