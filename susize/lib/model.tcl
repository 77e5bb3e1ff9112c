# Multiplier equations

package provide susize::model 0.1
package require susize::cell
package require susize::fit
package require susize::filter
package require susize::spice

namespace eval susize::model {
    namespace export read_design device current gate_voltage operating small_signal \
        predict impedance loop loop_margin noise_density integrate reference_points
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable settings {lowest middle highest}
    variable cells {cmult ota_sense ota_gain ota_out fold_bias cm_amp}
    # The loop's frequency grid, points a decade
    variable grid {from 1e-4 to 1e7 per_decade 100}
    # The filter's frequency grid, that of the tune bench
    variable filter_grid {from 0.01 to 1e4 per_decade 50}
    # Well-biased stacks of one multiplier and their count: each side's
    # source, the fold bias's reference and its top stack
    variable well_stacks {source 2 reference 1 top 1}
}

# Read the sizes and the bias sets of a multiplier
proc susize::model::read_design {sizes_path bias_path} {
    variable settings
    variable cells
    set sizes [susize::cell::read_sizes $sizes_path]
    foreach cell $cells {
        if {![dict exists $sizes $cell]} {
            error "$sizes_path: no sizes for cell $cell"
        }
    }
    set bias [susize::cell::read_dict $bias_path "bias file" "bias sets"]
    foreach key {resistance capacitance settings} {
        if {![dict exists $bias $key]} {
            error "$bias_path: no $key"
        }
    }
    foreach key {resistance capacitance} {
        set value [dict get $bias $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$bias_path: $key must be a positive number, not \"$value\""
        }
    }
    if {[catch {dict size [dict get $bias settings]}]} {
        error "$bias_path: settings is not a dict"
    }
    foreach setting $settings {
        if {![dict exists $bias settings $setting]} {
            error "$bias_path: no bias set $setting"
        }
        set set [dict get $bias settings $setting]
        if {[catch {dict size $set}]} {
            error "$bias_path: bias set $setting is not a dict"
        }
        foreach key {ib1 ib2 ib3} {
            if {![dict exists $set $key]} {
                error "$bias_path: bias set $setting has no $key"
            }
            set value [dict get $set $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$bias_path: $setting $key must be a positive current, not \"$value\""
            }
        }
    }
    return [dict create sizes $sizes resistance [dict get $bias resistance] \
        capacitance [dict get $bias capacitance] settings [dict get $bias settings]]
}

# Temperature in kelvin from a corner's fitted thermal voltage
proc susize::model::Kelvin {ut} {
    variable boltzmann
    variable charge
    return [expr {$ut * $charge / $boltzmann}]
}

# Supply of a corner from the last field of its name, as the specification
# writes it (0v72 is 0.72 V)
proc susize::model::supply {corner} {
    if {![regexp {_([0-9]+)v([0-9]+)$} $corner -> volts fraction]} {
        error "corner $corner does not end in its supply, such as _0v72"
    }
    return [expr {double("$volts.$fraction")}]
}

# Fits of one corner, failing on a corner the fits lack
proc susize::model::Corner {fits corner} {
    if {![dict exists $fits $corner]} {
        error "no fits for corner $corner"
    }
    return [dict get $fits $corner]
}

# Fitted variant of a type and body nearest a width and length on a log scale
proc susize::model::Nearest {fits corner type fitted w length} {
    set best {}
    set distance {}
    dict for {name fit} [Corner $fits $corner] {
        if {[dict get $fit type] ne $type || [dict get $fit body] ne $fitted} {
            continue
        }
        set measure [expr {abs(log(double($w) / [dict get $fit w])) \
            + abs(log(min($length, 8.0) / [dict get $fit l]))}]
        if {$distance eq "" || $measure < $distance} {
            set distance $measure
            set best $fit
        }
    }
    if {$best eq ""} {
        error "fits of corner $corner have no $type $fitted variant"
    }
    return $best
}

# Device parameters for a size, from the nearest fitted variant. body is rail,
# source (body on the device's own source, which the rail sweep measures, its
# source being on the rail), dtmos, or well (a pfet whose n-well sits a
# forward bias below VDD, set with with_forward). A stack of count devices
# with one gate and one bulk is one device of count times the length.
proc susize::model::device {fits corner type body w l {count 1}} {
    if {$type ni {nfet pfet}} {
        error "device type $type is not nfet or pfet"
    }
    if {$body ni {rail source dtmos well}} {
        error "device body $body is not rail, source, dtmos or well"
    }
    if {$body eq "well" && $type ne "pfet"} {
        error "a well-biased device must be a pfet"
    }
    foreach {name value} [list w $w l $l count $count] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name must be a positive number, not \"$value\""
        }
    }
    set fitted [expr {$body eq "dtmos" ? "dtmos" : "rail"}]
    set length [expr {double($l) * $count}]
    set best [Nearest $fits $corner $type $fitted $w $length]
    foreach key {ut n vt0 ispec i_vgs0 va_1n va_10n st sf ef w l} {
        if {![dict exists $best $key]} {
            error "fit of $type $fitted W [dict get $best w] L [dict get $best l] at $corner has no $key"
        }
    }

    # Scale the fitted device to this size
    set fit_w [dict get $best w]
    set fit_l [dict get $best l]
    set area [expr {$w * $length}]
    set fit_area [expr {$fit_w * $fit_l}]
    set device [dict create type $type body $body w $w l $l count $count \
        squares [expr {double($w) / $length}] area $area fit_w $fit_w fit_l $fit_l \
        fit_squares [expr {double($fit_w) / $fit_l}]]
    foreach key {ut n vt0 ispec st ef va_1n va_10n} {
        dict set device $key [dict get $best $key]
    }
    foreach key {st_10p st_100p} {
        if {[dict exists $best $key]} {
            dict set device $key [dict get $best $key]
        }
    }
    dict set device floor [expr {[dict get $best i_vgs0] * $fit_l / $fit_w}]
    dict set device sf [expr {[dict get $best sf] * $fit_area / $area}]
    if {[dict exists $best avt]} {
        dict set device sigma_vt [expr {[dict get $best avt] / sqrt($area)}]
    }
    foreach key {cgs cgb} {
        if {[dict exists $best ${key}_1n]} {
            dict set device $key [expr {[dict get $best ${key}_1n] * $area / $fit_area}]
        }
    }
    # Overlap and junction capacitances scale with the width
    foreach key {cgd cbd cbs} {
        if {[dict exists $best ${key}_1n]} {
            dict set device $key [expr {[dict get $best ${key}_1n] * $w / $fit_w}]
        }
    }

    # A DTMOS device and a well-biased one take their junction from the DTMOS
    # fit, whose gate current is the source junction's at the gate voltage
    set junction $best
    if {$body eq "well"} {
        set junction [Nearest $fits $corner $type dtmos $w $length]
        dict set device forward 0.0
        dict set device body_gain [BodyGain $best $junction]
        dict set device junction_w [dict get $junction w]
    }
    if {$body in {dtmos well}} {
        foreach key {ij_1n gj_1n vgs_1n} {
            if {![dict exists $junction $key]} {
                error "DTMOS fit at $corner has no $key"
            }
            dict set device $key [dict get $junction $key]
        }
    }
    return $device
}

