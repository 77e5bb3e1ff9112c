# Device sweeps, one ngspice session a corner

package provide susize::sweep 0.1
package require susize::spec
package require susize::spice
package require susize::cell

namespace eval susize::sweep {
    namespace export read_devices variants deck mismatch_deck run noise_key

    # BSIM4 op parameters kept at the noise bias. cgg, cgs, cgd and cgb are
    # the intrinsic derivatives of the gate charge, and the overlap
    # capacitances cgso, cgdo and cgbo come apart from them.
    variable capacitances {cgg cgs cgd cgb cgso cgdo cgbo capbd capbs}
}

# Read and check a device list file
proc susize::sweep::read_devices {path} {
    set body [susize::cell::read_dict $path "device list" "keys and values"]
    foreach key {variants bodies diffusion transfer output noise thermal mismatch options} {
        if {![dict exists $body $key]} {
            error "$path: no $key entry"
        }
    }

    # Check the sweep conditions
    Numbers $path transfer [dict get $body transfer] {from to step vds}
    Numbers $path output [dict get $body output] {from to step}
    Numbers $path noise [dict get $body noise] {current from to points}
    Numbers $path thermal [dict get $body thermal] {from to points}
    Numbers $path mismatch [dict get $body mismatch] {current copies seed window step}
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

    # Check the thermal noise currents and band
    set thermal [dict get $body thermal]
    if {![dict exists $thermal currents] || [llength [dict get $thermal currents]] == 0} {
        error "$path: thermal has no currents"
    }
    foreach current [dict get $thermal currents] {
        if {![string is double -strict $current] || $current <= 0} {
            error "$path: thermal current $current is not a positive number"
        }
    }
    if {[dict get $thermal from] <= 0 || [dict get $thermal from] >= [dict get $thermal to]} {
        error "$path: thermal band [dict get $thermal from] to [dict get $thermal to] Hz is not a rising band of positive frequencies"
    }

    # Check the mismatch copies and seed, which ngspice takes as random when 0
    set mismatch [dict get $body mismatch]
    if {![string is integer -strict [dict get $mismatch copies]] || [dict get $mismatch copies] < 2} {
        error "$path: mismatch copies [dict get $mismatch copies] is not a count of 2 or more"
    }
    if {![string is integer -strict [dict get $mismatch seed]]} {
        error "$path: mismatch seed [dict get $mismatch seed] is not a whole number of 1 or more"
    }
    if {[lsearch -exact -real $currents [dict get $mismatch current]] < 0} {
        error "$path: the mismatch current [dict get $mismatch current] A is not one of the output currents"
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
    variable capacitances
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
        set index 0
        foreach current [dict get $devices thermal currents] {
            incr index
            lappend lines "meas dc vn${index}_$name when lid_$name=[format %.6g [expr {log10($current)}]] rise=last"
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

    # Capacitances at the noise bias, one plot a variant
    lappend lines "" "* Capacitances at the noise bias" "op"
    set number 0
    foreach variant $variants {
        incr number
        set name [dict get $variant name]
        set instance "@m.xm_$number.m[dict get $variant model]"
        set written {}
        foreach parameter $capacitances {
            lappend lines "let ${parameter}_$name = $instance\[$parameter\]"
            lappend written ${parameter}_$name
        }
        lappend lines "write sweep.raw $written"
    }

    # Gate voltages at the mismatch current, for the mismatch session
    set mismatch_index [expr {[lsearch -exact -real [dict get $output currents] [dict get $devices mismatch current]] + 1}]
    set written {}
    foreach variant $variants {
        set name [dict get $variant name]
        lappend lines "let bias_$name = dc1.vg${mismatch_index}_$name"
        lappend written bias_$name
    }
    lappend lines "write bias.raw $written"

    # Noise of each variant
    set number 0
    foreach variant $variants {
        incr number
        set name [dict get $variant name]
        lappend lines "noise v(s_$number) vgate dec [dict get $noise points] [dict get $noise from] [dict get $noise to]" \
            "setplot previous" \
            "let sid_$name = onoise_spectrum * onoise_spectrum" \
            "write sweep.raw sid_$name"
    }

    # Thermal noise band of each variant at the lower currents
    set thermal [dict get $devices thermal]
    set index 0
    foreach current [dict get $thermal currents] {
        incr index
        set key [noise_key $current]
        lappend lines "" "* Thermal noise at [format %g $current] A"
        set number 0
        foreach variant $variants {
            incr number
            lappend lines "alter vg_$number dc=dc1.vn${index}_[dict get $variant name]"
        }
        set number 0
        foreach variant $variants {
            incr number
            set name [dict get $variant name]
            lappend lines "noise v(s_$number) vgate dec [dict get $thermal points] [dict get $thermal from] [dict get $thermal to]" \
                "setplot previous" \
                "let sid_${key}_$name = onoise_spectrum * onoise_spectrum" \
                "write sweep.raw sid_${key}_$name"
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Name a noise current as it appears in the vector and fit keys, in pA
# below 1 nA and in nA from there (10p, 100p, 1n)
proc susize::sweep::noise_key {current} {
    if {$current < 1e-9 * (1 - 1e-9)} {
        return "[format %g [expr {$current * 1e12}]]p"
    }
    return "[format %g [expr {$current * 1e9}]]n"
}

# Write the ngspice deck of the mismatch session of one corner. Each
# variant has its copies on one gate node, held at its nominal gate voltage
# for the mismatch current (biases, by variant name) plus a shared offset
# that sweeps a window around it.
proc susize::sweep::mismatch_deck {devices library corner biases} {
    set variants [variants $devices]
    set extension [dict get $devices diffusion]
    set mismatch [dict get $devices mismatch]
    set copies [dict get $mismatch copies]
    set window [dict get $mismatch window]
    set target [format %.6g [expr {log10([dict get $mismatch current])}]]

    # Check the process, then load its mismatch section
    set temperature [lindex [split [susize::spice::corner_lines $library $corner] \n] 1]
    set lines [list "* susize mismatch [dict get $corner name]" \
        ".lib $library [dict get $corner process]_mm" $temperature \
        ".option [dict get $devices options]" ""]

    # Shared gate offset and drain, mirrored for the pfets
    lappend lines "* Gate offset and drain" \
        "vgate gate 0 dc 0" \
        "vdrain drain 0 dc [dict get $devices transfer vds]" \
        "egate gate_p 0 gate 0 -1" \
        "edrain drain_p 0 drain 0 -1"

    # Copies of each variant, each with its own drain ammeter
    set number 0
    foreach variant $variants {
        incr number
        dict with variant {}
        if {![dict exists $biases $name]} {
            error "no nominal gate voltage for $name"
        }
        set bias [dict get $biases $name]
        set area [format %.4g [expr {$w * $extension}]]
        set perimeter [format %.4g [expr {2 * ($w + $extension)}]]
        set bulk [expr {$body eq "dtmos" ? "g_$number" : "0"}]
        lappend lines "" "* $name, $copies copies"
        if {$type eq "nfet"} {
            lappend lines "vg_$number g_$number gate dc $bias"
        } else {
            lappend lines "vg_$number gate_p g_$number dc $bias"
        }
        set drain [expr {$type eq "nfet" ? "drain" : "drain_p"}]
        set saved {}
        for {set copy 1} {$copy <= $copies} {incr copy} {
            lappend lines "vd_${number}_$copy d_${number}_$copy $drain dc 0" \
                "xm_${number}_$copy d_${number}_$copy g_$number 0 $bulk $model w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
            lappend saved "i(vd_${number}_$copy)"
        }

        # Save the drain currents alone, because every vector lookup of the
        # control commands below runs through the whole plot
        lappend lines ".save [join $saved]"
    }

    # The seed must be set before the netlist is parsed, because the kit
    # draws each instance's mismatch while it expands the subcircuits
    lappend lines "" ".control" "pre_setseed [dict get $mismatch seed]" "set filetype=ascii" "" \
        "* Gate window around the nominal bias" \
        "dc vgate [expr {-$window}] $window [dict get $mismatch step]"
    set number 0
    foreach variant $variants {
        incr number
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set id "i(vd_${number}_$copy)"
            lappend lines "let lid_${number}_$copy = log10(abs($id) + 1e-30)" \
                "meas dc vg_${number}_$copy when lid_${number}_$copy=$target rise=last" \
                "meas dc id_${number}_$copy find $id at=0"
        }
    }

    # Gate voltage and nominal-bias current of every copy, in a plot of its own
    lappend lines "" "* Figures of the copies" "setplot new" "let copy = vector($copies)"
    set number 0
    set written {}
    foreach variant $variants {
        incr number
        set name [dict get $variant name]
        lappend lines "let vg_$name = vector($copies)" "let id_$name = vector($copies)"
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set index [expr {$copy - 1}]
            lappend lines "let vg_$name\[$index\] = dc1.vg_${number}_$copy + [dict get $biases $name]" \
                "let id_$name\[$index\] = abs(dc1.id_${number}_$copy)"
        }
        lappend written vg_$name id_$name
    }
    lappend lines "write mismatch.raw $written" ".endc" ".end" ""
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
        file delete -force [file join $out $name.raw] [file join $out $name.mismatch.raw]
        lappend jobs [dict create name $name dir [file join $out run $name] \
            deck [deck $devices $library $corner]]
    }
    set variants [variants $devices]
    set results [susize::spice::pool $jobs $workers [list susize::sweep::Progress sweep]]
    set analyses [expr {3 + [llength [dict get $devices output currents]] + [llength [dict get $devices thermal currents]]}]
    set plots [expr {$analyses * [llength $variants]}]
    Keep $jobs $results sweep.raw $plots $out .raw sweep

    # One mismatch job a corner, after its sweep has given the nominal biases
    set mismatch_jobs {}
    foreach corner $corners job $jobs {
        set name [dict get $corner name]
        set biases [Biases [file join [dict get $job dir] bias.raw] $variants]
        lappend mismatch_jobs [dict create name $name dir [file join $out run $name.mismatch] \
            deck [mismatch_deck $devices $library $corner $biases]]
    }
    set results [susize::spice::pool $mismatch_jobs $workers [list susize::sweep::Progress mismatch]]
    Keep $mismatch_jobs $results mismatch.raw 1 $out .mismatch.raw mismatch
}

# Move the raw file of every job that ran whole to out, named after the job
# with the suffix, or fail naming every job that did not
proc susize::sweep::Keep {jobs results raw_name expected out suffix kind} {
    set failures {}
    foreach job $jobs {
        set name [dict get $job name]
        set result [dict get $results $name]
        set raw [file join [dict get $job dir] $raw_name]
        if {$result eq "ok"} {
            set result [Complete $raw $expected]
        }
        if {$result eq "ok"} {
            file rename -force $raw [file join $out $name$suffix]
        } else {
            lappend failures "$name: $result (log in [file join [dict get $job dir] run.log])"
        }
    }
    if {[llength $failures] > 0} {
        error "$kind failed at [llength $failures] of [llength $jobs] corners:\n[join $failures \n]"
    }
}

# Read the nominal gate voltage of every variant from a sweep's bias file
proc susize::sweep::Biases {path variants} {
    set plots [susize::spice::read_raw $path]
    set vectors [dict get [lindex $plots 0] vectors]
    set biases {}
    foreach variant $variants {
        set name [dict get $variant name]
        if {![dict exists $vectors bias_$name]} {
            error "$path: no vector bias_$name"
        }
        dict set biases $name [lindex [dict get $vectors bias_$name] 0]
    }
    return $biases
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
proc susize::sweep::Progress {kind done total name result} {
    set line "$kind $done/$total $name"
    if {$result ne "ok"} {
        append line " FAILED: $result"
    }
    puts $line
    flush stdout
}
