# Multiplier sizing

package provide susize::size 0.1
package require susize::cell
package require susize::filter
package require susize::fit
package require susize::model
package require susize::spec

namespace eval susize::size {
    namespace export read_targets bias_sets scale_matched size_floor checks worst met verdict mirror_error pending_keys run write
    # Limits of the plan's table, and whether a figure must stay below (max) or above (min)
    variable limits {
        shift_mv {max 25}
        headroom_ut {min 4}
        stack_ut {min 4}
        stage_nut {max 2}
        junction_ratio {max 0.1}
        mirror_error {max 0.05}
        r_k_go1 {max 0.05}
        margin_deg {min 45}
        source_ratio {min 1.5}
        floor_ratio {min 10}
        filter_supply_na {max 50}
        fc_filter_lowest_hz {max 2}
        fc_filter_highest_hz {min 40}
    }
    # Stacks whose pair sits on REF, which the headroom check reads at REF less the swing
    variable headroom {sense_sink sense_loop_tail gain_loop_tail}
    variable target_keys {start chosen resistance capacitance corner cutoff_hz cutoff_margin x1_least ib2 swing shift_target floor_target source_ratio buffer_supply floor matched}
}

# Read and check the targets file
proc susize::size::read_targets {path} {
    variable target_keys
    set targets [susize::cell::read_dict $path "targets file" "target name to value"]
    foreach key $target_keys {
        if {![dict exists $targets $key]} {
            error "$path: no $key"
        }
    }
    foreach key {resistance capacitance x1_least ib2 swing shift_target floor_target source_ratio buffer_supply cutoff_margin} {
        set value [dict get $targets $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $key must be a positive number, not \"$value\""
        }
    }
    foreach setting $susize::model::settings {
        if {![dict exists $targets cutoff_hz $setting]} {
            error "$path: cutoff_hz has no $setting"
        }
        set value [dict get $targets cutoff_hz $setting]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: cutoff_hz $setting must be a positive number, not \"$value\""
        }
    }
    foreach key {shift_target floor_target} {
        if {[dict get $targets $key] > 1} {
            error "$path: $key is a fraction of its limit, not [dict get $targets $key]"
        }
    }
    if {[catch {dict size [dict get $targets chosen]}]} {
        error "$path: chosen is not a dict of cell to sizes"
    }
    dict for {cell sizes} [dict get $targets chosen] {
        if {[catch {dict size $sizes}]} {
            error "$path: chosen sizes of $cell are not a dict"
        }
    }
    foreach entry [dict get $targets floor] {
        if {[llength $entry] != 3} {
            error "$path: floor entry \"$entry\" is not a cell, a width key and a length key"
        }
    }
    foreach entry [dict get $targets matched] {
        if {[llength $entry] != 4 || [lindex $entry 3] ni {free density}} {
            error "$path: matched entry \"$entry\" is not a cell, a width key, a length key and free or density"
        }
    }
    return $targets
}

