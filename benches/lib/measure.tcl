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

# 1 when v reaches within fraction * vdd of each rail in every one of the count periods that end at
# stop, else 0; the table must cover the whole window
proc measure::full_swing {times values stop period count vdd {fraction 0.1}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: swing needs two or more points and equal lengths"
    }
    if {$count < 1 || $period <= 0} {
        error "measure: swing needs a positive period and count"
    }
    set start [expr {$stop - $count * $period}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop - 0.01 * $period} {
        error "measure: the table does not cover [format %.4g $start] to [format %.4g $stop]"
    }
    set high [expr {(1 - $fraction) * $vdd}]
    set low [expr {$fraction * $vdd}]
    for {set k 0} {$k < $count} {incr k} {
        set begin [expr {$start + $k * $period}]
        set end [expr {$begin + $period}]
        set top -Inf
        set bottom Inf
        foreach t $times v $values {
            if {$t >= $begin && $t <= $end} {
                set top [expr {max($top, $v)}]
                set bottom [expr {min($bottom, $v)}]
            }
        }
        if {$top == -Inf} {
            error "measure: no point between [format %.4g $begin] and [format %.4g $end]"
        }
        if {$top < $high || $bottom > $low} {
            return 0
        }
    }
    return 1
}

# ph0 to ph8 delay of the last ph0 edge at or after start whose edge reaches ph8 through ph4 by stop,
# with ph0 to ph1 and ph4 to ph5 of the same edge; edges is a dict of rising-edge lists by node name
# (ph0 ph1 ph4 ph5 ph8). A stage of a period or more means a swallowed edge, and no edge at all is an error.
proc measure::last_delay {edges start stop period} {
    foreach node {ph0 ph1 ph4 ph5 ph8} {
        if {![dict exists $edges $node]} {
            error "measure: no $node edges"
        }
    }
    set candidates {}
    foreach t [dict get $edges ph0] {
        if {$t >= $start && $t <= $stop} {
            set candidates [linsert $candidates 0 $t]
        }
    }
    set message "measure: no ph0 edge between [format %.4g $start] and [format %.4g $stop]"
    foreach origin $candidates {
        if {[catch {
            set line [measure::window_delay [list $origin] [list [dict get $edges ph4] [dict get $edges ph8]] \
                $origin $stop $period]
            set fourth [measure::window_delay [list $origin] [list [dict get $edges ph4]] $origin $stop $period]
            set first [measure::window_delay [list $origin] [list [dict get $edges ph1]] $origin $stop $period]
            set fifth [measure::window_delay [list $origin] [list [dict get $edges ph4] [dict get $edges ph5]] \
                $origin $stop $period]
        } message]} {
            continue
        }
        return [list $line $first [expr {$fifth - $fourth}]]
    }
    error $message
}

# live_settings figure from records of dict {period band code live delay}, delay empty where ph8 has no
# edge. The smallest delay in periods of a dead setting, else the largest of a live one but at least
# floor. A dead setting's own delay is that of a line already losing its edges, so its delay is read
# where the same band and code is live (the smallest reading at its own frequency, else at another),
# else bounded from below by the slowest live setting no slower in band and code (its own frequency
# first). Its own delay counts only where neither exists. Returns the figure and where it comes from.
proc measure::live_settings {records {floor 1.4}} {
    if {[llength $records] == 0} {
        error "measure: no settings recorded"
    }
    set readings [dict create]
    foreach record $records {
        foreach key {period band code live delay} {
            if {![dict exists $record $key]} {
                error "measure: a setting record has no $key"
            }
        }
        dict with record {
            if {![string is integer -strict $band] || ![string is integer -strict $code] || $live ni {0 1}
                    || ![string is double -strict $period] || $period <= 0} {
                error "measure: garbled setting record '$record'"
            }
            if {$delay ne "" && (![string is double -strict $delay] || $delay <= 0)} {
                error "measure: garbled delay in setting record '$record'"
            }
            if {$live} {
                if {$delay eq ""} {
                    error "measure: live setting $band/$code has no delay"
                }
                dict lappend readings $band,$code [list $period $delay]
            }
        }
    }

    # dead settings
    set worst ""
    foreach record $records {
        dict with record {
            if {$live} {
                continue
            }
            set reading ""
            if {[dict exists $readings $band,$code]} {
                set reading [measure::own_first [dict get $readings $band,$code] $period -increasing]
                set kind "read live"
            } else {
                set faster {}
                dict for {key pairs} $readings {
                    lassign [split $key ,] b c
                    if {$b <= $band && $c <= $code} {
                        foreach pair $pairs {
                            lappend faster [list {*}$pair $b $c]
                        }
                    }
                }
                if {[llength $faster]} {
                    set reading [measure::own_first $faster $period -decreasing]
                    set kind "bound by live setting [lindex $reading 2]/[lindex $reading 3]"
                }
            }
            if {$reading ne ""} {
                lassign $reading at value
                set where [expr {$at == $period ? "this frequency" : "[measure::period_megahertz $at] MHz"}]
                set source "delay $kind at $where"
            } elseif {$delay ne ""} {
                set value $delay
                set source "its own delay, no live reading or faster live setting"
            } else {
                error "measure: dead setting $band/$code has no delay and no faster live setting"
            }
            set ratio [expr {$value / $period}]
            if {$worst eq "" || $ratio < [lindex $worst 0]} {
                set worst [list $ratio "dead setting band $band fine $code at [measure::period_megahertz $period] MHz,\
                    [format %.3f $ratio] T, $source"]
            }
        }
    }
    if {$worst ne ""} {
        return $worst
    }

    # no dead setting
    set best ""
    foreach record $records {
        dict with record {
            set ratio [expr {$delay / $period}]
            if {$best eq "" || $ratio > [lindex $best 0]} {
                set best [list $ratio "no dead setting, slowest live band $band fine $code at\
                    [measure::period_megahertz $period] MHz, [format %.3f $ratio] T"]
            }
        }
    }
    return [list [expr {max([lindex $best 0], $floor)}] [lindex $best 1]]
}

