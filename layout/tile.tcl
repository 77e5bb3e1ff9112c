# Cell tiling

# The planning procedures are plain Tcl and run in tclsh for the tests. Only
# tile::draw and the procedures it calls use Magic. Every length is in integer nm.

namespace eval tile {
    # Pitches of the pins along a row's top edge, the tracks and the spines,
    # and the least gap between two nets on one track
    variable pin_pitch 900
    variable track_pitch 700
    variable track_gap 900
    variable spine_pitch 1000

    # Finger rules
    variable diff_extension 290
    variable finger_margin 450
    variable finger_least 2700
    variable dummy_width 1500
    variable finger_widest 10000

    # Row rules
    variable ring 1430
    variable ring_outside 400
    variable separator 840
    variable well_spacing 1270
    variable channel_least 1500
    variable channel_dnwell 5600

    # MIM rows
    variable mim_row_least 12200
    variable mim_unit_width 11860
    variable mim_unit_height 10400

    # Nets that a metal1 shield on VSS runs under, by cell
    variable shielded {
        cmult {X Y P1 N1 P2 N2}
        ota_sense {FB OUTP OUTN}
        ota_gain {INP INN OUTP OUTN}
        ota_out {INP INN OUT}
    }
}

# Round up to the 5 nm grid
proc tile::grid {nm} {
    return [expr {int(ceil($nm / 5.0)) * 5}]
}

# Convert a SPICE length in um to nm, on the 5 nm grid
proc tile::nm {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: $value"
    }
    set nm [expr {round($value * 1000.0)}]
    if {$nm % 5 != 0} {
        error "$what $value um is not on the 5 nm grid"
    }
    return $nm
}

# Read the subcircuits of SPICE files into a dict: name -> {ports P lines L}
proc tile::read_netlists {paths} {
    set subckts {}
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read netlist $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set current ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                if {$current ne ""} {
                    error "$path:$number: .subckt inside $current"
                }
                set current [lindex $words 1]
                dict set subckts $current [dict create ports [lrange $words 2 end] lines {}]
            } elseif {$head eq ".ends"} {
                if {$current eq ""} {
                    error "$path:$number: .ends without .subckt"
                }
                set current ""
            } elseif {[string index $head 0] eq "x" && $current ne ""} {
                dict with subckts $current {
                    lappend lines $words
                }
            } else {
                error "$path:$number: cannot read line: $line"
            }
        }
        if {$current ne ""} {
            error "$path: $current has no .ends"
        }
    }
    return $subckts
}

# Split an instance line into its nodes, its model and its parameters
proc tile::instance {words} {
    set parameters {}
    set rest {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] [string trim $value ']
        } elseif {[dict size $parameters] > 0} {
            error "[lindex $words 0]: node $word after a parameter"
        } else {
            lappend rest $word
        }
    }
    if {[llength $rest] < 2} {
        error "[lindex $words 0]: no nodes or no model"
    }
    return [list [lrange $rest 0 end-1] [lindex $rest end] $parameters]
}

# Flatten a cell to its kit devices, with nets named from the top
proc tile::flatten {subckts cell {prefix ""} {map {}}} {
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell"
    }
    set elements {}
    foreach words [dict get $subckts $cell lines] {
        set name $prefix[lindex $words 0]
        lassign [instance $words] nodes model parameters
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$prefix eq ""} {
                lappend nets $node
            } else {
                lappend nets $prefix$node
            }
        }
        switch -glob -- $model {
            sky130_fd_pr__nfet_01v8_lvt - sky130_fd_pr__pfet_01v8_lvt {
                if {[llength $nets] != 4} {
                    error "$name: a transistor needs 4 nodes"
                }
                foreach key {w l} {
                    if {![dict exists $parameters $key]} {
                        error "$name: no [string toupper $key]"
                    }
                }
                lassign $nets d g s b
                lappend elements [dict create kind mos name $name \
                    type [expr {[string match *nfet* $model] ? "nfet" : "pfet"}] \
                    d $d g $g s $s b $b \
                    w [nm [dict get $parameters w] "$name W"] \
                    l [nm [dict get $parameters l] "$name L"]]
            }
            sky130_fd_pr__cap_mim_m3_1 {
                if {[llength $nets] != 2} {
                    error "$name: a MIM capacitor needs 2 nodes"
                }
                set units [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
                if {![string is integer -strict $units] || $units < 1} {
                    error "$name: m is not a count: $units"
                }
                lappend elements [dict create kind mim name $name \
                    top [lindex $nets 0] bottom [lindex $nets 1] \
                    w [nm [dict get $parameters w] "$name W"] \
                    l [nm [dict get $parameters l] "$name L"] units $units]
            }
            sky130_fd_pr__* {
                error "$name: the tiler draws no $model"
            }
            default {
                if {![dict exists $subckts $model]} {
                    error "$name: no subcircuit $model"
                }
                set ports [dict get $subckts $model ports]
                if {[llength $ports] != [llength $nets]} {
                    error "$name: $model has [llength $ports] ports, the instance [llength $nets] nodes"
                }
                set inner {}
                foreach port $ports net $nets {
                    dict set inner $port $net
                }
                lappend elements {*}[flatten $subckts $model $name/ $inner]
            }
        }
    }
    return $elements
}

