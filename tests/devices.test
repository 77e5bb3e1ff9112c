# Fits against a second ngspice run

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::fit
set scratch [makeDirectory devices-scratch]
set fits_path [file join $root build models sky130A.fits.tcl]
set library [susize::spice::library sky130]
set checked {nfet_rail_w4_l0p35 nfet_dtmos_w4_l0p35 pfet_rail_w0p42_l8 pfet_dtmos_w0p42_l8}
set corners {
    tt_027C_0v80 {process tt temp 27}
    ff_085C_0v88 {process ff temp 85}
    ss_n40C_0v72 {process ss temp -40}
}

# Tolerances of each comparison, each well inside a factor of 2
set tolerance {bias 0.02 current 0.20 leakage 0.02 n 0.10 va 0.20 ij 0.05 gj 0.10 noise 0.10}

# The fitted mismatch figures come from 40 copies, so they carry a sampling
# error near 11 %. The seeded draws that they are compared with number 400,
# which leaves about 12 % on the ratio. Within a factor of 1.4 either way is
# about 3 of those, and because 1.4 squared is below 2, any fit that passes
# would fail at twice or half its value.
set mismatch_factor 1.4
set mismatch_seeds 400
set mismatch_checked pfet_rail_w0p42_l8
set capacitance_checked {nfet_rail_w4_l0p35 pfet_rail_w0p42_l8}
set capacitance_tolerance 0.05

# The thermal level at 10 pA is checked on one rail device of each type
set thermal_checked {nfet_rail_w4_l8 pfet_rail_w4_l8}

# Write and run a deck that biases each device at its fitted 1 nA gate
# voltage and prints its operating point, its gate current 1 mV either side,
# and its drain current noise at 1 Hz and 1 kHz. Returns name to figures.
proc check_run {name fits corner settings devices} {
    global library scratch
    set lines [list "* fit check $name" ".lib $library [dict get $settings process]" \
        ".temp [dict get $settings temp]" ".option gmin=1e-15 abstol=1e-16"]
    set control {}
    set number 0
    foreach device $devices {
        incr number
        set fit [dict get $fits $corner $device]
        dict with fit {}
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        set bulk [expr {$body eq "dtmos" ? "g_$number" : "0"}]
        set area [expr {$w * 0.29}]
        set perimeter [expr {2 * ($w + 0.29)}]
        set gate [expr {$sign * $vgs_1n}]
        lappend lines "vd_$number d_$number 0 [expr {$sign * 0.4}]" "vg_$number g_$number 0 dc $gate ac 1" \
            "xm_$number d_$number g_$number 0 $bulk $model w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter" \
            "hs_$number s_$number 0 vd_$number 1"
        set inner "@m.xm_$number.m$model"
        lappend control "op" "let id_$number = abs(i(vd_$number))" "let ig_$number = -$sign * i(vg_$number)" \
            "let gm_$number = ${inner}\[gm\]" "let gmbs_$number = ${inner}\[gmbs\]" "let gds_$number = ${inner}\[gds\]" \
            "print id_$number ig_$number gm_$number gmbs_$number gds_$number" \
            "alter vg_$number dc=[expr {$gate + $sign * 0.001}]" "op" "let up_$number = -$sign * i(vg_$number)" \
            "print up_$number" \
            "alter vg_$number dc=[expr {$gate - $sign * 0.001}]" "op" "let down_$number = -$sign * i(vg_$number)" \
            "print down_$number" "alter vg_$number dc=0" "op" "let zero_$number = abs(i(vd_$number))" \
            "print zero_$number" "alter vg_$number dc=$gate" \
            "noise v(s_$number) vg_$number dec 1 1 1k" "setplot previous" \
            "let sid1_$number = onoise_spectrum\[0\] * onoise_spectrum\[0\]" "let sid1k_$number = onoise_spectrum\[3\] * onoise_spectrum\[3\]" \
            "print sid1_$number sid1k_$number" "setplot const"
    }
    lappend lines ".control" {*}$control ".endc" ".end"
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder check.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b check.sp > run.log 2>@1}]
    cd $here
    set status [susize::spice::check_log [file join $folder run.log]]
    if {$status ne "ok"} {
        error "$name: $status"
    }
    set handle [open [file join $folder run.log]]
    set figures {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+)_(\d+) = (\S+)$} $line -> figure index value]} {
            dict set figures [lindex $devices $index-1] $figure $value
        }
    }
    close $handle
    return $figures
}

