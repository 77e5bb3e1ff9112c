# Sweep, fit and sign-off benchmark
# Usage: tclsh scripts/benchmark.tcl OUT.md (from the project root after make, as make benchmark does)

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/benchmark.tcl OUT.md"
    exit 2
}
set out [lindex $argv 0]
set root [pwd]
lappend auto_path [file join $root susize lib]
package require susize::sweep
package require susize::fit

set limits signoff/lowpass.limits.toml
set devices_path models/devices.tcl
set folder [file join build benchmark]
set processors [exec nproc]
file delete -force $folder

# Time a command in seconds
proc seconds {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc progress {done total name result} {
    if {$result ne "ok"} {
        puts "benchmark: $name FAILED: $result"
    }
    if {$done % 50 == 0 || $done == $total} {
        puts "benchmark: $done/$total sessions"
        flush stdout
    }
}

# One session a corner, then the fits, at 2 and at nproc workers
set rows {}
foreach workers [lsort -unique -integer [list 2 $processors]] {
    set sweeps [file join $folder corner-$workers]
    puts "benchmark: one session a corner, $workers workers"
    set sweep [seconds {susize::sweep::run $limits $devices_path $sweeps $workers}]
    set fit [seconds {susize::fit::run $limits $devices_path $sweeps [file join $sweeps fits.tcl]}]
    lappend rows [list "one session a corner" 21 $workers $sweep $fit]
    set corner_sweep($workers) $sweep
}

# One session a corner and device variant, at nproc workers
puts "benchmark: one session a corner and variant, $processors workers"
set spec [susize::spec::read $limits]
set library [susize::spice::library [dict get $spec kit]]
set devices [susize::sweep::read_devices $devices_path]
set jobs {}
foreach corner [susize::spec::corners $spec] {
    foreach variant [susize::sweep::variants $devices] {
        dict with variant {}
        set single [dict replace $devices variants [list $type [list model $model sizes [list [list $w $l]]]] \
            bodies [list $body]]
        set job_name [dict get $corner name]-$name
        lappend jobs [dict create name $job_name dir [file join $folder variant $job_name] \
            deck [susize::sweep::deck $single $library $corner]]
    }
}
set variant_sweep [seconds {set results [susize::spice::pool $jobs $processors progress]}]
dict for {name result} $results {
    if {$result ne "ok"} {
        puts stderr "benchmark: $name failed, so the table is not written"
        exit 1
    }
}
lappend rows [list "one session a corner and variant" [llength $jobs] $processors $variant_sweep {}]

# Time the whole filter sign-off at 2 and at nproc workers
set signoff_rows {}
foreach workers [lsort -unique -integer [list 2 $processors]] {
    puts "benchmark: signoff run signoff/lowpass.toml -j $workers"
    flush stdout
    set seconds [seconds {set status [catch {exec signoff run signoff/lowpass.toml -j $workers 2>@1} output]}]
    set verdict [lindex [split [string trimright $output] \n] end]
    if {$status || ![regexp {^SIGNOFF (PASS|OPEN) } $verdict]} {
        puts stderr "benchmark: signoff run -j $workers ended with \"$verdict\", so the table is not written"
        exit 1
    }
    lappend signoff_rows [list $workers $seconds [lindex $verdict 1]]
}

# Write the table
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]
set lines [list "# Benchmarks" "" \
    "This page is written by `scripts/benchmark.tcl` (`make benchmark`). The figures below come from one run at commit $commit$dirty, on a machine where `nproc` gives $processors." "" \
    "## Device sweeps and fits" "" \
    "Each row runs the sweeps of all 21 corners of `signoff/lowpass.limits.toml` for the 32 device variants of `models/devices.tcl`. The fit runs in one process after the sweeps. The last row starts ngspice once for every corner and variant and runs no fit, so it is compared with the sweeps alone." "" \
    "| Sessions | ngspice starts | Workers | Sweep (s) | Fit (s) | Sweep and fit (s) |" \
    "|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row label starts workers sweep fit
    if {$fit eq ""} {
        lappend lines "| $label | $starts | $workers | [format %.1f $sweep] | not run | |"
    } else {
        lappend lines "| $label | $starts | $workers | [format %.1f $sweep] | [format %.1f $fit] | [format %.1f [expr {$sweep + $fit}]] |"
    }
}
lappend lines "" "With $processors workers, one session a corner and variant took [format %.1f [expr {$variant_sweep / $corner_sweep($processors)}]] times as long as one session a corner."
lappend lines "" "## Filter sign-off" "" \
    "Each row runs `signoff run signoff/lowpass.toml -j WORKERS` after `make`. The run holds the leaf cells' DRC, LVS and extraction, the proof bench at 21 corners of three bias sets each, 120 single-set mismatch runs and the `factor_four` fault. The plan gives the filter's sign-off 30 minutes of CI on 2 cores." "" \
    "| Workers | Sign-off (s) | Verdict |" "|---|---|---|"
foreach row $signoff_rows {
    lassign $row workers seconds verdict
    lappend lines "| $workers | [format %.1f $seconds] | SIGNOFF $verdict |"
}
# Keep the section that scripts/ci-time.tcl writes
if {[file readable $out]} {
    set handle [open $out]
    set text [read $handle]
    close $handle
    set index [string first "## CI on 2 cores" $text]
    if {$index >= 0} {
        lappend lines "" [string trimright [string range $text $index end] \n]
    }
}
set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts "benchmark: wrote $out"
