# Weak-inversion fits of the device sweeps

package provide susize::fit 0.1
package require susize::cell
package require susize::spec
package require susize::spice
package require susize::sweep

namespace eval susize::fit {
    namespace export ekv_current ekv_gm levenberg fit_transfer fit_output fit_noise \
        fit_capacitances fit_mismatch fit_variant fit_corner write read
    variable boltzmann_over_charge 8.617333262e-5
    # The EKV fit takes the points from 10 pA, or ten times the leakage
    # floor, up to 1 uA a square. The slope factor of the low-threshold
    # pfets drifts over the decades below, and a fit that reaches down to
    # femtoamperes misses gm/ID at 1 nA by up to 17 % at the cold corners.
    variable window {floor_ratio 10 floor_least 1e-11 per_square_most 1e-6}

    # The intrinsic gate capacitances are derivatives of one charge, so
    # cgg + cgs + cgd + cgb vanishes. A larger sum means the sweep wrote
    # the op parameters under the wrong names.
    variable capacitance_balance 0.01

    # The thermal level at 10 pA and 100 pA is fitted with the flicker term
    # held at the 1 nA fit. The held term may reach a tenth of the spectrum
    # at the band's lowest frequency, and the residuals of ln(S) may spread
    # by 2 % about a flat spectrum, or the band does not show a thermal level.
    variable thermal {flicker_most 0.1 rms_most 0.02}
}

# Thermal voltage at a temperature in degrees C
proc susize::fit::thermal_voltage {temp} {
    variable boltzmann_over_charge
    return [expr {$boltzmann_over_charge * ($temp + 273.15)}]
}

# ln(1 + exp(x)) without overflow or loss for small exp(x)
proc susize::fit::Softplus {x} {
    if {$x > 30} {
        return [expr {$x + exp(-$x)}]
    }
    set e [expr {exp($x)}]
    if {$e < 1e-8} {
        return [expr {$e - $e * $e / 2}]
    }
    return [expr {log(1 + $e)}]
}

# Natural log of the EKV drain current, ID = IS [F(xf) - F(xr)] with
# F(x) = ln^2(1 + exp(x/2)), xf = (VG - VT0)/(n UT) and xr = xf - VDS/UT
proc susize::fit::ekv_log_current {vg vds n vt0 log_is ut} {
    set forward [expr {($vg - $vt0) / ($n * $ut)}]
    set reverse [expr {$forward - $vds / $ut}]
    set f [Softplus [expr {$forward / 2}]]
    set r [Softplus [expr {$reverse / 2}]]
    set ratio [expr {($r * $r) / ($f * $f)}]
    return [expr {$log_is + 2 * log($f) + log(1 - $ratio)}]
}

proc susize::fit::ekv_current {vg vds n vt0 ispec squares ut} {
    return [expr {exp([ekv_log_current $vg $vds $n $vt0 [expr {log($ispec * $squares)}] $ut])}]
}

# Transconductance of the EKV current, by a central difference of 0.1 mV
proc susize::fit::ekv_gm {vg vds n vt0 ispec squares ut} {
    set step 1e-4
    set above [ekv_current [expr {$vg + $step}] $vds $n $vt0 $ispec $squares $ut]
    set below [ekv_current [expr {$vg - $step}] $vds $n $vt0 $ispec $squares $ut]
    return [expr {($above - $below) / (2 * $step)}]
}

# Levenberg-Marquardt least squares. model is a command prefix that takes
# a parameter list and returns the residuals and the Jacobian as a list of
# columns. Stops after a count of iterations, or when the sum of squares
# stops falling.
proc susize::fit::levenberg {model start {iterations 100}} {
    set parameters $start
    set count [llength $parameters]
    lassign [{*}$model $parameters] r columns
    set cost [Squares $r]
    set lambda 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Normal equations
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                lappend row [Dot [lindex $columns $i] [lindex $columns $j]]
            }
            lappend normal $row
            lappend gradient [expr {-[Dot [lindex $columns $i] $r]}]
        }

        # Raise lambda until a step lowers the cost
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal * (1 + $lambda) + 1e-30}]
            }
            set delta [Solve $damped $gradient]
            set trial [lmap p $parameters d $delta {expr {$p + $d}}]
            if {[catch {{*}$model $trial} result]} {
                set lambda [expr {$lambda * 10}]
                continue
            }
            lassign $result trial_r trial_columns
            set trial_cost [Squares $trial_r]
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set lambda [expr {$lambda * 10}]
        }
        if {!$improved} {
            break
        }
        set falling [expr {$cost - $trial_cost}]
        set parameters $trial
        set r $trial_r
        set columns $trial_columns
        set cost $trial_cost
        set lambda [expr {max($lambda / 10, 1e-12)}]
        if {$falling <= 1e-12 * max($cost, 1e-30)} {
            break
        }
    }
    return [list $parameters $cost]
}

