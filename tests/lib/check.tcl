# small assertion set for the Tcl tests; each test file ends with check::finish

namespace eval check {
    variable passed 0
    variable failed 0
    variable file [file tail [info script]]
}

proc check::fail {name message} {
    variable failed
    puts "FAIL $name: $message"
    incr failed
}

proc check::equal {name got expected} {
    variable passed
    if {$got ne $expected} {
        check::fail $name "got '$got', expected '$expected'"
    } else {
        incr passed
    }
}

proc check::near {name got expected tolerance} {
    variable passed
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
        check::fail $name "got $got, expected $expected within $tolerance"
    } else {
        incr passed
    }
}

# the script must raise an error whose message matches the pattern
proc check::fails {name script pattern} {
    variable passed
    if {[catch {uplevel 1 $script} message]} {
        if {[regexp -- $pattern $message]} {
            incr passed
        } else {
            check::fail $name "failed with '$message', expected '$pattern'"
        }
    } else {
        check::fail $name "returned '$message' instead of failing"
    }
}

proc check::finish {} {
    variable passed
    variable failed
    puts "[file tail $::argv0]: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
