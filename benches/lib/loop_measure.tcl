# closed-loop figures from waveform tables

source [file join [file dirname [info script]] measure.tcl]

namespace eval loop {}

# columns of an ngspice wrdata table (time, value pairs), each as one list
proc loop::read_table {path count} {
    if {![file exists $path]} {
        error "no waveform table $path"
    }
    set channel [open $path r]
    set columns [lrepeat [expr {$count + 1}] {}]
    set rows 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            close $channel
            error "garbled row in $path: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                error "unparsed value in $path: $line"
            }
        }
        lset columns 0 end+1 [lindex $words 0]
        for {set k 0} {$k < $count} {incr k} {
            lset columns [expr {$k + 1}] end+1 [lindex $words [expr {2 * $k + 1}]]
        }
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "waveform table $path has no data"
    }
    return $columns
}

# for every feedback edge from a time on, its time less the nearest reference edge; pairs
# further apart than half a period are not phase errors and fail the run
proc loop::phase_errors {reference feedback period {from 0.0}} {
    if {[llength $reference] < 2 || [llength $feedback] < 1} {
        error "too few edges to pair"
    }
    set errors {}
    set index 0
    set last [expr {[llength $reference] - 1}]
    foreach edge $feedback {
        if {$edge < $from} {
            continue
        }
        while {$index < $last && abs([lindex $reference [expr {$index + 1}]] - $edge) <= abs([lindex $reference $index] - $edge)} {
            incr index
        }
        set error [expr {$edge - [lindex $reference $index]}]
        if {abs($error) >= $period / 2} {
            error "feedback edge at $edge is [expr {$error * 1e12}] ps from its reference, beyond half a period"
        }
        lappend errors [list $edge $error]
    }
    if {![llength $errors]} {
        error "no feedback edges after [expr {$from * 1e9}] ns"
    }
    return $errors
}

# mean delay from reference edges in [from, to) to the matching last-tap edges, found through a
# middle tap: each half of the line is shorter than a period, so the next edge is always the right one
proc loop::chain_delay {reference middle last from to} {
    set delays {}
    foreach edge $reference {
        if {$edge >= $from && $edge < $to && ![catch {measure::chain_delay [list $middle $last] $edge} delay]} {
            lappend delays $delay
        }
    }
    if {![llength $delays]} {
        error "no edge passes the line between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    return [measure::mean $delays]
}

# mean error of the pairs from a time on, up to an end time when one is given
proc loop::mean_error {pairs from {to ""}} {
    set sum 0.0
    set count 0
    foreach pair $pairs {
        lassign $pair time error
        if {$time >= $from && ($to eq "" || $time < $to)} {
            set sum [expr {$sum + $error}]
            incr count
        }
    }
    if {$count == 0} {
        error "no edges after [expr {$from * 1e9}] ns"
    }
    return [expr {$sum / $count}]
}

# time from start until the error first comes inside the band; a bang-bang loop slews until then
# and dithers inside the band after it
proc loop::settling_time {pairs start band} {
    set seen 0
    foreach pair $pairs {
        lassign $pair time error
        if {$time < $start} {
            continue
        }
        set seen 1
        if {abs($error) <= $band} {
            return [expr {$time - $start}]
        }
    }
    if {!$seen} {
        error "no edges after the start"
    }
    error "the error never comes inside the band"
}

# first rise of a logic-level waveform and whether it stays high after it
proc loop::held_high {times values level} {
    set first ""
    set dropped 0
    foreach time $times value $values {
        if {$first eq ""} {
            if {$value > $level} {
                set first $time
            }
        } elseif {$value < $level} {
            set dropped 1
        }
    }
    return [list $first $dropped]
}

# mean of a waveform over a window, trapezoidal
proc loop::average {times values from to} {
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set at_left [expr {$previous + $slope * ($left - $previous_time)}]
            set at_right [expr {$previous + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($at_left + $at_right) * ($right - $left)}]
            set span [expr {$span + $right - $left}]
        }
        set previous_time $time
        set previous $value
    }
    if {$span <= 0} {
        error "no samples between $from and $to"
    }
    return [expr {$area / $span}]
}

# code at which a scan of (code, offset) points first rises through a target, linear between
# points; empty when no rising segment holds it
proc loop::code_at {codes offsets target} {
    if {[llength $codes] != [llength $offsets] || [llength $codes] < 2} {
        error "a scan needs two or more codes, each with one offset"
    }
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] low [lrange $offsets 0 end-1] high [lrange $offsets 1 end] {
        if {$high > $low && $low <= $target && $target <= $high} {
            return [expr {$code + ($next - $code) * ($target - $low) / ($high - $low)}]
        }
    }
    return ""
}

# offset change per code of the scan segment that holds a code
proc loop::slope_at {codes offsets code} {
    foreach from [lrange $codes 0 end-1] to [lrange $codes 1 end] low [lrange $offsets 0 end-1] high [lrange $offsets 1 end] {
        if {$from <= $code && $code <= $to} {
            return [expr {($high - $low) / double($to - $from)}]
        }
    }
    error "code $code lies outside the scan"
}

# value of a waveform at a time, linear between samples
proc loop::value_at {times values at} {
    if {![llength $times] || $at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq "" || $time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
}

# reference edges between each pair of successive divided-clock edges
proc loop::divider_counts {divided references} {
    if {[llength $divided] < 2} {
        error "fewer than two divided clock edges"
    }
    set counts {}
    foreach first [lrange $divided 0 end-1] second [lrange $divided 1 end] {
        set count 0
        foreach edge $references {
            if {$edge >= $first && $edge < $second} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# falls of a logic-level waveform after its first rise; a waveform that never rises counts as one
proc loop::drops_after_rise {times values level} {
    set rise [lindex [measure::crossings $times $values $level rise] 0]
    if {$rise eq ""} {
        return 1
    }
    set drops 0
    foreach edge [measure::crossings $times $values $level fall] {
        if {$edge > $rise} {
            incr drops
        }
    }
    return $drops
}

# shortest lead, no less than least periods, equal to periods modulo cycle; a deck that starts
# after such a lead meets the logic cycle where one deck running the first periods would
proc loop::aligned_lead {periods cycle least} {
    foreach {name value} [list periods $periods cycle $cycle least $least] {
        if {![string is integer -strict $value] || $value < 0} {
            error "$name must be a whole number of periods, got '$value'"
        }
    }
    if {$cycle < 1} {
        error "a logic cycle holds one or more periods"
    }
    set lead [expr {$periods % $cycle}]
    while {$lead < $least} {
        incr lead $cycle
    }
    return $lead
}

# the line and settling run as the phase-domain model reads them, one key and value a line; each
# scanned code of the lock band gives its ph0-to-ph8 delay less one period, negative when early
proc loop::plant_text {corner period band preset lock step codes offsets settling} {
    if {[llength $codes] != [llength $offsets] || ![llength $codes]} {
        error "the plant needs one offset for each scanned code"
    }
    set lines [list "# loop bench plant, $corner" \
        "period_ps [format %.3f [expr {$period * 1e12}]]" "band $band" "preset_code $preset" \
        "lock_code [format %.2f $lock]" "ps_per_code [format %.3f [expr {$step * 1e12}]]" \
        "settle_settling_time_ns [format %.1f [expr {$settling * 1e9}]]"]
    foreach code $codes offset $offsets {
        lappend lines "code $code [format %.2f [expr {$offset * 1e12}]]"
    }
    return "[join $lines "\n"]\n"
}
