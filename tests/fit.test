# Fit tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::fit
set cases [file join $root tests cases fit]
set scratch [makeDirectory fit-scratch]

proc read_dict {path} {
    susize::cell::read_dict $path "case file" "keys and values"
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Write text to a scratch file and return its path
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A transfer curve of an ideal weak-inversion device: ID = I0 exp(VG/(n UT))
proc exponential {n i0 from step count} {
    set ut 0.025865
    set vg {}
    set id {}
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {$from + $step * $k}]
        lappend vg $v
        lappend id [expr {$i0 * exp($v / ($n * $ut))}]
    }
    return [list $vg $id]
}

set devices [susize::sweep::read_devices [file join $cases devices.tcl]]
set truth [read_dict [file join $cases truth.tcl]]
set expected [read_dict [file join $cases expected.tcl]]
set synthetic [susize::fit::fit_corner [file join $cases synthetic.raw] [file join $cases synthetic.mismatch.raw] \
    $devices {name tt_027C_0v80 temp 27}]

# Synthetic curves of known parameters
foreach name [dict keys $truth] {
    test synthetic-$name "the fit recovers every parameter of $name within 1 %" -body {
        set fit [dict get $synthetic $name]
        set misses {}
        foreach key {n vt0 ispec va_1n va_10n st sf ef st_10p st_100p} {
            if {![near [dict get $fit $key] [dict get $truth $name $key] 0.01]} {
                lappend misses $key [dict get $fit $key]
            }
        }
        dict for {key value} [dict get $expected $name] {
            if {![near [dict get $fit $key] $value 0.01]} {
                lappend misses $key [dict get $fit $key]
            }
        }
        set misses
    } -result {}
}

test synthetic-kappa {kappa is the inverse of n} -body {
    set fit [dict get $synthetic nfet_rail_w4_l0p5]
    near [expr {[dict get $fit kappa] * [dict get $fit n]}] 1 1e-9
} -result 1

test synthetic-rail-no-junction {a rail device has no junction figures} -body {
    set fit [dict get $synthetic nfet_rail_w4_l0p5]
    list [dict exists $fit ij_1n] [dict exists $fit gj_1n]
} -result {0 0}

# The thermal voltage against kT/q by hand at 27 C: 1.380649e-23 * 300.15 / 1.602177e-19
test thermal-voltage {UT at 27 C is 25.865 mV} -body {
    near [susize::fit::thermal_voltage 27] 0.0258649 1e-4
} -result 1

# EKV current against its two asymptotes by hand
test ekv-weak-inversion {deep in weak inversion the EKV current is IS exp((VG - VT0)/(n UT))} -body {
    set ut 0.025865
    set current [susize::fit::ekv_current -0.1 0.4 1.4 0.5 1e-7 2.0 $ut]
    near $current [expr {2e-7 * exp((-0.1 - 0.5) / (1.4 * $ut))}] 1e-3
} -result 1

test ekv-strong-inversion {far above threshold the EKV current is IS ((VG - VT0)/(2 n UT))^2} -body {
    set ut 0.025865
    set current [susize::fit::ekv_current 1.5 2.0 1.4 0.5 1e-7 2.0 $ut]
    near $current [expr {2e-7 * ((1.5 - 0.5) / (2 * 1.4 * $ut)) ** 2}] 0.01
} -result 1

# Fit window
test window-ten-points {ten points inside the window are enough} -body {
    lassign [exponential 1.3 1e-11 0.0 0.005 10] vg id
    set vg [linsert $vg 0 -0.1]
    set id [linsert $id 0 1e-16]
    dict get [susize::fit::fit_transfer $vg $id 0.4 1.0 0.025865] points
} -result 10

test window-nine-points {nine points inside the window fail} -body {
    lassign [exponential 1.3 1e-11 0.0 0.005 9] vg id
    set vg [linsert $vg 0 -0.1]
    set id [linsert $id 0 1e-16]
    susize::fit::fit_transfer $vg $id 0.4 1.0 0.025865
} -returnCodes error -match glob -result {only 9 sweep points lie inside the fit window*}

