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
set design [susize::model::read_design [file join $root designs cmult study-sizes.tcl] [file join $cases bias.tcl]]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Each check just inside and just past its limit
puts "size: limits of every check"
foreach {check inside past} {
    shift_mv 24.99 25.01
    supply_na 14.99 15.01
    headroom_ut 4.001 3.999
    stack_ut 4.001 3.999
    stage_nut 1.999 2.001
    junction_ratio 0.0999 0.1001
    mirror_error 0.0499 0.0501
    r_k_go1 0.0499 0.0501
    margin_deg 45.01 44.99
} {
    test limit-$check "$check at $inside is met and at $past is not" -body {
        list [susize::size::met [list $check $inside c s 0 w]] [susize::size::met [list $check $past c s 0 w]]
    } -result {1 0}
}

# Worst rows in both orders
puts "size: worst rows"
proc rows_with {check first second} {
    set rows {}
    dict for {name -} $susize::size::limits {
        lappend rows [list $name 1.0 tt setting 0 other]
    }
    lappend rows [list $check $first cornerA lowest 0 a] [list $check $second cornerB highest 0 b]
    return $rows
}

test worst-max-both-orders {the larger shift is the worst, whichever comes first} -body {
    set one [dict get [susize::size::worst [rows_with shift_mv 30 12]] shift_mv]
    set two [dict get [susize::size::worst [rows_with shift_mv 12 30]] shift_mv]
    list [lindex $one 1] [lindex $one 2] [lindex $two 1] [lindex $two 2]
} -result {30 cornerA 30 cornerB}

test worst-min-both-orders {the smaller stack margin is the worst, whichever comes first} -body {
    set one [dict get [susize::size::worst [rows_with stack_ut 0.5 6]] stack_ut]
    set two [dict get [susize::size::worst [rows_with stack_ut 6 0.5]] stack_ut]
    list [lindex $one 1] [lindex $one 2] [lindex $two 1] [lindex $two 2]
} -result {0.5 cornerA 0.5 cornerB}

test worst-missing-check {rows without a phase margin fail} -body {
    susize::size::worst [lrange [rows_with shift_mv 1 2] 0 end-3]
} -returnCodes error -match glob -result {*gave no figure*}

test worst-partial {rows of some checks alone give their worst when completeness is not asked} -body {
    set worst [susize::size::worst {{shift_mv 12 a lowest 0 x} {shift_mv 30 b lowest 0 x}} 0]
    list [dict keys $worst] [lindex [dict get $worst shift_mv] 1]
} -result {shift_mv 30}

test worst-garbled-figure {a figure that is no number fails} -body {
    susize::size::worst [rows_with shift_mv 1 nan?]
} -returnCodes error -match glob -result {*has no number*}

test worst-unknown-check {an unknown check fails} -body {
    susize::size::worst [list {noise_mv 1 tt lowest 0 x}]
} -returnCodes error -result {unknown check noise_mv}

# Figures by hand
puts "size: figures by hand"

test mirror-error-hand {a diode at 3 UT loses e^-3 of its current, 5.24 % of the copy} -body {
    format %.4f [susize::size::mirror_error 0.075 0.025]
} -result 0.0524

test mirror-error-dead {a diode at zero VGS has no ratio, and fails its limit} -body {
    set error [susize::size::mirror_error 0 0.025]
    list $error [susize::size::met [list mirror_error $error c s 0 w]]
} -result {Inf 0}

