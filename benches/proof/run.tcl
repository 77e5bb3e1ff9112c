# Multiplier proof bench
set usage "usage: tclsh benches/proof/run.tcl ?--fits FILE? ?--sizes FILE? ?--bias FILE? ?--limits FILE? (from the project root)"

lappend auto_path [file join [pwd] susize lib]
package require susize::bench
package require susize::filter
package require susize::fit
package require susize::model
package require susize::proof
package require susize::spec
package require susize::spice

set settings {lowest middle highest}
# Inner nets of the common-mode loops, which have a second DC solution, the
# outputs of the first two OTAs and the fold's bias nets, with the model's node
# that guides each
set loop_nets {xs/vg gate1 xg/vg gate2 p1 p1 n1 p1 n2 p2 p2 p2 pb pb pc pc nw nw}

proc fail {message} {
    puts stderr "proof: $message"
    exit 1
}

# Write the deck: one ngspice session for every bias set, each set through
# alterparam and reset
proc deck {header netlist predictions bias steps nodesets sampled} {
    set first [lindex [dict keys $predictions] 0]
    set resistance [dict get $predictions $first resistance]
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    # Hold currents to 1 fA, a fifty-thousandth of the lowest setting's IB1,
    # because with 0.1 fA the extracted netlist's operating point failed to
    # converge in one mismatch sample and fell back to ngspice's transient op
    set lines [list "* Multiplier proof at $::env(SIGNOFF_CORNER)" \
        ".include $header" ".include $netlist"]
    if {!$sampled} {
        lappend lines "* C1's multiplier, the same cell with twice the base capacitance" \
            [string trimright [susize::proof::doubled_multiplier $text cmult_c1] \n]
    }
    lappend lines ".option gmin=1e-15 abstol=1e-15 reltol=1e-4" \
        ".param ib1=1e-9 ib2=1e-9 ib3=1e-9 rfilter=[format %.15g $resistance]\
step_current=[format %.15g [expr {1e-3 / $resistance}]] step_start=1 step_rise=1m" \
        "XDUT X REF VDD 0 IB1 IB2 IB3 cmult" \
        "VDD VDD 0 'vdd'" \
        "VREF REF 0 'vdd/2'" \
        "* Input of the low-pass at REF's level, through R to X" \
        "VIN IN 0 dc 'vdd/2' ac 0" \
        "RF IN X 'rfilter'" \
        "IB1 0 IB1 'ib1'" \
        "IB2 0 IB2 'ib2'" \
        "IB3 0 IB3 'ib3'" \
        "* 1 A into X for the impedance, and a step of 1 mV across R" \
        "IAC 0 X dc 0 ac 1" \
        "ISTEP 0 X pulse(0 'step_current' 'step_start' 'step_rise' 'step_rise' 1e9 2e9)"
    if {!$sampled} {
        lappend lines "* C1's multiplier beside it, on its own bias sources, DC path and 1 A at X_C1" \
            "XDUT_C1 X_C1 REF VDD 0 IB1_C1 IB2_C1 IB3_C1 cmult_c1" \
            "RF_C1 IN X_C1 'rfilter'" \
            "IB1_C1 0 IB1_C1 'ib1'" \
            "IB2_C1 0 IB2_C1 'ib2'" \
            "IB3_C1 0 IB3_C1 'ib3'" \
            "IAC_C1 0 X_C1 dc 0 ac 1"
    }
    foreach {path value} $nodesets {
        lappend lines ".nodeset v([susize::proof::inner_net $text $path])=$value"
        if {!$sampled} {
            lappend lines ".nodeset v([susize::proof::inner_net $text $path xdut_c1])=$value"
        }
    }
    lappend lines "" ".control" "set filetype=ascii"

    dict for {setting prediction} $predictions {
        set step [dict get $steps $setting]
        set reading [susize::proof::reading_limit [dict get $prediction gm1] [dict get $prediction capacitance]]
        lappend lines "" "* $setting"
        foreach current {ib1 ib2 ib3} {
            lappend lines "alterparam $current = [format %.15g [dict get $bias $setting $current]]"
        }

        # Take the DC shift with 2R, the DC resistance that C2's multiplier sees
        lappend lines "alterparam rfilter = [format %.15g [expr {2 * $resistance}]]" "reset" "op" \
            "write shift-$setting.raw v(x) v(ref)"

        # Read the impedance at a tenth of Gm1/(2 pi C), keeping only real vectors
        lappend lines "alterparam rfilter = [format %.15g $resistance]" \
            "alterparam step_start = [format %.15g [dict get $step start]]" \
            "alterparam step_rise = [format %.15g [dict get $step rise]]" \
            "reset" \
            "ac lin 1 [format %.15g $reading] [format %.15g $reading]" \
            "let tau = abs([format %.15g $resistance]*imag(1/v(x))/(2*pi*real(frequency)))" \
            "let tran_step = tau/200" \
            "let tran_stop = [format %.15g [dict get $step start]] + 12*tau" \
            "set tran_step_value = \"\$&tran_step\"" \
            "set tran_stop_value = \"\$&tran_stop\"" \
            "let f_real = real(frequency)" \
            "let z_real = real(v(x))" \
            "let z_imag = imag(v(x))" \
            "set ac_plot = \$curplot" \
            "setplot new" \
            "let frequency = {\$ac_plot}.f_real" \
            "let z_real = {\$ac_plot}.z_real" \
            "let z_imag = {\$ac_plot}.z_imag" \
            "setscale frequency" \
            "write ac-$setting.raw frequency z_real z_imag"

        # A mismatch sample is judged on k and the DC shift alone
        if {$sampled} {
            continue
        }

        # Take the input noise a little past the predicted cut-off
        lappend lines "noise v(x) vin dec 50 0.5 [format %.15g [expr {1.05 * [dict get $prediction fc_hz]}]]" \
            "setplot previous" \
            "write noise-$setting.raw inoise_spectrum"

        # Step X through R for twelve time constants of the simulated k
        lappend lines "tran \$tran_step_value \$tran_stop_value 0 \$tran_step_value" \
            "write tran-$setting.raw v(x)"

        # Sweep both impedances over the band, keeping only real vectors
        lassign $susize::proof::band from to
        lappend lines "ac dec 50 [format %.15g $from] [format %.15g $to]" \
            "let f_real = real(frequency)" \
            "let z1_real = real(v(x_c1))" \
            "let z1_imag = imag(v(x_c1))" \
            "let z2_real = real(v(x))" \
            "let z2_imag = imag(v(x))" \
            "set sweep_plot = \$curplot" \
            "setplot new" \
            "let frequency = {\$sweep_plot}.f_real" \
            "let z1_real = {\$sweep_plot}.z1_real" \
            "let z1_imag = {\$sweep_plot}.z1_imag" \
            "let z2_real = {\$sweep_plot}.z2_real" \
            "let z2_imag = {\$sweep_plot}.z2_imag" \
            "setscale frequency" \
            "write filter-$setting.raw frequency z1_real z1_imag z2_real z2_imag"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc run {argv} {
    global settings
    set options [susize::bench::options $argv {fits models/sky130A.fits.tcl sizes designs/cmult/sizes.tcl bias designs/cmult/bias.tcl
        limits signoff/lowpass.limits.toml} $::usage]
    set corner [susize::bench::handed CORNER]
    set folder [susize::bench::handed DIR]
    set header [susize::bench::handed HEADER]
    set netlist [susize::bench::handed NETLIST]
    set temperature [susize::bench::handed TEMP]
    set started [clock milliseconds]

    # Take one bias set when a row names it (1 lowest, 2 middle, 3 highest)
    set chosen $settings
    if {[info exists ::env(SIGNOFF_SETTING)] && $::env(SIGNOFF_SETTING) ne ""} {
        set position $::env(SIGNOFF_SETTING)
        if {![string is integer -strict $position] || $position < 1 || $position > [llength $settings]} {
            fail "SIGNOFF_SETTING must be 1, 2 or 3 (lowest, middle, highest), not $position"
        }
        set chosen [list [lindex $settings $position-1]]
    }

    # Predict each bias set at this corner
    set fits [susize::fit::read [dict get $options fits]]
    set design [susize::model::read_design [dict get $options sizes] [dict get $options bias]]
    set bias [dict get $design settings]
    # Guide the loops to the model's operating point of the first bias set,
    # because a fixed guess led ngspice to the second solution at some corners
    set op [susize::model::operating $fits $design $corner [susize::model::supply $corner] [lindex $chosen 0]]
    set nodesets {}
    foreach {path node} $::loop_nets {
        lappend nodesets $path [format %.4f [dict get $op nodes $node]]
    }
    set predictions {}
    set steps {}
    foreach setting $chosen {
        set prediction [susize::model::predict $fits $design $corner $setting]
        dict set predictions $setting $prediction
        set tau [expr {[dict get $prediction resistance] * (1 + [dict get $prediction k]) \
            * [dict get $prediction capacitance]}]
        dict set steps $setting [dict create start [expr {$tau / 10}] rise [expr {$tau / 100}]]
    }

    # Take the filter resistance at this corner's temperature, because ngspice
    # applies no temperature coefficient to the xhigh_po body
    set spec [susize::spec::read [dict get $options limits]]
    if {![dict exists $spec kit]} {
        fail "[dict get $options limits]: no kit"
    }
    set coefficients [susize::filter::resistor_coefficients [dict get $spec kit]]
    set resistance [dict get [lindex [dict values $predictions] 0] resistance]
    set filter_resistance [susize::filter::resistance_at $resistance $temperature $coefficients]

    # Simulate in a folder of its own under signoff's
    set run [file join $folder ngspice]
    set sampled [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
    set job [dict create name proof dir $run deck [deck $header $netlist $predictions $bias $steps $nodesets $sampled]]
    set result [dict get [susize::spice::pool [list $job] 1] proof]
    if {$result ne "ok"} {
        fail "ngspice at $corner: $result (see [file join $run run.log])"
    }

    # Print the figures of each bias set, k and the DC shift alone for a
    # mismatch sample
    foreach setting $chosen {
        set prediction [dict get $predictions $setting]
        if {$sampled} {
            set figures [susize::proof::figures $run $setting $prediction [dict get $steps $setting start] {shift ac}]
            puts "proof $corner $setting, sample $::env(SIGNOFF_SEED): k [format %.4g [dict get $figures k]]\
against [format %.4g [dict get $prediction k]]"
            foreach name {k_ratio x_shift_mv} {
                puts "$name = [format %.6g [dict get $figures $name]]"
            }
            continue
        }
        set figures [susize::proof::figures $run $setting $prediction [dict get $steps $setting start]]
        puts "proof $corner $setting: k [format %.4g [dict get $figures k]] against [format %.4g [dict get $prediction k]],\
noise [format %.4g [expr {sqrt([dict get $figures noise_v2]) * 1e6}]] uVrms against\
[format %.4g [expr {sqrt([dict get $prediction noise_v2]) * 1e6}]], time constant\
[format %.4g [expr {[dict get $figures tau] * 1e3}]] ms"
        foreach name {k_ratio noise_error_db settle_ratio x_shift_mv} {
            puts "$name = [format %.6g [dict get $figures $name]]"
        }
        set cutoff [susize::proof::filter_cutoff $run $setting [dict get $prediction resistance] $filter_resistance]
        puts "proof $corner $setting: filter cut-off with R [format %.4g [expr {$filter_resistance / 1e6}]] Mohm at $temperature C"
        puts "fc_filter_hz = [format %.6g $cutoff]"
    }
    set count [expr {[llength $chosen] == 1 ? "1 bias set" : "[llength $chosen] bias sets"}]
    puts "proof $corner: $count in [format %.1f [expr {([clock milliseconds] - $started) / 1e3}]] s"
}

if {[catch {run $argv} message]} {
    fail $message
}