# Gate drive that a well's forward bias adds, for each volt of it. At 10 nA
# the DTMOS device's forward bias equals its VSG, so the rail fit driven by
# VSG (1 + gain) there gives the DTMOS current. Where that VSG is too small
# to divide by (the fast hot corners), the ratio of the slope factors stands in.
proc susize::model::BodyGain {rail dtmos} {
    foreach fit [list $rail $dtmos] {
        if {![dict exists $fit vgs_10n]} {
            error "fit of [dict get $fit type] [dict get $fit body] W [dict get $fit w] L [dict get $fit l] has no vgs_10n"
        }
    }
    set forward [dict get $dtmos vgs_10n]
    if {$forward < 0.05} {
        return [expr {[dict get $rail n] / [dict get $dtmos n] - 1.0}]
    }
    return [expr {([dict get $rail vgs_10n] - $forward) / $forward}]
}

# A well-biased device with its n-well forward bias set
proc susize::model::with_forward {device forward} {
    if {[dict get $device body] ne "well"} {
        error "only a well-biased device takes a forward bias"
    }
    return [dict replace $device forward $forward]
}

# Current a square at VGS = 0, with a well's forward bias
proc susize::model::floor_density {device} {
    set floor [dict get $device floor]
    if {[dict get $device body] eq "well"} {
        set floor [expr {$floor * exp([dict get $device body_gain] * [dict get $device forward] \
            / ([dict get $device n] * [dict get $device ut]))}]
    }
    return $floor
}

# Forward current of a well-biased device's source junction, from the DTMOS
# fit's gate current at its 1 nA gate voltage, scaled by width
proc susize::model::WellJunction {device forward} {
    set ij [expr {max(0.0, [dict get $device ij_1n])}]
    set scale [expr {double([dict get $device w]) / [dict get $device junction_w]}]
    return [expr {$ij * $scale * exp(($forward - [dict get $device vgs_1n]) / [dict get $device ut])}]
}

# ln^2(1 + exp(x/2)), the EKV interpolation
proc susize::model::Interpolation {x} {
    set half [expr {$x / 2.0}]
    if {$half > 30} {
        set soft [expr {$half + exp(-$half)}]
    } else {
        set soft [expr {log(1 + exp($half))}]
    }
    return [expr {$soft * $soft}]
}

# Drain current. Voltages are measured from the device's source for body
# source and dtmos, and from its rail for body rail and well; a pfet takes
# them as magnitudes from VDD.
proc susize::model::current {device vg vs vd} {
    set n [dict get $device n]
    set ut [dict get $device ut]
    set vt0 [dict get $device vt0]
    if {[dict get $device body] eq "rail"} {
        set forward [expr {($vg - $vt0 - $n * $vs) / ($n * $ut)}]
        set reverse [expr {($vg - $vt0 - $n * $vd) / ($n * $ut)}]
    } elseif {[dict get $device body] eq "well"} {
        set drive [expr {$vg - $vt0 + [dict get $device body_gain] * [dict get $device forward]}]
        set forward [expr {($drive - $n * $vs) / ($n * $ut)}]
        set reverse [expr {($drive - $n * $vd) / ($n * $ut)}]
    } else {
        set forward [expr {($vg - $vs - $vt0) / ($n * $ut)}]
        set reverse [expr {$forward - ($vd - $vs) / $ut}]
    }
    return [expr {[dict get $device ispec] * [dict get $device squares] \
        * ([Interpolation $forward] - [Interpolation $reverse])}]
}

