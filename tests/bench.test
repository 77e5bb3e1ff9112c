# Bench command helper tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::bench
set defaults {bias designs/lowpass/bias.spice fits models/sky130A.fits.tcl}

puts "bench: options and signoff's variables"

test options-defaults {no arguments give the defaults} -body {
    susize::bench::options {} $defaults usage
} -result {bias designs/lowpass/bias.spice fits models/sky130A.fits.tcl}

test options-given {a given key replaces its default and keeps the others} -body {
    susize::bench::options {--fits other.tcl} $defaults usage
} -result {bias designs/lowpass/bias.spice fits other.tcl}

test options-odd {a flag without its value fails with the usage line} -body {
    susize::bench::options {--fits} $defaults {usage: bench}
} -returnCodes error -result {usage: bench}

test options-unknown {an unknown key fails with the usage line} -body {
    susize::bench::options {--sizes a.tcl} $defaults {usage: bench}
} -returnCodes error -result {usage: bench}

test options-no-dashes {a key without its two dashes fails} -body {
    susize::bench::options {fits a.tcl} $defaults {usage: bench}
} -returnCodes error -result {usage: bench}

test handed-set {a set variable is returned} -body {
    set ::env(SIGNOFF_CORNER) tt_027C_0v80
    susize::bench::handed CORNER
} -cleanup {
    unset ::env(SIGNOFF_CORNER)
} -result tt_027C_0v80

test handed-missing {a variable that is not set fails} -body {
    catch {unset ::env(SIGNOFF_NETLIST)}
    susize::bench::handed NETLIST
} -returnCodes error -result {SIGNOFF_NETLIST is not set; signoff sets it when it runs this bench}

test handed-empty {an empty variable fails} -body {
    set ::env(SIGNOFF_DIR) ""
    susize::bench::handed DIR
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -returnCodes error -result {SIGNOFF_DIR is not set; signoff sets it when it runs this bench}

cleanupTests
