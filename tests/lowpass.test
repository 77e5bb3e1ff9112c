# Filter model tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::lowpass
package require susize::proof
package require susize::spice
set cases [file join $root tests cases lowpass]
set scratch [makeDirectory lowpass-scratch]

# Work from the project root, because gate_area reads the templates under cells/
cd $root

set corner {name tt_027C_0v80 process tt temp 27}
set vdd [susize::model::supply tt_027C_0v80]
set fits [susize::fit::read [file join $root models sky130A.fits.tcl]]
set design [susize::model::read_design [file join $root designs cmult sizes.tcl] \
    [file join $root designs cmult bias.tcl]]
set all [dict merge [susize::cell::read_sizes [file join $root designs cmult sizes.tcl]] \
    [susize::cell::read_sizes [file join $root designs lowpass sizes.tcl]]]
set targets [susize::lowpass::read_targets [file join $root designs lowpass targets.tcl]]
set sheet [dict get [susize::filter::resistor_coefficients sky130] sheet]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run a deck in ngspice in a folder of its own and return its log
proc simulate {name deck} {
    set folder [file join $::scratch $name]
    set result [dict get [susize::spice::pool [list [dict create name $name dir $folder deck $deck]] 1] $name]
    if {$result ne "ok"} {
        error "$name: $result"
    }
    return [slurp [file join $folder run.log]]
}

# Return a value that ngspice printed as NAME = VALUE
proc printed {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]
            || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# Put the kit's library and the corner's temperature under a case deck's title
proc with_corner {text} {
    set lines [split $text \n]
    set library [susize::spice::library sky130]
    return [join [list [lindex $lines 0] [susize::spice::corner_lines $library $::corner] \
        {*}[lrange $lines 1 end]] \n]
}

# Return a segment's resistance by the kit's equation, or with one of the
# mistakes to catch (no_heads, drawn_width)
proc hand_segment {length mistake} {
    set crowded [expr {0.0672 * (0.69 - 0.35)}]
    set effective [expr {0.35 - 0.056 - $crowded}]
    set heads [expr {2 * 188.2 / ($effective + 1.41)}]
    set body [expr {$::sheet * ($length - 0.0592) / $effective}]
    switch -- $mistake {
        none {return [expr {$heads + $body}]}
        no_heads {return $body}
        drawn_width {
            return [expr {2 * 188.2 / (0.35 + 1.41) + $::sheet * ($length - 0.0592) / 0.35}]
        }
    }
    error "no mistake $mistake"
}

# Segment resistance
puts "lowpass: segment resistance against the kit"

test segment-ngspice {one 54.26 um segment agrees with an ngspice .op within 1 %, and twice the length or the drawn width misses} -body {
    set log [simulate segment [with_corner [slurp [file join $cases segment.sp]]]]
    set simulated [printed $log resistance]
    set modelled [susize::lowpass::segment_resistance 54.26 $sheet]
    puts "segment of 54.26 um: ngspice [format %.6g $simulated] ohm, susize [format %.6g $modelled] ohm"
    list [near $modelled $simulated 0.01] \
        [near [susize::lowpass::segment_resistance 108.52 $sheet] $simulated 0.01] \
        [near [hand_segment 54.26 drawn_width] $simulated 0.01]
} -result {1 0 0}

# The kit's baseline puts 1.8 V across a 10 um segment with its body at one
# end, where the voltage and substrate coefficients cancel within 0.01 %.
# The heads are 0.3 % of this segment but only 0.06 % of the filter's, so
# forgetting them is caught here rather than against ngspice.
test segment-hand {a 10 um segment agrees with the kit's baseline of 73545.06 ohm within 0.1 %, and forgetting the heads or the drawn width misses} -body {
    set baseline 7.354506e4
    list [near [susize::lowpass::segment_resistance 10 $sheet] $baseline 1e-3] \
        [near [hand_segment 10 none] $baseline 1e-3] \
        [near [hand_segment 10 no_heads] $baseline 1e-3] \
        [near [hand_segment 10 drawn_width] $baseline 1e-3]
} -result {1 1 0 0}

