# Low-pass filter model and sizing

package provide susize::lowpass 0.1
package require susize::cell
package require susize::filter
package require susize::fit
package require susize::model
package require susize::size
package require susize::spec

namespace eval susize::lowpass {
    namespace export read_targets segment_resistance segment_length buffer_sizes buffer_operating buffer_small \
        well_forward response figures noise_density noise supply gate_area area checks run write
    variable boltzmann 1.380649e-23
    # Limits of the specification's filter rows, the buffer's stacks and
    # the sources' margin over the pair's branch
    variable limits {
        fc_lowest_hz {max 2}
        fc_highest_hz {min 40}
        gain_least_db {min -1}
        gain_most_db {max 1}
        peaking_db {max 1}
        stopband_db {min 20}
        supply_na {max 50}
        noise_uvrms {max 100}
        area_um2 {max 40000}
        buffer_stack_ut {min 4}
        buffer_source_ratio {min 1.5}
    }
    variable target_keys {capacitor segments buffer load noise_band noise_setting area}
    # Segments in cells/res_chain.spice
    variable chain_segments 50
    # Drawn width of the xhigh_po segment, um
    variable segment_width 0.35
}

# Read and check the targets file
proc susize::lowpass::read_targets {path} {
    variable target_keys
    set targets [susize::cell::read_dict $path "targets file" "target name to value"]
    foreach key $target_keys {
        if {![dict exists $targets $key]} {
            error "$path: no $key"
        }
    }
    foreach {group keys} {capacitor {w l} buffer {l_pair pair_area swing margin_ut} noise_band {from to}
        area {packing resistor_pitch resistor_ends mim_space ring}} {
        foreach key $keys {
            if {![dict exists $targets $group $key]} {
                error "$path: $group has no $key"
            }
            set value [dict get $targets $group $key]
            if {![string is double -strict $value] || $value < 0} {
                error "$path: $group $key must be a number of zero or more, not \"$value\""
            }
        }
    }
    foreach key {segments load} {
        set value [dict get $targets $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $key must be a positive number, not \"$value\""
        }
    }
    if {[dict get $targets noise_setting] ni $susize::model::settings} {
        error "$path: noise_setting must be one of $susize::model::settings, not \"[dict get $targets noise_setting]\""
    }
    return $targets
}

# Resistance of one xhigh_po segment of a length at the kit's nominal sheet,
# from the kit's own scalable equation: two heads of 188.2 ohm um over the
# effective width plus 1.41 um, and the body over the effective width less
# the current-crowding term of narrow segments
proc susize::lowpass::segment_resistance {length sheet {width 0.35}} {
    foreach {name value} [list length $length sheet $sheet width $width] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "segment $name must be a positive number, not \"$value\""
        }
    }
    set effective [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {188.2 / ($effective + 1.41)}]
    set body [expr {$sheet * ($length - 0.0592) / $effective}]
    return [expr {2 * $head + $body}]
}

# Length of a segment for a resistance spread over a count of segments
proc susize::lowpass::segment_length {resistance count sheet {width 0.35}} {
    set one [expr {double($resistance) / $count}]
    set head [segment_resistance 1.0 $sheet $width]
    set slope [expr {[segment_resistance 2.0 $sheet $width] - $head}]
    set length [expr {1.0 + ($one - $head) / $slope}]
    if {$length <= 0.5} {
        error "a resistance of $resistance ohm in $count segments needs segments shorter than 0.5 um"
    }
    return $length
}

