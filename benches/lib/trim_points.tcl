source [file join [file dirname [info script]] measure.tcl]

namespace eval trim {
    variable step 4
}

# trims of one direction, outward from 64 to the end of the range
proc trim::codes {direction} {
    variable step
    switch -- $direction {
        up {
            set codes {}
            for {set code 64} {$code < 127} {incr code $step} {
                lappend codes $code
            }
            lappend codes 127
        }
        down {
            set codes {}
            for {set code 64} {$code >= 0} {incr code -$step} {
                lappend codes $code
            }
            if {[lindex $codes end] != 0} {
                lappend codes 0
            }
        }
        default {
            error "trim: direction must be up or down, not '$direction'"
        }
    }
    return $codes
}

# line table rows {freq band fine delay} from a plant table; delay is ps or dead
proc trim::read_line {path} {
    if {![file exists $path]} {
        error "trim: no line table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields freq band fine delay
        if {[llength $fields] != 4 || ![regexp $number $freq] || ![string is integer -strict $band]
                || ![string is integer -strict $fine] || ($delay ne "dead" && ![regexp $number $delay])} {
            error "trim: garbled line table row '$line' in $path"
        }
        lappend rows [list $freq $band $fine $delay]
    }
    if {![llength $rows]} {
        error "trim: line table $path holds no rows"
    }
    return $rows
}

# first band whose fine 63 is at or beyond one period at freq (dead is neither early nor late),
# band 15 where none is; every band must be in the table at fine 63
proc trim::lock_band {rows freq} {
    set period_ps [expr {1e6 / $freq}]
    set delays [dict create]
    foreach row $rows {
        lassign $row f band fine delay
        if {$f == $freq && $fine == 63} {
            dict set delays $band $delay
        }
    }
    for {set band 0} {$band < 16} {incr band} {
        if {![dict exists $delays $band]} {
            error "trim: the line table has no band $band at fine 63 and $freq MHz"
        }
    }
    for {set band 0} {$band < 16} {incr band} {
        set delay [dict get $delays $band]
        if {$delay ne "dead" && $delay >= $period_ps} {
            return $band
        }
    }
    return 15
}

# high times of the pulses that rise at or after from and fall by to, as percent of period; a pulse
# must fall within a period of its rise
proc trim::pulse_duties {rises falls from to period} {
    set duties {}
    foreach rise $rises {
        if {$rise < $from || $rise >= $to} {
            continue
        }
        if {[catch {measure::next_edge $falls $rise} fall] || $fall > $to} {
            continue
        }
        if {$fall - $rise >= $period} {
            continue
        }
        lappend duties [list $rise [expr {100.0 * ($fall - $rise) / $period}]]
    }
    return $duties
}

# ph0 to ph8 delay of every ph0 edge at or after from whose ph4 and ph8 edges follow within a period
# each and reach ph8 by to
proc trim::line_delays {edges from to period} {
    foreach node {ph0 ph4 ph8} {
        if {![dict exists $edges $node]} {
            error "trim: no $node edges"
        }
    }
    set delays {}
    foreach origin [dict get $edges ph0] {
        if {$origin < $from || $origin >= $to} {
            continue
        }
        if {[catch {measure::window_delay [list $origin] [list [dict get $edges ph4] [dict get $edges ph8]] \
                $origin $to $period} delay]} {
            continue
        }
        lappend delays [list $origin $delay]
    }
    return $delays
}

# change between the last two readings, which are {time value} pairs
proc trim::last_change {readings} {
    if {[llength $readings] < 2} {
        error "trim: fewer than two readings"
    }
    return [expr {[lindex $readings end 1] - [lindex $readings end-1 1]}]
}

