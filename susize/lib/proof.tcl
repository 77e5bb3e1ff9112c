# Multiplier proof figures

package provide susize::proof 0.1
package require susize::spice
package require susize::filter

namespace eval susize::proof {
    namespace export inner_net reading_limit k_from_admittance settle_ratio noise_power error_db x_shift_mv figures \
        doubled_multiplier filter_cutoff
    # Relative slack on a frequency or time bound, for the digits a raw file keeps
    variable slack 1e-9
    # Band of the admittance sweep, the tune bench's
    variable band {0.01 1e4}
    variable base_model sky130_fd_pr__cap_mim_m3_1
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

# Name an inner net of a multiplier instance (xdut unless named) for ngspice,
# from the text of the netlist that signoff hands over: hierarchical in a
# schematic, flattened with an underscore in an extracted netlist
proc susize::proof::inner_net {netlist path {top xdut}} {
    # A net of the multiplier's own level keeps its name in both netlists
    if {[string first / $path] < 0} {
        if {[regexp -nocase "\\m${path}\\M" $netlist]} {
            return $top.$path
        }
        error "the netlist has no net $path"
    }
    lassign [split $path /] instance net
    if {[regexp -nocase -line {^\s*\.subckt\s+ota_sense\s} $netlist]} {
        return $top.$instance.$net
    }
    if {[regexp -nocase "\\m${instance}_${net}\\M" $netlist]} {
        return $top.${instance}_$net
    }
    error "the netlist has no net $path"
}

# Split a card, a list of lines, into words, keeping a quoted or braced
# value whole
proc susize::proof::Words {card} {
    set lines {}
    foreach line $card {
        regsub {^\s*\+} $line {} line
        lappend lines $line
    }
    regsub -all {\s*=\s*} [join $lines " "] = card
    return [regexp -all -inline {[^\s=]+=(?:'[^']*'|\{[^\}]*\}|\S+)|\S+} $card]
}

# Return the subcircuit cmult of a netlist's text, renamed and with its base
# capacitor doubled: every MIM device between the port X and the inner net
# Y, one line in a schematic and many in an extracted netlist. Each device
# gets twice its m, which the kit's MIM subcircuit takes.
proc susize::proof::doubled_multiplier {netlist name} {
    variable base_model

    # Group the lines into cards, a card's continuation lines with it
    set cards {}
    foreach line [split $netlist \n] {
        set line [string trimright $line \r]
        if {[regexp {^\s*\+} $line] && [llength $cards] > 0} {
            lset cards end end+1 $line
        } else {
            lappend cards [list $line]
        }
    }

    # Find the subcircuit and check that the new name is free
    set first {}
    set last {}
    set index 0
    foreach card $cards {
        set words [Words $card]
        set kind [string tolower [lindex $words 0]]
        if {$kind eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            error "the netlist holds a subcircuit $name already"
        }
        if {$kind eq ".subckt" && [string equal -nocase [lindex $words 1] cmult]} {
            if {$first ne ""} {
                error "the netlist holds two subcircuits cmult"
            }
            set first $index
        } elseif {$first ne "" && $last eq "" && $kind eq ".ends"} {
            set last $index
        }
        incr index
    }
    if {$first eq ""} {
        error "the netlist has no subcircuit cmult"
    }
    if {$last eq ""} {
        error "the subcircuit cmult has no .ends"
    }

    # Rename it, keeping its ports and defaults
    set head [Words [lindex $cards $first]]
    set ports {}
    foreach word [lrange $head 2 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports [string toupper $word]
    }
    if {"X" ni $ports} {
        error "the subcircuit cmult has no port X"
    }
    set lines [list [join [lreplace $head 1 1 $name] " "]]

    # Double every MIM device between X and Y, and the extracted capacitance
    # between them, which the MIM units' own plates and contacts give
    set doubled 0
    foreach card [lrange $cards $first+1 $last-1] {
        set words [Words $card]
        set positional [lsearch -all -inline -not $words *=*]
        set model [lindex $positional end]
        set nodes [lsort [string toupper [lrange $positional 1 end-1]]]
        if {[string match -nocase c* [lindex $words 0]] && [llength $positional] == 4
                && [lsort [string toupper [lrange $positional 1 2]]] eq {X Y}} {
            if {![string is double -strict $model] || $model <= 0} {
                error "cannot double capacitor [lindex $words 0] of value $model"
            }
            lappend lines [join [lreplace $words 3 3 [expr {2.0 * $model}]] " "]
            continue
        }
        if {![string match -nocase x* [lindex $words 0]] || ![string equal -nocase $model $base_model]
                || $nodes ne {X Y}} {
            lappend lines {*}$card
            continue
        }
        set index [lsearch -nocase -glob $words m=*]
        if {$index < 0} {
            lappend words m=2
        } else {
            set value [string range [lindex $words $index] 2 end]
            if {![regexp {^[0-9]+$} $value] || $value < 1} {
                error "cannot double m=$value of [lindex $words 0], which must be a whole count"
            }
            lset words $index m=[expr {2 * $value}]
        }
        lappend lines [join $words " "]
        incr doubled
    }
    if {$doubled == 0} {
        error "the subcircuit cmult has no base capacitor, a $base_model from X to Y"
    }

    # Close it under the new name
    set ends [Words [lindex $cards $last]]
    if {[llength $ends] > 1} {
        set ends [lreplace $ends 1 1 $name]
    }
    lappend lines [join $ends " "]
    return [join $lines \n]\n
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
# current step. A mismatch sample's deck runs the shift and ac analyses alone,
# which give k and the DC shift.
proc susize::proof::figures {folder setting prediction step {analyses {shift ac noise tran}}} {
    foreach analysis $analyses {
        if {$analysis ni {shift ac noise tran}} {
            error "no analysis $analysis in the proof deck"
        }
    }
    foreach analysis {shift ac} {
        if {$analysis ni $analyses} {
            error "the figures need the $analysis analysis"
        }
    }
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
        if {$analysis ni $analyses} {
            continue
        }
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
    set figures [dict create k $k k_ratio [expr {$k / [dict get $prediction k]}] \
        x_shift_mv [x_shift_mv $plots(shift)] tau $tau]
    if {"noise" in $analyses} {
        set noise [noise_power $plots(noise) 0.5 [dict get $prediction fc_hz]]
        dict set figures noise_error_db [error_db $noise [dict get $prediction noise_v2]]
        dict set figures noise_v2 $noise
    }
    if {"tran" in $analyses} {
        dict set figures settle_ratio [settle_ratio $plots(tran) x $step $tau]
    }
    return $figures
}

# Return the cut-off of the Sallen-Key of the two multipliers from the sweep
# of a bias set, which holds the impedances at X of C1's (z1) and of C2's
# (z2) with the bench's DC-path resistance across each. That resistance is
# taken off both admittances, and the filter's resistance sets the response.
proc susize::proof::filter_cutoff {folder setting resistance filter_resistance} {
    variable band
    variable slack
    set status [susize::spice::check_log [file join $folder run.log]]
    if {$status ne "ok"} {
        error "[file join $folder run.log]: $status"
    }
    Positive resistance $resistance
    set path [file join $folder filter-$setting.raw]
    set plot [lindex [susize::spice::read_raw $path] 0]
    set frequencies [Scale $plot frequency]
    lassign $band from to
    if {[lindex $frequencies 0] > $from * (1 + $slack) || [lindex $frequencies end] < $to * (1 - $slack)} {
        error "$path runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not over $from to $to Hz"
    }

    # Take 1/Z less 1/R at each frequency
    foreach side {1 2} {
        set reals [Vector $plot z${side}_real]
        set imaginaries [Vector $plot z${side}_imag]
        if {[llength $reals] != [llength $frequencies] || [llength $imaginaries] != [llength $frequencies]} {
            error "$path: the impedance vectors of z$side are not as long as the frequency"
        }
        set admittances($side) {}
        foreach f $frequencies re $reals im $imaginaries {
            set magnitude [expr {double($re) * $re + double($im) * $im}]
            if {$magnitude == 0} {
                error "$path: the impedance z$side is zero at $f Hz"
            }
            lappend admittances($side) [list [expr {$re / $magnitude - 1.0 / $resistance}] [expr {-$im / $magnitude}]]
        }
    }
    return [susize::filter::cutoff_hz $filter_resistance $frequencies $admittances(1) $admittances(2)]
}
