# Multiplier study runs
# Usage: tclsh benches/study/run.tcl OUT.md (from the project root, as make study does)

if {$argc != 1} {
    puts stderr "usage: tclsh benches/study/run.tcl OUT.md"
    exit 2
}
set out [lindex $argv 0]
lappend auto_path [file join [pwd] susize lib]
package require susize::study

set config [susize::study::read_config designs/cmult/study.tcl]
set spec [susize::spec::read signoff/lowpass.limits.toml]
set library [susize::spice::library [dict get $spec kit]]
set corners {}
foreach corner [susize::spec::corners $spec] {
    dict set corners [dict get $corner name] $corner
}
set workers [exec nproc]
# Keep the cells that make study wrote under build/study/cells
set folder [file join build study run]
file delete -force $folder

# Read a deck template
proc template {name} {
    set handle [open [file join benches study $name.sp]]
    set text [read $handle]
    close $handle
    return $text
}

# Queue one run
proc queue {candidate deck corner setting mismatch} {
    global config corners library folder jobs
    set name $candidate/$deck-$corner
    if {$setting ne ""} {
        append name -$setting
        set bias $setting
    } else {
        set bias lowest
    }
    set header [susize::study::header $config $candidate [dict get $corners $corner] $library \
        build/study/cells $bias $mismatch]
    lappend jobs [dict create name $name dir [file join $folder $name] \
        deck [susize::study::deck [template $deck] $config $candidate $header]]
}

set jobs {}
dict for {candidate entry} [dict get $config candidates] {
    foreach corner [dict get $config corners shift] {
        queue $candidate shift $corner "" 1
        queue $candidate headroom $corner lowest 0
    }
    foreach corner [dict get $config corners highest] {
        queue $candidate headroom $corner highest 0
    }
    foreach corner [dict get $config corners startup] {
        queue $candidate startup $corner lowest 0
    }
    foreach corner [dict get $config corners response] {
        queue $candidate response $corner "" 0
        queue $candidate feedback $corner "" 0
        foreach setting {lowest middle highest} {
            queue $candidate step $corner $setting 0
        }
    }
}

proc progress {done total name result} {
    puts "study $done/$total $name[expr {$result eq "ok" ? "" : " FAILED: $result"}]"
    flush stdout
}
set results [susize::spice::pool $jobs $workers progress]
set failed 0
dict for {name result} $results {
    if {$result ne "ok"} {
        incr failed
    }
}
if {$failed} {
    puts stderr "study: $failed runs failed, so no figures are written"
    exit 1
}

# Figures of one run
proc figures {candidate deck corner {setting {}}} {
    global folder
    set name $deck-$corner[expr {$setting eq "" ? "" : "-$setting"}]
    return [susize::study::read_figures [file join $folder $candidate $name run.log]]
}

proc f {value {digits 3}} {
    format %.${digits}g $value
}

set lines [list "# Multiplier study figures" "" \
    "This page is written by `benches/study/run.tcl` (`make study`) at commit [exec git rev-parse --short HEAD][expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]. The filter resistance is [f [expr {[dict get $config resistance] / 1e6}]] Mohm and the base capacitance [f [expr {[dict get $config capacitance] * 1e12}]] pF. A margin in UT is a voltage over the thermal voltage of its corner, and the plan asks for 4."]
set verdicts {}

