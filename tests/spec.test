# Limits-file reader tests

package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root susize lib]
package require susize::spec
set cases [file join $root tests cases spec]
set lowpass [file join $root signoff lowpass.limits.toml]
set cdac [file join $root signoff cdac.limits.toml]
set susize [file join $root susize bin susize]

# Compare lists element by element, so that results can span lines
customMatch list {apply {{expected actual} {expr {[list {*}$expected] eq [list {*}$actual]}}}}

# Read a case file's corners, so that read and corners errors both surface
proc case_corners {name} {
    susize::spec::corners [susize::spec::read [file join $::cases $name]]
}

# Return one row of an array of tables by its name
proc row {spec array name} {
    foreach table [dict get $spec $array] {
        if {[dict get $table name] eq $name} {
            return $table
        }
    }
    error "no $array row $name"
}

# Reduce corners to name, process, temp and vdd
proc corner_table {corners} {
    set rows {}
    foreach corner $corners {
        lappend rows [dict values [dict filter $corner key name process temp vdd]]
    }
    return $rows
}

# Locked files
test lowpass-corners {the lowpass file gives its 21 corners in file order} -body {
    corner_table [susize::spec::corners [susize::spec::read $lowpass]]
} -result {
    {tt_027C_0v80 tt 27 0.8}
    {tt_n40C_0v72 tt -40 0.72}
    {tt_n40C_0v88 tt -40 0.88}
    {tt_085C_0v72 tt 85 0.72}
    {tt_085C_0v88 tt 85 0.88}
    {ss_n40C_0v72 ss -40 0.72}
    {ss_n40C_0v88 ss -40 0.88}
    {ss_085C_0v72 ss 85 0.72}
    {ss_085C_0v88 ss 85 0.88}
    {ff_n40C_0v72 ff -40 0.72}
    {ff_n40C_0v88 ff -40 0.88}
    {ff_085C_0v72 ff 85 0.72}
    {ff_085C_0v88 ff 85 0.88}
    {sf_n40C_0v72 sf -40 0.72}
    {sf_n40C_0v88 sf -40 0.88}
    {sf_085C_0v72 sf 85 0.72}
    {sf_085C_0v88 sf 85 0.88}
    {fs_n40C_0v72 fs -40 0.72}
    {fs_n40C_0v88 fs -40 0.88}
    {fs_085C_0v72 fs 85 0.72}
    {fs_085C_0v88 fs 85 0.88}
} -match list

test lowpass-corner-keys {a corner holds exactly name, process, temp and vdd} -body {
    lindex [susize::spec::corners [susize::spec::read $lowpass]] 0
} -result {name tt_027C_0v80 process tt temp 27 vdd 0.8}

test cdac-corners {the cdac file gives its 4 corners in file order} -body {
    corner_table [susize::spec::corners [susize::spec::read $cdac]]
} -result {
    {tt_027C_0v80 tt 27 0.8}
    {ss_n40C_0v72 ss -40 0.72}
    {ff_085C_0v72 ff 85 0.72}
    {ff_085C_0v88 ff 85 0.88}
} -match list

test lowpass-top {the lowpass file gives its top-level keys and 23 spec rows} -body {
    set spec [susize::spec::read $lowpass]
    list [dict get $spec kind] [dict get $spec kit] [llength [dict get $spec corner]] \
        [llength [dict get $spec spec]] [susize::spec::keys $spec]
} -result {analog sky130 21 23 {kind kit corner spec}}

test lowpass-limits {spec rows keep their figure and limits} -body {
    set spec [susize::spec::read $lowpass]
    set found {}
    foreach name {k_prediction noise_prediction fc_lowest fc_highest area} {
        set table [row $spec spec $name]
        lappend found [list $name [dict get $table figure] \
            [expr {[dict exists $table min] ? [dict get $table min] : "-"}] \
            [expr {[dict exists $table max] ? [dict get $table max] : "-"}]]
    }
    set found
} -result {
    {k_prediction proof.k_ratio 0.666667 1.5}
    {noise_prediction proof.noise_error_db -3 3}
    {fc_lowest tune.fc_lowest_hz - 2}
    {fc_highest tune.fc_highest_hz 40 -}
    {area lowpass.area_um2 - 40000}
} -match list

