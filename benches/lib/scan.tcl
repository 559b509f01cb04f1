source [file join [file dirname [info script]] loop_measure.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] cosim.tcl]

namespace eval scan {
    variable start_band 0
    variable start_periods 2
}

# logic level of one line control (mode, c2, c1, c0, th1..th63) at a band and fine code
proc scan::bit {name band fine} {
    switch -regexp -matchvar match -- $name {
        {^mode$} { return [expr {($band >> 3) & 1}] }
        {^c([0-2])$} { return [expr {($band >> [lindex $match 1]) & 1}] }
        {^th([0-9]+)$} { return [expr {$fine >= [lindex $match 1] ? 1 : 0}] }
    }
    error "no line control named $name"
}

proc scan::controls {} {
    set names {mode c2 c1 c0}
    for {set k 1} {$k <= 63} {incr k} {
        lappend names th$k
    }
    return $names
}

# each setting is held for hold periods after the start. The reading window holds the ph0 edges
# three and four periods before the next change, so that their ph8 edges arrive before it for any
# line shorter than two periods.
proc scan::check_points {points} {
    if {![llength $points] || [llength $points] % 2} {
        error "a schedule takes (band fine) pairs, got: $points"
    }
    foreach {band fine} $points {
        if {![string is integer -strict $band] || $band < 0 || $band > 15
                || ![string is integer -strict $fine] || $fine < 0 || $fine > 63} {
            error "no setting band $band fine $fine"
        }
    }
}

# With a lead of N periods the first setting is held N periods from a cold start and not read, so
# that a schedule split into parts can start where the one before it left off.
proc scan::schedule {points period hold {cold 0} {lead 0}} {
    variable start_periods
    scan::check_points $points
    if {$hold < 6} {
        error "a setting must be held at least 6 periods"
    }
    if {![string is integer -strict $lead] || $lead < 0} {
        error "a lead is a whole number of periods, got '$lead'"
    }
    set changes {}
    set windows {}
    if {$lead > 0} {
        if {[llength $points] < 4} {
            error "a lead needs a setting after it"
        }
        lappend changes 0.0 {*}[lrange $points 0 1]
        set points [lrange $points 2 end]
        set time [expr {$lead * $period}]
    } else {
        set time [expr {$cold ? 0.0 : $start_periods * $period}]
    }
    foreach {band fine} $points {
        lappend changes $time $band $fine
        set time [expr {$time + $hold * $period}]
        lappend windows [expr {$time - 4 * $period}] [expr {$time - 2 * $period}]
    }
    return [list $changes $windows $time]
}

# A schedule whose settings each have a hold of their own, in whole periods. The reading window
# holds the ph0 edges from settle to settle + read periods after each change; what follows the
# window is left to the caller, who knows which edges the next change can still reach.
proc scan::plan {points period holds settle read {cold 0}} {
    variable start_periods
    scan::check_points $points
    if {[llength $holds] != [llength $points] / 2} {
        error "a plan takes one hold a setting, got [llength $holds] for [expr {[llength $points] / 2}] settings"
    }
    foreach hold $holds {
        if {![string is integer -strict $hold] || $hold < $settle + $read} {
            error "a hold of '$hold' periods ends before its reading window of $settle + $read periods"
        }
    }
    set time [expr {$cold ? 0.0 : $start_periods * $period}]
    set changes {}
    set windows {}
    foreach {band fine} $points hold $holds {
        lappend changes $time $band $fine
        lappend windows [expr {$time + $settle * $period}] [expr {$time + ($settle + $read) * $period}]
        set time [expr {$time + $hold * $period}]
    }
    return [list $changes $windows $time]
}

# changes of one control as (time level) pairs in logic levels 0 and 1; a cold start takes the
# first setting from time zero
proc scan::levels {name changes first_fine} {
    variable start_band
    lassign $changes first_time first_band
    set band [expr {$first_time > 0 ? $start_band : $first_band}]
    set levels [list 0 [scan::bit $name $band $first_fine]]
    foreach {time band fine} $changes {
        lappend levels $time [scan::bit $name $band $fine]
    }
    return $levels
}

# piecewise-linear sources on the logic side; the top level inverts each logic input once
proc scan::drive {changes vdd {prefix l_} {inverted 1} {names ""}} {
    set lines {}
    set first_fine [lindex $changes 2]
    if {$names eq ""} {
        set names [scan::controls]
    }
    foreach name $names {
        set pairs {}
        foreach {time level} [scan::levels $name $changes $first_fine] {
            lappend pairs $time [expr {($inverted ? 1 - $level : $level) * $vdd}]
        }
        lappend lines [cosim::pwl scan_$name $prefix$name $pairs]
    }
    return $lines
}

