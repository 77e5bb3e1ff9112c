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
set well_fits [susize::fit::read [file join $cases fits-well.tcl]]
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
# DTMOS) and every pfet n = 1.5 (1.2 as DTMOS), each with VT0 = 0.4 V and
# 100 nA a square, UT = 25 mV, the Early voltage is out of the way and
# flicker noise is zero
set ut 0.025
set n 1.25
set n_dtmos 1.05
set n_pfet 1.5
set n_pfet_dtmos 1.2
set vdd 0.8
set i1 [expr {0.1e-9 / 2}]
set i2 [expr {0.2e-9 / 2}]
set i3 [expr {5e-9 / 2}]
set gm3_device [expr {$i3 / ($n * $ut)}]
# The fold bias's feeds are IB3 times their width over the five W 1 um
# devices of the third bias reference, all of L 8 um
set feed_reference [expr {5e-9 * 1.0 / 5}]
set feed_cascode [expr {5e-9 * 0.9 / 5}]
set feed_well [expr {5e-9 * 0.7 / 5}]

# ln^2(1 + e^(x/2)), written out
proc ekv {x} {
    expr {log(1 + exp($x / 2.0)) ** 2}
}

# Drain current of a device whose body sits on its source's rail, with the
# gate drive and the drain taken from that rail
proc rail_current {squares n drive drain} {
    set forward [expr {($drive - 0.4) / ($n * $::ut)}]
    set reverse [expr {($drive - 0.4 - $n * $drain) / ($n * $::ut)}]
    expr {1e-7 * $squares * ([ekv $forward] - [ekv $reverse])}
}

# Drain current of a DTMOS device or one with its body on its source
proc dtmos_current {squares n vgs vds} {
    set forward [expr {($vgs - 0.4) / ($n * $::ut)}]
    expr {1e-7 * $squares * ([ekv $forward] - [ekv [expr {$forward - $vds / $::ut}]])}
}

# Conductance of a drain short of saturation, I e^-u/(UT (1 - e^-u))
proc triode {current vds} {
    set lost [expr {exp(-$vds / $::ut)}]
    expr {$current * $lost / ($::ut * (1 - $lost))}
}

# Junction current and conductance of a pfet at a forward bias, scaled by
# width from the leaky DTMOS fits (W 4 um 0.5 pA at 0.25 V, W 0.42 um 1 pA
# at 0.30 V, each with a slope of 1/UT); the plain fits have none
proc junction {kind width forward} {
    if {$kind eq "plain"} {
        return [list 0.0 0.0]
    }
    if {$width > 1} {
        set current [expr {5e-13 * $width / 4 * exp(($forward - 0.25) / $::ut)}]
    } else {
        set current [expr {1e-12 * $width / 0.42 * exp(($forward - 0.30) / $::ut)}]
    }
    list $current [expr {$current / $::ut}]
}

# Return k by hand from the fold's own operating point, with the share of
# the signal current that the cascode passes and the nfet mirror's ratio
proc hand_k {fits kind design setting} {
    set op [susize::model::operating $fits $design tt_027C_0v80 $::vdd $setting]
    set fold [dict get $op fold]
    set stacks [dict get $op stacks]
    set bias [dict get $design settings $setting]
    set i1 [expr {[dict get $bias ib1] / 2}]
    set i2 [expr {[dict get $bias ib2] / 2}]
    set i3 [expr {[dict get $bias ib3] / 2}]
    set source [dict get $fold source_current]
    set folded [dict get $fold folded]
    set drop [dict get $stacks out_source]

    # Pair drain: the cascode's source against every loss there
    set gm_cascode [expr {$folded / ($::n_pfet_dtmos * $::ut)}]
    lassign [junction $kind 0.42 [expr {[dict get $fold pc_drop] - $drop}]] - junction_conductance
    set losses [expr {$source / 1e6 + [triode $source $drop] + $i3 / 1e6 \
        + [triode $i3 [dict get $stacks out_pair]] + $junction_conductance}]
    set transfer [expr {$gm_cascode / ($gm_cascode + $losses)}]

    set out [dict get $design sizes ota_out]
    set ratio [expr {double([dict get $out w_nout]) / [dict get $out l_nout] \
        / (double([dict get $out w_nref]) / [dict get $out l_nref])}]
    set ro1 [expr {1 / ($i1 / ($::n * $::ut) + $i1 / 1e6)}]
    set ro2 [expr {1 / ($i2 / ($::n * $::ut) + 2 * $i2 / 1e6 + [triode $i2 [dict get $stacks gain_pair]])}]
    set gm2 [expr {$i2 / ($::n * $::ut) / 2}]
    set gm3 [expr {$i3 / ($::n * $::ut) / 2 * $transfer * (1 + $ratio) / 2}]
    return [dict create k [expr {4 * $ro1 * $ro2 * $gm2 * $gm3}] transfer $transfer ratio $ratio \
        ro1 $ro1 ro2 $ro2 gm2 $gm2 gm3 $gm3 source $source folded $folded]
}

