# Multiplier proof tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::proof
set cases [file join $root tests cases proof]
set scratch [makeDirectory proof-scratch]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Run a case deck in ngspice once and return the first plot of a raw file it wrote
proc case_plot {deck raw} {
    global cases scratch runs
    if {![info exists runs($deck)]} {
        set handle [open [file join $cases $deck.sp]]
        set text [read $handle]
        close $handle
        set folder [file join $scratch $deck]
        set result [dict get [susize::spice::pool [list [dict create name $deck dir $folder deck $text]] 1] $deck]
        if {$result ne "ok"} {
            error "$deck: $result"
        }
        set runs($deck) $folder
    }
    return [lindex [susize::spice::read_raw [file join $runs($deck) $raw]] 0]
}

# Copy the hand-written run to a scratch folder, for damaging
proc case_run {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases good] $folder
    return $folder
}

# Replace text in a file of a copied run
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

# Return the text of a file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Return the schematic netlist of the multiplier, its cells in one text
proc schematic_netlist {} {
    set text ""
    foreach cell {cm_amp ota_sense ota_gain ota_out cmult} {
        append text [slurp [file join $::root build cells $cell.spice]] \n
    }
    return $text
}

# Return the lines of a subcircuit, continuation lines joined
proc subcircuit_lines {text name} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines [string trim $line]
        }
    }
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+$name\\s"]
    if {$first < 0} {
        error "no subcircuit $name"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
    return [lrange $lines $first $last]
}

# Return the area in um^2 of the MIM devices from X to Y of a subcircuit,
# times their m, and its other element lines
proc base_area {text name} {
    set area 0.0
    set others {}
    foreach line [lrange [subcircuit_lines $text $name] 1 end-1] {
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s(.*)$} $line -> a b values]
                && [lsort [string toupper [list $a $b]]] eq {X Y}} {
            set m 1
            regexp -nocase {\mm=(\S+)} $values -> m
            regexp -nocase {\mw=(\S+)} $values -> w
            regexp -nocase {\ml=(\S+)} $values -> l
            set area [expr {$area + $w * $l * $m}]
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend others $line
        }
    }
    return [list $area $others]
}

# The hand-written run: k read as 99 against 90 predicted, 1e-12 ln 6 V^2 of
# noise against a quarter of it, a swing of 1 V then 30 mV, X 1.1 mV low
set prediction [dict create k 90 gm1 1e-9 fc_hz 3 noise_v2 [expr {1e-12 * log(6) / 4}] \
    resistance 20e6 capacitance 15e-12]

# Reading limit
test limit-hand {the limit is Gm1/(20 pi C), 1.0610 Hz for 1 nS and 15 pF} -body {
    format %.5g [susize::proof::reading_limit 1e-9 15e-12]
} -result 1.061

test limit-negative {a negative Gm1 fails} -body {
    susize::proof::reading_limit -1e-9 15e-12
} -returnCodes error -result {gm1 must be a positive number, not -1e-9}

# Admittance of the ideal network: C_eq = C (1 + k)/(1 + (omega C/Gm1)^2),
# and omega C/Gm1 = 0.1 at the limit, so k reads as 101/1.01 - 1 = 99
test admittance-hand {k at the limit agrees with 101/1.01 - 1 = 99} -body {
    set plot [case_plot admittance ac.raw]
    set frequency [lindex [dict get $plot vectors frequency] 0]
    list [near $frequency [susize::proof::reading_limit 1e-9 15e-12] 1e-9] \
        [near [susize::proof::k_from_admittance $plot $frequency 1e-9 15e-12] 99.0 1e-4]
} -result {1 1}

test admittance-between {k at half the limit, between sweep points, agrees with 101/1.0025 - 1} -body {
    set plot [case_plot admittance sweep.raw]
    near [susize::proof::k_from_admittance $plot [expr {[susize::proof::reading_limit 1e-9 15e-12] / 2}] \
        1e-9 15e-12] [expr {101 / 1.0025 - 1}] 1e-4
} -result 1