test window-floor-first {the window starts at ten times the least current when it comes first} -body {
    lassign [exponential 1.3 3e-12 0.0 0.005 200] vg id
    format %.3g [dict get [susize::fit::fit_transfer $vg $id 0.4 1.0 0.025865] low]
} -result 3e-11

test window-floor-middle {the window starts at ten times the least current when it comes after a fall} -body {
    lassign [exponential 1.3 3e-12 0.0 0.005 200] vg id
    set falling [lmap value [lreverse [lrange $id 1 20]] {expr {$value * 2}}]
    set id [concat $falling $id]
    set vg [concat [lmap k [lrange $vg 0 19] {expr {$k - 0.1}}] $vg]
    format %.3g [dict get [susize::fit::fit_transfer $vg $id 0.4 1.0 0.025865] low]
} -result 3e-11

test window-floor-least {the window starts at 10 pA above a lower floor} -body {
    lassign [exponential 1.3 1e-13 0.0 0.005 300] vg id
    format %.3g [dict get [susize::fit::fit_transfer $vg $id 0.4 1.0 0.025865] low]
} -result 1e-11

test window-top {the window ends at 1 uA a square} -body {
    lassign [exponential 1.3 1e-12 0.0 0.005 300] vg id
    dict get [susize::fit::fit_transfer $vg $id 0.4 0.5 0.025865] high
} -result 5e-7

test transfer-negative-current {a current that is not positive fails} -body {
    lassign [exponential 1.3 1e-12 0.0 0.005 100] vg id
    lset id 3 -1e-15
    susize::fit::fit_transfer $vg $id 0.4 1.0 0.025865
} -returnCodes error -result {the drain current is not positive everywhere in the transfer sweep}

# Slope factor bounds
test slope-factor-above {a slope factor just above 5 fails} -body {
    lassign [exponential 5.1 1e-11 0.0 0.005 200] vg id
    susize::fit::fit_transfer $vg $id 0.4 100.0 0.025865
} -returnCodes error -match glob -result {the fitted slope factor 5.1 is outside 0.8 to 5}

test slope-factor-below {a slope factor just below 0.8 fails} -body {
    lassign [exponential 0.78 1e-11 0.0 0.002 200] vg id
    susize::fit::fit_transfer $vg $id 0.4 100.0 0.025865
} -returnCodes error -match glob -result {the fitted slope factor 0.78 is outside 0.8 to 5}

test slope-factor-inside {slope factors just inside both bounds fit} -body {
    lassign [exponential 4.9 1e-11 0.0 0.005 200] vg id
    set high [dict get [susize::fit::fit_transfer $vg $id 0.4 100.0 0.025865] n]
    lassign [exponential 0.82 1e-11 0.0 0.002 200] vg id
    set low [dict get [susize::fit::fit_transfer $vg $id 0.4 100.0 0.025865] n]
    list [near $high 4.9 0.01] [near $low 0.82 0.01]
} -result {1 1}

# Bias crossing
test crossing-last-rise {the bias is the last rising crossing, after a bump below it} -body {
    set vg {0.0 0.1 0.2 0.3 0.4 0.5}
    set id {1e-10 2e-9 5e-10 8e-10 2e-9 4e-9}
    format %.4f [susize::fit::crossing $vg $id 1e-9]
} -result 0.3244

test crossing-single {a single rising crossing is interpolated in ln(ID)} -body {
    format %.4f [susize::fit::crossing {0.0 0.1} {1e-10 1e-8} 1e-9]
} -result 0.0500

test crossing-never {a current that never reaches the target fails} -body {
    susize::fit::crossing {0.0 0.1 0.2} {1e-12 1e-11 1e-10} 1e-9
} -returnCodes error -result {the current never rises through 1e-09 A in the sweep}

test crossing-above {a current that starts above the target fails} -body {
    susize::fit::crossing {0.0 0.1 0.2} {2e-9 3e-9 4e-9} 1e-9
} -returnCodes error -result {the current never rises through 1e-09 A in the sweep}

# Early voltage
test output-early {the Early voltage is ID/gds at the middle of 0.2 to 0.6 V} -body {
    set vds {0.1 0.2 0.3 0.4 0.5 0.6 0.7}
    set id [lmap v $vds {expr {1e-9 * (1 + ($v - 0.4) / 4.0)}}]
    format %.4f [dict get [susize::fit::fit_output $vds $id] va]
} -result 4.0000