# Return the synthetic fits with one figure of a variant changed
proc fits_with {variant key value} {
    set changed $::fits
    dict set changed tt_027C_0v80 $variant $key $value
    return $changed
}

# Return the design with one size changed
proc design_with {cell key value} {
    set changed $::design
    dict set changed sizes $cell $key $value
    return $changed
}

puts "model: k, Z and the cut-off against the hand figures"

# With the plain fits the cascode passes about 0.94 of the signal current,
# because the sources keep 4 UT; with the leaky, body-biased fits about 0.72
test k-hand {k = 4 Ro1 Ro2 Gm2 Gm3, Gm3 with the cascode's share and the nfet mirror's ratio} -body {
    set small [susize::model::small_signal $well_fits $design tt_027C_0v80 lowest]
    set hand [hand_k $well_fits leaky $design lowest]
    list [near [dict get $small k] [dict get $hand k] 1e-6] \
        [near [dict get $small transfer] [dict get $hand transfer] 1e-6] \
        [near [dict get $small gm3] [dict get $hand gm3] 1e-6] [dict get $small mirror_ratio] \
        [expr {[dict get $hand transfer] > 0.6 && [dict get $hand transfer] < 0.8}] \
        [near [dict get $small gm1] [expr {$i1 / ($n_dtmos * $ut)}] 1e-9]
} -result {1 1 1 1.0 1 1}

test k-hand-plain {k is IB3/IB1 times the cascode's share with the plain fits} -body {
    set small [susize::model::small_signal $fits $design tt_027C_0v80 lowest]
    set hand [hand_k $fits plain $design lowest]
    list [near [dict get $small k] [dict get $hand k] 1e-6] \
        [near [dict get $small k] [expr {50 * [dict get $hand transfer]}] 1e-3] \
        [near [dict get $small k_intact] 50 1e-4]
} -result {1 1 1}

test k-follows-ib1 {k halves when IB1 doubles} -body {
    set lowest [dict get [susize::model::small_signal $fits $design tt_027C_0v80 lowest] k]
    set middle [dict get [susize::model::small_signal $fits $design tt_027C_0v80 middle] k]
    near [expr {$lowest / $middle}] 2 0.005
} -result 1

test mirror-ratio {an nfet mirror of ratio 2 raises k by half} -body {
    set k [dict get [susize::model::small_signal $fits $design tt_027C_0v80 lowest] k]
    set wide [design_with ota_out w_nout [expr {2 * [dict get $design sizes ota_out w_nout]}]]
    set small [susize::model::small_signal $fits $wide tt_027C_0v80 lowest]
    list [dict get $small mirror_ratio] [near [expr {[dict get $small k] / $k}] 1.5 1e-6]
} -result {2.0 1}

test cascode-gate-body {the DTMOS cascode's gate-body capacitance does not load the pair drain, its gate-source capacitance does} -body {
    set pole [dict get [susize::model::small_signal $fits $design tt_027C_0v80 lowest] poles p3]
    set gate_body [dict get [susize::model::small_signal [fits_with pfet_dtmos_w0p42_l8 cgb_1n 1e-13] \
        $design tt_027C_0v80 lowest] poles p3]
    set gate_source [dict get [susize::model::small_signal [fits_with pfet_dtmos_w0p42_l8 cgs_1n 1e-13] \
        $design tt_027C_0v80 lowest] poles p3]
    list [near $gate_body $pole 1e-12] [expr {$gate_source < 0.5 * $pole}]
} -result {1 1}

test load-stack-mismatch {the first OTA's two-device loads mismatch as one device of twice their length} -body {
    set sense [dict get $design sizes ota_sense]
    set load [expr {0.005 / sqrt(2 * [dict get $sense w_load] * [dict get $sense l_load])}]
    set sink [expr {0.005 / sqrt(3 * [dict get $sense w_sink] * [dict get $sense l_sink])}]
    set stage1 [dict get [susize::model::mismatch $fits $design tt_027C_0v80 lowest] stage1]
    near $stage1 [expr {sqrt(2 * ($load ** 2 + $sink ** 2))}] 1e-9
} -result 1

