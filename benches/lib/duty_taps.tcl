namespace eval duty {}

# high time over period, averaged over the whole cycles that start at or after start
proc duty::mean_duty {times values level start} {
    set rises {}
    set falls {}
    foreach edge {rise fall} {
        foreach t [measure::crossings $times $values $level $edge] {
            if {$t >= $start} {
                lappend [expr {$edge eq "rise" ? "rises" : "falls"}] $t
            }
        }
    }
    if {[llength $rises] < 2} {
        error "duty: fewer than two rising edges after $start"
    }
    set sum 0.0
    set count 0
    foreach first [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall ""
        foreach t $falls {
            if {$t > $first && $t < $next} {
                set fall $t
                break
            }
        }
        if {$fall eq ""} {
            error "duty: no falling edge between [format %.4g $first] and [format %.4g $next]"
        }
        set sum [expr {$sum + ($fall - $first) / ($next - $first)}]
        incr count
    }
    return [expr {100.0 * $sum / $count}]
}

# lowest and highest of a tap name to duty dict, with the taps that set them
proc duty::extremes {duties} {
    if {[dict size $duties] == 0} {
        error "duty: no tap duty to compare"
    }
    set low ""
    set high ""
    dict for {tap value} $duties {
        if {![string is double -strict $value]} {
            error "duty: $tap has no number ($value)"
        }
        if {$low eq "" || $value < [dict get $duties $low]} {
            set low $tap
        }
        if {$high eq "" || $value > [dict get $duties $high]} {
            set high $tap
        }
    }
    return [list $low [dict get $duties $low] $high [dict get $duties $high]]
}
