# Cell templates and size dicts

package provide susize::cell 0.1

namespace eval susize::cell {
    namespace export read_dict read_sizes fill write
}

# Read a Tcl dict written with comment lines, naming what is read in errors
proc susize::cell::read_dict {path what shape} {
    if {![file readable $path]} {
        error "$path: no such $what"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set body {}
    foreach line [split $text \n] {
        if {![string match {#*} [string trimleft $line]]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        error "$path: not a dict of $shape"
    }
    return $body
}

# Read a sizes file: one dict of cell name to size dict
proc susize::cell::read_sizes {path} {
    set body [read_dict $path "sizes file" "cell name to sizes"]
    dict for {cell sizes} $body {
        if {[catch {dict size $sizes}] || ![dict exists $sizes leaf]} {
            error "$path: cell $cell has no leaf entry or its sizes are not a dict"
        }
    }
    return $body
}

# Fill every {key} of a template from the dict; an unknown key fails
proc susize::cell::fill {template sizes} {
    set out {}
    set rest $template
    while {[regexp -indices {\{([A-Za-z_][A-Za-z0-9_]*)\}} $rest whole name]} {
        set key [string range $rest {*}$name]
        if {![dict exists $sizes $key]} {
            error "template key {$key} has no value in the sizes"
        }
        append out [string range $rest 0 [expr {[lindex $whole 0] - 1}]]
        append out [dict get $sizes $key]
        set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
    }
    append out $rest
    if {[regexp {[{}]} $out]} {
        error "template has a brace that is not a {key}"
    }
    return $out
}

# Write build/cells/CELL.spice from the leaf's template
proc susize::cell::write {cell sizes_path template_dir out} {
    set all [read_sizes $sizes_path]
    if {![dict exists $all $cell]} {
        error "$sizes_path: no sizes for cell $cell"
    }
    set sizes [dict merge [dict get $all $cell] [list cell $cell]]
    set template [file join $template_dir [dict get $sizes leaf].spice]
    if {![file readable $template]} {
        error "$template: no such template"
    }
    set handle [open $template]
    set text [read $handle]
    close $handle

    # Replace the template's title with the generator line
    set lines [split $text \n]
    if {![string match {\**} [lindex $lines 0]]} {
        error "$template: the first line must be a title comment"
    }
    set title "* $cell, written by susize cell from $template"
    set body [fill [join [lrange $lines 1 end] \n] $sizes]

    file mkdir [file dirname $out]
    set temporary $out.part
    set handle [open $temporary w]
    puts -nonewline $handle "$title\n$body"
    close $handle
    file rename -force $temporary $out
}