test segment-garbled {garbled or non-positive lengths, sheets and widths fail} -body {
    set messages {}
    foreach arguments {{5x4 2000} {-10 2000} {0 2000} {NaN 2000} {10 {}} {10 -2000} {10 2000 0} {10 2000 0.35um}} {
        catch {susize::lowpass::segment_resistance {*}$arguments} message
        lappend messages $message
    }
    join $messages \n
} -result {segment length must be a positive number, not "5x4"
segment length must be a positive number, not "-10"
segment length must be a positive number, not "0"
segment length must be a positive number, not "NaN"
segment sheet must be a positive number, not ""
segment sheet must be a positive number, not "-2000"
segment width must be a positive number, not "0"
segment width must be a positive number, not "0.35um"}

test segment-length-round-trip {segment_length inverts segment_resistance within 1e-9, for one segment and for 20 Mohm in 50} -body {
    set one [susize::lowpass::segment_resistance 54.26 $sheet]
    set length [susize::lowpass::segment_length 20e6 50 $sheet]
    list [near [susize::lowpass::segment_length $one 1 $sheet] 54.26 1e-9] \
        [near [expr {50 * [susize::lowpass::segment_resistance $length $sheet]}] 20e6 1e-9] \
        [format %.2f $length]
} -result {1 1 54.26}

test segment-length-short {a resistance that needs segments shorter than 0.5 um fails} -body {
    susize::lowpass::segment_length 20e6 50000 $sheet
} -returnCodes error -result {a resistance of 20e6 ohm in 50000 segments needs segments shorter than 0.5 um}

# Targets
puts "lowpass: targets file"

test targets-committed {the committed targets read} -body {
    list [dict get $targets segments] [dict get $targets noise_setting] [dict get $targets noise_band] \
        [dict get $targets buffer swing] [dict get $targets load]
} -result {50 middle {from 0.5 to 40} 0.05 1e-12}

test targets-missing {a copy without each top-level key fails naming it} -body {
    set committed [susize::cell::read_dict [file join $root designs lowpass targets.tcl] "targets file" ""]
    set messages {}
    foreach key [dict keys $committed] {
        set text "# Filter targets without $key\n"
        dict for {name value} [dict remove $committed $key] {
            append text [list $name $value] \n
        }
        set path [scratch_file no_$key.tcl $text]
        catch {susize::lowpass::read_targets $path} message
        lappend messages [string map [list $path PATH] $message]
    }
    join $messages \n
} -result {PATH: no capacitor
PATH: no segments
PATH: no buffer
PATH: no load
PATH: no noise_band
PATH: no noise_setting
PATH: no area}

test targets-garbled-load {a garbled load fails} -body {
    set path [file join $cases garbled_load.tcl]
    catch {susize::lowpass::read_targets $path} message
    string map [list $path PATH] $message
} -result {PATH: load must be a positive number, not "1e-l2"}

test targets-garbled-swing {a garbled swing of the buffer fails} -body {
    set path [file join $cases garbled_swing.tcl]
    catch {susize::lowpass::read_targets $path} message
    string map [list $path PATH] $message
} -result {PATH: buffer swing must be a number of zero or more, not "0.O5"}

test targets-setting {a noise setting that is not lowest, middle or highest fails} -body {
    set path [file join $cases loudest.tcl]
    catch {susize::lowpass::read_targets $path} message
    string map [list $path PATH] $message
} -result {PATH: noise_setting must be one of lowest middle highest, not "loudest"}

# Gate and MIM area
puts "lowpass: gate and MIM area"

# Sum W L times m of the transistors of a template, its keys looked up in a size dict
proc template_gate {path sizes} {
    set gate 0.0
    foreach line [split [slurp $path] \n] {
        if {![regexp {^X\S*\s.*\msky130_fd_pr__[np]fet_01v8_lvt\s} $line]} {
            continue
        }
        if {![regexp {\sW=\{(\w+)\}\s+L=\{(\w+)\}} $line -> width length]} {
            error "$path: cannot read the sizes of $line"
        }
        set count 1
        regexp -nocase {\sm=(\S+)} $line -> count
        set gate [expr {$gate + $count * [dict get $sizes $width] * [dict get $sizes $length]}]
    }
    return $gate
}