# Buffer sizes: the pair's width from the headroom of its tail at every
# corner, the rest copied from the folded third OTA so that both share the
# bias and the layout's units, its nfet mirror at the third OTA's density
proc susize::lowpass::buffer_sizes {fits design targets corners conditions} {
    set out [dict get $design sizes ota_out]
    set top [dict get $design sizes cmult]
    set buffer [dict get $targets buffer]
    set length [dict get $buffer l_pair]
    set sizes [dict create leaf buffer w_tail [dict get $top w_bias3] l_tail [dict get $top l_bias3] \
        w_source [dict get $out w_source] l_source [dict get $out l_source] \
        w_cascode [dict get $out w_cascode] l_cascode [dict get $out l_cascode] \
        w_nref [dict get $out w_nref] l_nref [dict get $out l_nref] \
        w_nout [dict get $out w_nout] l_nout [dict get $out l_nout]]

    # Mirror at the third OTA's density, from the typical corner, the first
    # of the limits file
    set typical [lindex $corners 0]
    set vdd [dict get $conditions $typical vdd]
    set third [susize::model::operating $fits $design $typical $vdd middle]
    dict set sizes w_pair [expr {[dict get $buffer pair_area] / $length}]
    dict set sizes l_pair $length
    set own [buffer_operating $fits $design $sizes $typical $vdd middle [expr {$vdd / 2.0}]]
    set scale [expr {[dict get $own currents folded] / [dict get $third currents folded]}]
    foreach key {w_nref w_nout} {
        dict set sizes $key [format %.2f [expr {[dict get $sizes $key] * $scale}]]
    }

    # Widen the pair until its tail keeps the rule and the margin with VIN
    # below VREF by the swing, at every corner
    set need [expr {4.0 + [dict get $buffer margin_ut]}]
    for {set step 0} {$step < 200} {incr step} {
        set least Inf
        foreach corner $corners {
            set vdd [dict get $conditions $corner vdd]
            set op [buffer_operating $fits $design $sizes $corner $vdd middle \
                [expr {$vdd / 2.0 - [dict get $buffer swing]}]]
            set least [expr {min($least, [dict get $op stacks buffer_tail] / [dict get $op ut])}]
        }
        if {$least >= $need} {
            break
        }
        dict set sizes w_pair [expr {[dict get $sizes w_pair] * 1.05}]
    }
    if {$step == 200} {
        error "the buffer's pair reached W [format %.4g [dict get $sizes w_pair]] um without $need UT across its tail"
    }
    dict set sizes w_pair [format %.2f [dict get $sizes w_pair]]
    return $sizes
}

# Devices of the buffer, and those of the fold bias it shares
proc susize::lowpass::BufferDevices {fits design sizes corner} {
    set d [susize::model::devices $fits $design $corner]
    set get [list dict get $sizes]
    dict set d source [susize::model::device $fits $corner pfet well [{*}$get w_source] [{*}$get l_source] 4]
    dict set d cascode [susize::model::device $fits $corner pfet dtmos [{*}$get w_cascode] [{*}$get l_cascode]]
    dict set d nmirror_ref [susize::model::device $fits $corner nfet rail [{*}$get w_nref] [{*}$get l_nref] 2]
    dict set d nmirror_out [susize::model::device $fits $corner nfet rail [{*}$get w_nout] [{*}$get l_nout] 2]
    dict set d buffer_pair [susize::model::device $fits $corner nfet dtmos [{*}$get w_pair] [{*}$get l_pair]]
    dict set d buffer_tail [susize::model::device $fits $corner nfet rail [expr {2 * [{*}$get w_tail]}] [{*}$get l_tail]]
    return $d
}

# Forward bias of the filter's well NW, which holds the current sources of
# both multipliers and of the buffer beside the shared fold bias
proc susize::lowpass::well_forward {fits design sizes corner setting} {
    set d [susize::model::devices $fits $design $corner]
    set i [susize::model::currents $d [dict get $design settings $setting]]
    set buffer [BufferDevices $fits $design $sizes $corner]
    dict set d buffer_source [dict get $buffer source]
    return [susize::model::Bisect [list susize::model::WellCurrent $d {source 4 reference 1 top 1 buffer_source 2}] \
        [dict get $i feed_well] 0.0 1.2]
}

