# tiny.def on the kit's cells, written as a database for the measurement test
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_def $::env(TINY_DEF)
write_db $::env(TINY_ODB)