# Bias sets for a design: IB3 for the least x1 over the corners, with R at
# each corner's temperature; IB1 of the lowest set for the filter's cut-off
# at its highest corner and of the highest set at its lowest corner, each
# with the margin, and of the middle set at the target corner; IB2 fixed.
# conditions holds each corner's vdd and temp.
proc susize::size::bias_sets {fits targets sizes conditions} {
    set resistance [dict get $targets resistance]
    set capacitance [dict get $targets capacitance]
    set corner [dict get $targets corner]
    set corners [dict keys $conditions]
    if {$corner ni $corners} {
        error "target corner $corner is not a corner of the specification"
    }
    set ib2 [dict get $targets ib2]
    set ib3 1e-9
    set settings {}
    foreach setting $susize::model::settings {
        dict set settings $setting [dict create ib1 1e-10 ib2 $ib2 ib3 $ib3]
    }

    # x1 = Gm1 k R grows with IB3 alone, so one step sets it. The shares that
    # the losses at the folded pair's drains and a second pair short of
    # saturation take from k are faults that the stack checks report, so IB3
    # is not raised to make up for them.
    set design [Design $sizes $resistance $capacitance $settings]
    set least {}
    foreach name $corners {
        set small [susize::model::small_signal $fits $design $name middle]
        set filter [susize::model::filter_resistance $resistance [dict get $conditions $name temp]]
        set x1 [expr {[dict get $small gm1] * [dict get $small k_intact] * $filter}]
        if {$least eq "" || $x1 < $least} {
            set least $x1
        }
    }
    set ib3 [Round [expr {$ib3 * [dict get $targets x1_least] / $least}] 1e-10]

    # The cut-off falls nearly as 1/IB1, so each pass scales IB1 by the miss
    # of the corner that binds, found again over every corner at the end
    set margin [dict get $targets cutoff_margin]
    set goals [dict create lowest [expr {[dict get $targets cutoff_hz lowest] / (1 + $margin)}] \
        middle [dict get $targets cutoff_hz middle] \
        highest [expr {[dict get $targets cutoff_hz highest] * (1 + $margin)}]]
    foreach setting $susize::model::settings {
        set goal [dict get $goals $setting]
        set k [expr {1.0 / (2 * acos(-1) * $goal * $resistance * $capacitance)}]
        set ib1 [expr {$ib3 / $k}]
        set binding [expr {$setting eq "middle" ? [list $corner] : $corners}]
        for {set round 0} {$round < 3} {incr round} {
            for {set pass 0} {$pass < 6} {incr pass} {
                dict set settings $setting [dict create ib1 $ib1 ib2 $ib2 ib3 $ib3]
                set design [Design $sizes $resistance $capacitance $settings]
                lassign [BindingCutoff $fits $design $conditions $binding $setting] fc binder
                set ib1 [expr {$ib1 * $goal / $fc}]
                set binding [list $binder]
                if {abs($fc / $goal - 1) < 1e-3} {
                    break
                }
            }
            dict set settings $setting [dict create ib1 $ib1 ib2 $ib2 ib3 $ib3]
            set design [Design $sizes $resistance $capacitance $settings]
            set binding [expr {$setting eq "middle" ? [list $corner] : $corners}]
            lassign [BindingCutoff $fits $design $conditions $binding $setting] fc binder
            if {abs($fc / $goal - 1) < 2e-3} {
                break
            }
            set binding [list $binder]
        }
        dict set settings $setting [dict create ib1 [format %.3g $ib1] ib2 $ib2 ib3 $ib3]
    }
    return $settings
}

# The filter's cut-off that binds a set over corners: the highest for the
# lowest set, the lowest otherwise. Returns the cut-off and its corner.
proc susize::size::BindingCutoff {fits design conditions corners setting} {
    set worst {}
    foreach name $corners {
        set fc [susize::model::filter_cutoff $fits $design $name $setting [dict get $conditions $name temp]]
        if {$worst eq "" || ($setting eq "lowest" ? $fc > [lindex $worst 0] : $fc < [lindex $worst 0])} {
            set worst [list $fc $name]
        }
    }
    return $worst
}

# Round up to a step, leaving a value within a thousandth of a step above a
# whole step on that step
proc susize::size::Round {value step} {
    set count [expr {ceil($value / $step - 1e-3)}]
    return [format %.4g [expr {$count * $step}]]
}

proc susize::size::Design {sizes resistance capacitance settings} {
    return [dict create sizes $sizes resistance $resistance capacitance $capacitance settings $settings]
}

# Largest 3 sigma shift of X less REF over corners and bias sets, with 2R
# from X to REF, and k times the first OTA's input junction current added
proc susize::size::Shifts {fits design corners} {
    set rows {}
    foreach corner $corners {
        foreach setting $susize::model::settings {
            set mismatch [susize::model::mismatch $fits $design $corner $setting]
            set predicted [susize::model::dc_figures $fits $design $corner $setting]
            lappend rows [list $corner $setting [ShiftFigure $design $mismatch $predicted] $mismatch $predicted]
        }
    }
    return $rows
}

# 3 sigma of the current into X and k times the input junction current,
# across 2R, in mV
proc susize::size::ShiftFigure {design mismatch predicted} {
    return [expr {(3 * [dict get $mismatch current] + [dict get $predicted k] \
        * [dict get $predicted junction_a]) * 2 * [dict get $design resistance] * 1e3}]
}

