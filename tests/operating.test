# Operating point bench tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::operating
set cases [file join $root tests cases operating]
set runs [file join $cases runs]
set scratch [makeDirectory operating-scratch]
set stacks {sense_sink sense_replica_sink sense_loop_sink sense_follower sense_loop_tail gain_tail gain_pair
    gain_loop_sink gain_loop_tail out_tail out_pair out_source out_sink out_mirror}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Judge a point whose stages sit at zero and whose stacks sit at 5 UT, with
# the given figures changed, at UT = 25 mV
proc judged {changes} {
    set figures {stage1 0 stage2 0 stack_gain_tail 0.125 stack_gain_pair 0.125 stack_out_tail 0.125
        stack_out_pair 0.125 stack_sense_sink 0.125}
    set figures [dict merge $figures $changes]
    susize::operating::judge $figures {gain_tail gain_pair out_tail out_pair sense_sink} 0.025
}

# Stage ranges, at and just past 2 UT on both sides
foreach stage {stage1 stage2} {
    test judge-$stage-at "$stage at 2 UT passes" -body {
        dict get [judged [list $stage 0.05]] failures
    } -result {}
    test judge-$stage-at-negative "$stage at -2 UT passes" -body {
        dict get [judged [list $stage -0.05]] failures
    } -result {}
    test judge-$stage-past "$stage just past 2 UT fails" -body {
        dict get [judged [list $stage 0.050025]] failures
    } -result [list "$stage is 2.001 UT, outside ±2 UT"]
    test judge-$stage-past-negative "$stage just past -2 UT fails" -body {
        dict get [judged [list $stage -0.050025]] failures
    } -result [list "$stage is -2.001 UT, outside ±2 UT"]
}

# Next pairs' tails and pairs, at and just past 4 UT
foreach stack {gain_tail gain_pair out_tail out_pair} {
    test judge-$stack-at "$stack at 4 UT passes" -body {
        dict get [judged [list stack_$stack 0.1]] failures
    } -result {}
    test judge-$stack-past "$stack just below 4 UT fails" -body {
        dict get [judged [list stack_$stack 0.099975]] failures
    } -result [list "$stack is 3.999 UT, below 4 UT"]
}

test judge-unjudged {a stack outside the next pairs is not judged, and is the least} -body {
    set judgement [judged {stack_sense_sink 0.025}]
    list [dict get $judgement failures] [dict get $judgement least]
} -result {{} {sense_sink 1.0}}

# Least stack, with unequal values in both orders
test least-first {the least stack is found when it comes first} -body {
    dict get [susize::operating::judge {stage1 0 stage2 0 stack_out_tail 0.1 stack_gain_tail 0.2
        stack_gain_pair 0.2 stack_out_pair 0.2} {out_tail gain_tail gain_pair out_pair} 0.025] least
} -result {out_tail 4.0}

test least-last {the least stack is found when it comes last} -body {
    dict get [susize::operating::judge {stage1 0 stage2 0 stack_gain_tail 0.2 stack_gain_pair 0.2
        stack_out_pair 0.2 stack_out_tail 0.1} {gain_tail gain_pair out_pair out_tail} 0.025] least
} -result {out_tail 4.0}

test judge-missing {a point without a judged stack fails} -body {
    susize::operating::judge {stage1 0 stage2 0 stack_gain_tail 0.2 stack_gain_pair 0.2 stack_out_tail 0.2} \
        {gain_tail gain_pair out_tail} 0.025
} -returnCodes error -result {no stack out_pair to judge}

test judge-garbled {a figure that is no number fails} -body {
    judged {stage2 0.0x1}
} -returnCodes error -result {stage2 is not a number: 0.0x1}

# Logs of a corner's run
test read-good {a complete run gives every figure of the three settings} -body {
    set result [susize::operating::read_run [file join $runs tt_027C_0v80 run.log] $stacks]
    list [dict keys $result] [dict size [dict get $result middle]] [dict get $result highest stack_out_pair]
} -result {{lowest middle highest} 21 1.787903e-01}

test read-nonconverged {a run whose operating point came from the transient fallback fails} -body {
    susize::operating::read_run [file join $runs nonconverged run.log] $stacks
} -returnCodes error -result {lowest: ngspice did not converge: Note: Transient op started}

test check-log-transient {the shared ngspice log check also refuses the transient fallback} -body {
    package require susize::spice
    susize::spice::check_log [file join $runs nonconverged op-lowest]
} -match glob -result {ngspice did not converge: Note: Transient op started}