test admittance-above {a reading just above the limit is refused} -body {
    set plot [case_plot admittance sweep.raw]
    susize::proof::k_from_admittance $plot [expr {1.0001 * [susize::proof::reading_limit 1e-9 15e-12]}] \
        1e-9 15e-12
} -returnCodes error -match glob -result {a reading at 1.0611* Hz lies above a tenth of Gm1/(2 pi C), 1.06103 Hz}

test admittance-outside {a reading below the sweep fails} -body {
    susize::proof::k_from_admittance [case_plot admittance sweep.raw] 0.05 1e-9 15e-12
} -returnCodes error -match glob -result {*does not reach 0.05 Hz}

test admittance-no-vector {an AC plot without z_imag fails} -body {
    susize::proof::k_from_admittance {name ac scale frequency vectors {frequency 1 z_real 1}} 1 1e-9 15e-12
} -returnCodes error -result {plot ac has no vector z_imag}

# Settling of one pole pair at sigma +- j 2 pi 1 kHz, sigma = -10 or +10 /s,
# against v = exp(sigma u) sin(omega u) sampled every 0.1 us by hand
proc hand_settle {sigma tau} {
    set omega [expr {2 * acos(-1) * 1e3}]
    set spans {}
    foreach {from to} [list 0 $tau [expr {9 * $tau}] [expr {10 * $tau}]] {
        set least 0.0
        set most 0.0
        for {set u $from} {$u <= $to} {set u [expr {$u + 1e-7}]} {
            set value [expr {exp($sigma * $u) * sin($omega * $u)}]
            set least [expr {min($least, $value)}]
            set most [expr {max($most, $value)}]
        }
        lappend spans [expr {$most - $least}]
    }
    return [expr {[lindex $spans 1] / [lindex $spans 0]}]
}

test settle-damped {a damped pair settles as the hand figure, near exp(-0.9)} -body {
    set ratio [susize::proof::settle_ratio [case_plot damped tran.raw] x 1e-3 10e-3]
    list [near $ratio [hand_settle -10 10e-3] 5e-3] [expr {$ratio < 0.5}]
} -result {1 1}

test settle-growing {a growing pair gives the hand figure, near exp(0.9), above 1} -body {
    set ratio [susize::proof::settle_ratio [case_plot growing tran.raw] x 1e-3 10e-3]
    list [near $ratio [hand_settle 10 10e-3] 5e-3] [expr {$ratio > 2}]
} -result {1 1}

test settle-short {a transient that ends before ten time constants fails} -body {
    susize::proof::settle_ratio [case_plot damped tran.raw] x 1e-3 11e-3
} -returnCodes error -match glob -result {*not over the step at 1e-3 s and ten time constants of 11e-3 s}

# Peak-to-peak picked with the peak before the trough and after it
test settle-order-first {the swing is found with the peak first in each window} -body {
    susize::proof::settle_ratio {name tran scale time vectors {time {0 1 1.3 1.6 2 5 10 10.3 10.6 11}
        x {0 0 4 -2 0 0 0 1 0 0}}} x 1 1
} -result 0.16666666666666666

test settle-order-last {the swing is found with the trough first in each window} -body {
    susize::proof::settle_ratio {name tran scale time vectors {time {0 1 1.3 1.6 2 5 10 10.3 10.6 11}
        x {0 0 -2 4 0 0 0 -1 0 0}}} x 1 1
} -result 0.16666666666666666

test settle-still {a node that does not move after the step fails} -body {
    susize::proof::settle_ratio {name tran scale time vectors {time {0 1 1.3 1.6 2 5 10 10.3 10.6 11}
        x {0 0 0 0 0 0 0 1 0 0}}} x 1 1
} -returnCodes error -match glob -result {*does not move in the first time constant*}