# Every sigma is 5 mV um over the root of the area: the first loads are
# W 4 L 16 two high, the sinks W 2 L 16 three high, the second pair W 16 L 2
# two high, its loads W 8 L 8, the third pair W 8 L 2 two high, each side's
# sources W 5.2 L 40 and the nfet mirror W 4 L 32
test mismatch-hand {the standard deviation of the current into X with the sources and the nfet mirror, by hand} -body {
    set mismatch [susize::model::mismatch $fits $design tt_027C_0v80 lowest]
    set hand [hand_k $fits plain $design lowest]
    foreach {name area} {load 128 sink 96 pair2 64 load2 64 pair3 32 source 208 nmirror 128} {
        set sigma($name) [expr {0.005 / sqrt($area)}]
    }
    set stage1 [expr {sqrt(2 * ($sigma(load) ** 2 + $sigma(sink) ** 2))}]
    set gain2 [expr {$i2 / ($n * $ut) * [dict get $hand ro2]}]
    set stage2 [expr {sqrt($gain2 ** 2 * ($stage1 ** 2 + 2 * $sigma(pair2) ** 2) + 2 * $sigma(load2) ** 2)}]
    set transfer [dict get $hand transfer]
    set ratio [dict get $hand ratio]
    set pair [expr {$gm3_device * $transfer * (1 + $ratio) / 2}]
    set sources [expr {[dict get $hand source] * $sigma(source) / ($n_pfet * $ut) * $transfer}]
    set mirror [expr {[dict get $hand folded] * $ratio * $sigma(nmirror) / ($n * $ut)}]
    set current [expr {sqrt($pair ** 2 * ($stage2 ** 2 + 2 * $sigma(pair3) ** 2) \
        + $sources ** 2 * (1 + $ratio ** 2) + 2 * $mirror ** 2)}]
    # The sources and the nfet mirror must each move the figure by more than the tolerance
    set without [expr {sqrt($pair ** 2 * ($stage2 ** 2 + 2 * $sigma(pair3) ** 2))}]
    list [near [dict get $mismatch stage1] $stage1 1e-6] [near [dict get $mismatch stage2] $stage2 1e-6] \
        [near [dict get $mismatch current] $current 1e-6] [expr {$current > 1.02 * $without}] \
        [expr {2 * $mirror ** 2 > 0.01 * $current ** 2}]
} -result {1 1 1 1 1}

test fc-hand {fc = 1/(2 pi k R C)} -body {
    set prediction [susize::model::predict $fits $design tt_027C_0v80 lowest]
    set k [dict get [hand_k $fits plain $design lowest] k]
    near [dict get $prediction fc_hz] [expr {1 / (2 * acos(-1) * $k * 20e6 * 15e-12)}] 1e-6
} -result 1

test impedance-hand {Z at a tenth of Gm1/(2 pi C) is C (1 + k) in series with 1/(Gm1 (1 + k))} -body {
    set small [susize::model::small_signal $fits $design tt_027C_0v80 lowest]
    set k [dict get [hand_k $fits plain $design lowest] k]
    set gm1 [expr {$i1 / ($n_dtmos * $ut)}]
    set frequency [expr {0.1 * $gm1 / (2 * acos(-1) * 15e-12)}]
    lassign [susize::model::impedance $small 15e-12 $frequency] real imaginary
    set omega [expr {2 * acos(-1) * $frequency}]
    # The internal poles sit far above this frequency
    list [near $real [expr {1 / ($gm1 * (1 + $k))}] 0.01] \
        [near $imaginary [expr {-1 / ($omega * 15e-12 * (1 + $k))}] 0.01]
} -result {1 1}

