# Multiplier proof figures

package provide susize::proof 0.1
package require susize::spice

namespace eval susize::proof {
    namespace export inner_net reading_limit k_from_admittance settle_ratio noise_power error_db x_shift_mv figures
    # Relative slack on a frequency or time bound, for the digits a raw file keeps
    variable slack 1e-9
}

# Fail unless every value is a finite number above zero
proc susize::proof::Positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "$name must be a positive number, not $value"
        }
    }
}

# Return the vector of a plot, failing when it is missing or empty
proc susize::proof::Vector {plot name} {
    if {![dict exists $plot vectors $name]} {
        error "plot [dict get $plot name] has no vector $name"
    }
    set values [dict get $plot vectors $name]
    if {[llength $values] == 0} {
        error "plot [dict get $plot name] has an empty vector $name"
    }
    return $values
}

# Return the scale of a plot, which must rise strictly
proc susize::proof::Scale {plot name} {
    if {[dict get $plot scale] ne $name} {
        error "plot [dict get $plot name] has the scale [dict get $plot scale], not $name"
    }
    set values [Vector $plot $name]
    set last {}
    foreach value $values {
        if {$last ne "" && $value <= $last} {
            error "the $name of plot [dict get $plot name] does not rise at $value"
        }
        set last $value
    }
    return $values
}

# Name an inner net of the multiplier instance xdut for ngspice, from the
# text of the netlist that signoff hands over: hierarchical in a schematic,
# flattened with an underscore in an extracted netlist
proc susize::proof::inner_net {netlist path} {
    lassign [split $path /] instance net
    if {[regexp -nocase -line {^\s*\.subckt\s+ota_sense\s} $netlist]} {
        return xdut.$instance.$net
    }
    if {[regexp -nocase "\\m${instance}_${net}\\M" $netlist]} {
        return xdut.${instance}_$net
    }
    error "the netlist has no net $path"
}

# Highest frequency at which the admittance may be read: a tenth of Gm1/(2 pi C)
proc susize::proof::reading_limit {gm1 capacitance} {
    Positive gm1 $gm1 capacitance $capacitance
    return [expr {0.1 * $gm1 / (2 * acos(-1) * $capacitance)}]
}

# Return k = C_eq/C - 1, with C_eq = Im(1/Z)/omega read at one frequency of an
# AC plot with the vectors frequency, z_real and z_imag (Z in ohm for 1 A)
proc susize::proof::k_from_admittance {plot frequency gm1 capacitance} {
    variable slack
    Positive frequency $frequency
    set limit [reading_limit $gm1 $capacitance]
    if {$frequency > $limit * (1 + $slack)} {
        error "a reading at $frequency Hz lies above a tenth of Gm1/(2 pi C), [format %.6g $limit] Hz"
    }
    set frequencies [Scale $plot frequency]
    set reals [Vector $plot z_real]
    set imaginaries [Vector $plot z_imag]
    if {[llength $reals] != [llength $frequencies] || [llength $imaginaries] != [llength $frequencies]} {
        error "plot [dict get $plot name]: the impedance vectors are not as long as the frequency"
    }

    # Take C_eq at the points that bracket the frequency, and interpolate in log f
    set below {}
    set above {}
    foreach f $frequencies re $reals im $imaginaries {
        set magnitude [expr {$re * $re + $im * $im}]
        if {$magnitude == 0} {
            error "plot [dict get $plot name]: the impedance is zero at $f Hz"
        }
        set ceq [expr {-double($im) / $magnitude / (2 * acos(-1) * $f)}]
        if {abs($f / $frequency - 1) <= $slack} {
            set below [list $f $ceq]
            set above [list $f $ceq]
            break
        }
        if {$f < $frequency} {
            set below [list $f $ceq]
        } elseif {$above eq ""} {
            set above [list $f $ceq]
        }
    }
    if {$below eq "" || $above eq ""} {
        error "plot [dict get $plot name] does not reach $frequency Hz"
    }
    lassign $below f0 c0
    lassign $above f1 c1
    if {$f0 == $f1} {
        set ceq $c0
    } else {
        set ceq [expr {$c0 + ($c1 - $c0) * log(double($frequency) / $f0) / log(double($f1) / $f0)}]
    }
    return [expr {$ceq / $capacitance - 1}]
}