# Noise integration
test noise-hand {a density of 1e-12 (1 + 10/f) V^2/Hz integrates to 1e-12 (39.5 + 10 ln 80) from 0.5 to 40 Hz} -body {
    set frequencies {}
    set densities {}
    for {set index 0} {$index <= 150} {incr index} {
        set f [expr {0.1 * 10 ** ($index / 50.0)}]
        lappend frequencies $f
        lappend densities [expr {sqrt(1e-12 * (1 + 10 / $f))}]
    }
    set plot [dict create name noise scale frequency vectors [dict create frequency $frequencies inoise_spectrum $densities]]
    near [susize::proof::noise_power $plot 0.5 40] [expr {1e-12 * (39.5 + 10 * log(80))}] 1e-3
} -result 1

test noise-resistor {the divider's input noise is 4 k T (2 Mohm) over 0.5 to 40 Hz} -body {
    near [susize::proof::noise_power [case_plot resistor noise.raw] 0.5 40] \
        [expr {4 * 1.380649e-23 * 300.15 * 2e6 * 39.5}] 1e-3
} -result 1

test noise-short {a sweep that ends below the band's top fails} -body {
    susize::proof::noise_power [case_plot resistor noise.raw] 0.5 50
} -returnCodes error -match glob -result {*not over 0.5 to 50 Hz}

test noise-empty {an empty band fails} -body {
    susize::proof::noise_power [case_plot resistor noise.raw] 40 0.5
} -returnCodes error -result {the noise band from 40 to 0.5 Hz is empty}

test error-db {a noise power four times the prediction is 6.02 dB, and a quarter -6.02 dB} -body {
    list [format %.4f [susize::proof::error_db 4 1]] [format %.4f [susize::proof::error_db 1e-12 4e-12]]
} -result {6.0206 -6.0206}

# Figures of a whole run
test figures-hand {the hand-written run gives its hand figures} -body {
    set figures [susize::proof::figures [file join $cases good] lowest $prediction 3e-3]
    list [near [dict get $figures k_ratio] 1.1 1e-4] [format %.4f [dict get $figures noise_error_db]] \
        [near [dict get $figures settle_ratio] 0.03 1e-6] [format %.4f [dict get $figures x_shift_mv]]
} -result {1 6.0206 1 -1.1000}

test figures-above {a prediction whose limit lies just below the reading is refused} -body {
    susize::proof::figures [file join $cases good] lowest [dict replace $prediction gm1 [expr {1e-9 / 1.0001}]] 3e-3
} -returnCodes error -match glob -result {a reading at * lies above a tenth of Gm1/(2 pi C)*}

test figures-missing-raw {a run without its transient fails} -body {
    set folder [case_run missing]
    file delete [file join $folder tran-lowest.raw]
    susize::proof::figures $folder lowest $prediction 3e-3
} -returnCodes error -match glob -result {*tran-lowest.raw: no such raw file}

test figures-missing-log {a run without its log fails} -body {
    set folder [case_run nolog]
    file delete [file join $folder run.log]
    susize::proof::figures $folder lowest $prediction 3e-3
} -returnCodes error -match glob -result {*no ngspice log at*}

test figures-garbled {a garbled noise density fails} -body {
    set folder [case_run garbled]
    damage [file join $folder noise-lowest.raw] 1.118033988749895e-06 1.1180x3988749895e-06
    susize::proof::figures $folder lowest $prediction 3e-3
} -returnCodes error -match glob -result {*noise-lowest.raw:*: not a value of point 1*}

test figures-error {an ngspice error in the log fails} -body {
    set folder [case_run error]
    damage [file join $folder run.log] "No. of Data Rows" "Error: no such vector v(x)\nNo. of Data Rows"
    susize::proof::figures $folder lowest $prediction 3e-3
} -returnCodes error -match glob -result {*ngspice error: Error: no such vector v(x)}

test figures-wrong-plot {an AC plot where the noise spectrum belongs fails} -body {
    set folder [case_run swapped]
    file copy -force [file join $folder ac-lowest.raw] [file join $folder noise-lowest.raw]
    susize::proof::figures $folder lowest $prediction 3e-3
} -returnCodes error -match glob -result {*holds the plot unknown, not Noise Spectral Density Curves}

