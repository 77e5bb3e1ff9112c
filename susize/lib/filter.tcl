# Sallen-Key filter response

package provide susize::filter 0.1
package require susize::spice

namespace eval susize::filter {
    namespace export resistor_coefficients mim_density resistance_at response gain_db cutoff cutoff_hz gain_at figures read_tune
    variable device sky130_fd_pr__res_xhigh_po
    variable sheet sw_sky130_fd_pr__res_xhigh_po_rs
    variable drop_db 3.0
    # The stopband is read at this multiple of the cut-off
    variable stopband_ratio 10.0
    variable unsigned {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Fail unless a value is a finite number
proc susize::filter::Finite {name value} {
    if {![string is double -strict $value] || !($value == $value) || abs($value) == Inf} {
        error "$name must be a finite number, not $value"
    }
}

# Return the cards of a SPICE file, each with its continuation lines joined
proc susize::filter::Cards {path} {
    if {![file readable $path]} {
        error "$path: no such model file"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set cards {}
    foreach line $lines {
        set line [string trimright $line \r]
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string trim $rest]"
        } else {
            lappend cards [string trim $line]
        }
    }
    return $cards
}

# Evaluate a kit expression of numbers, the four operators, parentheses and
# the parameters of a dict. Anything else fails.
proc susize::filter::Evaluate {text parameters} {
    variable unsigned
    set rest [string trim $text]
    set tokens {}
    while {$rest ne ""} {
        if {[regexp "^($unsigned)(.*)$" $rest -> token rest]} {
            if {[regexp {^[A-Za-z_.]} $rest]} {
                error "cannot read the number in $text"
            }
            lappend tokens [format %.17e $token]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> token rest]} {
            set key [string tolower $token]
            if {![dict exists $parameters $key]} {
                error "$text uses $token, which susize does not know"
            }
            lappend tokens "([format %.17e [dict get $parameters $key]])"
        } elseif {[regexp {^([-+*/()])(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } else {
            error "cannot read $text"
        }
        set rest [string trimleft $rest]
    }
    if {[catch {expr [join $tokens ""]} value] || !($value == $value) || abs($value) == Inf} {
        error "cannot evaluate $text"
    }
    return $value
}

# Return the nominal sheet resistance of the xhigh_po body. The Monte Carlo
# term is dropped, because MC_PR_SWITCH is 0 at nominal, and corner_factor is
# taken as 1, the value of the kit's library.
proc susize::filter::Sheet {path {sheet {}}} {
    if {$sheet eq ""} {
        set sheet $::susize::filter::sheet
    }
    set found {}
    foreach card [Cards $path] {
        if {[regexp -nocase "^\\.param\\s+$sheet\\s*=\\s*(.*)$" $card -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] definitions of $sheet, not one"
    }
    set value [lindex $found 0]
    if {![regexp {^\{([^{}]*)\}(\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*GAUSS\([^()]*\))?\s*$} $value -> expression]} {
        error "$path: cannot read $sheet = $value"
    }
    set resistance [Evaluate $expression {corner_factor 1}]
    if {!($resistance > 0)} {
        error "$path: $sheet is $resistance, not a positive value"
    }
    return $resistance
}

# Return the folder of a kit's continuous models under the PDK root, or
# under root when it is given
proc susize::filter::Continuous {kit root} {
    set folder [susize::spice::kit_folder $kit]
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set; it must name the folder that holds $folder"
        }
        set root $::env(PDK_ROOT)
    }
    return [file join $root $folder libs.tech combined continuous]
}

# Return a dict of tc1, tc2, tnom and sheet, the temperature coefficients of
# the xhigh_po body from a kit's continuous models under the PDK root
proc susize::filter::resistor_coefficients {kit {root {}}} {
    variable device
    variable sheet
    variable unsigned
    set models [Continuous $kit $root]
    set resistance [Sheet [file join $models parameters_res_nom.spice]]

    # Find the body model inside the device's subcircuit
    set path [file join $models models_resistors.spice]
    set inside 0
    set found {}
    foreach card [Cards $path] {
        if {[regexp -nocase "^\\.subckt\\s+$device\\s" $card]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends\M} $card]} {
            break
        } elseif {$inside && [regexp -nocase {^\.model\s+resbody\s+r\s+(.*)$} $card -> text]} {
            lappend found $text
        }
    }
    if {!$inside} {
        error "$path: no subcircuit $device"
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] models resbody in $device, not one"
    }

    # Read its keys, a brace expression or a plain number each
    set text [lindex $found 0]
    set values {}
    while {[string trim $text] ne ""} {
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\{[^{}]*\}|\S+)(.*)$} $text -> key value text]} {
            error "$path: cannot read the model resbody of $device at \"[string trim $text]\""
        }
        set key [string tolower $key]
        if {$key ni {tc1 tc2 tnom} || [dict exists $values $key]} {
            error "$path: the model resbody of $device has a key $key that susize does not read"
        }
        if {[regexp {^\{(.*)\}$} $value -> expression]} {
            set value [Evaluate $expression [dict create [string tolower $sheet] $resistance]]
        } elseif {[regexp "^\[-+\]?$unsigned\$" $value]} {
            set value [expr {double($value)}]
        } else {
            error "$path: cannot read $key = $value in the model resbody of $device"
        }
        dict set values $key $value
    }
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $values $key]} {
            error "$path: the model resbody of $device has no $key"
        }
    }
    dict set values sheet $resistance
    return $values
}