proc susize::fit::Squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

proc susize::fit::Dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Solve a small linear system by Gaussian elimination with pivoting
proc susize::fit::Solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i end+1 [lindex $vector $i]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular system in the fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Gate voltage where the current last rises through a target, by
# interpolation of ln(ID) between the sweep points
proc susize::fit::crossing {vg id target} {
    set log_target [expr {log($target)}]
    for {set k [expr {[llength $id] - 2}]} {$k >= 0} {incr k -1} {
        set a [lindex $id $k]
        set b [lindex $id [expr {$k + 1}]]
        if {$a > 0 && $b > 0 && $a < $target && $b >= $target} {
            set la [expr {log($a)}]
            set lb [expr {log($b)}]
            set va [lindex $vg $k]
            set vb [lindex $vg [expr {$k + 1}]]
            return [expr {$va + ($vb - $va) * ($log_target - $la) / ($lb - $la)}]
        }
    }
    error "the current never rises through [format %g $target] A in the sweep"
}

# Value of a vector at a scale point, by linear interpolation
proc susize::fit::Interpolate {scale values at {logarithmic 0}} {
    set last [expr {[llength $scale] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set a [lindex $scale $k]
        set b [lindex $scale [expr {$k + 1}]]
        if {($at - $a) * ($at - $b) <= 0 && $a != $b} {
            set ya [lindex $values $k]
            set yb [lindex $values [expr {$k + 1}]]
            set t [expr {($at - $a) / ($b - $a)}]
            if {$logarithmic && $ya > 0 && $yb > 0} {
                return [expr {exp(log($ya) + $t * (log($yb) - log($ya)))}]
            }
            return [expr {$ya + $t * ($yb - $ya)}]
        }
    }
    error "[format %g $at] is outside the sweep"
}

# Slope of a vector against its scale at a point, from central differences
proc susize::fit::Slope {scale values at} {
    set slopes {}
    set last [expr {[llength $scale] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set before [expr {max($k - 1, 0)}]
        set after [expr {min($k + 1, $last)}]
        lappend slopes [expr {([lindex $values $after] - [lindex $values $before])
            / ([lindex $scale $after] - [lindex $scale $before])}]
    }
    return [Interpolate $scale $slopes $at]
}

# Slope of a junction current at a point. Where the current is positive
# around the point it is taken from ln(I), which is exact for an exponential
# on the sweep's grid, and otherwise from the current itself.
proc susize::fit::Conductance {vg current at} {
    set last [expr {[llength $vg] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        if {($at - [lindex $vg $k]) * ($at - [lindex $vg $k+1]) <= 0} {
            break
        }
    }
    set window [lrange $current [expr {max($k - 1, 0)}] [expr {min($k + 2, $last)}]]
    if {[tcl::mathfunc::min {*}$window] > 0} {
        set logs [lmap i $current {expr {$i > 0 ? log($i) : 0.0}}]
        return [expr {[Interpolate $vg $current $at 1] * [Slope $vg $logs $at]}]
    }
    return [Slope $vg $current $at]
}

# Fit n, VT0 and Ispec to a transfer sweep inside the window
proc susize::fit::fit_transfer {vg id vds squares ut} {
    variable window
    foreach value $id {
        if {$value <= 0} {
            error "the drain current is not positive everywhere in the transfer sweep"
        }
    }
    set floor [tcl::mathfunc::min {*}$id]
    set low [expr {max([dict get $window floor_ratio] * $floor, [dict get $window floor_least])}]
    set high [expr {[dict get $window per_square_most] * $squares}]
    set points {}
    set currents {}
    foreach v $vg i $id {
        if {$i >= $low && $i <= $high} {
            lappend points $v
            lappend currents [expr {log($i)}]
        }
    }
    if {[llength $points] < 10} {
        error "only [llength $points] sweep points lie inside the fit window, [format %.3g $low] to [format %.3g $high] A"
    }

    # Start from the steepest slope, then the best VT0 on a grid
    set steepest 0
    for {set k 1} {$k < [llength $points]} {incr k} {
        set slope [expr {([lindex $currents $k] - [lindex $currents $k-1])
            / ([lindex $points $k] - [lindex $points $k-1])}]
        set steepest [expr {max($steepest, $slope)}]
    }
    set n [expr {min(max(1.0 / ($ut * $steepest), 1.0), 3.0)}]
    set best {}
    set coarse {}
    set coarse_currents {}
    for {set k 0} {$k < [llength $points]} {incr k 4} {
        lappend coarse [lindex $points $k]
        lappend coarse_currents [lindex $currents $k]
    }
    set lowest [lindex $points 0]
    set highest [lindex $points end]
    for {set vt0 [expr {$lowest - 0.3}]} {$vt0 <= $highest + 0.5} {set vt0 [expr {$vt0 + 0.02}]} {
        set shape [lmap v $coarse {ekv_log_current $v $vds $n $vt0 0 $ut}]
        set log_is [expr {([tcl::mathop::+ {*}$coarse_currents] - [tcl::mathop::+ {*}$shape]) / [llength $shape]}]
        set cost [Squares [lmap s $shape c $coarse_currents {expr {$s + $log_is - $c}}]]
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $vt0 $log_is]
        }
    }
    lassign $best cost vt0 log_is

    # Refine all three together
    set command [list susize::fit::TransferResiduals $points $currents $vds $ut]
    lassign [levenberg $command [list $n $vt0 $log_is]] parameters cost
    lassign $parameters n vt0 log_is
    if {$n < 0.8 || $n > 5} {
        error "the fitted slope factor [format %.3g $n] is outside 0.8 to 5"
    }
    set rms [expr {sqrt($cost / [llength $points])}]
    return [dict create n $n vt0 $vt0 ispec [expr {exp($log_is) / $squares}] \
        rms $rms low $low high $high points [llength $points]]
}

# Residuals of ln(ID) and their derivatives by n, VT0 and ln(IS)
proc susize::fit::TransferResiduals {points currents vds ut parameters} {
    lassign $parameters n vt0 log_is
    if {$n <= 0.1} {
        error "slope factor out of range"
    }
    set residuals {}
    set by_n {}
    set by_vt0 {}
    set by_is {}
    foreach v $points c $currents {
        set forward [expr {($v - $vt0) / ($n * $ut)}]
        set reverse [expr {$forward - $vds / $ut}]
        set f [Softplus [expr {$forward / 2}]]
        set r [Softplus [expr {$reverse / 2}]]
        set ratio [expr {($r * $r) / ($f * $f)}]
        lappend residuals [expr {$log_is + 2 * log($f) + log(1 - $ratio) - $c}]

        # d ln(ID) / d forward, through both softplus terms
        set sf [expr {1 / (1 + exp(-$forward / 2)) / $f}]
        set sr [expr {1 / (1 + exp(-$reverse / 2)) / $r}]
        set slope [expr {$sf - $ratio * ($sr - $sf) / (1 - $ratio)}]
        lappend by_n [expr {-$slope * $forward / $n}]
        lappend by_vt0 [expr {-$slope / ($n * $ut)}]
        lappend by_is 1.0
    }
    return [list $residuals [list $by_n $by_vt0 $by_is]]
}

# Early voltage from the output conductance over a VDS range, as ID at the
# middle of the range over the slope of a straight line through the points
proc susize::fit::fit_output {vds id {from 0.2} {to 0.6}} {
    set xs {}
    set ys {}
    foreach v $vds i $id {
        if {$v >= $from - 1e-9 && $v <= $to + 1e-9} {
            lappend xs $v
            lappend ys $i
        }
    }
    if {[llength $xs] < 3} {
        error "fewer than 3 output sweep points lie between $from and $to V"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set middle [expr {($from + $to) / 2.0}]
    set current [Interpolate $vds $id $middle]
    if {$current <= 0} {
        error "the output current at [format %g $middle] V is not positive"
    }
    if {$slope <= 0} {
        error "the output conductance is not positive, so there is no Early voltage"
    }
    return [dict create va [expr {$current / $slope}] current $current gds $slope]
}

# Fit S(f) = A + B f^-ef to a drain current noise spectrum in A^2/Hz
proc susize::fit::fit_noise {frequency spectrum} {
    foreach value $spectrum {
        if {$value <= 0} {
            error "the noise spectrum is not positive everywhere"
        }
    }
    if {[llength $frequency] < 6} {
        error "the noise spectrum has fewer than 6 points"
    }
    set top [lindex $spectrum end]
    set first [lindex $spectrum 0]
    set start_a [expr {log($top)}]
    set start_b [expr {log(max($first - $top, $first * 1e-3) * [lindex $frequency 0])}]
    set logs [lmap s $spectrum {expr {log($s)}}]
    set command [list susize::fit::NoiseResiduals $frequency $logs]
    lassign [levenberg $command [list $start_a $start_b 1.0]] parameters cost
    lassign $parameters log_a log_b ef
    set rms [expr {sqrt($cost / [llength $frequency])}]
    return [dict create white [expr {exp($log_a)}] flicker [expr {exp($log_b)}] ef $ef rms $rms]
}

# Residuals of ln(S) and their derivatives by ln(A), ln(B) and ef
proc susize::fit::NoiseResiduals {frequency logs parameters} {
    lassign $parameters log_a log_b ef
    set residuals {}
    set by_a {}
    set by_b {}
    set by_ef {}
    foreach f $frequency l $logs {
        set white [expr {exp($log_a)}]
        set flicker [expr {exp($log_b - $ef * log($f))}]
        set total [expr {$white + $flicker}]
        lappend residuals [expr {log($total) - $l}]
        lappend by_a [expr {$white / $total}]
        lappend by_b [expr {$flicker / $total}]
        lappend by_ef [expr {-log($f) * $flicker / $total}]
    }
    return [list $residuals [list $by_a $by_b $by_ef]]
}

# Fit the thermal level A of S(f) = A + F(f) to a drain current noise band in
# A^2/Hz, with the flicker term F(f) = flicker f^-ef held from another fit
proc susize::fit::fit_thermal {frequency spectrum flicker ef} {
    variable thermal
    if {[llength $frequency] < 6 || [llength $spectrum] != [llength $frequency]} {
        error "the thermal noise band has [llength $spectrum] values at [llength $frequency] frequencies, not 6 or more of each"
    }
    foreach value $spectrum {
        if {![string is double -strict $value] || $value <= 0} {
            error "the thermal noise band is not positive everywhere"
        }
    }
    set held [lmap f $frequency {expr {$flicker * $f ** -$ef}}]

    # Start from the band's least value less its flicker term
    set start [tcl::mathfunc::min {*}[lmap s $spectrum h $held {expr {max($s - $h, 1e-3 * $s)}}]]
    set logs [lmap s $spectrum {expr {log($s)}}]
    set command [list susize::fit::ThermalResiduals $held $logs]
    lassign [levenberg $command [list [expr {log($start)}]]] parameters cost
    set white [expr {exp([lindex $parameters 0])}]
    set rms [expr {sqrt($cost / [llength $frequency])}]

    # Check the held flicker term and the flatness of the band
    set lowest [expr {[lsearch -exact -real $frequency [tcl::mathfunc::min {*}$frequency]]}]
    set share [expr {[lindex $held $lowest] / [lindex $spectrum $lowest]}]
    if {$share > [dict get $thermal flicker_most]} {
        error "the held flicker term is [format %.3g [expr {100 * $share}]] % of the noise at\
            [format %g [lindex $frequency $lowest]] Hz, more than [format %g [expr {100 * [dict get $thermal flicker_most]}]] %"
    }
    if {$rms > [dict get $thermal rms_most]} {
        error "the thermal noise band departs from its fit by [format %.3g [expr {100 * $rms}]] % rms,\
            more than [format %g [expr {100 * [dict get $thermal rms_most]}]] %"
    }
    return [dict create white $white share $share rms $rms]
}

# Residuals of ln(S) and their derivative by ln(A)
proc susize::fit::ThermalResiduals {held logs parameters} {
    set white [expr {exp([lindex $parameters 0])}]
    set residuals {}
    set by_a {}
    foreach h $held l $logs {
        set total [expr {$white + $h}]
        lappend residuals [expr {log($total) - $l}]
        lappend by_a [expr {$white / $total}]
    }
    return [list $residuals [list $by_a]]
}

# Capacitances in F from the BSIM4 op parameters of one device (a dict of
# cgg cgs cgd cgb cgso cgdo cgbo capbd capbs). The gate capacitance to each
# terminal is its overlap less the intrinsic derivative of the gate charge,
# and the junctions are the drain-body and source-body diodes.
proc susize::fit::fit_capacitances {parameters} {
    variable capacitance_balance
    foreach parameter {cgg cgs cgd cgb cgso cgdo cgbo capbd capbs} {
        if {![dict exists $parameters $parameter] || ![string is double -strict [dict get $parameters $parameter]]} {
            error "no number for the op parameter $parameter"
        }
    }
    dict with parameters {}
    set total [expr {$cgg + $cgso + $cgdo + $cgbo}]
    if {$total <= 0} {
        error "the gate capacitance [format %.4g $total] F is not positive"
    }
    set sum [expr {$cgg + $cgs + $cgd + $cgb}]
    if {abs($sum) > $capacitance_balance * abs($cgg)} {
        error "the intrinsic gate capacitances sum to [format %.3g $sum] F, more than\
            [format %g [expr {100 * $capacitance_balance}]] % of cgg [format %.4g $cgg] F"
    }
    foreach junction {capbd capbs} {
        if {[set $junction] <= 0} {
            error "the junction capacitance $junction [format %.4g [set $junction]] F is not positive"
        }
    }
    return [dict create cgg $total cgs [expr {$cgso - $cgs}] cgd [expr {$cgdo - $cgd}] \
        cgb [expr {$cgbo - $cgb}] cbd $capbd cbs $capbs]
}

# Mismatch figures of one variant from its copies: the gate voltage of each
# copy at the mismatch current, and its drain current at the nominal gate
# voltage. Returns avt in V um, the spread of the gate voltage times
# sqrt(W L), and sigma_id, the relative spread of the drain current.
proc susize::fit::fit_mismatch {vg id w l copies nominal} {
    set count [llength $vg]
    if {$count != $copies || [llength $id] != $copies} {
        error "the mismatch sweep holds [llength $vg] gate voltages and [llength $id] currents, not $copies of each"
    }
    set distinct [llength [lsort -unique -real $vg]]
    if {$distinct < $count} {
        error "only $distinct of the $count copies differ in gate voltage, so the kit did not draw\
            a mismatch for every instance"
    }
    foreach current $id {
        if {$current <= 0} {
            error "a drain current of the copies is not positive"
        }
    }
    lassign [Spread $vg] mean_vg sigma_vg
    lassign [Spread $id] mean_id sigma_id

    # The copies must scatter around the nominal device of the same corner
    if {abs($mean_vg - $nominal) > $sigma_vg} {
        error "the mean gate voltage of the copies [format %.5g $mean_vg] V lies more than one\
            standard deviation ([format %.3g $sigma_vg] V) from the nominal [format %.5g $nominal] V"
    }
    return [dict create avt [expr {$sigma_vg * sqrt($w * $l)}] sigma_id [expr {$sigma_id / $mean_id}]]
}

# Mean and sample standard deviation of a list
proc susize::fit::Spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Name a current in nanoamperes as it appears in the fit keys (1n, 10n)
proc susize::fit::current_key {current} {
    return "[format %g [expr {$current * 1e9}]]n"
}

# Fit one variant of one corner from its vectors
proc susize::fit::fit_variant {variant devices temp vectors} {
    set name [dict get $variant name]
    set ut [thermal_voltage $temp]
    set squares [expr {double([dict get $variant w]) / [dict get $variant l]}]
    set vds [dict get $devices transfer vds]
    foreach key [list id_$name ig_$name] {
        if {![dict exists $vectors $key]} {
            error "$name: no vector $key in the sweep"
        }
    }
    lassign [dict get $vectors id_$name] vg id
    set ig [lindex [dict get $vectors ig_$name] 1]

    set fit [dict create model [dict get $variant model] type [dict get $variant type] \
        body [dict get $variant body] w [dict get $variant w] l [dict get $variant l] ut $ut]
    set transfer [fit_transfer $vg $id $vds $squares $ut]
    dict set fit n [dict get $transfer n]
    dict set fit kappa [expr {1.0 / [dict get $transfer n]}]
    dict set fit vt0 [dict get $transfer vt0]
    dict set fit ispec [dict get $transfer ispec]
    dict set fit fit_rms [dict get $transfer rms]
    dict set fit i_vgs0 [Interpolate $vg $id 0.0 1]

    # Bias and Early voltage at each output current
    set index 0
    foreach current [dict get $devices output currents] {
        incr index
        set key [current_key $current]
        set bias [crossing $vg $id $current]
        dict set fit vgs_$key $bias
        if {![dict exists $vectors io${index}_$name]} {
            error "$name: no vector io${index}_$name in the sweep"
        }
        lassign [dict get $vectors io${index}_$name] vd io
        if {[catch {fit_output $vd $io} output]} {
            error "$name at $key: $output"
        }
        dict set fit va_$key [dict get $output va]
    }

    # Transconductance, junction and noise at the noise current
    set current [dict get $devices noise current]
    set key [current_key $current]
    set bias [dict get $fit vgs_$key]
    set log_id [lmap i $id {expr {log($i)}}]
    set gm [expr {$current * [Slope $vg $log_id $bias]}]
    dict set fit gm_$key $gm
    if {[dict get $variant body] eq "dtmos"} {
        dict set fit ij_$key [Interpolate $vg $ig $bias 1]
        dict set fit gj_$key [Conductance $vg $ig $bias]
    }
    if {![dict exists $vectors sid_$name]} {
        error "$name: no vector sid_$name in the sweep"
    }
    lassign [dict get $vectors sid_$name] frequency spectrum
    if {[catch {fit_noise $frequency $spectrum} noise]} {
        error "$name noise: $noise"
    }
    dict set fit st [expr {[dict get $noise white] / $gm}]
    dict set fit sf [expr {[dict get $noise flicker] / ($gm * $gm)}]
    dict set fit ef [dict get $noise ef]

    # Thermal level at each lower noise current, over the fitted gm there
    foreach low [dict get $devices thermal currents] {
        set low_key [susize::sweep::noise_key $low]
        if {[catch {crossing $vg $id $low} low_bias]} {
            error "$name at $low_key: $low_bias"
        }
        set gm_there [expr {$low * [Slope $vg $log_id $low_bias]}]
        if {![dict exists $vectors sid_${low_key}_$name]} {
            error "$name: no vector sid_${low_key}_$name in the sweep"
        }
        lassign [dict get $vectors sid_${low_key}_$name] frequency spectrum
        set flicker [expr {[dict get $fit sf] * $gm_there * $gm_there}]
        if {[catch {fit_thermal $frequency $spectrum $flicker [dict get $fit ef]} level]} {
            error "$name noise at $low_key: $level"
        }
        dict set fit st_$low_key [expr {[dict get $level white] / $gm_there}]
    }

    # Capacitances at the noise current
    set parameters {}
    foreach parameter $susize::sweep::capacitances {
        if {![dict exists $vectors ${parameter}_$name]} {
            error "$name: no vector ${parameter}_$name in the sweep"
        }
        dict set parameters $parameter [lindex [dict get $vectors ${parameter}_$name] 1 0]
    }
    if {[catch {fit_capacitances $parameters} capacitances]} {
        error "$name: $capacitances"
    }
    dict for {part value} $capacitances {
        dict set fit ${part}_$key $value
    }
    return $fit
}

# Mismatch figures of one fitted variant from the vectors of its corner's
# mismatch sweep
proc susize::fit::Mismatch {name fit devices vectors} {
    foreach key [list vg_$name id_$name] {
        if {![dict exists $vectors $key]} {
            error "$name: no vector $key in the mismatch sweep"
        }
    }
    set mismatch [dict get $devices mismatch]
    set nominal [dict get $fit vgs_[current_key [dict get $mismatch current]]]
    set vg [lindex [dict get $vectors vg_$name] 1]
    set id [lindex [dict get $vectors id_$name] 1]
    if {[catch {fit_mismatch $vg $id [dict get $fit w] [dict get $fit l] [dict get $mismatch copies] $nominal} figures]} {
        error "$name: $figures"
    }
    return $figures
}

# Collect each vector of a raw file with its scale, by vector name
proc susize::fit::Vectors {path} {
    set vectors {}
    foreach plot [susize::spice::read_raw $path] {
        set scale [dict get $plot vectors [dict get $plot scale]]
        dict for {name values} [dict get $plot vectors] {
            if {$name eq [dict get $plot scale]} {
                continue
            }
            if {[dict exists $vectors $name]} {
                error "$path: vector $name appears twice"
            }
            dict set vectors $name [list $scale $values]
        }
    }
    return $vectors
}

# Fit every variant of one corner from its sweep and its mismatch sweep
proc susize::fit::fit_corner {path mismatch_path devices corner} {
    set vectors [Vectors $path]
    set copies [Vectors $mismatch_path]
    set fits {}
    foreach variant [susize::sweep::variants $devices] {
        if {[catch {fit_variant $variant $devices [dict get $corner temp] $vectors} fit]} {
            error "$path: $fit"
        }
        if {[catch {Mismatch [dict get $variant name] $fit $devices $copies} figures]} {
            error "$mismatch_path: $figures"
        }
        dict set fits [dict get $variant name] [dict merge $fit $figures]
    }
    return $fits
}

# Fit every corner of the limits file and write the fits file. Nothing is
# left at out unless every corner was fitted.
proc susize::fit::run {limits devices_path sweeps out} {
    file delete $out $out.part
    set spec [susize::spec::read $limits]
    if {![dict exists $spec kit]} {
        error "$limits: no kit"
    }
    susize::spice::kit_folder [dict get $spec kit]
    set devices [susize::sweep::read_devices $devices_path]
    set corners [susize::spec::corners $spec]
    foreach suffix {.raw .mismatch.raw} kind {sweep "mismatch sweep"} {
        set missing {}
        foreach corner $corners {
            if {![file exists [file join $sweeps [dict get $corner name]$suffix]]} {
                lappend missing [dict get $corner name]
            }
        }
        if {[llength $missing] > 0} {
            error "no $kind in $sweeps for [llength $missing] corners: [join $missing {, }]"
        }
    }
    set all {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set all $name [fit_corner [file join $sweeps $name.raw] [file join $sweeps $name.mismatch.raw] \
            $devices $corner]
        puts "fit $name"
        flush stdout
    }
    write $all $out "susize fit"
}

# Keys of a fit in the order they are written
proc susize::fit::Order {fit} {
    set order {model type body w l ut n kappa vt0 ispec fit_rms i_vgs0}
    foreach prefix {vgs va} {
        lappend order {*}[lsort -dictionary [lsearch -all -inline [dict keys $fit] ${prefix}_*]]
    }
    lappend order {*}[lsearch -all -inline [dict keys $fit] gm_*] \
        {*}[lsearch -all -inline [dict keys $fit] ij_*] {*}[lsearch -all -inline [dict keys $fit] gj_*] st sf ef \
        {*}[lsort -dictionary [lsearch -all -inline [dict keys $fit] st_*]]
    foreach prefix {cgg cgs cgd cgb cbd cbs} {
        lappend order {*}[lsearch -all -inline [dict keys $fit] ${prefix}_*]
    }
    lappend order avt sigma_id
    set order [lmap key $order {expr {[dict exists $fit $key] ? $key : [continue]}}]
    if {[llength $order] != [dict size $fit]} {
        error "fit keys [dict keys $fit] do not all have a place in the fits file"
    }
    return $order
}

# Write the fits as a Tcl dict, four significant digits a number
proc susize::fit::write {fits out command} {
    set lines [list "# sky130A weak-inversion fits, written by $command" \
        "# Units are V, A and S. ispec is in A a square, st in A^2/Hz per S of gm, and sf in V^2 at 1 Hz." \
        "# st, sf and ef fit the drain current noise at 1 nA. st_10p and st_100p are the thermal levels at 10 pA and 100 pA over gm there, fitted over the device list's thermal band with the flicker term held at sf and ef of the 1 nA fit, scaled by gm^2 at that bias." \
        "# cgg_1n is the gate capacitance at 1 nA in F, overlaps included. cgs_1n, cgd_1n and cgb_1n are its parts to source, drain and body, and cbd_1n and cbs_1n are the drain and source junction capacitances." \
        "# avt is the standard deviation over the mismatch copies of the gate voltage for 1 nA, times sqrt(W L), in V um. sigma_id is the relative standard deviation of their drain current at vgs_1n."]
    dict for {corner variants} $fits {
        lappend lines "$corner \{"
        dict for {name fit} $variants {
            set words {}
            foreach key [Order $fit] {
                set value [dict get $fit $key]
                if {[string is double -strict $value] && $key ni {w l}} {
                    set value [format %.4g $value]
                }
                lappend words $key $value
            }
            lappend lines "    $name \{$words\}"
        }
        lappend lines "\}"
    }
    file mkdir [file dirname $out]
    set part $out.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $out
}

# Read a fits file back
proc susize::fit::read {path} {
    return [susize::cell::read_dict $path "fits file" corners]
}