# Split each transistor into fingers no wider than finger_widest
proc tile::fingers {elements} {
    variable finger_widest
    variable finger_least
    variable finger_margin
    variable diff_extension
    set fingers {}
    foreach element $elements {
        if {[dict get $element kind] ne "mos"} {
            continue
        }
        set w [dict get $element w]
        set l [dict get $element l]
        if {$w < 420} {
            error "[dict get $element name]: W [expr {$w / 1000.0}] um is under 0.42 um"
        }
        if {$l < 500 || $l % 10} {
            error "[dict get $element name]: L [expr {$l / 1000.0}] um must be at least 0.5 um, in 10 nm steps"
        }
        set count [expr {int(ceil($w / double($finger_widest)))}]
        set each [expr {$w / $count / 5 * 5}]
        set width [expr {max($l + 2 * $diff_extension + 2 * $finger_margin, $finger_least)}]
        set width [grid $width]
        for {set index 0} {$index < $count} {incr index} {
            set wf [expr {$index == $count - 1 ? $w - $each * ($count - 1) : $each}]
            set finger [dict remove $element kind w]
            dict set finger wf $wf
            dict set finger width $width
            if {[dict get $element type] eq "pfet"} {
                dict set finger class nwell
            } elseif {[dict get $element b] eq "VSS"} {
                dict set finger class psub
            } else {
                dict set finger class pocket
            }
            lappend fingers $finger
        }
    }
    return $fingers
}

# Space taken in a row before the first finger of a well group, and after the last
proc tile::group_lead {class} {
    switch -- $class {
        psub {return 300}
        pocket {return 910}
        nwell {return 1010}
        default {error "no row class $class"}
    }
}

proc tile::group_trail {class} {
    variable separator
    variable well_spacing
    switch -- $class {
        psub {return 0}
        pocket {return $separator}
        nwell {return $well_spacing}
        default {error "no row class $class"}
    }
}

# Offsets of a row's levels from its bottom edge, for the tallest finger wrow
proc tile::levels {class wrow} {
    variable ring
    switch -- $class {
        psub {set diff 810}
        pocket {set diff [expr {$ring + 940}]}
        nwell {set diff 1110}
        mim {return [dict create height 0]}
        default {error "no row class $class"}
    }
    set contact [expr {$diff + $wrow + 250}]
    set inner [expr {$contact + 550}]
    if {$class eq "pocket"} {
        set jog [expr {$inner + 100}]
        set height [expr {$inner + $ring}]
    } else {
        set jog [expr {$inner + 100}]
        set height [expr {$jog + 230 + 400 + 380}]
    }
    return [dict create diff $diff contact $contact inner $inner jog $jog height $height]
}

# Compare two fingers by width
proc tile::by_width {first second} {
    return [expr {[dict get $first wf] - [dict get $second wf]}]
}

# A dummy gate beside an end finger of a group: a poly stripe as tall as that
# finger, on no diffusion and tied down to the group's body tap, so that it is
# no device in the extracted netlist
proc tile::dummy {finger body} {
    variable dummy_width
    dict create name dummy type [dict get $finger type] d $body g $body s $body b $body \
        wf [dict get $finger wf] l 500 width $dummy_width class [dict get $finger class]
}

# Fill rows class by class with the well groups, each row no longer than length
proc tile::pack {groups length} {
    variable ring
    variable dummy_width
    foreach fingers [dict values $groups] {
        foreach finger $fingers {
            set length [expr {max($length, [dict get $finger width] + 4000)}]
        }
    }
    set rows {}
    foreach class {pocket psub nwell} {
        set start [expr {$class eq "pocket" ? 2 * $ring : 0}]
        set row {}
        set x $start
        dict for {key members} $groups {
            lassign $key group_class body
            if {$group_class ne $class} {
                continue
            }
            set piece {}
            foreach finger $members {
                set need [expr {[group_lead $class] + 2 * $dummy_width + [dict get $finger width] \
                    + [group_trail $class]}]
                if {[llength $piece]} {
                    set need [dict get $finger width]
                }
                if {$x + $need > $length && ([llength $row] || [llength $piece])} {
                    if {[llength $piece]} {
                        lappend row [dict create body $body fingers $piece]
                    }
                    lappend rows [dict create class $class groups $row length $x]
                    set row {}
                    set piece {}
                    set x $start
                    set need [expr {[group_lead $class] + 2 * $dummy_width + [dict get $finger width] \
                        + [group_trail $class]}]
                }
                lappend piece $finger
                set x [expr {$x + $need}]
            }
            if {[llength $piece]} {
                lappend row [dict create body $body fingers $piece]
            }
        }
        if {[llength $row]} {
            lappend rows [dict create class $class groups $row length $x]
        }
    }
    return $rows
}

