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

# The DTMOS slope factor needs gm + gmbs: against gm alone it misses
test check-dtmos-needs-gmbs {a DTMOS fit compared with ID/(gm UT) alone misses} -body {
    set figures [check_run gm_alone $fits tt_027C_0v80 {process tt temp 27} nfet_dtmos_w4_l0p35]
    set ratios [ratios [dict get $fits tt_027C_0v80 nfet_dtmos_w4_l0p35] \
        [dict get $figures nfet_dtmos_w4_l0p35] 0]
    expr {[dict get $ratios n] < 1 - [dict get $tolerance n]}
} -result 1

# A DTMOS sweep whose body was left on the rail must fail the comparison
test check-dtmos-body-on-rail {a DTMOS sweep with its body on the rail fails the slope factor comparison} -body {
    set copy [file join $scratch body-on-rail]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root susize] [file join $copy susize]
    exec patch -p1 -d $copy -i [file join $root tests faults dtmos_body_on_rail.patch]
    set limits [file join $root tests cases fit typical.toml]
    set list [file join $root tests cases sweep dtmos_nfet.tcl]
    set susize [file join $copy susize bin susize]
    exec tclsh $susize sweep --limits $limits --devices $list --out [file join $copy sweep] --workers 1
    exec tclsh $susize fit --limits $limits --devices $list --sweeps [file join $copy sweep] \
        --out [file join $copy fits.tcl]
    set wrong [susize::fit::read [file join $copy fits.tcl]]
    set figures [check_run body_on_rail $wrong tt_027C_0v80 {process tt temp 27} nfet_dtmos_w4_l0p35]
    set ratios [ratios [dict get $wrong tt_027C_0v80 nfet_dtmos_w4_l0p35] [dict get $figures nfet_dtmos_w4_l0p35]]
    dict exists [outside $ratios] n
} -result 1

cleanupTests