# Return a dict of subcircuit name to its own gate area, MIM area and the
# subcircuits it instantiates, from the built netlists
proc netlist_cells {names} {
    set cells {}
    foreach name $names {
        set current {}
        foreach line [split [slurp [file join $::root build cells $name.spice]] \n] {
            set line [string trim $line]
            if {$line eq "" || [string match {\**} $line]} {
                continue
            }
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> current]} {
                dict set cells $current {gate 0.0 mim 0.0 instances {}}
                continue
            }
            if {[regexp -nocase {^\.ends} $line]} {
                set current {}
                continue
            }
            if {$current eq "" || ![regexp -nocase {^x} $line]} {
                error "$name.spice: cannot read $line"
            }

            # The model or subcircuit is the last word that is no parameter
            set words [lmap word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            set model [lindex $words end]
            set count 1
            regexp -nocase {\sm=(\S+)} $line -> count
            if {[regexp {^sky130_fd_pr__(?:[np]fet_01v8_lvt|cap_mim_m3_1)$} $model]} {
                if {![regexp -nocase {\sW=(\S+)} $line -> width] || ![regexp -nocase {\sL=(\S+)} $line -> length]} {
                    error "$name.spice: cannot read the sizes of $line"
                }
                set kind [expr {[string match *cap_mim* $model] ? "mim" : "gate"}]
                dict set cells $current $kind [expr {[dict get $cells $current $kind] + $count * $width * $length}]
            } elseif {[string match sky130_fd_pr__res_xhigh_po* $model]} {
                continue
            } elseif {[string match sky130_fd_pr__* $model]} {
                error "$name.spice: no area rule for $model"
            } else {
                dict with cells $current {
                    dict incr instances $model $count
                }
            }
        }
    }
    return $cells
}

# Count every subcircuit's instances under a top cell, the top counted once
proc instance_counts {cells top {times 1} {counts {}}} {
    dict incr counts $top $times
    if {![dict exists $cells $top]} {
        error "no built netlist holds the subcircuit $top"
    }
    dict for {inner count} [dict get $cells $top instances] {
        set counts [instance_counts $cells $inner [expr {$times * $count}] $counts]
    }
    return $counts
}

# The buffer by hand: the pair 2 x 75.43 x 1, the tail 2 x 2 x 16, the
# sources 8 x 5.20 x 20, the cascodes 2 x 0.42 x 8.7 and the nfet mirror
# 4 x 16.91 x 20, 2406.968 um^2
test gate-buffer {the buffer's gate area is the sum of W L of its template's transistors, 2406.968 um^2, and it has no MIM} -body {
    set sizes [dict get $all buffer]
    set expected [template_gate [file join $root cells buffer.spice] $sizes]
    lassign [susize::lowpass::gate_area buffer $all] gate mim
    list [near $expected 2406.968 1e-12] [near $gate $expected 1e-9] $mim
} -result {1 1 0.0}

test gate-lowpass {the filter's gate area is the sum of its own devices and its counted sub-cells in the built netlists, and its MIM is (c1_units + c2_units) c_w c_l} -body {
    set cells [netlist_cells {lowpass res_chain filter_segment buffer fold_bias ota_sense ota_gain ota_out cm_amp}]
    set counts [instance_counts $cells lowpass]
    set expected_gate 0.0
    set expected_mim 0.0
    dict for {cell count} $counts {
        set expected_gate [expr {$expected_gate + $count * [dict get $cells $cell gate]}]
        set expected_mim [expr {$expected_mim + $count * [dict get $cells $cell mim]}]
    }
    set lowpass [dict get $all lowpass]
    set units_mim [expr {([dict get $lowpass c1_units] + [dict get $lowpass c2_units]) \
        * [dict get $lowpass c_w] * [dict get $lowpass c_l]}]
    lassign [susize::lowpass::gate_area lowpass $all] gate mim
    puts "gate area of lowpass: susize $gate um^2, built netlists $expected_gate um^2; MIM $mim um^2"
    list [dict get $counts ota_sense] [dict get $counts cm_amp] [dict get $counts filter_segment] \
        [near $gate $expected_gate 1e-9] [near $mim $expected_mim 1e-9] [near $mim $units_mim 1e-9]
} -result {2 4 100 1 1 1}

test gate-missing-cell {sizes without a sub-cell fail} -body {
    susize::lowpass::gate_area lowpass [dict remove $all cm_amp]
} -returnCodes error -result {no sizes for cell cm_amp}