# Largest shift over the corners and bias sets, in mV
proc susize::size::WorstShift {fits targets sizes settings corners} {
    set design [Design $sizes [dict get $targets resistance] [dict get $targets capacitance] $settings]
    set worst 0.0
    foreach row [Shifts $fits $design $corners] {
        set worst [expr {max($worst, [lindex $row 2])}]
    }
    return $worst
}

# Grow the matched devices' area until the 3 sigma shift meets its share of
# the limit, because the shift falls as one over the square root of area.
# Width and length grow alike, so the current densities and gate voltages
# stay. A free device whose length reaches the 20 um bin grows in width
# alone; a density device stops there, because its density sets its mirror
# error at the floor. Returns the sizes and the area factor of each entry.
proc susize::size::scale_matched {fits targets sizes settings corners} {
    variable limits
    set goal [expr {[dict get $targets shift_target] * [lindex [dict get $limits shift_mv] 1]}]
    set factors {}
    foreach entry [dict get $targets matched] {
        lassign $entry cell width_key length_key
        foreach key [list $width_key $length_key] {
            if {![dict exists $sizes $cell $key]} {
                error "matched entry $cell $key has no size"
            }
        }
        dict set factors "$cell $width_key" 1.0
    }
    set last {}
    for {set pass 0} {$pass < 8} {incr pass} {
        set worst [WorstShift $fits $targets $sizes $settings $corners]
        set factor [expr {($worst / $goal) ** 2}]
        if {$factor <= 1.0 + 1e-3} {
            break
        }
        # Stop when the devices that can still grow no longer move the shift
        if {$last ne "" && $worst > 0.98 * $last} {
            break
        }
        set last $worst
        set grown 0
        foreach entry [dict get $targets matched] {
            lassign $entry cell width_key length_key kind
            set width [dict get $sizes $cell $width_key]
            set length [dict get $sizes $cell $length_key]
            set longer [expr {min(20.0, $length * sqrt($factor))}]
            if {$kind eq "density"} {
                set wider [expr {$width * $longer / $length}]
            } else {
                set wider [expr {$width * $factor * $length / $longer}]
            }
            set wider [format %.2f [expr {ceil($wider * 100 - 1e-6) / 100.0}]]
            set longer [format %.2f [expr {ceil($longer * 100 - 1e-6) / 100.0}]]
            if {$wider * $longer > $width * $length * 1.001} {
                set grown 1
            }
            dict set factors "$cell $width_key" [expr {[dict get $factors "$cell $width_key"] \
                * $wider * $longer / ($width * $length)}]
            dict set sizes $cell $width_key $wider
            dict set sizes $cell $length_key $longer
        }
        set sizes [Tie $sizes]
        if {!$grown} {
            break
        }
    }
    return [list $sizes $factors]
}

# Give the fold bias's reference the unit of the folded sources, because a
# reference of another width or length would not copy at its ratio
proc susize::size::Tie {sizes} {
    foreach key {w_source l_source} {
        dict set sizes fold_bias $key [dict get $sizes ota_out $key]
    }
    return $sizes
}

# Width of the reference's feed that gives the sources their ratio to the
# third pair's branch current at the target corner
proc susize::size::source_feed {fits targets sizes settings} {
    set corner [dict get $targets corner]
    set goal [dict get $targets source_ratio]
    for {set pass 0} {$pass < 4} {incr pass} {
        set design [Design $sizes [dict get $targets resistance] [dict get $targets capacitance] $settings]
        set op [susize::model::operating $fits $design $corner [susize::model::supply $corner] middle]
        set ratio [expr {[dict get $op currents source] / [dict get $op currents i3]}]
        set width [dict get $sizes fold_bias w_feed_reference]
        dict set sizes fold_bias w_feed_reference [format %.2f [expr {ceil($width * $goal / $ratio * 100 - 1e-6) / 100.0}]]
    }
    return $sizes
}