test output-three-points {three points in the range are enough} -body {
    set vds {0.1 0.2 0.4 0.6 0.7}
    set id [lmap v $vds {expr {1e-9 * (1 + ($v - 0.4) / 4.0)}}]
    format %.4f [dict get [susize::fit::fit_output $vds $id] va]
} -result 4.0000

test output-two-points {two points in the range fail} -body {
    susize::fit::fit_output {0.1 0.2 0.6 0.7} {1e-9 1e-9 1.1e-9 1.2e-9}
} -returnCodes error -result {fewer than 3 output sweep points lie between 0.2 and 0.6 V}

test output-flat {a flat output current has no Early voltage} -body {
    susize::fit::fit_output {0.2 0.4 0.6} {1e-9 1e-9 1e-9}
} -returnCodes error -result {the output conductance is not positive, so there is no Early voltage}

test output-falling {a falling output current has no Early voltage} -body {
    susize::fit::fit_output {0.2 0.4 0.6} {1.01e-9 1e-9 0.99e-9}
} -returnCodes error -result {the output conductance is not positive, so there is no Early voltage}

test output-barely-rising {a barely rising output current gives a large Early voltage} -body {
    format %.3g [dict get [susize::fit::fit_output {0.2 0.4 0.6} {0.999e-9 1e-9 1.001e-9}] va]
} -result 200

# Noise
test noise-six-points {six spectrum points are enough} -body {
    set frequency {1 10 100 1000 10000 100000}
    set spectrum [lmap f $frequency {expr {1e-28 + 1e-26 / $f}}]
    set fit [susize::fit::fit_noise $frequency $spectrum]
    list [near [dict get $fit white] 1e-28 0.01] [near [dict get $fit flicker] 1e-26 0.01] \
        [near [dict get $fit ef] 1 0.01]
} -result {1 1 1}

test noise-five-points {five spectrum points fail} -body {
    susize::fit::fit_noise {1 10 100 1000 10000} {1 1 1 1 1}
} -returnCodes error -result {the noise spectrum has fewer than 6 points}

test noise-zero {a spectrum value that is not positive fails} -body {
    susize::fit::fit_noise {1 10 100 1000 10000 100000} {1e-26 1e-27 0 1e-28 1e-28 1e-28}
} -returnCodes error -result {the noise spectrum is not positive everywhere}

# Thermal level with a held flicker term
proc band {} {
    lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {1e3 * 10 ** ($k / 5.0)}}
}

# Flicker term of 1/f whose share of the spectrum at 1 kHz is share
proc flicker_for {white share} {
    expr {$white * $share / (1 - $share) * 1e3}
}

foreach {key white flicker ef} {10p 1.9e-30 4e-28 1.2 100p 2.4e-29 5.5e-28 0.88} {
    test thermal-recovers-$key "the thermal level of a $key band is recovered within 1 % with its flicker term held" -body {
        set spectrum [lmap f [band] {expr {$white + $flicker * $f ** -$ef}}]
        set fit [susize::fit::fit_thermal [band] $spectrum $flicker $ef]
        list [near [dict get $fit white] $white 0.01] [expr {[dict get $fit rms] < 1e-6}]
    } -result {1 1}
}

test thermal-without-flicker-term {a fit that ignores the flicker term fails or misses the thermal level by more than 1 %} -body {
    set spectrum [lmap f [band] {expr {2.4e-29 + 5.5e-28 * $f ** -0.88}}]
    expr {[catch {susize::fit::fit_thermal [band] $spectrum 0 0.88} fit]
        || ![near [dict get $fit white] 2.4e-29 0.01]}
} -result 1

test thermal-six-points {six band values are enough} -body {
    set frequency [lrange [band] 0 5]
    near [dict get [susize::fit::fit_thermal $frequency [lrepeat 6 3e-30] 0 1] white] 3e-30 0.01
} -result 1

test thermal-five-points {five band values fail} -body {
    susize::fit::fit_thermal [lrange [band] 0 4] [lrepeat 5 3e-30] 0 1
} -returnCodes error -result {the thermal noise band has 5 values at 5 frequencies, not 6 or more of each}

