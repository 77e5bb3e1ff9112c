# Multiplier study tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::study
set cases [file join $root tests cases study]
set scratch [makeDirectory study-scratch]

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

# Statistics
test statistics-hand {mean, sigma and span of 1, 2, 3 by hand} -body {
    set result [susize::study::statistics {1 2 3}]
    list [dict get $result mean] [dict get $result sigma] [format %.4f [dict get $result span]] [dict get $result worst]
} -result {2.0 1.0 5.0000 3}

test statistics-negative {the span takes the mean's magnitude and the worst the largest magnitude} -body {
    set result [susize::study::statistics {-1 -2 -3}]
    list [dict get $result mean] [format %.4f [dict get $result span]] [dict get $result worst]
} -result {-2.0 5.0000 3}

test statistics-one {one sample fails} -body {
    susize::study::statistics {1}
} -returnCodes error -result {statistics need at least 2 samples, not 1}

# Least stack margin, picked in both orders
test least-first {the least margin is found when it comes first} -body {
    susize::study::least_margin {tail 0.05 pair 0.2} 0.025
} -result {tail 2.0}

test least-last {the least margin is found when it comes last} -body {
    susize::study::least_margin {pair 0.2 tail 0.05} 0.025
} -result {tail 2.0}

test least-none {no stack fails} -body {
    susize::study::least_margin {} 0.025
} -returnCodes error -result {no stack voltages to compare}

# Checks, at and just past each limit
foreach {name at past} {
    shift_mv 25 25.01
    stack_ut 4 3.99
    junction_ratio 0.1 0.1001
    stage_ut 2 2.001
    r_k_go1 0.05 0.0501
    phase_margin_deg 45 44.9
    settle_ratio 0.1 0.1001
    copy_error 0.05 0.0501
} {
    test check-$name-at "$name at its limit passes" -body {
        lindex [dict get [susize::study::checks [list $name $at]] $name] 2
    } -result 1
    test check-$name-past "$name just past its limit fails" -body {
        lindex [dict get [susize::study::checks [list $name $past]] $name] 2
    } -result 0
}

test check-unknown {a figure with no limit fails} -body {
    susize::study::checks {gain_db 3}
} -returnCodes error -result {no limit for the figure gain_db}

test check-word {a figure that is no number fails} -body {
    susize::study::checks {shift_mv big}
} -returnCodes error -result {shift_mv is not a number: big}

# Figures printed by ngspice
test figures-read {printed figures are collected in order} -body {
    susize::study::read_figures [scratch_file good.log "Circuit: * test\nk = 1.5e+02\nmeas_x            =  3\nk = 2.0e+02\n"]
} -result {k {1.5e+02 2.0e+02}}

test figures-garbled {a figure that is no number fails} -body {
    susize::study::read_figures [scratch_file garbled.log "k = 1.5e+0x2\n"]
} -returnCodes error -match glob -result {*garbled.log:1: k is not a number: 1.5e+0x2}

test figures-nan {a figure that is nan fails} -body {
    susize::study::read_figures [scratch_file nan.log "k = nan\n"]
} -returnCodes error -match glob -result {*nan.log: ngspice error: k = nan}

test figures-error {an ngspice error in the log fails} -body {
    susize::study::read_figures [scratch_file error.log "Error: measure  k  when(WHEN) : out of interval\n"]
} -returnCodes error -match glob -result {*error.log: ngspice error: Error: measure*}

test figures-missing {a missing log fails} -body {
    susize::study::read_figures [file join $scratch nosuch.log]
} -returnCodes error -match glob -result {*no ngspice log at*}

test values-count {a figure printed the wrong number of times fails} -body {
    susize::study::values {k {1 2}} k 3
} -returnCodes error -result {the run printed k 2 times, not 3}

test values-missing {a figure that was never printed fails} -body {
    susize::study::values {k {1 2}} fc_hz 2
} -returnCodes error -result {the run printed no fc_hz}

# Areas, through the hierarchy: 3 MIM units of 100 um2, and two inner cells
# of 2 x 4 + 2 x 0.42 x 10 = 16.4 um2 each
test areas-hand {gate and MIM areas agree with the hand sums} -body {
    lmap value [susize::study::areas $cases top] {format %.2f $value}
} -result {32.80 300.00}

test areas-no-width {a transistor without a width fails} -body {
    susize::study::areas $cases nowidth
} -returnCodes error -match glob -result {*without a numeric W*}

test areas-missing {a missing cell fails} -body {
    susize::study::areas $cases nosuch
} -returnCodes error -match glob -result {*no such cell netlist}

# Study files
test config-project {the project's study file reads} -body {
    dict keys [dict get [susize::study::read_config [file join $root designs cmult study.tcl]] candidates]
} -result {cmult cmult_mirror cmult_plan}

test config-missing-key {a candidate without its stacks fails} -body {
    set text [string map {"stacks \{\n            above" "heaps \{\n            above"} \
        [read [open [file join $cases study.tcl]]]]
    susize::study::read_config [scratch_file nostacks.tcl $text]
} -returnCodes error -match glob -result {*candidate ideal has no stacks}