test shift-hand {3 sigma of the current into X from the matched pairs, by hand} -body {
    # Every sigma is 5 mV um over the root of the area; n = 1.25 and UT = 25 mV
    set mismatch [susize::model::mismatch $fits $design tt_027C_0v80 lowest]
    set sizes [dict get $design sizes]
    set area [list apply {{cell w l count} {
        expr {[dict get $::design sizes $cell $w] * [dict get $::design sizes $cell $l] * $count}}}]
    # The first OTA's loads are two-device stacks
    set load [expr {0.005 / sqrt([{*}$area ota_sense w_load l_load 2])}]
    set sink [expr {0.005 / sqrt([{*}$area ota_sense w_sink l_sink 3])}]
    set pair2 [expr {0.005 / sqrt([{*}$area ota_gain w_pair l_pair 1])}]
    set load2 [expr {0.005 / sqrt([{*}$area ota_gain w_load l_load 1])}]
    set pair3 [expr {0.005 / sqrt([{*}$area ota_out w_pair l_pair 1])}]
    set pmirror [expr {0.005 / sqrt([{*}$area ota_out w_ref l_ref 2])}]
    set nmirror [expr {0.005 / sqrt([{*}$area ota_out w_nref l_nref 2])}]
    set stage1 [expr {sqrt(2 * ($load ** 2 + $sink ** 2))}]
    set stage2 [expr {sqrt($stage1 ** 2 + 2 * $pair2 ** 2 + 2 * $load2 ** 2)}]
    set gm3 [expr {2.5e-9 / (1.25 * 0.025)}]
    set current [expr {sqrt($gm3 ** 2 * ($stage2 ** 2 + 2 * $pair3 ** 2) \
        + 2.5e-9 ** 2 * (4 * ($pmirror / (1.2 * 0.025)) ** 2 + 2 * ($nmirror / (1.25 * 0.025)) ** 2))}]
    list [expr {abs([dict get $mismatch stage1] / $stage1 - 1) < 1e-3}] \
        [expr {abs([dict get $mismatch stage2] / $stage2 - 1) < 1e-3}] \
        [expr {abs([dict get $mismatch current] / $current - 1) < 1e-3}]
} -result {1 1 1}

# Targets and inputs
puts "size: targets, fits and the pending list"
set targets_text [join {
    "start designs/cmult/study-sizes.tcl"
    "resistance 20e6"
    "capacitance 15e-12"
    "corner tt_027C_0v80"
    "cutoff_hz {lowest 2.35 middle 15 highest 94}"
    "x1_least 2.0"
    "ib2 0.2e-9"
    "swing 0.05"
    "shift_target 0.95"
    "floor_target 0.5"
    "floor {{cmult w_bias1 l_bias1} {ota_sense w_sink l_sink}}"
    "matched {{ota_gain w_pair l_pair density} {ota_out w_nref l_nref free}}"
} \n]

test targets-read {the targets file reads} -body {
    dict get [susize::size::read_targets [scratch_file targets.tcl $targets_text]] corner
} -result tt_027C_0v80

test targets-missing-key {targets without x1_least fail} -body {
    set text [join [lsearch -all -inline -not [split $targets_text \n] x1_least*] \n]
    susize::size::read_targets [scratch_file targets1.tcl $text]
} -returnCodes error -match glob -result {*no x1_least}

test targets-garbled-cutoff {a cut-off that is no number fails} -body {
    set text [string map {{highest 94} {highest fast}} $targets_text]
    susize::size::read_targets [scratch_file targets2.tcl $text]
} -returnCodes error -match glob -result {*cutoff_hz highest must be a positive number*}

test targets-garbled-matched {a matched entry that is neither free nor density fails} -body {
    set text [string map {{w_nref l_nref free} {w_nref l_nref loose}} $targets_text]
    susize::size::read_targets [scratch_file targets3.tcl $text]
} -returnCodes error -match glob -result {*is not a cell, a width key, a length key and free or density}

test targets-garbled-floor {a floor entry without its length key fails} -body {
    set text [string map {{{ota_sense w_sink l_sink}} {{ota_sense w_sink}}} $targets_text]
    susize::size::read_targets [scratch_file targets4.tcl $text]
} -returnCodes error -match glob -result {*is not a cell, a width key and a length key}

test targets-share-past-one {a share of a limit above 1 fails} -body {
    set text [string map {{floor_target 0.5} {floor_target 1.5}} $targets_text]
    susize::size::read_targets [scratch_file targets5.tcl $text]
} -returnCodes error -match glob -result {*floor_target is a fraction of its limit*}