test figures-sampled {a mismatch sample's run without noise or transient gives k and the DC shift of the whole run} -body {
    set folder [case_run sampled]
    file delete [file join $folder noise-lowest.raw] [file join $folder tran-lowest.raw]
    set whole [susize::proof::figures [file join $cases good] lowest $prediction 3e-3]
    set sampled [susize::proof::figures $folder lowest $prediction 3e-3 {shift ac}]
    list [lsort [dict keys $sampled]] [expr {[dict get $sampled k_ratio] == [dict get $whole k_ratio]}] \
        [expr {[dict get $sampled x_shift_mv] == [dict get $whole x_shift_mv]}]
} -result {{k k_ratio tau x_shift_mv} 1 1}

test figures-sampled-missing {a sampled run without its shift analysis fails, and so does an unknown analysis} -body {
    list [catch {susize::proof::figures [file join $cases good] lowest $prediction 3e-3 {ac}} message] $message \
        [catch {susize::proof::figures [file join $cases good] lowest $prediction 3e-3 {shift ac sweep}} message] $message
} -result {1 {the figures need the shift analysis} 1 {no analysis sweep in the proof deck}}

test figures-no-key {a prediction without fc_hz fails} -body {
    susize::proof::figures [file join $cases good] lowest [dict remove $prediction fc_hz] 3e-3
} -returnCodes error -result {the prediction has no fc_hz}

# Inner nets
test inner-schematic {a schematic names the net through the hierarchy} -body {
    susize::proof::inner_net ".subckt ota_sense REF FB OUTP OUTN VDD VSS NB NBC\n.ends\n" xs/vg
} -result xdut.xs.vg

test inner-extracted {an extracted netlist names the net flattened} -body {
    set handle [open [file join $cases flat.spice]]
    set text [read $handle]
    close $handle
    list [susize::proof::inner_net $text xs/vg] [susize::proof::inner_net $text xg/vg]
} -result {xdut.xs_vg xdut.xg_vg}

test inner-missing {a netlist without the net fails} -body {
    susize::proof::inner_net ".subckt cmult X REF VDD VSS IB1 IB2 IB3\n.ends\n" xs/vg
} -returnCodes error -result {the netlist has no net xs/vg}

test inner-own-level {a net of the multiplier's own level keeps its name, and a missing one fails} -body {
    set text ".subckt cmult X REF VDD VSS IB1 IB2 IB3\nXS REF Y P1 N1 VDD VSS IB1 IB2 ota_sense\n.ends\n"
    list [susize::proof::inner_net $text p1] [susize::proof::inner_net $text n1 xdut_c1] \
        [catch {susize::proof::inner_net $text p2} message] $message
} -result {xdut.p1 xdut_c1.n1 1 {the netlist has no net p2}}

# C1's multiplier, derived from the netlist that signoff hands over
test c1-schematic {the schematic's base capacitor line gets twice its m, in a subcircuit cmult_c1} -body {
    set text [schematic_netlist]
    set derived [susize::proof::doubled_multiplier $text cmult_c1]
    lassign [base_area $text cmult] area others
    lassign [base_area $derived cmult_c1] doubled kept
    puts "base capacitor of the schematic: $area um^2, doubled $doubled um^2"
    list [expr {$doubled == 2 * $area && $area > 0}] [expr {$kept eq $others}] \
        [lrange [lindex [subcircuit_lines $derived cmult_c1] 0] 0 8] [lindex [subcircuit_lines $derived cmult_c1] end] \
        [regexp -nocase -line {^\s*\.subckt\s+cmult\s} $derived]
} -result {1 1 {.subckt cmult_c1 X REF VDD VSS IB1 IB2 IB3} .ends 0}