# Noise at a hundredth of Gm1/(2 pi C), where x = sC/Gm1 = 0.01; every
# thermal coefficient is 2e-20 and every device noise S = st gm
test noise-hand {each noise source at X at one frequency, and the input-referred density, by hand} -body {
    set small [susize::model::small_signal $fits $design tt_027C_0v80 lowest]
    set hand [hand_k $fits plain $design lowest]
    set k [dict get $hand k]
    set ro1 [dict get $hand ro1]
    set gm2 [dict get $hand gm2]
    set transfer [dict get $hand transfer]
    set ratio [dict get $hand ratio]
    set st 2e-20
    set gm1 [expr {$i1 / ($n_dtmos * $ut)}]
    set frequency [expr {0.01 * $gm1 / (2 * acos(-1) * 15e-12)}]
    set x 0.01
    set gm_first [expr {$i1 / ($n * $ut)}]
    set gm2_device [expr {$i2 / ($n * $ut)}]
    set gm_source [expr {[dict get $hand source] / ($n_pfet * $ut)}]
    set gm_mirror [expr {[dict get $hand folded] / ($n * $ut)}]
    # The pair's noise splits between the sides, the sources' stays on its own
    set pair_share [expr {$transfer ** 2 * (1 + $ratio) ** 2 / 2}]
    set side [expr {$transfer ** 2 * (1 + $ratio ** 2)}]
    set hand_sources [dict create \
        sense_sink [expr {$st * $gm_first * ($k ** 2 + $x ** 2) / (1 + $x ** 2)}] \
        sense_follower [expr {$st * $gm1 * ((1 + $k) * $x) ** 2 / (1 + $x ** 2)}] \
        replica_sink [expr {$st * $gm_first * $k ** 2}] \
        loads [expr {2 * $st * $gm_first * $k ** 2}] \
        gain_pair [expr {2 * $st / $gm2_device * ($k / $ro1) ** 2}] \
        gain_loads [expr {2 * $st * $gm2_device * ($k / (2 * $gm2 * $ro1)) ** 2}] \
        out_pair [expr {$st * $gm3_device * $pair_share}] \
        out_sources [expr {$st * $gm_source * $side}] \
        out_mirror [expr {$st * $gm_mirror * $ratio ** 2 + $st * $gm_mirror * $ratio}]]
    set sources [susize::model::noise_sources $small 15e-12 $frequency]
    set matches [lsort [dict keys $sources]]
    set total 0.0
    dict for {name value} $hand_sources {
        lappend matches [list $name [near [dict get $sources $name] $value 1e-6]]
        set total [expr {$total + $value}]
    }
    set kelvin [expr {$ut * 1.602176634e-19 / 1.380649e-23}]
    set density [expr {4 * 1.380649e-23 * $kelvin * 20e6 + 20e6 ** 2 * $total}]
    lappend matches [near [susize::model::noise_density $small 20e6 15e-12 $frequency] $density 1e-6]
} -result {gain_loads gain_pair loads out_mirror out_pair out_sources replica_sink sense_follower sense_sink {sense_sink 1} {sense_follower 1} {replica_sink 1} {loads 1} {gain_pair 1} {gain_loads 1} {out_pair 1} {out_sources 1} {out_mirror 1} 1}

# The pair drain's noise splits between the two sides, because the tail
# holds their sum, so each pair device reaches X with (1 + r)/2 of its
# drain noise current, as its offset does in the mismatch
test out-pair-noise-ratio {with an nfet mirror of ratio 2 the third pair's noise reaches X as (1 + r)^2/2 times one device's} -body {
    set wide [design_with ota_out w_nout [expr {2 * [dict get $design sizes ota_out w_nout]}]]
    set small [susize::model::small_signal $fits $wide tt_027C_0v80 lowest]
    set transfer [dict get $small transfer]
    set out_pair [dict get [susize::model::noise_sources $small 15e-12 10.0] out_pair]
    format %.4f [expr {$out_pair / (2e-20 * $gm3_device * $transfer ** 2)}]
} -result 4.5000

# The mirror diode's noise reaches X through the copy, the output's own directly
test out-mirror-noise-ratio {with an nfet mirror of ratio 2 the sources and the nfet mirror reach X by hand} -body {
    set wide [design_with ota_out w_nout [expr {2 * [dict get $design sizes ota_out w_nout]}]]
    set small [susize::model::small_signal $fits $wide tt_027C_0v80 lowest]
    set hand [hand_k $fits plain $wide lowest]
    set sources [susize::model::noise_sources $small 15e-12 10.0]
    set gm_source [expr {[dict get $hand source] / ($n_pfet * $ut)}]
    set gm_mirror [expr {[dict get $hand folded] / ($n * $ut)}]
    list [dict get $hand ratio] \
        [near [dict get $sources out_sources] [expr {2e-20 * $gm_source * [dict get $hand transfer] ** 2 * (1 + 2 ** 2)}] 1e-6] \
        [near [dict get $sources out_mirror] [expr {2e-20 * $gm_mirror * 2 ** 2 + 2e-20 * 2 * $gm_mirror}] 1e-6]
} -result {2.0 1 1}

# The fold's operating point with the leaky, body-biased fits, lowest set
puts "model: the folded third OTA's operating point by hand"

proc well_fold {} {
    susize::model::operating $::well_fits $::design tt_027C_0v80 $::vdd lowest
}

