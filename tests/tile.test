# Tiler tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout tile.tcl]
set scratch [makeDirectory tile-scratch]
set cells {cm_amp ota_sense ota_gain ota_out fold_bias cmult}
set netlists [lmap cell $cells {file join $root build cells $cell.spice}]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc built_plan {cell} {
    set subckts [tile::read_netlists $::netlists]
    tile::plan [tile::flatten $subckts $cell] [dict get $subckts $cell ports] $cell
}

set two_level [scratch_file two.spice [join {
    "* two levels"
    ".subckt inner A B VSS"
    "XM A B M VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2"
    "XN M B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2"
    ".ends"
    ".subckt outer P Q VDD VSS"
    "XI P Q VSS inner"
    "XP Q Q VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1"
    ".ends"
} \n]\n]

# Netlist reading
test read-missing {a netlist that is not there fails} -body {
    tile::read_netlists [file join $scratch none.spice]
} -returnCodes error -match glob -result {cannot read netlist *none.spice}

test read-garbled {a line that is neither an instance nor a subcircuit bound fails} -body {
    tile::read_netlists [scratch_file garbled.spice ".subckt a X\nR1 X 0 1k\n.ends\n"]
} -returnCodes error -match glob -result {*garbled.spice:2: cannot read line: R1 X 0 1k}

test read-unclosed {a subcircuit without .ends fails} -body {
    tile::read_netlists [scratch_file open.spice ".subckt a X\nXM X X X X sky130_fd_pr__nfet_01v8_lvt W=1 L=1\n"]
} -returnCodes error -match glob -result {*open.spice: a has no .ends}

# Flattening
test flatten-nets {inner nets take the instance's name and ports take the outer nets} -body {
    set subckts [tile::read_netlists $two_level]
    lmap element [tile::flatten $subckts outer] {
        list [dict get $element name] [dict get $element d] [dict get $element g] \
            [dict get $element s] [dict get $element b] [dict get $element w]
    }
} -result {{XI/XM P Q XI/M VSS 1000} {XI/XN XI/M Q VSS VSS 1000} {XP Q Q VDD VDD 2000}}

test flatten-kit-device {a kit device that the tiler does not draw fails} -body {
    set path [scratch_file res.spice ".subckt a X Y\nXR X Y sky130_fd_pr__res_xhigh_po_0p35 L=40\n.ends\n"]
    tile::flatten [tile::read_netlists $path] a
} -returnCodes error -result {XR: the tiler draws no sky130_fd_pr__res_xhigh_po_0p35}

test flatten-off-grid {a width off the 5 nm grid fails} -body {
    set path [scratch_file grid.spice ".subckt a X\nXM X X X X sky130_fd_pr__nfet_01v8_lvt W=1.0025 L=1\n.ends\n"]
    tile::flatten [tile::read_netlists $path] a
} -returnCodes error -result {XM W 1.0025 um is not on the 5 nm grid}

test flatten-ports {an instance with a node too few for its subcircuit fails} -body {
    set path [scratch_file ports.spice ".subckt a X Y\nXM X X Y Y sky130_fd_pr__nfet_01v8_lvt W=1 L=1\n.ends\n.subckt b P\nXA P a\n.ends\n"]
    tile::flatten [tile::read_netlists $path] b
} -returnCodes error -result {XA: a has 2 ports, the instance 1 nodes}

test flatten-garbled-width {a width that is not a number fails} -body {
    set path [scratch_file width.spice ".subckt a X\nXM X X X X sky130_fd_pr__nfet_01v8_lvt W=wide L=1\n.ends\n"]
    tile::flatten [tile::read_netlists $path] a
} -returnCodes error -result {XM W is not a number: wide}

# Fingers
test fingers-split {a 25.04 um device becomes three fingers of at most 10 um that add up to its width} -body {
    set fingers [tile::fingers [list [dict create kind mos name XM type nfet d D g G s VSS b VSS w 25040 l 20000]]]
    set widths [lmap finger $fingers {dict get $finger wf}]
    list $widths [tcl::mathop::+ {*}$widths] [lsort -unique [lmap finger $fingers {dict get $finger class}]]
} -result {{8345 8345 8350} 25040 psub}

test fingers-classes {an nfet on VSS sits on the substrate, one on another body in a pocket, and a pfet in an n-well} -body {
    lmap body {VSS S VDD} type {nfet nfet pfet} {
        dict get [lindex [tile::fingers [list [dict create kind mos name XM type $type \
            d D g G s S b $body w 1000 l 1000]]] 0] class
    }
} -result {psub pocket nwell}

