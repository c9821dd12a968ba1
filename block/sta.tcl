# Worst paths of the routed dovik_block at tt and ss, with the parasitics OpenRCX extracted

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

proc need_file {path what} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing $what: $path"
    }
}

set block_dir [setting BLOCK_DIR build/block]
set netlist [setting STA_NETLIST $block_dir/6_final.v]
set spef [setting STA_SPEF $block_dir/6_final.spef]
set sdc [setting STA_SDC block/pnr/constraints.tcl]
set corners {tt ss}
set liberty(tt) [setting LIBERTY_TT build/liberty/dovik_tt_025C_0v50.lib]
set liberty(ss) [setting LIBERTY_SS build/liberty/dovik_ss_025C_0v50.lib]

foreach corner $corners {
    need_file $liberty($corner) "$corner Liberty"
}
need_file $netlist "routed netlist"
need_file $spef "routed parasitics"
need_file $sdc "constraints"

define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $liberty($corner)
}
read_verilog $netlist
link_design dovik_block

# OpenSTA makes a black box of a cell that no Liberty file holds, which would cut every path
# through it, so such a cell stops the run.
foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    foreach library [get_libs *] {
        if {[get_lib_cells -quiet [get_name $library]/$cell] eq ""} {
            fail "no cell $cell of [get_full_name $instance] in [get_name $library]"
        }
    }
}
read_sdc $sdc

# OpenRCX extracts at the typical process only, so both corners carry the same wires.
foreach corner $corners {
    read_spef -corner $corner $spef
}

# The five worst endpoints of each corner, after the units. Every stage shows its input slew
# and load, from which dovik.block.timing recomputes the path from the Liberty tables.
foreach corner $corners {
    set report $block_dir/sta_$corner.rpt
    file delete -force $report
    sta::redirect_file_begin $report
    report_units
    sta::redirect_file_end
    report_checks -corner $corner -path_delay max -group_path_count 5 -endpoint_path_count 1 \
        -fields {slew cap input_pins} -digits 6 >> $report
    need_file $report "$corner timing report"
    report_check_types -corner $corner -max_slew -max_capacitance -violators \
        > $block_dir/sta_${corner}_limits.rpt
    puts "sta: $corner worst path"
    report_checks -corner $corner -path_delay max -format end
}
