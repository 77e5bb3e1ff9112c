# Filter tune bench
set usage "usage: tclsh benches/tune/run.tcl ?--bias FILE? ?--fits FILE? ?--sizes FILE? ?--multiplier FILE? (from the project root)"

lappend auto_path [file join [pwd] susize lib]
package require susize::bench
package require susize::filter
package require susize::fit
package require susize::model
package require susize::proof
package require susize::spice

set settings {lowest middle highest}
# The AC band and its points a decade
set band {0.01 1e4}
set per_decade 50
# Source resistance of VREF that the datasheet allows, and the load on VOUT
set vref_source 10e6
# Largest VOUT less VREF at an operating point that is the filter's own
set offset_limit 0.1
set load 1e-12
# Inner nets of both multipliers' common-mode loops and first two OTA
# outputs, with the model's node that guides each
set loop_nets {xs1/vg gate1 xg1/vg gate2 p11 p1 n11 p1 n21 p2 p21 p2
    xs2/vg gate1 xg2/vg gate2 p12 p1 n12 p1 n22 p2 p22 p2}
# The filter's own nodes at REF's level, because a Newton step from zero
# can drive a resistor segment's voltage coefficient out of range
set level_nets {a ref b ref}

proc fail {message} {
    puts stderr "tune: $message"
    exit 1
}

# Read the three settings' bias currents from the .param lines of the bias file
proc read_bias {path} {
    global settings
    if {![file readable $path]} {
        error "$path: no such bias file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> cards]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z0-9_]+)\s*=\s*(\S+)} $cards] {
            dict set values [string tolower $name] $value
        }
    }
    set bias {}
    foreach setting $settings {
        foreach current {ib1 ib2 ib3} {
            set key ${current}_$setting
            if {![dict exists $values $key]} {
                error "$path: no $key"
            }
            set value [dict get $values $key]
            if {![string is double -strict $value] || !($value > 0)} {
                error "$path: $key must be a positive current, not $value"
            }
            dict set bias $setting $current $value
        }
    }
    return $bias
}

# Write the deck: one ngspice session, each setting through alterparam and reset
proc deck {header netlist bias_path bias nodesets} {
    global band per_decade vref_source load
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines [list "* Filter tune at $::env(SIGNOFF_CORNER)" \
        ".include $header" ".include $netlist" ".include [file normalize $bias_path]" \
        "* A gmin of 1e-15 let some mismatch samples settle at a solution with nodes" \
        "* hundreds of volts away, 1e-14 did not; it adds 4 fA at 0.4 V" \
        ".option gmin=1e-14 abstol=1e-16 reltol=1e-4" \
        ".param ib1=1e-9 ib2=1e-9 ib3=1e-9" \
        "XDUT VIN VOUT VREF VDD 0 IB1 IB2 IB3 lowpass" \
        "VDD VDD 0 'vdd'" \
        "* VREF from a quiet source through the allowed source resistance" \
        "VQ QUIET 0 'vdd/2'" \
        "RQ QUIET VREF [format %.15g $vref_source]" \
        "VIN VIN 0 dc 'vdd/2' ac 1" \
        "CL VOUT 0 [format %.15g $load]" \
        "IB1 0 IB1 'ib1'" \
        "IB2 0 IB2 'ib2'" \
        "IB3 0 IB3 'ib3'"]
    foreach {path value} $nodesets {
        lappend lines ".nodeset v([susize::proof::inner_net $text $path])=$value"
    }
    lappend lines ".nodeset v(vout)=[dict get $nodesets a]"
    lappend lines "" ".control" "set filetype=ascii"
    lassign $band from to
    dict for {setting currents} $bias {
        lappend lines "" "* $setting"
        dict for {current value} $currents {
            lappend lines "alterparam $current = [format %.15g $value]"
        }
        # Keep only real vectors, the gain in dB over the band
        lappend lines "reset" "op" "let offset = v(vout) - v(vref)" "print offset" \
            "ac dec $per_decade [format %.15g $from] [format %.15g $to]" \
            "let f_real = real(frequency)" \
            "let gain = vdb(vout)" \
            "set tune_plot = \$curplot" \
            "setplot new" \
            "let frequency = {\$tune_plot}.f_real" \
            "let gain_db = {\$tune_plot}.gain" \
            "setscale frequency" \
            "write tune-$setting.raw frequency gain_db"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Read VOUT less VREF at each setting's operating point, in order
proc read_offsets {path} {
    global settings
    set handle [open $path]
    set text [read $handle]
    close $handle
    set offsets {}
    foreach {- value} [regexp -all -inline -line {^offset\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "$path: VOUT less VREF is $value, not a number"
        }
        lappend offsets $value
    }
    if {[llength $offsets] != [llength $settings]} {
        error "$path: [llength $offsets] operating points, not one for each of [llength $settings] settings"
    }
    return $offsets
}

proc run {argv} {
    global settings band loop_nets level_nets
    set options [susize::bench::options $argv {bias designs/lowpass/bias.spice fits models/sky130A.fits.tcl
        sizes designs/cmult/sizes.tcl multiplier designs/cmult/bias.tcl} $::usage]
    set corner [susize::bench::handed CORNER]
    set folder [susize::bench::handed DIR]
    set header [susize::bench::handed HEADER]
    set netlist [susize::bench::handed NETLIST]
    set started [clock milliseconds]
    set bias [read_bias [dict get $options bias]]

    # Guide both multipliers' loops to the model's operating point, because
    # they have a second DC solution
    set fits [susize::fit::read [dict get $options fits]]
    set design [susize::model::read_design [dict get $options sizes] [dict get $options multiplier]]
    set op [susize::model::operating $fits $design $corner [susize::model::supply $corner] lowest]
    set nodesets {}
    foreach {path node} [concat $loop_nets $level_nets] {
        lappend nodesets $path [format %.4f [dict get $op nodes $node]]
    }

    # Simulate in a folder of its own under signoff's
    set run [file join $folder ngspice]
    set job [dict create name tune dir $run deck [deck $header $netlist [dict get $options bias] $bias $nodesets]]
    set result [dict get [susize::spice::pool [list $job] 1] tune]
    if {$result ne "ok"} {
        fail "ngspice at $corner: $result (see [file join $run run.log])"
    }

    # Take each setting's operating point only where VOUT follows VREF
    set offsets [read_offsets [file join $run run.log]]
    foreach setting $settings offset $offsets {
        if {abs($offset) > $::offset_limit} {
            fail "at $corner, $setting, VOUT sits [format %.4g [expr {$offset * 1e3}]] mV from VREF, so the\
operating point is not the filter's (see [file join $run run.log])"
        }
    }

    # Print each setting's figures
    lassign $band from to
    foreach setting $settings {
        lassign [susize::filter::read_tune [file join $run tune-$setting.raw] $from $to] frequencies gains
        set figures [susize::filter::figures $frequencies $gains]
        puts "tune $corner $setting: fc [format %.4g [dict get $figures fc_hz]] Hz, largest gain above the\
passband at [format %.4g [dict get $figures peak_hz]] Hz"
        if {$setting in {lowest highest}} {
            puts "fc_${setting}_hz = [format %.6g [dict get $figures fc_hz]]"
        }
        foreach name {gain_db peaking_db stopband_db} {
            puts "$name = [format %.6g [dict get $figures $name]]"
        }
    }
    puts "tune $corner: 3 settings in [format %.1f [expr {([clock milliseconds] - $started) / 1e3}]] s"
}

if {[catch {run $argv} message]} {
    fail $message
}
