# Stack margin search of the multiplier

# Usage: tclsh scripts/stack-search.tcl least|deficit SIZES BIAS ?ib2?
#   least    raise the least stack margin over every corner, both ends of the
#            bias span and REF at its level and 50 mV either side
#   deficit  lower the sum of every stack's shortfall below 4 UT
#   ib2      let IB2 rise to 0.3 and 0.4 nA as well
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::size
cd $root

if {$argc ni {3 4} || [lindex $argv 0] ni {least deficit} || ($argc == 4 && [lindex $argv 3] ne "ib2")} {
    puts stderr "usage: tclsh scripts/stack-search.tcl least|deficit SIZES BIAS ?ib2?"
    exit 2
}
lassign $argv objective sizes_path bias_path with_ib2
set fits [susize::fit::read models/sky130A.fits.tcl]
set conditions {}
foreach corner [susize::spec::corners [susize::spec::read signoff/lowpass.limits.toml]] {
    dict set conditions [dict get $corner name] [dict create vdd [dict get $corner vdd] temp [dict get $corner temp]]
}
set design [susize::model::read_design $sizes_path $bias_path]
set sizes [dict get $design sizes]

# Options of a W/L at the area of the current size, for a device of count in
# series, each device no longer than the 20 um bin
proc ratios {sizes cell width_key length_key count factors} {
    set w [dict get $sizes $cell $width_key]
    set l [dict get $sizes $cell $length_key]
    set area [expr {$w * $l * $count}]
    set options {}
    foreach factor $factors {
        set ratio [expr {$w / ($l * $count) * $factor}]
        set length [expr {sqrt($area / $ratio) / $count}]
        if {$length > 20} {
            continue
        }
        lappend options [list [format %.2f [expr {sqrt($area * $ratio)}]] [format %.2f $length]]
    }
    return $options
}

# Size choices, each keeping the device's area or its role
set factors {0.125 0.25 0.5 2 4}
set choices [list \
    [list ota_gain {w_pair l_pair} [ratios $sizes ota_gain w_pair l_pair 2 $factors]] \
    [list ota_out {w_pair l_pair} [ratios $sizes ota_out w_pair l_pair 2 $factors]] \
    [list ota_sense {w_load l_load} [ratios $sizes ota_sense w_load l_load 2 $factors]] \
    [list ota_gain {w_load l_load} [ratios $sizes ota_gain w_load l_load 1 $factors]] \
    {ota_sense {w_follower l_follower} {{1 0.5} {2 0.5} {4 0.5} {8 0.5} {2 1} {4 1}}} \
    {ota_sense {w_replica l_replica} {{0.42 20} {0.42 10} {1 20} {2 20}}} \
    {ota_gain {w_replica l_replica} {{0.42 20} {0.42 10} {1 20} {2 20} {4 20}}} \
    {fold_bias {l_top w_feed_cascode} {{20 0.9} {17 0.9} {14 0.9} {20 1.1} {20 0.7}}} \
]
if {$with_ib2 ne ""} {
    lappend choices {bias ib2 {0.2e-9 0.3e-9 0.4e-9}}
}

# Worst margin of every stack, the least margin and the summed shortfall
proc evaluate {sizes} {
    global fits conditions design
    set trial [dict replace $design sizes [dict remove $sizes bias]]
    if {[dict exists $sizes bias ib2]} {
        foreach setting [dict keys [dict get $design settings]] {
            dict set trial settings $setting ib2 [dict get $sizes bias ib2]
        }
    }
    set worst {}
    set deficit 0.0
    dict for {corner condition} $conditions {
        foreach setting {lowest highest} {
            foreach shift {-0.05 0 0.05} {
                if {[catch {susize::model::operating $fits $trial $corner [dict get $condition vdd] $setting $shift} op]} {
                    return [list -100 1e9 {}]
                }
                dict for {name voltage} [dict get $op stacks] {
                    set margin [expr {$voltage / [dict get $op ut]}]
                    set deficit [expr {$deficit + max(0.0, 4.0 - $margin)}]
                    if {![dict exists $worst $name] || $margin < [lindex [dict get $worst $name] 0]} {
                        dict set worst $name [list $margin $corner $setting $shift]
                    }
                }
            }
        }
    }
    set least [tcl::mathfunc::min {*}[lmap {name row} $worst {lindex $row 0}]]
    return [list $least $deficit $worst]
}

proc better {trial best} {
    global objective
    if {$objective eq "least"} {
        return [expr {[lindex $trial 0] > [lindex $best 0] + 1e-6}]
    }
    return [expr {[lindex $trial 1] < [lindex $best 1] - 1e-6}]
}

proc show {label result} {
    puts [format "%s: least %.2f UT, summed shortfall %.1f UT" $label [lindex $result 0] [lindex $result 1]]
    dict for {name row} [lindex $result 2] {
        lassign $row margin corner setting shift
        puts [format "  %-18s %6.2f UT  %-13s %-7s REF %+.0f mV" $name $margin $corner $setting [expr {$shift * 1e3}]]
    }
    flush stdout
}

# Try every choice in turn, keep what helps, and stop when a pass changes nothing
set best [evaluate $sizes]
show "start" $best
for {set pass 1} {$pass <= 3} {incr pass} {
    set changed 0
    foreach choice $choices {
        lassign $choice cell keys options
        foreach option $options {
            set trial $sizes
            foreach key $keys value $option {
                dict set trial $cell $key $value
            }
            if {$cell ne "bias"} {
                set trial [susize::size::Tie $trial]
            }
            set result [evaluate $trial]
            if {[better $result $best]} {
                set best $result
                set sizes $trial
                set changed 1
                puts "search: pass $pass, $cell [join [lmap key $keys value $option {string cat $key = $value}]]"
                flush stdout
            }
        }
    }
    if {!$changed} {
        break
    }
}
show "search by $objective" $best
foreach cell {ota_sense ota_gain ota_out fold_bias bias} {
    if {[dict exists $sizes $cell]} {
        puts "$cell {[dict get $sizes $cell]}"
    }
}
