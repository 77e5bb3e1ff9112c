# Tiled cell drawing

# Run one cell and exit non-zero on any error, because Magic itself exits 0
proc assemble {} {
    global env
    foreach name {CELL NETLISTS OUT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "set $name in the environment"
        }
    }
    source [file join layout tile.tcl]

    # Plan the cell from its built schematic
    set subckts [tile::read_netlists $env(NETLISTS)]
    set cell $env(CELL)
    if {![dict exists $subckts $cell]} {
        error "the netlists hold no subcircuit $cell"
    }
    set plan [tile::plan [tile::flatten $subckts $cell] [dict get $subckts $cell ports] $cell]

    # Draw into a fresh cell beside the leaf cells
    if {[file exists $env(OUT)]} {
        file delete $env(OUT)
    }
    file mkdir [file dirname $env(OUT)]
    addpath [file dirname $env(OUT)]
    drc off
    load $cell -silent
    tile::draw $plan
    save [file rootname $env(OUT)]
    puts "assemble: $cell, [llength [dict get $plan rows]] rows,\
        [expr {([dict get $plan width] - [dict get $plan origin]) / 1000.0}] x\
        [expr {([dict get $plan height] - [dict get $plan bottom]) / 1000.0}] um"
}

if {[catch assemble message]} {
    puts stderr "assemble: $message\n$::errorInfo"
    exit 1
}
exit 0