test thermal-count-differs {a band with fewer values than frequencies fails} -body {
    susize::fit::fit_thermal [band] [lrepeat 10 3e-30] 0 1
} -returnCodes error -result {the thermal noise band has 10 values at 11 frequencies, not 6 or more of each}

test thermal-zero {a band value that is not positive fails} -body {
    susize::fit::fit_thermal [band] [lreplace [lrepeat 11 3e-30] 3 3 0] 0 1
} -returnCodes error -result {the thermal noise band is not positive everywhere}

test thermal-garbled {a band value that is no number fails} -body {
    susize::fit::fit_thermal [band] [lreplace [lrepeat 11 3e-30] 3 3 3e-3x0] 0 1
} -returnCodes error -result {the thermal noise band is not positive everywhere}

foreach {name share result} {
    above 0.101 error
    inside 0.099 ok
} {
    test thermal-share-$name "a held flicker term of [expr {100 * $share}] % at the band's lowest frequency gives $result" -body {
        set flicker [flicker_for 3e-30 $share]
        set spectrum [lmap f [band] {expr {3e-30 + $flicker / $f}}]
        set code [catch {susize::fit::fit_thermal [band] $spectrum $flicker 1} message]
        list [expr {$code ? "error" : "ok"}] [string match {the held flicker term is 10.1 % of the noise at 1000 Hz, more than 10 %} $message]
    } -result [list $result [expr {$result eq "error"}]]
}

test thermal-share-lowest {the share is taken at the lowest frequency when the band falls} -body {
    set flicker [flicker_for 3e-30 0.101]
    set frequency [lreverse [band]]
    set spectrum [lmap f $frequency {expr {3e-30 + $flicker / $f}}]
    susize::fit::fit_thermal $frequency $spectrum $flicker 1
} -returnCodes error -result {the held flicker term is 10.1 % of the noise at 1000 Hz, more than 10 %}

# Ten values alternating a factor exp(d) above and below a level leave a
# residual of exactly d rms
foreach {name spread result} {
    above 0.0201 error
    inside 0.0199 ok
} {
    test thermal-rms-$name "a band spread by [expr {100 * $spread}] % rms gives $result" -body {
        set frequency [lrange [band] 0 9]
        set spectrum [lmap k {0 1 2 3 4 5 6 7 8 9} {expr {3e-30 * exp(($k % 2 ? 1 : -1) * $spread)}}]
        set code [catch {susize::fit::fit_thermal $frequency $spectrum 0 1} message]
        list [expr {$code ? "error" : "ok"}] [string match {the thermal noise band departs from its fit by 2.01 % rms, more than 2 %} $message]
    } -result [list $result [expr {$result eq "error"}]]
}

test corner-missing-thermal {a variant without its 10 pA band fails} -body {
    susize::fit::fit_corner [file join $cases no_thermal.raw] [file join $cases synthetic.mismatch.raw] \
        $devices {name tt_027C_0v80 temp 27}
} -returnCodes error -match glob -result {*no_thermal.raw: pfet_rail_w0p42_l8: no vector sid_10p_pfet_rail_w0p42_l8 in the sweep}

test corner-thermal-no-crossing {a variant whose current never rises through 10 pA fails} -body {
    set vectors [susize::fit::Vectors [file join $cases synthetic.raw]]
    set variant [lindex [susize::sweep::variants $devices] 0]
    lassign [dict get $vectors id_nfet_rail_w4_l0p5] vg id
    set id [lmap i $id {expr {max($i, 2e-11)}}]
    susize::fit::fit_variant $variant $devices 27 [dict replace $vectors id_nfet_rail_w4_l0p5 [list $vg $id]]
} -returnCodes error -result {nfet_rail_w4_l0p5 at 10p: the current never rises through 1e-11 A in the sweep}

# Raw files
foreach {name message} {
    empty.raw {no plot in the raw file}
    no_points.raw {the plot header has no No. Points}
    complex.raw {only real plots are read, not complex}
    bad_variable.raw {expected variable 1*}
    no_values.raw {expected Values:}
    garbled_value.raw {not a value of point 1*}
    nan_value.raw {not a value of point 0*}
    truncated.raw {the raw file ends inside the values of*}
    bad_header.raw {not a raw-file header line*}
} {
    test raw-$name "a raw file that is $name fails" -body {
        susize::spice::read_raw [file join $cases $name]
    } -returnCodes error -match glob -result "*$name*$message"
}

