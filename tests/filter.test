# Filter response tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::filter
package require susize::spice
set cases [file join $root tests cases filter]
set scratch [makeDirectory filter-scratch]
set continuous [file join sky130A libs.tech combined continuous]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Return the bench's grid, 0.01 Hz to 10 kHz at 50 points a decade
proc grid {} {
    set frequencies {}
    for {set index 0} {$index <= 300} {incr index} {
        lappend frequencies [expr {0.01 * 10 ** ($index / 50.0)}]
    }
    return $frequencies
}

# Return the admittance of an ideal multiplied capacitor, C (1 + k) in series
# with 1/(Gm1 (1 + k)), at each frequency
proc multiplied {frequencies capacitance k gm1} {
    set values {}
    foreach frequency $frequencies {
        set omega [expr {2 * acos(-1) * $frequency}]
        set denominator [expr {$gm1 * $gm1 + $omega * $omega * $capacitance * $capacitance}]
        lappend values [list [expr {(1 + $k) * $omega * $omega * $capacitance * $capacitance * $gm1 / $denominator}] \
            [expr {(1 + $k) * $omega * $capacitance * $gm1 * $gm1 / $denominator}]]
    }
    return $values
}

# Copy the kit's two resistor files into a scratch PDK root, for damaging
proc kit_copy {name} {
    global scratch continuous
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder $continuous]
    foreach file {models_resistors.spice parameters_res_nom.spice} {
        file copy [file join $::env(PDK_ROOT) $continuous $file] [file join $folder $continuous $file]
    }
    return $folder
}

# Replace text in a file of a copied kit
proc damage {path from to} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "$path holds no $from"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
}

set body_model {.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25}
set sheet_line {.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)}

# Coefficients of the kit, by hand from its files: tc1 = -1.47e-3 - 5e-7 * 2000
test coefficients-kit {the kit's xhigh_po body has tc1 -2.47e-3, tc2 2.7e-6 and tnom 25 for 2000 ohm a square} -body {
    set coefficients [susize::filter::resistor_coefficients sky130]
    list [near [dict get $coefficients tc1] -2.47e-3 1e-12] [near [dict get $coefficients tc2] 2.7e-6 1e-12] \
        [dict get $coefficients tnom] [dict get $coefficients sheet]
} -result {1 1 25.0 2000.0}

test coefficients-copy {an undamaged copy reads as the kit} -body {
    expr {[susize::filter::resistor_coefficients sky130 [kit_copy good]] eq [susize::filter::resistor_coefficients sky130]}
} -result 1

test coefficients-nokit {a kit that susize does not know fails} -body {
    susize::filter::resistor_coefficients nokit
} -returnCodes error -result {kit nokit has no device models in susize (known: sky130)}

test coefficients-no-line {a copy without the body model fails} -body {
    set folder [kit_copy noline]
    damage [file join $folder $continuous models_resistors.spice] $body_model "* body model taken out"
    susize::filter::resistor_coefficients sky130 $folder
} -returnCodes error -match glob -result {*models_resistors.spice: 0 models resbody in sky130_fd_pr__res_xhigh_po, not one}

test coefficients-garbled {a garbled tc2 fails} -body {
    set folder [kit_copy garbled]
    damage [file join $folder $continuous models_resistors.spice] "tc2 = 2.7e-6 tnom = 25" "tc2 = 2.7x-6 tnom = 25"
    susize::filter::resistor_coefficients sky130 $folder
} -returnCodes error -match glob -result {*cannot read tc2 = 2.7x-6 in the model resbody of sky130_fd_pr__res_xhigh_po}

test coefficients-garbled-expression {a garbled number in the tc1 expression fails} -body {
    set folder [kit_copy expression]
    damage [file join $folder $continuous models_resistors.spice] -1.47e-3-5e-7* -1.47e-3-5e-7x*
    susize::filter::resistor_coefficients sky130 $folder
} -returnCodes error -result {cannot read the number in -1.47e-3-5e-7x*sw_sky130_fd_pr__res_xhigh_po_rs}