# Place fingers in rows of one well class each and plan their pins
proc tile::place {fingers row_length {mim_units 0}} {
    variable pin_pitch
    variable mim_row_least
    variable ring

    # Gather the well groups in order of first use, widest fingers first so
    # that rows hold fingers of like width; equal fingers keep their order
    set groups {}
    foreach finger $fingers {
        set key [list [dict get $finger class] [dict get $finger b]]
        dict lappend groups $key $finger
    }
    dict for {key members} $groups {
        dict set groups $key [lsort -decreasing -command tile::by_width $members]
    }

    set rows [pack $groups $row_length]
    set row_length 0
    foreach row $rows {
        set row_length [expr {max($row_length, [dict get $row length])}]
    }

    # Lay each row out along x and list its pins
    set placed {}
    foreach row $rows {
        set class [dict get $row class]
        set wrow 0
        foreach group [dict get $row groups] {
            foreach finger [dict get $group fingers] {
                set wrow [expr {max($wrow, [dict get $finger wf])}]
            }
        }
        set levels [levels $class $wrow]
        set pins {}
        set x [expr {$class eq "pocket" ? $ring : 0}]
        if {$class eq "pocket"} {
            lappend pins [list 705 VDD ring]
        }
        set laid {}
        foreach group [dict get $row groups] {
            set group_x0 $x
            if {$class ne "psub"} {
                set tap [expr {$class eq "pocket" ? $x + 405 : $x + 505}]
                lappend pins [list $tap [dict get $group body] tap]
            }
            set x [expr {$x + [group_lead $class]}]
            set placed_fingers {}
            set members [dict get $group fingers]
            set body [dict get $group body]
            set members [list [dummy [lindex $members 0] $body] {*}$members [dummy [lindex $members end] $body]]
            foreach finger $members {
                set l [dict get $finger l]
                set width [dict get $finger width]
                if {[dict get $finger name] eq "dummy"} {
                    dict set finger x $x
                    dict set finger a [expr {$x + ($width - $l) / 10 * 5}]
                    dict set finger pins {}
                    lappend placed_fingers $finger
                    set x [expr {$x + $width}]
                    continue
                }
                set a [expr {$x + ($width - $l - 580) / 10 * 5}]
                set gate [expr {$a + 290 + $l / 2}]
                set source_x [expr {min($a + 145, $gate - $pin_pitch)}]
                set drain_x [expr {max($a + 290 + $l + 145, $gate + $pin_pitch)}]
                dict set finger x $x
                dict set finger a $a
                dict set finger pins [list $source_x $gate $drain_x]
                lappend pins [list $source_x [dict get $finger s] source] \
                    [list $gate [dict get $finger g] gate] \
                    [list $drain_x [dict get $finger d] drain]
                lappend placed_fingers $finger
                set x [expr {$x + $width}]
            }
            lappend laid [dict create body [dict get $group body] x0 $group_x0 x1 $x fingers $placed_fingers]
            set x [expr {$x + [group_trail $class]}]
        }
        if {$class eq "pocket"} {
            set x [expr {$x - [group_trail $class] + $ring}]
        } elseif {$class eq "nwell"} {
            set x [expr {$x - [group_trail $class]}]
        }

        # Refuse pins closer than the stub pitch
        set sorted [lsort -integer -index 0 $pins]
        for {set index 1} {$index < [llength $sorted]} {incr index} {
            set gap [expr {[lindex $sorted $index 0] - [lindex $sorted $index-1 0]}]
            if {$gap < $pin_pitch} {
                error "pins [lindex $sorted $index-1] and [lindex $sorted $index] are $gap nm apart"
            }
        }
        lappend placed [dict create class $class wrow $wrow levels $levels \
            length [grid $x] groups $laid pins $sorted]
    }

    # Raise the tallest rows to hold the MIM units, then add rows for the rest
    set capacity 0
    set order {}
    for {set index 0} {$index < [llength $placed]} {incr index} {
        set row [lindex $placed $index]
        if {[dict get $row levels height] >= $mim_row_least} {
            incr capacity [mim_fit [dict get $row length]]
        } else {
            lappend order [list $index [dict get $row levels height]]
        }
    }
    foreach entry [lsort -integer -decreasing -index 1 $order] {
        if {$capacity >= $mim_units} {
            break
        }
        set index [lindex $entry 0]
        set row [lindex $placed $index]
        set wrow [expr {[dict get $row wrow] + $mim_row_least - [dict get $row levels height]}]
        dict set row wrow $wrow
        dict set row levels [levels [dict get $row class] $wrow]
        lset placed $index $row
        incr capacity [mim_fit [dict get $row length]]
    }
    while {$capacity < $mim_units} {
        lappend placed [dict create class mim wrow 0 \
            levels [dict create height $mim_row_least] length $row_length groups {} pins {}]
        incr capacity [mim_fit $row_length]
    }
    return $placed
}

