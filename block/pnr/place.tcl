# Placement of dovik_block: global, detailed and filler
source [file join [file dirname [info script]] common.tcl]

set density [dovik_setting BLOCK_DENSITY 0.70]

dovik_run_step place {
    dovik_open_step 2_floorplan.odb floorplan

    global_placement -density $density
    detailed_placement
    optimize_mirroring
    check_placement -verbose

    # The fill cells came after the rest of the library, so a library without them still
    # places, with a message.
    set missing {}
    foreach fill $dovik_fills {
        if {[[ord::get_db] findMaster $fill] eq "NULL"} {
            lappend missing $fill
        }
    }
    if {$missing eq ""} {
        filler_placement $dovik_fills
        check_placement -verbose
    } else {
        puts "dovik: filler step skipped, no LEF for [join $missing {, }] in $dovik_lef_dir"
    }

    report_design_area
    dovik_save_step 3_place.odb place
}