test raw-missing {a missing raw file fails} -body {
    susize::spice::read_raw [file join $cases nosuch.raw]
} -returnCodes error -match glob -result {*nosuch.raw: no such raw file}

test raw-good {a small raw file reads into its vectors} -body {
    set plot [lindex [susize::spice::read_raw [file join $cases small.raw]] 0]
    list [dict get $plot scale] [dict get $plot vectors]
} -result {v-sweep {v-sweep {0.000000000000000e+00 5.000000000000000e-01} id_a {1.000000000000000e-12 2.000000000000000e-09}}}

test raw-vector-twice {a vector in two plots fails} -body {
    susize::fit::Vectors [file join $cases twice.raw]
} -returnCodes error -match glob -result {*vector id_a appears twice}

test corner-missing-vector {a variant without its vectors fails} -body {
    susize::fit::fit_corner [file join $cases small.raw] [file join $cases synthetic.mismatch.raw] \
        $devices {name tt_027C_0v80 temp 27}
} -returnCodes error -match glob -result {*nfet_rail_w4_l0p5: no vector id_nfet_rail_w4_l0p5 in the sweep}

test corner-missing-capacitance {a variant without one of its capacitance vectors fails} -body {
    set vectors [susize::fit::Vectors [file join $cases synthetic.raw]]
    set variant [lindex [susize::sweep::variants $devices] 0]
    susize::fit::fit_variant $variant $devices 27 [dict remove $vectors cgd_nfet_rail_w4_l0p5]
} -returnCodes error -result {nfet_rail_w4_l0p5: no vector cgd_nfet_rail_w4_l0p5 in the sweep}

test corner-missing-copies {a variant without its mismatch copies fails} -body {
    susize::fit::fit_corner [file join $cases synthetic.raw] [file join $cases no_copies.mismatch.raw] \
        $devices {name tt_027C_0v80 temp 27}
} -returnCodes error -match glob -result {*no_copies.mismatch.raw: nfet_dtmos_w4_l0p5: no vector vg_nfet_dtmos_w4_l0p5 in the mismatch sweep}

test corner-garbled-copies {a garbled mismatch sweep fails} -body {
    susize::fit::fit_corner [file join $cases synthetic.raw] [file join $cases garbled.mismatch.raw] \
        $devices {name tt_027C_0v80 temp 27}
} -returnCodes error -match glob -result {*garbled.mismatch.raw:*: not a value of point 2:*}

test corner-missing-copies-file {a missing mismatch sweep fails} -body {
    susize::fit::fit_corner [file join $cases synthetic.raw] [file join $cases nosuch.mismatch.raw] \
        $devices {name tt_027C_0v80 temp 27}
} -returnCodes error -match glob -result {*nosuch.mismatch.raw: no such raw file}

# Capacitances from the op parameters of an nfet W 4 / L 8 at 1 nA, tt_027C_0v80
set op {cgg 9.970e-14 cgs -6.53e-14 cgd -8.74e-17 cgb -3.4313e-14 cgso 1.03e-15 cgdo 1.01e-15
    cgbo 8e-20 capbd 1.83e-15 capbs 2.26e-15}

test capacitance-parts {the gate capacitance adds the overlaps, and each part is its overlap less the intrinsic derivative} -body {
    lmap {key value} [susize::fit::fit_capacitances $op] {list $key [format %.5g $value]}
} -result {{cgg 1.0174e-13} {cgs 6.633e-14} {cgd 1.0974e-15} {cgb 3.4313e-14} {cbd 1.83e-15} {cbs 2.26e-15}}

test capacitance-gate-zero {a gate capacitance of zero fails} -body {
    susize::fit::fit_capacitances [dict replace $op cgg 0 cgs 0 cgd 0 cgb 0 cgso 0 cgdo 0 cgbo 0]
} -returnCodes error -result {the gate capacitance 0 F is not positive}