# The clamp is W 0.42 L 20 DTMOS; the well junctions are those of the first
# device of each stack, two sides of W 5.2 um, the reference of W 2.6 um and
# the top stack of W 0.42 um
test fold-clamp {the clamp's channel and junction and the well junctions carry the well's feed} -body {
    set op [well_fold]
    set forward [dict get $op fold forward]
    set clamp [dtmos_current [expr {0.42 / 20}] $n_pfet_dtmos $forward $forward]
    # Every diffusion of a stack sits at the forward bias: seven in each side's
    # four-device units, fifteen in the eight-device reference, seven in the top stack
    set junctions [expr {[lindex [junction leaky 0.42 $forward] 0] + 2 * 7 * [lindex [junction leaky 5.2 $forward] 0] \
        + 15 * [lindex [junction leaky 2.6 $forward] 0] + 7 * [lindex [junction leaky 0.42 $forward] 0]}]
    list [near [expr {$clamp + $junctions}] $feed_well 1e-6] [near [dict get $op fold clamp_current] $clamp 1e-9] \
        [expr {$junctions > 0.2 * $feed_well}] [near [dict get $op stacks bias_well] [expr {$vdd - $forward}] 1e-12]
} -result {1 1 1 1}

# The reference is W 2.6 L 80, two units of four, in the well with a body
# gain of 0.25
test fold-reference {the reference diode's VSG carries its feed with the well's forward bias} -body {
    set op [well_fold]
    set forward [dict get $op fold forward]
    set vsg [dict get $op fold reference_vsg]
    set current [rail_current [expr {2.6 / 80}] $n_pfet [expr {$vsg + 0.25 * $forward}] $vsg]
    list [near $current $feed_reference 1e-6] [near [dict get $op stacks bias_reference] [expr {$vdd - $vsg}] 1e-12]
} -result {1 1}

# Each side's sources are two W 2.6 L 40 units in parallel, W 5.2 L 40 at the
# reference's VSG, four times the reference's squares
test fold-sources {the sources' current at their drain drop} -body {
    set op [well_fold]
    set forward [dict get $op fold forward]
    set drive [expr {[dict get $op fold reference_vsg] + 0.25 * $forward}]
    set drop [dict get $op fold drop]
    set current [rail_current [expr {5.2 / 40}] $n_pfet $drive $drop]
    list [near [dict get $op currents source] $current 1e-6] \
        [near [rail_current [expr {5.2 / 40}] $n_pfet $drive 1.0] [expr {4 * $feed_reference}] 1e-4] \
        [expr {$drop > 2 * $ut && $drop < 3 * $ut}]
} -result {1 1 1}

# The cascode is W 0.42 L 8.7 DTMOS; its source junction sits on its gate
# PC, and the nfet mirror diode is W 4 L 32
test fold-folded {the folded current is the sources' less the pair's less the cascode junction} -body {
    set op [well_fold]
    set fold [dict get $op fold]
    set vsg [expr {[dict get $fold pc_drop] - [dict get $fold drop]}]
    set cascode_junction [lindex [junction leaky 0.42 $vsg] 0]
    set folded [expr {[dict get $fold source_current] - $i3 - $cascode_junction}]
    set vsd [expr {$vdd - [dict get $fold f1] - [dict get $fold drop]}]
    list [near [dict get $op currents folded] $folded 1e-6] \
        [near [dict get $op currents cascode_junction] $cascode_junction 1e-6] \
        [expr {$cascode_junction > 1e-3 * $folded}] \
        [near [dtmos_current [expr {0.42 / 8.7}] $n_pfet_dtmos $vsg $vsd] $folded 1e-6] \
        [near [rail_current [expr {4 / 32.0}] $n [dict get $fold f1] 1.0] $folded 1e-6]
} -result {1 1 1 1 1}

# This case stands in for the surviving mutant that took the third pair's
# drain as VDD + VSG instead of VDD - VSG, in code that the fold replaced:
# with the drain above VDD the pair's stack and its current move
test out-source {the sources keep out_source, and the third pair's drain sits at VDD less it} -body {
    set op [well_fold]
    set nodes [dict get $op nodes]
    set stacks [dict get $op stacks]
    set drop [dict get $op fold drop]
    set d1 [expr {$vdd - $drop}]
    # The third pair is W 8 L 4 as one device, its body on its source
    set s3 [dict get $nodes s3]
    set pair [dtmos_current [expr {8 / 4.0}] $n [expr {[dict get $nodes p2] - $s3}] [expr {$d1 - $s3}]]
    list [near [dict get $stacks out_source] $drop 1e-12] [near [dict get $nodes d1] $d1 1e-12] \
        [near [dict get $stacks out_pair] [expr {$d1 - $s3}] 1e-12] [near $pair $i3 1e-6] \
        [near [dict get $stacks out_cascode] [expr {min($d1 - [dict get $nodes f1], $d1 - $vdd / 2)}] 1e-12]
} -result {1 1 1 1 1}