# Root of an increasing function by bisection, a fixed count of halvings
proc susize::model::Bisect {function target low high} {
    if {[{*}$function $low] > $target || [{*}$function $high] < $target} {
        error "no solution between $low and $high V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc susize::model::GateCurrent {device vds vg} {
    return [current $device $vg 0 $vds]
}

# Gate-source voltage for a drain current, source on the bulk reference
proc susize::model::gate_voltage {device drain_current {vds 1.0}} {
    return [Bisect [list [namespace current]::GateCurrent $device $vds] $drain_current -1.5 2.0]
}

proc susize::model::SourceCurrent {device vg vd vs} {
    return [expr {-[current $device $vg $vs $vd]}]
}

# Source voltages down a stack of body-on-source devices with one gate, the
# top one in saturation. Returns the top device's source and the bottom
# device's source.
proc susize::model::source_stack {device count drain_current gate} {
    set single [dict merge $device [dict create count 1 \
        squares [expr {double([dict get $device w]) / [dict get $device l]}]]]
    set source [expr {$gate - [gate_voltage $single $drain_current]}]
    set first $source
    for {set index 1} {$index < $count} {incr index} {
        set drain $source
        set source [Bisect [list [namespace current]::SourceCurrent $single $gate $drain] \
            [expr {-$drain_current}] [expr {$drain - 1.5}] $drain]
    }
    return [list $first $source]
}

# Mirror output current over its reference, both in saturation
proc susize::model::Ratio {output reference} {
    return [expr {[dict get $output squares] / [dict get $reference squares]}]
}

# Sizes of one cell of the design
proc susize::model::Sizes {design cell} {
    return [dict get $design sizes $cell]
}

# Every device of the multiplier at one corner
proc susize::model::devices {fits design corner} {
    set sense [Sizes $design ota_sense]
    set gain [Sizes $design ota_gain]
    set out [Sizes $design ota_out]
    set bias [Sizes $design fold_bias]
    set amp [Sizes $design cm_amp]
    set top [Sizes $design cmult]
    set d [dict create]
    dict set d follower [device $fits $corner nfet dtmos [dict get $sense w_follower] [dict get $sense l_follower]]
    dict set d sink [device $fits $corner nfet rail [dict get $sense w_sink] [dict get $sense l_sink] 3]
    dict set d load [device $fits $corner nfet source [dict get $sense w_load] [dict get $sense l_load]]
    # The loads are two-device stacks, so their mismatch and flicker noise are those of twice the length
    dict set d load_stack [device $fits $corner nfet source [dict get $sense w_load] [dict get $sense l_load] 2]
    dict set d replica [device $fits $corner nfet source [dict get $sense w_replica] [dict get $sense l_replica]]
    dict set d bias1 [device $fits $corner nfet rail [dict get $top w_bias1] [dict get $top l_bias1] 3]
    dict set d bias2 [device $fits $corner nfet rail [dict get $top w_bias2] [dict get $top l_bias2]]
    dict set d bias3 [device $fits $corner nfet rail [expr {5 * [dict get $top w_bias3]}] [dict get $top l_bias3]]
    dict set d amp_pair [device $fits $corner nfet dtmos [dict get $amp w_pair] [dict get $amp l_pair]]
    dict set d amp_tail [device $fits $corner nfet rail [dict get $amp w_tail] [dict get $amp l_tail]]
    dict set d pair2 [device $fits $corner nfet source [dict get $gain w_pair] [dict get $gain l_pair] 2]
    dict set d tail2 [device $fits $corner nfet rail [dict get $gain w_tail] [dict get $gain l_tail]]
    dict set d load2 [device $fits $corner nfet source [dict get $gain w_load] [dict get $gain l_load]]
    dict set d replica2 [device $fits $corner nfet source [dict get $gain w_replica] [dict get $gain l_replica]]
    dict set d replica_sink2 [device $fits $corner nfet rail [dict get $gain w_replica_sink] [dict get $gain l_replica_sink]]
    dict set d pair3 [device $fits $corner nfet source [dict get $out w_pair] [dict get $out l_pair] 2]
    dict set d tail3 [device $fits $corner nfet rail [expr {5 * [dict get $out w_tail]}] [dict get $out l_tail]]

    # Folded third OTA: each side's source is two units of four in series in
    # parallel, the reference two units in series
    if {[dict get $bias w_source] != [dict get $out w_source] || [dict get $bias l_source] != [dict get $out l_source]} {
        error "the reference unit of fold_bias differs from the current-source unit of ota_out"
    }
    dict set d source [device $fits $corner pfet well [expr {2 * [dict get $out w_source]}] [dict get $out l_source] 4]
    dict set d reference [device $fits $corner pfet well [dict get $bias w_source] [dict get $bias l_source] 8]
    dict set d cascode [device $fits $corner pfet dtmos [dict get $out w_cascode] [dict get $out l_cascode]]
    dict set d cascode_diode [device $fits $corner pfet dtmos [dict get $bias w_cascode_diode] [dict get $bias l_cascode_diode]]
    dict set d top [device $fits $corner pfet well [dict get $bias w_top] [dict get $bias l_top] 4]
    dict set d clamp [device $fits $corner pfet dtmos [dict get $bias w_clamp] [dict get $bias l_clamp]]
    foreach name {reference cascode well} {
        dict set d feed_$name [device $fits $corner nfet rail [dict get $bias w_feed_$name] [dict get $bias l_feed]]
    }
    dict set d nmirror_ref [device $fits $corner nfet rail [dict get $out w_nref] [dict get $out l_nref] 2]
    dict set d nmirror_out [device $fits $corner nfet rail [dict get $out w_nout] [dict get $out l_nout] 2]
    return $d
}

# Branch currents of a bias set, each a mirror copy of its bias reference
proc susize::model::currents {devices bias} {
    set ib1 [dict get $bias ib1]
    set ib2 [dict get $bias ib2]
    set ib3 [dict get $bias ib3]
    set get [list dict get $devices]
    # The first reference is two stacks, each at half of IB1
    set i1 [expr {$ib1 / 2.0 * [Ratio [{*}$get sink] [{*}$get bias1]]}]
    set tail2 [expr {$ib2 * [Ratio [{*}$get tail2] [{*}$get bias2]]}]
    set tail3 [expr {$ib3 * [Ratio [{*}$get tail3] [{*}$get bias3]]}]
    set amp [expr {$ib2 * [Ratio [{*}$get amp_tail] [{*}$get bias2]]}]
    set replica2 [expr {$ib2 * [Ratio [{*}$get replica_sink2] [{*}$get bias2]]}]
    set currents [dict create i1 $i1 i2 [expr {$tail2 / 2.0}] i3 [expr {$tail3 / 2.0}] \
        tail2 $tail2 tail3 $tail3 amp $amp replica2 $replica2]
    foreach name {reference cascode well} {
        dict set currents feed_$name [expr {$ib3 * [Ratio [{*}$get feed_$name] [{*}$get bias3]]}]
    }
    return $currents
}

# Common source of a loop amplifier's pair. The higher gate takes the whole
# tail current when the loop cannot balance, so the source follows it.
proc susize::model::AmpSource {pair tail a b} {
    if {abs($a - $b) < 4 * [dict get $pair ut]} {
        return [expr {($a + $b) / 2.0 - [gate_voltage $pair [expr {$tail / 2.0}]]}]
    }
    return [expr {max($a, $b) - [gate_voltage $pair $tail]}]
}

# Source voltage of a device that carries a current with its gate and drain
# held, the device solved at its own drain-source voltage
proc susize::model::source_voltage {device drain_current gate drain} {
    return [Bisect [list [namespace current]::SourceCurrent $device $gate $drain] \
        [expr {-$drain_current}] [expr {$gate - 1.5}] $drain]
}

proc susize::model::DiodeCurrent {device vgs} {
    return [current $device $vgs 0 $vgs]
}

# Gate-source voltage of a diode-connected device
proc susize::model::diode_voltage {device drain_current} {
    return [Bisect [list [namespace current]::DiodeCurrent $device] $drain_current -1.0 2.0]
}

# Junction current and conductance of a DTMOS device at a gate-source
# voltage, scaled from the fitted 1 nA point by its width and by exp(VGS/UT)
proc susize::model::JunctionAt {device vgs} {
    set ij [expr {max(0.0, [dict get $device ij_1n])}]
    set gj [expr {max(0.0, [dict get $device gj_1n])}]
    set exponent [expr {($vgs - [dict get $device vgs_1n]) / [dict get $device ut]}]
    set scale [expr {double([dict get $device w]) / [dict get $device fit_w] * exp($exponent)}]
    return [list [expr {$ij * $scale}] [expr {$gj * $scale}]]
}

# Current from VDD into the well NW at a forward bias: the clamp's own DTMOS
# channel and junction, and the junctions of the well-biased stacks
proc susize::model::WellCurrent {devices sides forward} {
    return [expr {[DiodeCurrent [dict get $devices clamp] $forward] \
        + [lindex [JunctionAt [dict get $devices clamp] $forward] 0] + [well_junctions $devices $forward $sides]}]
}

# Forward junction current of the well-biased stacks. The inner nodes of a
# stack sit within a few UT of VDD, so every diffusion of a stack of count
# devices, 2 count - 1 in all, is taken at the whole forward bias. A side's
# source counts its two units, and there are two sides; a well shared with
# other OTAs names their stacks in sides.
proc susize::model::well_junctions {devices forward {sides {}}} {
    variable well_stacks
    if {$sides eq ""} {
        set sides $well_stacks
    }
    set total 0.0
    foreach {name sides} $sides {
        set device [dict get $devices $name]
        set diffusions [expr {2 * [dict get $device count] - 1}]
        set total [expr {$total + $sides * $diffusions * [WellJunction $device $forward]}]
    }
    return $total
}

# Cascode diode's channel and junction current, with the cascodes' junction
# current that also reaches its node
proc susize::model::CascodeNode {diode cascode_junction vsg} {
    return [expr {[DiodeCurrent $diode $vsg] + [lindex [JunctionAt $diode $vsg] 0] + $cascode_junction}]
}

proc susize::model::TopCurrent {top diode_vsg drop} {
    return [current $top [expr {$drop + $diode_vsg}] 0 $drop]
}

# Operating point of the folded third OTA and its bias: the well's forward
# bias, the gate levels, the sources' and folded currents and the drains,
# with X held at ref. Voltages of pfets are taken as magnitudes below VDD.
proc susize::model::Folded {devices currents vdd ref {forward {}}} {
    set get [list dict get $devices]
    set i3 [dict get $currents i3]

    # Clamp: the forward bias that carries the well's feed, unless the well
    # is shared and its bias is given
    variable well_stacks
    if {$forward eq ""} {
        set forward [Bisect [list [namespace current]::WellCurrent $devices $well_stacks] \
            [dict get $currents feed_well] 0.0 1.2]
    }
    foreach name {reference source top} {
        dict set devices $name [with_forward [{*}$get $name] $forward]
    }
    set get [list dict get $devices]
    set reference_vsg [diode_voltage [{*}$get reference] [dict get $currents feed_reference]]

    # Cascode bias, sources and cascodes: the folded current sets the
    # cascode's source, which sets the sources' drain and so their current
    set cascode [{*}$get cascode]
    set diode [{*}$get cascode_diode]
    set nref [{*}$get nmirror_ref]
    set cascode_junction 0.0
    set junction_conductance 0.0
    set drop 0.1
    set folded 0.0
    for {set pass 0} {$pass < 60} {incr pass} {
        set diode_vsg [Bisect [list [namespace current]::CascodeNode $diode [expr {2 * $cascode_junction}]] \
            [dict get $currents feed_cascode] -1.0 2.0]
        # The cascodes' junction current leaves at PC, so the top stack
        # carries the feed less it
        set top_drop [Bisect [list [namespace current]::TopCurrent [{*}$get top] $diode_vsg] \
            [expr {[dict get $currents feed_cascode] - 2 * $cascode_junction}] 0.0 [expr {$vdd - $diode_vsg}]]
        set gate [expr {$top_drop + $diode_vsg}]
        set source_current [current [{*}$get source] $reference_vsg 0 $drop]
        set folded [expr {$source_current - $i3 - $cascode_junction}]
        if {$folded <= 0} {
            break
        }
        set mirror [gate_voltage $nref $folded]
        set next [source_voltage $cascode $folded $gate [expr {$vdd - $mirror}]]
        set next [expr {max($next, 0.0)}]
        lassign [JunctionAt $cascode [expr {$gate - $next}]] cascode_junction junction_conductance
        if {abs($next - $drop) < 1e-7} {
            set drop $next
            break
        }
        set drop [expr {($drop + $next) / 2.0}]
    }
    if {$pass == 60} {
        error "the folded third OTA's operating point did not settle in 60 passes"
    }
    if {$folded <= 0} {
        error "the folded third OTA's sources carry [format %.3g $source_current] A, no more than the pair's\
            [format %.3g $i3] A, so its folded branches carry nothing"
    }
    return [dict create forward $forward reference_vsg $reference_vsg pb [expr {$vdd - $reference_vsg}] \
        pc [expr {$vdd - $gate}] vs [expr {$vdd - $top_drop}] top_drop $top_drop drop $drop \
        drain [expr {$vdd - $drop}] source_current $source_current folded $folded \
        cascode_vsg [expr {$gate - $drop}] cascode_junction $cascode_junction \
        cascode_conductance $junction_conductance f1 $mirror pc_drop $gate \
        clamp_current [DiodeCurrent [{*}$get clamp] $forward] devices $devices]
}

# Node voltages and the voltage across every current source, pair and tail,
# with REF moved by shift from VDD/2
proc susize::model::operating {fits design corner vdd setting {shift 0}} {
    set devices [devices $fits $design $corner]
    set get [list dict get $devices]
    set bias [dict get $design settings $setting]
    set i [currents $devices $bias]
    set ut [dict get [{*}$get follower] ut]
    set ref [expr {$vdd / 2.0 + $shift}]
    set i1 [dict get $i i1]
    set i2 [dict get $i i2]
    set i3 [dict get $i i3]
    # A loop amplifier that cannot balance drives its loads' gates to VDD
    set gate_most $vdd

    # First OTA: loads and the loop's replica, then the follower at its own VDS
    set gate1 [expr {$ref - [lindex [source_stack [{*}$get replica] 3 $i1 0] 1]}]
    set gate1 [expr {min($gate1, $gate_most)}]
    lassign [source_stack [{*}$get replica] 3 $i1 $gate1] - loop1
    lassign [source_stack [{*}$get load] 2 $i1 $gate1] load_top p1
    # The replica follower's drain sits at the other output, level with P1
    set y [source_voltage [{*}$get follower] $i1 $ref $p1]
    set amp_source1 [AmpSource [{*}$get amp_pair] [dict get $i amp] $ref $loop1]

    # Second OTA
    set gate2 [expr {$ref - [lindex [source_stack [{*}$get replica2] 1 [dict get $i replica2] 0] 1]}]
    set gate2 [expr {min($gate2, $gate_most)}]
    lassign [source_stack [{*}$get replica2] 1 [dict get $i replica2] $gate2] - loop2
    lassign [source_stack [{*}$get load2] 1 $i2 $gate2] - p2
    set s2 [source_voltage [{*}$get pair2] $i2 $p1 $p2]
    set amp_source2 [AmpSource [{*}$get amp_pair] [dict get $i amp] $ref $loop2]

    # Folded third OTA, X held at REF
    set folded [Folded $devices $i $vdd $ref]
    set d1 [dict get $folded drain]
    set s3 [source_voltage [{*}$get pair3] $i3 $p2 $d1]
    set x $ref
    set f1 [dict get $folded f1]

    set stacks [dict create \
        sense_sink $y \
        sense_replica_sink $y \
        sense_follower [expr {$p1 - $y}] \
        sense_load [expr {$vdd - $load_top}] \
        sense_loop_sink $loop1 \
        sense_loop_tail $amp_source1 \
        gain_tail $s2 \
        gain_pair [expr {$p2 - $s2}] \
        gain_load [expr {$vdd - $p2}] \
        gain_loop_sink $loop2 \
        gain_loop_tail $amp_source2 \
        out_tail $s3 \
        out_pair [expr {$d1 - $s3}] \
        out_source [dict get $folded drop] \
        out_cascode [expr {min($d1 - $f1, $d1 - $x)}] \
        out_sink $x \
        bias_reference [dict get $folded pb] \
        bias_cascode [dict get $folded pc] \
        bias_well [expr {$vdd - [dict get $folded forward]}]]
    set nodes [dict create ref $ref y $y p1 $p1 gate1 $gate1 p2 $p2 gate2 $gate2 \
        s2 $s2 s3 $s3 d1 $d1 f1 $f1 x $x pb [dict get $folded pb] pc [dict get $folded pc] \
        vs [dict get $folded vs] nw [expr {$vdd - [dict get $folded forward]}]]
    dict set i source [dict get $folded source_current]
    dict set i folded [dict get $folded folded]
    dict set i cascode_junction [dict get $folded cascode_junction]
    # VDD carries the follower, replica and loop replica branches, both
    # loop amplifiers, the second OTA with its replica, the two sides'
    # sources and the three feeds of the fold's bias
    set shared [expr {[dict get $i feed_reference] + [dict get $i feed_cascode] + [dict get $i feed_well]}]
    set own [expr {3 * $i1 + 2 * [dict get $i amp] + [dict get $i tail2] + [dict get $i replica2] \
        + 2 * [dict get $folded source_current]}]
    dict set i shared $shared
    dict set i own $own
    dict set i supply [expr {$own + $shared}]
    return [dict create ut $ut currents $i nodes $nodes stacks $stacks \
        devices [dict get $folded devices] fold $folded]
}

# Transconductances, output resistances, capacitances and poles
proc susize::model::small_signal {fits design corner setting} {
    set op [operating $fits $design $corner [supply $corner] $setting]
    set devices [dict get $op devices]
    set get [list dict get $devices]
    set i [dict get $op currents]
    set fold [dict get $op fold]
    set ut [dict get $op ut]
    set i1 [dict get $i i1]
    set i2 [dict get $i i2]
    set i3 [dict get $i i3]
    set load [{*}$get load]
    set pair2 [{*}$get pair2]
    set load2 [{*}$get load2]
    set pair3 [{*}$get pair3]

    # The follower's gate and body sit on REF, so its source conductance is
    # gm + gmbs, which the DTMOS fit's slope factor gives as ID/(n UT)
    set follower [{*}$get follower]
    set gm1 [expr {$i1 / ([dict get $follower n] * $ut)}]

    # First output: the load's source conductance and drain conductance, and
    # the junction of the second pair's gates (none with bodies on sources)
    set g1 [expr {$i1 / ([dict get $load n] * $ut) + $i1 / [Early $load $i1] \
        + [Junction $pair2 $i2]}]
    set gm2_device [expr {$i2 / ([dict get $pair2 n] * $ut)}]
    # A pair whose drain keeps only a few UT adds its drain conductance
    # I exp(-VDS/UT) / (UT (1 - exp(-VDS/UT))) to the node it drives
    set triode2 [Triode $i2 [dict get $op stacks gain_pair] $ut]
    set triode3 [Triode $i3 [dict get $op stacks out_pair] $ut]
    set g2 [expr {$i2 / ([dict get $load2 n] * $ut) + $i2 / [Early $load2 $i2] \
        + $i2 / [Early $pair2 $i2] + $triode2 + [Junction $pair3 $i3]}]
    set gm3_device [expr {$i3 / ([dict get $pair3 n] * $ut)}]

    # Each pair drain of the folded OTA: the cascode's source takes the
    # signal current against the sources' and the pair's drain conductance
    # and the cascode's well junction, which sits on its gate
    set source [{*}$get source]
    set cascode [{*}$get cascode]
    set source_current [dict get $i source]
    set folded [dict get $i folded]
    set gm_cascode [expr {$folded / ([dict get $cascode n] * $ut)}]
    set losses [expr {$source_current / [Early $source $source_current] \
        + [Triode $source_current [dict get $op stacks out_source] $ut] \
        + $i3 / [Early $pair3 $i3] + $triode3 + [dict get $fold cascode_conductance]}]
    set gd [expr {$gm_cascode + $losses}]
    set transfer [expr {$gm_cascode / $gd}]

    # One side reaches X through its cascode, the other through the nfet mirror
    set nref [{*}$get nmirror_ref]
    set nout [{*}$get nmirror_out]
    set mirror_ratio [Ratio $nout $nref]
    set ratios [expr {(1 + $mirror_ratio) / 2.0}]

    # Each OTA's Gm is one output's current over the differential input
    set ro1 [expr {1.0 / $g1}]
    set ro2 [expr {1.0 / $g2}]
    set gm2 [expr {$gm2_device / 2.0}]
    set gm3 [expr {$gm3_device / 2.0 * $transfer * $ratios}]
    set k [expr {4 * $ro1 * $ro2 * $gm2 * $gm3}]

    # The same without the losses at the pair drains and without the second
    # pair's drain conductance short of saturation, the multiplier as it is
    # meant to work
    set intact [expr {$k / $transfer * (1.0 + $triode2 / ($g2 - $triode2))}]

    # Node capacitances, the next gate's Miller part counted twice
    set c1 [expr {[Capacitance $load {cgs cgb}] + [Capacitance $pair2 {cgs cgb}] \
        + 2 * [Capacitance $pair2 cgd] + [Capacitance $follower {cgd cbd}]}]
    set c2 [expr {[Capacitance $load2 {cgs cgb}] + [Capacitance $pair3 {cgs cgb}] \
        + 2 * [Capacitance $pair3 cgd] + [Capacitance $pair2 {cgd cbd}]}]
    # The DTMOS cascode's gate and well are one node held at PC
    set c3 [expr {[Capacitance $pair3 {cgd cbd}] + [Capacitance $source {cgd cbd}] \
        + [Capacitance $cascode {cgs cbs}]}]
    set c4 [expr {[Capacitance $nref {cgs cgb cbd}] + [Capacitance $nout {cgs cgb cgd}] \
        + [Capacitance $cascode {cgd cbd}]}]
    set g4 [expr {$folded / ([dict get $nref n] * $ut)}]
    set poles [dict create p1 [expr {$g1 / $c1}] p2 [expr {$g2 / $c2}] \
        p3 [expr {$gd / $c3}] p4 [expr {$g4 / $c4}]]

    return [dict create ut $ut currents $i gm1 $gm1 ro1 $ro1 ro2 $ro2 gm2 $gm2 gm3 $gm3 \
        gm2_device $gm2_device gm3_device $gm3_device k $k k_intact $intact \
        transfer $transfer mirror_ratio $mirror_ratio gm_cascode $gm_cascode \
        capacitances [dict create c1 $c1 c2 $c2 c3 $c3 c4 $c4] poles $poles devices $devices \
        fold $fold stacks [dict get $op stacks]]
}

# Standard deviations from mismatch: each stage's differential output and
# the current into X, from every matched pair of devices in the signal path
proc susize::model::mismatch {fits design corner setting} {
    set small [small_signal $fits $design $corner $setting]
    set d [dict get $small devices]
    set ut [dict get $small ut]
    foreach name {load_stack sink pair2 load2 pair3 source nmirror_ref nmirror_out} {
        if {![dict exists $d $name sigma_vt]} {
            error "the fits have no avt for the [dict get $d $name type] of $name at $corner"
        }
        set sigma($name) [dict get $d $name sigma_vt]
        set slope($name) [expr {[dict get $d $name n] * $ut}]
    }
    set i [dict get $small currents]

    # The sinks' current error crosses the loads' conductance I/(n UT)
    set stage1 [expr {sqrt(2 * ($sigma(load_stack) ** 2 \
        + ($slope(load_stack) / $slope(sink) * $sigma(sink)) ** 2))}]
    set gain2 [expr {[dict get $small gm2_device] * [dict get $small ro2]}]
    set stage2 [expr {sqrt($gain2 ** 2 * ($stage1 ** 2 + 2 * $sigma(pair2) ** 2) \
        + 2 * $sigma(load2) ** 2)}]

    # The pair's offset reaches X as its signal does; each side's sources
    # reach X through the cascode, the first side's through the nfet mirror
    # too, and the nfet mirror's own error carries the folded current
    set transfer [dict get $small transfer]
    set ratio [dict get $small mirror_ratio]
    set pair [expr {[dict get $small gm3_device] * $transfer * (1 + $ratio) / 2.0}]
    set sources [expr {[dict get $i source] * $sigma(source) / $slope(source) * $transfer}]
    set mirror [expr {[dict get $i folded] * $ratio * hypot($sigma(nmirror_ref) / $slope(nmirror_ref), \
        $sigma(nmirror_out) / $slope(nmirror_out))}]
    set current [expr {sqrt($pair ** 2 * ($stage2 ** 2 + 2 * $sigma(pair3) ** 2) \
        + $sources ** 2 * (1 + $ratio ** 2) + $mirror ** 2)}]
    return [dict create stage1 $stage1 stage2 $stage2 current $current \
        next1 [expr {$slope(pair2)}] next2 [expr {$slope(pair3)}]]
}

# Drain conductance of a weak-inversion device beyond its saturated
# conductance, at a drain-source voltage
proc susize::model::Triode {drain_current vds ut} {
    # A drain at or below its source takes the conductance of a tenth of UT
    set vds [expr {max($vds, 0.1 * $ut)}]
    set lost [expr {exp(-$vds / $ut)}]
    return [expr {$drain_current * $lost / ($ut * (1 - $lost))}]
}

# Early voltage at a current, between the fitted 1 nA and 10 nA figures of
# the same current density; outside them, the nearer one
proc susize::model::Early {device drain_current} {
    set scaled [expr {$drain_current * [dict get $device fit_squares] / [dict get $device squares]}]
    set position [expr {log10($scaled / 1e-9)}]
    set position [expr {min(1.0, max(0.0, $position))}]
    set low [dict get $device va_1n]
    set high [dict get $device va_10n]
    return [expr {$low + ($high - $low) * $position}]
}

# Junction conductance of a DTMOS gate at a drain current; none for other bodies
proc susize::model::Junction {device drain_current} {
    if {[dict get $device body] ne "dtmos"} {
        return 0.0
    }
    lassign [JunctionFigures $device $drain_current] current conductance
    return $conductance
}

# Junction current and conductance of a DTMOS device at a drain current
proc susize::model::JunctionFigures {device drain_current} {
    return [JunctionAt $device [gate_voltage $device $drain_current]]
}

# Sum of capacitances of a device; a missing one fails
proc susize::model::Capacitance {device keys} {
    set sum 0.0
    foreach key $keys {
        if {![dict exists $device $key]} {
            error "the fits have no $key capacitance for the [dict get $device type]\
                W [dict get $device fit_w] L [dict get $device fit_l]"
        }
        set sum [expr {$sum + abs([dict get $device $key])}]
    }
    return $sum
}

# Multiplication factor at s = j omega, with the internal poles. The fourth
# pole acts on half of the output current only.
proc susize::model::Factor {small omega} {
    set real [dict get $small k]
    set imaginary 0.0
    foreach pole {p1 p2 p3} {
        lassign [Divide $real $imaginary 1.0 [expr {$omega / [dict get $small poles $pole]}]] real imaginary
    }
    lassign [Divide 1.0 0.0 1.0 [expr {$omega / [dict get $small poles p4]}]] half_real half_imaginary
    set half_real [expr {(1.0 + $half_real) / 2.0}]
    set half_imaginary [expr {$half_imaginary / 2.0}]
    return [Multiply $real $imaginary $half_real $half_imaginary]
}

proc susize::model::Multiply {a b c d} {
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc susize::model::Divide {a b c d} {
    set denominator [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $denominator}] [expr {($b * $c - $a * $d) / $denominator}]]
}

