# Multiplier operating point

package provide susize::operating 0.1
package require susize::cell
package require susize::fit
package require susize::spice
package require susize::study

namespace eval susize::operating {
    namespace export read_bias probes cells check_cells header deck read_run collect judge verdict
    variable settings {lowest middle highest}
    variable currents {ib1 ib2 ib3}
    # Each stage's differential output must sit within stage_ut of the next
    # pair, which keeps stack_ut across its tail and pair
    variable limits {stage_ut 2 stack_ut 4}
    variable stages {stage1 stage2}
    variable judged {gain_tail gain_pair out_tail out_pair}
}

# Read a bias file: the filter resistance and the three bias sets
proc susize::operating::read_bias {path} {
    variable settings
    variable currents
    set body [susize::cell::read_dict $path "bias file" "keys and values"]
    foreach key {resistance settings} {
        if {![dict exists $body $key]} {
            error "$path: no $key entry"
        }
    }
    set resistance [dict get $body resistance]
    if {![string is double -strict $resistance] || $resistance <= 0} {
        error "$path: resistance $resistance is not a positive number"
    }
    set sets [dict get $body settings]
    if {[catch {dict keys $sets} names] || $names ne $settings} {
        error "$path: settings must hold [join $settings {, }] in that order"
    }
    dict for {setting bias} $sets {
        foreach current $currents {
            if {[catch {dict get $bias $current} value]} {
                error "$path: setting $setting has no $current"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: setting $setting: $current $value is not a positive number"
            }
        }
    }
    return [dict create resistance $resistance settings $sets]
}

# Return the nodes and stacks that the bench reads from a study candidate
proc susize::operating::probes {candidate} {
    variable judged
    set probes [dict create nodeset [dict get $candidate nodeset] stacks [dict get $candidate stacks]]
    foreach {stage first second} {stage1 p1 n1 stage2 n2 p2} {
        set expression [string map {" " ""} [dict get $candidate $stage]]
        if {![regexp {^v\(([A-Za-z0-9_.]+)\)-v\(([A-Za-z0-9_.]+)\)$} $expression -> plus minus]} {
            error "$stage must be the difference of two node voltages, v(A)-v(B), not [dict get $candidate $stage]"
        }
        dict set probes $first $plus
        dict set probes $second $minus
    }
    foreach name $judged {
        if {![dict exists $probes stacks $name]} {
            error "the candidate has no stack $name"
        }
    }
    return $probes
}

# Return the cells of a netlist hierarchy in folder, each after the cells it
# instantiates. Each subcircuit that a netlist does not define is folder/NAME.spice.
proc susize::operating::cells {folder top {order {}}} {
    set path [file join $folder $top.spice]
    if {![file readable $path]} {
        error "$path: no such cell netlist"
    }
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    # Collect the defined subcircuits and the instantiated models
    set defined {}
    set models {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend defined [string tolower [lindex $words 1]]
            continue
        }
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set model {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            set model $word
        }
        lappend models [string tolower $model]
    }

    foreach model $models {
        if {[string match sky130_fd_pr__* $model] || $model in $defined || $model in $order} {
            continue
        }
        set order [cells $folder $model $order]
    }
    if {$top ni $order} {
        lappend order $top
    }
    return $order
}

# Fail when a cell netlist differs from what susize cell writes from sizes
proc susize::operating::check_cells {folder cells sizes templates scratch} {
    file mkdir $scratch
    foreach cell $cells {
        set built [file join $folder $cell.spice]
        set fresh [file join $scratch $cell.spice]
        susize::cell::write $cell $sizes $templates $fresh
        set texts {}
        foreach path [list $built $fresh] {
            set handle [open $path]
            lappend texts [lrange [split [read $handle] \n] 1 end]
            close $handle
        }

        # Compare below the title, which names the template by its path
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            error "$built was not written from $sizes; rebuild it with susize cell $cell $sizes $built"
        }
    }
}

# Write the header of one corner's run: models, temperature, parameters,
# cells and the node guesses
proc susize::operating::header {corner library folder cells resistance bias nodeset} {
    set lines [list [susize::spice::corner_lines $library $corner] \
        ".option gmin=1e-15 abstol=1e-16 reltol=1e-4"]
    set lowest [dict get $bias lowest]
    lappend lines ".param vdd=[dict get $corner vdd] resistance=$resistance\
ib1=[dict get $lowest ib1] ib2=[dict get $lowest ib2] ib3=[dict get $lowest ib3]"
    foreach cell $cells {
        set path [file normalize [file join $folder $cell.spice]]
        if {![file readable $path]} {
            error "$path: no such cell netlist"
        }
        lappend lines ".include $path"
    }
    dict for {node value} $nodeset {
        lappend lines ".nodeset v($node)=$value"
    }
    return [join $lines \n]
}