# Run a deck in its own scratch folder and return the lines of its log
proc deck_run {name lines} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder check.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $folder
    catch {exec ngspice -b check.sp > run.log 2>@1}
    cd $here
    set status [susize::spice::check_log [file join $folder run.log]]
    if {$status ne "ok"} {
        error "$name: $status"
    }
    set handle [open [file join $folder run.log]]
    set log [split [read $handle] \n]
    close $handle
    return $log
}

# Draw the mismatch of one device once for each seed from first to last,
# each time from a netlist parsed anew after setseed, which gives the same
# draw as a separate run with that seed. A separate session takes the seed
# before it parses the netlist, and draws once. Returns the magnitude of
# the gate voltage for 1 nA and the current at the fitted vgs_1n of every
# sample.
proc seed_run {name fit settings first last {separate 0}} {
    global library
    dict with fit {}
    set sign [expr {$type eq "nfet" ? 1 : -1}]
    set low [expr {$sign * ($vgs_1n - 0.1)}]
    set high [expr {$sign * ($vgs_1n + 0.1)}]
    set lines [list "* mismatch check $name" ".lib $library [dict get $settings process]_mm" \
        ".temp [dict get $settings temp]" ".option gmin=1e-15 abstol=1e-16" \
        "vd d 0 [expr {$sign * 0.4}]" "vg g 0 0" \
        "xm d g 0 0 $model w=$w l=$l ad=[expr {$w * 0.29}] as=[expr {$w * 0.29}] pd=[expr {2 * ($w + 0.29)}] ps=[expr {2 * ($w + 0.29)}]" \
        ".control"]
    if {$separate} {
        lappend lines "pre_setseed $first" "let seed = $first" "while seed <= $first"
    } else {
        lappend lines "let seed = $first" "while seed <= $last" "setseed \$&seed" "reset"
    }
    lappend lines "dc vg [expr {min($low, $high)}] [expr {max($low, $high)}] 0.001" "let current = abs(i(vd))" \
        "meas dc crossing when current=1e-9 cross=1" "meas dc nominal find current at=[expr {$sign * $vgs_1n}]" \
        "echo sample \$&seed \$&crossing \$&nominal" "let seed = seed + 1" "end" ".endc" ".end"
    set vg {}
    set id {}
    foreach line [deck_run $name $lines] {
        if {[regexp {^sample (\d+) (\S+) (\S+)$} $line -> seed crossing nominal]} {
            lappend vg [expr {abs($crossing)}]
            lappend id $nominal
        }
    }
    set count [expr {$separate ? 1 : $last - $first + 1}]
    if {[llength $vg] != $count} {
        error "$name: [llength $vg] samples, not $count"
    }
    return [list $vg $id]
}

# Sample standard deviation and mean of a list
proc spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares [tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]]
    return [list [expr {sqrt($squares / ($count - 1))}] $mean]
}

# Bias each device twice at its fitted 1 nA gate voltage, one copy driven
# at its gate and one at its drain by 1 V at 1 kHz, and return the gate
# capacitance and the gate-drain capacitance from the gate currents
proc admittance_run {name fits corner settings devices} {
    global library
    set lines [list "* capacitance check $name" ".lib $library [dict get $settings process]" \
        ".temp [dict get $settings temp]" ".option gmin=1e-15 abstol=1e-16"]
    set number 0
    foreach device $devices {
        set fit [dict get $fits $corner $device]
        dict with fit {}
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        set geometry "w=$w l=$l ad=[expr {$w * 0.29}] as=[expr {$w * 0.29}] pd=[expr {2 * ($w + 0.29)}] ps=[expr {2 * ($w + 0.29)}]"
        foreach drive {gate drain} {
            incr number
            set gate_ac [expr {$drive eq "gate" ? "ac 1" : ""}]
            set drain_ac [expr {$drive eq "drain" ? "ac 1" : ""}]
            lappend lines "vd_$number d_$number 0 dc [expr {$sign * 0.4}] $drain_ac" \
                "vg_$number g_$number 0 dc [expr {$sign * $vgs_1n}] $gate_ac" \
                "xm_$number d_$number g_$number 0 0 $model $geometry"
        }
    }
    lappend lines ".control" "ac lin 1 1k 1k"
    for {set index 1} {$index <= $number} {incr index} {
        lappend lines "let c_$index = imag(-i(vg_$index)) / (2 * pi * 1000)" "print c_$index"
    }
    lappend lines ".endc" ".end"
    set values {}
    foreach line [deck_run $name $lines] {
        if {[regexp {^c_(\d+) = (\S+)$} $line -> index value]} {
            dict set values $index $value
        }
    }
    set figures {}
    set number 0
    foreach device $devices {
        dict set figures $device cgg [dict get $values [incr number]]
        dict set figures $device cgd [expr {-[dict get $values [incr number]]}]
    }
    return $figures
}

