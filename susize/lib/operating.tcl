# Multiplier operating point

package provide susize::operating 0.1
package require susize::cell
package require susize::fit
package require susize::spice
package require susize::study

namespace eval susize::operating {
    namespace export read_bias read_swing read_probes probes points cells check_cells header deck \
        read_run collect judge verdict least_stacks
    variable settings {lowest middle highest}
    variable currents {ib1 ib2 ib3}
    # REF moves by these multiples of the swing at each setting
    variable shifts {lowest {-1 0 1} middle {0} highest {-1 0 1}}
    # Each stage's differential output must sit within stage_ut of the next
    # pair, and every current source, pair and tail keeps stack_ut
    variable limits {stage_ut 2 stack_ut 4}
    variable stages {stage1 stage2}
    # REF is an ideal source, so a point whose REF strays further than this
    # from its shift did not take its alterparam
    variable ref_tolerance 1e-4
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

# Read the swing of REF from a targets file
proc susize::operating::read_swing {path} {
    set body [susize::cell::read_dict $path "targets file" "keys and values"]
    if {![dict exists $body swing]} {
        error "$path: no swing entry"
    }
    set swing [dict get $body swing]
    if {![string is double -strict $swing] || $swing <= 0} {
        error "$path: swing $swing is not a positive number"
    }
    return $swing
}

# Read a probes file: the node guesses, the two stages and the stacks
proc susize::operating::read_probes {path} {
    set body [susize::cell::read_dict $path "probes file" "keys and values"]
    foreach key {nodeset stage1 stage2 stacks} {
        if {![dict exists $body $key]} {
            error "$path: no $key entry"
        }
    }
    if {[catch {probes $body} probes]} {
        error "$path: $probes"
    }
    return $probes
}

# Return the nodes and stacks that the bench reads from a dict of probes
proc susize::operating::probes {body} {
    set nodeset [dict get $body nodeset]
    if {[catch {dict size $nodeset}]} {
        error "nodeset is not a dict of node and voltage"
    }
    dict for {node value} $nodeset {
        if {![string is double -strict $value]} {
            error "the guess of $node is not a number: $value"
        }
    }
    set stacks [dict get $body stacks]
    if {[catch {dict size $stacks} count] || $count == 0} {
        error "stacks is not a dict of name and expression"
    }
    dict for {name expression} $stacks {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "stack name $name is not lower-case letters, digits and underscores"
        }
        if {[string trim $expression] eq ""} {
            error "stack $name has no expression"
        }
    }
    set probes [dict create nodeset $nodeset stacks $stacks]
    foreach {stage first second} {stage1 p1 n1 stage2 n2 p2} {
        set expression [string map {" " ""} [dict get $body $stage]]
        if {![regexp {^v\(([A-Za-z0-9_.]+)\)-v\(([A-Za-z0-9_.]+)\)$} $expression -> plus minus]} {
            error "$stage must be the difference of two node voltages, v(A)-v(B), not [dict get $body $stage]"
        }
        dict set probes $first $plus
        dict set probes $second $minus
    }
    return $probes
}