test fingers-narrow {a device under the model's 0.42 um width fails} -body {
    tile::fingers [list [dict create kind mos name XM type nfet d D g G s S b VSS w 415 l 1000]]
} -returnCodes error -result {XM: W 0.415 um is under 0.42 um}

test fingers-short {a device under 0.5 um long fails, because its pins would crowd} -body {
    tile::fingers [list [dict create kind mos name XM type nfet d D g G s S b VSS w 1000 l 350]]
} -returnCodes error -result {XM: L 0.35 um must be at least 0.5 um, in 10 nm steps}

# Track assignment
test tracks-share {an interval that starts the track gap after another ends shares its track} -body {
    tile::tracks {{a 0 5000} {b 4000 9000} {c 5900 8000}}
} -result {a 0 b 1 c 0}

test tracks-just-past {an interval that starts 1 nm short of the track gap after another ends takes a new track} -body {
    tile::tracks {{a 0 5000} {c 5899 8000}}
} -result {a 0 c 1}

test tracks-order {the assignment does not depend on the order of the intervals} -body {
    list [tile::tracks {{b 4000 9000} {c 5900 8000} {a 0 5000}}] [tile::tracks {{c 5900 8000} {a 0 5000} {b 4000 9000}}]
} -result {{a 0 b 1 c 0} {a 0 b 1 c 0}}

test tracks-reversed {an interval that ends before it starts fails} -body {
    tile::tracks {{a 5000 0}}
} -returnCodes error -result {net a: interval ends before it starts}

test tracks-twice {a net with two intervals in one channel fails} -body {
    tile::tracks {{a 0 1000} {a 3000 4000}}
} -returnCodes error -result {net a has two intervals in one channel}

# Plans of the built cells
test plan-pins {every row of every cell keeps its pins at least the stub pitch apart} -body {
    set least {}
    foreach cell $cells {
        set gap 1e9
        foreach row [dict get [built_plan $cell] rows] {
            set xs [lmap pin [dict get $row pins] {lindex $pin 0}]
            for {set index 1} {$index < [llength $xs]} {incr index} {
                set gap [expr {min($gap, [lindex $xs $index] - [lindex $xs $index-1])}]
            }
        }
        lappend least [expr {$gap >= $tile::pin_pitch}]
    }
    set least
} -result {1 1 1 1 1 1}

test plan-dummies {every well group in every row of the multiplier starts and ends with a dummy gate on its body, which has no pins} -body {
    set bad 0
    set groups 0
    foreach row [dict get [built_plan cmult] rows] {
        foreach group [dict get $row groups] {
            incr groups
            set body [dict get $group body]
            foreach finger [list [lindex [dict get $group fingers] 0] [lindex [dict get $group fingers] end]] {
                if {[dict get $finger name] ne "dummy" || [dict get $finger b] ne $body
                        || [llength [dict get $finger pins]]} {
                    incr bad
                }
            }
        }
    }
    list [expr {$groups > 10}] $bad
} -result {1 0}

test plan-sizes {a width changed in the schematic reaches the fingers without a change of code} -body {
    set subckts [tile::read_netlists $netlists]
    set widths {}
    foreach width {1 2.5} {
        set lines [dict get $subckts cm_amp lines]
        set index [lsearch -index 0 $lines XT]
        lset lines $index [lmap word [lindex $lines $index] {regsub {^W=.*} $word W=$width}]
        dict set subckts cm_amp lines $lines
        foreach finger [tile::fingers [tile::flatten $subckts cm_amp]] {
            if {[dict get $finger name] eq "XT"} {
                lappend widths [dict get $finger wf]
            }
        }
    }
    set widths
} -result {1000 2500}

test plan-multiplier {the multiplier's plan holds all 75 MIM units, puts VSS first on the right and the top plate last, and gives every port a spine} -body {
    set plan [built_plan cmult]
    set capacity 0
    foreach row [dict get $plan rows] {
        if {[dict get $row levels height] >= $tile::mim_row_least} {
            incr capacity [tile::mim_fit [dict get $row length]]
        }
    }
    set right {}
    dict for {net x} [dict get $plan spines] {
        if {$x > 0} {
            lappend right [list $net $x]
        }
    }
    set right [lsort -integer -index 1 $right]
    set spines [dict keys [dict get $plan spines]]
    list [dict get $plan units] [expr {$capacity >= 75}] [lindex $right 0 0] [lindex $right end 0] \
        [llength [lmap port [dict get $plan ports] {if {$port in $spines} {set port} continue}]]
} -result {75 1 VSS X 7}