test coefficients-no-parameter {a copy without the sheet parameter fails} -body {
    set folder [kit_copy noparameter]
    damage [file join $folder $continuous parameters_res_nom.spice] $sheet_line "* sheet parameter taken out"
    susize::filter::resistor_coefficients sky130 $folder
} -returnCodes error -match glob -result {*parameters_res_nom.spice: 0 definitions of sw_sky130_fd_pr__res_xhigh_po_rs, not one}

test coefficients-no-key {a body model without tc2 fails} -body {
    set folder [kit_copy nokey]
    damage [file join $folder $continuous models_resistors.spice] "tc2 = 2.7e-6 tnom = 25" "tnom = 25"
    susize::filter::resistor_coefficients sky130 $folder
} -returnCodes error -match glob -result {*the model resbody of sky130_fd_pr__res_xhigh_po has no tc2}

test coefficients-no-file {a copy without the model file fails} -body {
    set folder [kit_copy nofile]
    file delete [file join $folder $continuous models_resistors.spice]
    susize::filter::resistor_coefficients sky130 $folder
} -returnCodes error -match glob -result {*models_resistors.spice: no such model file}

# Resistance by temperature: 1 + tc1 (T - 25) + tc2 (T - 25)^2 by hand
set kit [dict create tc1 -2.47e-3 tc2 2.7e-6 tnom 25]

test resistance-cold {at -40 C, 1 + 0.16055 + 0.0114075 = 1.1719575 times R} -body {
    near [susize::filter::resistance_at 20e6 -40 $kit] [expr {20e6 * 1.1719575}] 1e-9
} -result 1

test resistance-hot {at 85 C, 1 - 0.1482 + 0.00972 = 0.86152 times R} -body {
    near [susize::filter::resistance_at 20e6 85 $kit] [expr {20e6 * 0.86152}] 1e-9
} -result 1

test resistance-nominal {at tnom the resistance is R} -body {
    susize::filter::resistance_at 20e6 25 $kit
} -result 20000000.0

test resistance-garbled {a garbled temperature fails} -body {
    susize::filter::resistance_at 20e6 2O $kit
} -returnCodes error -result {temperature must be a finite number, not 2O}

test resistance-no-key {coefficients without tc2 fail} -body {
    susize::filter::resistance_at 20e6 85 [dict remove $kit tc2]
} -returnCodes error -result {the coefficients have no tc2}

# Response: with R = 1, Y1 = 2j and Y2 = j, H = 1/(1 + 2j - 2) = (-1 - 2j)/5
test response-hand {H of one point agrees with 1/(-1 + 2j) by hand} -body {
    lassign [lindex [susize::filter::response 1 {1 2} {{0 2} {0 2}} {{0 1} {0 1}}] 0] real imaginary
    list [format %.12f $real] [format %.12f $imaginary]
} -result {-0.200000000000 -0.400000000000}

test response-swapped {Y1 and Y2 exchanged give 1/(-1 + 4j), not the same H} -body {
    lassign [lindex [susize::filter::response 1 {1 2} {{0 1} {0 1}} {{0 2} {0 2}}] 0] real imaginary
    list [format %.12f $real] [format %.12f $imaginary]
} -result {-0.058823529412 -0.235294117647}

test response-not-pair {an admittance that is not a real and an imaginary part fails} -body {
    susize::filter::response 1 {1 2} {{0 2} {0}} {{0 1} {0 1}}
} -returnCodes error -result {Y1 holds 0, not a real and an imaginary part}

test response-short {fewer admittances than frequencies fail} -body {
    susize::filter::response 1 {1 2} {{0 2} {0 2}} {{0 1}}
} -returnCodes error -result {Y2 holds 1 values for 2 frequencies}

test response-garbled {a garbled admittance fails} -body {
    susize::filter::response 1 {1 2} {{0 2} {0 2}} {{0 1} {0 l}}
} -returnCodes error -result {Y2 must be a finite number, not l}

