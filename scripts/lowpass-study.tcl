# Filter design study
# Usage: tclsh scripts/lowpass-study.tcl OUT.md (from the project root after make)

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/lowpass-study.tcl OUT.md"
    exit 2
}
set out [lindex $argv 0]
set root [pwd]
lappend auto_path [file join $root susize lib]
package require susize::lowpass

set fits_path models/sky130A.fits.tcl
set folder [file join build study lowpass]
set workers 3
# Candidates: filter resistance, C2's base capacitance, least x1 and the
# second OTA's fixed bias, the first row the committed design
set candidates {
    committed 20e6 15e-12 2.0 0.2e-9
    second_1n 20e6 15e-12 2.0 1e-9
    second_2n 20e6 15e-12 2.0 2e-9
    x1_3 20e6 15e-12 3.0 0.2e-9
    r30_x1_3 30e6 10e-12 3.0 1e-9
    r30_x1_2.5 30e6 10e-12 2.5 0.5e-9
}
# Checks shown for each candidate, the multiplier's and then the filter's
set multiplier_checks {stack_ut shift_mv filter_supply_na}
set filter_checks {fc_lowest_hz fc_highest_hz peaking_db stopband_db supply_na noise_uvrms area_um2 buffer_stack_ut}

# Read the worst-figure table that susize size prints
proc worst_table {path} {
    set table {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+(max|min) (\S+)\s+(met, listed|unmet, listed|met|UNMET)\s+(\S+)\s+(\S+)} \
            $line -> check figure sense limit status corner setting]} {
            dict set table $check [list $figure $status $corner $setting]
        }
    }
    close $handle
    return $table
}

# Write a candidate's targets over the committed ones
proc candidate_targets {path resistance capacitance x1 ib2} {
    global root
    set handle [open [file join $root designs cmult targets.tcl]]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        switch -regexp -- $line {
            {^resistance } {set line "resistance $resistance"}
            {^capacitance } {set line "capacitance $capacitance"}
            {^x1_least } {set line "x1_least $x1"}
            {^ib2 } {set line "ib2 $ib2"}
            {^start } {set line "start [file join $root [lindex $line 1]]"}
        }
        lappend lines $line
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# Size each candidate, a few at a time; a sizing that misses a check still
# writes its views and its table
file delete -force $folder
set running {}
set queue $candidates
proc start {name resistance capacitance x1 ib2} {
    global folder fits_path
    set run [file join $folder $name]
    file mkdir $run
    candidate_targets [file join $run targets.tcl] $resistance $capacitance $x1 $ib2
    set script [join [list \
        "susize/bin/susize size cmult --targets [file join $run targets.tcl] --fits $fits_path --out [file join $run cmult] > [file join $run cmult.log] 2>&1" \
        "susize/bin/susize size lowpass --fits $fits_path --multiplier [file join $run cmult] --out [file join $run lowpass] > [file join $run lowpass.log] 2>&1" \
        "true"] "; "]
    return [open [list | bash -c $script] r]
}
while {[llength $queue] || [llength $running]} {
    while {[llength $queue] && [llength $running] < $workers} {
        set queue [lassign $queue name resistance capacitance x1 ib2]
        puts "study: sizing $name"
        flush stdout
        lappend running [start $name $resistance $capacitance $x1 $ib2]
    }
    set channel [lindex $running 0]
    read $channel
    close $channel
    set running [lrange $running 1 end]
}

# Gather every candidate's worst figures
set commit [exec git rev-parse --short=7 HEAD]
set lines [list "# Filter design study figures" "" \
    "Written by scripts/lowpass-study.tcl at commit $commit from susize size cmult and susize size lowpass on each candidate, with the committed fits, the first row being the committed targets. Each figure is the worst over the 21 corners and the three settings, with its corner and setting." ""]
lappend lines "| Candidate | R (Mohm) | C2 (pF) | x1 least | IB2 (nA) | [join [concat $multiplier_checks $filter_checks] { | }] |"
lappend lines "|[string repeat ---| [expr {5 + [llength $multiplier_checks] + [llength $filter_checks]}]]"
foreach {name resistance capacitance x1 ib2} $candidates {
    set run [file join $folder $name]
    set multiplier [worst_table [file join $run cmult.log]]
    set filter [worst_table [file join $run lowpass.log]]
    set cells [list $name [format %.0f [expr {$resistance / 1e6}]] [format %.0f [expr {$capacitance * 1e12}]] \
        $x1 [format %.1f [expr {$ib2 * 1e9}]]]
    foreach check $multiplier_checks {
        if {![dict exists $multiplier $check]} {
            error "$run/cmult.log: no figure for $check"
        }
        lassign [dict get $multiplier $check] figure status corner setting
        lappend cells "[format %.4g $figure] ($corner, $setting)"
    }
    foreach check $filter_checks {
        if {![dict exists $filter $check]} {
            error "$run/lowpass.log: no figure for $check"
        }
        lassign [dict get $filter $check] figure status corner setting
        lappend cells "[format %.4g $figure] ($corner, $setting)"
    }
    lappend lines "| [join $cells { | }] |"
}
# Move the second OTA's bias on the committed design alone, every setting
# alike, and take the figures that its pole and its noise set
puts "study: the second OTA's bias on the committed design"
set spec [susize::spec::read signoff/lowpass.limits.toml]
set fits [susize::fit::read $fits_path]
set design [susize::model::read_design designs/cmult/sizes.tcl designs/cmult/bias.tcl]
set buffer [dict get [susize::cell::read_sizes designs/lowpass/sizes.tcl] buffer]
set targets [susize::lowpass::read_targets designs/lowpass/targets.tcl]
lappend lines "" "## Second OTA bias" "" \
    "The committed design with IB2 moved at every setting alike and nothing re-sized. Each figure is the worst over the 21 corners, and the noise is that of the 40 Hz setting at ss_n40C_0v72." "" \
    "| IB2 (nA) | peaking_db | stopband_db | supply_na | noise_uvrms |" "|---|---|---|---|---|"
foreach current {0.2e-9 1e-9 2e-9 4e-9} {
    foreach setting $susize::model::settings {
        dict set design settings $setting ib2 $current
    }
    set peaking 0.0
    set stopband Inf
    set supply 0.0
    foreach corner [susize::spec::corners $spec] {
        set name [dict get $corner name]
        foreach setting $susize::model::settings {
            set figures [susize::lowpass::figures $fits $design $name $setting [dict get $corner temp]]
            set peaking [expr {max($peaking, [dict get $figures peaking_db])}]
            set stopband [expr {min($stopband, [dict get $figures stopband_db])}]
            set supply [expr {max($supply, [susize::lowpass::supply $fits $design $buffer $name $setting])}]
        }
    }
    set noise [susize::lowpass::noise $fits $design $buffer $targets ss_n40C_0v72 middle -40]
    lappend lines [format "| %.1f | %.2f | %.1f | %.1f | %.0f |" [expr {$current * 1e9}] $peaking $stopband \
        [expr {$supply * 1e9}] $noise]
}

set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts "study: wrote $out"