# Find the gate voltage for 10 pA of each device by a sweep of 1 mV steps
# below its fitted 1 nA bias, then run its operating point and its drain
# current noise at 1 kHz there. Returns name to figures.
proc thermal_run {name fits corner settings devices} {
    global library
    set lines [list "* thermal noise check $name" ".lib $library [dict get $settings process]" \
        ".temp [dict get $settings temp]" ".option gmin=1e-15 abstol=1e-16"]
    set control {}
    set number 0
    foreach device $devices {
        incr number
        set fit [dict get $fits $corner $device]
        dict with fit {}
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        set geometry "w=$w l=$l ad=[expr {$w * 0.29}] as=[expr {$w * 0.29}] pd=[expr {2 * ($w + 0.29)}] ps=[expr {2 * ($w + 0.29)}]"
        lappend lines "vd_$number d_$number 0 [expr {$sign * 0.4}]" "vg_$number g_$number 0 dc 0 ac 1" \
            "xm_$number d_$number g_$number 0 0 $model $geometry" "hs_$number s_$number 0 vd_$number 1"

        # Sweep the gate magnitude up to the 1 nA bias, and take the last rise through 10 pA
        set low [format %.4f [expr {$vgs_1n - 0.4}]]
        set high [format %.4f $vgs_1n]
        if {$sign > 0} {
            lappend control "dc vg_$number $low $high 0.001" "let current_$number = abs(i(vd_$number))" \
                "meas dc vb_$number when current_$number=1e-11 rise=last"
        } else {
            lappend control "dc vg_$number [expr {-$high}] [expr {-$low}] 0.001" "let current_$number = abs(i(vd_$number))" \
                "meas dc vb_$number when current_$number=1e-11 fall=1"
        }
        set inner "@m.xm_$number.m$model"
        lappend control "alter vg_$number dc=\$&vb_$number" "op" "let id_$number = abs(i(vd_$number))" \
            "let gm_$number = ${inner}\[gm\]" "print id_$number gm_$number" \
            "noise v(s_$number) vg_$number dec 1 1k 10k" "setplot previous" \
            "let sid1k_$number = onoise_spectrum\[0\] * onoise_spectrum\[0\]" "print sid1k_$number" \
            "alter vg_$number dc=0" "setplot const"
    }
    lappend lines ".control" {*}$control ".endc" ".end"
    set figures {}
    foreach line [deck_run $name $lines] {
        if {[regexp {^(\w+)_(\d+) = (\S+)$} $line -> figure index value]} {
            dict set figures [lindex $devices $index-1] $figure $value
        }
    }
    foreach device $devices {
        foreach figure {id gm sid1k} {
            if {![dict exists $figures $device $figure]} {
                error "$name: no $figure of $device in the log"
            }
        }
    }
    return $figures
}

# Ratios of the 10 pA bias and of the noise at 1 kHz predicted from st_10p,
# sf and ef with the operating point's gm, over the simulated ones
proc thermal_ratios {fit figures {scale 1.0}} {
    dict with figures {}
    set predicted [expr {$scale * [dict get $fit st_10p] * $gm + [dict get $fit sf] * $gm ** 2 / 1000.0 ** [dict get $fit ef]}]
    return [dict create bias [expr {$id / 1e-11}] noise [expr {$predicted / $sid1k}]]
}