test capacitance-gate-small {a gate capacitance just above zero passes} -body {
    set parts [susize::fit::fit_capacitances [dict replace $op cgg 0 cgs 0 cgd 0 cgb 0 cgso 1e-21 cgdo 0 cgbo 0]]
    dict get $parts cgg
} -result 1e-21

foreach {name sum result} {
    above 0.0101 {error}
    below -0.0101 {error}
    inside_above 0.0099 {ok}
    inside_below -0.0099 {ok}
} {
    test capacitance-balance-$name "intrinsic gate capacitances summing to [expr {100 * $sum}] % of cgg give $result" -body {
        set cgb [expr {-(9.970e-14 - 6.53e-14 - 8.74e-17) + $sum * 9.970e-14}]
        set code [catch {susize::fit::fit_capacitances [dict replace $op cgb $cgb]} message]
        list [expr {$code ? "error" : "ok"}] [string match {the intrinsic gate capacitances sum to * F, more than 1 % of cgg 9.97e-14 F} $message]
    } -result [list $result [expr {$result eq "error"}]]
}

test capacitance-missing {op parameters without cgbo fail} -body {
    susize::fit::fit_capacitances [dict remove $op cgbo]
} -returnCodes error -result {no number for the op parameter cgbo}

test capacitance-garbled {an op parameter that is no number fails} -body {
    susize::fit::fit_capacitances [dict replace $op cgs 1.2x-15]
} -returnCodes error -result {no number for the op parameter cgs}

foreach junction {capbd capbs} {
    test capacitance-$junction-zero "a $junction of zero fails" -body {
        susize::fit::fit_capacitances [dict replace $op $junction 0]
    } -returnCodes error -result "the junction capacitance $junction 0 F is not positive"

    test capacitance-$junction-small "a $junction just above zero passes" -body {
        dict exists [susize::fit::fit_capacitances [dict replace $op $junction 1e-21]] cgg
    } -result 1
}

# Mismatch figures by hand: gate voltages 2 mV and 1 mV either side of 0.5 V
# have a sample standard deviation of sqrt(10/3) mV, times sqrt(4 * 1) for avt.
# The currents 0.9, 1, 1 and 1.1 nA have a relative one of sqrt(0.02/3).
set mismatch_vg {0.498 0.499 0.501 0.502}
set mismatch_id {0.9e-9 1e-9 1e-9 1.1e-9}

test mismatch-hand {avt and sigma_id agree with the hand calculation} -body {
    set figures [susize::fit::fit_mismatch $mismatch_vg $mismatch_id 4 1 4 0.5]
    list [format %.5g [dict get $figures avt]] [format %.5g [dict get $figures sigma_id]]
} -result [list [format %.5g [expr {sqrt(10e-6 / 3) * 2}]] [format %.5g [expr {sqrt(0.02 / 3)}]]]

test mismatch-fewer {one copy fewer than the device list names fails} -body {
    susize::fit::fit_mismatch [lrange $mismatch_vg 0 2] [lrange $mismatch_id 0 2] 4 1 4 0.5
} -returnCodes error -result {the mismatch sweep holds 3 gate voltages and 3 currents, not 4 of each}

test mismatch-more {one copy more than the device list names fails} -body {
    susize::fit::fit_mismatch [linsert $mismatch_vg end 0.5005] [linsert $mismatch_id end 1e-9] 4 1 4 0.5
} -returnCodes error -result {the mismatch sweep holds 5 gate voltages and 5 currents, not 4 of each}

test mismatch-current-count {a current count unlike the gate voltage count fails} -body {
    susize::fit::fit_mismatch $mismatch_vg [lrange $mismatch_id 0 2] 4 1 4 0.5
} -returnCodes error -result {the mismatch sweep holds 4 gate voltages and 3 currents, not 4 of each}

test mismatch-two-equal {two copies with one gate voltage fail, because the kit drew no mismatch for each} -body {
    susize::fit::fit_mismatch {0.498 0.499 0.499 0.502} $mismatch_id 4 1 4 0.5
} -returnCodes error -result {only 3 of the 4 copies differ in gate voltage, so the kit did not draw a mismatch for every instance}

