# Hand-written filter sweep
# Writes good/filter-lowest.raw: the impedances at X of two ideal multiplied
# capacitors, C (1 + k) for C2's and 2 C (1 + k) for C1's, each with the
# bench's DC-path resistance R across it, over the proof bench's band at 50
# points a decade. Run it as tclsh tests/cases/proof/filter_sweep.tcl.

set resistance 20e6
set capacitance 15e-12
set k 90
set path [file join [file dirname [file normalize [info script]]] good filter-lowest.raw]

# Take each impedance as 1/(1/R + j omega C_eq)
set rows {}
for {set index 0} {$index <= 300} {incr index} {
    set frequency [expr {0.01 * 10 ** ($index / 50.0)}]
    set point [list $frequency]
    foreach scale {2 1} {
        set conductance [expr {1.0 / $resistance}]
        set susceptance [expr {2 * acos(-1) * $frequency * $scale * $capacitance * (1 + $k)}]
        set magnitude [expr {$conductance * $conductance + $susceptance * $susceptance}]
        lappend point [expr {$conductance / $magnitude}] [expr {-$susceptance / $magnitude}]
    }
    lappend rows $point
}

# Write them as ngspice writes an ASCII plot
set handle [open $path w]
puts $handle "Title: hand-written proof case, ideal multiplied capacitors of k 90 on 15 pF and 30 pF across 20 Mohm"
puts $handle "Command: tclsh tests/cases/proof/filter_sweep.tcl"
puts $handle "Plotname: unknown"
puts $handle "Flags: real"
puts $handle "No. Variables: 5"
puts $handle "No. Points: [llength $rows]"
puts $handle "Variables:"
set number 0
foreach name {frequency v(z1_real) v(z1_imag) v(z2_real) v(z2_imag)} {
    puts $handle "\t$number\t$name\t[expr {$number == 0 ? "frequency" : "voltage"}]"
    incr number
}
puts $handle "Values:"
set index 0
foreach row $rows {
    puts $handle " $index\t[format %.15e [lindex $row 0]]"
    foreach value [lrange $row 1 end] {
        puts $handle "\t[format %.15e $value]"
    }
    puts $handle ""
    incr index
}
close $handle
puts "wrote $path"