# One held trim, read over its last count pulses. waves is a dict of rising and falling edge lists
# (ph0 ph4 ph8 rises, tap8 and dcc rises and falls) and the ph8 samples (times, ph8); ph8 must keep
# full swing over the last judge periods. Returns a dict of dcc, live, delay, duty (percent and
# seconds, delay and duty dead where ph8 or tap8 is dead) and the change of delay and duty between
# the last two readings.
proc trim::read_hold {waves start stop period vdd count judge} {
    foreach key {ph0 ph4 ph8 tap8_rise tap8_fall dcc_rise dcc_fall times ph8_wave} {
        if {![dict exists $waves $key]} {
            error "trim: no $key in the waves"
        }
    }
    set dcc [trim::pulse_duties [dict get $waves dcc_rise] [dict get $waves dcc_fall] $start $stop $period]
    if {[llength $dcc] < $count} {
        error [format "trim: clk_dcc shows %d pulses between %.4g and %.4g s, fewer than %d" \
            [llength $dcc] $start $stop $count]
    }
    set result [dict create dcc [measure::mean [lmap pair [lrange $dcc end-[expr {$count - 1}] end] {lindex $pair 1}]]]

    set swing [measure::full_swing [dict get $waves times] [dict get $waves ph8_wave] $stop $period $judge $vdd]
    set delays [trim::line_delays $waves $start $stop $period]
    set duties [trim::pulse_duties [dict get $waves tap8_rise] [dict get $waves tap8_fall] $start $stop $period]
    # a tap8 that loses its pulses while ph8 swings is dead to the ADC as well
    if {!$swing || [llength $delays] < $count || [llength $duties] < $count} {
        return [dict merge $result [dict create live 0 delay dead duty dead change_delay "" change_duty ""]]
    }
    set delay [measure::mean [lmap pair [lrange $delays end-[expr {$count - 1}] end] {lindex $pair 1}]]
    set duty [measure::mean [lmap pair [lrange $duties end-[expr {$count - 1}] end] {lindex $pair 1}]]
    return [dict merge $result [dict create live 1 delay $delay duty $duty \
        change_delay [trim::last_change $delays] change_duty [trim::last_change $duties]]]
}

# a direction ends at its first dead trim, and every trim after it is written dead
proc trim::stop_at_dead {readings} {
    set dead 0
    set result {}
    foreach reading $readings {
        if {!$dead && ![dict get $reading live]} {
            set dead 1
        }
        if {$dead} {
            set reading [dict merge $reading [dict create live 0 delay dead duty dead]]
        }
        lappend result $reading
    }
    return $result
}

# trim where tap8's duty crosses 50%, linear between the neighbouring live trims, or "" where it does not
proc trim::half_duty_trim {points} {
    set live [lsort -integer -index 0 [lsearch -all -inline -not -index 1 $points dead]]
    foreach a [lrange $live 0 end-1] b [lrange $live 1 end] {
        lassign $a trim_a duty_a
        lassign $b trim_b duty_b
        if {($duty_a - 50.0) * ($duty_b - 50.0) <= 0 && $duty_a != $duty_b} {
            return [measure::interpolate $duty_a $trim_a $duty_b $trim_b 50.0]
        }
    }
    return ""
}

# one table row: freq_mhz band fine trim dcc_pct delay_ps duty_pct, delay given in seconds
proc trim::row {freq band fine trim dcc delay duty} {
    foreach value [list $freq $band $fine $trim] {
        if {![string is integer -strict $value]} {
            error "trim: garbled row setting '$freq $band $fine $trim'"
        }
    }
    if {![string is double -strict $dcc]} {
        error "trim: garbled clk_dcc duty '$dcc'"
    }
    if {($delay eq "dead") != ($duty eq "dead")} {
        error "trim: delay '$delay' and duty '$duty' must be dead together"
    }
    if {$delay eq "dead"} {
        return [format "%d %d %d %d %.3f dead dead" $freq $band $fine $trim $dcc]
    }
    return [format "%d %d %d %d %.3f %.3f %.3f" $freq $band $fine $trim $dcc [expr {$delay * 1e12}] $duty]
}
