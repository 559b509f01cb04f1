# Step and DNL figures from the output edge of each code. edges holds 64 times (s), one for
# each code 0..63 in order, each taken from the ph1 edge of the same period; period is T (s).
# Each edge is reduced modulo T, and step c runs from code c to code c+1, the last from 63 back
# to 0 (the wrap), so an offset common to every code cancels. Each step is folded into
# (-T/2, T/2]. DNL of a step is step/LSB - 1 with LSB = T/64, and dnl_max_lsb is the worst
# magnitude over all 64 steps. monotonic is 1 when every step is positive.
proc pi_linearity {edges period} {
    if {![string is double -strict $period] || !($period > 0) || $period == Inf} {
        error "pi_linearity: period must be a positive number, got '$period'"
    }
    if {[llength $edges] != 64} {
        error "pi_linearity: need 64 edges, got [llength $edges]"
    }
    set phases {}
    foreach edge $edges {
        if {![string is double -strict $edge] || $edge != $edge || abs($edge) == Inf} {
            error "pi_linearity: edge '$edge' is not a number"
        }
        set phase [expr {fmod($edge, $period)}]
        if {$phase < 0} {
            set phase [expr {$phase + $period}]
        }
        lappend phases $phase
    }

    set lsb [expr {$period / 64.0}]
    set steps {}
    set monotonic 1
    set dnl_max 0.0
    for {set code 0} {$code < 64} {incr code} {
        set next [expr {($code + 1) % 64}]
        set step [expr {[lindex $phases $next] - [lindex $phases $code]}]
        if {$step > $period / 2.0} {
            set step [expr {$step - $period}]
        } elseif {$step <= -$period / 2.0} {
            set step [expr {$step + $period}]
        }
        if {!($step > 0)} {
            set monotonic 0
        }
        set dnl [expr {abs($step / $lsb - 1.0)}]
        if {$dnl > $dnl_max} {
            set dnl_max $dnl
        }
        lappend steps $step
    }
    return [dict create monotonic $monotonic dnl_max_lsb $dnl_max steps $steps]
}