# Operating point of the buffer with its input at vin and its output level
# with it: the fold's nodes and the voltage across each stack
proc susize::lowpass::buffer_operating {fits design sizes corner vdd setting vin} {
    set d [BufferDevices $fits $design $sizes $corner]
    set i [susize::model::currents $d [dict get $design settings $setting]]
    set tail [expr {[dict get $i tail3] * [susize::model::Ratio [dict get $d buffer_tail] [dict get $d tail3]]}]
    dict set i i3 [expr {$tail / 2.0}]
    set forward [well_forward $fits $design $sizes $corner $setting]
    set fold [susize::model::Folded $d $i $vdd $vin $forward]
    set pair [dict get $d buffer_pair]
    set ut [dict get $pair ut]
    set source [expr {$vin - [susize::model::gate_voltage $pair [dict get $i i3] 0.2]}]
    set d1 [dict get $fold drain]
    set stacks [dict create \
        buffer_tail $source \
        buffer_pair [expr {$d1 - $source}] \
        buffer_source [dict get $fold drop] \
        buffer_cascode [expr {min($d1 - [dict get $fold f1], $d1 - $vin)}] \
        buffer_sink $vin]
    dict set i source [dict get $fold source_current]
    dict set i folded [dict get $fold folded]
    dict set i supply [expr {2 * [dict get $fold source_current]}]
    return [dict create ut $ut currents $i stacks $stacks fold $fold devices [dict get $fold devices] \
        forward $forward tail $tail]
}

# Small-signal figures of the buffer: its transconductance, output
# conductance, DC gain and unity-gain frequency on the load
proc susize::lowpass::buffer_small {fits design sizes corner setting load} {
    set vdd [susize::model::supply $corner]
    set op [buffer_operating $fits $design $sizes $corner $vdd $setting [expr {$vdd / 2.0}]]
    set d [dict get $op devices]
    set i [dict get $op currents]
    set ut [dict get $op ut]
    set pair [dict get $d buffer_pair]
    set i3 [dict get $i i3]
    set gm [expr {$i3 / ([dict get $pair n] * $ut)}]
    set source [dict get $d source]
    set cascode [dict get $d cascode]
    set nout [dict get $d nmirror_out]
    set folded [dict get $i folded]
    set gm_cascode [expr {$folded / ([dict get $cascode n] * $ut)}]
    set gd [expr {[dict get $i source] / [susize::model::Early $source [dict get $i source]] \
        + $i3 / [susize::model::Early $pair $i3]}]
    set out [expr {$folded / [susize::model::Early $cascode $folded] * $gd / $gm_cascode \
        + $folded / [susize::model::Early $nout $folded]}]
    set transfer [expr {$gm_cascode / ($gm_cascode + $gd)}]
    set gain [expr {$gm * $transfer / $out}]
    return [dict create gm $gm go $out gain $gain unity_hz [expr {$gm * $transfer / (2 * acos(-1) * $load)}] \
        devices $d currents $i ut $ut]
}

# Input-referred noise of the buffer, V^2/Hz: both pair devices, both
# sources and both devices of the nfet mirror, each current over gm
proc susize::lowpass::BufferNoise {small frequency} {
    set d [dict get $small devices]
    set i [dict get $small currents]
    set ut [dict get $small ut]
    set gm [dict get $small gm]
    set pair [susize::model::GateNoise [dict get $d buffer_pair] [dict get $i i3] $frequency $gm]
    set total [expr {2 * $pair}]
    foreach {name current} [list source [dict get $i source] nmirror_ref [dict get $i folded] \
        nmirror_out [dict get $i folded]] {
        set device [dict get $d $name]
        set device_gm [expr {$current / ([dict get $device n] * $ut)}]
        set factor [expr {$name eq "source" ? 2 : 1}]
        set total [expr {$total + $factor * [susize::model::DrainNoise $device $current $frequency $device_gm] \
            / ($gm * $gm)}]
    }
    return $total
}