# Return the operating points of a corner, each a dict of name, setting,
# shift of REF and the three bias currents. A shifted point is named after
# its setting and the side of REF's level it lies on.
proc susize::operating::points {bias swing} {
    variable settings
    variable shifts
    set points {}
    foreach setting $settings {
        foreach multiple [dict get $shifts $setting] {
            set name $setting
            if {$multiple < 0} {
                append name _below
            } elseif {$multiple > 0} {
                append name _above
            }
            set point [dict create name $name setting $setting shift [expr {$multiple * $swing}]]
            lappend points [dict merge [dict get $bias $setting] $point]
        }
    }
    return $points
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
# cells and the node guesses. The parameters start at the first point.
proc susize::operating::header {corner library folder cells resistance points nodeset} {
    set lines [list [susize::spice::corner_lines $library $corner] \
        ".option gmin=1e-15 abstol=1e-16 reltol=1e-4"]
    set first [lindex $points 0]
    lappend lines ".param vdd=[dict get $corner vdd] resistance=$resistance\
ib1=[dict get $first ib1] ib2=[dict get $first ib2] ib3=[dict get $first ib3] shift=[dict get $first shift]"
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
proc susize::operating::deck {template header top probes points} {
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
    dict set keys points [lmap point $points {dict get $point name}]

    # Wrap each value, because compose reads "0.0 -0.05" as one difference
    foreach key [concat $currents shift] {
        dict set keys ${key}_values [join [lmap point $points {string cat ( [dict get $point $key] )}]]
    }
    return [susize::cell::fill $template $keys]
}

# Figures that every point of a run prints
proc susize::operating::figures {stacks} {
    return [concat {p1 n1 stage1 n2 p2 stage2 x_ref ref_shift supply} [lmap name $stacks {string cat stack_ $name}]]
}

# Read one corner's log into a dict of point name to figures. Each point's
# figures follow its line "point = INDEX", and the messages of its solution
# are in op-POINT beside the log.
proc susize::operating::read_run {path stacks points} {
    variable ref_tolerance
    set names [lmap point $points {dict get $point name}]
    set folder [file dirname $path]
    foreach name $names {
        set messages [file join $folder op-$name]
        if {[file exists $messages]} {
            set status [susize::spice::check_log $messages]
            if {$status ne "ok"} {
                error "$name: $status"
            }
        }
    }
    set status [susize::spice::check_log $path]
    if {$status ne "ok"} {
        error $status
    }
    foreach name $names {
        if {![file readable [file join $folder op-$name]]} {
            error "$name: no operating-point messages at [file join $folder op-$name]"
        }
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Refuse an index past the end of a vector, which ngspice only warns of
    # and then reads as the last element
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {Warning: (upper|lower) limit} $line]} {
            error "line $number: ngspice indexed past a vector: [string trim $line]"
        }
    }

    # Sort the printed figures into points
    set runs {}
    set current {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> figure value]} {
            continue
        }
        set value [string trim $value]
        if {$figure eq "point"} {
            set index [dict size $runs]
            if {![string is double -strict $value] || $value != $index || $index >= [llength $names]} {
                error "line $number: point $value out of order, expected $index"
            }
            set current [lindex $names $index]
            dict set runs $current {}
            continue
        }
        if {$current eq ""} {
            error "line $number: $figure printed before any point"
        }
        if {![string is double -strict $value]} {
            error "$current: line $number: $figure is not a number: $value"
        }
        if {[dict exists $runs $current $figure]} {
            error "$current: line $number: $figure printed twice"
        }
        dict set runs $current $figure $value
    }

    # Every point must hold every figure, with REF at its shift
    foreach point $points {
        set name [dict get $point name]
        if {![dict exists $runs $name]} {
            error "$name: the run printed no figures"
        }
        foreach figure [figures $stacks] {
            if {![dict exists $runs $name $figure]} {
                error "$name: the run printed no $figure"
            }
        }
        set shift [dict get $runs $name ref_shift]
        if {abs($shift - [dict get $point shift]) > $ref_tolerance} {
            error "$name: REF sits [format %.1f [expr {$shift * 1e3}]] mV from its level,\
not [format %.1f [expr {[dict get $point shift] * 1e3}]] mV"
        }
    }
    return $runs
}

# Read the run of every corner from folder/CORNER/run.log; return a dict of
# runs (corner to point to figures) and failures (one message each)
proc susize::operating::collect {folder corners stacks points} {
    set names [lmap point $points {dict get $point name}]
    set runs {}
    set failures {}
    foreach corner $corners {
        if {[catch {read_run [file join $folder $corner run.log] $stacks $points} result]} {
            set separator [expr {[lindex [split $result :] 0] in $names ? " " : ": "}]
            lappend failures "$corner$separator$result"
        } else {
            dict set runs $corner $result
        }
    }
    return [dict create runs $runs failures $failures]
}

# Judge one point at thermal voltage ut. Returns a dict of least (the stack
# with the least margin and that margin in UT) and failures.
proc susize::operating::judge {figures stacks ut} {
    variable limits
    variable stages
    if {![string is double -strict $ut] || $ut <= 0} {
        error "thermal voltage $ut is not a positive number"
    }
    if {[llength $stacks] == 0} {
        error "no stacks to judge"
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
        set voltage [dict get $figures stack_$name]
        dict set voltages $name $voltage
        set margin [expr {$voltage / $ut}]
        if {$margin < $stack_limit} {
            lappend failures "$name is [format %.3f $margin] UT, below $stack_limit UT"
        }
    }
    return [dict create least [susize::study::least_margin $voltages $ut] failures $failures]
}

# Judge every corner and point of the runs; return a dict of rows (one dict
# of corner, point, setting, shift, ut, figures and least each) and failures
proc susize::operating::verdict {runs corners stacks points} {
    set rows {}
    set failures {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $runs $name]} {
            continue
        }
        set ut [susize::fit::thermal_voltage [dict get $corner temp]]
        foreach point $points {
            set point_name [dict get $point name]
            set figures [dict get $runs $name $point_name]
            set judgement [judge $figures $stacks $ut]
            foreach failure [dict get $judgement failures] {
                lappend failures "$name $point_name: $failure"
            }
            lappend rows [dict create corner $name point $point_name setting [dict get $point setting] \
                shift [dict get $point shift] ut $ut figures $figures least [dict get $judgement least]]
        }
    }
    return [dict create rows $rows failures $failures]
}

# Return, for each stack, the row where it keeps the least margin, as a dict
# of stack to margin in UT, corner, setting and shift. The first of equal
# margins is kept.
proc susize::operating::least_stacks {rows stacks} {
    if {[llength $rows] == 0} {
        error "no operating points to compare"
    }
    set least {}
    foreach stack $stacks {
        foreach row $rows {
            if {![dict exists $row figures stack_$stack]} {
                error "[dict get $row corner] [dict get $row point]: no stack $stack"
            }
            set margin [expr {[dict get $row figures stack_$stack] / [dict get $row ut]}]
            if {![dict exists $least $stack] || $margin < [lindex [dict get $least $stack] 0]} {
                dict set least $stack [list $margin [dict get $row corner] [dict get $row setting] \
                    [dict get $row shift]]
            }
        }
    }
    return $least
}