# Return the value of a waveform at a time, interpolated linearly
proc susize::proof::At {times values time} {
    set index 0
    foreach t $times {
        if {$t >= $time} {
            break
        }
        incr index
    }
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

# Peak-to-peak of a waveform between two times, edges included
proc susize::proof::PeakToPeak {times values from to} {
    set inside [list [At $times $values $from] [At $times $values $to]]
    foreach t $times value $values {
        if {$t > $from && $t < $to} {
            lappend inside $value
        }
    }
    return [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
}

# Return the peak-to-peak of a node in the last of ten time constants after
# a step at start, over that in the first
proc susize::proof::settle_ratio {plot node start tau} {
    variable slack
    Positive start $start tau $tau
    set times [Scale $plot time]
    set values [Vector $plot $node]
    if {[llength $values] != [llength $times]} {
        error "plot [dict get $plot name]: $node is not as long as the time"
    }
    set stop [expr {$start + 10 * $tau}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop * (1 - $slack)} {
        error "plot [dict get $plot name] runs from [lindex $times 0] to [lindex $times end] s, not over the step at $start s and ten time constants of $tau s"
    }
    set stop [expr {min($stop, [lindex $times end])}]
    set first [PeakToPeak $times $values $start [expr {$start + $tau}]]
    set last [PeakToPeak $times $values [expr {$start + 9 * $tau}] $stop]
    if {$first == 0} {
        error "plot [dict get $plot name]: $node does not move in the first time constant after the step"
    }
    return [expr {double($last) / $first}]
}

# Return the integral of the squared input noise density (V/sqrt(Hz)) of a
# noise plot between two frequencies, in V^2. The trapezoids are taken in
# log f, which is exact for a 1/f density and close for a flat one.
proc susize::proof::noise_power {plot from to} {
    variable slack
    Positive from $from to $to
    if {$from >= $to} {
        error "the noise band from $from to $to Hz is empty"
    }
    set frequencies [Scale $plot frequency]
    set densities [Vector $plot inoise_spectrum]
    if {[llength $densities] != [llength $frequencies]} {
        error "plot [dict get $plot name]: inoise_spectrum is not as long as the frequency"
    }
    if {[lindex $frequencies 0] > $from * (1 + $slack) || [lindex $frequencies end] < $to * (1 - $slack)} {
        error "plot [dict get $plot name] runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not over $from to $to Hz"
    }

    # Integrate S f over ln f, cutting the end intervals at the band's edges
    set total 0.0
    set previous {}
    foreach f $frequencies density $densities {
        if {![string is double -strict $density] || $density < 0} {
            error "plot [dict get $plot name]: a noise density of $density at $f Hz"
        }
        set point [list [expr {log($f)}] [expr {$density * $density * $f}]]
        if {$previous ne ""} {
            lassign $previous u0 g0
            lassign $point u1 g1
            set low [expr {max($u0, log($from))}]
            set high [expr {min($u1, log($to))}]
            if {$high > $low} {
                set at_low [expr {$g0 + ($g1 - $g0) * ($low - $u0) / ($u1 - $u0)}]
                set at_high [expr {$g0 + ($g1 - $g0) * ($high - $u0) / ($u1 - $u0)}]
                set total [expr {$total + ($at_low + $at_high) / 2 * ($high - $low)}]
            }
        }
        set previous $point
    }
    return $total
}

# Return 20 log10 of the simulated over the predicted rms, from their powers
proc susize::proof::error_db {simulated predicted} {
    Positive "simulated noise power" $simulated "predicted noise power" $predicted
    return [expr {10 * log10(double($simulated) / $predicted)}]
}

# Return X less REF in mV from an operating-point plot
proc susize::proof::x_shift_mv {plot} {
    set x [Vector $plot x]
    set ref [Vector $plot ref]
    return [expr {([lindex $x 0] - [lindex $ref 0]) * 1e3}]
}

# Return the figures of one bias set from the raw files that the proof deck
# wrote in a folder, after checking its log. The prediction is a dict of k,
# gm1, fc_hz, noise_v2, resistance and capacitance, and step the time of the
# current step.
proc susize::proof::figures {folder setting prediction step} {
    set status [susize::spice::check_log [file join $folder run.log]]
    if {$status ne "ok"} {
        error "[file join $folder run.log]: $status"
    }
    foreach key {k gm1 fc_hz noise_v2 resistance capacitance} {
        if {![dict exists $prediction $key]} {
            error "the prediction has no $key"
        }
    }
    set resistance [dict get $prediction resistance]
    set capacitance [dict get $prediction capacitance]
    Positive k [dict get $prediction k] resistance $resistance

    # Read each analysis from its raw file
    foreach {analysis kind} {shift "Operating Point" ac "" noise "Noise Spectral Density Curves" tran "Transient Analysis"} {
        set plot [lindex [susize::spice::read_raw [file join $folder $analysis-$setting.raw]] 0]
        if {$kind ne "" && [dict get $plot name] ne $kind} {
            error "[file join $folder $analysis-$setting.raw] holds the plot [dict get $plot name], not $kind"
        }
        set plots($analysis) $plot
    }

    # Read k where the deck read it, at the limit of a tenth of Gm1/(2 pi C)
    set reading [lindex [Vector $plots(ac) frequency] 0]
    set k [k_from_admittance $plots(ac) $reading [dict get $prediction gm1] $capacitance]
    set tau [expr {$resistance * (1 + $k) * $capacitance}]
    set noise [noise_power $plots(noise) 0.5 [dict get $prediction fc_hz]]
    return [dict create k $k \
        k_ratio [expr {$k / [dict get $prediction k]}] \
        noise_error_db [error_db $noise [dict get $prediction noise_v2]] \
        settle_ratio [settle_ratio $plots(tran) x $step $tau] \
        x_shift_mv [x_shift_mv $plots(shift)] \
        noise_v2 $noise tau $tau]
}