# Fill the deck template for one corner
proc susize::operating::deck {template header top probes bias} {
    variable settings
    variable currents
    set keys [dict create header $header top $top]
    foreach node {p1 n1 n2 p2} {
        dict set keys $node [dict get $probes $node]
    }
    set lines {}
    dict for {name expression} [dict get $probes stacks] {
        lappend lines "  let stack_$name = $expression" "  print stack_$name"
    }
    dict set keys stack_lines [join $lines \n]
    dict set keys settings $settings
    foreach current $currents {
        dict set keys ${current}_values [lmap setting $settings {dict get $bias $setting $current}]
    }
    return [susize::cell::fill $template $keys]
}

# Figures that every setting of a run prints
proc susize::operating::figures {stacks} {
    return [concat {p1 n1 stage1 n2 p2 stage2 x_ref} [lmap name $stacks {string cat stack_ $name}]]
}

# Read one corner's log into a dict of setting to figures. Each setting's
# figures follow its line "setting = INDEX", and the messages of its
# solution are in op-SETTING beside the log.
proc susize::operating::read_run {path stacks} {
    variable settings
    set folder [file dirname $path]
    foreach setting $settings {
        set messages [file join $folder op-$setting]
        if {[file exists $messages]} {
            set status [susize::spice::check_log $messages]
            if {$status ne "ok"} {
                error "$setting: $status"
            }
        }
    }
    set status [susize::spice::check_log $path]
    if {$status ne "ok"} {
        error $status
    }
    foreach setting $settings {
        if {![file readable [file join $folder op-$setting]]} {
            error "$setting: no operating-point messages at [file join $folder op-$setting]"
        }
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Sort the printed figures into settings
    set runs {}
    set setting {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {$name eq "setting"} {
            set index [dict size $runs]
            if {![string is double -strict $value] || $value != $index || $index >= [llength $settings]} {
                error "line $number: setting $value out of order, expected $index"
            }
            set setting [lindex $settings $index]
            dict set runs $setting {}
            continue
        }
        if {$setting eq ""} {
            error "line $number: $name printed before any setting"
        }
        if {![string is double -strict $value]} {
            error "$setting: line $number: $name is not a number: $value"
        }
        if {[dict exists $runs $setting $name]} {
            error "$setting: line $number: $name printed twice"
        }
        dict set runs $setting $name $value
    }

    # Every setting must hold every figure
    foreach setting $settings {
        if {![dict exists $runs $setting]} {
            error "$setting: the run printed no figures"
        }
        foreach name [figures $stacks] {
            if {![dict exists $runs $setting $name]} {
                error "$setting: the run printed no $name"
            }
        }
    }
    return $runs
}

# Read the run of every corner from folder/CORNER/run.log; return a dict of
# runs (corner to setting to figures) and failures (one message each)
proc susize::operating::collect {folder corners stacks} {
    variable settings
    set runs {}
    set failures {}
    foreach corner $corners {
        if {[catch {read_run [file join $folder $corner run.log] $stacks} result]} {
            set separator [expr {[lindex [split $result :] 0] in $settings ? " " : ": "}]
            lappend failures "$corner$separator$result"
        } else {
            dict set runs $corner $result
        }
    }
    return [dict create runs $runs failures $failures]
}

# Judge one corner and setting at thermal voltage ut. Returns a dict of
# least (the stack with the least margin and that margin in UT) and failures.
proc susize::operating::judge {figures stacks ut} {
    variable limits
    variable stages
    variable judged
    if {![string is double -strict $ut] || $ut <= 0} {
        error "thermal voltage $ut is not a positive number"
    }
    foreach name [concat $stages [lmap stack $stacks {string cat stack_ $stack}]] {
        if {![dict exists $figures $name]} {
            error "no $name to judge"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "$name is not a number: [dict get $figures $name]"
        }
    }

    set failures {}
    set stage_limit [dict get $limits stage_ut]
    foreach name $stages {
        set margin [expr {[dict get $figures $name] / $ut}]
        if {abs($margin) > $stage_limit} {
            lappend failures "$name is [format %.3f $margin] UT, outside ±$stage_limit UT"
        }
    }
    set stack_limit [dict get $limits stack_ut]
    set voltages {}
    foreach name $stacks {
        dict set voltages $name [dict get $figures stack_$name]
    }
    foreach name $judged {
        if {![dict exists $voltages $name]} {
            error "no stack $name to judge"
        }
        set margin [expr {[dict get $voltages $name] / $ut}]
        if {$margin < $stack_limit} {
            lappend failures "$name is [format %.3f $margin] UT, below $stack_limit UT"
        }
    }
    return [dict create least [susize::study::least_margin $voltages $ut] failures $failures]
}

# Judge every corner and setting of the runs; return a dict of rows (one
# dict of corner, setting, ut, figures and least each) and failures
proc susize::operating::verdict {runs corners stacks} {
    variable settings
    set rows {}
    set failures {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $runs $name]} {
            continue
        }
        set ut [susize::fit::thermal_voltage [dict get $corner temp]]
        foreach setting $settings {
            set figures [dict get $runs $name $setting]
            set judgement [judge $figures $stacks $ut]
            foreach failure [dict get $judgement failures] {
                lappend failures "$name $setting: $failure"
            }
            lappend rows [dict create corner $name setting $setting ut $ut figures $figures \
                least [dict get $judgement least]]
        }
    }
    return [dict create rows $rows failures $failures]
}