# Impedance at X: Z = (1 + sC/Gm1) / (sC (1 + k(s)))
proc susize::model::impedance {small capacitance frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [Factor $small $omega] k_real k_imaginary
    set sc [expr {$omega * $capacitance}]
    # sC (1 + k) = j wC (1 + kr + j ki)
    set den_real [expr {-$sc * $k_imaginary}]
    set den_imaginary [expr {$sc * (1.0 + $k_real)}]
    return [Divide 1.0 [expr {$sc / [dict get $small gm1]}] $den_real $den_imaginary]
}

# Loop gain R k(s) sC / (1 + sC/Gm1), the admittance the multiplied current adds at X
proc susize::model::loop {resistance capacitance gm1 small frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [Factor $small $omega] k_real k_imaginary
    set sc [expr {$omega * $capacitance}]
    lassign [Multiply $k_real $k_imaginary 0.0 [expr {$resistance * $sc}]] real imaginary
    return [Divide $real $imaginary 1.0 [expr {$sc / $gm1}]]
}

# Filter resistance at a temperature, from the kit's coefficients of the
# resistor body, which ngspice does not apply
proc susize::model::filter_resistance {resistance temp} {
    variable tempco
    if {![info exists tempco]} {
        set tempco [susize::filter::resistor_coefficients sky130]
    }
    return [susize::filter::resistance_at $resistance $temp $tempco]
}