# the other logic outputs of the top level held at their reset values: enable, trim 64 and the
# interpolator's bank a at full weight
proc scan::hold_outputs {vdd} {
    set high {en trim6 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8}
    set lines {}
    foreach name {en trim0 trim1 trim2 trim3 trim4 trim5 trim6 es0 es1 os0 os1
                  wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8} {
        lappend lines "vhold_$name l_$name 0 [expr {$name in $high ? 0 : $vdd}]"
    }
    return $lines
}

# mean ph0-to-ph8 delay in each window, or dead. Each ph0 edge is followed to the next ph4 edge and
# on to the next ph8 edge. A setting is dead where its window holds no ph0 edge, where a ph0 edge
# finds no ph4 or ph8 edge after it, or where two halves of the line or two readings of the window
# differ by half a period or more, which is a swallowed edge.
proc scan::delays {times tap0 tap4 tap8 windows period vdd} {
    set mid [expr {$vdd / 2.0}]
    lassign [lmap wave [list $tap0 $tap4 $tap8] {measure::crossings $times $wave $mid rise}] ph0 ph4 ph8
    set delays {}
    foreach {from to} $windows {
        set edges {}
        foreach edge $ph0 {
            if {$edge >= $from && $edge < $to} {
                lappend edges $edge
            }
        }
        lappend delays [scan::window_delay $edges $ph4 $ph8 $period]
    }
    return $delays
}

proc scan::window_delay {edges ph4 ph8 period} {
    if {![llength $edges]} {
        return dead
    }
    set readings {}
    foreach edge $edges {
        if {[catch {measure::next_edge $ph4 $edge} middle] || [catch {measure::next_edge $ph8 $middle} last]} {
            return dead
        }
        if {abs(($last - $middle) - ($middle - $edge)) >= $period / 2} {
            return dead
        }
        lappend readings [expr {$last - $edge}]
    }
    set sorted [lsort -real $readings]
    if {[lindex $sorted end] - [lindex $sorted 0] >= $period / 2} {
        return dead
    }
    return [measure::mean $readings]
}

proc scan::dead {delay} {
    if {$delay eq "dead"} {
        return 1
    }
    if {![string is double -strict $delay]} {
        error "a scan reading is neither a delay nor dead: '$delay'"
    }
    return 0
}

# index of the next live reading after index, or -1
proc scan::next_live {delays index} {
    for {set next [expr {$index + 1}]} {$next < [llength $delays]} {incr next} {
        if {![scan::dead [lindex $delays $next]]} {
            return $next
        }
    }
    return -1
}

# index of the first live reading at or beyond one period, or -1; dead readings are neither early
# nor late
proc scan::first_late {delays period} {
    set index 0
    foreach delay $delays {
        if {![scan::dead $delay] && $delay >= $period} {
            return $index
        }
        incr index
    }
    return -1
}

# one transient through the schedule on circuit, which must contain the line controls as nodes
# l_mode, l_c0.. and l_th1..l_th63 (inverted once more inside, as in the top level) and the taps
# tap0, tap4 and tap8; options go on a .options line, probes are written beside the taps, and
# -cold 1 starts the line in its first setting rather than in the start band
proc scan::run {dir name circuit points period vdd args} {
    set job [scan::write $dir $name $circuit $points $period $vdd {*}$args]
    spice::run [dict get $job deck] [dict get $job log]
    return [scan::read $job]
}

# the deck of a scan, written but not run, for runs side by side with spice::run_parallel; -holds
# gives each setting a hold of its own (scan::plan), with -settle and -read placing its window, and
# -lead holds the first setting that many periods unread (scan::schedule). -controls drives only the
# named logic outputs, for a circuit whose other inputs reach nothing, and -save 1 keeps only the
# vectors written, which takes about a tenth off a scan's CPU with the same table.
proc scan::write {dir name circuit points period vdd args} {
    array set opt {-options "" -hold 6 -holds {} -settle 2 -read 1 -probes {} -step "" -cold 0 -lead 0
                   -controls {} -save 0}
    array set opt $args
    if {[llength $opt(-holds)]} {
        if {$opt(-lead) != 0} {
            error "a lead goes with one hold for every setting, not with -holds"
        }
        lassign [scan::plan $points $period $opt(-holds) $opt(-settle) $opt(-read) $opt(-cold)] changes windows stop
    } else {
        lassign [scan::schedule $points $period $opt(-hold) $opt(-cold) $opt(-lead)] changes windows stop
    }
    set step [expr {$opt(-step) eq "" ? $period / 50 : $opt(-step)}]
    set lines [list "* zebel line scan $name" $circuit]
    lappend lines {*}[scan::drive $changes $vdd l_ 1 $opt(-controls)]
    if {$opt(-options) ne ""} {
        lappend lines ".options $opt(-options)"
    }
    lappend lines ".tran [expr {$step / 2}] $stop 0 $step"
    set table [file join $dir $name.txt]
    set vectors [concat {v(tap0) v(tap4) v(tap8)} $opt(-probes)]
    lappend lines ".control" "set noaskquit" "set num_threads=1"
    if {$opt(-save)} {
        lappend lines "save [join $vectors " "]"
    }
    lappend lines "run" "rusage all" "wrdata $table [join $vectors " "]" "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines "\n"]
    return [dict create deck $deck log [file join $dir $name.log] table $table windows $windows \
        columns [expr {3 + [llength $opt(-probes)]}] period $period vdd $vdd stop $stop]
}

