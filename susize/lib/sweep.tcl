# Device sweeps, one ngspice session a corner

package provide susize::sweep 0.1
package require susize::spec
package require susize::spice
package require susize::cell

namespace eval susize::sweep {
    namespace export read_devices variants deck run
}

# Read and check a device list file
proc susize::sweep::read_devices {path} {
    set body [susize::cell::read_dict $path "device list" "keys and values"]
    foreach key {variants bodies diffusion transfer output noise options} {
        if {![dict exists $body $key]} {
            error "$path: no $key entry"
        }
    }

    # Check the sweep conditions
    Numbers $path transfer [dict get $body transfer] {from to step vds}
    Numbers $path output [dict get $body output] {from to step}
    Numbers $path noise [dict get $body noise] {current from to points}
    Numbers $path {} [dict create diffusion [dict get $body diffusion]] {diffusion}
    set currents [dict get $body output currents]
    if {[llength $currents] == 0} {
        error "$path: output has no currents"
    }
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "$path: output current $current is not a positive number"
        }
    }
    foreach body_kind [dict get $body bodies] {
        if {$body_kind ni {rail dtmos}} {
            error "$path: body $body_kind is not rail or dtmos"
        }
    }
    variants $body
    return $body
}

# Check that the named entries of a sweep condition are positive numbers,
# except a sweep's start, which may be negative
proc susize::sweep::Numbers {path name condition keys} {
    if {[catch {dict size $condition}]} {
        error "$path: $name is not a dict"
    }
    foreach key $keys {
        if {![dict exists $condition $key]} {
            error "$path: $name has no $key"
        }
        set value [dict get $condition $key]
        if {![string is double -strict $value] || ($key ne "from" && $value <= 0)} {
            error "$path: $name $key $value is not a positive number"
        }
    }
}

# Return every variant as a dict of name, type, model, w, l and body
proc susize::sweep::variants {devices} {
    set list {}
    set names {}
    dict for {type entry} [dict get $devices variants] {
        if {$type ni {nfet pfet}} {
            error "device type $type is not nfet or pfet"
        }
        foreach key {model sizes} {
            if {![dict exists $entry $key]} {
                error "device type $type has no $key"
            }
        }
        foreach size [dict get $entry sizes] {
            if {[llength $size] != 2} {
                error "device type $type: size {$size} is not a width and a length"
            }
            lassign $size w l
            foreach value [list $w $l] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "device type $type: size {$size} is not two positive numbers"
                }
            }
            foreach body [dict get $devices bodies] {
                set name [string map {. p} "${type}_${body}_w${w}_l${l}"]
                if {$name in $names} {
                    error "device $name is listed twice"
                }
                lappend names $name
                lappend list [dict create name $name type $type model [dict get $entry model] \
                    w $w l $l body $body]
            }
        }
    }
    return $list
}