test lowpass-mismatch-row {a mismatch row keeps its samples, corners array and types} -body {
    set table [row [susize::spec::read $lowpass] spec fc_lowest_mismatch]
    list [dict get $table cell] [dict get $table samples] [dict get $table corners] \
        [susize::spec::type $table corners] [susize::spec::type $table max] \
        [susize::spec::where $table] [susize::spec::where $table corners]
} -result [list lowpass 40 {tt_027C_0v80 ss_n40C_0v72 ff_085C_0v72} array integer \
    $lowpass:171 $lowpass:178]

test lowpass-stretch-row {a stretch row keeps its flag and statistic} -body {
    set spec [susize::spec::read $lowpass]
    set table [row $spec spec fc_spread]
    list [dict get $table stretch] [susize::spec::type $table stretch] \
        [dict get $table statistic] [dict get $table max] \
        [dict exists [row $spec spec supply_current] stretch] \
        [dict get [row $spec spec supply_current_stretch] stretch]
} -result {true boolean sigma/mean 0.1 0 true}

test lowpass-single-corner {a row may name one corner} -body {
    set table [row [susize::spec::read $lowpass] spec model_agreement]
    list [dict get $table corners] [dict get $table reason]
} -result {tt_027C_0v80 {the Verilog-A model is a typical-corner hand-over view}}

test lowpass-corner-line {a corner keeps the line of its header} -body {
    set spec [susize::spec::read $lowpass]
    list [susize::spec::where [lindex [dict get $spec corner] 0]] \
        [susize::spec::where [lindex [dict get $spec corner] end]]
} -result [list $lowpass:7 $lowpass:128]

# Accepted forms
test values-forms {strings, numbers, booleans and arrays read as written} -body {
    set spec [susize::spec::read [file join $cases values.toml]]
    list [dict get $spec kind] [dict get $spec note] [dict get $spec empty] \
        [dict get $spec mixed] [dict get $spec @ types mixed] [dict get $spec vars top]
} -result [list analog "a # inside, a \"quote\", a tab\tand \u00b5" {} \
    {-40 +85 2.5e-1 1E3 true x} {array integer integer float float boolean string} lowpass]

test values-corner {a corner keeps res and cap and a fractional temperature} -body {
    case_corners values.toml
} -result {{name ss_n40C_0v72 process ss temp -40.5 vdd 0.72 res high cap low}}

test values-zero {a zero reads as an integer, with or without its sign, and 0.1 as a float} -body {
    set spec [susize::spec::read [file join $cases zero.toml]]
    set found {}
    foreach key {zero signed_zero tenth} {
        lappend found [dict get $spec $key] [susize::spec::type $spec $key]
    }
    set found
} -result {0 integer -0 integer 0.1 float}

test values-float-digits {a float reads whatever its leading digit} -body {
    set spec [susize::spec::read [file join $cases float_digits.toml]]
    list [dict get $spec floats] [dict get $spec @ types floats]
} -result {{0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5} {array float float float float float float float float float float}}

test values-compact-array {arrays read without blanks after their commas, a trailing comma included} -body {
    set table [lindex [dict get [susize::spec::read [file join $cases compact_array.toml]] spec] 0]
    list [dict get $table corners] [dict get $table @ types corners] \
        [dict get $table at] [dict get $table @ types at]
} -result {{tt_027C_0v80 ss_n40C_0v72 ff_085C_0v72} {array string string string} {0.72 0.88} {array float float}}

# Corner errors
test corner-no-vdd {a corner without vdd names its header line} -body {
    case_corners novdd.toml
} -returnCodes error -result "$cases/novdd.toml:9: corner ss_n40C_0v72 has no vdd"

test corner-vdd-string {a supply in quotes fails} -body {
    case_corners vdd_string.toml
} -returnCodes error -result "$cases/vdd_string.toml:3: corner tt_027C_0v80: vdd must be a number, not the string \"0.8\""

test corner-temp-word {a bare word for a temperature fails} -body {
    case_corners temp_word.toml
} -returnCodes error -result "$cases/temp_word.toml:7: value hot is not a quoted string, a number, a boolean or an array"

test corner-temp-boolean {a boolean for a temperature fails} -body {
    case_corners temp_boolean.toml
} -returnCodes error -result "$cases/temp_boolean.toml:3: corner tt_027C_0v80: temp must be a number, not the boolean true"

test corner-name-number {a number for a name fails} -body {
    case_corners name_number.toml
} -returnCodes error -result "$cases/name_number.toml:3: corner 27: name must be a string, not the number 27"