# Size the floor-bound mirror: the longest devices, and the widest that keep
# the mirror error within its share of the limit at every corner at the
# lowest setting. Every entry takes the same width and length.
proc susize::size::size_floor {fits targets sizes settings corners} {
    variable limits
    set goal [expr {[dict get $targets floor_target] * [lindex [dict get $limits mirror_error] 1]}]
    set entries [dict get $targets floor]
    if {![llength $entries]} {
        return $sizes
    }
    set width 0.42
    set best {}
    for {set step 0} {$step < 400} {incr step} {
        set trial $sizes
        foreach entry $entries {
            lassign $entry cell width_key length_key
            dict set trial $cell $width_key [format %.2f $width]
            dict set trial $cell $length_key 20
        }
        set design [Design $trial [dict get $targets resistance] [dict get $targets capacitance] $settings]
        set worst 0.0
        foreach corner $corners {
            set worst [expr {max($worst, [MirrorError $fits $design $corner lowest])}]
        }
        if {$worst > $goal} {
            break
        }
        set best $trial
        set width [expr {$width + 0.02}]
    }
    if {$best eq ""} {
        error "the first bias mirror misses its floor share even at W 0.42 um and L 20 um"
    }
    return $best
}

# Every check of the plan's table at every corner and bias set. A row is
# check, figure, corner, setting, REF shift and where.
proc susize::size::checks {fits design corners conditions swing buffer} {
    variable headroom
    set rows {}
    foreach corner $corners {
        set vdd [dict get $conditions $corner vdd]
        set temp [dict get $conditions $corner temp]
        set hot [expr {$temp >= 85}]
        foreach setting $susize::model::settings {
            # Stacks and headroom with REF moved by the swing
            foreach shift [list [expr {-$swing}] 0 $swing] {
                set op [susize::model::operating $fits $design $corner $vdd $setting $shift]
                set ut [dict get $op ut]
                dict for {name voltage} [dict get $op stacks] {
                    lappend rows [list stack_ut [expr {$voltage / $ut}] $corner $setting $shift $name]
                    if {$shift < 0 && $name in $headroom} {
                        lappend rows [list headroom_ut [expr {$voltage / $ut}] $corner $setting $shift $name]
                    }
                }
            }

            set predicted [susize::model::predict $fits $design $corner $setting]
            set mismatch [susize::model::mismatch $fits $design $corner $setting]
            lappend rows [list shift_mv [ShiftFigure $design $mismatch $predicted] \
                $corner $setting 0 "X less REF, 2R to REF"]
            lappend rows [list stage_nut [expr {3 * [dict get $mismatch stage1] / [dict get $mismatch next1]}] \
                $corner $setting 0 "first OTA output at the second pair"]
            lappend rows [list stage_nut [expr {3 * [dict get $mismatch stage2] / [dict get $mismatch next2]}] \
                $corner $setting 0 "second OTA output at the third pair"]
            set filter [susize::model::filter_resistance [dict get $design resistance] $temp]
            set scale [expr {$filter / [dict get $design resistance]}]
            lappend rows [list r_k_go1 [expr {[dict get $predicted r_k_go1] * $scale}] $corner $setting 0 \
                "first OTA follower, R at the corner's temperature"]
            lappend rows [list source_ratio [dict get $predicted source_ratio] $corner $setting 0 \
                "folded sources over the third pair's branch"]
            # Two multipliers share one fold bias, beside the output buffer
            set whole [expr {2 * [dict get $predicted own_supply_a] + [dict get $predicted shared_supply_a] + $buffer}]
            lappend rows [list filter_supply_na [expr {$whole * 1e9}] $corner $setting 0 \
                "VDD current of two multipliers, their shared fold bias and the buffer"]
            set small [susize::model::small_signal $fits $design $corner $setting]
            set loop [susize::model::loop_margin $filter [dict get $design capacitance] $small]
            set margin [dict get $loop margin_deg]
            if {$margin eq ""} {
                # A loop that never reaches 1 has no crossing to lose margin at
                set margin 180.0
            }
            lappend rows [list margin_deg $margin $corner $setting 0 "loop at the upper unity crossing, R at the corner's temperature"]
            if {$setting in {lowest highest}} {
                set fc [susize::model::filter_cutoff $fits $design $corner $setting $temp]
                lappend rows [list fc_filter_${setting}_hz $fc $corner $setting 0 \
                    "-3 dB point of the Sallen-Key from both multipliers"]
            }

            # Floors and junctions where the leakage is largest
            if {$hot} {
                foreach {name figure} [Junctions $small] {
                    lappend rows [list junction_ratio $figure $corner $setting 0 $name]
                }
                foreach {name figure} [Floors $small] {
                    lappend rows [list floor_ratio $figure $corner $setting 0 $name]
                }
            }
            if {$setting eq "lowest"} {
                lappend rows [list mirror_error [MirrorError $fits $design $corner $setting] \
                    $corner $setting 0 "first bias reference diode"]
                foreach {name figure} [ThirdMirrors $small] {
                    lappend rows [list mirror_error $figure $corner $setting 0 $name]
                }
            }
        }
    }
    return $rows
}

