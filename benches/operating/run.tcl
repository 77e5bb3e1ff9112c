# Multiplier operating point at every corner

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root susize lib]
package require susize::operating
package require susize::spec

proc usage {} {
    puts stderr "usage: tclsh benches/operating/run.tcl ?--sizes FILE? ?--bias FILE? ?--cells DIR? ?--out DIR? ?--workers N?"
    exit 2
}

# Parse the options over their defaults
set options {sizes designs/cmult/sizes.tcl bias designs/cmult/bias.tcl cells build/cells out build/operating workers {}}
if {$argc % 2} {
    usage
}
foreach {flag value} $argv {
    set key [string range $flag 2 end]
    if {![string match --* $flag] || ![dict exists $options $key]} {
        usage
    }
    if {$key in {sizes bias cells out}} {
        set value [file normalize $value]
    }
    dict set options $key $value
}
cd $root

# Report progress as the corners finish
proc progress {done total name result} {
    puts "operating $done/$total $name[expr {$result eq "ok" ? "" : " FAILED: $result"}]"
    flush stdout
}

# Format a figure with two decimals, without a sign on zero
proc figure {value} {
    set text [format %.2f $value]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# Print rows as columns, those at the indices left left-aligned
proc columns {rows left} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach cell $row {
            set width [string length $cell]
            if {$index >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set left [lmap index $left {expr {$index eq "end" ? [llength $widths] - 1 : $index}}]
    foreach row $rows {
        set line {}
        set index 0
        foreach cell $row width $widths {
            set align [expr {$index in $left ? "-" : ""}]
            lappend line [format "%${align}${width}s" $cell]
            incr index
        }
        puts [string trimright [join $line "  "]]
    }
}

proc main {options} {
    set start [clock milliseconds]
    set workers [dict get $options workers]
    if {$workers eq ""} {
        # Clear OMP_NUM_THREADS first, which nproc obeys and the ngspice pool
        # sets to 1, so that a bench started from a test still counts the cores
        unset -nocomplain ::env(OMP_NUM_THREADS)
        if {[catch {exec nproc} workers] || ![string is integer -strict $workers]} {
            error "nproc did not give a processor count; give --workers"
        }
    }

    # Read the corners, bias sets, points, probes and cells
    set spec [susize::spec::read signoff/lowpass.limits.toml]
    set corners [susize::spec::corners $spec]
    set library [susize::spice::library [dict get $spec kit]]
    set bias [susize::operating::read_bias [dict get $options bias]]
    set swing [susize::operating::read_swing designs/cmult/targets.tcl]
    set points [susize::operating::points [dict get $bias settings] $swing]
    set probes [susize::operating::read_probes designs/cmult/probes.tcl]
    set stacks [dict keys [dict get $probes stacks]]
    set folder [dict get $options cells]
    set cells [susize::operating::cells $folder cmult]
    set run_folder [dict get $options out]
    file delete -force [file join $run_folder run] [file join $run_folder check]
    susize::operating::check_cells $folder $cells [dict get $options sizes] cells [file join $run_folder check]

    # Queue one session a corner
    set handle [open benches/operating/op.sp]
    set template [read $handle]
    close $handle
    set jobs {}
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend names $name
        set header [susize::operating::header $corner $library $folder $cells \
            [dict get $bias resistance] $points [dict get $probes nodeset]]
        lappend jobs [dict create name $name dir [file join $run_folder run $name] \
            deck [susize::operating::deck $template $header cmult $probes $points]]
    }
    set results [susize::spice::pool $jobs $workers progress]

    # Read and judge every corner
    set collected [susize::operating::collect [file join $run_folder run] $names $stacks $points]
    set failures [dict get $collected failures]
    foreach name $names {
        if {[dict get $results $name] ne "ok" && [dict exists $collected runs $name]} {
            lappend failures "$name: [dict get $results $name]"
        }
    }
    set verdict [susize::operating::verdict [dict get $collected runs] $corners $stacks $points]
    lappend failures {*}[dict get $verdict failures]
    set rows [dict get $verdict rows]

    # Print the table of points
    set table [list [concat {Corner Setting {REF mV} {UT mV} {P1 mV} {N1 mV} {P1-N1 UT} {N2 mV} {P2 mV} {N2-P2 UT}\
        {X-REF mV} {VDD nA}} $stacks {Least Where}]]
    foreach row $rows {
        set ut [dict get $row ut]
        set figures [dict get $row figures]
        set cells_of_row [list [dict get $row corner] [dict get $row setting] \
            [figure [expr {[dict get $row shift] * 1e3}]] [figure [expr {$ut * 1e3}]]]
        foreach {name scale} [list p1 1e3 n1 1e3 stage1 [expr {1 / $ut}] n2 1e3 p2 1e3 stage2 [expr {1 / $ut}] \
                x_ref 1e3 supply 1e9] {
            lappend cells_of_row [figure [expr {[dict get $figures $name] * $scale}]]
        }
        foreach stack $stacks {
            lappend cells_of_row [figure [expr {[dict get $figures stack_$stack] / $ut}]]
        }
        lassign [dict get $row least] where margin
        lappend cells_of_row [figure $margin] $where
        lappend table $cells_of_row
    }
    puts ""
    puts "Sizes [dict get $options sizes], bias [dict get $options bias], cells $folder"
    puts "Stage differences, stacks and the least stack of the point in UT, X less REF in mV and the VDD\
current in nA. Judged: P1-N1 and N2-P2 within ±2 UT, every stack at 4 UT or more."
    puts ""
    columns $table {0 1 end}
    puts ""

    # Print each stack's least point
    if {[llength $rows] > 0} {
        set table [list {Stack Corner Setting {REF mV} {Least UT}}]
        dict for {stack least} [susize::operating::least_stacks $rows $stacks] {
            lassign $least margin corner setting shift
            lappend table [list $stack $corner $setting [figure [expr {$shift * 1e3}]] [figure $margin]]
        }
        puts "Least point of each stack"
        puts ""
        columns $table {0 1 2}
        puts ""
    }

    # Report the failures and the verdict
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set count [llength $rows]
    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts "operating: $failure"
        }
        puts "operating: FAIL, [llength $failures] failures in $count operating points of\
[llength $names] corners, [format %.0f $seconds] s with $workers workers"
        return 1
    }
    puts "operating: PASS, $count operating points of [llength $names] corners,\
[format %.0f $seconds] s with $workers workers"
    return 0
}

if {[catch {main $options} status]} {
    puts stderr "operating: $status"
    exit 1
}
exit $status