# Write the ngspice deck of one corner
proc susize::sweep::deck {devices library corner} {
    set variants [variants $devices]
    set extension [dict get $devices diffusion]
    set transfer [dict get $devices transfer]
    set output [dict get $devices output]
    set noise [dict get $devices noise]

    set lines [list "* susize sweep [dict get $corner name]" \
        [susize::spice::corner_lines $library $corner] \
        ".option [dict get $devices options]" ""]

    # Shared gate and drain sources, mirrored for the pfets
    lappend lines "* Gate and drain sweeps" \
        "vgate gate 0 dc 0 ac 1" \
        "vdrain drain 0 dc [dict get $transfer vds]" \
        "egate gate_p 0 gate 0 -1" \
        "edrain drain_p 0 drain 0 -1"

    # One transistor a variant, with its own gate and drain ammeters
    set number 0
    foreach variant $variants {
        incr number
        dict with variant {}
        set area [format %.4g [expr {$w * $extension}]]
        set perimeter [format %.4g [expr {2 * ($w + $extension)}]]
        set bulk [expr {$body eq "dtmos" ? "g_$number" : "0"}]
        lappend lines "" "* $name"
        if {$type eq "nfet"} {
            lappend lines "vg_$number g_$number gate dc 0" "vd_$number d_$number drain dc 0"
        } else {
            lappend lines "vg_$number gate_p g_$number dc 0" "vd_$number d_$number drain_p dc 0"
        }
        lappend lines "xm_$number d_$number g_$number 0 $bulk $model w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter" \
            "hs_$number s_$number 0 vd_$number 1"
    }

    # Transfer sweep, and the gate voltage for each output current
    lappend lines "" ".control" "set filetype=ascii" "set appendwrite" "" "* Transfer sweep"
    lappend lines "dc vgate [dict get $transfer from] [dict get $transfer to] [dict get $transfer step]"
    set number 0
    foreach variant $variants {
        incr number
        set name [dict get $variant name]
        set sign [expr {[dict get $variant type] eq "nfet" ? "-" : ""}]
        lappend lines "let id_$name = ${sign}i(vd_$number)" \
            "let ig_$name = -i(vg_$number)" \
            "write sweep.raw id_$name ig_$name" \
            "let lid_$name = log10(abs(id_$name) + 1e-30)"
        set index 0
        foreach current [dict get $output currents] {
            incr index
            lappend lines "meas dc vg${index}_$name when lid_$name=[format %.6g [expr {log10($current)}]] rise=last"
        }
    }

    # Output sweeps at each current
    set index 0
    foreach current [dict get $output currents] {
        incr index
        lappend lines "" "* Output sweep near [format %g $current] A" "alter vgate dc=0"
        set number 0
        foreach variant $variants {
            incr number
            lappend lines "alter vg_$number dc=dc1.vg${index}_[dict get $variant name]"
        }
        lappend lines "dc vdrain [dict get $output from] [dict get $output to] [dict get $output step]"
        set number 0
        foreach variant $variants {
            incr number
            set name [dict get $variant name]
            set sign [expr {[dict get $variant type] eq "nfet" ? "-" : ""}]
            lappend lines "let io${index}_$name = ${sign}i(vd_$number)" "write sweep.raw io${index}_$name"
        }
    }

    # Drain current noise at the noise current
    set index [lsearch -exact -real [dict get $output currents] [dict get $noise current]]
    if {$index < 0} {
        error "the noise current [dict get $noise current] A is not one of the output currents"
    }
    incr index
    lappend lines "" "* Drain current noise" "alter vgate dc=0" "alter vdrain dc=[dict get $transfer vds]"
    set number 0
    foreach variant $variants {
        incr number
        lappend lines "alter vg_$number dc=dc1.vg${index}_[dict get $variant name]"
    }
    set number 0
    foreach variant $variants {
        incr number
        set name [dict get $variant name]
        lappend lines "noise v(s_$number) vgate dec [dict get $noise points] [dict get $noise from] [dict get $noise to]" \
            "setplot previous" \
            "let sid_$name = onoise_spectrum * onoise_spectrum" \
            "write sweep.raw sid_$name"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Run the sweeps of the named corners (all when none is named) into out
proc susize::sweep::run {limits devices_path out workers {names {}}} {
    set spec [susize::spec::read $limits]
    if {![dict exists $spec kit]} {
        error "$limits: no kit"
    }
    set library [susize::spice::library [dict get $spec kit]]
    set devices [read_devices $devices_path]
    set corners [susize::spec::corners $spec]
    set known [lmap corner $corners {dict get $corner name}]
    foreach name $names {
        if {$name ni $known} {
            error "corner $name is not in $limits"
        }
    }
    if {[llength $names] > 0} {
        set corners [lmap corner $corners {
            expr {[dict get $corner name] in $names ? $corner : [continue]}
        }]
    }

    # One job a corner, each in its own run folder
    file mkdir $out
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        file delete -force [file join $out $name.raw]
        lappend jobs [dict create name $name dir [file join $out run $name] \
            deck [deck $devices $library $corner]]
    }
    set expected [expr {4 * [llength [variants $devices]]}]
    set results [susize::spice::pool $jobs $workers susize::sweep::Progress]

    # Keep the raw files of the sessions that ran whole
    set failures {}
    foreach job $jobs {
        set name [dict get $job name]
        set result [dict get $results $name]
        set raw [file join [dict get $job dir] sweep.raw]
        if {$result eq "ok"} {
            set result [Complete $raw $expected]
        }
        if {$result eq "ok"} {
            file rename -force $raw [file join $out $name.raw]
        } else {
            lappend failures "$name: $result (log in [file join [dict get $job dir] run.log])"
        }
    }
    if {[llength $failures] > 0} {
        error "sweep failed at [llength $failures] of [llength $jobs] corners:\n[join $failures \n]"
    }
}

# Return "ok" when a raw file holds the expected count of plots
proc susize::sweep::Complete {raw expected} {
    if {![file readable $raw]} {
        return "no raw file was written"
    }
    set handle [open $raw]
    set count [regexp -all -line {^Plotname:} [read $handle]]
    close $handle
    if {$count != $expected} {
        return "the raw file holds $count plots, not $expected"
    }
    return ok
}

# Print one line a finished corner
proc susize::sweep::Progress {done total name result} {
    set line "sweep $done/$total $name"
    if {$result ne "ok"} {
        append line " FAILED: $result"
    }
    puts $line
    flush stdout
}
