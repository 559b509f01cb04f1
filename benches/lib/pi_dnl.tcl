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

# Edges from the bench log. Each of the windows code windows prints a line
# "pi_edge INDEX WINDOW PH1 RISE FALL": the start of the window in which the ph1 rising edge is
# sought, that edge, and the delays from it of the first clk_pi rise and fall, or -1 where the
# bench found none within 1.05 T. The ph1 edge must lie within half a period after the window's
# start, and a delay that is not -1 must lie in (0, 1.05 T]. Returns rises and falls (s, -1 where
# missing) and missing, the number of windows that lack a rise or a fall.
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
        if {![regexp {^pi_edge \S+ (\S+) (\S+) (\S+) (\S+)\s*$} [lindex $lines 0] -> window phase rise fall]} {
            error "pi_read_edges: window $index line '[lindex $lines 0]' is garbled"
        }
        foreach value [list $window $phase $rise $fall] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "pi_read_edges: window $index value '$value' is not a number"
            }
        }
        if {$phase < $window || $phase > $window + $period / 2} {
            error "pi_read_edges: window $index ph1 edge at $phase is out of its window"
        }
        foreach delay [list $rise $fall] {
            if {$delay != -1 && ($delay <= 0 || $delay > 1.05 * $period)} {
                error "pi_read_edges: window $index clk_pi edge $delay after ph1 is out of its period"
            }
        }
        if {$rise == -1 || $fall == -1} {
            incr missing
        }
        lappend rises $rise
        lappend falls $fall
    }
    return [dict create rises $rises falls $falls missing $missing]
}
