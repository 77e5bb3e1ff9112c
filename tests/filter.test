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

# Run a deck of the cases in a scratch folder of its own, return its log
proc simulate {deck} {
    global cases scratch
    set handle [open [file join $cases $deck]]
    set text [read $handle]
    close $handle
    set name [file rootname $deck]
    set folder [file join $scratch $name]
    set result [dict get [susize::spice::pool [list [dict create name $name dir $folder deck $text]] 1] $name]
    if {$result ne "ok"} {
        error "$deck: $result"
    }
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    return $log
}

# Return a figure that a deck printed as name = value
proc printed {log deck name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "$deck printed no $name"
    }
    return $value
}

# Return the figures of the ideal Sallen-Key on the bench's grid
proc ideal_figures {resistance c1 c2 k gm1} {
    set frequencies [grid]
    set gains [susize::filter::gain_db [susize::filter::response $resistance $frequencies \
        [multiplied $frequencies $c1 $k $gm1] [multiplied $frequencies $c2 $k $gm1]]]
    return [susize::filter::figures $frequencies $gains]
}

# Describe a set of figures in one line
proc describe {figures} {
    format "fc %.7g Hz, peaking %.7g dB, stopband %.7g dB" \
        [dict get $figures fc_hz] [dict get $figures peaking_db] [dict get $figures stopband_db]
}

# Figures of the ideal Sallen-Key with peaking against ngspice
puts "filter: figures of the ideal Sallen-Key with peaking against ngspice"

# C1 = 4 C2 gives a Q near 1 and so a rise above the passband. With C1 = 2 C2
# the ideal network has no peaking at any Gm1.
test ideal-ngspice-figures {for C1 = 4 C2, k = 90 and Gm1 = 5 nS, fc within 0.1 %, peaking within 0.005 dB and stopband within 0.02 dB of ngspice, and a factor of sqrt 2 in omega0, a missing zero or C1 and C2 swapped miss all three} -body {
    set log [simulate sallen_key_peaking.sp]
    set simulated {}
    foreach name {fc_hz peaking_db stopband_db} {
        dict set simulated $name [printed $log sallen_key_peaking.sp $name]
    }
    puts "  ngspice:         [describe $simulated]"

    set networks [list "as built" {20e6 60e-12 15e-12 90 5e-9} \
        "sqrt 2 in R" [list [expr {20e6 * sqrt(2)}] 60e-12 15e-12 90 5e-9] \
        "no zero" {20e6 60e-12 15e-12 90 1} \
        "C1, C2 swapped" {20e6 15e-12 60e-12 90 5e-9}]
    set verdicts {}
    foreach {label network} $networks {
        set figures [ideal_figures {*}$network]
        puts [format "  %-16s %s" "$label:" [describe $figures]]
        lappend verdicts [list [near [dict get $figures fc_hz] [dict get $simulated fc_hz] 1e-3] \
            [expr {abs([dict get $figures peaking_db] - [dict get $simulated peaking_db]) <= 0.005}] \
            [expr {abs([dict get $figures stopband_db] - [dict get $simulated stopband_db]) <= 0.02}]]
    }
    set verdicts
} -result {{1 1 1} {0 0 0} {0 0 0} {0 0 0}}

# Figures just past each limit of the tune rows, by hand in log f
puts "filter: figures just past the limits of the tune rows"

test figures-fc-lowest {a fall from -2.998 to -3.998 dB between 2 and 4 Hz crosses -3 dB at 2 * 2^0.002 = 2.002775 Hz to 1e-6, above the 2 Hz of fc_lowest} -body {
    set fc [dict get [susize::filter::figures {1 2 4 100} {0 -2.998 -3.998 -30}] fc_hz]
    list [format %.6f $fc] [expr {$fc > 2}]
} -result {2.002775 1}

test figures-fc-highest {a fall from -1 to -3.001 dB between 20 and 40 Hz crosses -3 dB at 20 * 2^(2/2.001) = 39.986146 Hz to 1e-6, below the 40 Hz of fc_highest} -body {
    set fc [dict get [susize::filter::figures {10 20 40 1000} {0 -1 -3.001 -30}] fc_hz]
    list [format %.6f $fc] [expr {$fc < 40}]
} -result {39.986146 1}

