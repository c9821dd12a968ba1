# Core of the kit's block, sized by the rule of our own floorplan

# The flow's own sizing from CORE_UTILIZATION rounds the core down to whole rows, which on a
# block this small lifts the utilisation by a tenth or more. We size the core here instead, as our
# floorplan does (cell area over the utilisation, rounded up to whole sites and rows), and hand
# it to the flow as CORE_AREA and DIE_AREA.
set utilisation [expr {$::env(CORE_UTILIZATION) / 100.0}]
set site_width 0.46
set row_height 2.72

set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] \
                                    * [ord::dbu_to_microns [$master getHeight]]}]
}
if {$cell_area <= 0.0} {
    error "kit floorplan: the synthesised netlist places no cell"
}

set side [expr {sqrt($cell_area / $utilisation)}]
set sites [expr {int(ceil($side / $site_width))}]
set rows [expr {int(ceil($cell_area / $utilisation / ($sites * $site_width) / $row_height))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]

# margins of eight sites and one row, as in our floorplan
set margin_x [expr {8 * $site_width}]
set margin_y $row_height
set ::env(CORE_AREA) [list $margin_x $margin_y [expr {$margin_x + $core_width}] \
                          [expr {$margin_y + $core_height}]]
set ::env(DIE_AREA) [list 0 0 [expr {2 * $margin_x + $core_width}] \
                         [expr {2 * $margin_y + $core_height}]]
unset ::env(CORE_UTILIZATION)
puts [format "kit floorplan: cell area %.3f um2, core %.2f x %.2f um (%d sites by %d rows), utilisation %.3f" \
          $cell_area $core_width $core_height $sites $rows \
          [expr {$cell_area / ($core_width * $core_height)}]]
