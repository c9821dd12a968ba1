# Floorplan of dovik_block: rows, tracks, pins, taps and the power grid
source [file join [file dirname [info script]] common.tcl]

set utilisation [dovik_setting BLOCK_UTILISATION 0.55]

dovik_run_step floorplan {
    dovik_read_views
    dovik_need_file $dovik_netlist "synthesised netlist"
    read_verilog $dovik_netlist
    link_design $dovik_top

    # core size from the cell area
    set block [ord::get_db_block]
    set cell_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] \
                                        * [ord::dbu_to_microns [$master getHeight]]}]
    }
    if {$cell_area <= 0.0} {
        dovik_fail "$dovik_netlist places no cell"
    }
    set site_width 0.46
    set row_height 4.08
    set side [expr {sqrt($cell_area / $utilisation)}]
    set sites [expr {int(ceil($side / $site_width))}]
    set rows [expr {int(ceil($cell_area / $utilisation / ($sites * $site_width) / $row_height))}]
    set core_width [expr {$sites * $site_width}]
    set core_height [expr {$rows * $row_height}]

    # The core's corner sits on a whole site and a whole row (0.46 and 4.08 um),
    # so the track grid below, which counts from the die's origin, lands on every cell's own tracks.
    set margin_x [expr {8 * $site_width}]
    set margin_y $row_height
    set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
    set die [list 0 0 [expr {2 * $margin_x + $core_width}] [expr {2 * $margin_y + $core_height}]]
    initialize_floorplan -site $dovik_site -die_area $die -core_area $core
    puts [format "dovik: cell area %.3f um2, core %.2f x %.2f um (%d sites by %d rows), utilisation %.3f" \
              $cell_area $core_width $core_height $sites $rows \
              [expr {$cell_area / ($core_width * $core_height)}]]

    # tracks of the row template; the upper metals follow the technology LEF
    make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
    make_tracks met3
    make_tracks met4
    make_tracks met5

    place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 0.92

    # One tap every 28 um along a row, shifted by 14 um in the next row, keeps every cell
    # within 15 um of a tap of each of its wells. The n-well of a row cell stops at its side
    # edges, so a cell at the end of a row would leave its p-diffusion too close to the n-well
    # edge (diff/tap.8). The tap cell, whose wells reach 0.19 um past its sides, ends every row.
    tapcell -distance 14 -tapcell_master $dovik_tap -tap_prefix TAP_ \
        -endcap_master $dovik_tap -endcap_prefix END_

    # supplies; the wells join the rails
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND

    # met1 rails on every row, met4 and met5 straps over them
    define_pdn_grid -name grid -voltage_domains CORE -pins met5
    add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 2.3 -extend_to_core_ring
    add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 13.6 -offset 2.72
    add_pdn_connect -grid grid -layers {met1 met4}
    add_pdn_connect -grid grid -layers {met4 met5}
    pdngen

    dovik_save_step 2_floorplan.odb floorplan
}