test figures-gain-low {a passband of -1.001 dB reads -1.001 dB to 1e-6 at a tenth of the cut-off, below the -1 dB of passband_gain} -body {
    set gain [dict get [susize::filter::figures {1 10 100 1000} {-1.001 -1.001 -5 -30}] gain_db]
    list [format %.6f $gain] [expr {$gain < -1}]
} -result {-1.001000 1}

test figures-gain-tenth {gain_db is read at a tenth of the cut-off, not at the lowest frequency, which the cut-off is taken from} -body {
    set figures [susize::filter::figures {0.01 1 10 100 1000} {0 -0.5 -0.5 -10 -30}]
    list [format %.3f [dict get $figures gain_db]] [format %.3f [dict get $figures passband_db]] \
        [format %.4f [dict get $figures fc_hz]]
} -result {-0.500 0.000 18.3298}

test figures-gain-high {a passband of +1.001 dB reads 1.001 dB to 1e-6 at a tenth of the cut-off, above the 1 dB of passband_gain} -body {
    set gain [dict get [susize::filter::figures {1 10 100 1000} {1.001 1.001 -3 -30}] gain_db]
    list [format %.6f $gain] [expr {$gain > 1}]
} -result {1.001000 1}

test figures-peaking {a rise from -0.2 to 0.801 dB at 4 Hz reads a peaking of 1.001 dB to 1e-6, above the 1 dB of peaking} -body {
    set figures [susize::filter::figures {1 2 4 8 16 100 1000} {-0.2 0.3 0.801 -0.2 -2 -20 -40}]
    set peaking [dict get $figures peaking_db]
    list [format %.6f $peaking] [dict get $figures peak_hz] [expr {$peaking > 1}]
} -result {1.001000 4 1}

test figures-stopband {with fc at 10 Hz, the gain at 100 Hz lies half way in log f between -14.99 dB at 50 Hz and -24.99 dB at 200 Hz, a stopband of 19.99 dB to 1e-6, below the 20 dB of stopband} -body {
    set stopband [dict get [susize::filter::figures {1 10 50 200} {0 -3 -14.99 -24.99}] stopband_db]
    list [format %.6f $stopband] [expr {$stopband < 20}]
} -result {19.990000 1}

# Peaking and stopband picks
puts "filter: peaking and stopband picks"

test figures-peak-first {of a 0.8 dB bump at 2 Hz and a 0.5 dB bump at 8 Hz, the larger first one is taken} -body {
    set figures [susize::filter::figures {1 2 4 8 16 32 1000} {0 0.8 0.1 0.5 -1 -6 -40}]
    list [format %.6f [dict get $figures peaking_db]] [dict get $figures peak_hz]
} -result {0.800000 2}

test figures-peak-second {of a 0.5 dB bump at 2 Hz and a 0.8 dB bump at 8 Hz, the larger second one is taken} -body {
    set figures [susize::filter::figures {1 2 4 8 16 32 1000} {0 0.5 0.1 0.8 -1 -6 -40}]
    list [format %.6f [dict get $figures peaking_db]] [dict get $figures peak_hz]
} -result {0.800000 8}

test figures-stopband-falling {with fc at 10 Hz and a fall from -20 dB at 50 Hz to -38 dB at 400 Hz, the gain at 100 Hz is a third of the way down, -26 dB} -body {
    set figures [susize::filter::figures {1 10 20 50 400 1000} {0 -3 -10 -20 -38 -50}]
    list [format %.6f [dict get $figures fc_hz]] [format %.6f [dict get $figures stopband_db]]
} -result {10.000000 26.000000}

test figures-stopband-rising {with fc at 10 Hz and a rise from -40 dB at 50 Hz to -22 dB at 400 Hz, the gain at 100 Hz is a third of the way up, -34 dB} -body {
    set figures [susize::filter::figures {1 10 20 50 400 1000} {0 -3 -10 -40 -22 -30}]
    list [format %.6f [dict get $figures fc_hz]] [format %.6f [dict get $figures stopband_db]]
} -result {10.000000 34.000000}

# Tune bench's raw files
puts "filter: the tune bench's raw files"

