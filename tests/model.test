# Multiplier model tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::model
package require susize::spice
set cases [file join $root tests cases model]
set scratch [makeDirectory model-scratch]
set sizes [file join $root designs cmult study-sizes.tcl]
set fits [susize::fit::read [file join $cases fits.tcl]]
set design [susize::model::read_design $sizes [file join $cases bias.tcl]]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Hand figures of the synthetic corner: every nfet has n = 1.25 (1.05 as
# DTMOS), UT = 25 mV, the Early voltage is out of the way and flicker noise is zero
set ut 0.025
set n 1.25
set n_dtmos 1.05
set i1 [expr {0.1e-9 / 2}]
set i2 [expr {0.2e-9 / 2}]
set i3 [expr {5e-9 / 2}]
set ro1 [expr {$n * $ut / $i1}]
set ro2 [expr {$n * $ut / $i2}]
set gm2 [expr {$i2 / ($n * $ut) / 2}]
set gm3 [expr {$i3 / ($n * $ut) / 2}]

puts "model: k, Z and the cut-off against the hand figures"

# The second and third pairs keep 7.9 and 6.0 UT here, and their drain
# conductance, exp(-6) of the diode's, takes 0.3 % from k
test k-hand {k = 4 Ro1 Ro2 Gm2 Gm3 at one point, which is IB3/IB1 here} -body {
    set small [susize::model::small_signal $fits $design tt_027C_0v80 lowest]
    set hand [expr {4 * $ro1 * $ro2 * $gm2 * $gm3}]
    list [near [dict get $small k] $hand 0.005] [near $hand 50 1e-9] \
        [near [dict get $small gm1] [expr {$i1 / ($n_dtmos * $ut)}] 1e-9]
} -result {1 1 1}

test k-follows-ib1 {k halves when IB1 doubles} -body {
    set lowest [dict get [susize::model::small_signal $fits $design tt_027C_0v80 lowest] k]
    set middle [dict get [susize::model::small_signal $fits $design tt_027C_0v80 middle] k]
    near [expr {$lowest / $middle}] 2 0.005
} -result 1

# Return the synthetic fits with one figure of a variant changed
proc fits_with {variant key value} {
    set changed $::fits
    dict set changed tt_027C_0v80 $variant $key $value
    return $changed
}

# Return the synthetic fits with a leaky W 4 L 8 DTMOS pfet: a junction of
# 20 pA at 1 nA, at the model's own gate voltage for 1 nA, and a conductance
# of 20 pA/UT
proc leaky_fits {} {
    set fitted [susize::model::device $::fits tt_027C_0v80 pfet dtmos 4 8]
    set leaky [fits_with pfet_dtmos_w4_l8 vgs_1n [susize::model::gate_voltage $fitted 1e-9]]
    dict set leaky tt_027C_0v80 pfet_dtmos_w4_l8 ij_1n 2e-11
    dict set leaky tt_027C_0v80 pfet_dtmos_w4_l8 gj_1n 8e-10
    return $leaky
}

test mirror-wells-hand {a pfet mirror whose wells draw part of its current copies the channel's share} -body {
    set fitted [susize::model::device $fits tt_027C_0v80 pfet dtmos 4 8]
    set reference [susize::model::device [leaky_fits] tt_027C_0v80 pfet dtmos 4 8 2]
    lassign [susize::model::MirrorWells $reference $reference 1e-9] channel current conductance
    # Each junction scales as exp(dVGS/UT) from the fitted point
    set scale [expr {exp(([susize::model::gate_voltage $reference $channel] \
        - [susize::model::gate_voltage $fitted 1e-9]) / 0.025)}]
    list [expr {abs($current - 4e-11 * $scale) < 1e-3 * $current}] \
        [expr {abs($channel + $current - 1e-9) < 1e-3 * 1e-9}] \
        [expr {abs($conductance - 1.6e-9 * $scale) < 1e-3 * $conductance}] \
        [expr {$current > 0.05e-9 && $current < 0.3e-9}]
} -result {1 1 1 1}

test dtmos-mirror-gate-body {a DTMOS mirror's gate-body capacitance does not load its diode, its gate-source capacitance does} -body {
    set pole [dict get [susize::model::small_signal $fits $design tt_027C_0v80 highest] poles p3]
    set gate_body [dict get [susize::model::small_signal [fits_with pfet_dtmos_w4_l8 cgb_1n 1e-13] \
        $design tt_027C_0v80 highest] poles p3]
    set gate_source [dict get [susize::model::small_signal [fits_with pfet_dtmos_w4_l8 cgs_1n 1e-13] \
        $design tt_027C_0v80 highest] poles p3]
    list [near $gate_body $pole 1e-12] [expr {$gate_source < 0.5 * $pole}]
} -result {1 1}

test mirror-copies-channel {with leaky wells the mirrors and VDD carry the channel's share} -body {
    set leaky [leaky_fits]
    set tight [susize::model::currents [susize::model::devices $fits $design tt_027C_0v80] \
        [dict get $design settings lowest]]
    set leaking [susize::model::currents [susize::model::devices $leaky $design tt_027C_0v80] \
        [dict get $design settings lowest]]
    set i3 [dict get $leaking i3]
    set channel [dict get $leaking channel]
    list [near [dict get $tight mirror] $i3 1e-9] [near [dict get $leaking mirror] $channel 1e-9] \
        [expr {$channel < 0.95 * $i3}] \
        [near [expr {[dict get $tight supply] - [dict get $leaking supply]}] [expr {2 * ($i3 - $channel)}] 1e-9]
} -result {1 1 1 1}

test out-pair-noise-copy {the third pair's drain noise reaches X with the square of the copied share} -body {
    set small [susize::model::small_signal [leaky_fits] $design tt_027C_0v80 lowest]
    set share [expr {[dict get $small copy] * [dict get $small saturation]}]
    set frequency 10.0
    set sources [susize::model::noise_sources $small 15e-12 $frequency]
    list [near [dict get $sources out_pair] [expr {2 * 2e-20 * $gm3 * 2 * $share ** 2}] 1e-6] \
        [expr {$share < 0.95}]
} -result {1 1}

test mirror-ratios {a pfet mirror of ratio 2 doubles k, an nfet mirror of ratio 2 raises it by half} -body {
    set k [dict get [susize::model::small_signal $fits $design tt_027C_0v80 lowest] k]
    set wide $design
    dict set wide sizes ota_out w_out [expr {2 * [dict get $design sizes ota_out w_out]}]
    set pfet [dict get [susize::model::small_signal $fits $wide tt_027C_0v80 lowest] k]
    set wide $design
    dict set wide sizes ota_out w_nout [expr {2 * [dict get $design sizes ota_out w_nout]}]
    set nfet [dict get [susize::model::small_signal $fits $wide tt_027C_0v80 lowest] k]
    list [near [expr {$pfet / $k}] 2 1e-3] [near [expr {$nfet / $k}] 1.5 1e-3]
} -result {1 1}

test load-stack-mismatch {the first OTA's two-device loads mismatch as one device of twice their length} -body {
    set sense [dict get $design sizes ota_sense]
    set load [expr {0.005 / sqrt(2 * [dict get $sense w_load] * [dict get $sense l_load])}]
    set sink [expr {0.005 / sqrt(3 * [dict get $sense w_sink] * [dict get $sense l_sink])}]
    set stage1 [dict get [susize::model::mismatch $fits $design tt_027C_0v80 lowest] stage1]
    near $stage1 [expr {sqrt(2 * ($load ** 2 + $sink ** 2))}] 1e-9
} -result 1

test fc-hand {fc = 1/(2 pi k R C)} -body {
    set prediction [susize::model::predict $fits $design tt_027C_0v80 lowest]
    near [dict get $prediction fc_hz] [expr {1 / (2 * acos(-1) * 50 * 20e6 * 15e-12)}] 0.005
} -result 1

test impedance-hand {Z at a tenth of Gm1/(2 pi C) is C (1 + k) in series with 1/(Gm1 (1 + k))} -body {
    set small [susize::model::small_signal $fits $design tt_027C_0v80 lowest]
    set gm1 [expr {$i1 / ($n_dtmos * $ut)}]
    set frequency [expr {0.1 * $gm1 / (2 * acos(-1) * 15e-12)}]
    lassign [susize::model::impedance $small 15e-12 $frequency] real imaginary
    set omega [expr {2 * acos(-1) * $frequency}]
    # The internal poles sit far above this frequency
    list [near $real [expr {1 / ($gm1 * 51)}] 0.01] [near $imaginary [expr {-1 / ($omega * 15e-12 * 51)}] 0.01]
} -result {1 1}

test noise-hand {input-referred noise density at one point, every source by hand} -body {
    set small [susize::model::small_signal $fits $design tt_027C_0v80 lowest]
    set k 50.0
    set st 2e-20
    set gm1 [expr {$i1 / ($n_dtmos * $ut)}]
    set frequency [expr {0.01 * $gm1 / (2 * acos(-1) * 15e-12)}]
    set x [expr {0.01}]
    set gm_first [expr {$i1 / ($n * $ut)}]
    set gm2_device [expr {$i2 / ($n * $ut)}]
    set gm3_device [expr {$i3 / ($n * $ut)}]
    set gm_pfet [expr {$i3 / (1.2 * $ut)}]
    # Sinks and loads of the first OTA, multiplied by k
    set first [expr {$st * $gm_first * ($k ** 2 * (1 + ($x / $k) ** 2) / (1 + $x ** 2) + $k ** 2 + 2 * $k ** 2)}]
    set follower [expr {$st * $gm1 * ((1 + $k) * $x) ** 2 / (1 + $x ** 2)}]
    # Second pair at the first output, second loads through the second gain
    set second [expr {2 * $st / $gm2_device * ($k / $ro1) ** 2 \
        + 2 * $st * $gm2_device * ($k / (2 * $gm2 * $ro1)) ** 2}]
    # Third pair and the three mirrors straight to X
    set third [expr {2 * $st * $gm3_device + 4 * $st * $gm_pfet + 2 * $st * $gm3_device}]
    set kelvin [expr {$ut * 1.602176634e-19 / 1.380649e-23}]
    set hand [expr {4 * 1.380649e-23 * $kelvin * 20e6 + 20e6 ** 2 * ($first + $follower + $second + $third)}]
    near [susize::model::noise_density $small 20e6 15e-12 $frequency] $hand 0.01
} -result 1

test triode-hand {a drain at 2 UT adds I e^-2/(UT (1 - e^-2)) of conductance} -body {
    near [susize::model::Triode 1e-9 0.05 0.025] [expr {1e-9 * exp(-2) / (0.025 * (1 - exp(-2)))}] 1e-9
} -result 1

test triode-reversed {a drain at or below its source takes the conductance at a tenth of UT} -body {
    list [near [susize::model::Triode 1e-9 0 0.025] [susize::model::Triode 1e-9 0.0025 0.025] 1e-12] \
        [near [susize::model::Triode 1e-9 -0.01 0.025] [susize::model::Triode 1e-9 0.0025 0.025] 1e-12]
} -result {1 1}

test supply-from-name {the supply comes from the corner name's last field} -body {
    list [susize::model::supply ss_n40C_0v72] [susize::model::supply tt_027C_0v80]
} -result {0.72 0.8}

test supply-garbled-name {a corner name without its supply fails} -body {
    susize::model::supply nokit_027C
} -returnCodes error -match glob -result {*does not end in its supply*}

test thermal-by-current {the thermal coefficient follows the current between 10 pA, 100 pA and 1 nA} -body {
    set device [dict create st 3e-20 st_100p 2e-20 st_10p 1e-20]
    list [format %.3g [susize::model::Thermal $device 1e-12]] [format %.3g [susize::model::Thermal $device 1e-11]] \
        [format %.3g [susize::model::Thermal [dict create st 3e-20 st_100p 1e-20 st_10p 2e-20] [expr {sqrt(1e-11 * 1e-10)}]]] \
        [format %.3g [susize::model::Thermal $device 1e-10]] [format %.3g [susize::model::Thermal $device 1e-8]] \
        [format %.3g [susize::model::Thermal [dict create st 3e-20] 1e-11]]
} -result {1e-20 1e-20 1.5e-20 2e-20 3e-20 3e-20}

test noise-integral-flat {integrated noise of a flat density is the density times the band} -body {
    proc flat {frequency} { return 3e-12 }
    near [susize::model::integrate flat 0.5 10.5] [expr {3e-12 * 10.0}] 1e-9
} -result 1

test noise-integral-flicker {a 1/f density integrates to its coefficient times ln(f2/f1)} -body {
    proc flicker {frequency} { return [expr {2e-12 / $frequency}] }
    near [susize::model::integrate flicker 0.5 40] [expr {2e-12 * log(80)}] 1e-6
} -result 1

test noise-integral-empty {an empty band fails} -body {
    susize::model::integrate flat 5 2
} -returnCodes error -match glob -result {*empty*}

# Loop gain against an ngspice AC of an ideal network with the same poles
puts "model: phase margin against an ngspice AC of an ideal network"

proc ideal_small {} {
    dict create k 40.0 gm1 2e-9 poles [dict create p1 2000.0 p2 20000.0 p3 60000.0 p4 30000.0]
}

test margin-ideal-network {the last unity crossing and its phase match ngspice within 1 degree} -body {
    set small [ideal_small]
    set resistance 20e6
    set capacitance 15e-12
    set model [susize::model::loop_margin $resistance $capacitance $small]
    set folder [file join $::scratch margin]
    file mkdir $folder
    set poles [dict get $small poles]
    # i_C = V sC/(1 + sC/Gm1) through a 0 V source, then k over three poles,
    # half of it over a fourth, and R
    set deck [join [list "* ideal loop" \
        "V1 in 0 dc 0 ac 1" "C1 in y $capacitance" "VS y z 0" "R1 z 0 [expr {1.0 / [dict get $small gm1]}]" \
        "H1 a 0 VS 1" \
        "E1 b1 0 a 0 1" "RP1 b1 c1 1" "CP1 c1 0 [expr {1.0 / [dict get $poles p1]}]" \
        "E2 b2 0 c1 0 1" "RP2 b2 c2 1" "CP2 c2 0 [expr {1.0 / [dict get $poles p2]}]" \
        "E3 b3 0 c2 0 1" "RP3 b3 c3 1" "CP3 c3 0 [expr {1.0 / [dict get $poles p3]}]" \
        "E4 b4 0 c3 0 1" "RP4 b4 c4 1" "CP4 c4 0 [expr {1.0 / [dict get $poles p4]}]" \
        "E5 t 0 value = \{[expr {$resistance * [dict get $small k] / 2.0}] * (v(c3) + v(c4))\}" \
        ".control" "ac dec 200 1m 10meg" \
        "let mag = abs(v(t))" "let phase = 180/pi*cph(v(t))" \
        "meas ac f_cross when mag=1 fall=last" "meas ac phase_cross find phase at=f_cross" \
        ".endc" ".end"] \n]
    set path [file join $folder ideal.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $folder ideal.log]
    exec ngspice -b $path >$log 2>@1
    susize::spice::check_log $log
    set handle [open $log]
    set text [read $handle]
    close $handle
    regexp {f_cross\s*=\s*(\S+)} $text -> crossing
    regexp {phase_cross\s*=\s*(\S+)} $text -> phase
    set margin [expr {180 - abs($phase)}]
    list [near [dict get $model crossing_hz] $crossing 0.01] \
        [expr {abs([dict get $model margin_deg] - $margin) < 1.0}] \
        [expr {[dict get $model margin_deg] > 10 && [dict get $model margin_deg] < 170}]
} -result {1 1 1}

test margin-no-crossing {a loop that never reaches 1 has no crossing} -body {
    set small [dict merge [ideal_small] {k 0.1}]
    dict get [susize::model::loop_margin 20e6 15e-12 $small] crossing_hz
} -result {}

test margin-high-loop {a loop above 1 at the top of the grid fails} -body {
    set small [dict create k 1e12 gm1 2e-9 poles [dict create p1 1e12 p2 1e12 p3 1e12 p4 1e12]]
    susize::model::loop_margin 20e6 15e-12 $small
} -returnCodes error -match glob -result {*stays above 1*}

# Device lookup and the EKV solutions
puts "model: devices, gate voltages and stacks"

test device-nearest {a W 16 L 4 nfet takes the W 4 L 8 fit, a W 0.42 L 20 the W 0.42 L 8} -body {
    set wide [susize::model::device $fits tt_027C_0v80 nfet source 16 4]
    set narrow [susize::model::device $fits tt_027C_0v80 nfet source 0.42 20]
    list [dict get $wide fit_w] [dict get $wide fit_l] [dict get $narrow fit_w] [dict get $narrow fit_l] \
        [format %.4g [dict get $narrow squares]]
} -result {4 8 0.42 8 0.021}

test device-stack {a stack of three is one device of three times the length} -body {
    set stack [susize::model::device $fits tt_027C_0v80 nfet rail 2 16 3]
    list [dict get $stack squares] [dict get $stack area] [format %.4g [dict get $stack sigma_vt]]
} -result {0.041666666666666664 96.0 0.0005103}

test gate-voltage-weak {in weak inversion ten times the current takes n UT ln 10 more} -body {
    set device [susize::model::device $fits tt_027C_0v80 nfet rail 4 8]
    set low [susize::model::gate_voltage $device 1e-12]
    set high [susize::model::gate_voltage $device 1e-11]
    near [expr {$high - $low}] [expr {1.25 * 0.025 * log(10)}] 0.01
} -result 1

test source-stack-two {two body-on-source devices sit u UT apart, exp(-u/n) + exp(-u) = 1} -body {
    set device [susize::model::device $fits tt_027C_0v80 nfet source 4 16]
    # Deep in weak inversion, where ln^2(1 + exp(x/2)) is exp(x) within 2e-4
    lassign [susize::model::source_stack $device 2 1e-15 0.5] top bottom
    set u [expr {($top - $bottom) / 0.025}]
    expr {abs(exp(-$u / 1.25) + exp(-$u) - 1) < 1e-3}
} -result 1

test device-missing-corner {fits of another corner fail} -body {
    susize::model::device $fits ss_n40C_0v72 nfet rail 4 8
} -returnCodes error -result {no fits for corner ss_n40C_0v72}

test predict-missing-corner {a prediction at a corner the fits lack fails} -body {
    susize::model::predict $fits $design ff_085C_0v88 lowest
} -returnCodes error -result {no fits for corner ff_085C_0v88}

test predict-missing-setting {a bias set the design lacks fails} -body {
    susize::model::predict $fits $design tt_027C_0v80 quiet
} -returnCodes error -result {the design has no bias set quiet}

test device-bad-type {a device type other than nfet or pfet fails} -body {
    susize::model::device $fits tt_027C_0v80 nokit rail 4 8
} -returnCodes error -match glob -result {*not nfet or pfet*}

test capacitance-missing {fits without capacitance fail the poles} -body {
    set bare $fits
    dict for {name fit} [dict get $fits tt_027C_0v80] {
        dict unset bare tt_027C_0v80 $name cgs_1n
    }
    susize::model::small_signal $bare $design tt_027C_0v80 lowest
} -returnCodes error -match glob -result {*no cgs capacitance*}

test avt-missing {fits without avt fail the mismatch} -body {
    set bare $fits
    dict for {name fit} [dict get $fits tt_027C_0v80] {
        dict unset bare tt_027C_0v80 $name avt
    }
    susize::model::mismatch $bare $design tt_027C_0v80 lowest
} -returnCodes error -match glob -result {*no avt*}

# Design files
puts "model: sizes and bias files"

test design-missing-cell {sizes without the third OTA fail} -body {
    set path [scratch_file sizes.tcl "cmult {leaf cmult}\nota_sense {leaf ota_sense}\nota_gain {leaf ota_gain}\ncm_amp {leaf cm_amp}\n"]
    susize::model::read_design $path [file join $cases bias.tcl]
} -returnCodes error -match glob -result {*no sizes for cell ota_out}

test design-garbled-sizes {a sizes file that is no dict fails} -body {
    set path [scratch_file garbled.tcl "cmult \{leaf cmult\n"]
    susize::model::read_design $path [file join $cases bias.tcl]
} -returnCodes error -match glob -result {*not a dict*}

test design-missing-set {a bias file without the highest set fails} -body {
    set path [scratch_file bias1.tcl "resistance 20e6\ncapacitance 15e-12\nsettings {lowest {ib1 1e-11 ib2 2e-10 ib3 5e-9} middle {ib1 1e-10 ib2 2e-10 ib3 5e-9}}\n"]
    susize::model::read_design $sizes $path
} -returnCodes error -match glob -result {*no bias set highest}

test design-garbled-current {a bias current that is no number fails} -body {
    set path [scratch_file bias2.tcl "resistance 20e6\ncapacitance 15e-12\nsettings {lowest {ib1 1e-11 ib2 2e-10 ib3 5n} middle {ib1 1e-10 ib2 2e-10 ib3 5e-9} highest {ib1 1e-9 ib2 2e-10 ib3 5e-9}}\n"]
    susize::model::read_design $sizes $path
} -returnCodes error -match glob -result {*lowest ib3 must be a positive current*}

test design-missing-file {a missing bias file fails} -body {
    susize::model::read_design $sizes [file join $::scratch none.tcl]
} -returnCodes error -match glob -result {*no such bias file}

test factor-four-applies {the factor_four patch applies to a copy of the model and drops the 4} -body {
    set copy [file join $::scratch patched]
    file delete -force $copy
    file mkdir [file join $copy susize lib]
    file copy [file join $root susize lib model.tcl] [file join $copy susize lib model.tcl]
    exec patch -p1 -d $copy -i [file join $root tests faults factor_four.patch] >@stdout 2>@1
    set handle [open [file join $copy susize lib model.tcl]]
    set text [read $handle]
    close $handle
    list [regexp {set k \[expr \{4 \*} $text] [regexp {set k \[expr \{\$ro1 \*} $text]
} -result {0 1}

test reference-points {the reference document's k and cut-off, recomputed} -body {
    set reference [susize::model::reference_points]
    list [format %.3g [dict get $reference equation_hz]] [format %.3g [dict get $reference multiplied]]
} -result {26.5 6e-08}

# The sized multiplier at one corner and bias set in ngspice: VDD's current
# against the model's, bias references excluded as the bench feeds them
puts "model: VDD current against ngspice"
test supply-against-ngspice {the model's VDD current agrees with an ngspice operating point within 10 %} -body {
    package require susize::cell
    set folder [file join $scratch supply]
    file delete -force $folder
    set sizes [file join $root designs cmult sizes.tcl]
    set bias [file join $root designs cmult bias.tcl]
    foreach cell {cm_amp ota_sense ota_gain ota_out cmult} {
        susize::cell::write $cell $sizes [file join $root cells] [file join $folder cells $cell.spice]
    }
    set sized [susize::model::read_design $sizes $bias]
    set currents [dict get $sized settings highest]
    set corner [dict create name tt_027C_0v80 process tt temp 27]
    set library [susize::spice::library sky130]
    set lines [list "* VDD current of the sized multiplier" [susize::spice::corner_lines $library $corner]]
    foreach cell {cm_amp ota_sense ota_gain ota_out cmult} {
        lappend lines ".include [file join $folder cells $cell.spice]"
    }
    lappend lines "XDUT X REF VDD 0 IB1 IB2 IB3 cmult" "VDD VDD 0 0.8" "VREF REF 0 0.4" \
        "RDC X REF 40e6" ".nodeset v(xdut.xs.vg)=0.6 v(xdut.xg.vg)=0.6" \
        "IB1 0 IB1 [dict get $currents ib1]" "IB2 0 IB2 [dict get $currents ib2]" \
        "IB3 0 IB3 [dict get $currents ib3]" ".option gmin=1e-15 abstol=1e-16 reltol=1e-4" \
        ".control" "set filetype=ascii" "op" "let supply = -i(vdd)" "write op.raw supply" ".endc" ".end"
    set job [dict create name supply dir [file join $folder run] deck [join $lines \n]\n]
    set result [dict get [susize::spice::pool [list $job] 1] supply]
    if {$result ne "ok"} {
        error "ngspice: $result"
    }
    set plot [lindex [susize::spice::read_raw [file join $folder run op.raw]] 0]
    set simulated [lindex [dict get $plot vectors supply] 0]
    set model [susize::fit::read [file join $root models sky130A.fits.tcl]]
    set predicted [dict get [susize::model::predict $model $sized tt_027C_0v80 highest] supply_a]
    puts [format "model: VDD current %.4g nA in ngspice, %.4g nA in the model" [expr {$simulated * 1e9}] [expr {$predicted * 1e9}]]
    near $predicted $simulated 0.1
} -result 1

cleanupTests