# Ratios of fitted over simulated figures of one device
proc ratios {fit figures {with_body 1}} {
    dict with figures {}
    set ut [dict get $fit ut]
    set squares [expr {double([dict get $fit w]) / [dict get $fit l]}]
    set vg [dict get $fit vgs_1n]
    set parameters [list 0.4 [dict get $fit n] [dict get $fit vt0] [dict get $fit ispec] $squares $ut]

    # gm/ID of the fitted EKV curve against the operating point
    set model [expr {[susize::fit::ekv_current $vg {*}$parameters] / ([susize::fit::ekv_gm $vg {*}$parameters] * $ut)}]
    set effective [expr {[dict get $fit body] eq "dtmos" && $with_body ? $gm + $gmbs : $gm}]
    set ratios [dict create n [expr {$model / ($id / ($effective * $ut))}]]
    dict set ratios va [expr {[dict get $fit va_1n] / ($id / $gds)}]

    # The bias, the EKV current there, and the current at VGS = 0
    dict set ratios bias [expr {$id / 1e-9}]
    dict set ratios current [expr {[susize::fit::ekv_current $vg {*}$parameters] / $id}]
    dict set ratios leakage [expr {[dict get $fit i_vgs0] / $zero}]

    # Noise from st, sf and ef with the operating point's gm
    foreach frequency {1 1000} simulated [list $sid1 $sid1k] {
        set predicted [expr {[dict get $fit st] * $effective
            + [dict get $fit sf] * $effective ** 2 / $frequency ** [dict get $fit ef]}]
        dict set ratios noise_$frequency [expr {$predicted / $simulated}]
    }
    if {[dict get $fit body] eq "dtmos"} {
        dict set ratios ij [expr {[dict get $fit ij_1n] / $ig}]
        dict set ratios gj [expr {[dict get $fit gj_1n] / (($up - $down) / 0.002)}]
    }
    return $ratios
}

# Return the ratios outside their tolerance
proc outside {ratios {skip {}}} {
    global tolerance
    set misses {}
    dict for {key ratio} $ratios {
        set kind [lindex [split $key _] 0]
        if {$kind ni $skip && abs($ratio - 1) > [dict get $tolerance $kind]} {
            lappend misses $key [format %.3f $ratio]
        }
    }
    return $misses
}

if {![file readable $fits_path]} {
    puts "devices.test: no fits at $fits_path; run make fits first"
    exit 1
}
set fits [susize::fit::read $fits_path]

dict for {corner settings} $corners {
    set figures [check_run $corner $fits $corner $settings $checked]
    foreach device $checked {
        # The junction current at -40 C lies below what ngspice resolves
        set skip [expr {[dict get $settings temp] < 0 ? {ij gj} : {}}]
        test check-$corner-$device "$device at $corner agrees with its operating point and noise" -body {
            outside [ratios [dict get $fits $corner $device] [dict get $figures $device]] $skip
        } -result {}
    }
}

# Mismatch against one draw a seed, and capacitances against an AC run
dict for {corner settings} $corners {
    puts "devices.test: $mismatch_seeds seeded draws and the gate admittance at $corner"
    flush stdout
    set fit [dict get $fits $corner $mismatch_checked]
    lassign [seed_run mismatch_$corner $fit $settings 1 $mismatch_seeds] vg id
    set avt [expr {[lindex [spread $vg] 0] * sqrt([dict get $fit w] * [dict get $fit l])}]
    lassign [spread $id] sigma mean
    if {$corner eq "tt_027C_0v80"} {
        set reset_draws $vg
        set reset_avt $avt
    }
    test mismatch-$corner-$mismatch_checked "avt and sigma_id of $mismatch_checked at $corner agree with $mismatch_seeds seeded draws" -body {
        set misses {}
        foreach key {avt sigma_id} simulated [list $avt [expr {$sigma / $mean}]] {
            set ratio [expr {[dict get $fit $key] / $simulated}]
            if {$ratio > $mismatch_factor || $ratio < 1.0 / $mismatch_factor} {
                lappend misses $key [format %.3f $ratio]
            }
        }
        set misses
    } -result {}

    set figures [admittance_run capacitance_$corner $fits $corner $settings $capacitance_checked]
    foreach device $capacitance_checked {
        test capacitance-$corner-$device "cgg_1n and cgd_1n of $device at $corner agree with its gate admittance" -body {
            set misses {}
            foreach key {cgg cgd} {
                set ratio [expr {[dict get $fits $corner $device ${key}_1n] / [dict get $figures $device $key]}]
                if {abs($ratio - 1) > $capacitance_tolerance} {
                    lappend misses $key [format %.3f $ratio]
                }
            }
            set misses
        } -result {}
    }
}

# Thermal level at 10 pA against a second noise run there
dict for {corner settings} $corners {
    puts "devices.test: noise at 10 pA at $corner"
    flush stdout
    set figures [thermal_run thermal_$corner $fits $corner $settings $thermal_checked]
    if {$corner eq "tt_027C_0v80"} {
        set thermal_figures $figures
    }
    foreach device $thermal_checked {
        test thermal-$corner-$device "st_10p of $device at $corner agrees with its noise at 10 pA" -body {
            outside [thermal_ratios [dict get $fits $corner $device] [dict get $figures $device]]
        } -result {}
    }
}

