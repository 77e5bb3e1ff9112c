# CI time on two cores
# Usage: tclsh scripts/ci-time.tcl docs/benchmarks.md (from the project root, outside CI)

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/ci-time.tcl PAGE.md"
    exit 2
}
set page [lindex $argv 0]
set folder [file normalize [file join build ci-time]]
set heading "## CI on 2 cores"

# Clone the committed head, so that the run sees what CI sees
file delete -force $folder
file mkdir [file join $folder home]
set commit [string range [exec git rev-parse HEAD] 0 6]
exec git clone --quiet [pwd] [file join $folder clone]
puts "ci-time: running .ci/run on a clean clone of $commit on cores 0 and 1"
flush stdout

# Run with an empty HOME and only the variables CI is given
set environment [list PATH=$env(PATH) HOME=[file join $folder home] PDK_ROOT=$env(PDK_ROOT)]
if {[info exists env(PYTHON_EXE)]} {
    lappend environment PYTHON_EXE=$env(PYTHON_EXE)
}
set log [file join $folder ci.log]
set start [clock seconds]
set status [catch {exec env -i {*}$environment taskset -c 0,1 bash [file join $folder clone .ci run] >$log 2>@1}]
set seconds [expr {[clock seconds] - $start}]

# Read the step times that .ci/run prints
set steps {}
set handle [open $log]
foreach line [split [read $handle] \n] {
    if {[regexp {^ci: (.*) \(([0-9]+) s\)$} $line -> name at]} {
        lappend steps $name $at
    }
}
close $handle
if {[llength $steps] < 4} {
    error "$log holds [expr {[llength $steps] / 2}] step lines, not the steps of .ci/run"
}
set verdict [exec tail -n 1 $log]
foreach line [split [exec cat $log] \n] {
    if {[string match "SIGNOFF *" $line]} {
        set verdict $line
    }
}

# Replace the page's section, or add it
set lines [list $heading "" \
    "This section is written by `scripts/ci-time.tcl`. It ran `.ci/run` on a clean clone of commit $commit, pinned to cores 0 and 1 with `taskset` (so `nproc` gives 2), with an empty HOME. The whole run took $seconds s ([format %.1f [expr {$seconds / 60.0}]] min) and exited [expr {$status ? "with an error" : "0"}]. The plan gives CI 60 minutes on 2 cores." \
    "" "| Step | Started at (s) |" "|---|---|"]
foreach {name at} $steps {
    lappend lines "| $name | $at |"
}
lappend lines "" "The sign-off's last line was `$verdict`."
set handle [open $page]
set text [read $handle]
close $handle
set index [string first $heading $text]
if {$index >= 0} {
    set text [string range $text 0 [expr {$index - 1}]]
}
set handle [open $page w]
puts -nonewline $handle "[string trimright $text \n]\n\n[join $lines \n]\n"
close $handle
puts "ci-time: $seconds s, wrote $page"
