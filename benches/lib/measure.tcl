namespace eval measure {
    namespace export read_table column crossings edges_after next_edge nearest_edge paired_delays \
        chain_delay mean worst_abs period duty overlap_pct tap_error
}

# wrdata table with wr_singlescale and wr_vecnames set: a header of vector names, then one row a time point
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "measure: table $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "measure: table $path has no vectors"
    }
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: table $path has a row of [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "measure: table $path holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    set previous -Inf
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $previous} {
            error "measure: table $path has time going backwards at $time"
        }
        set previous $time
    }
    return [dict create names $names rows $rows]
}

# one column as a list, with the time column
proc measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 1} {
        error "measure: no vector $name in table"
    }
    set times {}
    set values {}
    foreach row [dict get $table rows] {
        lappend times [lindex $row 0]
        lappend values [lindex $row $index]
    }
    return [list $times $values]
}

# crossing times of level, linear between points; edge is rise, fall or both
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall both}} {
        error "measure: edge must be rise, fall or both, not $edge"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: waveform needs two or more points and equal lengths"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::edges_after {times values level edge start} {
    set result {}
    foreach t [measure::crossings $times $values $level $edge] {
        if {$t >= $start} {
            lappend result $t
        }
    }
    return $result
}

proc measure::next_edge {edges start} {
    foreach t $edges {
        if {$t >= $start} {
            return $t
        }
    }
    error "measure: no edge after $start"
}

proc measure::nearest_edge {edges target} {
    if {[llength $edges] == 0} {
        error "measure: no edge near $target"
    }
    set best [lindex $edges 0]
    foreach t $edges {
        if {abs($t - $target) < abs($best - $target)} {
            set best $t
        }
    }
    return $best
}

# delay through a chain of nodes from an edge at start, each stage taking the next edge of the
# following node; every stage must be shorter than a period for the pairing to hold
proc measure::chain_delay {chain start} {
    set t $start
    foreach edges $chain {
        set t [measure::next_edge $edges $t]
    }
    return [expr {$t - $start}]
}

# delay from the k-th edge of one signal to the k-th edge of another, for k in indices (from 0)
proc measure::paired_delays {from to indices} {
    set result {}
    foreach k $indices {
        if {$k >= [llength $from] || $k >= [llength $to]} {
            error "measure: edge $k missing ([llength $from] and [llength $to] edges found)"
        }
        lappend result [expr {[lindex $to $k] - [lindex $from $k]}]
    }
    return $result
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure: worst of nothing"
    }
    set worst -1.0
    foreach v $values {
        if {abs($v) > $worst} {
            set worst [expr {abs($v)}]
        }
    }
    return $worst
}

# mean period from a list of same-direction edges
proc measure::period {edges} {
    if {[llength $edges] < 2} {
        error "measure: period needs two edges"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# high time over period, from the first rising edge and the falling edge after it
proc measure::duty {rises falls} {
    if {[llength $rises] < 2} {
        error "measure: duty needs two rising edges"
    }
    set start [lindex $rises 0]
    set stop [lindex $rises 1]
    foreach fall $falls {
        if {$fall > $start && $fall < $stop} {
            return [expr {($fall - $start) / ($stop - $start)}]
        }
    }
    error "measure: no falling edge inside the cycle"
}

# overlap of a lower band (lo_a..hi_a) and the next band (lo_b..hi_b), as % of the narrower span
proc measure::overlap_pct {lo_a hi_a lo_b hi_b} {
    set span_a [expr {$hi_a - $lo_a}]
    set span_b [expr {$hi_b - $lo_b}]
    if {$span_a <= 0 || $span_b <= 0} {
        error "measure: band span not positive ($span_a, $span_b)"
    }
    return [expr {100.0 * ($hi_a - $lo_b) / min($span_a, $span_b)}]
}

# taps is a list of edge lists, tap0 first; worst |t(tapK) - t(tap0) - K*period/(n-1)|, each
# tap edge taken nearest its ideal time and each offset averaged over the tap0 edges in indices
proc measure::tap_error {taps period indices} {
    set count [llength $taps]
    if {$count < 2} {
        error "measure: tap error needs two or more taps"
    }
    set step [expr {$period / ($count - 1)}]
    set errors {}
    for {set k 1} {$k < $count} {incr k} {
        set offsets {}
        foreach index $indices {
            if {$index >= [llength [lindex $taps 0]]} {
                error "measure: tap0 edge $index missing"
            }
            set start [lindex $taps 0 $index]
            set ideal [expr {$start + $k * $step}]
            set edge [measure::nearest_edge [lindex $taps $k] $ideal]
            if {abs($edge - $ideal) > $period / 2} {
                error "measure: tap $k has no edge within half a period of its place"
            }
            lappend offsets [expr {$edge - $start}]
        }
        lappend errors [expr {[measure::mean $offsets] - $k * $step}]
    }
    return [measure::worst_abs $errors]
}

# delay through a chain of edge lists from the first edge of start_edges at or after start. Every stage
# must take less than a period, so an edge that the line swallowed reads as an error rather than as a
# delay one period long, and the last edge must come before stop.
proc measure::window_delay {start_edges chain start stop period} {
    set t [measure::next_edge $start_edges $start]
    set first $t
    set stage 0
    foreach edges $chain {
        incr stage
        set next [measure::next_edge $edges $t]
        if {$next - $t >= $period} {
            error "measure: stage $stage takes [format %.1f [expr {($next - $t) * 1e12}]] ps, over a period (edge missing)"
        }
        set t $next
    }
    if {$t > $stop} {
        error "measure: last edge at [format %.4g $t] comes after the window's end [format %.4g $stop]"
    }
    return [expr {$t - $first}]
}

# linear interpolation of y at x from two points, x0 != x1
proc measure::interpolate {x0 y0 x1 y1 x} {
    if {$x0 == $x1} {
        error "measure: interpolation between equal abscissae"
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# offset of each tap's edge from the tap0 edge at or after start, taps is a list of edge lists with
# tap0 first and spacing period/(n-1); every tap edge is taken nearest its ideal place
proc measure::tap_offsets {taps period start} {
    set count [llength $taps]
    if {$count < 2} {
        error "measure: tap offsets need two or more taps"
    }
    set step [expr {$period / ($count - 1)}]
    set origin [measure::next_edge [lindex $taps 0] $start]
    set offsets {}
    for {set k 1} {$k < $count} {incr k} {
        set ideal [expr {$origin + $k * $step}]
        set edge [measure::nearest_edge [lindex $taps $k] $ideal]
        if {abs($edge - $ideal) > $period / 2} {
            error "measure: tap $k has no edge within half a period of its place"
        }
        lappend offsets [expr {$edge - $origin}]
    }
    return $offsets
}

# least-squares slope of y on x
proc measure::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: slope needs two or more points, equal in number"
    }
    set mx [measure::mean $xs]
    set my [measure::mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "measure: slope of points with one abscissa"
    }
    return [expr {$sxy / $sxx}]
}