test c1-extracted {every MIM device and wiring capacitor from X to Y of a flat netlist is doubled, 500 to 1000 um^2, and the rest is kept} -body {
    set text [slurp [file join $cases extracted.spice]]
    set derived [susize::proof::doubled_multiplier $text cmult_c1]
    lassign [base_area $text cmult] area others
    lassign [base_area $derived cmult_c1] doubled kept
    set index [lsearch $others Cw0*]
    list $area $doubled [expr {[lreplace $kept $index $index] eq [lreplace $others $index $index]}] \
        [lsearch -inline $kept X3*] [lsearch -inline $kept Cw0*] [lindex [subcircuit_lines $derived cmult_c1] end]
} -result {500.0 1000.0 1 {X3 X VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5} {Cw0 X Y 2.4e-15} {.ends cmult_c1}}

test c1-wiring {the extracted capacitance from X to Y is doubled in either order, and a capacitor to VSS is kept} -body {
    set text ".subckt cmult X REF VDD VSS IB1 IB2 IB3\nX0 X Y sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nC1 X Y 8e-13\nC2 y x 1e-15\nC3 X VSS 1.4e-13\n.ends\n"
    lrange [subcircuit_lines [susize::proof::doubled_multiplier $text cmult_c1] cmult_c1] 2 4
} -result {{C1 X Y 1.6e-12} {C2 y x 2e-15} {C3 X VSS 1.4e-13}}

test c1-wiring-garbled {an extracted capacitor from X to Y whose value is not a number fails} -body {
    susize::proof::doubled_multiplier ".subckt cmult X REF VDD VSS IB1 IB2 IB3\nX0 X Y sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nC1 X Y 8p\n.ends\n" cmult_c1
} -returnCodes error -result {cannot double capacitor C1 of value 8p}

test c1-no-base {a multiplier without a MIM device from X to Y fails} -body {
    susize::proof::doubled_multiplier ".subckt cmult X REF VDD VSS IB1 IB2 IB3\nX3 X VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends cmult\n" cmult_c1
} -returnCodes error -result {the subcircuit cmult has no base capacitor, a sky130_fd_pr__cap_mim_m3_1 from X to Y}

test c1-no-cell {a netlist without the subcircuit cmult fails} -body {
    susize::proof::doubled_multiplier ".subckt ota_gain INP INN OUTP OUTN REF VDD VSS NB NBC\n.ends\n" cmult_c1
} -returnCodes error -result {the netlist has no subcircuit cmult}

test c1-garbled-m {a base capacitor whose m is not a whole count fails} -body {
    susize::proof::doubled_multiplier ".subckt cmult X REF VDD VSS IB1 IB2 IB3\nXC X Y sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=7x5\n.ends cmult\n" cmult_c1
} -returnCodes error -result {cannot double m=7x5 of XC, which must be a whole count}

test c1-ngspice {ngspice gives the doubled base capacitor twice the admittance at 1 kHz} -body {
    set stub ".subckt cmult X REF VDD VSS IB1 IB2 IB3\nXC X Y sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=3\nVY Y VSS 0\n.ends cmult\n"
    set deck [join [list "* Doubled base capacitor" ".lib [susize::spice::library sky130] tt" $stub \
        [susize::proof::doubled_multiplier $stub cmult_c1] \
        "XA A 0 0 0 0 0 0 cmult" "XB B 0 0 0 0 0 0 cmult_c1" \
        "IA 0 A dc 0 ac 1" "IB 0 B dc 0 ac 1" "RA A 0 1e12" "RB B 0 1e12" \
        ".control" "ac lin 1 1k 1k" "let ratio = imag(1/v(b))/imag(1/v(a))" "print ratio" ".endc" ".end"] \n]
    set folder [file join $scratch doubled]
    set result [dict get [susize::spice::pool [list [dict create name doubled dir $folder deck $deck]] 1] doubled]
    if {$result ne "ok"} {
        error "doubled: $result"
    }
    if {![regexp -line {^ratio\s*=\s*(\S+)} [slurp [file join $folder run.log]] -> ratio]} {
        error "the doubled deck printed no ratio"
    }
    near $ratio 2 1e-6
} -result 1