test floor-widest {the floor-bound mirror takes 20 um and the widest width within its share} -body {
    set targets [susize::size::read_targets [scratch_file targets.tcl $targets_text]]
    set sized [susize::size::size_floor $fits $targets [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}]
    set width [dict get $sized cmult w_bias1]
    set goal 0.025
    # One step wider must pass the share; the synthetic corner's threshold keeps
    # the error far below it, so the width stops at the search's last step
    list [dict get $sized cmult l_bias1] [dict get $sized ota_sense l_sink] \
        [expr {$width == [dict get $sized ota_sense w_sink]}] $width
} -result {20 20 1 8.40}

test floor-too-leaky {a floor that no width meets fails} -body {
    set leaky $fits
    dict for {name fit} [dict get $fits tt_027C_0v80] {
        dict set leaky tt_027C_0v80 $name vt0 -0.3
    }
    set targets [susize::size::read_targets [scratch_file targets.tcl $targets_text]]
    susize::size::size_floor $leaky $targets [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}
} -returnCodes error -match glob -result {*misses its floor share even at W 0.42 um*}

test scale-grows-to-goal {matched areas grow until the 3 sigma shift meets its share} -body {
    set all {matched {{ota_sense w_load l_load free} {ota_gain w_pair l_pair density} {ota_gain w_load l_load free}
        {ota_out w_pair l_pair free} {ota_out w_ref l_ref free} {ota_out w_out l_out free}
        {ota_out w_nref l_nref free} {ota_out w_nout l_nout free}}}
    set tight [string map {{shift_target 0.95} {shift_target 0.8}} $targets_text]
    set tight [regsub {matched \{.*\}} $tight $all]
    set targets [susize::size::read_targets [scratch_file targets6.tcl $tight]]
    set before [susize::size::WorstShift $fits $targets [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}]
    lassign [susize::size::scale_matched $fits $targets [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}] sized -
    set after [susize::size::WorstShift $fits $targets $sized [dict get $design settings] {tt_027C_0v80}]
    set pair [expr {[dict get $sized ota_gain w_pair] / [dict get $sized ota_gain l_pair]}]
    puts "size: shift [format %.2f $before] mV before, [format %.2f $after] mV after"
    list [expr {$before > 20}] [expr {$after <= 20.0 * 1.01}] [expr {$after < $before}] \
        [expr {abs($pair / (16.0 / 4) - 1) < 0.01}]
} -result {1 1 1 1}

test scale-met-stays {sizes whose shift meets its share are kept} -body {
    set targets [susize::size::read_targets [scratch_file targets.tcl $targets_text]]
    lassign [susize::size::scale_matched $fits $targets [dict get $design sizes] [dict get $design settings] {tt_027C_0v80}] sized factors
    list [expr {$sized eq [dict get $design sizes]}] [lsort -unique [dict values $factors]]
} -result {1 1.0}

test bias-hand {IB1 of each set gives its cut-off at the target corner, IB3 the least x1} -body {
    set targets [susize::size::read_targets [scratch_file targets.tcl $targets_text]]
    set settings [susize::size::bias_sets $fits $targets [dict get $design sizes] {tt_027C_0v80}]
    # Here k = IB3/IB1 and x1 = Gm1 k R = IB3 R/(2 n UT) with the follower's
    # n = 1.05, so IB3 = 2 n UT x1/R = 5.25 nA, rounded up to 0.1 nA
    set ib3 [dict get $settings lowest ib3]
    set k [expr {1 / (2 * acos(-1) * 2.35 * 20e6 * 15e-12)}]
    list $ib3 [expr {abs([dict get $settings lowest ib1] / ($ib3 / $k) - 1) < 0.01}]
} -result {5.3e-09 1}

test bias-target-corner {a target corner outside the specification fails} -body {
    set targets [susize::size::read_targets [scratch_file targets.tcl $targets_text]]
    susize::size::bias_sets $fits $targets [dict get $design sizes] {ss_n40C_0v72}
} -returnCodes error -match glob -result {*is not a corner of the specification}

test run-missing-corner {fits that lack a corner of the limits file fail, and write nothing} -body {
    set out [file join $::scratch out1]
    set code [catch {susize::size::run [scratch_file targets.tcl $targets_text] [file join $cases fits.tcl] \
        [file join $root signoff lowpass.limits.toml] $out {}} message]
    list $code [string match {*no fits for corner*} $message] [file exists $out]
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