# Count the MIM units that fit along a row
proc tile::mim_fit {length} {
    variable mim_unit_width
    return [expr {max(0, ($length - 600) / $mim_unit_width)}]
}

# Assign tracks by the left-edge rule: intervals {net x0 x1} -> dict net -> track
proc tile::tracks {intervals} {
    variable track_gap
    set ends {}
    set assigned {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net x0 x1
        if {$x1 < $x0} {
            error "net $net: interval ends before it starts"
        }
        if {[dict exists $assigned $net]} {
            error "net $net has two intervals in one channel"
        }
        set chosen -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {[lindex $ends $track] + $track_gap <= $x0} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x1
        } else {
            lset ends $chosen $x1
        }
        dict set assigned $net $chosen
    }
    return $assigned
}

# Plan the whole cell: rows, channels, tracks and spines
proc tile::plan {elements ports cell} {
    variable mim_unit_width

    # Try row lengths around the square cell's and keep the smallest cell
    set fingers [fingers $elements]
    set area 0
    foreach finger $fingers {
        set area [expr {$area + [dict get $finger width] * ([dict get $finger wf] + 7000.0)}]
    }
    foreach element $elements {
        if {[dict get $element kind] eq "mim"} {
            set area [expr {$area + [dict get $element units] * $mim_unit_width * 16000.0}]
        }
    }
    set middle [expr {sqrt($area)}]
    set best {}
    for {set step 0} {$step <= 30} {incr step} {
        set plan [plan_rows $elements $fingers $ports $cell [expr {int($middle * (0.6 + $step * 0.05))}]]
        set size [expr {double([dict get $plan width] - [dict get $plan origin]) \
            * ([dict get $plan height] - [dict get $plan bottom])}]
        if {![llength $best] || $size < [lindex $best 0]} {
            set best [list $size $plan]
        }
    }
    return [lindex $best 1]
}