test plan-single-pin {a net with one pin and no port fails} -body {
    set path [scratch_file single.spice ".subckt a X VSS\nXM X X N VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1\n.ends\n"]
    set subckts [tile::read_netlists $path]
    tile::plan [tile::flatten $subckts a] [dict get $subckts a ports] a
} -returnCodes error -result {net N has a single pin}

# The Magic driver
proc assemble {cell netlists out} {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {
        exec env CELL=$cell NETLISTS=$netlists OUT=$out \
            magic -dnull -noconsole -rcfile $magicrc [file join layout assemble.tcl] \
            </dev/null 2>@1
    } output]
    return [list $status $output]
}

test assemble-cell {Magic draws the common-mode amplifier with its six ports labelled} -body {
    cd $root
    set out [file join $scratch mag cm_amp.mag]
    lassign [assemble cm_amp [lindex $netlists 0] $out] status output
    puts [lindex [regexp -inline -line {^assemble: .*$} $output] 0]
    set handle [open $out]
    set text [read $handle]
    close $handle
    list $status [regexp -all -line {^port } $text]
} -result {0 6}

test assemble-garbled {Magic exits non-zero on a netlist it cannot read} -body {
    cd $root
    set path [scratch_file bad.spice ".subckt cm_amp A B OUT VDD VSS NB\nQ1 A B OUT npn\n.ends\n"]
    lassign [assemble cm_amp $path [file join $scratch mag bad.mag]] status output
    list $status [regexp {cannot read line: Q1} $output]
} -result {1 1}

test shield-under-tracks {Magic finds metal1 under the middle of every track of the second OTA's outputs, and none under its tail node's tracks} -body {
    cd $root
    set out [file join $scratch shield ota_gain.mag]
    lassign [assemble ota_gain [lrange $netlists 0 2] $out] status output
    set plan [built_plan ota_gain]
    set points {}
    foreach row [dict get $plan rows] {
        set channel [dict get $row channel]
        foreach interval [dict get $channel intervals] {
            lassign $interval net x0 x1
            if {$net in {OUTP OUTN S}} {
                set y [tile::track_y $channel [dict get $channel tracks $net]]
                lappend points $net [expr {($x0 + $x1) / 2000.0}] [expr {$y / 1000.0}]
            }
        }
    }
    set script [file join $scratch shield probe.tcl]
    set handle [open $script w]
    puts $handle "addpath [file dirname $out]"
    puts $handle "load ota_gain -silent"
    puts $handle "foreach {net x y} [list $points] {"
    puts $handle "    box \${x}um \${y}um \[expr {\$x + 0.01}\]um \[expr {\$y + 0.01}\]um"
    puts $handle "    select area"
    puts $handle "    puts \"probe \$net \[expr {\"metal1\" in \[lindex \[what -list\] 0\]}\]\""
    puts $handle "}"
    puts $handle "exit 0"
    close $handle
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set probed [exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1]
    set found {}
    foreach {- net under} [regexp -all -inline -line {^probe (\S+) (\d)$} $probed] {
        dict lappend found $net $under
    }
    list $status [lsort -unique [dict get $found OUTP]] [lsort -unique [dict get $found OUTN]] \
        [lsort -unique [dict get $found S]] [expr {[llength [dict get $found S]] > 0}]
} -result {0 1 1 0 1}

test cap-short-applies {the cap_short patch applies to a copy of the tiler, which still draws the multiplier} -body {
    set copy [file join $scratch cap_short]
    file delete -force $copy
    file mkdir [file join $copy layout] [file join $copy mag]
    foreach name {tile.tcl assemble.tcl} {
        file copy [file join $root layout $name] [file join $copy layout $name]
    }
    file copy [file join $root build mag mim_unit.mag] [file join $copy mag mim_unit.mag]
    exec patch -p1 -d $copy -i [file join $root tests faults cap_short.patch] >@stdout 2>@1
    cd $copy
    lassign [assemble cmult $netlists [file join $copy mag cmult.mag]] status output
    cd $root
    set handle [open [file join $copy layout tile.tcl]]
    set text [read $handle]
    close $handle
    list $status [regexp {rect metal4 \[expr \{\$x \+ 9000\}\]} $text]
} -result {0 1}

cleanupTests
