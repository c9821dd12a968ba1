# Routing of dovik_block, and the final database, DEF, netlist and parasitics
source [file join [file dirname [info script]] common.tcl]

set run_dir [dovik_setting PNR_RUN_DIR build/runs/pnr]
set threads [dovik_setting BLOCK_THREADS 2]

dovik_run_step route {
    dovik_open_step 3_place.odb place
    dovik_need_file $dovik_rcx_rules "OpenRCX rules"
    file mkdir $run_dir
    set_thread_count $threads

    # The pins are on li1, which is too crowded inside the cells to route on, so signal wires
    # start on met1 and reach the pins through an mcon.
    set_routing_layers -signal met1-met5
    global_route -congestion_iterations 50 -guide_file $run_dir/route.guide
    detailed_route -output_drc $run_dir/route_drc.rpt -droute_end_iter 64 -or_seed 1 -verbose 1
    set violations [detailed_route_num_drvs]
    if {$violations > 0} {
        dovik_fail "route step left $violations routing violations, see $run_dir/route_drc.rpt"
    }

    # instances by cell, wire length and area
    set counts [dict create]
    foreach inst [[ord::get_db_block] getInsts] {
        dict incr counts [[$inst getMaster] getName]
    }
    dict for {cell count} [lsort -stride 2 -index 0 $counts] {
        puts [format "dovik: %-16s %4d" $cell $count]
    }
    report_wire_length -net * -detailed_route -summary
    report_design_area
    dovik_save_step 6_final.odb route

    set def $dovik_block_dir/6_final.def
    write_def $def
    dovik_need_file $def "final DEF"

    # Fill and tap cells carry no signal, so the timing netlist leaves them out.
    set physical [list $dovik_tap {*}$dovik_fills]
    write_verilog -remove_cells $physical $dovik_block_dir/6_final.v

    # parasitics from OpenRCX on the routed wires, with the flow's sky130hd pattern rules
    define_process_corner -ext_model_index 0 tt
    extract_parasitics -ext_model_file $dovik_rcx_rules
    set spef $dovik_block_dir/6_final.spef
    write_spef $spef
    dovik_need_file $spef "final SPEF"
}
