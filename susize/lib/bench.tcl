# Bench command helpers

package provide susize::bench 0.1

namespace eval susize::bench {
    namespace export handed options
}

# Return a variable of signoff's environment, which must be set
proc susize::bench::handed {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set; signoff sets it when it runs this bench"
    }
    return $::env(SIGNOFF_$name)
}

# Parse --key value pairs over the defaults; an odd list or an unknown key
# fails with the usage line
proc susize::bench::options {arguments defaults usage} {
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options $defaults
    foreach {flag value} $arguments {
        set key [string range $flag 2 end]
        if {![string match --* $flag] || ![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    return $options
}