# Return the resistance at a temperature in C, from its value at tnom
proc susize::filter::resistance_at {resistance temperature coefficients} {
    Finite resistance $resistance
    Finite temperature $temperature
    if {!($resistance > 0)} {
        error "resistance must be positive, not $resistance"
    }
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $coefficients $key]} {
            error "the coefficients have no $key"
        }
        Finite $key [dict get $coefficients $key]
    }
    set rise [expr {double($temperature) - [dict get $coefficients tnom]}]
    set value [expr {$resistance * (1 + [dict get $coefficients tc1] * $rise + [dict get $coefficients tc2] * $rise * $rise)}]
    if {!($value > 0)} {
        error "the resistance at $temperature C is $value, not positive"
    }
    return $value
}

# Fail unless frequencies are at least two finite numbers that rise strictly
proc susize::filter::Frequencies {frequencies} {
    if {[llength $frequencies] < 2} {
        error "the frequency list holds [llength $frequencies] points, fewer than 2"
    }
    set last {}
    foreach frequency $frequencies {
        Finite frequency $frequency
        if {!($frequency > 0)} {
            error "frequency must be positive, not $frequency"
        }
        if {$last ne "" && $frequency <= $last} {
            error "the frequency list does not rise at $frequency Hz"
        }
        set last $frequency
    }
}

# Fail unless a list holds one complex value {real imaginary} a frequency
proc susize::filter::Complex {name values count} {
    if {[llength $values] != $count} {
        error "$name holds [llength $values] values for $count frequencies"
    }
    foreach value $values {
        if {[catch {llength $value} length] || $length != 2} {
            error "$name holds $value, not a real and an imaginary part"
        }
        Finite "$name" [lindex $value 0]
        Finite "$name" [lindex $value 1]
    }
}

# Return H = 1/(1 + 2 R Y2 + R^2 Y1 Y2) of the unity-gain Sallen-Key at each
# frequency, with Y1 the admittance of the capacitor to the output and Y2
# that of the capacitor to ground, as lists of {real imaginary}
proc susize::filter::response {resistance frequencies y1 y2} {
    Finite resistance $resistance
    if {!($resistance > 0)} {
        error "resistance must be positive, not $resistance"
    }
    Frequencies $frequencies
    Complex Y1 $y1 [llength $frequencies]
    Complex Y2 $y2 [llength $frequencies]
    set resistance [expr {double($resistance)}]
    set result {}
    foreach first $y1 second $y2 {
        lassign [lmap part $first {expr {double($part)}}] a b
        lassign [lmap part $second {expr {double($part)}}] c d
        set real [expr {1 + 2 * $resistance * $c + $resistance * $resistance * ($a * $c - $b * $d)}]
        set imaginary [expr {2 * $resistance * $d + $resistance * $resistance * ($a * $d + $b * $c)}]
        set magnitude [expr {$real * $real + $imaginary * $imaginary}]
        if {$magnitude == 0} {
            error "the Sallen-Key denominator is zero"
        }
        lappend result [list [expr {$real / $magnitude}] [expr {-$imaginary / $magnitude}]]
    }
    return $result
}

# Return 20 log10 |H| of each complex value
proc susize::filter::gain_db {values} {
    set gains {}
    foreach value $values {
        lassign $value real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "a gain of zero has no level in dB"
        }
        lappend gains [expr {20 * log10($magnitude)}]
    }
    return $gains
}