# The cascode diode is W 0.42 L 15 DTMOS between VS and PC
test fold-cascode-diode {the cascode diode's channel and junction and both cascodes' junctions carry the cascode feed} -body {
    set op [well_fold]
    set fold [dict get $op fold]
    set vsg [expr {[dict get $fold pc_drop] - [dict get $fold top_drop]}]
    set channel [dtmos_current [expr {0.42 / 15}] $n_pfet_dtmos $vsg $vsg]
    set total [expr {$channel + [lindex [junction leaky 0.42 $vsg] 0] + 2 * [dict get $op currents cascode_junction]}]
    list [near $total $feed_cascode 1e-6] \
        [near [dict get $op stacks bias_cascode] [expr {$vdd - [dict get $fold pc_drop]}] 1e-12]
} -result {1 1}

# The top stack is W 0.42 L 80 in the well with a body gain of 0.2. The
# cascodes' junction current leaves at PC, so it never passes the top stack.
test fold-top-stack {the top stack carries the cascode feed less both cascodes' junction current} -body {
    set op [well_fold]
    set fold [dict get $op fold]
    set drive [expr {[dict get $fold pc_drop] + 0.2 * [dict get $fold forward]}]
    set current [rail_current [expr {0.42 / 80}] $n_pfet $drive [dict get $fold top_drop]]
    set expected [expr {$feed_cascode - 2 * [dict get $op currents cascode_junction]}]
    puts [format "model: top stack %.5g A, cascode feed less the junctions %.5g A" $current $expected]
    near $current $expected 1e-4
} -result 1