test corner-res-number {a number for a resistor corner fails} -body {
    case_corners res_number.toml
} -returnCodes error -result "$cases/res_number.toml:3: corner tt_027C_0v80: res must be a string, not the number 1"

test corner-process {a process outside tt ss ff sf fs fails} -body {
    case_corners process_unknown.toml
} -returnCodes error -result "$cases/process_unknown.toml:3: corner typ_027C_0v80: process typical is not one of tt ss ff sf fs"

test corner-vdd-negative {a supply below zero fails} -body {
    case_corners vdd_negative.toml
} -returnCodes error -result "$cases/vdd_negative.toml:3: corner tt_027C_n0v80: vdd -0.8 is not positive"

test corner-duplicate {two corners under one name fail} -body {
    case_corners duplicate_corner.toml
} -returnCodes error -result "$cases/duplicate_corner.toml:9: corner tt_027C_0v80 is already defined at line 3"

test corner-none {a file without corners fails} -body {
    case_corners nocorner.toml
} -returnCodes error -result "$cases/nocorner.toml: no \[\[corner\]\] table"

test corner-scalar {a corner written as a key fails} -body {
    case_corners corner_scalar.toml
} -returnCodes error -result "$cases/corner_scalar.toml:4: corner must be written as \[\[corner\]\] tables"

# File errors
test file-missing {a missing file fails} -body {
    susize::spec::read [file join $cases nosuchfile.toml]
} -returnCodes error -result "$cases/nosuchfile.toml: no such file"

test file-directory {a folder in place of a file fails} -body {
    susize::spec::read $cases
} -returnCodes error -result "$cases: not a readable file"

# Syntax errors
foreach {name file message} {
    garbled garbled.toml
        {6: not a key, a table header or a comment: %% vdd at 0.8 %%}
    inline-table inline_table.toml
        {8: inline tables are not read}
    dotted-key dotted_key.toml
        {8: dotted keys are not read: params.vddio = 3.0}
    dotted-header dotted_header.toml
        {9: dotted table names are not read: [corner.params]}
    quoted-key quoted_key.toml
        {4: quoted keys are not read: "name" = "tt_027C_0v80"}
    multiline-string multiline_string.toml
        {7: multi-line strings are not read}
    literal-string literal_string.toml
        {4: literal strings are not read, use double quotes}
    duplicate-key duplicate_key.toml
        {8: duplicate key vdd (first at line 6)}
    table-twice table_twice.toml
        {6: vars is already defined as [vars] at line 3}
    table-clash table_clash.toml
        {9: corner is already defined as [[corner]] at line 3}
    unterminated-string unterminated_string.toml
        {4: unterminated string}
    bad-escape bad_escape.toml
        {7: bad escape \uVrms in a string}
    unterminated-array unterminated_array.toml
        {7: unterminated array, arrays must close on their own line}
    nested-array nested_array.toml
        {6: arrays inside arrays are not read}
    no-value no_value.toml
        {6: key vdd has no value}
    text-after text_after.toml
        {6: text after the value of vdd: V}
    leading-zero leading_zero.toml
        {7: number 027 has a leading zero}
    bare-fraction bare_fraction.toml
        {6: value .8 is not a quoted string, a number, a boolean or an array}
} {
    test syntax-$name "$file fails at its line" -body {
        susize::spec::read [file join $cases $file]
    } -returnCodes error -result "$cases/$file:$message"
}

# Command line
test command-lowpass {susize corners prints a header and 21 corners} -body {
    set lines [split [string trimright [exec tclsh $susize corners $lowpass] \n] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result [list 22 \
    [format "%-14s %-7s %8s %7s" corner process temp_C vdd_V] \
    [format "%-14s %-7s %8s %7s" tt_027C_0v80 tt 27 0.8] \
    [format "%-14s %-7s %8s %7s" fs_085C_0v88 fs 85 0.88]]

test command-garbled {susize corners on a garbled file exits 1 naming file and line} -body {
    set code [catch {exec tclsh $susize corners [file join $cases garbled.toml] 2>@1} output options]
    lassign [dict get $options -errorcode] kind process status
    list $code $kind $status [lindex [split $output \n] 0]
} -result [list 1 CHILDSTATUS 1 \
    "susize: $cases/garbled.toml:6: not a key, a table header or a comment: %% vdd at 0.8 %%"]

cleanupTests