# the reading with the smallest (order -increasing) or largest (-decreasing) delay among those taken at
# period, else among all; a reading is a list {period delay ...}
proc measure::own_first {readings period order} {
    set own {}
    foreach reading $readings {
        if {[lindex $reading 0] == $period} {
            lappend own $reading
        }
    }
    set pool [expr {[llength $own] ? $own : $readings}]
    return [lindex [lsort -real $order -index 1 $pool] 0]
}

proc measure::period_megahertz {period} {
    return [format %.0f [expr {1e-6 / $period}]]
}

# lock band at a frequency from the range run's records {frequency band code live delay}: the first
# band, counted up from 0, whose fine-63 delay reaches one period or whose ph8 has no edge. Returns an
# empty string where every band is early, as the band search then ends in cal_fail.
proc measure::lock_band {records frequency {count 16}} {
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "measure: frequency must be positive, not '$frequency'"
    }
    set delays [dict create]
    foreach record $records {
        foreach key {frequency band code delay} {
            if {![dict exists $record $key]} {
                error "measure: a range record has no $key"
            }
        }
        set band [dict get $record band]
        set delay [dict get $record delay]
        if {![string is integer -strict $band] || ![string is integer -strict [dict get $record code]]
                || ($delay ne "" && (![string is double -strict $delay] || $delay <= 0))} {
            error "measure: garbled range record '$record'"
        }
        if {[dict get $record frequency] == $frequency && [dict get $record code] == 63} {
            dict set delays $band $delay
        }
    }
    set period [expr {1.0 / $frequency}]
    for {set band 0} {$band < $count} {incr band} {
        if {![dict exists $delays $band]} {
            error "measure: no range record of band $band at fine 63 at [measure::period_megahertz $period] MHz"
        }
        set delay [dict get $delays $band]
        if {$delay eq "" || $delay >= $period} {
            return $band
        }
    }
    return ""
}

# codes where the phase detector's decision turns from early to late, from runs given as {code late}
# pairs in the order run; the two codes must be neighbours
proc measure::bbpd_turn {runs} {
    set decisions [dict create]
    foreach run $runs {
        if {[llength $run] != 2} {
            error "measure: garbled decision '$run'"
        }
        lassign $run code late
        if {![string is integer -strict $code] || $late ni {0 1}} {
            error "measure: garbled decision '$run'"
        }
        if {[dict exists $decisions $code] && [dict get $decisions $code] != $late} {
            error "measure: code $code decided both ways"
        }
        dict set decisions $code $late
    }
    foreach code [lsort -integer [dict keys $decisions]] {
        set next [expr {$code + 1}]
        if {[dict get $decisions $code] == 0 && [dict exists $decisions $next] && [dict get $decisions $next] == 1} {
            return [list $code $next]
        }
    }
    error "measure: no early code next to a late one in [dict keys $decisions]"
}

# lock point from runs given as {code late} pairs: {turn early late} where the decision turns between
# neighbouring codes, or {end code} where every run decided one way and that way's end of the band was
# run (fine 0 late or fine 63 early)
proc measure::lock_codes {runs} {
    if {![catch {measure::bbpd_turn $runs} pair]} {
        return [concat turn $pair]
    }
    if {![string match "measure: no early code*" $pair]} {
        error $pair
    }
    set decisions [dict create]
    foreach run $runs {
        dict set decisions [lindex $run 0] [lindex $run 1]
    }
    set ways [lsort -unique [dict values $decisions]]
    if {$ways eq "0" && [dict exists $decisions 63]} {
        return {end 63}
    }
    if {$ways eq "1" && [dict exists $decisions 0]} {
        return {end 0}
    }
    error "measure: no turn and no end of the band in [lsort -integer [dict keys $decisions]]"
}