test tune-good {a sweep of ngspice's digits, ending at 9.999999999999989e+03 Hz, reads over 0.01 Hz to 10 kHz} -body {
    susize::filter::read_tune [file join $cases tune_good.raw] 0.01 1e4
} -result {{1.000000000000000e-02 9.999999999999998e-02 9.999999999999996e-01 9.999999999999995e+00 9.999999999999993e+01 9.999999999999991e+02 9.999999999999989e+03} {-4.342727686263610e-04 -4.321373782642559e-02 -3.010299956639812e+00 -2.004321373782642e+01 -4.000043427276863e+01 -6.000000434294265e+01 -8.000000004342944e+01}}

test tune-bench-write {the bench's write of the Sallen-Key with peaking reads as 301 points, and its figures agree with susize's from the admittances to 1e-6} -body {
    simulate tune_write.sp
    lassign [susize::filter::read_tune [file join $scratch tune_write tune-middle.raw] 0.01 1e4] frequencies gains
    set read [susize::filter::figures $frequencies $gains]
    set ideal [ideal_figures 20e6 60e-12 15e-12 90 5e-9]
    puts "  raw file: [describe $read]"
    puts "  susize:   [describe $ideal]"
    list [llength $frequencies] [near [dict get $read fc_hz] [dict get $ideal fc_hz] 1e-6] \
        [expr {abs([dict get $read peaking_db] - [dict get $ideal peaking_db]) <= 1e-6}] \
        [expr {abs([dict get $read stopband_db] - [dict get $ideal stopband_db]) <= 1e-6}]
} -result {301 1 1 1}

test tune-missing {a missing raw file fails} -body {
    susize::filter::read_tune [file join $cases nosuch.raw] 0.01 1e4
} -returnCodes error -match glob -result {*nosuch.raw: no such raw file}

test tune-no-gain {a sweep without gain_db fails} -body {
    susize::filter::read_tune [file join $cases tune_no_gain.raw] 0.01 1e4
} -returnCodes error -match glob -result {*tune_no_gain.raw: no vector gain_db}

test tune-scale {a sweep on another scale fails} -body {
    susize::filter::read_tune [file join $cases tune_scale.raw] 0.01 1e4
} -returnCodes error -match glob -result {*tune_scale.raw: the scale is time, not frequency}

test tune-garbled {a garbled gain fails at its line} -body {
    susize::filter::read_tune [file join $cases tune_garbled.raw] 0.01 1e4
} -returnCodes error -match glob -result {*tune_garbled.raw:22: not a value of point 3:*-2.0O4321373782642e+01}

test tune-nan {a gain that is not a number fails at its line} -body {
    susize::filter::read_tune [file join $cases tune_nan.raw] 0.01 1e4
} -returnCodes error -match glob -result {*tune_nan.raw:22: not a value of point 3:*nan}

test tune-not-rising {a sweep that repeats a frequency fails} -body {
    susize::filter::read_tune [file join $cases tune_not_rising.raw] 0.01 1e4
} -returnCodes error -match glob -result {*tune_not_rising.raw: the frequency list does not rise at 9.999999999999996e-01 Hz}

# A raw file gives every vector the header's point count, so a gain vector
# shorter than the frequencies can only be a point that lacks its gain
test tune-lengths {a sweep whose last point has no gain fails} -body {
    susize::filter::read_tune [file join $cases tune_lengths.raw] 0.01 1e4
} -returnCodes error -match glob -result {*tune_lengths.raw: the raw file ends inside the values of unknown}

test tune-narrow-low {a sweep that starts at 0.1 Hz fails over 0.01 Hz to 10 kHz} -body {
    susize::filter::read_tune [file join $cases tune_narrow.raw] 0.01 1e4
} -returnCodes error -match glob -result {*tune_narrow.raw runs from 9.999999999999998e-02 to 9.999999999999989e+03 Hz, not over 0.01 to 1e4 Hz}

test tune-narrow-high {a sweep that ends at 10 kHz fails over 0.01 Hz to 20 kHz} -body {
    susize::filter::read_tune [file join $cases tune_good.raw] 0.01 2e4
} -returnCodes error -match glob -result {*tune_good.raw runs from 1.000000000000000e-02 to 9.999999999999989e+03 Hz, not over 0.01 to 2e4 Hz}

cleanupTests
