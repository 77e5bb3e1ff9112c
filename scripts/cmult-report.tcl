# Multiplier figures at chosen corners

# Usage: tclsh scripts/cmult-report.tcl CORNER ...
# Prints, for each corner and bias set of the committed design, the predicted
# k, cut-off, noise and VDD current, and each sizing check's worst row there.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::size
cd $root

if {$argc < 1} {
    puts stderr "usage: tclsh scripts/cmult-report.tcl CORNER ..."
    exit 2
}
set fits [susize::fit::read models/sky130A.fits.tcl]
set design [susize::model::read_design designs/cmult/sizes.tcl designs/cmult/bias.tcl]
set targets [susize::size::read_targets designs/cmult/targets.tcl]
set conditions {}
foreach corner [susize::spec::corners [susize::spec::read signoff/lowpass.limits.toml]] {
    dict set conditions [dict get $corner name] [dict create vdd [dict get $corner vdd] temp [dict get $corner temp]]
}

foreach corner $argv {
    if {![dict exists $conditions $corner]} {
        puts stderr "no corner $corner in signoff/lowpass.limits.toml"
        exit 1
    }
    set rows [susize::size::checks $fits $design [list $corner] $conditions [dict get $targets swing] \
        [dict get $targets buffer_supply]]
    foreach setting $susize::model::settings {
        set prediction [susize::model::predict $fits $design $corner $setting]
        puts [format "%s %s: k %.4g, fc %.3g Hz, noise %.3g uVrms, VDD %.3g nA" $corner $setting \
            [dict get $prediction k] [dict get $prediction fc_hz] [dict get $prediction noise_uvrms] \
            [expr {[dict get $prediction supply_a] * 1e9}]]
        # Worst row of each check that this corner and set run
        set worst [susize::size::worst [lsearch -all -inline -index 3 $rows $setting] 0]
        dict for {check row} $worst {
            lassign $row - figure - - shift where
            puts [format "    %-15s %9.4g  %-4s  REF %+3.0f mV  %s" $check $figure \
                [expr {[susize::size::met $row] ? "met" : "miss"}] [expr {$shift * 1e3}] $where]
        }
    }
}