# Filter cut-off of the hand-written sweep: ideal capacitors of 1.365 nF and
# 2.73 nF across 20 Mohm, read with 22 Mohm in the filter, so H is the
# Butterworth 1/(1 + (f/f0)^4) with f0 = 1/(2 pi sqrt 2 (22 Mohm) (1.365 nF))
set butterworth [expr {(10 ** 0.3 - 1) ** 0.25 / (2 * acos(-1) * sqrt(2) * 22e6 * 1.365e-9)}]

test filter-hand {the hand-written sweep gives the Butterworth cut-off, 3.743 Hz, within 0.1 %} -body {
    set cutoff [susize::proof::filter_cutoff [file join $cases good] lowest 20e6 22e6]
    list [near $cutoff $butterworth 1e-3] [format %.3f $butterworth]
} -result {1 3.743}

test filter-resistance {the filter's resistance, not the bench's, sets the cut-off} -body {
    near [susize::proof::filter_cutoff [file join $cases good] lowest 20e6 20e6] $butterworth 1e-3
} -result 0

test filter-missing {a run without its sweep fails} -body {
    set folder [case_run nosweep]
    file delete [file join $folder filter-lowest.raw]
    susize::proof::filter_cutoff $folder lowest 20e6 22e6
} -returnCodes error -match glob -result {*filter-lowest.raw: no such raw file}

test filter-garbled {a garbled impedance fails} -body {
    set folder [case_run garbled-sweep]
    damage [file join $folder filter-lowest.raw] 1.999976461981137e+07 1.99997646198x137e+07
    susize::proof::filter_cutoff $folder lowest 20e6 22e6
} -returnCodes error -match glob -result {*filter-lowest.raw:*: not a value of point 0*}

test filter-no-vector {a sweep without C1's imaginary part fails} -body {
    set folder [case_run novector]
    damage [file join $folder filter-lowest.raw] v(z1_imag) v(z1_phase)
    susize::proof::filter_cutoff $folder lowest 20e6 22e6
} -returnCodes error -result {plot unknown has no vector z1_imag}

test filter-short {a sweep that ends below 10 kHz fails} -body {
    set folder [case_run short-sweep]
    damage [file join $folder filter-lowest.raw] " 300\t1.000000000000000e+04" " 300\t9.900000000000000e+03"
    susize::proof::filter_cutoff $folder lowest 20e6 22e6
} -returnCodes error -match glob -result {*filter-lowest.raw runs from 1.0*e-02 to 9.9*e+03 Hz, not over 0.01 to 1e4 Hz}

test filter-error {an ngspice error in the log fails the sweep's reading} -body {
    set folder [case_run sweep-error]
    damage [file join $folder run.log] "No. of Data Rows" "Error: no such vector v(x_c1)\nNo. of Data Rows"
    susize::proof::filter_cutoff $folder lowest 20e6 22e6
} -returnCodes error -match glob -result {*ngspice error: Error: no such vector v(x_c1)}

# The bench command exits non-zero when ngspice fails, though ngspice exits 0
test bench-ngspice-error {a header that ngspice cannot read makes the bench fail} -body {
    set folder [file join $scratch bench]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach cell {cm_amp ota_sense ota_gain ota_out cmult} {
        set input [open [file join $root build cells $cell.spice]]
        puts $handle [read $input]
        close $input
    }
    close $handle
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER tt_027C_0v80 SIGNOFF_DIR $folder SIGNOFF_TEMP 27 \
        SIGNOFF_HEADER [file join $cases broken.spice] SIGNOFF_NETLIST $netlist SIGNOFF_SETTING 1]
    cd $root
    set status [catch {exec tclsh [file join $root benches proof run.tcl] --fits [file join $root build models sky130A.fits.tcl] \
        --sizes [file join $root designs cmult study-sizes.tcl] --bias [file join $cases bias.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [regexp {proof: ngspice at tt_027C_0v80: ngspice error} $output]
} -result {1 1}

cleanupTests
