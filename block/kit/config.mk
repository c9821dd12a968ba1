# sklansky8 on sky130_fd_sc_hd through the OpenROAD flow scripts, beside our own block

export DESIGN_NAME = sklansky8
export DESIGN_NICKNAME = dovik_block_kit
export PLATFORM = sky130hd

KIT_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(KIT_DIR)/../rtl)

export VERILOG_FILES = $(addprefix $(RTL_DIR)/,sklansky8.v bit_pg.v bit_pg_carry.v prefix_black.v prefix_grey.v)
export SDC_FILE = $(KIT_DIR)/constraint.sdc

# ABC maps each prefix operator on its own, as our synthesis does, so it cannot rebuild the
# tree as a ripple chain. The full-adder map is left out, so every module goes through ABC alone.
# The flow's default (speed) ABC script stays, because its area script maps this adder almost
# entirely onto nand2_1 and inv_1, at 1.6 times the cell area.
export SYNTH_KEEP_MODULES = bit_pg bit_pg_carry prefix_black prefix_grey
export ADDER_MAP_FILE :=

# utilisation and placement density of our own block
export CORE_UTILIZATION = 55
export PRE_FLOORPLAN_TCL = $(KIT_DIR)/floorplan.tcl
export PLACE_DENSITY = 0.70
export PDN_TCL = $(KIT_DIR)/pdn.tcl

# Our block has no port buffers, so this one has none either.
export DONT_BUFFER_PORTS = 1