test read-nonconverged-middle {a failed solution is named by its setting} -body {
    susize::operating::read_run [file join $runs nonconverged_middle run.log] $stacks
} -returnCodes error -result {middle: ngspice did not converge: Note: Transient op started}

test read-garbled {a figure that is no number fails, naming its setting} -body {
    susize::operating::read_run [file join $runs garbled run.log] $stacks
} -returnCodes error -result {highest: line 97: stack_out_pair is not a number: 1.78x903e-01}

test read-missing-figure {a figure that a setting did not print fails} -body {
    susize::operating::read_run [file join $runs missing_figure run.log] $stacks
} -returnCodes error -result {middle: the run printed no stack_gain_tail}

test read-missing-messages {a setting without its solution's messages fails} -body {
    susize::operating::read_run [file join $runs missing_messages run.log] $stacks
} -returnCodes error -match glob -result {highest: no operating-point messages at *missing_messages/op-highest}

test collect-missing-corner {a corner without a run fails, and the others are read} -body {
    set collected [susize::operating::collect $runs {tt_027C_0v80 ss_n40C_0v72} $stacks]
    list [dict keys [dict get $collected runs]] [dict get $collected failures]
} -match glob -result {tt_027C_0v80 {{ss_n40C_0v72: no ngspice log at *ss_n40C_0v72/run.log}}}

test collect-setting {a failure inside a run names its corner and setting} -body {
    dict get [susize::operating::collect $runs {missing_figure} $stacks] failures
} -result {{missing_figure middle: the run printed no stack_gain_tail}}

# Bias files
test bias-good {the bias file gives the resistance and the three settings} -body {
    set bias [susize::operating::read_bias [file join $cases ideal bias.tcl]]
    list [dict get $bias resistance] [dict keys [dict get $bias settings]] [dict get $bias settings highest ib1]
} -result {10e6 {lowest middle highest} 4e-9}

foreach {name message} {
    no_resistance.tcl {no resistance entry}
    order.tcl {settings must hold lowest, middle, highest in that order}
    garbled.tcl {setting middle: ib1 0.14x-9 is not a positive number}
    no_current.tcl {setting highest has no ib3}
    nosuch.tcl {no such bias file}
} {
    test bias-[file rootname $name] "a bias file with [file rootname $name] fails" -body {
        susize::operating::read_bias [file join $cases bias $name]
    } -returnCodes error -match glob -result "*$name: $message"
}

# Probes and cells
test probes-stage {a stage that is not the difference of two nodes fails} -body {
    susize::operating::probes {nodeset {} stage1 {v(a)} stage2 {v(b)-v(c)} stacks {}}
} -returnCodes error -result {stage1 must be the difference of two node voltages, v(A)-v(B), not v(a)}

test probes-stack {a candidate without a judged stack fails} -body {
    susize::operating::probes {nodeset {} stage1 {v(a)-v(b)} stage2 {v(b)-v(c)}
        stacks {gain_tail v(s) gain_pair v(s) out_tail v(s)}}
} -returnCodes error -result {the candidate has no stack out_pair}

test cells-order {the cells of a hierarchy come after the cells they instantiate} -body {
    susize::operating::cells [file join $cases ideal] cmult
} -result {ideal_stage cmult}

test cells-missing {a subcircuit without its netlist fails} -body {
    susize::operating::cells [file join $cases ideal] nosuch
} -returnCodes error -match glob -result {*ideal/nosuch.spice: no such cell netlist}

test cells-stale {a netlist that the sizes no longer write fails} -body {
    set sizes [file join $root designs cmult study-sizes.tcl]
    set built [file join $scratch built]
    susize::cell::write cm_amp $sizes [file join $root cells] [file join $built cm_amp.spice]
    susize::operating::check_cells $built cm_amp $sizes [file join $root cells] [file join $scratch check]
    set handle [open [file join $built cm_amp.spice]]
    set text [read $handle]
    close $handle
    set handle [open [file join $built cm_amp.spice] w]
    puts -nonewline $handle [string map {W=8 W=9} $text]
    close $handle
    susize::operating::check_cells $built cm_amp $sizes [file join $root cells] [file join $scratch check]
} -returnCodes error -match glob -result {*built/cm_amp.spice was not written from *study-sizes.tcl; rebuild it with susize cell cm_amp *}