# Admittance of the multiplier at X
proc susize::model::admittance {small capacitance frequency} {
    return [Divide 1.0 0.0 {*}[impedance $small $capacitance $frequency]]
}

# Cut-off of the unity-gain Sallen-Key built from this multiplier as C2 and
# the same cell with twice the base capacitance as C1, at the filter
# resistance of the corner's temperature
proc susize::model::filter_cutoff {fits design corner setting temp} {
    variable filter_grid
    set small [small_signal $fits $design $corner $setting]
    set capacitance [dict get $design capacitance]
    set resistance [filter_resistance [dict get $design resistance] $temp]
    set frequencies {}
    set c2 {}
    set c1 {}
    set count [expr {int(round(log10([dict get $filter_grid to] / [dict get $filter_grid from]) \
        * [dict get $filter_grid per_decade]))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {[dict get $filter_grid from] * pow(10.0, $index / double([dict get $filter_grid per_decade]))}]
        lappend frequencies $frequency
        lappend c2 [admittance $small $capacitance $frequency]
        lappend c1 [admittance $small [expr {2 * $capacitance}] $frequency]
    }
    return [susize::filter::cutoff_hz $resistance $frequencies $c1 $c2]
}

# Peak of the loop gain, its last unity crossing and the phase margin there
proc susize::model::loop_margin {resistance capacitance small} {
    variable grid
    set gm1 [dict get $small gm1]
    set from [dict get $grid from]
    set decades [expr {log10([dict get $grid to] / $from)}]
    set count [expr {int(round($decades * [dict get $grid per_decade]))}]
    set peak 0.0
    set crossing {}
    set previous {}
    set phase 0.0
    set last_angle {}
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$from * pow(10.0, $index / double([dict get $grid per_decade]))}]
        lassign [loop $resistance $capacitance $gm1 $small $frequency] real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        # Unwrap the phase from one point to the next
        set angle [expr {atan2($imaginary, $real)}]
        if {$last_angle ne ""} {
            set step [expr {$angle - $last_angle}]
            set step [expr {$step - 2 * acos(-1) * round($step / (2 * acos(-1)))}]
            set phase [expr {$phase + $step}]
        } else {
            set phase $angle
        }
        set last_angle $angle
        set peak [expr {max($peak, $magnitude)}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_magnitude last_phase
            if {$last_magnitude >= 1.0 && $magnitude < 1.0} {
                set fraction [expr {log($last_magnitude) / log($last_magnitude / $magnitude)}]
                set crossing [list \
                    [expr {$last_frequency * pow($frequency / $last_frequency, $fraction)}] \
                    [expr {$last_phase + ($phase - $last_phase) * $fraction}]]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {[lindex $previous 1] >= 1.0} {
        error "the loop gain stays above 1 up to [dict get $grid to] Hz"
    }
    if {$crossing eq ""} {
        return [dict create peak $peak crossing_hz {} margin_deg {}]
    }
    lassign $crossing frequency phase
    set degrees [expr {$phase * 180 / acos(-1)}]
    set margin [expr {180.0 - abs($degrees)}]
    return [dict create peak $peak crossing_hz $frequency margin_deg $margin]
}

# Drain current noise of a device at a current and frequency: the fitted
# thermal coefficient times gm, and the fitted flicker term at the gate
proc susize::model::DrainNoise {device drain_current frequency gm} {
    set thermal [expr {[Thermal $device $drain_current] * $gm}]
    set flicker [expr {$gm * $gm * [dict get $device sf] / pow($frequency, [dict get $device ef])}]
    return [expr {$thermal + $flicker}]
}

# Thermal coefficient at a drain current. The kit's coefficient follows the
# current rather than the geometry, so it is taken between the fitted 10 pA,
# 100 pA and 1 nA figures on a log scale, and kept constant beyond them.
proc susize::model::Thermal {device drain_current} {
    if {![dict exists $device st_10p] || ![dict exists $device st_100p]} {
        return [dict get $device st]
    }
    set points [list -11.0 [dict get $device st_10p] -10.0 [dict get $device st_100p] -9.0 [dict get $device st]]
    set position [expr {min(-9.0, max(-11.0, log10($drain_current)))}]
    foreach {low low_value high high_value} [list {*}[lrange $points 0 3] {*}[lrange $points 2 5]] {
        if {$position <= $high} {
            return [expr {$low_value + ($high_value - $low_value) * ($position - $low) / ($high - $low)}]
        }
    }
    return [dict get $device st]
}

# Gate-referred noise of a device, S = St/gm + Sf/f
proc susize::model::GateNoise {device drain_current frequency gm} {
    return [expr {[DrainNoise $device $drain_current $frequency $gm] / ($gm * $gm)}]
}

# Short-circuit noise current density at X, A^2/Hz, by source
proc susize::model::noise_sources {small capacitance frequency} {
    set d [dict get $small devices]
    set get [list dict get $d]
    set i [dict get $small currents]
    set ut [dict get $small ut]
    set i1 [dict get $i i1]
    set i2 [dict get $i i2]
    set i3 [dict get $i i3]
    set gm1 [dict get $small gm1]
    set k [dict get $small k]
    set ro1 [dict get $small ro1]
    set gm2 [dict get $small gm2]
    set gm3 [dict get $small gm3]
    set omega [expr {2 * acos(-1) * $frequency}]
    set sc [expr {$omega * $capacitance}]
    set rolloff [expr {1.0 + ($sc / $gm1) ** 2}]

    set sink_gm [expr {$i1 / ([dict get [{*}$get sink] n] * $ut)}]
    set load_gm [expr {$i1 / ([dict get [{*}$get load] n] * $ut)}]
    set sink [DrainNoise [{*}$get sink] $i1 $frequency $sink_gm]
    set load [DrainNoise [{*}$get load_stack] $i1 $frequency $load_gm]
    set follower [DrainNoise [{*}$get follower] $i1 $frequency $gm1]
    set pair2 [GateNoise [{*}$get pair2] $i2 $frequency [expr {2 * $gm2}]]
    set load2_gm [expr {$i2 / ([dict get [{*}$get load2] n] * $ut)}]
    set load2 [DrainNoise [{*}$get load2] $i2 $frequency $load2_gm]
    # Each side's pair and sources reach X through the cascode, the first
    # side through the nfet mirror as well, which adds its own noise
    set transfer [dict get $small transfer]
    set ratio [dict get $small mirror_ratio]
    set side [expr {$transfer ** 2 * (1 + $ratio ** 2)}]
    # The tail holds the pair's sum, so each device's noise splits half to
    # each side and reaches X with (1 + r)^2/2
    set pair3 [expr {[DrainNoise [{*}$get pair3] $i3 $frequency [dict get $small gm3_device]] \
        * $transfer ** 2 * (1 + $ratio) ** 2 / 2.0}]
    set source [{*}$get source]
    set source_current [dict get $i source]
    set source_noise [expr {[DrainNoise $source $source_current $frequency \
        [expr {$source_current / ([dict get $source n] * $ut)}]] * $side}]
    set folded [dict get $i folded]
    set nref [{*}$get nmirror_ref]
    set nout [{*}$get nmirror_out]
    set nmirror [expr {[DrainNoise $nref $folded $frequency [expr {$folded / ([dict get $nref n] * $ut)}]] \
        * $ratio ** 2 + [DrainNoise $nout [expr {$folded * $ratio}] $frequency \
        [expr {$folded * $ratio / ([dict get $nout n] * $ut)}]]}]

    # The sensing sink's current reaches the follower's drain below Gm1/C and
    # C above it, the follower's own noise only above it; the replica branch
    # has no capacitor and passes its sink's current whole
    set sources [dict create \
        sense_sink [expr {$sink * (($k * $gm1) ** 2 + $sc ** 2) / ($gm1 ** 2 * $rolloff)}] \
        sense_follower [expr {$follower * ((1.0 + $k) * $sc / $gm1) ** 2 / $rolloff}] \
        replica_sink [expr {$sink * $k ** 2}] \
        loads [expr {2 * $load * $k ** 2}] \
        gain_pair [expr {2 * $pair2 * ($k / $ro1) ** 2}] \
        gain_loads [expr {2 * $load2 * ($k / (2 * $gm2 * $ro1)) ** 2}] \
        out_pair $pair3 \
        out_sources $source_noise \
        out_mirror $nmirror]
    return $sources
}

# Input-referred noise density of the low-pass of R and the multiplier,
# V^2/Hz: R's own 4kTR and R^2 times the short-circuit current at X
proc susize::model::noise_density {small resistance capacitance frequency} {
    variable boltzmann
    set kelvin [Kelvin [dict get $small ut]]
    set current 0.0
    foreach value [dict values [noise_sources $small $capacitance $frequency]] {
        set current [expr {$current + $value}]
    }
    return [expr {4 * $boltzmann * $kelvin * $resistance + $resistance ** 2 * $current}]
}

# Integral of a density over frequency, Simpson's rule on a log scale
proc susize::model::integrate {function from to {points 400}} {
    if {$to <= $from} {
        error "noise band from $from to $to Hz is empty"
    }
    if {$points % 2} {
        incr points
    }
    set span [expr {log($to / $from)}]
    set step [expr {$span / $points}]
    set sum 0.0
    for {set index 0} {$index <= $points} {incr index} {
        set frequency [expr {$from * exp($index * $step)}]
        set weight [expr {($index == 0 || $index == $points) ? 1 : (($index % 2) ? 4 : 2)}]
        # df = f dln(f)
        set sum [expr {$sum + $weight * [{*}$function $frequency] * $frequency}]
    }
    return [expr {$sum * $step / 3.0}]
}

# k and the first OTA's input junction current, without the loop and noise
proc susize::model::dc_figures {fits design corner setting} {
    set small [small_signal $fits $design $corner $setting]
    set i1 [dict get $small currents i1]
    lassign [JunctionFigures [dict get $small devices follower] $i1] junction -
    return [dict create k [dict get $small k] junction_a $junction]
}

# Everything the proof compares, at one corner and bias set
proc susize::model::predict {fits design corner setting} {
    if {![dict exists $design settings $setting]} {
        error "the design has no bias set $setting"
    }
    set resistance [dict get $design resistance]
    set capacitance [dict get $design capacitance]
    set small [small_signal $fits $design $corner $setting]
    set k [dict get $small k]
    set gm1 [dict get $small gm1]
    set fc [expr {1.0 / (2 * acos(-1) * $k * $resistance * $capacitance)}]
    set noise [integrate [list [namespace current]::noise_density $small $resistance $capacitance] 0.5 $fc]
    set loop [loop_margin $resistance $capacitance $small]
    set i1 [dict get $small currents i1]
    set follower [dict get $small devices follower]
    set go1 [expr {$i1 / [Early $follower $i1]}]
    lassign [JunctionFigures $follower $i1] junction -

    # The gamma of 1/(2 kappa) that the fitted thermal coefficient replaces
    set kelvin [Kelvin [dict get $small ut]]
    variable boltzmann
    set gamma_fit [expr {[dict get $small devices sink st] / (4 * $boltzmann * $kelvin)}]
    set gamma_kappa [expr {[dict get $small devices sink n] / 2.0}]

    return [dict create k $k gm1 $gm1 fc_hz $fc noise_v2 $noise \
        noise_uvrms [expr {sqrt($noise) * 1e6}] \
        resistance $resistance capacitance $capacitance \
        ro1 [dict get $small ro1] ro2 [dict get $small ro2] \
        gm2 [dict get $small gm2] gm3 [dict get $small gm3] \
        c_ratio [expr {$k * [dict get $design settings $setting ib1] / [dict get $design settings $setting ib3]}] \
        x1 [expr {$gm1 * $k * $resistance}] \
        loop_peak [dict get $loop peak] crossing_hz [dict get $loop crossing_hz] \
        margin_deg [dict get $loop margin_deg] \
        r_k_go1 [expr {$resistance * $k * $go1}] \
        junction_a $junction \
        supply_a [dict get $small currents supply] \
        own_supply_a [dict get $small currents own] shared_supply_a [dict get $small currents shared] \
        source_ratio [expr {[dict get $small currents source] / [dict get $small currents i3]}] \
        transfer [dict get $small transfer] \
        gamma_fit $gamma_fit gamma_kappa $gamma_kappa \
        poles_hz [dict map {name pole} [dict get $small poles] {expr {$pole / (2 * acos(-1))}}]]
}

# The reference document's own points, recomputed for comparison only
proc susize::model::reference_points {} {
    set k 6000
    set capacitance 10e-12
    set resistance 100e3
    set equation [expr {1.0 / (2 * acos(-1) * $k * $resistance * $capacitance)}]
    return [dict create k $k capacitance $capacitance multiplied [expr {$capacitance * (1 + $k)}] \
        resistance $resistance reported_hz 0.5 equation_hz $equation \
        ro_product [expr {$k / (4 * 4.7e-9 * 6.8e-9)}]]
}