# Junction currents of the folded OTA over the channel currents they sit
# beside: the DTMOS cascodes' source junctions over the folded current they
# take from, the cascode diode's over its feed, and the forward junctions of
# the well NW over the channel current of the devices in it. The second and
# third pairs' bodies sit on their sources, so their gates carry none.
proc susize::size::Junctions {small} {
    set d [dict get $small devices]
    set i [dict get $small currents]
    set fold [dict get $small fold]
    set diode [dict get $d cascode_diode]
    set diode_vsg [expr {[dict get $fold pc_drop] - [dict get $fold top_drop]}]
    lassign [susize::model::JunctionAt $diode $diode_vsg] diode_junction -
    set well [susize::model::well_junctions $d [dict get $fold forward]]
    set channel [expr {2 * [dict get $i source] + [dict get $i feed_reference] + [dict get $i feed_cascode]}]
    return [list "third OTA cascode junctions on the folded current" [expr {[dict get $i cascode_junction] / [dict get $i folded]}] \
        "cascode diode junction on its feed" [expr {$diode_junction / [dict get $i feed_cascode]}] \
        "well NW junctions on its devices' channel current" [expr {$well / $channel}]]
}

# Current density of every pfet of the folded OTA over its density at VGS = 0
proc susize::size::Floors {small} {
    set d [dict get $small devices]
    set i [dict get $small currents]
    set fold [dict get $small fold]
    set rows {}
    foreach {name current} [list source [dict get $i source] reference [dict get $i feed_reference] \
        cascode [dict get $i folded] cascode_diode [dict get $i feed_cascode] top [dict get $i feed_cascode] \
        clamp [dict get $fold clamp_current]] {
        set device [dict get $d $name]
        set density [expr {$current / [dict get $device squares]}]
        lappend rows "third OTA pfet $name" [expr {$density / [susize::model::floor_density $device]}]
    }
    return $rows
}

# Ratio error of the first bias mirror. Its diode keeps VDS = VGS, so its
# current carries 1 - exp(-VGS/UT) of the saturated value that the sinks copy.
proc susize::size::MirrorError {fits design corner setting} {
    set devices [susize::model::devices $fits $design $corner]
    set currents [susize::model::currents $devices [dict get $design settings $setting]]
    set diode [dict get $devices bias1]
    set vgs [susize::model::gate_voltage $diode [dict get $currents i1] 0.4]
    return [mirror_error $vgs [dict get $diode ut]]
}

# Mirror errors of the third OTA's pfet reference diode and nfet mirror diode
proc susize::size::ThirdMirrors {small} {
    set ut [dict get $small ut]
    set fold [dict get $small fold]
    return [list "third OTA pfet reference diode" [mirror_error [dict get $fold reference_vsg] $ut] \
        "third OTA nfet mirror diode" [mirror_error [dict get $fold f1] $ut]]
}

proc susize::size::mirror_error {vgs ut} {
    # A diode at VGS <= 0 has no saturated current to copy
    if {$vgs <= 0} {
        return Inf
    }
    set lost [expr {exp(-$vgs / $ut)}]
    return [expr {$lost / (1 - $lost)}]
}

