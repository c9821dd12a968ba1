# Placement of dovik_block: global, detailed and filler
source [file join [file dirname [info script]] common.tcl]

set density [dovik_setting BLOCK_DENSITY 0.70]

dovik_run_step place {
    dovik_open_step 2_floorplan.odb floorplan

    global_placement -density $density
    detailed_placement
    optimize_mirroring
    check_placement -verbose

    set missing {}
    foreach fill $dovik_fills {
        if {[[ord::get_db] findMaster $fill] eq "NULL"} {
            lappend missing $fill
        }
    }
    if {$missing ne ""} {
        dovik_fail "no LEF for [join $missing {, }] in $dovik_lef_dir, so the rows cannot be filled"
    }
    filler_placement $dovik_fills
    check_placement -verbose

    report_design_area
    dovik_save_step 3_place.odb place
}
