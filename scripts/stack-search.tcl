# Stack margin search of the multiplier

# Usage: tclsh scripts/stack-search.tcl ?least|deficit?
#   least    raise the least stack margin over every corner, bias set and REF shift
#   deficit  lower the sum of every stack's shortfall below 4 UT
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::size
cd $root

set objective [expr {$argc ? [lindex $argv 0] : "deficit"}]
if {$objective ni {least deficit}} {
    puts stderr "usage: tclsh scripts/stack-search.tcl ?least|deficit?"
    exit 2
}
set fits [susize::fit::read models/sky130A.fits.tcl]
set conditions {}
foreach corner [susize::spec::corners [susize::spec::read signoff/lowpass.limits.toml]] {
    dict set conditions [dict get $corner name] [dict create vdd [dict get $corner vdd] temp [dict get $corner temp]]
}
set bias [susize::cell::read_dict designs/cmult/bias.tcl "bias file" "bias sets"]
set start [susize::cell::read_sizes designs/cmult/study-sizes.tcl]
set sizes {}
foreach cell $susize::model::cells {
    dict set sizes $cell [dict get $start $cell]
}

# Size choices, each keeping the device's area or its role
set choices {
    {ota_gain {w_pair l_pair} {{16 4} {4 16} {2 20} {8 8} {32 2}}}
    {ota_out {w_pair l_pair} {{8 4} {2 16} {4 8} {1 20} {16 2}}}
    {ota_sense {w_load l_load} {{4 16} {16 4} {8 8} {32 2} {2 20}}}
    {ota_gain {w_load l_load} {{8 8} {32 2} {16 4} {64 1} {4 16}}}
    {ota_sense {w_follower l_follower} {{2 0.5} {4 0.5} {1 0.5} {2 1} {8 0.5} {1 1}}}
    {ota_sense {w_replica l_replica} {{0.42 20} {0.42 10} {1 20} {0.42 5} {2 20}}}
    {ota_gain {w_replica l_replica} {{0.42 20} {0.42 10} {1 20} {0.42 5} {2 20} {4 20}}}
    {ota_out {w_ref l_ref w_out l_out} {{4 16 4 16} {8 16 8 16} {2 16 2 16}}}
}

# Worst margin of every stack, the least margin and the summed shortfall
proc evaluate {sizes} {
    global fits conditions bias
    set design [dict create sizes $sizes resistance [dict get $bias resistance] \
        capacitance [dict get $bias capacitance] settings [dict get $bias settings]]
    set worst {}
    set deficit 0.0
    dict for {corner condition} $conditions {
        foreach setting {lowest highest} {
            foreach shift {-0.05 0 0.05} {
                set op [susize::model::operating $fits $design $corner [dict get $condition vdd] $setting $shift]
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
}

# Try every choice in turn, keep what helps, and stop when a pass changes nothing
set best [evaluate $sizes]
show "study sizes" $best
for {set pass 1} {$pass <= 4} {incr pass} {
    set changed 0
    foreach choice $choices {
        lassign $choice cell keys options
        foreach option $options {
            set trial $sizes
            foreach key $keys value $option {
                dict set trial $cell $key $value
            }
            set result [evaluate $trial]
            if {[better $result $best]} {
                set best $result
                set sizes $trial
                set changed 1
                puts "search: pass $pass, $cell [join [lmap key $keys value $option {string cat $key = $value}]]"
            }
        }
    }
    if {!$changed} {
        break
    }
}
show "search by $objective" $best
foreach cell {ota_sense ota_gain ota_out} {
    puts "$cell {[dict get $sizes $cell]}"
}