# Cut-off of the ideal Sallen-Key against ngspice on the same network
test ideal-ngspice {fc from the ideal admittances agrees with ngspice's -3 dB point within 0.2 %, and a factor of sqrt 2 in omega0, a missing zero or C1 and C2 swapped miss it} -body {
    set handle [open [file join $cases sallen_key.sp]]
    set deck [read $handle]
    close $handle
    set folder [file join $scratch sallen_key]
    set result [dict get [susize::spice::pool [list [dict create name sallen_key dir $folder deck $deck]] 1] sallen_key]
    if {$result ne "ok"} {
        error "sallen_key.sp: $result"
    }
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {^fc_hz\s*=\s*(\S+)} $log -> simulated]} {
        error "sallen_key.sp printed no fc_hz"
    }
    puts "ngspice fc of the ideal Sallen-Key: $simulated Hz"

    set frequencies [grid]
    set y1 [multiplied $frequencies 30e-12 90 5e-9]
    set y2 [multiplied $frequencies 15e-12 90 5e-9]
    set tolerance 2e-3
    set figures [list [susize::filter::cutoff_hz 20e6 $frequencies $y1 $y2] \
        [susize::filter::cutoff_hz [expr {20e6 * sqrt(2)}] $frequencies $y1 $y2] \
        [susize::filter::cutoff_hz 20e6 $frequencies [multiplied $frequencies 30e-12 90 1] \
            [multiplied $frequencies 15e-12 90 1]] \
        [susize::filter::cutoff_hz 20e6 $frequencies $y2 $y1]]
    set verdicts {}
    foreach figure $figures {
        lappend verdicts [near $figure $simulated $tolerance]
    }
    set verdicts
} -result {1 0 0 0}

# Cut-off on hand lists: 3 dB below the first point's gain, in log f
test cutoff-hand {a fall from -1 to -5 dB over a decade crosses -3 dB half way, at 10^1.5 Hz} -body {
    format %.6f [susize::filter::cutoff {1 10 100} {0 -1 -5}]
} -result 31.622777

test cutoff-first {the first crossing is taken, not a later one} -body {
    format %.6f [susize::filter::cutoff {1 10 100 1000} {0 -4 0 -4}]
} -result 5.623413

test cutoff-passband {the drop is counted from the gain at the lowest frequency} -body {
    format %.6f [susize::filter::cutoff {1 10 100} {-2 -3 -7}]
} -result 31.622777

test cutoff-inside {a gain just past 3 dB below the passband gives a cut-off near the last point} -body {
    expr {[susize::filter::cutoff {1 10 100} {-0.5 -1.5 -3.501}] > 99.8}
} -result 1

test cutoff-never {a gain that falls 2.999 dB does not reach the cut-off} -body {
    susize::filter::cutoff {1 10 100} {-0.5 -1.5 -3.499}
} -returnCodes error -result {the gain never falls 3 dB below its -0.5 dB at 1 Hz, reaching -3.499 dB at 100 Hz}

test cutoff-not-rising {a frequency list that repeats a point fails} -body {
    susize::filter::cutoff {1 10 10 100} {0 -1 -2 -5}
} -returnCodes error -result {the frequency list does not rise at 10 Hz}

test cutoff-falling {a frequency list that falls fails} -body {
    susize::filter::cutoff {100 10 1} {0 -1 -5}
} -returnCodes error -result {the frequency list does not rise at 10 Hz}

test cutoff-garbled {a garbled frequency fails} -body {
    susize::filter::cutoff {1 1O 100} {0 -1 -5}
} -returnCodes error -result {frequency must be a finite number, not 1O}

test cutoff-nan {a gain that is not a number fails} -body {
    susize::filter::cutoff {1 10 100} {0 NaN -5}
} -returnCodes error -result {gain must be a finite number, not NaN}

test cutoff-short {a list of one point fails} -body {
    susize::filter::cutoff {1} {0}
} -returnCodes error -result {the frequency list holds 1 points, fewer than 2}

test cutoff-lengths {a gain list shorter than the frequencies fails} -body {
    susize::filter::cutoff {1 10 100} {0 -5}
} -returnCodes error -result {the gain list holds 2 values for 3 frequencies}

cleanupTests