# Return the first frequency at which the gain falls 3 dB below its value at
# the lowest frequency, interpolated in log f
proc susize::filter::cutoff {frequencies gains} {
    variable drop_db
    Frequencies $frequencies
    if {[llength $gains] != [llength $frequencies]} {
        error "the gain list holds [llength $gains] values for [llength $frequencies] frequencies"
    }
    foreach gain $gains {
        Finite gain $gain
    }
    set passband [lindex $gains 0]
    set level [expr {$passband - $drop_db}]
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain <= $level} {
            set f0 [lindex $frequencies $index-1]
            set f1 [lindex $frequencies $index]
            set g0 [lindex $gains $index-1]
            return [expr {exp(log($f0) + ($level - $g0) / ($gain - $g0) * log(double($f1) / $f0))}]
        }
    }
    error "the gain never falls 3 dB below its [format %.4g $passband] dB at [lindex $frequencies 0] Hz,\
reaching [format %.4g [lindex $gains end]] dB at [lindex $frequencies end] Hz"
}

# Return the cut-off of the Sallen-Key from the admittances of its capacitors
proc susize::filter::cutoff_hz {resistance frequencies y1 y2} {
    return [cutoff $frequencies [gain_db [response $resistance $frequencies $y1 $y2]]]
}

# Return the gain at a frequency inside the list, interpolated in log f
proc susize::filter::gain_at {frequencies gains frequency} {
    Frequencies $frequencies
    Finite frequency $frequency
    if {[llength $gains] != [llength $frequencies]} {
        error "the gain list holds [llength $gains] values for [llength $frequencies] frequencies"
    }
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "[format %.4g $frequency] Hz lies outside the sweep, [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f1 [lindex $frequencies $index]
        if {$f1 >= $frequency} {
            set f0 [lindex $frequencies $index-1]
            set g0 [lindex $gains $index-1]
            set g1 [lindex $gains $index]
            return [expr {$g0 + ($g1 - $g0) * log(double($frequency) / $f0) / log(double($f1) / $f0)}]
        }
    }
    return [lindex $gains 0]
}

# Return the tune figures of a gain curve in dB. The passband level is the
# gain at the lowest frequency, and the cut-off, the peaking (the largest
# gain above that level, zero when the curve never rises above it) and the
# stopband (the attenuation at ten times the cut-off) are taken from it;
# gain_db is the gain at a tenth of the cut-off, as the specification's
# passband row reads it.
proc susize::filter::figures {frequencies gains} {
    variable stopband_ratio
    set cutoff [cutoff $frequencies $gains]
    set passband [lindex $gains 0]
    set low [expr {max($cutoff / $stopband_ratio, [lindex $frequencies 0])}]
    set level [gain_at $frequencies $gains $low]
    set peaking 0.0
    set peak_hz [lindex $frequencies 0]
    foreach frequency $frequencies gain $gains {
        if {$gain - $passband > $peaking} {
            set peaking [expr {$gain - $passband}]
            set peak_hz $frequency
        }
    }
    set stopband [expr {$passband - [gain_at $frequencies $gains [expr {$stopband_ratio * $cutoff}]]}]
    return [dict create gain_db $level passband_db $passband fc_hz $cutoff peaking_db $peaking peak_hz $peak_hz \
        stopband_db $stopband]
}

# Read the tune bench's sweep of one setting: an ASCII raw file whose plot
# holds the frequency and gain_db, over the band from..to or wider
proc susize::filter::read_tune {path from to} {
    set plot [lindex [susize::spice::read_raw $path] 0]
    if {[dict get $plot scale] ne "frequency"} {
        error "$path: the scale is [dict get $plot scale], not frequency"
    }
    foreach name {frequency gain_db} {
        if {![dict exists $plot vectors $name] || [llength [dict get $plot vectors $name]] == 0} {
            error "$path: no vector $name"
        }
    }
    # read_raw gives every vector the header's count of finite values
    set frequencies [dict get $plot vectors frequency]
    set gains [dict get $plot vectors gain_db]
    if {[catch {Frequencies $frequencies} message]} {
        error "$path: $message"
    }
    # Allow for the digits that the raw file keeps
    if {[lindex $frequencies 0] > $from * (1 + 1e-9) || [lindex $frequencies end] < $to * (1 - 1e-9)} {
        error "$path runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not over $from to $to Hz"
    }
    return [list $frequencies $gains]
}

# Return the MIM capacitance a square micrometre of the kit's nominal corner
proc susize::filter::mim_density {kit {root {}}} {
    set path [file join [Continuous $kit $root] parameters_cap_nom.spice]
    set density [Sheet $path sw_cap_mim_ca]
    if {$density > 1e-13} {
        error "$path: sw_cap_mim_ca is $density F/um2, not a MIM density"
    }
    return $density
}
