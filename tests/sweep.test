# Sweep tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::sweep
set cases [file join $root tests cases sweep]
set fit_cases [file join $root tests cases fit]
set scratch [makeDirectory sweep-scratch]
set devices [susize::sweep::read_devices [file join $root models devices.tcl]]
set corner {name tt_027C_0v80 process tt temp 27 vdd 0.8}

# Write a copy of the one-nfet device list with one text replaced
proc scratch_list {name from to} {
    set handle [open [file join $::cases dtmos_nfet.tcl]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "dtmos_nfet.tcl holds no $from"
    }
    set path [file join $::scratch $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

# Device list
test devices-count {the project's list holds 32 variants} -body {
    llength [susize::sweep::variants $devices]
} -result 32

test devices-names {variant names carry type, body, width and length} -body {
    lrange [lmap variant [susize::sweep::variants $devices] {dict get $variant name}] 0 2
} -result {nfet_rail_w4_l0p35 nfet_dtmos_w4_l0p35 nfet_rail_w4_l0p5}

foreach {name message} {
    no_noise.tcl {no noise entry}
    bad_body.tcl {body floating is not rail or dtmos}
    bad_size.tcl {device type nfet: size {4} is not a width and a length}
    negative_step.tcl {transfer step -0.005 is not a positive number}
    twice.tcl {device nfet_dtmos_w4_l0p35 is listed twice}
    bad_type.tcl {device type jfet is not nfet or pfet}
    no_currents.tcl {output has no currents}
    garbled.tcl {not a dict of keys and values}
    no_mismatch.tcl {no mismatch entry}
    one_copy.tcl {mismatch copies 1 is not a count of 2 or more}
    seed_zero.tcl {mismatch seed 0 is not a positive number}
    seed_fraction.tcl {mismatch seed 1.5 is not a whole number of 1 or more}
    mismatch_current.tcl {the mismatch current 2e-9 A is not one of the output currents}
} {
    test devices-$name "a device list with [file rootname $name] fails" -body {
        susize::sweep::read_devices [file join $cases $name]
    } -returnCodes error -match glob -result "*$message"
}

test devices-no-thermal {a device list with no thermal entry fails} -body {
    susize::sweep::read_devices [scratch_list no_thermal {thermal {currents {1e-11 1e-10} from 1e3 to 1e5 points 5}} {}]
} -returnCodes error -match glob -result {*no_thermal.tcl: no thermal entry}

foreach {name thermal message} {
    no_currents {currents {} from 1e3 to 1e5 points 5} {thermal has no currents}
    zero_current {currents {0 1e-10} from 1e3 to 1e5 points 5} {thermal current 0 is not a positive number}
    word_current {currents {1e-11 ten} from 1e3 to 1e5 points 5} {thermal current ten is not a positive number}
    equal_band {currents {1e-11 1e-10} from 1e5 to 1e5 points 5} {thermal band 1e5 to 1e5 Hz is not a rising band of positive frequencies}
    zero_from {currents {1e-11 1e-10} from 0 to 1e5 points 5} {thermal band 0 to 1e5 Hz is not a rising band of positive frequencies}
    no_points {currents {1e-11 1e-10} from 1e3 to 1e5} {thermal has no points}
} {
    test devices-thermal-$name "a thermal entry with [string map {_ { }} $name] fails" -body {
        susize::sweep::read_devices [scratch_list thermal_$name {thermal {currents {1e-11 1e-10} from 1e3 to 1e5 points 5}} \
            "thermal {$thermal}"]
    } -returnCodes error -match glob -result "*$message"
}

test devices-thermal-narrow {a thermal band just above one frequency passes} -body {
    set list [scratch_list thermal_narrow {from 1e3 to 1e5} {from 0.99999e5 to 1e5}]
    dict get [susize::sweep::read_devices $list] thermal from
} -result 0.99999e5

test devices-two-copies {two mismatch copies are enough} -body {
    dict get [susize::sweep::read_devices [file join $cases two_copies.tcl]] mismatch copies
} -result 2

test devices-missing {a missing device list fails} -body {
    susize::sweep::read_devices [file join $cases nosuch.tcl]
} -returnCodes error -match glob -result {*nosuch.tcl: no such device list}

test deck-noise-current {a noise current that is no output current fails} -body {
    set list [susize::sweep::read_devices [file join $cases noise_current.tcl]]
    susize::sweep::deck $list /models.lib $corner
} -returnCodes error -result {the noise current 2e-9 A is not one of the output currents}

# Deck
set deck [susize::sweep::deck $devices /models.lib $corner]

test deck-corner {the deck loads the corner's process and temperature} -body {
    lrange [split $deck \n] 1 2
} -result {{.lib /models.lib tt} {.temp 27}}

test deck-rail {a rail device has its body on its source} -body {
    regexp -line {^xm_1 d_1 g_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 } $deck
} -result 1

test deck-dtmos {a DTMOS device has its body on its gate} -body {
    regexp -line {^xm_2 d_2 g_2 0 g_2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 } $deck
} -result 1

test deck-pfet {a pfet takes the mirrored gate and drain} -body {
    list [regexp -line {^vg_17 gate_p g_17 dc 0$} $deck] [regexp -line {^vd_17 d_17 drain_p dc 0$} $deck]
} -result {1 1}

test deck-diffusion {source and drain areas follow the drawn diffusion} -body {
    regexp -line {^xm_1 .* ad=1.16 as=1.16 pd=8.58 ps=8.58$} $deck
} -result 1

test deck-bias {the bias for each current is the last rise of log10(ID) through it} -body {
    list [regexp -line {^meas dc vg1_nfet_rail_w4_l0p35 when lid_nfet_rail_w4_l0p35=-9 rise=last$} $deck] \
        [regexp -line {^meas dc vg2_nfet_rail_w4_l0p35 when lid_nfet_rail_w4_l0p35=-8 rise=last$} $deck]
} -result {1 1}

test deck-noise {every variant has a noise run that writes its spectrum} -body {
    llength [regexp -all -line -inline {^write sweep.raw sid_[a-z]} $deck]
} -result 32

test deck-thermal {every variant has a noise run over the thermal band at 10 pA and at 100 pA} -body {
    list [llength [regexp -all -line -inline {^write sweep.raw sid_10p_[a-z]} $deck]] \
        [llength [regexp -all -line -inline {^write sweep.raw sid_100p_[a-z]} $deck]] \
        [llength [regexp -all -line -inline {^noise v\(s_\d+\) vgate dec 5 1e3 1e5$} $deck]]
} -result {32 32 64}

test deck-thermal-bias {the bias for each thermal current is the last rise of log10(ID) through it} -body {
    list [regexp -line {^meas dc vn1_pfet_rail_w0p42_l8 when lid_pfet_rail_w0p42_l8=-11 rise=last$} $deck] \
        [regexp -line {^meas dc vn2_pfet_rail_w0p42_l8 when lid_pfet_rail_w0p42_l8=-10 rise=last$} $deck]
} -result {1 1}

test deck-thermal-order {the gates move to the 10 pA bias after the last 1 nA noise run and before the first 10 pA one} -body {
    set lines [split $deck \n]
    set moved [lsearch -exact $lines "alter vg_1 dc=dc1.vn1_nfet_rail_w4_l0p35"]
    set last_1n [lsearch -exact $lines "write sweep.raw sid_pfet_dtmos_w0p42_l8"]
    set first_10p [lsearch -exact $lines "write sweep.raw sid_10p_nfet_rail_w4_l0p35"]
    set moved_100p [lsearch -exact $lines "alter vg_32 dc=dc1.vn2_pfet_dtmos_w0p42_l8"]
    list [expr {$moved > $last_1n}] [expr {$moved < $first_10p}] [expr {$moved_100p > $first_10p}]
} -result {1 1 1}

# Noise keys
foreach {current key} {1e-11 10p 1e-10 100p 9.99e-10 999p 1e-9 1n 1e-8 10n} {
    test noise-key-$key "a noise current of $current A is named $key" -body {
        susize::sweep::noise_key $current
    } -result $key
}

test deck-capacitance {every variant writes its nine op parameters at the noise bias in one plot} -body {
    llength [regexp -all -line -inline \
        {^write sweep.raw cgg_(\S+) cgs_\1 cgd_\1 cgb_\1 cgso_\1 cgdo_\1 cgbo_\1 capbd_\1 capbs_\1$} $deck]
} -result 64

test deck-capacitance-parameter {the op parameters are read from the transistor inside the kit's subcircuit} -body {
    regexp -line {^let cgdo_pfet_rail_w4_l0p35 = @m.xm_17.msky130_fd_pr__pfet_01v8_lvt\[cgdo\]$} $deck
} -result 1

test deck-capacitance-order {the operating point follows the noise biases and comes before the first noise run} -body {
    set lines [split $deck \n]
    set op [lsearch -exact $lines op]
    list [expr {$op > [lsearch -exact $lines "alter vg_32 dc=dc1.vg1_pfet_dtmos_w0p42_l8"]}] \
        [expr {$op < [lsearch -glob $lines "noise *"]}]
} -result {1 1}

test deck-bias {the gate voltage of every variant at the mismatch current goes to the bias file} -body {
    list [regexp -line {^let bias_nfet_dtmos_w4_l0p35 = dc1.vg1_nfet_dtmos_w4_l0p35$} $deck] \
        [llength [lindex [regexp -line -inline {^write bias.raw (.*)$} $deck] 1]]
} -result {1 32}

# Mismatch deck
set biases {}
foreach variant [susize::sweep::variants $devices] {
    dict set biases [dict get $variant name] [format %.3f [expr {0.2 + 0.001 * [dict size $biases]}]]
}
set mismatch_deck [susize::sweep::mismatch_deck $devices /models.lib $corner $biases]

test mismatch-corner {the mismatch deck loads the mismatch section of the corner's process} -body {
    lrange [split $mismatch_deck \n] 1 2
} -result {{.lib /models.lib tt_mm} {.temp 27}}

test mismatch-seed {the seed is set before the netlist is parsed, to a fixed value} -body {
    set lines [split $mismatch_deck \n]
    lindex $lines [expr {[lsearch -exact $lines .control] + 1}]
} -result {pre_setseed 1}

test mismatch-copies {every variant has 40 copies} -body {
    llength [regexp -all -line -inline {^xm_\d+_\d+ } $mismatch_deck]
} -result 1280

test mismatch-dtmos {a DTMOS copy has its body on its variant's gate} -body {
    regexp -line {^xm_2_40 d_2_40 g_2 0 g_2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58$} $mismatch_deck
} -result 1

test mismatch-pfet {a pfet variant takes the mirrored gate and drain, with its nominal bias} -body {
    list [regexp -line {^vg_17 gate_p g_17 dc 0.216$} $mismatch_deck] \
        [regexp -line {^vd_17_1 d_17_1 drain_p dc 0$} $mismatch_deck] \
        [regexp -line {^xm_17_1 d_17_1 g_17 0 0 sky130_fd_pr__pfet_01v8_lvt } $mismatch_deck]
} -result {1 1 1}

test mismatch-window {the gate offset sweeps the window at the transfer sweep's drain voltage} -body {
    list [regexp -line {^dc vgate -0.1 0.1 0.005$} $mismatch_deck] [regexp -line {^vdrain drain 0 dc 0.4$} $mismatch_deck]
} -result {1 1}

test mismatch-measures {each copy gives its gate voltage at 1 nA and its current at the nominal bias} -body {
    list [regexp -line {^meas dc vg_32_40 when lid_32_40=-9 rise=last$} $mismatch_deck] \
        [regexp -line {^meas dc id_32_40 find i\(vd_32_40\) at=0$} $mismatch_deck] \
        [regexp -line {^let vg_pfet_dtmos_w0p42_l8\[39\] = dc1.vg_32_40 \+ 0.231$} $mismatch_deck]
} -result {1 1 1}

test mismatch-write {the mismatch raw file holds the gate voltages and currents of every variant} -body {
    llength [lindex [regexp -line -inline {^write mismatch.raw (.*)$} $mismatch_deck] 1]
} -result 64

test mismatch-no-bias {a variant without a nominal gate voltage fails} -body {
    susize::sweep::mismatch_deck $devices /models.lib $corner [dict remove $biases pfet_rail_w4_l1]
} -returnCodes error -result {no nominal gate voltage for pfet_rail_w4_l1}

test mismatch-process {a corner with an unknown process fails} -body {
    susize::sweep::mismatch_deck $devices /models.lib {name odd process xx temp 27} $biases
} -returnCodes error -result {corner odd: process xx is not one of tt ss ff sf fs}

# Nominal biases
test biases-good {the nominal gate voltage of each variant is read from the bias file} -body {
    susize::sweep::Biases [file join $cases bias.raw] \
        [susize::sweep::variants [susize::sweep::read_devices [file join $cases dtmos_nfet.tcl]]]
} -result {nfet_dtmos_w4_l0p35 1.738335000000000e-01}

test biases-missing-vector {a variant without its bias vector fails} -body {
    susize::sweep::Biases [file join $cases bias.raw] [susize::sweep::variants $devices]
} -returnCodes error -match glob -result {*bias.raw: no vector bias_nfet_rail_w4_l0p35}

test biases-garbled {a garbled bias file fails} -body {
    susize::sweep::Biases [file join $cases bias_garbled.raw] [susize::sweep::variants $devices]
} -returnCodes error -match glob -result {*bias_garbled.raw:*: not a value of point 0:*}

test biases-missing-file {a missing bias file fails} -body {
    susize::sweep::Biases [file join $cases nosuch.raw] [susize::sweep::variants $devices]
} -returnCodes error -match glob -result {*nosuch.raw: no such raw file}

# Kit and corners
test library-nokit {a kit with no models fails} -body {
    susize::spice::library nokit
} -returnCodes error -result {kit nokit has no device models in susize (known: sky130)}

test library-no-root {an unset PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    susize::spice::library sky130
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set; it must name the folder that holds sky130A}

test library-no-file {a PDK_ROOT without the kit fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
} -body {
    susize::spice::library sky130
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {no model library at *nokit/sky130A/libs.tech/combined/sky130.lib.spice}

test corner-process {a corner with an unknown process fails} -body {
    susize::spice::corner_lines /models.lib {name odd process xx temp 27}
} -returnCodes error -result {corner odd: process xx is not one of tt ss ff sf fs}

# ngspice logs
test log-clean {a log with warnings only passes} -body {
    susize::spice::check_log [file join $cases clean.log]
} -result ok

test log-converge {a log of a failed operating point is a convergence failure} -body {
    susize::spice::check_log [file join $cases converge.log]
} -result {ngspice did not converge: Error: The operating point could not be simulated successfully.}

test log-stepping-recovered {a failed gmin stepping that true gmin stepping completes passes} -body {
    susize::spice::check_log [file join $cases stepping_recovered.log]
} -result ok

test log-stepping-failed {gmin and source stepping that all fail are a convergence failure} -body {
    susize::spice::check_log [file join $cases stepping_failed.log]
} -result {ngspice did not converge: Warning: source stepping failed}

test log-stepping-abandoned {a failed stepping that the next analysis follows without a completed one is a convergence failure} -body {
    susize::spice::check_log [file join $cases stepping_abandoned.log]
} -result {ngspice did not converge: Warning: Dynamic gmin stepping failed}

test log-measure {a failed measure is an error} -body {
    susize::spice::check_log [file join $cases measure.log]
} -result {ngspice error: Error: measure  vg1_pfet_rail_w4_l0p35  when(WHEN) : out of interval}

test log-missing {a missing log fails} -body {
    string match {no ngspice log at *} [susize::spice::check_log [file join $cases nosuch.log]]
} -result 1

# Pool
test pool-no-workers {a pool of no workers fails} -body {
    susize::spice::pool {} 0
} -returnCodes error -result {workers must be a positive count, not 0}

test pool-word {a worker count that is no number fails} -body {
    susize::spice::pool {} two
} -returnCodes error -result {workers must be a positive count, not two}

test complete-short {a raw file with too few plots is incomplete} -body {
    susize::sweep::Complete [file join $fit_cases small.raw] 128
} -result {the raw file holds 1 plots, not 128}

test complete-missing {a missing raw file is incomplete} -body {
    susize::sweep::Complete [file join $scratch nosuch.raw] 128
} -result {no raw file was written}

test keep-failures {sessions that failed or wrote no raw file are named, and the good one is kept} -body {
    set run [file join $scratch keep]
    file delete -force $run
    file mkdir [file join $run good] [file join $run empty] [file join $run failed]
    file copy [file join $fit_cases small.raw] [file join $run good mismatch.raw]
    set jobs [lmap name {good empty failed} {dict create name $name dir [file join $run $name]}]
    set code [catch {susize::sweep::Keep $jobs {good ok empty ok failed {ngspice error: x}} mismatch.raw 1 \
        $run .mismatch.raw mismatch} message]
    regsub -all {\(log in [^)]*\)} $message {(log)} message
    list $code $message [file exists [file join $run good.mismatch.raw]]
} -result {1 {mismatch failed at 2 of 3 corners:
empty: no raw file was written (log)
failed: ngspice error: x (log)} 1}

# Whole runs of susize sweep
proc susize_run {susize arguments} {
    set code [catch {exec tclsh $susize {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

test run-nokit {a limits file naming an unknown kit fails before any run} -body {
    set out [file join $scratch nokit]
    lassign [susize_run [file join $root susize bin susize] [list sweep --limits [file join $fit_cases nokit.toml] \
        --devices [file join $cases dtmos_nfet.tcl] --out $out --workers 1]] code output
    list $code $output [file exists $out]
} -result {1 {susize: kit nokit has no device models in susize (known: sky130)} 0}

test run-unknown-corner {a corner that the limits file does not name fails} -body {
    susize_run [file join $root susize bin susize] [list sweep --limits [file join $fit_cases typical.toml] \
        --devices [file join $cases dtmos_nfet.tcl] --out [file join $scratch unknown] --workers 1 --corner ss_n40C_0v72]
} -match glob -result {1 {susize: corner ss_n40C_0v72 is not in *typical.toml}}

test run-good {a sweep of one DTMOS nfet leaves its sweep and its mismatch sweep of 40 copies} -body {
    set out [file join $scratch good]
    lassign [susize_run [file join $root susize bin susize] [list sweep --limits [file join $fit_cases typical.toml] \
        --devices [file join $cases dtmos_nfet.tcl] --out $out --workers 2]] code output
    set plot [lindex [susize::spice::read_raw [file join $out tt_027C_0v80.mismatch.raw]] 0]
    set vg [dict get $plot vectors vg_nfet_dtmos_w4_l0p35]
    list $code $output [llength $vg] [llength [lsort -unique -real $vg]] \
        [llength [susize::spice::read_raw [file join $out tt_027C_0v80.raw]]]
} -result {0 {sweep 1/1 tt_027C_0v80
mismatch 1/1 tt_027C_0v80} 40 40 7}

test run-narrow-window {a mismatch window that misses the copies' crossings fails and leaves no mismatch sweep} -body {
    set out [file join $scratch narrow]
    lassign [susize_run [file join $root susize bin susize] [list sweep --limits [file join $fit_cases typical.toml] \
        --devices [file join $cases narrow_window.tcl] --out $out --workers 1]] code output
    list $code [string match {*mismatch failed at 1 of 1 corners:*tt_027C_0v80: ngspice error: *measure*} $output] \
        [file exists [file join $out tt_027C_0v80.raw]] [file exists [file join $out tt_027C_0v80.mismatch.raw]]
} -result {1 1 1 0}

# A copy of the project with a deliberate bug patched in
proc patched_copy {name patch} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root susize] [file join $copy susize]
    exec patch -p1 -d $copy -i [file join $::root tests faults $patch]
    return $copy
}

test run-no-convergence {a sweep that does not converge fails and leaves no raw or fits file} -body {
    set copy [patched_copy no-solution sweep_no_solution.patch]
    set susize [file join $copy susize bin susize]
    set out [file join $copy sweep]
    lassign [susize_run $susize [list sweep --limits [file join $fit_cases typical.toml] \
        --devices [file join $cases dtmos_nfet.tcl] --out $out --workers 1]] code output
    set fits [file join $copy fits.tcl]
    lassign [susize_run $susize [list fit --limits [file join $fit_cases typical.toml] \
        --devices [file join $cases dtmos_nfet.tcl] --sweeps $out --out $fits]] fit_code fit_output
    list $code [string match {*tt_027C_0v80: ngspice did not converge*} $output] \
        [file exists [file join $out tt_027C_0v80.raw]] \
        $fit_code [string match {*no sweep in * for 1 corners: tt_027C_0v80} $fit_output] [file exists $fits]
} -result {1 1 0 1 1 0}

cleanupTests