test mismatch-all-equal {copies that all have one gate voltage fail} -body {
    susize::fit::fit_mismatch {0.5 0.5 0.5 0.5} $mismatch_id 4 1 4 0.5
} -returnCodes error -result {only 1 of the 4 copies differ in gate voltage, so the kit did not draw a mismatch for every instance}

test mismatch-current-zero {a copy with no drain current fails} -body {
    susize::fit::fit_mismatch $mismatch_vg {0.9e-9 1e-9 0 1.1e-9} 4 1 4 0.5
} -returnCodes error -result {a drain current of the copies is not positive}

# The mean of the hand case lies at 0.5 V and its standard deviation is 1.8257 mV
foreach {name nominal result} {
    above 0.50183 error
    below 0.49817 error
    inside_above 0.50182 ok
    inside_below 0.49818 ok
} {
    test mismatch-mean-$name "a nominal gate voltage of $nominal V against copies about 0.5 V gives $result" -body {
        set code [catch {susize::fit::fit_mismatch $mismatch_vg $mismatch_id 4 1 4 $nominal} message]
        list [expr {$code ? "error" : "ok"}] [string match {the mean gate voltage of the copies 0.5 V lies more than one standard deviation (0.00183 V) from the nominal * V} $message]
    } -result [list $result [expr {$result eq "error"}]]
}

# Whole runs of susize fit, which leave no fits file when they fail
proc fit_run {limits sweeps} {
    set out [file join $::scratch fits.tcl]
    scratch_file fits.tcl "stale\n"
    set code [catch {exec tclsh [file join $::root susize bin susize] fit --limits $limits \
        --devices [file join $::cases devices.tcl] --sweeps $sweeps --out $out 2>@1} output]
    return [list $code [lindex [split $output \n] 0] [file exists $out] [file exists $out.part]]
}

proc sweep_folder {name files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {from to} $files {
        file copy [file join $::cases $from] [file join $folder $to]
    }
    return $folder
}