# readings of a scan that has run: delays per setting, the windows and every column
proc scan::read {job} {
    set columns [loop::read_table [dict get $job table] [dict get $job columns]]
    lassign $columns times tap0 tap4 tap8

    # a table cut short would read its last settings as dead
    set end [lindex $times end]
    if {$end < 0.999 * [dict get $job stop]} {
        error [format "the scan table %s ends at %.3f ns, before the schedule's end at %.3f ns" \
            [dict get $job table] [expr {$end * 1e9}] [expr {[dict get $job stop] * 1e9}]]
    }
    set delays [scan::delays $times $tap0 $tap4 $tap8 [dict get $job windows] [dict get $job period] [dict get $job vdd]]
    return [list $delays [dict get $job windows] $columns]
}

# A schedule split into parts, one transient each, run side by side; returns the delays of every
# setting in order and the columns of each part. -leads gives each part its lead in periods.
proc scan::run_parts {dir name circuit parts period vdd args} {
    set leads {}
    if {[dict exists $args -leads]} {
        set leads [dict get $args -leads]
        dict unset args -leads
        if {[llength $leads] != [llength $parts]} {
            error "run_parts takes one lead a part, got [llength $leads] for [llength $parts] parts"
        }
    }
    set jobs {}
    set index 0
    foreach points $parts lead $leads {
        if {![llength $points]} {
            continue
        }
        set more [expr {$lead eq "" ? {} : [list -lead $lead]}]
        lappend jobs [scan::write $dir ${name}_[incr index] $circuit $points $period $vdd {*}$args {*}$more]
    }
    spice::run_parallel [lmap job $jobs {list [dict get $job deck] [dict get $job log] 0}]
    set delays {}
    set columns {}
    foreach job $jobs {
        lassign [scan::read $job] part windows waves
        lappend delays {*}$part
        lappend columns $waves
    }
    return [list $delays $columns]
}

# (band fine) pairs in two parts for two runs side by side, the first the longer
proc scan::halves {points} {
    set count [expr {[llength $points] / 2}]
    set split [expr {2 * (($count + 1) / 2)}]
    return [list [lrange $points 0 [expr {$split - 1}]] [lrange $points $split end]]
}

# codes of one band in two parts for two runs side by side, each moving outward from the middle:
# the lower half downward from its top code, the upper half upward. Each part starts on its first
# code, so the codes about the middle are read after a step of one spacing at most. A code step
# disturbs the string's references, which recover over about ten periods, and a run of steps in
# one direction adds up.
proc scan::outward {codes} {
    set codes [lsort -integer $codes]
    set split [expr {([llength $codes] + 1) / 2}]
    return [list [lreverse [lrange $codes 0 [expr {$split - 1}]]] [lrange $codes $split end]]
}

# an ordered part cut into count runs as even as possible, the first the longest, each run after
# the first led by the setting before it; returns the runs and their leads, zero for the first
proc scan::chunks {points count lead} {
    scan::check_points $points
    set settings [expr {[llength $points] / 2}]
    if {![string is integer -strict $count] || $count < 1 || $count > $settings} {
        error "cannot cut $settings settings into '$count' runs"
    }
    set runs {}
    set leads {}
    set first 0
    for {set index 0} {$index < $count} {incr index} {
        set size [expr {($settings - $first + $count - $index - 1) / ($count - $index)}]
        set from [expr {2 * max(0, $first - ($index > 0))}]
        lappend runs [lrange $points $from [expr {2 * ($first + $size) - 1}]]
        lappend leads [expr {$index > 0 ? $lead : 0}]
        incr first $size
    }
    return [list $runs $leads]
}