test config-order {settings out of order fail} -body {
    set text [string map {"lowest \{ib1 1e-9" "highest \{ib1 1e-9" "highest \{ib1 1e-9 ib2 1e-9 ib3 5e-9\}\n        \}\n        nodeset \{\}\n        gm1 \{1e-9\}\n        stage1 \{v" "lowest \{ib1 1e-9 ib2 1e-9 ib3 5e-9\}\n        \}\n        nodeset \{\}\n        gm1 \{1e-9\}\n        stage1 \{v"} \
        [read [open [file join $cases study.tcl]]]]
    susize::study::read_config [scratch_file order.tcl $text]
} -returnCodes error -match glob -result {*must have the settings lowest, middle and highest in that order}

test config-missing {a missing study file fails} -body {
    susize::study::read_config [file join $scratch nosuch.tcl]
} -returnCodes error -match glob -result {*no such study file}

test header-no-cell {a cell netlist that is not built fails} -body {
    set config [susize::study::read_config [file join $cases study.tcl]]
    susize::study::header $config ideal {name tt process tt temp 27 vdd 0.8} /models.lib $scratch lowest 0
} -returnCodes error -match glob -result {*ideal.spice: no such cell netlist*}

# Run a study deck on an ideal network once and return its figures
proc ideal_run {candidate deck {setting lowest}} {
    global cases scratch runs
    if {[info exists runs] && [dict exists $runs $candidate $deck]} {
        return [dict get $runs $candidate $deck]
    }
    set config [susize::study::read_config [file join $cases study.tcl]]
    set corner {name tt_027C_0v80 process tt temp 27 vdd 0.8}
    set header [susize::study::header $config $candidate $corner [susize::spice::library sky130] \
        $cases $setting 0]
    set handle [open [file join $::root benches study $deck.sp]]
    set template [read $handle]
    close $handle
    set name $candidate-$deck
    set results [susize::spice::pool [list [dict create name $name dir [file join $scratch $name] \
        deck [susize::study::deck $template $config $candidate $header]]] 1]
    if {[dict get $results $name] ne "ok"} {
        error "$name: [dict get $results $name]"
    }
    set figures [susize::study::read_figures [file join $scratch $name run.log]]
    dict set runs $candidate $deck $figures
    return $figures
}

# By hand, at f = Gm1/(20 pi C) the base branch keeps 1/(1 + 0.01) and the
# multiplied branch Re 1/((1 + 0.1j)(1 + 0.0796j)) = 0.976 of their
# capacitance, so C_eq/C - 1 = 0.990 + 100 (0.976) - 1 = 97.6.
test ideal-k {k from the admittance agrees with the hand figure within 1 %} -body {
    set figures [ideal_run ideal response]
    set k [lindex [dict get $figures k] 0]
    set fc [lindex [dict get $figures fc_hz] 0]
    list [near $k 97.6 0.01] [near [expr {2 * acos(-1) * $fc * $k * 20e6 * 10e-12}] 1 1e-3]
} -result {1 1}

# By hand, |T| = 2 u/sqrt(1 + u^2)/sqrt(1 + v^2) with u = f/15.9 Hz and
# v = f/20 Hz crosses 1 near 28.6 Hz, where the phase is 90 - 60.9 - 55.0 =
# -25.9 degrees, so the margin is 154 degrees.
test ideal-phase-margin {the loop's upper crossing and margin agree with the hand figures} -body {
    set figures [ideal_run ideal response]
    list [near [lindex [dict get $figures f_cross] 0] 28.6 0.03] \
        [expr {abs([lindex [dict get $figures pm_deg] 0] - 154.1) < 2}]
} -result {1 1}

test ideal-feedback {R k go1 agrees with 20 Mohm times 100 times 10 pS} -body {
    near [lindex [dict get [ideal_run ideal feedback] r_k_go1] 0] 0.02 0.03
} -result 1

test ideal-step-damped {a stable network settles, with a ratio far below 0.1} -body {
    expr {[lindex [dict get [ideal_run ideal step] settle_ratio] 0] < 0.01}
} -result 1

test ideal-step-growing {a growing loop leaves a ratio above 1} -body {
    expr {[lindex [dict get [ideal_run growing step] settle_ratio] 0] > 1}
} -result 1

# The stacks follow REF in order. X follows REF with a gain of 1 + 2 R k go1
# = 1.04, so VDD - X falls by 52 mV for each 50 mV step of REF.
test ideal-headroom-order {stack voltages are printed for REF below, at and above its level} -body {
    set figures [ideal_run ideal headroom]
    lassign [dict get $figures stack_above] below at above
    list [lmap value [dict get $figures ref_offset] {format %.2f $value}] \
        [near [expr {$below - $at}] 0.052 0.03] [near [expr {$at - $above}] 0.052 0.03]
} -result {{-0.05 0.00 0.05} 1 1}

cleanupTests