test run-good {a whole run writes the fits file with its generator line} -body {
    set folder [sweep_folder good {synthetic.raw tt_027C_0v80.raw synthetic.mismatch.raw tt_027C_0v80.mismatch.raw}]
    set result [fit_run [file join $cases typical.toml] $folder]
    set handle [open [file join $scratch fits.tcl]]
    set first [gets $handle]
    close $handle
    list [lindex $result 0] $first [dict keys [susize::fit::read [file join $scratch fits.tcl]]]
} -result {0 {# sky130A weak-inversion fits, written by susize fit} tt_027C_0v80}

test run-missing-corner {a corner without a sweep fails and leaves no fits file} -body {
    set folder [sweep_folder missing {synthetic.raw tt_027C_0v80.raw synthetic.mismatch.raw tt_027C_0v80.mismatch.raw
        synthetic.mismatch.raw ss_n40C_0v72.mismatch.raw}]
    fit_run [file join $cases two_corners.toml] $folder
} -match regexp -result {^1 \{susize: no sweep in \S+ for 1 corners: ss_n40C_0v72\} 0 0$}

test run-missing-mismatch {a corner without a mismatch sweep fails and leaves no fits file} -body {
    set folder [sweep_folder missing-mismatch {synthetic.raw tt_027C_0v80.raw}]
    fit_run [file join $cases typical.toml] $folder
} -match regexp -result {^1 \{susize: no mismatch sweep in \S+ for 1 corners: tt_027C_0v80\} 0 0$}

test run-garbled {a garbled sweep fails and leaves no fits file} -body {
    set folder [sweep_folder garbled {garbled_value.raw tt_027C_0v80.raw synthetic.mismatch.raw tt_027C_0v80.mismatch.raw}]
    fit_run [file join $cases typical.toml] $folder
} -match regexp -result {^1 \{susize: \S+tt_027C_0v80.raw:\d+: not a value of point 1: .*\} 0 0$}

test run-missing-thermal {a sweep without a 10 pA band fails and leaves no fits file} -body {
    set folder [sweep_folder missing-thermal {no_thermal.raw tt_027C_0v80.raw synthetic.mismatch.raw tt_027C_0v80.mismatch.raw}]
    fit_run [file join $cases typical.toml] $folder
} -match regexp -result {^1 \{susize: \S+tt_027C_0v80.raw: pfet_rail_w0p42_l8: no vector sid_10p_pfet_rail_w0p42_l8 in the sweep\} 0 0$}

test run-garbled-thermal {a sweep with a garbled 10 pA band fails and leaves no fits file} -body {
    set folder [sweep_folder garbled-thermal {garbled_thermal.raw tt_027C_0v80.raw synthetic.mismatch.raw tt_027C_0v80.mismatch.raw}]
    fit_run [file join $cases typical.toml] $folder
} -match regexp -result {^1 \{susize: \S+tt_027C_0v80.raw:\d+: not a value of point 4: .*2\.7x0e-30\} 0 0$}

test run-garbled-mismatch {a garbled mismatch sweep fails and leaves no fits file} -body {
    set folder [sweep_folder garbled-mismatch {synthetic.raw tt_027C_0v80.raw garbled.mismatch.raw tt_027C_0v80.mismatch.raw}]
    fit_run [file join $cases typical.toml] $folder
} -match regexp -result {^1 \{susize: \S+tt_027C_0v80.mismatch.raw:\d+: not a value of point 2: .*\} 0 0$}

test run-equal-copies {a mismatch sweep whose copies are equal fails and leaves no fits file} -body {
    set folder [sweep_folder equal-copies {synthetic.raw tt_027C_0v80.raw equal.mismatch.raw tt_027C_0v80.mismatch.raw}]
    fit_run [file join $cases typical.toml] $folder
} -match regexp -result {^1 \{susize: \S+tt_027C_0v80.mismatch.raw: nfet_rail_w4_l0p5: only 1 of the 40 copies differ in gate voltage, so the kit did not draw a mismatch for every instance\} 0 0$}

test run-nokit {a kit with no models fails and leaves no fits file} -body {
    set folder [sweep_folder nokit {synthetic.raw tt_027C_0v80.raw synthetic.mismatch.raw tt_027C_0v80.mismatch.raw}]
    fit_run [file join $cases nokit.toml] $folder
} -result {1 {susize: kit nokit has no device models in susize (known: sky130)} 0 0}

# Fits file
test write-read {the fits file reads back with four significant digits} -body {
    set out [file join $scratch written.tcl]
    susize::fit::write {tt {dev {model m type nfet body rail w 4 l 0.5 ut 0.0258649 n 1.3500139 kappa 0.74073
        vt0 0.45 ispec 5.0007e-7 fit_rms 2.4e-5 i_vgs0 1e-11 vgs_1n 0.16094 vgs_10n 0.2425 va_1n 3.0 va_10n 2.5
        gm_1n 2.84e-8 st 2.2e-20 sf 4e-11 ef 1.2}}} $out test
    dict get [susize::fit::read $out] tt dev
} -result {model m type nfet body rail w 4 l 0.5 ut 0.02586 n 1.35 kappa 0.7407 vt0 0.45 ispec 5.001e-07 fit_rms 2.4e-05 i_vgs0 1e-11 vgs_1n 0.1609 vgs_10n 0.2425 va_1n 3 va_10n 2.5 gm_1n 2.84e-08 st 2.2e-20 sf 4e-11 ef 1.2}

test write-thermal-order {the thermal levels at 10 pA and 100 pA follow ef in order of current} -body {
    set out [file join $scratch thermal.tcl]
    susize::fit::write {tt {dev {st_100p 2.2e-20 model m st 2.1e-20 sf 4e-12 ef 1.2 st_10p 6.3e-21}}} $out test
    dict keys [dict get [susize::fit::read $out] tt dev]
} -result {model st sf ef st_10p st_100p}

test write-unknown-key {a fit key with no place in the file fails} -body {
    susize::fit::write {tt {dev {model m n 1.3 strange 1}}} [file join $scratch unknown.tcl] test
} -returnCodes error -match glob -result {fit keys * do not all have a place in the fits file}

test read-garbled {a fits file that is not a dict fails} -body {
    susize::fit::read [scratch_file garbled.tcl "# fits\ntt \{dev\n"]
} -returnCodes error -match glob -result {*not a dict of corners}

test read-missing {a missing fits file fails} -body {
    susize::fit::read [file join $scratch nosuch.tcl]
} -returnCodes error -match glob -result {*no such fits file}

cleanupTests
