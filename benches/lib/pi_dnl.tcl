# Step and DNL figures from the output edge of each code. edges holds 64 times (s), one for
# each code 0..63 in order, each taken from the ph1 edge of the same period; period is T (s).
# A 65th time is code 0 read again after code 63, and the wrap step then runs to it. Each edge
# is reduced modulo T, and step c runs from code c to code c+1, the last from 63 back to 0 (the
# wrap), so an offset common to every code cancels. Each step is folded into
# (-T/2, T/2]. DNL of a step is step/LSB - 1 with LSB = T/64, and dnl_max_lsb is the worst
# magnitude over all 64 steps. monotonic is 1 when every step is positive.
proc pi_linearity {edges period} {
    if {![string is double -strict $period] || !($period > 0) || $period == Inf} {
        error "pi_linearity: period must be a positive number, got '$period'"
    }
    if {[llength $edges] != 64 && [llength $edges] != 65} {
        error "pi_linearity: need 64 edges, or 65 with code 0 again, got [llength $edges]"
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
        set next [expr {$code + 1 < [llength $phases] ? $code + 1 : 0}]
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

# Edges from the bench log. Each code window prints a line
# "pi_edge INDEX WINDOW PH1 RISE RISE_INTERVAL FALL FALL_INTERVAL": the time from which the ph1
# rising edge is sought, that edge, and for each clk_pi edge sense the delay of its first edge
# after ph1 and the interval from the same edge one period earlier, or -1 where the bench found
# none. An edge is present when its delay lies in (0, 1.125 T] and its interval within T/4 of T,
# so a skipped pulse reads as missing (an interval of zero is one edge found from both starts).
# The ph1 edge must lie within half a period after the window's start, a delay other than -1
# must be positive, and an interval other than -1 must not be negative. Returns rises and falls
# (delays in s, -1 where missing) and missing, the number of windows that lack a rise or a fall.
proc pi_read_edges {text windows period} {
    if {![string is double -strict $period] || !($period > 0) || $period == Inf} {
        error "pi_read_edges: period must be a positive number, got '$period'"
    }
    if {![string is integer -strict $windows] || $windows < 1} {
        error "pi_read_edges: windows must be a positive integer, got '$windows'"
    }
    set rises {}
    set falls {}
    set missing 0
    for {set index 0} {$index < $windows} {incr index} {
        set lines [regexp -all -inline "(?n)^pi_edge $index \\S.*$" $text]
        if {[llength $lines] != 1} {
            error "pi_read_edges: [llength $lines] lines for window $index, want one"
        }
        set pattern {^pi_edge \S+ (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$}
        if {![regexp $pattern [lindex $lines 0] -> window phase rise rise_interval fall fall_interval]} {
            error "pi_read_edges: window $index line '[lindex $lines 0]' is garbled"
        }
        foreach value [list $window $phase $rise $rise_interval $fall $fall_interval] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "pi_read_edges: window $index value '$value' is not a number"
            }
        }
        if {$phase < $window || $phase > $window + $period / 2} {
            error "pi_read_edges: window $index ph1 edge at $phase is out of its window"
        }
        set present 1
        foreach sense {rise fall} {
            set delay [set $sense]
            set interval [set ${sense}_interval]
            if {$delay != -1 && $delay <= 0} {
                error "pi_read_edges: window $index delay $delay is neither positive nor -1"
            }
            if {$interval != -1 && $interval < 0} {
                error "pi_read_edges: window $index interval $interval is negative"
            }
            if {$delay == -1 || $delay > 1.125 * $period || $interval == -1 || abs($interval - $period) > $period / 4} {
                set present 0
                set $sense -1
            }
        }
        if {!$present} {
            incr missing
        }
        lappend rises $rise
        lappend falls $fall
    }
    return [dict create rises $rises falls $falls missing $missing]
}