# The worst row of each check; rows of equal figures keep the first. With
# complete set, every check must have a row.
proc susize::size::worst {rows {complete 1} {table {}}} {
    variable limits
    if {$table eq ""} {
        set table $limits
    }
    set worst {}
    foreach row $rows {
        set check [lindex $row 0]
        if {![dict exists $table $check]} {
            error "unknown check $check"
        }
        set figure [lindex $row 1]
        if {![string is double -strict $figure]} {
            error "check $check has no number: \"$figure\""
        }
        set sense [lindex [dict get $table $check] 0]
        if {![dict exists $worst $check]} {
            dict set worst $check $row
            continue
        }
        set held [lindex [dict get $worst $check] 1]
        if {($sense eq "max" && $figure > $held) || ($sense eq "min" && $figure < $held)} {
            dict set worst $check $row
        }
    }
    if {$complete} {
        dict for {check -} $table {
            if {![dict exists $worst $check]} {
                error "check $check gave no figure"
            }
        }
    }
    return $worst
}

# Whether a worst row meets its limit
proc susize::size::met {row {table {}}} {
    variable limits
    if {$table eq ""} {
        set table $limits
    }
    lassign [dict get $table [lindex $row 0]] sense limit
    set figure [lindex $row 1]
    return [expr {$sense eq "max" ? $figure <= $limit : $figure >= $limit}]
}

# Status of every check's worst row against the pending list: the checks
# that fail, and the pending ones that are met and must leave the list
proc susize::size::verdict {worst pending {table {}}} {
    set statuses {}
    set failed {}
    set stale {}
    dict for {check row} $worst {
        set ok [met $row $table]
        if {$ok && $check in $pending} {
            lappend stale $check
            dict set statuses $check "met, listed"
        } elseif {$ok} {
            dict set statuses $check met
        } elseif {$check in $pending} {
            dict set statuses $check "unmet, listed"
        } else {
            lappend failed $check
            dict set statuses $check UNMET
        }
    }
    return [list $statuses $failed $stale]
}

# Keys of the pending list that name a sizing check
proc susize::size::pending_keys {path {block cmult}} {
    if {$path eq ""} {
        return {}
    }
    if {![file readable $path]} {
        error "$path: no such pending list"
    }
    set handle [open $path]
    set keys {}
    foreach line [split [read $handle] \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[string match size:$block:* $key]} {
            lappend keys [string range $key [string length size:$block:] end]
        }
    }
    close $handle
    return $keys
}

# The corners of a limits file that the fits hold, and each one's supply
# and temperature
proc susize::size::corner_conditions {spec fits fits_path limits_path} {
    set corners {}
    set conditions {}
    foreach corner [susize::spec::corners $spec] {
        set name [dict get $corner name]
        if {![dict exists $fits $name]} {
            error "$fits_path: no fits for corner $name"
        }
        lappend corners $name
        dict set conditions $name [dict create vdd [dict get $corner vdd] temp [dict get $corner temp]]
        if {abs([susize::model::supply $name] - [dict get $corner vdd]) > 1e-9} {
            error "$limits_path: corner $name has a supply of [dict get $corner vdd] V, not the one its name gives"
        }
    }
    return [list $corners $conditions]
}