# Supply and noise against ngspice
puts "lowpass: supply and noise against ngspice at tt_027C_0v80, middle setting"

# Return the filter's deck with the control lines given. The multipliers'
# common-mode loops have a second DC solution, so their inner nets are set
# to the model's operating point with the tune bench's own list.
proc filter_deck {control} {
    global root cases corner vdd fits design
    if {![regexp {\nset loop_nets \{([^\}]*)\}} [slurp [file join $root benches tune run.tcl]] -> loop_nets]
            || [llength $loop_nets] == 0 || [llength $loop_nets] % 2} {
        error "benches/tune/run.tcl holds no list of loop_nets"
    }
    set netlist ""
    foreach cell {lowpass res_chain filter_segment buffer fold_bias ota_sense ota_gain ota_out cm_amp} {
        append netlist [slurp [file join $root build cells $cell.spice]] \n
    }
    set nodes [dict get [susize::model::operating $fits $design [dict get $corner name] $vdd middle] nodes]
    set nodesets {}
    foreach {path node} $loop_nets {
        lappend nodesets ".nodeset v([susize::proof::inner_net $netlist $path])=[format %.4f [dict get $nodes $node]]"
    }
    set bench [split [slurp [file join $cases filter.sp]] \n]
    return [join [list [lindex $bench 0] \
        [susize::spice::corner_lines [susize::spice::library sky130] $corner] ".param vdd=$vdd" \
        $netlist ".include [file join $root designs lowpass bias.spice]" {*}[lrange $bench 1 end] \
        {*}$nodesets "" ".control" {*}$control ".endc" ".end"] \n]\n
}

test supply-ngspice {the VDD current agrees with an ngspice .op within 10 %, and one multiplier or no buffer misses} -body {
    set log [simulate supply [filter_deck {op "let supply = -i(vdd)" "let offset = v(vout) - v(vref)"
        "print supply" "print offset"}]]
    set simulated [printed $log supply]
    set offset [printed $log offset]
    set sizes [dict get $all buffer]
    set modelled [susize::lowpass::supply $fits $design $sizes tt_027C_0v80 middle]
    set op [susize::model::operating $fits $design tt_027C_0v80 $vdd middle]
    set buffer [susize::lowpass::buffer_operating $fits $design $sizes tt_027C_0v80 $vdd middle [expr {$vdd / 2.0}]]
    set one [expr {$modelled - [dict get $op currents own]}]
    set unbuffered [expr {$modelled - [dict get $buffer currents supply]}]
    puts "VDD current: ngspice [format %.4g [expr {$simulated * 1e9}]] nA, susize\
        [format %.4g [expr {$modelled * 1e9}]] nA, VOUT less VREF [format %.3g [expr {$offset * 1e3}]] mV"
    # Check that ngspice found the intended solution, VOUT within 50 mV of VREF
    list [expr {abs($offset) < 0.05}] [near $modelled $simulated 0.1] [near $one $simulated 0.1] \
        [near $unbuffered $simulated 0.1]
} -result {1 1 0 0}

# Return the density, V^2/Hz, that C2's multiplier puts at the input. Its
# current reaches the input as R (2 + R Y1).
proc second_multiplier {small capacitance resistance frequency} {
    lassign [susize::model::admittance $small [expr {2 * $capacitance}] $frequency] real imaginary
    set gain [expr {$resistance ** 2 * ((2 + $resistance * $real) ** 2 + ($resistance * $imaginary) ** 2)}]
    set current 0.0
    foreach value [dict values [susize::model::noise_sources $small $capacitance $frequency]] {
        set current [expr {$current + $value}]
    }
    return [expr {$gain * $current}]
}

proc within_db {value reference decibels} {
    expr {abs(20 * log10($value / $reference)) <= $decibels}
}