# tap errors at the phase detector's turn, halfway between the early and the late code: each tap's
# offset from tap0, averaged over both codes, less its ideal place k * period / 8. A fine step that
# falls (ph8 at the late code not later than at the early one) is read the same way, because the loop
# dithers between the two codes whichever of them is slower.
proc measure::turn_errors {early late period} {
    if {[llength $early] != 8 || [llength $late] != 8} {
        error "measure: the turn needs eight tap offsets at each code"
    }
    set errors {}
    set k 0
    foreach a $early b $late {
        incr k
        lappend errors [expr {($a + $b) / 2.0 - $k * $period / 8.0}]
    }
    return $errors
}

# slowest live setting of a mode (bands 8 * mode to 8 * mode + 7) whose delay is at or below limit, from
# records of dict {band code live delay}; returns {band code delay}, and fails where there is none
proc measure::slowest_below {records mode limit} {
    if {$mode ni {0 1}} {
        error "measure: mode must be 0 or 1, not '$mode'"
    }
    set best ""
    foreach record $records {
        foreach key {band code live delay} {
            if {![dict exists $record $key]} {
                error "measure: a setting record has no $key"
            }
        }
        dict with record {
            if {![string is integer -strict $band] || ![string is integer -strict $code] || $live ni {0 1}} {
                error "measure: garbled setting record '$record'"
            }
            if {!$live || $band / 8 != $mode} {
                continue
            }
            if {![string is double -strict $delay] || $delay <= 0} {
                error "measure: live setting $band/$code has no delay"
            }
            if {$delay <= $limit && ($best eq "" || $delay > [lindex $best 2])} {
                set best [list $band $code $delay]
            }
        }
    }
    if {$best eq ""} {
        error "measure: no live mode-$mode setting at or below [format %.4g $limit] s"
    }
    return $best
}

# split bands 0 to count-1 into three runs of neighbouring bands for three frequencies (fastest first,
# lowest bands first), each boundary band read in both runs so that every neighbouring pair shares a
# frequency. cost and penalty are dicts keyed "frequency,band"; base is a dict of each frequency's
# load before its bands. The split with the least penalty wins, then the least largest load, then the
# least sum of squared loads.
proc measure::band_split {frequencies count cost penalty base} {
    if {[llength $frequencies] != 3 || $count < 2} {
        error "measure: a split needs three frequencies and two or more bands"
    }
    foreach frequency $frequencies {
        if {![dict exists $base $frequency]} {
            error "measure: no base load at $frequency"
        }
        for {set band 0} {$band < $count} {incr band} {
            foreach table [list $cost $penalty] {
                if {![dict exists $table $frequency,$band] || ![string is double -strict [dict get $table $frequency,$band]]} {
                    error "measure: no cost or penalty for band $band at $frequency"
                }
            }
        }
    }
    set best ""
    set last [expr {$count - 1}]
    for {set first 0} {$first <= $last} {incr first} {
        for {set second $first} {$second <= $last} {incr second} {
            set runs [list [measure::range 0 $first] [measure::range $first $second] [measure::range $second $last]]
            set total 0.0
            set largest 0.0
            set squares 0.0
            foreach frequency $frequencies run $runs {
                set load [dict get $base $frequency]
                foreach band $run {
                    set load [expr {$load + [dict get $cost $frequency,$band]}]
                    set total [expr {$total + [dict get $penalty $frequency,$band]}]
                }
                set largest [expr {max($largest, $load)}]
                set squares [expr {$squares + $load * $load}]
            }
            set score [list $total $largest $squares]
            if {$best eq "" || [measure::before $score [lindex $best 0]]} {
                set best [list $score $runs]
            }
        }
    }
    return [lindex $best 1]
}

# 1 when list a comes before list b, comparing numbers in turn
proc measure::before {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

proc measure::range {from to} {
    set result {}
    for {set k $from} {$k <= $to} {incr k} {
        lappend result $k
    }
    return $result
}

# user plus system seconds of a shell's children, from the second line of sh's times
# ("1m23.400s 0m2.100s")
proc measure::process_cpu {text} {
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] != 2} {
        error "measure: times gave [llength $lines] lines, not 2"
    }
    set fields [lindex $lines 1]
    if {[llength $fields] != 2} {
        error "measure: garbled times line '$fields'"
    }
    set total 0.0
    foreach field $fields {
        if {![regexp {^(\d+)m(\d+(?:\.\d+)?)s$} $field -> minutes seconds]} {
            error "measure: garbled time '$field'"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# analysis CPU of each named piece of an ngspice log, in order, where each piece ends with
# "piece NAME done" and the running total of rusage time
proc measure::piece_cpu {text names} {
    set last 0.0
    set result {}
    foreach name $names {
        if {![regexp "(?n)^piece [string map {. \\.} $name] done\\s+^Total analysis time \\(seconds\\) = (\\S+)" $text -> total]
                || ![string is double -strict $total]} {
            error "measure: no analysis time after piece $name"
        }
        if {$total < $last} {
            error "measure: analysis time falls from $last to $total at piece $name"
        }
        lappend result [expr {$total - $last}]
        set last $total
    }
    return $result
}
