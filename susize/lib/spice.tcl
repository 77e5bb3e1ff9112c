# ngspice batch runs

package provide susize::spice 0.1

namespace eval susize::spice {
    namespace export kit_folder library pool check_log read_raw
    variable kits {sky130 sky130A}
    variable processes {tt ss ff sf fs}
}

# Return the folder under PDK_ROOT of a kit named in a limits file
proc susize::spice::kit_folder {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "kit $kit has no device models in susize (known: [join [dict keys $kits] {, }])"
    }
    return [dict get $kits $kit]
}

# Return the combined model library of a kit named in a limits file
proc susize::spice::library {kit} {
    set folder [kit_folder $kit]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds $folder"
    }
    set path [file join $::env(PDK_ROOT) $folder libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library at $path"
    }
    return $path
}

# Return the .lib and .temp lines of a corner
proc susize::spice::corner_lines {library corner} {
    variable processes
    set process [dict get $corner process]
    if {$process ni $processes} {
        error "corner [dict get $corner name]: process $process is not one of $processes"
    }
    return ".lib $library $process\n.temp [dict get $corner temp]"
}

# Run jobs in a pool of workers, one ngspice thread and one folder a job.
# A job is a dict of name, dir and deck. The deck is written into dir, which
# is emptied first. Returns a dict of job name to "ok" or the failure.
proc susize::spice::pool {jobs workers {report {}}} {
    variable state
    if {![string is integer -strict $workers] || $workers < 1} {
        error "workers must be a positive count, not $workers"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set state [dict create queue $jobs running 0 done 0 total [llength $jobs] results {} report $report]
    set ::env(OMP_NUM_THREADS) 1
    while {[dict get $state done] < [dict get $state total]} {
        while {[dict get $state running] < $workers && [llength [dict get $state queue]] > 0} {
            Start
        }

        # A job that could not start has finished already, so wait only for running ones
        if {[dict get $state running] > 0} {
            vwait susize::spice::state
        }
    }
    return [dict get $state results]
}

# Start the next job of the queue
proc susize::spice::Start {} {
    variable state
    set queue [dict get $state queue]
    set job [lindex $queue 0]
    dict set state queue [lrange $queue 1 end]
    dict incr state running

    set dir [dict get $job dir]
    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $dir deck.sp] w]
    puts -nonewline $handle [dict get $job deck]
    close $handle
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle

    # Launch from the run folder, so that the child starts there
    set here [pwd]
    cd $dir
    set failed [catch {open |[list sh -c {exec ngspice -b deck.sp >run.log 2>&1} <@ stdin] r} channel]
    cd $here
    if {$failed} {
        Finish $job "ngspice could not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list susize::spice::Reap $channel $job]
}

# Collect a finished job
proc susize::spice::Reap {channel job} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set result [check_log [file join [dict get $job dir] run.log]]
    if {$failed && $result eq "ok"} {
        set result "ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    Finish $job $result
}

# Record a result and wake the pool
proc susize::spice::Finish {job result} {
    variable state
    dict incr state running -1
    dict incr state done
    dict set state results [dict get $job name] $result
    set report [dict get $state report]
    if {$report ne ""} {
        {*}$report [dict get $state done] [dict get $state total] [dict get $job name] $result
    }
}

# Return "ok" or the first failure found in an ngspice log. ngspice exits 0
# after a failed analysis or command, so the log is the only witness.
proc susize::spice::check_log {path} {
    if {![file readable $path]} {
        return "no ngspice log at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    # When gmin and source stepping fail, ngspice 45 takes a short transient
    # as the operating point and says so only in a note. A failed stepping is
    # followed by the next kind, and stands only when no later one completes.
    set convergence {could not be simulated|[Tt]imestep too small|trouble with node|[Nn]o convergence|simulation\(s\) aborted|[Tt]ransient op started}
    set stepping {}
    foreach line $lines {
        if {[regexp $convergence $line]} {
            return "ngspice did not converge: [string trim $line]"
        }
        if {[regexp {[Gg]min stepping failed|[Ss]ource stepping failed} $line]} {
            set stepping $line
        } elseif {[regexp {stepping completed} $line]} {
            set stepping {}
        } elseif {$stepping ne "" && [regexp {^Doing analysis|^\s*Reference value} $line]} {
            return "ngspice did not converge: [string trim $stepping]"
        }
    }
    if {$stepping ne ""} {
        return "ngspice did not converge: [string trim $stepping]"
    }
    foreach line $lines {
        if {[regexp {[Gg]min stepping failed|[Ss]ource stepping failed} $line]} {
            continue
        }
        if {[regexp -nocase {error|failed|not available|\mnan\M|could not find} $line]} {
            return "ngspice error: [string trim $line]"
        }
    }
    return ok
}

# Read an ASCII raw file into a list of plots. Each plot is a dict of name,
# scale and vectors, where vectors maps a vector name to its values.
proc susize::spice::read_raw {path} {
    if {![file readable $path]} {
        error "$path: no such raw file"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle

    set plots {}
    set count [llength $lines]
    set index 0
    while {$index < $count} {
        set line [lindex $lines $index]
        if {[string trim $line] eq ""} {
            incr index
            continue
        }
        set index [Plot $path $lines $index plot]
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "$path: no plot in the raw file"
    }
    return $plots
}

# Parse one plot from line index, return the next line index
proc susize::spice::Plot {path lines index plotName} {
    upvar 1 $plotName plot
    set header {}
    set count [llength $lines]

    # Header lines up to "Variables:"
    while 1 {
        if {$index >= $count} {
            error "$path: the raw file ends inside a header"
        }
        set line [lindex $lines $index]
        incr index
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "$path:$index: not a raw-file header line: $line"
        }
        if {$key eq "Variables"} {
            break
        }
        dict set header $key [string trim $value]
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$path:$index: the plot header has no $key"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        error "$path:$index: only real plots are read, not [dict get $header Flags]"
    }
    set variables [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $variables] || $variables < 1
            || ![string is integer -strict $points] || $points < 1} {
        error "$path:$index: bad variable or point count"
    }

    # Variable names, with the i() and v() wrappers taken off
    set names {}
    for {set number 0} {$number < $variables} {incr number} {
        set line [lindex $lines $index]
        incr index
        if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> position name] || $position != $number} {
            error "$path:$index: expected variable $number: $line"
        }
        regexp {^[iv]\((.*)\)$} $name -> name
        lappend names $name
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "$path:[expr {$index + 1}]: expected Values:"
    }
    incr index

    # Values: a point number and the first value, then one value a line
    set columns [lrepeat $variables {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set number 0} {$number < $variables} {incr number} {
            if {$index >= $count} {
                error "$path: the raw file ends inside the values of [dict get $header Plotname]"
            }
            set line [lindex $lines $index]
            incr index
            if {$number == 0 && [string trim $line] eq ""} {
                incr number -1
                continue
            }
            if {$number == 0} {
                set ok [regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> position value]
                set ok [expr {$ok && $position == $point}]
            } else {
                set ok [regexp {^\s+(\S+)\s*$} $line -> value]
            }
            if {!$ok || ![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path:$index: not a value of point $point: $line"
            }
            lset columns $number end+1 $value
        }
    }
    set vectors {}
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    set plot [dict create name [dict get $header Plotname] scale [lindex $names 0] vectors $vectors]
    return $index
}