test thermal-factor-two "twice and half the fitted st_10p fall outside the comparison" -body {
    set device [lindex $thermal_checked 0]
    lmap scale {2.0 0.5} {
        dict exists [outside [thermal_ratios [dict get $fits tt_027C_0v80 $device] \
            [dict get $thermal_figures $device] $scale]] noise
    }
} -result {1 1}

# A fitted avt twice or half its value must fall outside the comparison
test mismatch-factor-two "twice and half the fitted avt of $mismatch_checked fail the comparison" -body {
    lmap scale {2.0 0.5} {
        set ratio [expr {$scale * [dict get $fits tt_027C_0v80 $mismatch_checked avt] / $reset_avt}]
        expr {$ratio > $mismatch_factor || $ratio < 1.0 / $mismatch_factor}
    }
} -result {1 1}

# A draw after setseed and reset matches a session of its own with that seed
test mismatch-seed-route {the reset draw of seed 7 equals a separate run with seed 7} -body {
    lassign [seed_run seed_7 [dict get $fits tt_027C_0v80 $mismatch_checked] {process tt temp 27} 7 7 1] vg
    expr {abs([lindex $vg 0] - [lindex $reset_draws 6]) < 1e-9}
} -result 1

# The DTMOS slope factor needs gm + gmbs: against gm alone it misses
test check-dtmos-needs-gmbs {a DTMOS fit compared with ID/(gm UT) alone misses} -body {
    set figures [check_run gm_alone $fits tt_027C_0v80 {process tt temp 27} nfet_dtmos_w4_l0p35]
    set ratios [ratios [dict get $fits tt_027C_0v80 nfet_dtmos_w4_l0p35] \
        [dict get $figures nfet_dtmos_w4_l0p35] 0]
    expr {[dict get $ratios n] < 1 - [dict get $tolerance n]}
} -result 1

# A DTMOS sweep whose body was left on the rail must fail the comparison
set wrong_copy [file join $scratch body-on-rail]
set wrong_list [file join $root tests cases sweep dtmos_nfet.tcl]
set wrong_limits [file join $root tests cases fit typical.toml]
file delete -force $wrong_copy
file mkdir $wrong_copy
file copy [file join $root susize] [file join $wrong_copy susize]
exec patch -p1 -d $wrong_copy -i [file join $root tests faults dtmos_body_on_rail.patch]
set wrong_susize [file join $wrong_copy susize bin susize]

# Sweep the patched copy once, for both tests below
proc wrong_sweep {} {
    global wrong_susize wrong_limits wrong_list wrong_copy
    set folder [file join $wrong_copy sweep]
    if {![file exists [file join $folder tt_027C_0v80.mismatch.raw]]} {
        exec tclsh $wrong_susize sweep --limits $wrong_limits --devices $wrong_list --out $folder --workers 2
    }
    return $folder
}

# The mismatch copies keep their body on the gate, so the whole fit stops
# there, and the comparison takes the fit of the sweep alone
test check-dtmos-body-on-rail {a DTMOS sweep with its body on the rail fails the slope factor comparison} -body {
    set devices [susize::sweep::read_devices $wrong_list]
    set variant [lindex [susize::sweep::variants $devices] 0]
    set vectors [susize::fit::Vectors [file join [wrong_sweep] tt_027C_0v80.raw]]
    set wrong [dict create tt_027C_0v80 [dict create nfet_dtmos_w4_l0p35 \
        [susize::fit::fit_variant $variant $devices 27 $vectors]]]
    set figures [check_run body_on_rail $wrong tt_027C_0v80 {process tt temp 27} nfet_dtmos_w4_l0p35]
    set ratios [ratios [dict get $wrong tt_027C_0v80 nfet_dtmos_w4_l0p35] [dict get $figures nfet_dtmos_w4_l0p35]]
    dict exists [outside $ratios] n
} -result 1

test check-dtmos-body-on-rail-copies {the fit of a DTMOS sweep with its body on the rail stops at the mismatch copies} -body {
    set fits [file join $wrong_copy fits.tcl]
    set code [catch {exec tclsh $wrong_susize fit --limits $wrong_limits --devices $wrong_list \
        --sweeps [wrong_sweep] --out $fits 2>@1} message]
    list $code [string match {*nfet_dtmos_w4_l0p35: the mean gate voltage of the copies * lies more than one standard deviation*} $message] \
        [file exists $fits]
} -result {1 1 0}

cleanupTests