# ngspice applies no temperature coefficient to the xhigh_po body, while
# susize takes R at the corner's temperature. At 27 C, 2 C above the body's
# tnom, that makes R 0.5 % lower in susize, far inside the tolerance.
test noise-ngspice {the input noise from 0.5 to 40 Hz agrees with ngspice .noise within 3 dB, and dropping C2's multiplier or doubling the power misses} -body {
    set log [simulate noise [filter_deck {op "let offset = v(vout) - v(vref)" "print offset"
        "noise v(vout) vin dec 20 0.5 40" "print inoise_total"}]]
    set simulated [printed $log inoise_total]
    set offset [printed $log offset]
    set sizes [dict get $all buffer]
    set modelled [expr {[susize::lowpass::noise $fits $design $sizes $targets tt_027C_0v80 middle 27] * 1e-6}]

    # Take out C2's multiplier, the second of the schematic
    set small [susize::model::small_signal $fits $design tt_027C_0v80 middle]
    set capacitance [dict get $design capacitance]
    set resistance [susize::model::filter_resistance [dict get $design resistance] 27]
    set band [dict get $targets noise_band]
    set second [susize::model::integrate [list second_multiplier $small $capacitance $resistance] \
        [dict get $band from] [dict get $band to]]
    set dropped [expr {sqrt($modelled ** 2 - $second)}]
    set doubled [expr {sqrt(2) * $modelled}]

    puts "input noise 0.5 to 40 Hz: ngspice [format %.4g [expr {$simulated * 1e6}]] uVrms, susize\
        [format %.4g [expr {$modelled * 1e6}]] uVrms ([format %+.2f [expr {20 * log10($modelled / $simulated)}]] dB),\
        without C2's multiplier [format %.4g [expr {$dropped * 1e6}]] uVrms"
    list [expr {abs($offset) < 0.05}] [within_db $modelled $simulated 3] [within_db $dropped $simulated 3] \
        [within_db $doubled $simulated 3]
} -result {1 1 0 0}


# Buffer operating point against ngspice
puts "lowpass: the buffer's operating point against ngspice at tt_027C_0v80, middle setting"

test buffer-ngspice {the buffer's tail, pair, source and lesser cascode voltages agree with an ngspice .op within 2 UT each, and the source less VDD or the pair at the cascode's node misses} -body {
    set log [simulate buffer [filter_deck {op
        "let tail = v(xdut.xbuf.s)" "let pair = v(xdut.xbuf.d1) - v(xdut.xbuf.s)"
        "let source = v(vdd) - v(xdut.xbuf.d1)" "let cascode_one = v(xdut.xbuf.d1) - v(xdut.xbuf.f1)"
        "let cascode_two = v(xdut.xbuf.d2) - v(vout)"
        "print tail" "print pair" "print source" "print cascode_one" "print cascode_two"}]]
    set sizes [dict get $all buffer]
    set op [susize::lowpass::buffer_operating $fits $design $sizes tt_027C_0v80 $vdd middle [expr {$vdd / 2.0}]]
    set ut [dict get $op ut]
    set verdicts {}
    set cascode [expr {min([printed $log cascode_one], [printed $log cascode_two])}]
    foreach {name stack} {tail buffer_tail pair buffer_pair source buffer_source cascode buffer_cascode} {
        set simulated [expr {$name eq "cascode" ? $cascode : [printed $log $name]}]
        set modelled [dict get $op stacks $stack]
        puts "  $name: ngspice [format %.4f $simulated] V, susize [format %.4f $modelled] V"
        lappend verdicts [expr {abs($simulated - $modelled) <= 2 * $ut}]
    }
    # The source's drop taken from VSS and the pair read to F1 must miss
    lappend verdicts [expr {abs([printed $log source] - ($vdd - [dict get $op stacks buffer_source])) <= 2 * $ut}]
    lappend verdicts [expr {abs([printed $log pair] - ([dict get $op stacks buffer_pair] \
        - [dict get $op fold f1])) <= 2 * $ut}]
    set verdicts
} -result {1 1 1 1 0 0}

# The planted fault
puts "lowpass: the tail_quarter patch"

test tail-quarter-applies {the tail_quarter patch applies to a copy of the sizing and writes a quarter of the tail width} -body {
    set copy [file join $scratch tail_quarter]
    file delete -force $copy
    file mkdir [file join $copy susize lib]
    file copy [file join $root susize lib size.tcl] [file join $copy susize lib size.tcl]
    exec patch -p1 -d $copy -i [file join $root tests faults tail_quarter.patch] >@stdout 2>@1
    regexp {ota_out w_tail \[expr \{\[dict get \$design sizes ota_out w_tail\] / 4.0\}\]} \
        [slurp [file join $copy susize lib size.tcl]]
} -result 1

cleanupTests
