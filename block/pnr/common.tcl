# Settings, input checks and database hand-over shared by the block's OpenROAD steps

# Every path is relative to the project root, where the steps are run. An environment variable of
# the same name overrides each setting, so a test can point a step at a folder of its own.
proc dovik_setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc dovik_fail {message} {
    puts stderr "dovik: $message"
    exit 1
}

# a file of the kit or of the flow, where it lies
proc dovik_installed {variable path} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        dovik_fail "$variable is not set"
    }
    return $::env($variable)/$path
}

set dovik_top dovik_block
set dovik_block_dir [dovik_setting BLOCK_DIR build/block]
set dovik_netlist [dovik_setting BLOCK_NETLIST $dovik_block_dir/dovik_block.v]
set dovik_tech_lef [dovik_setting TECH_LEF \
    [dovik_installed PDK_ROOT sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]]
set dovik_lef_dir [dovik_setting LEF_DIR build/lef]
set dovik_liberty [dovik_setting LIBERTY_TT build/liberty/dovik_tt_025C_0v50.lib]
set dovik_rcx_rules [dovik_setting RCX_RULES \
    [dovik_installed FLOW_HOME platforms/sky130hd/rcx_patterns.rules]]

set dovik_site dovik_12t
set dovik_tap dovik__tap_1
set dovik_fills {dovik__fill_1 dovik__fill_2 dovik__fill_4}
set dovik_row_cells {dovik__inv_1 dovik__nand2_1 dovik__nor2_1 dovik__aoi21_1 dovik__oai21_1 dovik__nand3_1
    dovik__nor3_1 dovik__aoi22_1 dovik__oai22_1 dovik__inv_4 dovik__buf_2}

proc dovik_need_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        dovik_fail "missing $what: $path"
    }
    if {[file size $path] == 0} {
        dovik_fail "empty $what: $path"
    }
}

# technology, site, cells and tt Liberty
proc dovik_read_views {} {
    global dovik_tech_lef dovik_lef_dir dovik_site dovik_liberty dovik_tap dovik_row_cells

    dovik_need_file $dovik_tech_lef "technology LEF"
    dovik_need_file $dovik_lef_dir/$dovik_site.lef "site LEF"
    foreach cell [concat $dovik_row_cells $dovik_tap] {
        dovik_need_file $dovik_lef_dir/$cell.lef "cell LEF of $cell"
    }
    dovik_need_file $dovik_liberty "tt Liberty"

    read_lef $dovik_tech_lef
    read_lef $dovik_lef_dir/$dovik_site.lef
    foreach lef [lsort [glob $dovik_lef_dir/dovik__*.lef]] {
        read_lef $lef
    }
    read_liberty $dovik_liberty
}

# Each step starts from the database that the step before it wrote, so a step that died
# without writing one stops the next step here.
proc dovik_open_step {database step} {
    global dovik_block_dir dovik_liberty
    set path $dovik_block_dir/$database
    if {![file isfile $path]} {
        dovik_fail "no database $path: the $step step did not write it"
    }
    dovik_need_file $dovik_liberty "tt Liberty"
    read_liberty $dovik_liberty
    read_db $path
}

proc dovik_save_step {database step} {
    global dovik_block_dir
    set path $dovik_block_dir/$database
    file delete -force $path
    write_db $path
    if {![file isfile $path] || [file size $path] == 0} {
        dovik_fail "the $step step left no database $path"
    }
    puts "dovik: $step wrote $path"
}

# Run a step's body so that a Tcl error inside OpenROAD ends the process with a non-zero
# status and names the step, instead of falling through to the prompt.
proc dovik_run_step {step body} {
    if {[catch {uplevel #0 $body} message options]} {
        puts stderr [dict get $options -errorinfo]
        dovik_fail "$step step failed: $message"
    }
}