dict for {candidate entry} [dict get $config candidates] {
    lappend lines "" "## [dict get $entry label] (`$candidate`)" ""
    set settings [dict get $entry settings]
    lappend lines "| Setting | IB1 (nA) | IB2 (nA) | IB3 (nA) |" "|---|---|---|---|"
    foreach setting {lowest middle highest} {
        lappend lines "| $setting | [f [expr {[dict get $settings $setting ib1] * 1e9}]] |\
[f [expr {[dict get $settings $setting ib2] * 1e9}]] | [f [expr {[dict get $settings $setting ib3] * 1e9}]] |"
    }

    # DC shift and stage outputs over mismatch at the lowest setting
    set samples [dict get $config samples]
    lappend lines "" "DC shift at the lowest setting over $samples mismatch samples, with 2R from X to REF:" "" \
        "| Corner | X less REF mean (mV) | sigma (mV) | 3 sigma span (mV) | worst (mV) | stage 1 span (mV) | stage 2 span (mV) | 2 UT (mV) | copy ratio worst error | junction ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    set worst_shift 0
    set worst_stage 0
    set worst_copy 0
    set worst_junction 0
    foreach corner [dict get $config corners shift] {
        set figures [figures $candidate shift $corner]
        set ut [susize::study::thermal_voltage [dict get $corners $corner temp]]
        set shift [susize::study::statistics [susize::study::values $figures x_shift_mv $samples]]
        set stage1 [susize::study::statistics [susize::study::values $figures stage1_mv $samples]]
        set stage2 [susize::study::statistics [susize::study::values $figures stage2_mv $samples]]
        set copy [tcl::mathfunc::max {*}[lmap value [susize::study::values $figures copy_ratio $samples] {
            expr {abs($value - 1)}}]]
        set junction [tcl::mathfunc::max {*}[susize::study::values $figures junction_ratio $samples]]
        lappend lines "| $corner | [f [dict get $shift mean]] | [f [dict get $shift sigma]] | [f [dict get $shift span]] |\
[f [dict get $shift worst]] | [f [dict get $stage1 span]] | [f [dict get $stage2 span]] | [f [expr {2e3 * $ut}]] | [f $copy] | [f $junction] |"
        set worst_shift [expr {max($worst_shift, [dict get $shift span])}]
        set worst_stage [expr {max($worst_stage, [dict get $stage1 span] / (1e3 * $ut),
            [dict get $stage2 span] / (1e3 * $ut))}]
        set worst_copy [expr {max($worst_copy, $copy)}]
        set worst_junction [expr {max($worst_junction, $junction)}]
    }

    # Stacks at both ends of the bias span
    lappend lines "" "Least voltage across a current source, pair or tail, in UT:" "" \
        "| Corner | Setting | REF offset (mV) | Least | Where |" "|---|---|---|---|---|"
    set least_stack {}
    set runs {}
    foreach corner [dict get $config corners shift] {
        lappend runs $corner lowest
    }
    foreach corner [dict get $config corners highest] {
        lappend runs $corner highest
    }
    foreach {corner setting} $runs {
        set figures [figures $candidate headroom $corner $setting]
        set ut [susize::study::thermal_voltage [dict get $corners $corner temp]]
        set offsets [susize::study::values $figures ref_offset 3]
        set index 0
        foreach offset $offsets {
            set stacks {}
            foreach name [dict keys [dict get $entry stacks]] {
                dict set stacks $name [lindex [susize::study::values $figures stack_$name 3] $index]
            }
            lassign [susize::study::least_margin $stacks $ut] where margin
            lappend lines "| $corner | $setting | [f [expr {$offset * 1e3}]] | [f $margin] | $where |"
            if {$least_stack eq "" || $margin < [lindex $least_stack 0]} {
                set least_stack [list $margin $where $corner $setting [expr {$offset * 1e3}]]
            }
            incr index
        }
    }

    # Every stack at the highest setting, and the second OTA's level against
    # the third OTA's input window, whose edges lie 4 UT beyond its tail and pair
    set columns {}
    foreach corner [dict get $config corners highest] {
        set figures [figures $candidate headroom $corner highest]
        foreach offset [susize::study::values $figures ref_offset 3] index {0 1 2} {
            lappend columns [list $corner [expr {$offset * 1e3}] $figures $index]
        }
    }
    lappend lines "" "Voltage across every current source, pair and tail at the highest setting, in mV:" ""
    set header "| Stack |"
    set rule "|---|"
    foreach column $columns {
        lassign $column corner offset
        append header " [lindex [split $corner _] 0] [lindex [split $corner _] 1], REF [f $offset] mV |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach name [concat [dict keys [dict get $entry stacks]] gain_level] {
        set row "| $name |"
        foreach column $columns {
            lassign $column corner offset figures index
            set key [expr {$name eq "gain_level" ? "gain_level" : "stack_$name"}]
            append row " [f [expr {[lindex [susize::study::values $figures $key 3] $index] * 1e3}]] |"
        }
        lappend lines $row
    }
    set row "| 4 UT |"
    foreach column $columns {
        append row " [f [expr {4e3 * [susize::study::thermal_voltage [dict get $corners [lindex $column 0] temp]]}]] |"
    }
    lappend lines $row "" "gain_level is the second OTA's output level. The third OTA's input window is that level less the third tail's voltage plus 4 UT at its low edge, and plus the third pair's voltage less 4 UT at its high edge, so out_tail and out_pair give the level's distance to each edge."

    # Response at three bias sets
    lappend lines "" "Response at the three bias sets (k read at a tenth of Gm1/(2 pi C), fc = 1/(2 pi k R C)):" "" \
        "| Corner | Setting | k | fc (Hz) | loop peak | phase margin (deg) | R k go1 | settle ratio | VDD current (nA) |" \
        "|---|---|---|---|---|---|---|---|---|"
    set least_margin_deg {}
    set worst_feedback 0
    set worst_settle 0
    set most_current 0
    foreach corner [dict get $config corners response] {
        set response [figures $candidate response $corner]
        set feedback [figures $candidate feedback $corner]
        set ks [susize::study::values $response k 3]
        set fcs [susize::study::values $response fc_hz 3]
        set peaks [susize::study::values $response loop_peak 3]
        set currents [susize::study::values $response idd_na 3]
        set feedbacks [susize::study::values $feedback r_k_go1 3]
        set margins [expr {[dict exists $response pm_deg] ? [dict get $response pm_deg] : {}}]
        set index 0
        set crossing 0
        foreach setting {lowest middle highest} k [lrange $ks 0 end] fc $fcs peak $peaks current $currents go $feedbacks {
            set step [figures $candidate step $corner $setting]
            set settle [lindex [susize::study::values $step settle_ratio 1] 0]
            if {$peak > 1} {
                set margin [lindex $margins $crossing]
                incr crossing
                set shown [f $margin]
                if {$least_margin_deg eq "" || $margin < $least_margin_deg} {
                    set least_margin_deg $margin
                }
            } else {
                set shown "no crossing"
            }
            lappend lines "| $corner | $setting | [f $k] | [f $fc] | [f $peak] | $shown | [f $go] | [f $settle] | [f $current] |"
            set worst_feedback [expr {max($worst_feedback, $go)}]
            set worst_settle [expr {max($worst_settle, $settle)}]
            set most_current [expr {max($most_current, $current)}]
            incr index
        }
        if {$crossing != [llength $margins]} {
            error "$candidate $corner: [llength $margins] phase margins for $crossing crossings"
        }
    }

    # Start-up from zero supply against the operating point
    lappend lines "" "Common mode of the first OTA's outputs less REF at the lowest setting, from the operating point and 400 ms after the start of a 1 ms ramp of the supply and the bias currents from zero:" "" \
        "| Corner | operating point (mV) | after the ramp (mV) |" "|---|---|---|"
    foreach corner [dict get $config corners startup] {
        set figures [figures $candidate startup $corner lowest]
        lappend lines "| $corner | [f [lindex [susize::study::values $figures cm_op_mv 1] 0]] |\
[f [lindex [susize::study::values $figures cm_start_mv 1] 0]] |"
    }

    # Checks against the plan's table
    set judged [dict create shift_mv $worst_shift stack_ut [lindex $least_stack 0] junction_ratio $worst_junction \
        stage_ut $worst_stage r_k_go1 $worst_feedback settle_ratio $worst_settle copy_error $worst_copy]
    if {$least_margin_deg ne ""} {
        dict set judged phase_margin_deg $least_margin_deg
    }
    set verdict [susize::study::checks $judged]
    dict set verdicts $candidate $verdict
    lappend lines "" "Checks of the plan's table. shift_mv is the largest 3 sigma span of X less REF, stack_ut the least stack margin in UT,\
stage_ut the largest 3 sigma span of a stage's differential output in UT (2 n UT with n taken as 1), and copy_error the largest error of the copy ratio." "" \
        "| Check | Worst | Limit | Met |" "|---|---|---|---|"
    dict for {name judgement} $verdict {
        lassign $judgement value limit pass
        set extra [expr {$name eq "stack_ut" ? " ([lrange $least_stack 1 end])" : ""}]
        lappend lines "| $name | [f $value]$extra | $limit | [expr {$pass ? "yes" : "no"}] |"
    }
    lassign [susize::study::areas build/study/cells $candidate] gate mim
    lappend lines "" "The largest VDD current over the three bias sets and corners is [f $most_current] nA, the bias references excluded.\
The transistors' gate area sums to [f $gate] um2 and the base capacitor to [f $mim] um2 of MIM."
}

set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts "study: wrote $out"