# Plan a cell with rows no longer than row_length
proc tile::plan_rows {elements fingers ports cell row_length} {
    variable spine_pitch
    variable channel_least
    variable channel_dnwell
    variable track_pitch
    variable shielded

    set mim {}
    set units 0
    foreach element $elements {
        if {[dict get $element kind] eq "mim"} {
            if {[llength $mim] && ([dict get $mim top] ne [dict get $element top]
                    || [dict get $mim bottom] ne [dict get $element bottom])} {
                error "the tiler draws one MIM capacitor a cell"
            }
            set mim $element
            incr units [dict get $element units]
        }
    }
    set rows [place $fingers $row_length $units]

    # Decide which nets need a spine: ports, MIM plates and nets in two rows
    set seen {}
    foreach row $rows {
        foreach net [lsort -unique [lmap pin [dict get $row pins] {lindex $pin 1}]] {
            dict incr seen $net
        }
    }
    set spines {}
    foreach port $ports {
        lappend spines $port
    }
    if {[llength $mim]} {
        lappend spines [dict get $mim bottom] [dict get $mim top]
    }
    dict for {net count} $seen {
        if {$count > 1} {
            lappend spines $net
        }
    }
    set spines [lsort -unique $spines]
    foreach net [dict keys $seen] {
        if {$net ni $spines && [llength [lsearch -all -index 1 [concat {*}[lmap row $rows {dict get $row pins}]] $net]] < 2} {
            error "net $net has a single pin"
        }
    }

    # Give each spine the side nearer its pins. On the right, VSS comes first
    # and the MIM's plates last, the top plate with room for its wide pad.
    set right 0
    foreach row $rows {
        set right [expr {max($right, [dict get $row length])}]
    }
    set centre {}
    foreach row $rows {
        foreach pin [dict get $row pins] {
            dict lappend centre [lindex $pin 1] [lindex $pin 0]
        }
    }
    set plates {}
    if {[llength $mim]} {
        set plates [list [dict get $mim bottom] [dict get $mim top]]
    }
    set left_side {}
    set right_side [list VSS]
    foreach net $spines {
        if {$net eq "VSS" || $net in $plates} {
            continue
        }
        set xs [expr {[dict exists $centre $net] ? [dict get $centre $net] : $right}]
        if {[tcl::mathop::+ {*}$xs] / double([llength $xs]) < $right / 2.0} {
            lappend left_side $net
        } else {
            lappend right_side $net
        }
    }
    lappend right_side {*}$plates
    set spine_x {}
    set x -2700
    foreach net $left_side {
        dict set spine_x $net $x
        set x [expr {$x - $spine_pitch}]
    }
    set origin [expr {$x + $spine_pitch - 1000}]
    set x [expr {$right + 2000}]
    foreach net $right_side {
        if {[llength $mim] && $net eq [dict get $mim top]} {
            set x [expr {$x + 1000}]
        }
        dict set spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
    set width [expr {$x + 1000}]

    # Stack rows and channels from the bottom, each channel above its row
    set y 0
    set stacked {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        dict set row y $y
        set y [expr {$y + [dict get $row levels height]}]
        set intervals {}
        set pins_of {}
        foreach pin [dict get $row pins] {
            dict lappend pins_of [lindex $pin 1] [lindex $pin 0]
        }
        dict for {net xs} $pins_of {
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 [tcl::mathfunc::max {*}$xs]
            if {[dict exists $spine_x $net]} {
                set x0 [expr {min($x0, [dict get $spine_x $net])}]
                set x1 [expr {max($x1, [dict get $spine_x $net])}]
            }
            if {$x1 - $x0 < 1000} {
                set x1 [expr {$x0 + 1000}]
            }
            lappend intervals [list $net $x0 $x1]
        }
        set assigned [tracks $intervals]
        set count [expr {[dict size $assigned] ? [tcl::mathfunc::max {*}[dict values $assigned]] + 1 : 0}]
        set height [expr {$count * $track_pitch + 600}]
        set next [lindex $rows $index+1]
        set least $channel_least
        if {[dict get $row class] eq "pocket" || ([llength $next] && [dict get $next class] eq "pocket")} {
            set least $channel_dnwell
        }
        set height [grid [expr {max($height, $least)}]]
        dict set row channel [dict create y $y height $height intervals $intervals tracks $assigned]
        lappend stacked $row
        set y [expr {$y + $height}]
    }
    set shield {}
    if {[dict exists $shielded $cell]} {
        set shield [dict get $shielded $cell]
    }
    return [dict create cell $cell rows $stacked spines $spine_x ports $ports \
        mim $mim units $units origin $origin bottom -1500 width $width height $y shield $shield]
}

# Track centre in a channel
proc tile::track_y {channel track} {
    variable track_pitch
    return [expr {[dict get $channel y] + 750 + $track * $track_pitch}]
}

# ---------------------------------------------------------------- Magic

proc tile::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box [expr {$x0 / 1000.0}]um [expr {$y0 / 1000.0}]um [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um
    paint $layer
}

# A contact strip with its lower and upper layers, centred on x
proc tile::column {contact lower upper x y0 y1 lower_over upper_over} {
    rect $contact [expr {$x - 85}] $y0 [expr {$x + 85}] $y1
    if {$lower ne ""} {
        rect $lower [expr {$x - 85}] [expr {$y0 - $lower_over}] [expr {$x + 85}] [expr {$y1 + $lower_over}]
    }
    if {$upper ne ""} {
        rect $upper [expr {$x - 115}] [expr {$y0 - $upper_over}] [expr {$x + 115}] [expr {$y1 + $upper_over}]
    }
}

# Square via with pads on both metals, narrow on the track layers
proc tile::via {via lower upper x y} {
    switch -- $via {
        via1 {lassign {130 210 210} half low high}
        via2 {lassign {140 250 180} half low high}
        via3 {lassign {160 190 260} half low high}
        via4 {lassign {600 800 800} half low high}
        default {error "no via $via"}
    }
    rect $lower [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
    rect $upper [expr {$x - $high}] [expr {$y - $high}] [expr {$x + $high}] [expr {$y + $high}]
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A dummy gate tied by a poly contact to the tap strip at the row's foot
proc tile::paint_dummy {finger levels y} {
    set l [dict get $finger l]
    set x0 [dict get $finger a]
    set x1 [expr {$x0 + $l}]
    set centre [expr {$x0 + $l / 2}]
    set diff0 [expr {$y + [dict get $levels diff]}]
    set strip [expr {$diff0 - 400}]
    rect poly $x0 [expr {$strip + 110}] $x1 [expr {$diff0 + [dict get $finger wf] + 130}]
    rect polycont [expr {$centre - 85}] [expr {$strip + 250}] [expr {$centre + 85}] [expr {$strip + 420}]
    rect locali [expr {$centre - 85}] [expr {$strip - 290}] [expr {$centre + 85}] [expr {$strip + 500}]
}

# One finger: diffusion, gate, contacts and its three pins brought to the row top
proc tile::paint_finger {finger class levels y top} {
    set wf [dict get $finger wf]
    set l [dict get $finger l]
    set a [dict get $finger a]
    set b [expr {$a + 580 + $l}]
    set diff0 [expr {$y + [dict get $levels diff]}]
    set diff1 [expr {$diff0 + $wf}]
    set contact [expr {$y + [dict get $levels contact]}]
    set jog [expr {$y + [dict get $levels jog]}]
    if {[dict get $finger type] eq "nfet"} {
        lassign {ndiff ndiffc nfetlvt} diff diff_contact gate
    } else {
        lassign {pdiff pdiffc pfetlvt} diff diff_contact gate
    }
    set gate_x0 [expr {$a + 290}]
    set gate_x1 [expr {$gate_x0 + $l}]
    rect $diff $a $diff0 $b $diff1
    rect $gate $gate_x0 $diff0 $gate_x1 $diff1
    rect poly $gate_x0 [expr {$diff0 - 130}] $gate_x1 $diff0
    rect poly $gate_x0 $diff1 $gate_x1 [expr {$contact + 250}]

    # Contact source and drain, and bring them up to the jog on metal1
    lassign [dict get $finger pins] source_x gate_x drain_x
    foreach {cx pin_x} [list [expr {$a + 145}] $source_x [expr {$b - 145}] $drain_x] {
        set cy0 [expr {$diff0 + 60}]
        set cy1 [expr {$diff1 - 60}]
        rect $diff_contact [expr {$cx - 85}] $cy0 [expr {$cx + 85}] $cy1
        rect locali [expr {$cx - 85}] [expr {$cy0 - 80}] [expr {$cx + 85}] [expr {$cy1 + 80}]
        rect viali [expr {$cx - 85}] [expr {$cy1 - 170}] [expr {$cx + 85}] $cy1
        rect metal1 [expr {$cx - 115}] [expr {$cy1 - 230}] [expr {$cx + 115}] [expr {$jog + 230}]
        rect metal1 [expr {min($cx, $pin_x) - 115}] $jog [expr {max($cx, $pin_x) + 115}] [expr {$jog + 230}]
        rect metal1 [expr {$pin_x - 115}] $jog [expr {$pin_x + 115}] $top
    }

    # Contact the gate above the diffusion and take it straight up
    rect polycont [expr {$gate_x - 85}] $contact [expr {$gate_x + 85}] [expr {$contact + 170}]
    rect locali [expr {$gate_x - 85}] [expr {$contact - 80}] [expr {$gate_x + 85}] [expr {$contact + 250}]
    rect viali [expr {$gate_x - 85}] $contact [expr {$gate_x + 85}] [expr {$contact + 170}]
    rect metal1 [expr {$gate_x - 115}] [expr {$contact - 60}] [expr {$gate_x + 115}] $top
}

# A tap column from y0 to y1 with its metal1 taken to the row top
proc tile::paint_tap {tap contact x y0 y1 top} {
    rect $tap [expr {$x - 205}] $y0 [expr {$x + 205}] $y1
    set cy0 [expr {$y0 + 120}]
    set cy1 [expr {$y1 - 120}]
    rect $contact [expr {$x - 85}] $cy0 [expr {$x + 85}] $cy1
    rect locali [expr {$x - 85}] [expr {$cy0 - 80}] [expr {$x + 85}] [expr {$cy1 + 80}]
    rect viali [expr {$x - 85}] [expr {$cy1 - 170}] [expr {$x + 85}] $cy1
    rect metal1 [expr {$x - 115}] [expr {$cy1 - 230}] [expr {$x + 115}] $top
}

# An n-tap on a ring side or separator, which joins VDD through the well.
# Magic's nwell.4 check looks for a contacted tap near each part of a long ring.
proc tile::paint_well_tap {x y inner} {
    set y0 [expr {$y + 1000}]
    set y1 [expr {$inner - 130}]
    rect nsubdiff [expr {$x - 205}] $y0 [expr {$x + 205}] $y1
    rect nsubdiffcont [expr {$x - 85}] [expr {$y0 + 120}] [expr {$x + 85}] [expr {$y1 - 120}]
    rect locali [expr {$x - 85}] [expr {$y0 + 40}] [expr {$x + 85}] [expr {$y1 - 40}]
}

# A tap strip along a row's foot, joined on li to the tap column at its left
proc tile::paint_strip {tap contact x0 x1 y0} {
    set y1 [expr {$y0 + 410}]
    rect $tap $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 120}] [expr {$y0 + 120}] [expr {$x1 - 120}] [expr {$y1 - 120}]
    rect locali [expr {$x0 + 40}] [expr {$y0 + 120}] [expr {$x1 - 40}] [expr {$y1 - 120}]
}

# One row: wells, taps and fingers
proc tile::paint_row {row left_bar} {
    variable ring
    variable ring_outside
    variable separator
    set class [dict get $row class]
    if {$class eq "mim"} {
        return
    }
    set levels [dict get $row levels]
    set y [dict get $row y]
    set height [dict get $levels height]
    set top [expr {$y + $height}]
    set length [dict get $row length]
    set inner [expr {$y + [dict get $levels inner]}]

    switch -- $class {
        psub {
            # Run the VSS tap along the row's foot and out to the left bar
            rect psubdiff 0 $y $length [expr {$y + 410}]
            rect psubdiffcont 120 [expr {$y + 120}] [expr {$length - 120}] [expr {$y + 290}]
            rect locali 120 [expr {$y + 40}] [expr {$length - 120}] [expr {$y + 370}]
            rect viali 120 [expr {$y + 120}] [expr {$length - 120}] [expr {$y + 290}]
            rect metal1 $left_bar [expr {$y + 60}] [expr {$length - 60}] [expr {$y + 350}]
        }
        pocket {
            # Deep n-well, its ring and the VDD tap in the ring's left side
            rect dnwell $ring_outside [expr {$y + $ring_outside}] [expr {$length - $ring_outside}] [expr {$top - $ring_outside}]
            rect nwell 0 $y $ring $top
            rect nwell [expr {$length - $ring}] $y $length $top
            rect nwell 0 $y $length [expr {$y + $ring}]
            rect nwell 0 [expr {$top - $ring}] $length $top
            paint_tap nsubdiff nsubdiffcont 705 [expr {$y + 500}] [expr {$top - 500}] $top
            paint_well_tap [expr {$length - 705}] $y $inner
            set groups [dict get $row groups]
            for {set index 0} {$index < [llength $groups]} {incr index} {
                set group [lindex $groups $index]
                set x0 [dict get $group x0]
                set x1 [dict get $group x1]
                rect pwell $x0 [expr {$y + $ring}] $x1 [expr {$top - $ring}]
                if {$index > 0} {
                    rect nwell [expr {$x0 - $separator}] $y $x0 $top
                    paint_well_tap [expr {$x0 - $separator / 2}] $y $inner
                }
                paint_tap psubdiff psubdiffcont [expr {$x0 + 405}] [expr {$y + $ring + 130}] \
                    [expr {$inner - 130}] $top
                paint_strip psubdiff psubdiffcont [expr {$x0 + 200}] [expr {$x1 - 130}] [expr {$y + $ring + 130}]
            }
        }
        nwell {
            foreach group [dict get $row groups] {
                set x0 [dict get $group x0]
                set x1 [dict get $group x1]
                rect nwell $x0 $y $x1 $inner
                paint_tap nsubdiff nsubdiffcont [expr {$x0 + 505}] [expr {$y + 300}] [expr {$inner - 300}] $top
                paint_strip nsubdiff nsubdiffcont [expr {$x0 + 300}] [expr {$x1 - 300}] [expr {$y + 300}]
            }
        }
    }

    foreach group [dict get $row groups] {
        foreach finger [dict get $group fingers] {
            if {[dict get $finger name] eq "dummy"} {
                paint_dummy $finger $levels $y
            } else {
                paint_finger $finger $class $levels $y $top
            }
        }
    }

    # Land every pin on metal2 at the row top
    foreach pin [dict get $row pins] {
        via via1 metal1 metal2 [lindex $pin 0] [expr {$top - 190}]
    }
}

# Tracks, stubs and shields of one row's channel
proc tile::paint_channel {plan row left_bar} {
    set channel [dict get $row channel]
    set top [expr {[dict get $row y] + [dict get $row levels height]}]
    set tracks [dict get $channel tracks]
    set bottom [dict get $channel y]

    # Shields of neighbouring tracks abut, so that no gap under the spacing
    # rule is left between them. A shield joins VSS through its net's spine
    # plate, or through the frame on the left for a net without a spine.
    set shield [dict get $plan shield]
    foreach interval [dict get $channel intervals] {
        lassign $interval net x0 x1
        set ty [track_y $channel [dict get $tracks $net]]
        rect metal3 [expr {$x0 - 220}] [expr {$ty - 150}] [expr {$x1 + 220}] [expr {$ty + 150}]
        if {$net in $shield} {
            set from [expr {[dict exists [dict get $plan spines] $net] ? $x0 - 300 : $left_bar}]
            rect metal1 $from [expr {max($ty - 350, $bottom + 400)}] \
                [expr {$x1 + 300}] [expr {min($ty + 350, $bottom + [dict get $channel height] - 450)}]
        }
        if {[dict exists [dict get $plan spines] $net]} {
            via via3 metal3 metal4 [dict get $plan spines $net] $ty
        }
    }
    foreach pin [dict get $row pins] {
        lassign $pin x net
        set ty [track_y $channel [dict get $tracks $net]]
        rect metal2 [expr {$x - 160}] [expr {$top - 350}] [expr {$x + 160}] $ty
        via via2 metal2 metal3 $x $ty
    }
}

# MIM units over the rows, bottom plates joined on metal3 and tops on metal5
proc tile::paint_mim {plan left_bar} {
    variable mim_row_least
    variable mim_unit_width
    variable mim_unit_height
    set mim [dict get $plan mim]
    set left [dict get $plan units]
    set bottom_x [dict get $plan spines [dict get $mim bottom]]
    set top_x [dict get $plan spines [dict get $mim top]]
    foreach row [dict get $plan rows] {
        if {$left <= 0} {
            break
        }
        set height [dict get $row levels height]
        set count [expr {min($left, [mim_fit [dict get $row length]])}]
        if {$count <= 0 || $height < $mim_row_least} {
            continue
        }
        set y [grid [expr {[dict get $row y] + ($height - $mim_unit_height) / 2}]]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {300 + $index * $mim_unit_width}]
            box [expr {$x / 1000.0}]um [expr {$y / 1000.0}]um [expr {$x / 1000.0}]um [expr {$y / 1000.0}]um
            getcell mim_unit
            via via4 metal4 metal5 [expr {$x + 5200}] [expr {$y + 5200}]
        }
        set end [expr {300 + $count * $mim_unit_width}]

        # Shield the bottom plate from the devices below on a metal2 plane on VSS,
        # clear of the pins' metal2 at the row top
        set row_y [dict get $row y]
        rect metal2 $left_bar [expr {$row_y + 300}] $end [expr {$row_y + $height - 750}]
        via via1 metal1 metal2 [expr {$left_bar + 300}] [expr {$row_y + $height / 2}]
        rect metal3 [expr {$end - 200}] [expr {$y + 2000}] [expr {$bottom_x + 300}] [expr {$y + 8400}]
        foreach offset {3000 5200 7400} {
            via via3 metal3 metal4 $bottom_x [expr {$y + $offset}]
        }
        rect metal5 4500 [expr {$y + 4200}] [expr {$top_x + 800}] [expr {$y + 6200}]
        via via4 metal4 metal5 $top_x [expr {$y + 5200}]
        incr left -$count
    }
    if {$left > 0} {
        error "$left MIM units found no row"
    }
}