test fold-starved {a fold whose sources carry no more than the pair fails} -body {
    susize::model::operating $fits [design_with fold_bias w_feed_reference 0.2] tt_027C_0v80 $vdd lowest
} -returnCodes error -match glob -result {*no more than the pair's*carry nothing}

test fold-unit-differs {a fold bias whose reference unit is not the sources' fails} -body {
    susize::model::small_signal $fits [design_with fold_bias l_source 12] tt_027C_0v80 lowest
} -returnCodes error -result {the reference unit of fold_bias differs from the current-source unit of ota_out}

# Well-biased devices on the leaky, body-biased fits
puts "model: well-biased devices, floors, body gain and well junctions"

test well-current {a well device with a forward bias is the rail fit driven by (1 + body gain) times it} -body {
    set well [susize::model::with_forward [susize::model::device $well_fits tt_027C_0v80 pfet well 4 8] 0.32]
    set rail [susize::model::device $well_fits tt_027C_0v80 pfet rail 4 8]
    set current [susize::model::current $well 0.32 0 0.4]
    list [dict get $well body_gain] [near $current [susize::model::current $rail 0.40 0 0.4] 1e-9] \
        [near $current [rail_current 0.5 $n_pfet 0.40 0.4] 1e-9] \
        [near [susize::model::current [susize::model::with_forward $well 0] 0.32 0 0.4] \
            [susize::model::current $rail 0.32 0 0.4] 1e-9]
} -result {0.25000000000000006 1 1 1}

# The fitted floor is 0.1 pA at VGS = 0 for W 4 L 8 and so 0.2 pA a square
test floor-density {a well device's floor a square rises as exp(gain forward/(n UT))} -body {
    set well [susize::model::with_forward [susize::model::device $well_fits tt_027C_0v80 pfet well 4 8] 0.3]
    set rail [susize::model::device $well_fits tt_027C_0v80 pfet rail 4 8]
    set top [susize::model::with_forward [susize::model::device $well_fits tt_027C_0v80 pfet well 0.42 20 4] 0.3]
    list [near [susize::model::floor_density $well] [expr {2e-13 * exp(0.25 * 0.3 / ($n_pfet * $ut))}] 1e-9] \
        [near [susize::model::floor_density $top] [expr {1e-13 * 8 / 0.42 * exp(0.2 * 0.3 / ($n_pfet * $ut))}] 1e-9] \
        [near [susize::model::floor_density $rail] 2e-13 1e-9]
} -result {1 1 1}

# Rail 0.40 V and DTMOS 0.32 V for 10 nA at W 4 um, 0.42 and 0.35 V at W 0.42 um
test body-gain-vgs {the body gain is the rail fit's VSG for 10 nA over the DTMOS fit's, less one} -body {
    set corner [dict get $well_fits tt_027C_0v80]
    list [format %.4f [susize::model::BodyGain [dict get $corner pfet_rail_w4_l8] [dict get $corner pfet_dtmos_w4_l8]]] \
        [format %.4f [dict get [susize::model::device $well_fits tt_027C_0v80 pfet well 0.42 20 4] body_gain]]
} -result {0.2500 0.2000}

# Below 50 mV the slope factors stand in: 1.5/1.2 - 1
test body-gain-slope {a DTMOS VSG for 10 nA below 50 mV gives the slope factors' ratio less one} -body {
    set corner [dict get $well_fits tt_027C_0v80]
    set rail [dict get $corner pfet_rail_w4_l8]
    set dtmos [dict get $corner pfet_dtmos_w4_l8]
    lmap forward {0.049 0.051} {
        format %.4f [susize::model::BodyGain $rail [dict replace $dtmos vgs_10n $forward]]
    }
} -result {0.2500 6.8431}

test body-gain-missing {a rail fit without vgs_10n fails a well device} -body {
    set bare $well_fits
    dict unset bare tt_027C_0v80 pfet_rail_w4_l8 vgs_10n
    susize::model::device $bare tt_027C_0v80 pfet well 4 8
} -returnCodes error -match glob -result {*pfet rail W 4 L 8 has no vgs_10n}

# The junction of W 5.2 um is 1.3 times that of the W 4 um fit, 0.5 pA at
# 0.25 V; that of W 0.42 um is the W 0.42 um fit's, 1 pA at 0.30 V
test well-junction {a well device's source junction scales by width and by exp((forward - VSG 1 nA)/UT)} -body {
    set source [susize::model::device $well_fits tt_027C_0v80 pfet well 5.2 10 4]
    set top [susize::model::device $well_fits tt_027C_0v80 pfet well 0.42 20 4]
    list [near [susize::model::WellJunction $source 0.35] [expr {5e-13 * 1.3 * exp(4)}] 1e-9] \
        [near [susize::model::WellJunction $top 0.35] [expr {1e-12 * exp(2)}] 1e-9] \
        [susize::model::WellJunction [susize::model::device $fits tt_027C_0v80 pfet well 5.2 10 4] 0.35]
} -result {1 1 0.0}

test well-not-pfet {a well-biased nfet fails} -body {
    susize::model::device $well_fits tt_027C_0v80 nfet well 4 8
} -returnCodes error -result {a well-biased device must be a pfet}

test forward-other-body {a forward bias on a device that is not well-biased fails} -body {
    susize::model::with_forward [susize::model::device $well_fits tt_027C_0v80 pfet dtmos 4 8] 0.3
} -returnCodes error -result {only a well-biased device takes a forward bias}

test well-missing-junction {a well device without a DTMOS fit of its type fails} -body {
    set bare $well_fits
    foreach name {pfet_dtmos_w4_l8 pfet_dtmos_w0p42_l8} {
        dict unset bare tt_027C_0v80 $name
    }
    susize::model::device $bare tt_027C_0v80 pfet well 4 8
} -returnCodes error -result {fits of corner tt_027C_0v80 have no pfet dtmos variant}

# Predicted figures that the proof does not simulate
puts "model: supplies, R k go1, gamma and the filter"

test predict-supplies {the multiplier's own and shared VDD currents and the sources' ratio, by hand} -body {
    set prediction [susize::model::predict $fits $design tt_027C_0v80 lowest]
    set source [dict get [hand_k $fits plain $design lowest] source]
    # Follower, replica and loop replica at I1, two loop amplifiers, the
    # second tail and its replica at IB2, and both sides' sources
    set own [expr {3 * $i1 + 2 * 0.2e-9 + 0.2e-9 + 0.2e-9 + 2 * $source}]
    set shared [expr {$feed_reference + $feed_cascode + $feed_well}]
    list [near [dict get $prediction own_supply_a] $own 1e-9] [near [dict get $prediction shared_supply_a] $shared 1e-9] \
        [near [dict get $prediction supply_a] [expr {$own + $shared}] 1e-9] \
        [near [dict get $prediction source_ratio] [expr {$source / $i3}] 1e-9]
} -result {1 1 1 1}

# The follower's Early voltage is 1e6 V, so go1 = I1/VA = 50 fS
test predict-go1 {R k go1 with go1 = I1/VA of the follower} -body {
    set prediction [susize::model::predict $fits $design tt_027C_0v80 lowest]
    set k [dict get [hand_k $fits plain $design lowest] k]
    near [dict get $prediction r_k_go1] [expr {20e6 * $k * $i1 / 1e6}] 1e-6
} -result 1

# 4kT = 4 q UT, so gamma = st/(4 q UT) = 2e-20/(4 * 1.602e-19 * 0.025)
test predict-gamma {the sinks' fitted gamma st/(4kT) and the slope factor's n/2} -body {
    set prediction [susize::model::predict $fits $design tt_027C_0v80 lowest]
    list [format %.5f [dict get $prediction gamma_fit]] [format %.5f [expr {2e-20 / (4 * 1.602176634e-19 * $ut)}]] \
        [dict get $prediction gamma_kappa]
} -result {1.24830 1.24830 0.625}

# The kit's xhigh_po body has tc1 = -2.47e-3 and tc2 = 2.7e-6 about 25 C
test filter-resistance {the filter resistance at -40 and 85 C is 1.17196 and 0.86152 of R} -body {
    list [near [susize::model::filter_resistance 20e6 -40] [expr {1.17196 * 20e6}] 1e-5] \
        [near [susize::model::filter_resistance 20e6 85] [expr {0.86152 * 20e6}] 1e-5] \
        [near [susize::model::filter_resistance 20e6 25] 20e6 1e-12]
} -result {1 1 1}

# Return the -3 dB point of H = 1/(1 + 2 R Y2 + R^2 Y1 Y2) on the tune
# bench's grid, with Y2 the admittance of a multiplier of C and Y1 that of
# 2C, each from a command that gives the impedance at a capacitance and a
# frequency
proc direct_cutoff {impedance resistance capacitance} {
    set previous {}
    for {set index 0} {$index <= 300} {incr index} {
        set frequency [expr {0.01 * 10 ** ($index / 50.0)}]
        lassign [{*}$impedance $capacitance $frequency] a b
        set y2r [expr {$a / ($a * $a + $b * $b)}]
        set y2i [expr {-$b / ($a * $a + $b * $b)}]
        lassign [{*}$impedance [expr {2 * $capacitance}] $frequency] a b
        set y1r [expr {$a / ($a * $a + $b * $b)}]
        set y1i [expr {-$b / ($a * $a + $b * $b)}]
        set real [expr {1 + 2 * $resistance * $y2r + $resistance ** 2 * ($y1r * $y2r - $y1i * $y2i)}]
        set imaginary [expr {2 * $resistance * $y2i + $resistance ** 2 * ($y1r * $y2i + $y1i * $y2r)}]
        set gain [expr {-10 * log10($real ** 2 + $imaginary ** 2)}]
        if {$previous eq ""} {
            set level [expr {$gain - 3.0}]
        } elseif {$gain <= $level} {
            lassign $previous last_frequency last_gain
            return [expr {$last_frequency * ($frequency / $last_frequency) ** (($level - $last_gain) / ($gain - $last_gain))}]
        }
        set previous [list $frequency $gain]
    }
    error "no -3 dB point on the grid"
}

# Impedance of an ideal multiplier, C (1 + k) in series with 1/(Gm1 (1 + k))
proc ideal_impedance {k gm1 capacitance frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    list [expr {1 / ($gm1 * (1 + $k))}] [expr {-1 / ($omega * $capacitance * (1 + $k))}]
}

# At 85 C, R_T = 0.86152 R. The ideal multiplier of the hand k leaves out
# the internal poles only, which sit five decades above the cut-off.
test filter-cutoff {the Sallen-Key cut-off is the direct -3 dB point from the multiplier's own impedance at C and 2C} -body {
    set small [susize::model::small_signal $fits $design tt_027C_0v80 lowest]
    set resistance [expr {20e6 * (1 - 2.47e-3 * 60 + 2.7e-6 * 3600)}]
    set direct [direct_cutoff [list susize::model::impedance $small] $resistance 15e-12]
    set model [susize::model::filter_cutoff $fits $design tt_027C_0v80 lowest 85]
    set k [dict get [hand_k $fits plain $design lowest] k]
    set ideal [direct_cutoff [list ideal_impedance $k [expr {$i1 / ($n_dtmos * $ut)}]] $resistance 15e-12]
    puts [format "model: cut-off %.5g Hz, direct %.5g Hz, ideal multiplier %.5g Hz" $model $direct $ideal]
    list [near $model $direct 1e-6] [near $model $ideal 0.01]
} -result {1 1}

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

test design-missing-fold-bias {sizes without the fold bias fail} -body {
    set path [scratch_file sizes2.tcl "cmult {leaf cmult}\nota_sense {leaf ota_sense}\nota_gain {leaf ota_gain}\nota_out {leaf ota_out}\ncm_amp {leaf cm_amp}\n"]
    susize::model::read_design $path [file join $cases bias.tcl]
} -returnCodes error -match glob -result {*no sizes for cell fold_bias}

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


cleanupTests