# Size the multiplier, write its views, and print every check's worst figure
proc susize::size::run {targets_path fits_path limits_path out pending_path} {
    variable limits
    set targets [read_targets $targets_path]
    set fits [susize::fit::read $fits_path]
    set spec [susize::spec::read $limits_path]
    lassign [corner_conditions $spec $fits $fits_path $limits_path] corners conditions
    set pending [pending_keys $pending_path]
    foreach key $pending {
        if {![dict exists $limits $key]} {
            error "$pending_path: size:cmult:$key names no sizing check"
        }
    }
    set start [dict get $targets start]
    set all [susize::cell::read_sizes $start]
    set sizes {}
    foreach cell $susize::model::cells {
        if {![dict exists $all $cell]} {
            error "$start: no sizes for cell $cell"
        }
        dict set sizes $cell [dict get $all $cell]
    }
    dict for {cell chosen} [dict get $targets chosen] {
        if {![dict exists $sizes $cell]} {
            error "$targets_path: chosen sizes for $cell, which the multiplier does not have"
        }
        dict for {key value} $chosen {
            if {![dict exists $sizes $cell $key]} {
                error "$targets_path: chosen size $cell $key is not a size of the cell"
            }
            dict set sizes $cell $key $value
        }
    }
    set sizes [Tie $sizes]

    # Draw the base capacitor in as many MIM units as make C
    if {![dict exists $spec kit]} {
        error "$limits_path: no kit"
    }
    set unit [expr {[dict get $sizes cmult c_w] * [dict get $sizes cmult c_l] \
        * [susize::filter::mim_density [dict get $spec kit]]}]
    dict set sizes cmult c_units [expr {max(1, round([dict get $targets capacitance] / $unit))}]

    # Sizes move IB3 and IB1 a little, so bias and size twice
    puts "size: bias sets for [llength $corners] corners"
    set start_sizes $sizes
    set settings [bias_sets $fits $targets $sizes $conditions]
    for {set round 0} {$round < 2} {incr round} {
        set sizes [size_floor $fits $targets $sizes $settings $corners]
        lassign [scale_matched $fits $targets $sizes $settings $corners] sizes -
        set sizes [source_feed $fits $targets $sizes $settings]
        puts "size: round [expr {$round + 1}], bias sets again"
        set settings [bias_sets $fits $targets $sizes $conditions]
    }
    foreach entry [dict get $targets matched] {
        lassign $entry cell width_key length_key
        set before [expr {[dict get $start_sizes $cell $width_key] * [dict get $start_sizes $cell $length_key]}]
        set after [expr {[dict get $sizes $cell $width_key] * [dict get $sizes $cell $length_key]}]
        puts [format "size: %s %s area times %.2f" $cell $width_key [expr {$after / $before}]]
    }
    set design [Design $sizes [dict get $targets resistance] [dict get $targets capacitance] $settings]

    puts "size: checks at every corner and bias set"
    set rows [checks $fits $design $corners $conditions [dict get $targets swing] [dict get $targets buffer_supply]]
    set worst [worst $rows]
    lassign [verdict $worst $pending] statuses failed stale
    puts [format "%-20s %10s %8s  %-14s %-14s %-8s %7s  %s" check worst limit status corner setting ref_mv where]
    dict for {check row} $worst {
        lassign $row - figure corner setting shift where
        lassign [dict get $limits $check] sense limit
        puts [format "%-20s %10.4g %8s  %-14s %-14s %-8s %7.0f  %s" $check $figure "$sense $limit" \
            [dict get $statuses $check] $corner $setting [expr {$shift * 1e3}] $where]
    }

    write $out $design $targets_path
    puts "size: wrote [file join $out sizes.tcl] and [file join $out bias.tcl]"
    if {[llength $stale]} {
        error "met checks still listed in $pending_path: [join [lmap check $stale {string cat size:cmult:$check}] {, }]"
    }
    if {[llength $failed]} {
        error "unmet checks: [join $failed {, }]"
    }
}

# Write the sizes and the bias sets
proc susize::size::write {out design targets_path} {
    file mkdir $out
    set generator "susize size cmult from $targets_path"
    set lines [list "# Multiplier sizes in um, written by $generator"]
    dict for {cell sizes} [dict get $design sizes] {
        lappend lines "$cell \{"
        dict for {key value} $sizes {
            lappend lines "    $key $value"
        }
        lappend lines "\}"
    }
    Save [file join $out sizes.tcl] $lines

    set lines [list "# Multiplier bias sets in A, written by $generator" \
        "resistance [dict get $design resistance]" "capacitance [dict get $design capacitance]" "settings \{"]
    dict for {setting bias} [dict get $design settings] {
        lappend lines "    $setting \{$bias\}"
    }
    lappend lines "\}"
    Save [file join $out bias.tcl] $lines
}

proc susize::size::Save {path lines} {
    set part $path.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $path
}