# Draw a planned cell into the current Magic cell
proc tile::draw {plan} {
    set left_bar -1200
    set bar_y0 [dict get $plan bottom]
    set bar_y1 [expr {$bar_y0 + 800}]
    set origin [dict get $plan origin]
    set width [dict get $plan width]
    set height [dict get $plan height]

    foreach row [dict get $plan rows] {
        paint_row $row $left_bar
        paint_channel $plan $row $left_bar
    }
    if {[llength [dict get $plan mim]]} {
        paint_mim $plan $left_bar
    }

    # VSS frame on metal1 down the left side and along the foot
    rect metal1 $left_bar $bar_y0 [expr {$left_bar + 600}] $height
    rect metal1 $origin $bar_y0 $width $bar_y1

    # Spines on metal4 up to the top edge, VSS tied down to the frame
    set shield [dict get $plan shield]
    set shield_x {}
    dict for {net x} [dict get $plan spines] {
        set low $height
        foreach row [dict get $plan rows] {
            set channel [dict get $row channel]
            if {[dict exists $channel tracks $net]} {
                set low [expr {min($low, [track_y $channel [dict get $channel tracks $net]])}]
            }
        }
        if {$net eq "VSS"} {
            set low [expr {($bar_y0 + $bar_y1) / 2}]
            foreach {via lower upper} {via1 metal1 metal2 via2 metal2 metal3 via3 metal3 metal4} {
                via $via $lower $upper $x $low
            }
            rect metal3 [expr {$x - 300}] [expr {$low - 300}] [expr {$x + 300}] [expr {$low + 300}]
        }
        set mim [dict get $plan mim]
        if {[llength $mim] && $net in [list [dict get $mim top] [dict get $mim bottom]]} {
            set low [expr {min($low, [dict get [lindex [dict get $plan rows] 0] y])}]
        }
        rect metal4 [expr {$x - 200}] [expr {$low - 200}] [expr {$x + 200}] $height
        if {$net in $shield} {
            lappend shield_x $x
        }
        set number [lsearch -exact [dict get $plan ports] $net]
        if {$number >= 0} {
            box [expr {($x - 200) / 1000.0}]um [expr {($height - 600) / 1000.0}]um \
                [expr {($x + 200) / 1000.0}]um [expr {$height / 1000.0}]um
            label $net c metal4
            uplevel #0 [list port make [expr {$number + 1}]]
        }
    }

    # Shield the spines of each side on one metal1 plate, which leaves no small
    # holes; the left plate runs on to the left bar
    set left_x [lmap x $shield_x {expr {$x < 0 ? $x : [continue]}}]
    set right_x [lmap x $shield_x {expr {$x > 0 ? $x : [continue]}}]
    if {[llength $left_x]} {
        rect metal1 [expr {[tcl::mathfunc::min {*}$left_x] - 300}] $bar_y0 $left_bar $height
    }
    if {[llength $right_x]} {
        set x0 [expr {[tcl::mathfunc::min {*}$right_x] - 300}]
        set x1 [expr {[tcl::mathfunc::max {*}$right_x] + 300}]
        rect metal1 $x0 $bar_y0 $x1 $height
    }
}