# The deck on the ideal multiplier at tt_027C_0v80, where UT = 25.865 mV.
# By hand, X less REF is IB1 times 2R = 20 Mohm: 20, 40 and 80 mV. P1 less N1
# is IB2 times 10 Mohm: 10, 20 and 30 mV. N2 less P2 is -20 mV. out_tail
# is 0.1 V, 3.866 UT, and sense_sink 0.05 V, 1.933 UT.
proc ideal_run {} {
    global cases scratch root runs_done
    if {[info exists runs_done]} {
        return $runs_done
    }
    set folder [file join $cases ideal]
    set probes [susize::operating::probes [susize::cell::read_dict [file join $folder candidate.tcl] "candidate" "keys"]]
    set bias [susize::operating::read_bias [file join $folder bias.tcl]]
    set corner {name tt_027C_0v80 process tt temp 27 vdd 0.8}
    set header [susize::operating::header $corner [susize::spice::library sky130] $folder \
        [susize::operating::cells $folder cmult] [dict get $bias resistance] [dict get $bias settings] \
        [dict get $probes nodeset]]
    set handle [open [file join $root benches operating op.sp]]
    set template [read $handle]
    close $handle
    set job [dict create name ideal dir [file join $scratch ideal tt_027C_0v80] \
        deck [susize::operating::deck $template $header cmult $probes [dict get $bias settings]]]
    set results [susize::spice::pool [list $job] 1]
    if {[dict get $results ideal] ne "ok"} {
        error "ideal: [dict get $results ideal]"
    }
    set stacks [dict keys [dict get $probes stacks]]
    set collected [susize::operating::collect [file join $scratch ideal] tt_027C_0v80 $stacks]
    if {[dict get $collected failures] ne ""} {
        error [dict get $collected failures]
    }
    set runs_done [susize::operating::verdict [dict get $collected runs] [list $corner] $stacks]
    return $runs_done
}

proc ideal_figure {name} {
    lmap row [dict get [ideal_run] rows] {dict get $row figures $name}
}

test ideal-x {X less REF follows IB1 through 2R at each setting} -body {
    lmap value [ideal_figure x_ref] expected {0.02 0.04 0.08} {near $value $expected 1e-3}
} -result {1 1 1}

test ideal-stages {the stage differences keep their signs} -body {
    list {*}[lmap value [ideal_figure stage1] expected {0.01 0.02 0.03} {near $value $expected 1e-3}] \
        {*}[lmap value [ideal_figure stage2] {near $value -0.02 1e-3}]
} -result {1 1 1 1 1 1}

test ideal-verdict {the tail below 4 UT fails at each setting and the least stack is named} -body {
    set verdict [ideal_run]
    list [dict get $verdict failures] [lmap row [dict get $verdict rows] {
        lassign [dict get $row least] where margin
        list $where [format %.3f $margin]
    }]
} -result {{{tt_027C_0v80 lowest: out_tail is 3.866 UT, below 4 UT} {tt_027C_0v80 middle: out_tail is 3.866 UT, below 4 UT} {tt_027C_0v80 highest: out_tail is 3.866 UT, below 4 UT}} {{sense_sink 1.933} {sense_sink 1.933} {sense_sink 1.933}}}

# The bench on the sized multiplier at every corner
proc bench_run {} {
    global root scratch bench_done
    if {[info exists bench_done]} {
        return $bench_done
    }
    set sizes [file join $root designs cmult sizes.tcl]
    set cells [file join $scratch cells]
    foreach cell {cm_amp ota_sense ota_gain ota_out cmult} {
        susize::cell::write $cell $sizes [file join $root cells] [file join $cells $cell.spice]
    }
    set here [pwd]
    cd $root
    set status [catch {exec tclsh benches/operating/run.tcl --cells $cells 2>@1} output options]
    cd $here
    puts $output
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set bench_done [list $code $output]
    return $bench_done
}

test operating-table {the bench prints a row for every corner and setting and a verdict} -body {
    lassign [bench_run] code output
    set rows [regexp -all -line {^[a-z]{2}_n?\d+C_\dv\d\d +(lowest|middle|highest) } $output]
    list $rows [regexp -line {^operating: (PASS|FAIL), .* of 21 corners} $output]
} -result {63 1}

test operating-pass {every stage of the sized multiplier is inside its range at every corner} -body {
    lindex [bench_run] 0
} -result 0

cleanupTests
