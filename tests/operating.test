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
set stacks {sense_sink sense_replica_sink sense_loop_sink sense_loop_tail sense_follower sense_load
    gain_tail gain_pair gain_load gain_loop_sink gain_loop_tail out_tail out_pair out_source out_cascode out_sink
    bias_reference bias_cascode bias_well}
set names {lowest_below lowest lowest_above middle highest_below highest highest_above}
set shifts {-0.05 0.0 0.05 0.0 -0.05 0.0 0.05}
set points [lmap name $names shift $shifts {
    regexp {^[a-z]+} $name setting
    dict create name $name setting $setting shift $shift
}]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Judge a point whose stages sit at zero and whose stacks sit at 5 UT, with
# the given figures changed, at UT = 25 mV
set judged_stacks {gain_tail gain_pair out_tail out_pair sense_sink bias_well}
proc judged {changes} {
    set figures {stage1 0 stage2 0}
    foreach stack $::judged_stacks {
        dict set figures stack_$stack 0.125
    }
    set figures [dict merge $figures $changes]
    susize::operating::judge $figures $::judged_stacks 0.025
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

# Every stack, at and just past 4 UT
foreach stack $judged_stacks {
    test judge-$stack-at "$stack at 4 UT passes" -body {
        dict get [judged [list stack_$stack 0.1]] failures
    } -result {}
    test judge-$stack-past "$stack just below 4 UT fails" -body {
        dict get [judged [list stack_$stack 0.099975]] failures
    } -result [list "$stack is 3.999 UT, below 4 UT"]
}

test judge-every-stack {a stack outside the pairs is judged too, and is the least} -body {
    set judgement [judged {stack_sense_sink 0.025}]
    list [dict get $judgement failures] [dict get $judgement least]
} -result {{{sense_sink is 1.000 UT, below 4 UT}} {sense_sink 1.0}}

# Least stack, with unequal values in both orders
test least-first {the least stack is found when it comes first} -body {
    dict get [susize::operating::judge {stage1 0 stage2 0 stack_out_tail 0.1 stack_gain_tail 0.2
        stack_gain_pair 0.2 stack_out_pair 0.2} {out_tail gain_tail gain_pair out_pair} 0.025] least
} -result {out_tail 4.0}

test least-last {the least stack is found when it comes last} -body {
    dict get [susize::operating::judge {stage1 0 stage2 0 stack_gain_tail 0.2 stack_gain_pair 0.2
        stack_out_pair 0.2 stack_out_tail 0.1} {gain_tail gain_pair out_pair out_tail} 0.025] least
} -result {out_tail 4.0}

test judge-missing {a point without a stack it is judged on fails} -body {
    susize::operating::judge {stage1 0 stage2 0 stack_gain_tail 0.2 stack_gain_pair 0.2 stack_out_tail 0.2} \
        {gain_tail gain_pair out_tail out_pair} 0.025
} -returnCodes error -result {no stack_out_pair to judge}

test judge-garbled {a figure that is no number fails} -body {
    judged {stage2 0.0x1}
} -returnCodes error -result {stage2 is not a number: 0.0x1}

# Least point of each stack over rows, with unequal values in both orders
proc row {corner point setting shift out_tail bias_well} {
    dict create corner $corner point $point setting $setting shift $shift ut 0.025 \
        figures [dict create stack_out_tail $out_tail stack_bias_well $bias_well]
}

test least-stacks-first {each stack's least point is found when it comes first} -body {
    susize::operating::least_stacks [list [row ss_n40C_0v72 lowest_below lowest -0.05 0.1 0.3] \
        [row tt_027C_0v80 highest highest 0.0 0.2 0.2]] {out_tail bias_well}
} -result {out_tail {4.0 ss_n40C_0v72 lowest -0.05} bias_well {8.0 tt_027C_0v80 highest 0.0}}

test least-stacks-last {each stack's least point is found when it comes last} -body {
    susize::operating::least_stacks [list [row tt_027C_0v80 highest highest 0.0 0.2 0.2] \
        [row ss_n40C_0v72 highest_above highest 0.05 0.1 0.3]] {out_tail bias_well}
} -result {out_tail {4.0 ss_n40C_0v72 highest 0.05} bias_well {8.0 tt_027C_0v80 highest 0.0}}

test least-stacks-missing {a row without a stack fails} -body {
    susize::operating::least_stacks [list [row tt_027C_0v80 middle middle 0.0 0.2 0.2]] {out_tail out_pair}
} -returnCodes error -result {tt_027C_0v80 middle: no stack out_pair}

# Points of a corner
test points-order {REF moves by the swing at the lowest and highest sets only} -body {
    set bias [susize::operating::read_bias [file join $cases ideal bias.tcl]]
    lmap point [susize::operating::points [dict get $bias settings] 0.05] {
        list [dict get $point name] [dict get $point shift] [dict get $point ib1]
    }
} -result {{lowest_below -0.05 1e-9} {lowest 0.0 1e-9} {lowest_above 0.05 1e-9} {middle 0.0 2e-9} {highest_below -0.05 4e-9} {highest 0.0 4e-9} {highest_above 0.05 4e-9}}

test deck-values {each value of the deck's vectors is wrapped, so that ngspice keeps a negative one apart} -body {
    set bias [susize::operating::read_bias [file join $cases ideal bias.tcl]]
    set deck [susize::operating::deck "{header}\n{top}\n{p1}{n1}{n2}{p2}\n{stack_lines}\n{points}\n\
{ib1_values}\n{ib2_values}\n{ib3_values}\n{shift_values}" {} cmult \
        {p1 a n1 b n2 c p2 d stacks {sense_sink v(y)}} [susize::operating::points [dict get $bias settings] 0.05]]
    lindex [split $deck \n] end
} -result {(-0.05) (0.0) (0.05) (0.0) (-0.05) (0.0) (0.05)}

# Logs of a corner's run
test read-good {a complete run gives every figure of the seven points} -body {
    set result [susize::operating::read_run [file join $runs tt_027C_0v80 run.log] $stacks $points]
    list [dict keys $result] [dict size [dict get $result middle]] [dict get $result highest stack_out_pair]
} -result {{lowest_below lowest lowest_above middle highest_below highest highest_above} 28 3.619754e-01}

test read-shifted {a point with REF shifted keeps its own figures} -body {
    set result [susize::operating::read_run [file join $runs tt_027C_0v80 run.log] $stacks $points]
    lmap name {highest_below highest highest_above} {
        list [dict get $result $name ref_shift] [dict get $result $name stack_out_pair]
    }
} -result {{-5.00000e-02 4.118584e-01} {0.000000e+00 3.619754e-01} {5.000000e-02 3.164110e-01}}

test read-unshifted {a shifted point whose REF stayed at its level fails} -body {
    susize::operating::read_run [file join $runs unshifted run.log] $stacks $points
} -returnCodes error -result {highest_above: REF sits 0.0 mV from its level, not 50.0 mV}

test verdict-shifted {a stack short only with REF shifted fails at that point, and is its stack's least} -body {
    set collected [susize::operating::collect $runs shifted_low $stacks $points]
    set corner {name shifted_low process tt temp 27 vdd 0.8}
    set verdict [susize::operating::verdict [dict get $collected runs] [list $corner] $stacks $points]
    set least [dict get [susize::operating::least_stacks [dict get $verdict rows] $stacks] out_source]
    list [dict get $verdict failures] [format %.3f [lindex $least 0]] {*}[lrange $least 1 end]
} -result {{{shifted_low highest_above: out_source is 3.480 UT, below 4 UT}} 3.480 shifted_low highest 0.05}

test read-missing-shifted {a run that stops before a shifted point fails} -body {
    susize::operating::read_run [file join $runs missing_shifted run.log] $stacks $points
} -returnCodes error -result {highest_above: the run printed no figures}

test read-garbled-supply {a VDD current that is no number fails, naming its point} -body {
    susize::operating::read_run [file join $runs garbled_supply run.log] $stacks $points
} -returnCodes error -result {lowest_below: line 26: supply is not a number: 1.48x2201e-08}

test read-past-end {a run that indexed past the end of a vector fails} -body {
    susize::operating::read_run [file join $runs past_end run.log] $stacks $points
} -returnCodes error -result {line 237: ngspice indexed past a vector: Warning: upper limit 7 should be 6}

test read-nonconverged {a run whose operating point came from the transient fallback fails} -body {
    susize::operating::read_run [file join $runs nonconverged run.log] $stacks $points
} -returnCodes error -result {lowest_below: ngspice did not converge: Note: Transient op started}

test check-log-transient {the shared ngspice log check also refuses the transient fallback} -body {
    package require susize::spice
    susize::spice::check_log [file join $runs nonconverged op-lowest]
} -match glob -result {ngspice did not converge: Note: Transient op started}

test read-nonconverged-middle {a failed solution is named by its point} -body {
    susize::operating::read_run [file join $runs nonconverged_middle run.log] $stacks $points
} -returnCodes error -result {middle: ngspice did not converge: Note: Transient op started}

test read-garbled {a figure that is no number fails, naming its point} -body {
    susize::operating::read_run [file join $runs garbled run.log] $stacks $points
} -returnCodes error -result {highest: line 229: stack_out_pair is not a number: 3.61x9754e-01}

test read-missing-figure {a figure that a point did not print fails} -body {
    susize::operating::read_run [file join $runs missing_figure run.log] $stacks $points
} -returnCodes error -result {middle: the run printed no stack_gain_tail}

test read-missing-messages {a point without its solution's messages fails} -body {
    susize::operating::read_run [file join $runs missing_messages run.log] $stacks $points
} -returnCodes error -match glob -result {highest: no operating-point messages at *missing_messages/op-highest}

test collect-missing-corner {a corner without a run fails, and the others are read} -body {
    set collected [susize::operating::collect $runs {tt_027C_0v80 ss_n40C_0v72} $stacks $points]
    list [dict keys [dict get $collected runs]] [dict get $collected failures]
} -match glob -result {tt_027C_0v80 {{ss_n40C_0v72: no ngspice log at *ss_n40C_0v72/run.log}}}

test collect-point {a failure inside a run names its corner and point} -body {
    dict get [susize::operating::collect $runs {missing_figure} $stacks $points] failures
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

# Probes and the swing
test probes-committed {the committed probes give the stages and every stack of the folded multiplier} -body {
    set probes [susize::operating::read_probes [file join $root designs cmult probes.tcl]]
    list [dict get $probes p1] [dict get $probes n1] [dict get $probes n2] [dict get $probes p2] \
        [expr {[dict keys [dict get $probes stacks]] eq [list {*}$stacks]}]
} -result {xdut.p1 xdut.n1 xdut.n2 xdut.p2 1}

test probes-stage {a stage that is not the difference of two nodes fails} -body {
    susize::operating::probes {nodeset {} stage1 {v(a)} stage2 {v(b)-v(c)} stacks {out_tail v(s)}}
} -returnCodes error -result {stage1 must be the difference of two node voltages, v(A)-v(B), not v(a)}

foreach {name message} {
    no_stacks.tcl {no stacks entry}
    garbled_guess.tcl {the guess of xdut.xg.vg is not a number: 0.6x}
    not_dict.tcl {stacks is not a dict of name and expression}
    nosuch.tcl {no such probes file}
} {
    test probes-[file rootname $name] "a probes file with [file rootname $name] fails" -body {
        susize::operating::read_probes [file join $cases probes $name]
    } -returnCodes error -match glob -result "*$name: $message"
}

test swing-committed {the swing of REF comes from the multiplier's targets} -body {
    susize::operating::read_swing [file join $root designs cmult targets.tcl]
} -result 0.05

foreach {name message} {
    garbled.tcl {swing 0.05x is not a positive number}
    no_swing.tcl {no swing entry}
} {
    test swing-[file rootname $name] "a targets file with [file rootname $name] fails" -body {
        susize::operating::read_swing [file join $cases targets $name]
    } -returnCodes error -match glob -result "*$name: $message"
}

# Cells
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

# The deck on the ideal multiplier at tt_027C_0v80, where UT = 25.865 mV,
# with a swing of 50 mV. By hand, X less REF is IB1 times 2R = 20 Mohm: 20,
# 40 and 80 mV. P1 less N1 is IB2 times 10 Mohm: 10, 20 and 30 mV. N2 less
# P2 is -20 mV. VDD carries 0.8 V over 80 Mohm, 10 nA. gain_pair is REF less
# 20 mV less 0.2 V: 130, 180 and 230 mV with REF 50 mV low, at its level and
# 50 mV high. out_tail is 0.1 V, 3.866 UT, and sense_sink 0.05 V, 1.933 UT.
proc ideal_run {} {
    global cases scratch root runs_done
    if {[info exists runs_done]} {
        return $runs_done
    }
    set folder [file join $cases ideal]
    set probes [susize::operating::read_probes [file join $folder probes.tcl]]
    set bias [susize::operating::read_bias [file join $folder bias.tcl]]
    set points [susize::operating::points [dict get $bias settings] 0.05]
    set corner {name tt_027C_0v80 process tt temp 27 vdd 0.8}
    set header [susize::operating::header $corner [susize::spice::library sky130] $folder \
        [susize::operating::cells $folder cmult] [dict get $bias resistance] $points [dict get $probes nodeset]]
    set handle [open [file join $root benches operating op.sp]]
    set template [read $handle]
    close $handle
    set job [dict create name ideal dir [file join $scratch ideal tt_027C_0v80] \
        deck [susize::operating::deck $template $header cmult $probes $points]]
    set results [susize::spice::pool [list $job] 1]
    if {[dict get $results ideal] ne "ok"} {
        error "ideal: [dict get $results ideal]"
    }
    set stacks [dict keys [dict get $probes stacks]]
    set collected [susize::operating::collect [file join $scratch ideal] tt_027C_0v80 $stacks $points]
    if {[dict get $collected failures] ne ""} {
        error [dict get $collected failures]
    }
    set runs_done [susize::operating::verdict [dict get $collected runs] [list $corner] $stacks $points]
    return $runs_done
}

proc ideal_figure {name} {
    lmap row [dict get [ideal_run] rows] {dict get $row figures $name}
}

test ideal-x {X less REF follows IB1 through 2R at each point} -body {
    lmap value [ideal_figure x_ref] expected {0.02 0.02 0.02 0.04 0.08 0.08 0.08} {near $value $expected 1e-3}
} -result {1 1 1 1 1 1 1}

test ideal-stages {the stage differences keep their signs} -body {
    list {*}[lmap value [ideal_figure stage1] expected {0.01 0.01 0.01 0.02 0.03 0.03 0.03} {near $value $expected 1e-3}] \
        {*}[lmap value [ideal_figure stage2] {near $value -0.02 1e-3}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test ideal-supply {the VDD current is the 10 nA that leaves VDD at each point} -body {
    lmap value [ideal_figure supply] {near $value 10e-9 1e-3}
} -result {1 1 1 1 1 1 1}

test ideal-shift {REF moves by the swing, and a stack on REF moves with it} -body {
    list [ideal_figure ref_shift] \
        {*}[lmap value [ideal_figure stack_gain_pair] expected {0.13 0.18 0.23 0.18 0.13 0.18 0.23} {near $value $expected 1e-3}]
} -result {{-5.00000e-02 0.000000e+00 5.000000e-02 0.000000e+00 -5.00000e-02 0.000000e+00 5.000000e-02} 1 1 1 1 1 1 1}

test ideal-verdict {the stacks below 4 UT fail at each point and the least stack is named} -body {
    set verdict [ideal_run]
    list [llength [dict get $verdict failures]] [lrange [dict get $verdict failures] 0 1] \
        [lsort -unique [lmap row [dict get $verdict rows] {
            lassign [dict get $row least] where margin
            list $where [format %.3f $margin]
        }]]
} -result {14 {{tt_027C_0v80 lowest_below: out_tail is 3.866 UT, below 4 UT} {tt_027C_0v80 lowest_below: sense_sink is 1.933 UT, below 4 UT}} {{sense_sink 1.933}}}

# The bench on the sized multiplier at every corner, every cell of the
# committed sizes written into the scratch folder, with WORKERS workers when
# the environment sets it
proc bench_run {} {
    global root scratch bench_done
    if {[info exists bench_done]} {
        return $bench_done
    }
    set sizes [file join $root designs cmult sizes.tcl]
    set cells [file join $scratch cells]
    if {[catch {
        foreach cell [dict keys [susize::cell::read_sizes $sizes]] {
            susize::cell::write $cell $sizes [file join $root cells] [file join $cells $cell.spice]
        }
    } message]} {
        set bench_done [list 1 "operating: the cells of $sizes were not written: $message"]
        puts [lindex $bench_done 1]
        return $bench_done
    }
    set command [list tclsh benches/operating/run.tcl --cells $cells --out [file join $scratch bench]]
    if {[info exists ::env(WORKERS)]} {
        lappend command --workers $::env(WORKERS)
    }
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command 2>@1} output options]
    cd $here
    puts $output
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set bench_done [list $code $output]
    return $bench_done
}

test operating-table {the bench prints a row for every corner and point and a verdict} -body {
    lassign [bench_run] code output
    set rows [regexp -all -line {^[a-z]{2}_n?\d+C_\dv\d\d +(lowest|middle|highest) +-?\d+\.\d\d } $output]
    list $rows [regexp -line {^operating: (PASS|FAIL), .* of 21 corners} $output]
} -result {147 1}

test operating-pass {every stage and stack of the sized multiplier is inside its range at every corner} -body {
    lindex [bench_run] 0
} -result 0

# The bench's VDD current at one point against the model's, within 3 %
test operating-supply {the VDD current at tt_027C_0v80, highest, REF at its level, is the model's} -body {
    package require susize::model
    set output [lindex [bench_run] 1]
    set log [file join $scratch bench run tt_027C_0v80 run.log]
    if {![file readable $log]} {
        error "no bench run to read: [lindex [split $output \n] end]"
    }
    set probes [susize::operating::read_probes [file join $root designs cmult probes.tcl]]
    set bias [susize::operating::read_bias [file join $root designs cmult bias.tcl]]
    set swing [susize::operating::read_swing [file join $root designs cmult targets.tcl]]
    set run [susize::operating::read_run $log \
        [dict keys [dict get $probes stacks]] [susize::operating::points [dict get $bias settings] $swing]]
    set simulated [dict get $run highest supply]
    set fits [susize::fit::read [file join $root models sky130A.fits.tcl]]
    set design [susize::model::read_design [file join $root designs cmult sizes.tcl] [file join $root designs cmult bias.tcl]]
    set predicted [dict get [susize::model::predict $fits $design tt_027C_0v80 highest] supply_a]
    puts "operating-supply: bench [format %.3f [expr {$simulated * 1e9}]] nA, model [format %.3f [expr {$predicted * 1e9}]] nA"
    near $simulated $predicted 0.03
} -result 1

cleanupTests
