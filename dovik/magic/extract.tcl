# Flat extraction with parasitic capacitance, on the settings that signoff extract uses.
# The caller defines gds_file, cell_name and netlist_file before sourcing this file.
crashbackups stop
drc off

if {[catch {
    gds read $gds_file
    if {[cellname list exists $cell_name] eq 0} {
        error "$gds_file holds no cell $cell_name"
    }
    load $cell_name
    select top cell
    expand

    # settings
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases

    extract all
    ext2spice -o $netlist_file
} problem]} {
    puts "dovik-extract error: $problem"
} else {
    puts "dovik-extract done"
}
quit -noprompt
