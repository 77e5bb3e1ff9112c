# Synthetic sweep writer
# Run from the project root: tclsh tests/cases/fit/synthetic.tcl

set here [file dirname [file normalize [info script]]]
set temp 27
set ut [expr {8.617333262e-5 * ($temp + 273.15)}]
set vds 0.4
set handle [open [file join $here truth.tcl]]
set truth {}
foreach line [split [read $handle] \n] {
    if {![string match {#*} $line]} {
        append truth $line \n
    }
}
close $handle
set sizes {nfet_rail_w4_l0p5 {4 0.5} nfet_dtmos_w4_l0p5 {4 0.5}
    pfet_rail_w0p42_l8 {0.42 8} pfet_dtmos_w0p42_l8 {0.42 8}}

# EKV current with its leakage floor, written apart from susize's own
proc current {vg parameters squares} {
    global ut vds
    dict with parameters {}
    set x [expr {($vg - $vt0) / ($n * $ut)}]
    set forward [expr {log(1 + exp($x / 2)) ** 2}]
    set reverse [expr {log(1 + exp(($x - $vds / $ut) / 2)) ** 2}]
    return [expr {$ispec * $squares * ($forward - $reverse) + $floor}]
}

# Gate voltage for a current, by bisection
proc bias {target parameters squares} {
    set low -0.6
    set high 0.9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[current $middle $parameters $squares] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Write one plot in ngspice's ASCII raw form
proc plot {handle name scale scale_values vectors} {
    set names [dict keys $vectors]
    set count [llength $scale_values]
    puts $handle "Title: * synthetic sweep, written by tests/cases/fit/synthetic.tcl"
    puts $handle "Date: none"
    puts $handle "Plotname: $name"
    puts $handle "Flags: real"
    puts $handle "No. Variables: [expr {[llength $names] + 1}]"
    puts $handle "No. Points: $count"
    puts $handle "Variables:"
    puts $handle "\t0\t$scale\t[expr {$scale eq "frequency" ? "frequency" : "voltage"}]"
    set number 0
    foreach vector $names {
        incr number
        puts $handle "\t$number\t$vector\tnotype"
    }
    puts $handle "Values:"
    for {set point 0} {$point < $count} {incr point} {
        puts $handle [format " %d\t%.15e" $point [lindex $scale_values $point]]
        foreach vector $names {
            puts $handle [format "\t%.15e" [lindex [dict get $vectors $vector] $point]]
        }
        puts $handle ""
    }
}

set gates {}
for {set k 0} {$k <= 300} {incr k} {
    lappend gates [expr {-0.6 + 0.005 * $k}]
}
set drains {}
for {set k 0} {$k <= 70} {incr k} {
    lappend drains [expr {0.1 + 0.01 * $k}]
}
set frequencies {}
for {set k 0} {$k <= 50} {incr k} {
    lappend frequencies [expr {0.1 * 10 ** ($k / 10.0)}]
}
set band {}
for {set k 0} {$k <= 10} {incr k} {
    lappend band [expr {1e3 * 10 ** ($k / 5.0)}]
}

# Mismatch offsets of the copies, scaled to a mean of 0 and a sample
# standard deviation of 1
set copies 40
set offsets {}
for {set k 0} {$k < $copies} {incr k} {
    lappend offsets [expr {sin(1.3 * $k + 0.4) + 0.3 * cos(2.9 * $k)}]
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / $copies}]
set offsets [lmap z $offsets {expr {$z - $mean}}]
set spread [expr {sqrt([tcl::mathop::+ {*}[lmap z $offsets {expr {$z * $z}}]] / ($copies - 1))}]
set offsets [lmap z $offsets {expr {$z / $spread}}]
set numbers {}
for {set k 0} {$k < $copies} {incr k} {
    lappend numbers $k
}
set mismatch_vectors {}

set handle [open [file join $here synthetic.raw] w]
set expected {}
set thermal_plots {}
dict for {name parameters} $truth {
    lassign [dict get $sizes $name] w l
    set squares [expr {double($w) / $l}]

    # Transfer, with the junction current of a DTMOS gate
    set id [lmap vg $gates {current $vg $parameters $squares}]
    if {[dict exists $parameters js]} {
        set js [dict get $parameters js]
        set ig [lmap vg $gates {expr {$js * (exp($vg / $ut) - 1)}}]
    } else {
        set ig [lrepeat [llength $gates] 0.0]
    }
    plot $handle "DC transfer characteristic" v(v-sweep) $gates [list i(id_$name) $id i(ig_$name) $ig]

    # Output, with ID/gds at 0.4 V equal to the Early voltage
    foreach index {1 2} current {1e-9 1e-8} key {va_1n va_10n} {
        set va [dict get $parameters $key]
        set io [lmap vd $drains {expr {$current * (1 + ($vd - 0.4) / $va)}}]
        plot $handle "DC transfer characteristic" v(v-sweep) $drains [list i(io${index}_$name) $io]
    }

    # Noise at 1 nA, from gm of the curve at that bias
    set vg [bias 1e-9 $parameters $squares]
    set gm [expr {([current [expr {$vg + 1e-6}] $parameters $squares]
        - [current [expr {$vg - 1e-6}] $parameters $squares]) / 2e-6}]
    dict with parameters {}
    set sid [lmap f $frequencies {expr {$st * $gm + $sf * $gm * $gm / $f ** $ef}}]
    plot $handle "Noise Spectral Density Curves" frequency $frequencies [list sid_$name $sid]

    # Thermal band at 10 pA and 100 pA, with the flicker term of 1 nA
    # scaled by gm^2 there
    foreach current {1e-11 1e-10} key {10p 100p} {
        set there [bias $current $parameters $squares]
        set gm_there [expr {([current [expr {$there + 1e-6}] $parameters $squares]
            - [current [expr {$there - 1e-6}] $parameters $squares]) / 2e-6}]
        set level [dict get $parameters st_$key]
        set sid [lmap f $band {expr {$level * $gm_there + $sf * $gm_there * $gm_there / $f ** $ef}}]
        plot $handle "Noise Spectral Density Curves" frequency $band [list sid_${key}_$name $sid]
        dict set thermal_plots $name $key $sid
    }

    # BSIM4 op parameters at 1 nA
    set op {}
    foreach parameter {cgg cgs cgd cgb cgso cgdo cgbo capbd capbs} {
        lappend op ${parameter}_$name [list [dict get $parameters $parameter]]
    }
    plot $handle "Operating Point" v(gate) {0.0} $op

    # Mismatch copies, each a curve shifted by its offset, with its gate
    # voltage for 1 nA and its current at the nominal 1 nA bias
    set sigma [expr {$avt / sqrt($w * $l)}]
    set shifts [lmap z $offsets {expr {$sigma * $z}}]
    dict set mismatch_vectors vg_$name [lmap shift $shifts {expr {$vg + $shift}}]
    set currents [lmap shift $shifts {current [expr {$vg - $shift}] $parameters $squares}]
    dict set mismatch_vectors id_$name $currents
    set mean [expr {[tcl::mathop::+ {*}$currents] / $copies}]
    set variance [expr {[tcl::mathop::+ {*}[lmap i $currents {expr {($i - $mean) ** 2}}]] / ($copies - 1)}]

    # Derived figures that the fit must also give
    set derived [list vgs_1n $vg vgs_10n [bias 1e-8 $parameters $squares] gm_1n $gm \
        i_vgs0 [current 0.0 $parameters $squares] \
        cgg_1n [expr {$cgg + $cgso + $cgdo + $cgbo}] cgs_1n [expr {$cgso - $cgs}] \
        cgd_1n [expr {$cgdo - $cgd}] cgb_1n [expr {$cgbo - $cgb}] cbd_1n $capbd cbs_1n $capbs \
        avt $avt sigma_id [expr {sqrt($variance) / $mean}]]
    if {[info exists js]} {
        lappend derived ij_1n [expr {$js * (exp($vg / $ut) - 1)}] gj_1n [expr {$js * exp($vg / $ut) / $ut}]
        unset js
    }
    dict set expected $name $derived
}
close $handle

set handle [open [file join $here synthetic.mismatch.raw] w]
plot $handle unknown copy $numbers $mismatch_vectors
close $handle

# Sweeps that must fail: one without the 10 pA band of the first pfet,
# and one with a value of that band garbled
set handle [open [file join $here synthetic.raw]]
set text [read $handle]
close $handle
set at [string first "\tsid_10p_pfet_rail_w0p42_l8\t" $text]
set begin [string last "Title:" $text $at]
set end [string first "Title:" $text $at]
set handle [open [file join $here no_thermal.raw] w]
puts -nonewline $handle [string replace $text $begin [expr {$end - 1}]]
close $handle
set value [format "\t%.15e" [lindex [dict get $thermal_plots pfet_rail_w0p42_l8 10p] 4]]
set at [string first $value $text $at]
set handle [open [file join $here garbled_thermal.raw] w]
puts -nonewline $handle [string replace $text $at [expr {$at + [string length $value] - 1}] "\t2.7x0e-30"]
close $handle

# Mismatch sweeps that must fail: one without the copies of the second
# variant, and one whose copies of the first variant are all equal
set handle [open [file join $here no_copies.mismatch.raw] w]
plot $handle unknown copy $numbers [dict remove $mismatch_vectors vg_nfet_dtmos_w4_l0p5 id_nfet_dtmos_w4_l0p5]
close $handle
set equal [lindex [dict get $mismatch_vectors vg_nfet_rail_w4_l0p5] 0]
set handle [open [file join $here equal.mismatch.raw] w]
plot $handle unknown copy $numbers [dict replace $mismatch_vectors vg_nfet_rail_w4_l0p5 [lrepeat $copies $equal]]
close $handle

set handle [open [file join $here expected.tcl] w]
puts $handle "# Derived figures of the synthetic sweep, written by tests/cases/fit/synthetic.tcl"
dict for {name derived} $expected {
    puts $handle "$name {[lmap value $derived {expr {[string is double -strict $value] ? [format %.10g $value] : $value}}]}"
}
close $handle
