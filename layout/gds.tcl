# GDS of a laid-out cell

# Write one cell and exit non-zero on any error, because Magic itself exits 0
proc write_gds {} {
    global env
    foreach name {CELL OUT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "set $name in the environment"
        }
    }
    addpath build/mag
    load $env(CELL) -silent
    file mkdir [file dirname $env(OUT)]
    gds write $env(OUT)
    if {![file exists $env(OUT)]} {
        error "Magic wrote no $env(OUT)"
    }
}

if {[catch write_gds message]} {
    puts stderr "gds: $message\n$::errorInfo"
    exit 1
}
exit 0
