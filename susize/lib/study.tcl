# Multiplier study: decks, figures and checks

package provide susize::study 0.1
package require susize::cell
package require susize::fit
package require susize::spec
package require susize::spice

namespace eval susize::study {
    namespace export read_config header deck read_figures statistics least_margin checks
    # Limits of the plan's check table
    variable limits {
        shift_mv 25
        stack_ut 4
        junction_ratio 0.1
        stage_ut 2
        r_k_go1 0.05
        phase_margin_deg 45
        settle_ratio 0.1
        copy_error 0.05
    }
}

# Read the study file: a dict with comment lines
proc susize::study::read_config {path} {
    set body [susize::cell::read_dict $path "study file" "keys and values"]
    foreach key {resistance capacitance corners samples swing candidates} {
        if {![dict exists $body $key]} {
            error "$path: no $key entry"
        }
    }
    foreach key {shift highest response startup} {
        if {![dict exists $body corners $key]} {
            error "$path: corners has no $key list"
        }
    }
    dict for {name candidate} [dict get $body candidates] {
        foreach key {cells settings nodeset gm1 stage1 stage2 startup gain_level copy_ratio junction_ratio stacks} {
            if {![dict exists $candidate $key]} {
                error "$path: candidate $name has no $key"
            }
        }
        if {[dict keys [dict get $candidate settings]] ne {lowest middle highest}} {
            error "$path: candidate $name must have the settings lowest, middle and highest in that order"
        }
    }
    return $body
}

# Thermal voltage at a temperature in degrees C
proc susize::study::thermal_voltage {temp} {
    return [susize::fit::thermal_voltage $temp]
}

# Write the header of one run: models, temperature, parameters and cells
proc susize::study::header {config candidate corner library cells_dir setting mismatch} {
    set entry [dict get $config candidates $candidate]
    set process [dict get $corner process]
    if {$mismatch} {
        append process _mm
    }
    set lines [list ".lib $library $process" ".temp [dict get $corner temp]" \
        ".option gmin=1e-15 abstol=1e-16 reltol=1e-4"]
    set bias [dict get $entry settings $setting]
    lappend lines ".param vdd=[dict get $corner vdd] resistance=[dict get $config resistance]\
capacitance=[dict get $config capacitance] shift=0 tstart=1\
ib1=[dict get $bias ib1] ib2=[dict get $bias ib2] ib3=[dict get $bias ib3]"
    foreach cell [dict get $entry cells] {
        set path [file normalize [file join $cells_dir $cell.spice]]
        if {![file readable $path]} {
            error "$path: no such cell netlist; run make study, which builds it"
        }
        lappend lines ".include $path"
    }
    dict for {node value} [dict get $entry nodeset] {
        lappend lines ".nodeset v($node)=$value"
        if {[string match xdut.* $node]} {
            lappend lines ".nodeset v(xoff.[string range $node 5 end])=$value"
        }
    }
    return [join $lines \n]
}

# Fill a study deck for one candidate
proc susize::study::deck {template config candidate header} {
    set entry [dict get $config candidates $candidate]
    set keys [dict create header $header top $candidate samples [dict get $config samples] \
        swing [dict get $config swing] resistance [dict get $config resistance] \
        capacitance [dict get $config capacitance]]
    foreach key {gm1 stage1 stage2 startup gain_level copy_ratio junction_ratio} {
        dict set keys $key [dict get $entry $key]
    }
    set lines {}
    dict for {name expression} [dict get $entry stacks] {
        lappend lines "  let stack_$name = $expression" "  print stack_$name"
    }
    dict set keys stack_lines [join $lines \n]
    foreach current {ib1 ib2 ib3} {
        dict set keys ${current}_values [lmap setting {lowest middle highest} {
            dict get $entry settings $setting $current
        }]
    }
    return [susize::cell::fill $template $keys]
}

# Read the figures a run printed as "name = number", in order
proc susize::study::read_figures {path} {
    set status [susize::spice::check_log $path]
    if {$status ne "ok"} {
        error "$path: $status"
    }
    set handle [open $path]
    set figures {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            close $handle
            error "$path:$number: $name is not a number: $value"
        }
        dict lappend figures $name $value
    }
    close $handle
    return $figures
}

# Return the values of a figure, which must have been printed count times
proc susize::study::values {figures name count} {
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "the run printed $name [llength $values] times, not $count"
    }
    return $values
}

# Mean, standard deviation and the 3 sigma span |mean| + 3 sigma of samples
proc susize::study::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need at least 2 samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set worst [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    return [dict create mean $mean sigma $sigma span [expr {abs($mean) + 3 * $sigma}] worst $worst]
}

# Return the name and margin in units of UT of the stack with the least voltage
proc susize::study::least_margin {stacks ut} {
    if {[dict size $stacks] == 0} {
        error "no stack voltages to compare"
    }
    set least {}
    dict for {name voltage} $stacks {
        set margin [expr {$voltage / $ut}]
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    return $least
}

# Sum the gate area of the transistors and the area of the MIM capacitors
# in a cell, through the subcircuits it instantiates from the same folder
proc susize::study::areas {folder cell} {
    set path [file join $folder $cell.spice]
    if {![file readable $path]} {
        error "$path: no such cell netlist"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set gate 0.0
    set mim 0.0
    foreach line $lines {
        if {![regexp -nocase {^x\S*\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters {}
        set model {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {$parameters eq ""} {
                set model $word
            }
        }
        set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        if {[string match sky130_fd_pr__*fet* $model] || [string match sky130_fd_pr__cap_mim* $model]} {
            foreach key {w l} {
                if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                    error "$path: $model without a numeric [string toupper $key]: $line"
                }
            }
            set area [expr {[dict get $parameters w] * [dict get $parameters l] * $count}]
            if {[string match *cap_mim* $model]} {
                set mim [expr {$mim + $area}]
            } else {
                set gate [expr {$gate + $area}]
            }
        } elseif {[string match sky130_fd_pr__* $model]} {
            error "$path: no area rule for $model"
        } else {
            lassign [areas $folder $model] inner_gate inner_mim
            set gate [expr {$gate + $count * $inner_gate}]
            set mim [expr {$mim + $count * $inner_mim}]
        }
    }
    return [list $gate $mim]
}

# Judge each figure against the plan's limit; return a dict of check to
# {value limit pass}
proc susize::study::checks {figures} {
    variable limits
    set rules {
        shift_mv max
        stack_ut min
        junction_ratio max
        stage_ut max
        r_k_go1 max
        phase_margin_deg min
        settle_ratio max
        copy_error max
    }
    set result {}
    dict for {name value} $figures {
        if {![dict exists $rules $name]} {
            error "no limit for the figure $name"
        }
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        set limit [dict get $limits $name]
        if {[dict get $rules $name] eq "max"} {
            set pass [expr {$value <= $limit}]
        } else {
            set pass [expr {$value >= $limit}]
        }
        dict set result $name [list $value $limit $pass]
    }
    return $result
}