# Complex helpers on {real imaginary}
proc susize::lowpass::Add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc susize::lowpass::Times {a b} {
    return [susize::model::Multiply {*}$a {*}$b]
}
proc susize::lowpass::Scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}
proc susize::lowpass::Square {a} {
    return [expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2}]
}

# Response of the filter on the tune bench's grid: both multipliers' full
# admittances, C1's with twice the base capacitance, and R at the corner's
# temperature. The buffer is taken as ideal.
proc susize::lowpass::response {fits design corner setting temp} {
    set grid $susize::model::filter_grid
    set small [susize::model::small_signal $fits $design $corner $setting]
    set capacitance [dict get $design capacitance]
    set resistance [susize::model::filter_resistance [dict get $design resistance] $temp]
    set count [expr {int(round(log10([dict get $grid to] / [dict get $grid from]) * [dict get $grid per_decade]))}]
    set frequencies {}
    set y1 {}
    set y2 {}
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {[dict get $grid from] * pow(10.0, $index / double([dict get $grid per_decade]))}]
        lappend frequencies $frequency
        lappend y2 [susize::model::admittance $small $capacitance $frequency]
        lappend y1 [susize::model::admittance $small [expr {2 * $capacitance}] $frequency]
    }
    set gains [susize::filter::gain_db [susize::filter::response $resistance $frequencies $y1 $y2]]
    return [list $frequencies $gains]
}

# The tune figures of the filter at one corner and setting
proc susize::lowpass::figures {fits design corner setting temp} {
    lassign [response $fits $design $corner $setting $temp] frequencies gains
    return [susize::filter::figures $frequencies $gains]
}

# Input-referred noise density of the filter, V^2/Hz. Each multiplier's
# short-circuit noise current acts at its X, C2's at B and C1's at A, and
# reaches the input as R (2 + R Y1) and R; the resistors' 4kTR reach it as
# 1 and (1 + R Y1); the buffer's as (D + R Y1), D the response's denominator.
proc susize::lowpass::noise_density {context frequency} {
    variable boltzmann
    dict with context {}
    set y1 [susize::model::admittance $small [expr {2 * $capacitance}] $frequency]
    set y2 [susize::model::admittance $small $capacitance $frequency]
    set ry1 [Scale $y1 $resistance]
    set ry2 [Scale $y2 $resistance]
    set denominator [Add [Add {1.0 0.0} [Scale $ry2 2.0]] [Times $ry1 $ry2]]
    set current_b 0.0
    foreach value [dict values [susize::model::noise_sources $small $capacitance $frequency]] {
        set current_b [expr {$current_b + $value}]
    }
    set current_a 0.0
    foreach value [dict values [susize::model::noise_sources $small [expr {2 * $capacitance}] $frequency]] {
        set current_a [expr {$current_a + $value}]
    }
    set thermal [expr {4 * $boltzmann * $kelvin * $resistance}]
    set b [expr {[Square [Scale [Add {2.0 0.0} $ry1] $resistance]] * $current_b}]
    set a [expr {$resistance ** 2 * $current_a}]
    set resistors [expr {$thermal * (1.0 + [Square [Add {1.0 0.0} $ry1]])}]
    set buffer [expr {[Square [Add $denominator $ry1]] * [BufferNoise $buffer_small $frequency]}]
    return [expr {$b + $a + $resistors + $buffer}]
}

# Input-referred noise in uVrms over the band
proc susize::lowpass::noise {fits design sizes targets corner setting temp} {
    set small [susize::model::small_signal $fits $design $corner $setting]
    set context [dict create small $small capacitance [dict get $design capacitance] \
        resistance [susize::model::filter_resistance [dict get $design resistance] $temp] \
        kelvin [susize::model::Kelvin [dict get $small ut]] \
        buffer_small [buffer_small $fits $design $sizes $corner $setting [dict get $targets load]]]
    set band [dict get $targets noise_band]
    set power [susize::model::integrate [list [namespace current]::noise_density $context] \
        [dict get $band from] [dict get $band to]]
    return [expr {sqrt($power) * 1e6}]
}

