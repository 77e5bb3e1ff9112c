# Multiplier sizing tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::size
set cases [file join $root tests cases model]
set scratch [makeDirectory size-scratch]
set fits [susize::fit::read [file join $cases fits.tcl]]
set well_fits [susize::fit::read [file join $cases fits-well.tcl]]
set design [susize::model::read_design [file join $root designs cmult study-sizes.tcl] [file join $cases bias.tcl]]
set ut 0.025

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Each check just inside and just past its limit
puts "size: limits of every check"

test limits-table {the checks and their limits} -body {
    set susize::size::limits
} -result {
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

set limit_cases {
    shift_mv 24.99 25.01
    headroom_ut 4.001 3.999
    stack_ut 4.001 3.999
    stage_nut 1.999 2.001
    junction_ratio 0.0999 0.1001
    mirror_error 0.0499 0.0501
    r_k_go1 0.0499 0.0501
    margin_deg 45.01 44.99
    source_ratio 1.501 1.499
    floor_ratio 10.01 9.99
    filter_supply_na 49.99 50.01
    fc_filter_lowest_hz 1.999 2.001
    fc_filter_highest_hz 40.01 39.99
}
foreach {check inside past} $limit_cases {
    test limit-$check "$check at $inside is met and at $past is not" -body {
        list [susize::size::met [list $check $inside c s 0 w]] [susize::size::met [list $check $past c s 0 w]]
    } -result {1 0}
}

# Worst rows in both orders
puts "size: worst rows"
proc rows_with {check first second} {
    set rows {}
    dict for {name -} $susize::size::limits {
        if {$name ne $check} {
            lappend rows [list $name 1.0 tt setting 0 other]
        }
    }
    lappend rows [list $check $first cornerA lowest 0 a] [list $check $second cornerB highest 0 b]
    return $rows
}

# The past figure of each check is its worse one
foreach {check inside past} $limit_cases {
    test worst-$check-both-orders "the worse $check row is the worst, whichever comes first" -body {
        set one [dict get [susize::size::worst [rows_with $check $past $inside]] $check]
        set two [dict get [susize::size::worst [rows_with $check $inside $past]] $check]
        list [lindex $one 1] [lindex $one 2] [lindex $two 1] [lindex $two 2]
    } -result [list $past cornerA $past cornerB]
}

test worst-missing-check {rows without the highest set's filter cut-off fail} -body {
    susize::size::worst [lsearch -all -inline -not -index 0 [rows_with shift_mv 1 2] fc_filter_highest_hz]
} -returnCodes error -match glob -result {*fc_filter_highest_hz gave no figure*}

test worst-partial {rows of some checks alone give their worst when completeness is not asked} -body {
    set worst [susize::size::worst {{shift_mv 12 a lowest 0 x} {shift_mv 30 b lowest 0 x}} 0]
    list [dict keys $worst] [lindex [dict get $worst shift_mv] 1]
} -result {shift_mv 30}

test worst-garbled-figure {a figure that is no number fails} -body {
    susize::size::worst [rows_with shift_mv 1 nan?]
} -returnCodes error -match glob -result {*has no number*}

test worst-unknown-check {an unknown check fails} -body {
    susize::size::worst [list {supply_na 1 tt lowest 0 x}]
} -returnCodes error -result {unknown check supply_na}

# Figures by hand
puts "size: figures by hand"

test mirror-error-hand {a diode at 3 UT loses e^-3 of its current, 5.24 % of the copy} -body {
    format %.4f [susize::size::mirror_error 0.075 0.025]
} -result 0.0524

test mirror-error-dead {a diode at zero VGS has no ratio, and fails its limit} -body {
    set error [susize::size::mirror_error 0 0.025]
    list $error [susize::size::met [list mirror_error $error c s 0 w]]
} -result {Inf 0}

# The mismatch current into X is checked by hand in the model tests
test shift-hand {the shift is 3 sigma of the current into X and k times the junction current, across 2R} -body {
    set shift [susize::size::ShiftFigure [dict create resistance 20e6] [dict create current 1e-10] \
        [dict create k 40 junction_a 1e-14]]
    near $shift [expr {(3 * 1e-10 + 40 * 1e-14) * 40e6 * 1e3}] 1e-12
} -result 1

test third-mirrors-hand {the reference diode at 3 UT and the nfet mirror diode at 4 UT, by hand} -body {
    set rows [susize::size::ThirdMirrors [dict create ut 0.025 fold [dict create reference_vsg 0.075 f1 0.1]]]
    list [lindex $rows 0] [format %.4f [lindex $rows 1]] [lindex $rows 2] \
        [near [lindex $rows 3] [expr {exp(-4) / (1 - exp(-4))}] 1e-12]
} -result {{third OTA pfet reference diode} 0.0524 {third OTA nfet mirror diode} 1}

# Return the fold's devices on the leaky, body-biased fits, the well at a
# forward bias
proc fold_devices {forward} {
    set devices {}
    foreach {name body w l count} {
        source well 5.2 10 4
        reference well 2.6 10 8
        cascode dtmos 0.42 8.7 1
        cascode_diode dtmos 0.42 15 1
        top well 0.42 20 4
        clamp dtmos 0.42 20 1
    } {
        set device [susize::model::device $::well_fits tt_027C_0v80 pfet $body $w $l $count]
        if {$body eq "well"} {
            set device [susize::model::with_forward $device $forward]
        }
        dict set devices $name $device
    }
    return $devices
}

# The fitted floor is 0.1 pA at VGS = 0, 0.2 pA a square for W 4 L 8 and
# 1.9 pA a square for W 0.42 L 8, raised in the well by exp(gain forward/(n
# UT)) with n = 1.5 and a gain of 0.25 at W 4 um and 0.2 at W 0.42 um
test floors-hand {each pfet's current density over its floor, by hand} -body {
    set small [dict create devices [fold_devices 0.3] \
        currents [dict create source 4e-9 feed_reference 1e-9 folded 1.5e-9 feed_cascode 0.9e-9] \
        fold [dict create clamp_current 0.7e-9]]
    set wide [expr {2e-13 * exp(0.25 * 0.3 / (1.5 * $ut))}]
    set narrow [expr {1e-13 * 8 / 0.42}]
    set hand [dict create \
        "third OTA pfet source" [expr {4e-9 / (5.2 / 40) / $wide}] \
        "third OTA pfet reference" [expr {1e-9 / (2.6 / 80) / $wide}] \
        "third OTA pfet cascode" [expr {1.5e-9 / (0.42 / 8.7) / $narrow}] \
        "third OTA pfet cascode_diode" [expr {0.9e-9 / (0.42 / 15) / $narrow}] \
        "third OTA pfet top" [expr {0.9e-9 / (0.42 / 80) / ($narrow * exp(0.2 * 0.3 / (1.5 * $ut)))}] \
        "third OTA pfet clamp" [expr {0.7e-9 / (0.42 / 20) / $narrow}]]
    set rows [susize::size::Floors $small]
    set result [list [expr {[llength $rows] / 2}]]
    foreach {name figure} $rows {
        lappend result [near $figure [dict get $hand $name] 1e-9]
    }
    return $result
} -result {6 1 1 1 1 1 1}

# The junctions of fits-well.tcl: 0.5 pA at 0.25 V for W 4 um and 1 pA at
# 0.30 V for W 0.42 um, scaled by width and by exp(dV/UT)
test junctions-hand {the cascodes', the cascode diode's and the well's junction ratios, by hand} -body {
    set small [dict create devices [fold_devices 0.35] \
        currents [dict create source 4e-9 feed_reference 1e-9 feed_cascode 0.9e-9 cascode_junction 2e-11 folded 1.5e-9] \
        fold [dict create forward 0.35 pc_drop 0.45 top_drop 0.1]]
    set diode [expr {1e-12 * exp((0.35 - 0.30) / $ut)}]
    # Every diffusion of a stack counts: seven in a side's four-device units,
    # fifteen in the eight-device reference, seven in the top stack
    set well [expr {2 * 7 * 5e-13 * 5.2 / 4 * exp(0.1 / $ut) + 15 * 5e-13 * 2.6 / 4 * exp(0.1 / $ut) + 7 * 1e-12 * exp(0.05 / $ut)}]
    set rows [susize::size::Junctions $small]
    list [lindex $rows 0] [near [lindex $rows 1] [expr {2e-11 / 1.5e-9}] 1e-9] \
        [lindex $rows 2] [near [lindex $rows 3] [expr {$diode / 0.9e-9}] 1e-9] \
        [lindex $rows 4] [near [lindex $rows 5] [expr {$well / (2 * 4e-9 + 1e-9 + 0.9e-9)}] 1e-9]
} -result {{third OTA cascode junctions on the folded current} 1 {cascode diode junction on its feed} 1 {well NW junctions on its devices' channel current} 1}

test tie {the fold bias's reference takes the sources' unit, and nothing else moves} -body {
    set sizes [dict get $design sizes]
    dict set sizes ota_out w_source 3.1
    dict set sizes ota_out l_source 12
    set tied [susize::size::Tie $sizes]
    set others [expr {[dict remove [dict get $tied fold_bias] w_source l_source] \
        eq [dict remove [dict get $sizes fold_bias] w_source l_source]}]
    list [dict get $tied fold_bias w_source] [dict get $tied fold_bias l_source] $others \
        [expr {[dict remove $tied fold_bias] eq [dict remove $sizes fold_bias]}]
} -result {3.1 12 1 1}

# Targets and inputs
puts "size: targets, fits and the pending list"
set targets_text [join [list \
    "start [file join $root designs cmult study-sizes.tcl]" \
    "chosen {ota_out {w_cascode 0.42}}" \
    "resistance 20e6" \
    "capacitance 15e-12" \
    "corner tt_027C_0v80" \
    "cutoff_hz {lowest 2 middle 15 highest 40}" \
    "cutoff_margin 0.1" \
    "x1_least 2.0" \
    "ib2 0.2e-9" \
    "swing 0.05" \
    "shift_target 0.95" \
    "floor_target 0.5" \
    "source_ratio 1.6" \
    "buffer_supply 10e-9" \
    "floor {{cmult w_bias1 l_bias1} {ota_sense w_sink l_sink}}" \
    "matched {{ota_gain w_pair l_pair density} {ota_out w_nref l_nref free}}"] \n]

proc targets {{from {}} {to {}}} {
    set text $::targets_text
    if {$from ne ""} {
        if {[string first $from $text] < 0} {
            error "the test targets hold no $from"
        }
        set text [string map [list $from $to] $text]
    }
    susize::size::read_targets [scratch_file targets-[incr ::targets_count].tcl $text]
}
set targets_count 0

test targets-read {the targets file reads, with the new keys} -body {
    set targets [targets]
    list [dict get $targets corner] [dict get $targets chosen] [dict get $targets cutoff_margin] \
        [dict get $targets source_ratio] [dict get $targets buffer_supply]
} -result {tt_027C_0v80 {ota_out {w_cascode 0.42}} 0.1 1.6 10e-9}

test targets-missing-key {targets without x1_least fail} -body {
    targets "x1_least 2.0" ""
} -returnCodes error -match glob -result {*no x1_least}

test targets-missing-buffer {targets without buffer_supply fail} -body {
    targets "buffer_supply 10e-9" ""
} -returnCodes error -match glob -result {*no buffer_supply}

test targets-garbled-chosen {chosen sizes that are no dict fail} -body {
    targets "chosen {ota_out {w_cascode 0.42}}" "chosen {ota_out {w_cascode 0.42} fold_bias}"
} -returnCodes error -match glob -result {*chosen is not a dict of cell to sizes}

test targets-garbled-chosen-cell {a cell's chosen sizes that are no dict fail} -body {
    targets "chosen {ota_out {w_cascode 0.42}}" "chosen {ota_out {w_cascode}}"
} -returnCodes error -match glob -result {*chosen sizes of ota_out are not a dict}

test targets-garbled-ratio {a source ratio that is no number fails} -body {
    targets "source_ratio 1.6" "source_ratio 1.6x"
} -returnCodes error -match glob -result {*source_ratio must be a positive number*}

test targets-garbled-margin {a cut-off margin of zero fails} -body {
    targets "cutoff_margin 0.1" "cutoff_margin 0"
} -returnCodes error -match glob -result {*cutoff_margin must be a positive number*}

test targets-garbled-cutoff {a cut-off that is no number fails} -body {
    targets {highest 40} {highest fast}
} -returnCodes error -match glob -result {*cutoff_hz highest must be a positive number*}

test targets-garbled-matched {a matched entry that is neither free nor density fails} -body {
    targets {w_nref l_nref free} {w_nref l_nref loose}
} -returnCodes error -match glob -result {*is not a cell, a width key, a length key and free or density}

test targets-garbled-floor {a floor entry without its length key fails} -body {
    targets {{ota_sense w_sink l_sink}} {{ota_sense w_sink}}
} -returnCodes error -match glob -result {*is not a cell, a width key and a length key}

test targets-share-past-one {a share of a limit above 1 fails} -body {
    targets {floor_target 0.5} {floor_target 1.5}
} -returnCodes error -match glob -result {*floor_target is a fraction of its limit*}

puts "size: the floor-bound mirror, the matched areas and the reference's feed"

test floor-widest {the floor-bound mirror takes 20 um and the widest width within its share} -body {
    set sized [susize::size::size_floor $fits [targets] [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}]
    set width [dict get $sized cmult w_bias1]
    # The synthetic corner's threshold keeps the error far below its share,
    # so the width stops at the search's last step
    list [dict get $sized cmult l_bias1] [dict get $sized ota_sense l_sink] \
        [expr {$width == [dict get $sized ota_sense w_sink]}] $width
} -result {20 20 1 8.40}

test floor-too-leaky {a floor that no width meets fails} -body {
    set leaky $fits
    dict for {name fit} [dict get $fits tt_027C_0v80] {
        dict set leaky tt_027C_0v80 $name vt0 -0.3
    }
    susize::size::size_floor $leaky [targets] [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}
} -returnCodes error -match glob -result {*misses its floor share even at W 0.42 um*}

test scale-grows-to-goal {matched areas grow until the 3 sigma shift meets its share, and the fold bias follows the sources} -body {
    set all {{ota_sense w_load l_load density} {ota_gain w_pair l_pair density} {ota_gain w_load l_load density}
        {ota_out w_pair l_pair density} {ota_out w_source l_source density} {ota_out w_nref l_nref free}
        {ota_out w_nout l_nout free}}
    set targets [targets {shift_target 0.95} {shift_target 0.6}]
    dict set targets matched $all
    set before [susize::size::WorstShift $fits $targets [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}]
    lassign [susize::size::scale_matched $fits $targets [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}] sized -
    set after [susize::size::WorstShift $fits $targets $sized [dict get $design settings] {tt_027C_0v80}]
    set pair [expr {[dict get $sized ota_gain w_pair] / [dict get $sized ota_gain l_pair]}]
    puts "size: shift [format %.2f $before] mV before, [format %.2f $after] mV after"
    list [expr {$before > 15}] [expr {$after <= 15.0 * 1.01}] [expr {$after < $before}] \
        [expr {abs($pair / (16.0 / 2) - 1) < 0.01}] \
        [expr {[dict get $sized fold_bias w_source] == [dict get $sized ota_out w_source]}] \
        [expr {[dict get $sized fold_bias l_source] == [dict get $sized ota_out l_source]}] \
        [expr {[dict get $sized ota_out l_source] > 10}]
} -result {1 1 1 1 1 1 1}

test scale-met-stays {sizes whose shift meets its share are kept} -body {
    lassign [susize::size::scale_matched $fits [targets] [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}] sized factors
    list [expr {$sized eq [dict get $design sizes]}] [lsort -unique [dict values $factors]]
} -result {1 1.0}

# Return the folded sources over the third pair's branch current at the
# target corner, middle set
proc source_ratio {sizes} {
    set op [susize::model::operating $::fits [dict replace $::design sizes $sizes] tt_027C_0v80 0.8 middle]
    expr {[dict get $op currents source] / [dict get $op currents i3]}
}

# The reference feed starts at W 1 um, where the sources carry 1.55 times
# the pair's branch
test source-feed {the reference's feed reaches the sources' ratio, and one step narrower misses it} -body {
    set sizes [susize::size::source_feed $fits [targets] [dict get $design sizes] [dict get $design settings]]
    set width [dict get $sizes fold_bias w_feed_reference]
    set narrower $sizes
    dict set narrower fold_bias w_feed_reference [format %.2f [expr {$width - 0.01}]]
    set ratio [source_ratio $sizes]
    puts "size: feed W $width um, sources [format %.4f $ratio] times the pair's branch"
    list [expr {$ratio >= 1.6}] [expr {$ratio < 1.6 * 1.02}] [expr {[source_ratio $narrower] < 1.6}] \
        [expr {[dict remove $sizes fold_bias] eq [dict remove [dict get $design sizes] fold_bias]}]
} -result {1 1 1 1}

# Bias sets on the synthetic corner
puts "size: bias sets and the filter's cut-offs"

# Return the design with a set of bias sets
proc biased {settings} {
    dict replace $::design settings $settings
}

# Here k = IB3/IB1 without the losses and x1 = Gm1 k R_T = IB3 R_T/(2 n UT)
# with the follower's n = 1.05, so IB3 = 2 n UT x1/R_T; at -40 C R_T is
# 1.17196 R, so IB3 = 4.48 nA, rounded up to 0.1 nA (5.3 nA with R itself)
test bias-hand {IB3 gives the least x1 with R at the corner's temperature, and IB1 each set's filter cut-off} -body {
    set settings [susize::size::bias_sets $fits [targets] [dict get $design sizes] {tt_027C_0v80 {vdd 0.8 temp -40}}]
    set ib3 [dict get $settings middle ib3]
    set hand [expr {2 * 1.05 * $ut * 2.0 / (1.17196 * 20e6)}]
    set cutoffs [lmap setting {lowest middle highest} {
        susize::model::filter_cutoff $fits [biased $settings] tt_027C_0v80 $setting -40
    }]
    puts "size: IB3 $ib3 A, cut-offs [lmap fc $cutoffs {format %.4g $fc}] Hz"
    list $ib3 [expr {$ib3 >= $hand && $ib3 < $hand + 1e-10}] \
        [near [lindex $cutoffs 0] [expr {2 / 1.1}] 0.005] [near [lindex $cutoffs 1] 15 0.005] \
        [near [lindex $cutoffs 2] [expr {40 * 1.1}] 0.005] \
        [lsort -unique [lmap setting {lowest middle highest} {dict get $settings $setting ib2}]]
} -result {4.5e-09 1 1 1 1 0.2e-9}

# The same fits under a second, colder corner name: R_T is larger there, so
# x1 is least at 27 C (IB3 5.3 nA, against 4.5 nA from -40 C), the lowest
# set's cut-off is highest at 27 C and the highest set's lowest at -40 C
set two_fits [dict replace $fits tt_n40C_0v80 [dict get $fits tt_027C_0v80]]
foreach {order conditions} {
    warm-first {tt_027C_0v80 {vdd 0.8 temp 27} tt_n40C_0v80 {vdd 0.8 temp -40}}
    cold-first {tt_n40C_0v80 {vdd 0.8 temp -40} tt_027C_0v80 {vdd 0.8 temp 27}}
} {
    test bias-corners-$order "the least x1 and the binding cut-offs are found over both corners, $order" -body {
        set settings [susize::size::bias_sets $two_fits [targets] [dict get $design sizes] $conditions]
        set fc [dict create]
        foreach {corner temp} {tt_027C_0v80 27 tt_n40C_0v80 -40} {
            foreach setting {lowest highest} {
                dict set fc $corner $setting [susize::model::filter_cutoff $two_fits [biased $settings] $corner $setting $temp]
            }
        }
        list [dict get $settings lowest ib3] \
            [near [dict get $fc tt_027C_0v80 lowest] [expr {2 / 1.1}] 0.005] \
            [expr {[dict get $fc tt_n40C_0v80 lowest] < [dict get $fc tt_027C_0v80 lowest]}] \
            [near [dict get $fc tt_n40C_0v80 highest] 44 0.005] \
            [expr {[dict get $fc tt_027C_0v80 highest] > [dict get $fc tt_n40C_0v80 highest]}]
    } -result {5.3e-09 1 1 1 1}
}

# At 25 C, the kit's nominal temperature, R_T is R
test bias-on-step {an IB3 that falls on a whole step stays on it} -body {
    # With 21 MOhm, IB3 = 2 n UT x1/R = 5.0 nA by hand, which the model gives a
    # few parts in 1e7 above
    set targets [targets {resistance 20e6} {resistance 21e6}]
    set settings [susize::size::bias_sets $fits $targets [dict get $design sizes] {tt_027C_0v80 {vdd 0.8 temp 25}}]
    dict get $settings lowest ib3
} -result 5e-09

test round-step {a value on a step or a thousandth of a step above stays on it, a tenth of a step either side rounds up} -body {
    lmap value {5e-9 4.9e-9 5.0001e-9 4.99e-9 5.01e-9} {
        susize::size::Round $value 1e-10
    }
} -result {5e-09 4.9e-09 5e-09 5e-09 5.1e-09}

test bias-target-corner {a target corner outside the specification fails} -body {
    susize::size::bias_sets $fits [targets] [dict get $design sizes] {ss_n40C_0v72 {vdd 0.72 temp -40}}
} -returnCodes error -match glob -result {*is not a corner of the specification}

# Every check at the synthetic corner taken as hot, the bias sets of the
# model tests; IB3 = 5 nA, so each feed is IB3 times its width over 5 um
puts "size: checks at one corner"
set hot_rows [susize::size::checks $fits $design {tt_027C_0v80} {tt_027C_0v80 {vdd 0.8 temp 85}} 0.05 10e-9]

# Return the figure of a check's row at a set, the first when several
proc figure {rows check setting} {
    foreach row $rows {
        if {[lindex $row 0] eq $check && [lindex $row 3] eq $setting} {
            return [lindex $row 1]
        }
    }
    error "no $check row at $setting"
}

test checks-complete {a hot corner gives a row of every check} -body {
    lsort [dict keys [susize::size::worst $hot_rows]]
} -result [lsort [dict keys $susize::size::limits]]

test checks-supply-hand {the filter's VDD current is two multipliers' own, one fold bias and the buffer, by hand} -body {
    set op [susize::model::operating $fits $design tt_027C_0v80 0.8 lowest]
    set source [dict get $op currents source]
    # Follower, replica and loop replica at I1 = 50 pA, two loop amplifiers,
    # the second tail and its replica at 0.2 nA each, and both sides' sources
    set own [expr {3 * 0.05e-9 + 4 * 0.2e-9 + 2 * $source}]
    set shared [expr {5e-9 * (1.0 + 0.9 + 0.7) / 5}]
    list [near [figure $hot_rows filter_supply_na lowest] [expr {(2 * $own + $shared + 10e-9) * 1e9}] 1e-9] \
        [near [figure $hot_rows source_ratio lowest] [expr {$source / 2.5e-9}] 1e-9]
} -result {1 1}

# At 85 C, R_T = 0.86152 R
test checks-filter-hand {R k go1 and the cut-offs take R at the corner's temperature} -body {
    set k [dict get [susize::model::small_signal $fits $design tt_027C_0v80 lowest] k]
    list [near [figure $hot_rows r_k_go1 lowest] [expr {0.86152 * 20e6 * $k * 0.05e-9 / 1e6}] 1e-5] \
        [near [figure $hot_rows fc_filter_lowest_hz lowest] \
            [susize::model::filter_cutoff $fits $design tt_027C_0v80 lowest 85] 1e-12] \
        [near [figure $hot_rows fc_filter_highest_hz highest] \
            [susize::model::filter_cutoff $fits $design tt_027C_0v80 highest 85] 1e-12]
} -result {1 1 1}

test checks-cold {a corner below 85 C gives no junction or floor rows, so its checks are incomplete} -body {
    set rows [susize::size::checks $fits $design {tt_027C_0v80} {tt_027C_0v80 {vdd 0.8 temp 27}} 0.05 10e-9]
    list [llength [lsearch -all -index 0 $rows junction_ratio]] [llength [lsearch -all -index 0 $rows floor_ratio]] \
        [catch {susize::size::worst $rows} message] $message
} -result {0 0 1 {check junction_ratio gave no figure}}

# Runs of the whole sizing that must stop before they write
puts "size: runs that fail"

# Write the synthetic corner under every corner name of the limits file
proc every_corner_fits {} {
    set path [file join $::scratch every-corner-fits.tcl]
    set spec [susize::spec::read [file join $::root signoff lowpass.limits.toml]]
    set handle [open $path w]
    puts $handle "# The synthetic corner of tests/cases/model/fits.tcl under every corner name, written by size.test"
    foreach corner [susize::spec::corners $spec] {
        puts $handle [list [dict get $corner name] [dict get $::fits tt_027C_0v80]]
    }
    close $handle
    return $path
}

test run-missing-corner {fits that lack a corner of the limits file fail, and write nothing} -body {
    set out [file join $::scratch out1]
    set code [catch {susize::size::run [scratch_file targets.tcl $targets_text] [file join $cases fits.tcl] \
        [file join $root signoff lowpass.limits.toml] $out {}} message]
    list $code [string match {*no fits for corner*} $message] [file exists $out]
} -result {1 1 0}

test run-chosen-key {a chosen size that the cell does not have fails, and writes nothing} -body {
    set out [file join $::scratch out3]
    set text [string map {{chosen {ota_out {w_cascode 0.42}}} {chosen {ota_out {w_ref 4}}}} $targets_text]
    set code [catch {susize::size::run [scratch_file targets-key.tcl $text] [every_corner_fits] \
        [file join $root signoff lowpass.limits.toml] $out {}} message]
    list $code [string match {*chosen size ota_out w_ref is not a size of the cell} $message] [file exists $out]
} -result {1 1 0}

test run-chosen-cell {chosen sizes of a cell that the multiplier does not have fail, and write nothing} -body {
    set out [file join $::scratch out4]
    set text [string map {{chosen {ota_out {w_cascode 0.42}}} {chosen {ota_out_mirror {w_ref 4}}}} $targets_text]
    set code [catch {susize::size::run [scratch_file targets-cell.tcl $text] [every_corner_fits] \
        [file join $root signoff lowpass.limits.toml] $out {}} message]
    list $code [string match {*chosen sizes for ota_out_mirror, which the multiplier does not have} $message] \
        [file exists $out]
} -result {1 1 0}

test pending-keys {the pending list's sizing rows are read} -body {
    set path [scratch_file pending "# list\nsize:cmult:stack_ut   reason\nlowpass:spec:area  reason\nsize:cmult:headroom_ut reason\n"]
    susize::size::pending_keys $path
} -result {stack_ut headroom_ut}

test verdict-pending {an unmet listed check passes, an unmet unlisted one fails, and a met listed one is stale} -body {
    set worst [dict create \
        stack_ut {stack_ut 1.5 c lowest 0 out_pair} \
        headroom_ut {headroom_ut 1.0 c highest -0.05 sense_sink} \
        shift_mv {shift_mv 20 c lowest 0 x}]
    lassign [susize::size::verdict $worst {stack_ut shift_mv}] statuses failed stale
    list [dict get $statuses stack_ut] [dict get $statuses headroom_ut] [dict get $statuses shift_mv] $failed $stale
} -result {{unmet, listed} UNMET {met, listed} headroom_ut shift_mv}

test pending-missing {a pending list that is missing fails} -body {
    susize::size::pending_keys [file join $::scratch none]
} -returnCodes error -match glob -result {*no such pending list}

test write-read-back {written sizes and bias sets read back as a design} -body {
    set out [file join $::scratch out2]
    susize::size::write $out $design targets.tcl
    set back [susize::model::read_design [file join $out sizes.tcl] [file join $out bias.tcl]]
    set same 1
    dict for {cell sizes} [dict get $design sizes] {
        if {[dict get $back sizes $cell] != $sizes} {
            set same 0
        }
    }
    list $same [dict get $back settings lowest ib3] [dict get $back resistance]
} -result {1 5e-9 20e6}

cleanupTests