# VDD current of the filter: two multipliers, their shared fold bias and the buffer
proc susize::lowpass::supply {fits design sizes corner setting} {
    set vdd [susize::model::supply $corner]
    set op [susize::model::operating $fits $design $corner $vdd $setting]
    set buffer [buffer_operating $fits $design $sizes $corner $vdd $setting [expr {$vdd / 2.0}]]
    return [expr {2 * [dict get $op currents own] + [dict get $op currents shared] \
        + [dict get $buffer currents supply]}]
}

# Gate area and MIM area of a cell, its sub-cells counted through the
# templates they are filled from
proc susize::lowpass::gate_area {cell all {depth 0}} {
    if {$depth > 8} {
        error "cell $cell nests deeper than 8 levels"
    }
    if {![dict exists $all $cell]} {
        error "no sizes for cell $cell"
    }
    set sizes [dict merge [dict get $all $cell] [list cell $cell]]
    set template [file join cells [dict get $sizes leaf].spice]
    set handle [open $template]
    set text [susize::cell::fill [read $handle] $sizes]
    close $handle
    set gate 0.0
    set mim 0.0
    foreach line [split $text \n] {
        if {![regexp {^X\S*\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        set count 1
        if {[regexp -nocase {\mm=([0-9.]+)} $line -> multiple]} {
            set count $multiple
        }
        if {[regexp {fet_01v8_lvt$} $model]} {
            regexp -nocase {\mW=([0-9.eE+-]+)} $line -> w
            regexp -nocase {\mL=([0-9.eE+-]+)} $line -> l
            set gate [expr {$gate + $count * $w * $l}]
        } elseif {[regexp {cap_mim_m3_1$} $model]} {
            regexp -nocase {\mW=([0-9.eE+-]+)} $line -> w
            regexp -nocase {\mL=([0-9.eE+-]+)} $line -> l
            set mim [expr {$mim + $count * $w * $l}]
        } elseif {$model eq ""} {
            # An instance of a project cell: the last word names it
            set inner [lindex $words end]
            lassign [gate_area $inner $all [expr {$depth + 1}]] inner_gate inner_mim
            set gate [expr {$gate + $inner_gate}]
            set mim [expr {$mim + $inner_mim}]
        }
    }
    return [list $gate $mim]
}

# Area estimate of the whole filter. MIM may lie over the devices and the
# resistors, so the larger of the two floors counts, and the guard ring and
# routing are added as the targets give them.
proc susize::lowpass::area {all targets} {
    variable chain_segments
    variable segment_width
    set rules [dict get $targets area]
    lassign [gate_area lowpass $all] gate mim
    set capacitor [dict get $targets capacitor]
    set units [expr {[dict get $all lowpass c1_units] + [dict get $all lowpass c2_units]}]
    set mim_floor [expr {$units * ([dict get $capacitor w] + [dict get $rules mim_space]) \
        * ([dict get $capacitor l] + [dict get $rules mim_space])}]
    set length [dict get $all filter_segment l]
    set resistors [expr {2 * $chain_segments * [dict get $rules resistor_pitch] \
        * ($length + [dict get $rules resistor_ends])}]
    set devices [expr {[dict get $rules packing] * $gate}]
    set total [expr {max($mim_floor, $devices + $resistors) + [dict get $rules ring]}]
    return [dict create gate $gate devices $devices resistors $resistors mim $mim mim_floor $mim_floor total $total]
}

# Every check at every corner and setting: the tune figures, the VDD
# current, the buffer's stacks and sources, the noise at the noise setting
# at the cold corners, and the area once
proc susize::lowpass::checks {fits design sizes all targets corners conditions} {
    set rows {}
    set swing [dict get $targets buffer swing]
    foreach corner $corners {
        set vdd [dict get $conditions $corner vdd]
        set temp [dict get $conditions $corner temp]
        foreach setting $susize::model::settings {
            set figures [figures $fits $design $corner $setting $temp]
            if {$setting in {lowest highest}} {
                lappend rows [list fc_${setting}_hz [dict get $figures fc_hz] $corner $setting 0 "-3 dB point"]
            }
            foreach check {gain_least_db gain_most_db} {
                lappend rows [list $check [dict get $figures gain_db] $corner $setting 0 "gain at a tenth of the cut-off"]
            }
            lappend rows [list peaking_db [dict get $figures peaking_db] $corner $setting 0 \
                "largest gain above the passband, at [format %.4g [dict get $figures peak_hz]] Hz"]
            lappend rows [list stopband_db [dict get $figures stopband_db] $corner $setting 0 \
                "attenuation at ten times the cut-off"]
            lappend rows [list supply_na [expr {[supply $fits $design $sizes $corner $setting] * 1e9}] \
                $corner $setting 0 "two multipliers, their shared bias and the buffer"]
            if {$setting eq [dict get $targets noise_setting] && $temp < 0} {
                lappend rows [list noise_uvrms [noise $fits $design $sizes $targets $corner $setting $temp] \
                    $corner $setting 0 "input-referred, [dict get $targets noise_band from] to\
                    [dict get $targets noise_band to] Hz"]
            }
        }

        # The buffer's bias does not follow the setting
        foreach shift [list [expr {-$swing}] 0 $swing] {
            set op [buffer_operating $fits $design $sizes $corner $vdd middle [expr {$vdd / 2.0 + $shift}]]
            dict for {name voltage} [dict get $op stacks] {
                lappend rows [list buffer_stack_ut [expr {$voltage / [dict get $op ut]}] $corner middle $shift $name]
            }
        }
        lappend rows [list buffer_source_ratio \
            [expr {[dict get $op currents source] / [dict get $op currents i3]}] $corner middle 0 \
            "buffer sources over the pair's branch"]
    }
    set estimate [area $all $targets]
    lappend rows [list area_um2 [dict get $estimate total] [lindex $corners 0] - 0 \
        [format "MIM %.0f um2, devices %.0f and resistors %.0f um2 beneath it" \
        [dict get $estimate mim_floor] [dict get $estimate devices] [dict get $estimate resistors]]]
    return $rows
}

# Size the filter around the sized multiplier, write its views, and print
# every check's worst figure
proc susize::lowpass::run {targets_path fits_path limits_path multiplier out pending_path} {
    variable limits
    variable chain_segments
    variable segment_width
    set targets [read_targets $targets_path]
    if {[dict get $targets segments] != $chain_segments} {
        error "$targets_path: segments is [dict get $targets segments], but cells/res_chain.spice holds $chain_segments"
    }
    set fits [susize::fit::read $fits_path]
    set spec [susize::spec::read $limits_path]
    if {![dict exists $spec kit]} {
        error "$limits_path: no kit"
    }
    lassign [susize::size::corner_conditions $spec $fits $fits_path $limits_path] corners conditions
    set pending [susize::size::pending_keys $pending_path lowpass]
    foreach key $pending {
        if {![dict exists $limits $key]} {
            error "$pending_path: size:lowpass:$key names no sizing check"
        }
    }

    # The multiplier as susize size cmult wrote it
    set sizes_path [file join $multiplier sizes.tcl]
    set bias_path [file join $multiplier bias.tcl]
    set design [susize::model::read_design $sizes_path $bias_path]
    set all [susize::cell::read_sizes $sizes_path]

    puts "size: buffer"
    set buffer [buffer_sizes $fits $design $targets $corners $conditions]
    set coefficients [susize::filter::resistor_coefficients [dict get $spec kit]]
    set length [segment_length [dict get $design resistance] $chain_segments [dict get $coefficients sheet] $segment_width]
    set capacitor [dict get $targets capacitor]
    set top [dict get $all cmult]
    if {[dict get $top c_w] != [dict get $capacitor w] || [dict get $top c_l] != [dict get $capacitor l]} {
        error "$targets_path: the capacitor unit differs from the multiplier's"
    }

    # C2's units must make the base capacitance that the model takes
    set drawn [expr {[dict get $top c_units] * [dict get $top c_w] * [dict get $top c_l] \
        * [susize::filter::mim_density [dict get $spec kit]]}]
    if {abs($drawn / [dict get $design capacitance] - 1) > 0.01} {
        error "$sizes_path: [dict get $top c_units] MIM units make [format %.4g $drawn] F, not the\
            [dict get $design capacitance] F of $bias_path"
    }
    set lowpass [dict create leaf lowpass chain res_chain sense [dict get $top sense] gain [dict get $top gain] \
        out [dict get $top out] bias [dict get $top bias] buffer buffer \
        c_w [dict get $top c_w] c_l [dict get $top c_l] \
        c1_units [expr {2 * [dict get $top c_units]}] c2_units [dict get $top c_units]]
    foreach key {w_bias1 l_bias1 w_bias2 l_bias2 w_bias3 l_bias3} {
        dict set lowpass $key [dict get $top $key]
    }
    set own [dict create lowpass $lowpass res_chain {leaf res_chain segment filter_segment} \
        filter_segment [dict create leaf res_segment l [format %.2f $length]] buffer $buffer]
    set all [dict merge $all $own]

    puts "size: checks at every corner and setting"
    set rows [checks $fits $design $buffer $all $targets $corners $conditions]
    set worst [susize::size::worst $rows 1 $limits]
    lassign [susize::size::verdict $worst $pending $limits] statuses failed stale
    puts [format "%-20s %10s %10s  %-14s %-14s %-8s %7s  %s" check worst limit status corner setting vin_mv where]
    dict for {check row} $worst {
        lassign $row - figure corner setting shift where
        lassign [dict get $limits $check] sense limit
        puts [format "%-20s %10.4g %10s  %-14s %-14s %-8s %7.0f  %s" $check $figure "$sense $limit" \
            [dict get $statuses $check] $corner $setting [expr {$shift * 1e3}] $where]
    }

    write $out $own $design $targets_path
    puts "size: wrote [file join $out sizes.tcl] and [file join $out bias.spice]"
    if {[llength $stale]} {
        error "met checks still listed in $pending_path: [join [lmap check $stale {string cat size:lowpass:$check}] {, }]"
    }
    if {[llength $failed]} {
        set named {}
        foreach check $failed {
            lassign [dict get $worst $check] - figure corner setting
            lassign [dict get $limits $check] sense limit
            lappend named "$check [format %.4g $figure] at $corner, $setting ($sense $limit)"
        }
        error "unmet checks: [join $named {; }]"
    }
}

# Write the filter's own sizes and its bias settings as .param lines
proc susize::lowpass::write {out own design targets_path} {
    file mkdir $out
    set generator "susize size lowpass from $targets_path"
    set lines [list "# Filter sizes in um, written by $generator;" \
        "# the multiplier's cells take theirs from designs/cmult/sizes.tcl"]
    dict for {cell sizes} $own {
        lappend lines "$cell \{"
        dict for {key value} $sizes {
            lappend lines "    $key $value"
        }
        lappend lines "\}"
    }
    susize::size::Save [file join $out sizes.tcl] $lines

    set lines [list "* Filter bias settings in A, written by $generator" \
        ".param resistance = [dict get $design resistance] capacitance = [dict get $design capacitance]"]
    dict for {setting bias} [dict get $design settings] {
        set cards {}
        foreach current {ib1 ib2 ib3} {
            lappend cards "${current}_$setting = [dict get $bias $current]"
        }
        lappend lines ".param [join $cards { }]"
    }
    susize::size::Save [file join $out bias.spice] $lines
}
