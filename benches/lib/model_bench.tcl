#!/usr/bin/env tclsh
# usage: tclsh benches/lib/model_bench.tcl [scan]
# Run through signoff, or with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
# With "scan" (or ZEBEL_MODEL_STAGE=scan) only the line table is measured, every band at fine 0 and 63
# at every frequency, and written.

namespace eval model_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable frequencies {400 500 560}
    variable codes {8 16 24 32 40 48 56}
    variable near_codes {16 32 48}
    # the codes the start search tries, 64 first and 48 last, next to the fine-63 settings' 64; a
# step of 48 codes and a change of code together lost a pulse and read 8 ps long at 560 MHz
    variable start_trims {64 80 96 112 16 32 48}
    # periods from a change to its reading window, and the window's length
    variable settle 2
    variable read 1
    # hold of a recheck, which reads two edges
    variable hold 6
    variable made 0
    variable slots 2
    variable cpu {}
}

source [file join $model_bench::root benches lib scan.tcl]
source [file join $model_bench::root benches lib vctrl.tcl]
source [file join $model_bench::root benches lib model_noise.tcl]

proc model_bench::setup {} {
    variable slots
    set slots [spice::env ZEBEL_MODEL_SLOTS $slots]
    variable dir
    variable header
    variable netlist
    variable kit
    variable vdd
    variable root
    set header [spice::env SIGNOFF_HEADER]
    set netlist [spice::env SIGNOFF_NETLIST]
    set dir [spice::env SIGNOFF_DIR]
    set vdd [spice::env SIGNOFF_VDD]
    file mkdir $dir
    set have [spice::read_file $netlist]
    foreach block {zebel_bias zebel_dcc zebel_split zebel_line zebel_dac zebel_sf zebel_bbpd
                   zebel_dcc_sense zebel_strongarm zebel_tap_mux zebel_pi zebel_tap_buffer zebel_delay_cell} {
        if {$block ni [spice::defined $have]} {
            error "block $block is missing from $netlist"
        }
    }
    set kit [file join $dir kit.spice]
    spice::write_file $kit [spice::kit_cells {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__inv_1} $have]
}

# Decks run as background jobs, at most slots at a time. Each job is {deck log ?command? ?then?
# ?otherwise?}; without a command the deck runs in ngspice. then is a script that runs in this
# namespace once the job has passed, and otherwise one that runs in its place once it has failed;
# each returns further jobs, which go to the front of the queue.
proc model_bench::run_all {jobs} {
    variable slots
    set ::env(OMP_NUM_THREADS) 1
    set waiting $jobs
    set running {}
    set failures {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $slots && [llength $waiting]} {
            lassign [lindex $waiting 0] deck log command then otherwise
            set waiting [lrange $waiting 1 end]
            file delete -force $log.rc $log.cpu
            if {$command eq ""} {
                set command "sh '[spice::slot_file $model_bench::dir]' ngspice -b '$deck'"
            }
            exec sh -c "$command > '$log' 2>&1; echo \$? > '$log.rc'; times > '$log.cpu'" &
            lappend running [list $deck $log $then $otherwise]
        }
        after 500
        set still {}
        foreach job $running {
            lassign $job deck log then otherwise
            if {[file exists $log.cpu] && [string trim [spice::read_file $log.cpu]] ne ""} {
                model_bench::count_cpu $deck $log.cpu
                set failed [catch {model_bench::check_log $deck $log} message]
                if {$failed && $otherwise ne ""} {
                    puts "[file tail $deck] failed, [lindex $otherwise 0] follows: [string map {= :} $message]"
                    if {[catch {namespace eval ::model_bench $otherwise} more]} {
                        lappend failures "after $deck: $more"
                    } else {
                        set waiting [concat $more $waiting]
                    }
                } elseif {$failed} {
                    lappend failures $message
                } elseif {$then ne "" && [catch {namespace eval ::model_bench $then} more]} {
                    lappend failures "after $deck: $more"
                } elseif {$then ne ""} {
                    set waiting [concat $more $waiting]
                }
            } else {
                lappend still $job
            }
        }
        set running $still
    }
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
}

# CPU of a finished job from the second line of the shell's times (its children)
proc model_bench::count_cpu {deck path} {
    variable cpu
    set seconds 0.0
    set line [lindex [split [string trim [spice::read_file $path]] "\n"] end]
    foreach field $line {
        if {[regexp {^(\d+)m([0-9.]+)s$} $field -> minutes rest]} {
            set seconds [expr {$seconds + 60 * $minutes + $rest}]
        }
    }
    dict set cpu [file rootname [file tail $deck]] $seconds
}

proc model_bench::check_log {deck log} {
    set text [spice::read_file $log]
    foreach pattern {{(?i)^\s*error[: ]} {(?i)timestep too small} {(?i)no such vector} {(?i)simulation interrupted}} {
        foreach line [split $text "\n"] {
            if {[regexp $pattern $line]} {
                error "ngspice failed in $deck: [string trim $line] (see $log)"
            }
        }
    }
    if {[string trim [spice::read_file $log.rc]] ne "0"} {
        error "ngspice exited with an error on $deck (see $log)"
    }
    if {[string first "deck done" $text] < 0} {
        error "ngspice stopped before the end of $deck (see $log)"
    }
}

# piecewise-linear level that takes each value from its time on, with 20 ps edges
proc model_bench::steps {name node changes} {
    set points [list 0 [lindex $changes 1]]
    foreach {time value} $changes {
        if {$time > 0} {
            lappend points [format %.6g $time] [lindex $points end] [format %.6g [expr {$time + 20e-12}]] $value
        }
    }
    return "v$name $node 0 pwl([join $points " "])"
}

# clock, corrector, splitter and line with their loads, as the top level connects them
proc model_bench::line_circuit {period {follower 0}} {
    variable header
    variable netlist
    variable kit
    set half [expr {$period / 2 - 50e-12}]
    set lines [list ".include $header" ".include $netlist" ".include $kit"]
    lappend lines "vdda vdda 0 {vdd}" "vbench vbench 0 {vdd}" "vssa vssa 0 0"
    lappend lines "vsource source 0 pulse(0 {vdd} 100p 50p 50p $half $period)"
    lappend lines "xdrive source 0 0 vbench vbench clk_in sky130_fd_sc_hd__clkbuf_4"
    lappend lines "xien 0 vssa vssa vdda vdda en sky130_fd_sc_hd__inv_1"
    lappend lines "xbias vdda vssa en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias"
    if {!$follower} {
        lappend lines "rsf ib_sf vssa 10k"
    }
    lappend lines "rmon ib_mon vssa 100k" "rmon8 ib_mon8 vssa 100k"
    lappend lines "xdcc vdda vssa clk_in trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_dcc clk_dcc zebel_dcc"
    lappend lines "xsplit vdda vssa clk_dcc ck ckb zebel_split"
    set aux {}
    foreach k {1 2 3 4 5 6 7 8} { lappend aux mux$k }
    foreach k {0 1 2 3 4 5 6 7} { lappend aux smp$k }
    lappend aux sense8 pd0 pd8 mon8
    lappend lines "xline vdda vssa ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 [join $aux " "] zebel_line"
    for {set k 0} {$k <= 8} {incr k} {
        lappend lines "cload_tap$k tap$k 0 30f"
    }
    return [list [join $lines "\n"] $aux]
}

# The line for the scan: corrector, splitter and bias as the top level connects them, with the
# line's band controls and the trim entering through kit inverters from the nodes that the scan
# drives. vctrl comes from a source at the DC level of each code, from the string and follower of
# the vctrl deck, as in the line and loop benches' code scans; the scan's thermometer sources drive
# nothing. The trim steps with the scan's schedule. Device bypass is safe at T/50 (line notes,
# run BX) and takes about a quarter off the CPU.
proc model_bench::scan_circuit {period changes trims} {
    variable vdd
    variable vctrl_table
    lassign [model_bench::line_circuit $period] circuit aux
    set lines [list $circuit]
    foreach node $aux {
        lappend lines "xload_$node $node vssa vssa vdda vdda load_$node sky130_fd_sc_hd__inv_1"
    }
    foreach name {mode c2 c1 c0} {
        lappend lines "xi_$name l_$name vssa vssa vdda vdda $name sky130_fd_sc_hd__inv_1"
    }
    set levels [list 0 [dict get $vctrl_table [lindex $changes 2]]]
    foreach {time band fine} $changes {
        lappend levels $time [dict get $vctrl_table $fine]
    }
    lappend lines [model_bench::steps ctl vctrl $levels]
    for {set bit 0} {$bit < 7} {incr bit} {
        set pairs [list 0 [expr {$bit == 6 ? 0 : $vdd}]]
        foreach {time band fine} $changes trim $trims {
            lappend pairs $time [expr {(($trim >> $bit) & 1) ? 0 : $vdd}]
        }
        lappend lines [model_bench::steps trim$bit l_trim$bit $pairs]
        lappend lines "xi_trim$bit l_trim$bit vssa vssa vdda vdda trim$bit sky130_fd_sc_hd__inv_1"
    }
    lappend lines ".options method=trap klu bypass=1"
    return [join $lines "\n"]
}

# Holds in periods. Each setting is read on the one ph0 edge that enters the line two to three
# periods after its change; the edge one period after a change still reads up to 7 ps off (run SR
# of the model notes). A trim step can follow at once, because it reaches only the pulses behind
# that edge. One more period lets the edge reach ph8 before a change of band or code, and two let
# the tap8 pulse of a trim point end before it. The last setting of a transient is held two
# periods more.
proc model_bench::holds {settings} {
    variable settle
    variable read
    set holds {}
    set count [llength $settings]
    for {set index 0} {$index < $count} {incr index} {
        set here [lrange [lindex $settings $index] 0 1]
        set before [lrange [lindex $settings [expr {$index - 1}]] 0 1]
        set after [lrange [lindex $settings [expr {$index + 1}]] 0 1]
        set hold [expr {$settle + $read}]
        if {$index == $count - 1} {
            incr hold 2
        } elseif {$here ne $after} {
            incr hold [expr {$index > 0 && $here eq $before ? 2 : 1}]
        }
        lappend holds $hold
    }
    return $holds
}

# Times by which a setting's read edge must have crossed the line and its tap8 pulse ended: the
# next change where that change moves band or code, or the end of the run; "" where it steps the
# trim alone.
proc model_bench::reading_ends {settings changes stop} {
    set ends {}
    set count [llength $settings]
    for {set index 0} {$index < $count} {incr index} {
        if {$index == $count - 1} {
            lappend ends $stop
        } elseif {[lrange [lindex $settings $index] 0 1] ne [lrange [lindex $settings [expr {$index + 1}]] 0 1]} {
            lappend ends [lindex $changes [expr {3 * ($index + 1)}]]
        } else {
            lappend ends ""
        }
    }
    return $ends
}

# One scan through the scan procedure, in a tclsh of its own so that two can run at once.
# settings are {band fine trim}; the job writes delay_ps, duty_pct, sense_pct, dcc_pct and a
# flag for a reading that the next change may have reached, for each. With holds given (a
# recheck), each setting is read on the edges two to four periods after its change.
proc model_bench::scan_job {name freq settings {holds ""}} {
    variable dir
    variable vdd
    variable root
    variable settle
    variable read
    set period [expr {1e-6 / $freq}]
    set points {}
    set trims {}
    foreach setting $settings {
        lassign $setting band fine trim
        lappend points $band $fine
        lappend trims $trim
    }
    set span $read
    if {$holds eq ""} {
        set holds [model_bench::holds $settings]
    } else {
        set span [expr {[lindex $holds 0] - $settle - 2}]
    }
    lassign [scan::plan $points $period $holds $settle $span] changes windows stop
    set ends [model_bench::reading_ends $settings $changes $stop]
    set circuit [file join $dir $name.circuit]
    spice::write_file $circuit [model_bench::scan_circuit $period $changes $trims]
    set script [file join $dir $name.tcl]
    set result [file join $dir $name.result]
    set lines [list "set argv0 job" "source [list [file join $root benches lib model_bench.tcl]]" "set model_bench::vdd $vdd"]
    # the thermometer inputs of this circuit drive nothing, so only mode and the band bits are driven
    lappend lines "set job \[scan::write [list $dir] $name \[spice::read_file [list $circuit]\] [list $points] $period $vdd\
        -holds [list $holds] -settle $settle -read $span -probes {v(sense8) v(clk_dcc)} -controls {mode c2 c1 c0} -save 1\]"
    lappend lines "spice::run \[dict get \$job deck\] \[dict get \$job log\]"
    lappend lines "lassign \[scan::read \$job\] delays windows columns"
    lappend lines "lassign \$columns times tap0 tap4 tap8 sense8 dcc"
    lappend lines "set rows \[model_bench::readings \$times \$tap0 \$tap8 \$sense8 \$dcc \$windows \$delays [list $ends] $period\]"
    lappend lines "spice::write_file [list $result] \[join \$rows \\n\]"
    lappend lines "puts {deck done}"
    spice::write_file $script [join $lines "\n"]
    return [list $script [file join $dir $name.job.log] "tclsh '$script'"]
}

proc model_bench::scan_result {name count} {
    variable dir
    set rows [split [string trim [spice::read_file [file join $dir $name.result]]] "\n"]
    if {[llength $rows] != $count} {
        error "scan $name gave [llength $rows] settings, not $count"
    }
    foreach row $rows {
        if {[llength $row] != 5} {
            error "scan $name gave a garbled reading: '$row'"
        }
    }
    return $rows
}

proc model_bench::readings {times tap0 tap8 sense8 dcc windows delays ends period} {
    variable vdd
    set mid [expr {$vdd / 2}]
    set edges [dict create ph0 [measure::crossings $times $tap0 $mid rise]]
    foreach {name wave} [list tap $tap8 sense $sense8 dcc $dcc] {
        dict set edges ${name}_rise [measure::crossings $times $wave $mid rise]
        dict set edges ${name}_fall [measure::crossings $times $wave $mid fall]
    }
    return [model_bench::pulse_rows $edges $windows $delays $ends $period]
}

# Each window holds the ph0 edges it read. tap8's pulse is the one that rises a line's delay after
# the last of them, and sense8 is its inverse through one more inverter. clk_dcc is read on its
# last pulse that rose in the period before the window, about a line's lead ahead of ph0, whether
# or not the line carries edges; a later pulse can end after the next trim step.
# A reading is flagged where its ph8 edge comes after the time that the next change may reach
# it, and its tap8 duty is left out where the pulse ends after that time.
proc model_bench::pulse_rows {edges windows delays ends period} {
    foreach key {ph0 tap_rise tap_fall sense_rise sense_fall dcc_rise dcc_fall} {
        if {![dict exists $edges $key]} {
            error "no $key edges for the scan's readings"
        }
    }
    set rows {}
    foreach {from to} $windows delay $delays end $ends {
        set dcc ""
        foreach rise [dict get $edges dcc_rise] {
            if {$rise < $from - $period || $rise >= $to - $period} {
                continue
            }
            if {![catch {measure::next_edge [dict get $edges dcc_fall] $rise} fall] && $fall - $rise < $period} {
                set dcc [expr {100.0 * ($fall - $rise) / $period}]
            }
        }
        if {$dcc eq ""} {
            error [format "clk_dcc shows no whole pulse before the window at %.3f ns" [expr {$from * 1e9}]]
        }
        if {[scan::dead $delay]} {
            lappend rows [list dead "" "" $dcc 0]
            continue
        }
        set last ""
        foreach edge [dict get $edges ph0] {
            if {$edge >= $from && $edge < $to} {
                set last $edge
            }
        }
        set arrival [expr {$last + $delay}]
        set late [expr {$end ne "" && $arrival > $end}]
        set duty ""
        set sense ""
        if {![catch {measure::nearest_edge [dict get $edges tap_rise] $arrival} rise] && abs($rise - $arrival) < $period / 8
                && ![catch {measure::next_edge [dict get $edges tap_fall] $rise} fall] && $fall - $rise < $period} {
            set duty [expr {100.0 * ($fall - $rise) / $period}]
            if {$end ne "" && $fall > $end} {
                set duty ""
            }
            if {$duty ne "" && ![catch {measure::nearest_edge [dict get $edges sense_fall] $rise} low]
                    && ![catch {measure::nearest_edge [dict get $edges sense_rise] $fall} high]
                    && abs($low - $rise) < $period / 4 && abs($high - $fall) < $period / 4} {
                set sense [expr {100.0 * (1.0 - ($high - $low) / $period)}]
            }
        }
        lappend rows [list [expr {$delay * 1e12}] $duty $sense $dcc $late]
    }
    return $rows
}

# Settings of the first scan at a frequency. At 500 MHz it reads the start setting at the trims
# the start search tries and then every band at fine 63, which the band search and the false-lock
# cases read. At 400 and 560 MHz the bands about the lock band that the 500 MHz scan predicts
# stand in for the ladder, with band 0 at fine 63 for the band-0 end of the 400/560 rule. The
# table stage reads every band at fine 0 and 63 at every frequency.
proc model_bench::ladder_settings {freq {near {}}} {
    variable stage
    variable start_trims
    if {$stage eq "scan"} {
        set settings {}
        for {set band 0} {$band < 16} {incr band} { lappend settings [list $band 0 64] }
        for {set band 0} {$band < 16} {incr band} { lappend settings [list $band 63 64] }
        return $settings
    }
    set settings [lmap trim $start_trims {list 0 0 $trim}]
    if {$freq == 500} {
        for {set band 0} {$band < 16} {incr band} { lappend settings [list $band 63 64] }
        return $settings
    }
    foreach band [lsort -integer -unique [concat 0 $near]] {
        lappend settings [list $band 63 64]
    }
    return $settings
}

# bands about the lock band that the 500 MHz readings predict at freq: the first band whose fine 63
# reaches freq's period at 500 MHz (band 15 where none does) and its neighbours
proc model_bench::near_bands {readings freq} {
    set delays {}
    for {set band 0} {$band < 16} {incr band} {
        if {![dict exists $readings "$band 63 64"]} {
            error "the 500 MHz scan has no reading of band $band at fine 63"
        }
        lappend delays [lindex [dict get $readings "$band 63 64"] 0]
    }
    set index [scan::first_late $delays [expr {1e6 / $freq}]]
    set band [expr {$index < 0 ? 15 : $index}]
    return [lmap near [list [expr {$band - 1}] $band [expr {$band + 1}]] {expr {$near < 0 || $near > 15 ? [continue] : $near}}]
}

# The lock band from the fine-63 readings of one frequency: the first late band whose band below
# was read and is not late. Returns {band missing}, with the bands still to read at fine 63 before
# the band can be named, and band 15 where every band up to 15 was read and none is late.
proc model_bench::lock_candidate {readings freq} {
    set period_ps [expr {1e6 / $freq}]
    set read [dict create]
    dict for {key reading} $readings {
        lassign $key band fine trim
        if {$fine == 63 && $trim == 64} {
            dict set read $band [lindex $reading 0]
        }
    }
    if {![dict size $read]} {
        error "no band was read at fine 63 at $freq MHz"
    }
    foreach band [lsort -integer [dict keys $read]] {
        set delay [dict get $read $band]
        if {![scan::dead $delay] && $delay >= $period_ps} {
            if {$band == 0 || [dict exists $read [expr {$band - 1}]]} {
                return [list $band {}]
            }
            return [list $band [list [expr {$band - 1}]]]
        }
    }
    set top [tcl::mathfunc::max {*}[dict keys $read]]
    if {$top == 15} {
        return {15 {}}
    }
    return [list "" [lmap band [list [expr {$top + 1}] [expr {$top + 2}]] {expr {$band > 15 ? [continue] : $band}}]]
}

# The start search replayed on the start setting's points {trim dcc duty} for an input duty, with
# the comparator's offset taken as zero: bits 6 to 4 tried from 64, a bit dropped where ph8's
# duty reads above 50%, and bit 3 set on the result. An input duty d puts clk_dcc at its duty at
# the trim plus 100 (d - 0.5), and ph8 follows clk_dcc as the points give it.
proc model_bench::start_result {points duty_in} {
    set trims [lmap point $points {lindex $point 0}]
    set dccs [lmap point $points {lindex $point 1}]
    set duties [lmap point $points {lindex $point 2}]
    set trim 0
    foreach bit {6 5 4} {
        set trim [expr {$trim | (1 << $bit)}]
        set x [expr {[model_bench::along $trim $trims $dccs] + 100.0 * ($duty_in - 0.5)}]
        if {[model_bench::along $x $dccs $duties] > 50.0} {
            set trim [expr {$trim & ~(1 << $bit)}]
        }
    }
    return [expr {$trim | 8}]
}

# linear between the points and along the end segments beyond them; xs rising
proc model_bench::along {x xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "two or more points are needed to read between them"
    }
    set count [llength $xs]
    set index 1
    while {$index < $count - 1 && $x > [lindex $xs $index]} {
        incr index
    }
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Trims of the lock band at fine 63: the window of the lock-band search about the start result S
# for a 50% input (S - 32 to S + 31, clamped to 0 to 127) every 16 codes and its ends, then on
# every 16 codes outward until clk_dcc covers what the windows of a 40% and a 60% input reach, and
# 64, where the line table is read. Codes above 64 come first, rising, and then those below,
# falling, so that a dead end of the range comes last in its direction.
proc model_bench::lock_trims {points} {
    set trims [lmap point $points {lindex $point 0}]
    set dccs [lmap point $points {lindex $point 1}]
    set start [model_bench::start_result $points 0.5]
    set low [expr {max(0, $start - 32)}]
    set high [expr {min(127, $start + 31)}]
    set codes [list 64 $high]
    for {set code $low} {$code < $high} {incr code 16} {
        lappend codes $code
    }
    set reach_low $low
    set reach_high $high
    foreach duty_in {0.4 0.6} {
        set centre [model_bench::start_result $points $duty_in]
        foreach code [list [expr {max(0, $centre - 32)}] [expr {min(127, $centre + 31)}]] {
            set x [expr {[model_bench::along $code $trims $dccs] + 100.0 * ($duty_in - 0.5)}]
            set equal [model_bench::along $x $dccs $trims]
            set reach_low [expr {min($reach_low, $equal)}]
            set reach_high [expr {max($reach_high, $equal)}]
        }
    }
    for {set code $low} {$code > $reach_low && $code > 0} {} {
        set code [expr {max(0, $code - 16)}]
        lappend codes $code
    }
    for {set code $high} {$code < $reach_high && $code < 127} {} {
        set code [expr {min(127, $code + 16)}]
        lappend codes $code
    }
    set codes [lsort -integer -unique $codes]
    return [concat 64 [lmap code $codes {expr {$code > 64 ? $code : [continue]}}] \
        [lreverse [lmap code $codes {expr {$code < 64 ? $code : [continue]}}]]]
}

# start setting's live points {trim dcc duty} at a frequency
proc model_bench::start_points {readings} {
    set points {}
    dict for {key reading} $readings {
        lassign $key band fine trim
        lassign $reading delay duty sense dcc
        if {$band == 0 && $fine == 0 && ![scan::dead $delay]} {
            if {$duty eq ""} {
                error "the start setting at trim $trim shows no tap8 pulse"
            }
            lappend points [list $trim $dcc $duty]
        }
    }
    if {[llength $points] < 2} {
        error "the start setting carries edges at [llength $points] trims, too few to replay the start search"
    }
    return [lsort -integer -index 0 $points]
}

# Settings of the lock band's scan: fine 0 and the sampled codes of the lock band, fine 0 and 63 of
# the band above for the band read again after the lock-band trim, what the band search still
# needs at fine 63, and the lock band at fine 63 through its trims; only the codes in the table
# stage
proc model_bench::lock_settings {freq band readings} {
    variable stage
    variable codes
    variable near_codes
    set settings {}
    set wanted [expr {$freq == 500 || $stage eq "scan" ? $codes : $near_codes}]
    foreach fine [concat 0 $wanted] {
        lappend settings [list $band $fine 64]
    }
    if {$band < 15} {
        lappend settings [list [expr {$band + 1}] 0 64] [list [expr {$band + 1}] 63 64]
    }
    if {$band > 0} {
        lappend settings [list [expr {$band - 1}] 63 64]
    }
    set settings [lmap setting $settings {expr {[dict exists $readings $setting] ? [continue] : $setting}}]
    if {$stage ne "scan"} {
        foreach trim [model_bench::lock_trims [model_bench::start_points $readings]] {
            lappend settings [list $band 63 $trim]
        }
    }
    return $settings
}

# band and vctrl of the lock at a frequency: the first band whose fine 63 reaches a period, and
# the sampled code nearest the period in it. Where no band reaches, the longest live setting
# stands in, and the last element is 0.
proc model_bench::lock_setting {rows freq} {
    variable vctrl_table
    set period_ps [expr {1e6 / $freq}]
    set band ""
    set longest ""
    foreach row [lsort -integer -index 1 $rows] {
        lassign $row f b fine delay
        if {$f != $freq || $delay eq "dead"} {
            continue
        }
        if {$longest eq "" || $delay > [lindex $longest 2]} {
            set longest [list $b $fine $delay]
        }
        if {$band eq "" && $fine == 63 && $delay >= $period_ps} {
            set band $b
        }
    }
    if {$longest eq ""} {
        error "the line carries no edges at $freq MHz"
    }
    if {$band eq ""} {
        lassign $longest band fine
        return [list $band [dict get $vctrl_table $fine] $fine 0]
    }
    set best ""
    foreach row $rows {
        lassign $row f b fine delay
        if {$f == $freq && $b == $band && $delay ne "dead" && ($best eq "" || abs($delay - $period_ps) < $error)} {
            set best $fine
            set error [expr {abs($delay - $period_ps)}]
        }
    }
    return [list $band [dict get $vctrl_table $best] $best 1]
}

# commit of the line and its cells, marked where the working copy differs from it
proc model_bench::line_commit {} {
    variable root
    set files {spice/zebel_line.spice spice/zebel_delay_cell.spice spice/zebel_tap_buffer.spice}
    if {[catch {exec git -C $root log -n 1 --format=%h -- {*}$files} commit] || $commit eq ""} {
        return "an unknown commit"
    }
    if {[catch {exec git -C $root diff --quiet HEAD -- {*}$files}]} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

proc model_bench::write_line {path rows first} {
    set text "$first\n# freq_mhz band fine delay_ps\n"
    foreach row [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $rows]]] {
        lassign $row freq band fine delay
        if {$delay eq "dead"} {
            append text [format "%g %d %d dead\n" $freq $band $fine]
        } else {
            append text [format "%g %d %d %.3f\n" $freq $band $fine $delay]
        }
    }
    spice::write_file $path $text
}

# BBPD: ph0 and ph8 stand-ins through tap buffers, ph8 skewed by a step each logic cycle; the
# decision is read at each rising edge of clk_ctl, as the logic reads it
proc model_bench::bbpd_deck {skews name} {
    variable dir
    variable header
    variable netlist
    variable kit
    variable vdd
    set period 2e-9
    set logic [expr {8 * $period}]
    set lines [list "* zebel model detector" ".include $header" ".include $netlist" ".include $kit"]
    lappend lines "vdda vdda 0 {vdd}" "vssa vssa 0 0"
    set ref {}
    set fb {}
    set start 4e-9
    set edge 60e-12
    for {set cycle 0} {$cycle < [llength $skews]} {incr cycle} {
        set skew [expr {[lindex $skews $cycle] * 1e-12}]
        for {set k 0} {$k < 8} {incr k} {
            set t [expr {$start + ($cycle * 8 + $k) * $period}]
            lappend ref $t 0 [expr {$t + $edge}] $vdd [expr {$t + $period / 2}] $vdd [expr {$t + $period / 2 + $edge}] 0
            set u [expr {$t + $skew}]
            lappend fb $u 0 [expr {$u + $edge}] $vdd [expr {$u + $period / 2}] $vdd [expr {$u + $period / 2 + $edge}] 0
        }
    }
    lappend lines "vph0 ph0 0 pwl(0 0 [join [lmap v $ref {format %.6g $v}] " "])"
    lappend lines "vph8 ph8 0 pwl(0 0 [join [lmap v $fb {format %.6g $v}] " "])"
    foreach k {0 8} {
        lappend lines "xb$k vdda vssa ph$k tap$k mux$k smp$k sense$k pd$k zebel_tap_buffer" "ctap$k tap$k 0 30f"
        foreach node "mux$k smp$k sense$k" { lappend lines "xl_$node $node vssa vssa vdda vdda y_$node sky130_fd_sc_hd__inv_1" }
    }
    # clk_ctl falls 8 ns into each logic cycle, so the retimed decision of the cycle's skew is
    # read at the rising edge that ends it
    set first [expr {$start + $logic / 2}]
    lappend lines "vck ckin 0 pulse(0 {vdd} $first 60p 60p [expr {$logic / 2 - 60e-12}] $logic)"
    lappend lines "xck ckin vssa vssa vdda vdda clk_ctl sky130_fd_sc_hd__inv_1"
    lappend lines "xdut vdda vssa pd0 pd8 clk_ctl late zebel_bbpd"
    lappend lines "xload late vssa vssa vdda vdda late_y sky130_fd_sc_hd__inv_1"
    set stop [expr {$start + [llength $skews] * $logic + 0.5e-9}]
    lappend lines ".options method=trap klu"
    lappend lines ".tran 5p $stop 0 20p"
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save v(clk_ctl) v(late)" "run" \
        "wrdata [file join $dir $name.txt] v(clk_ctl) v(late)" "echo deck done" "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines "\n"]
    return [list $deck [file join $dir $name.log]]
}

# levels of late at each rising clk_ctl edge, as fractions of vdd
proc model_bench::bbpd_levels {path count} {
    variable vdd
    lassign [loop::read_table $path 2] times clock late
    set rises [measure::crossings $times $clock [expr {$vdd / 2}] rise]
    if {[llength $rises] < $count} {
        error "the detector bench shows [llength $rises] clk_ctl edges, not $count"
    }
    set levels {}
    foreach rise [lrange $rises 0 [expr {$count - 1}]] {
        set at [expr {$rise - 0.2e-9}]
        set value ""
        foreach t $times v $late {
            if {$t >= $at} {
                set value $v
                break
            }
        }
        lappend levels [expr {$value / $vdd}]
    }
    return $levels
}

# offset: the skew where the decision turns late, against the sign of the skew; aperture: the
# span of skews whose level is neither below 10% nor above 90%
proc model_bench::bbpd_figures {skews levels} {
    if {[llength $skews] != [llength $levels] || [llength $skews] < 3} {
        error "detector skews and levels do not pair"
    }
    set turn ""
    set unclean {}
    foreach skew $skews level $levels {
        if {$level > 0.1 && $level < 0.9} {
            lappend unclean $skew
        }
    }
    foreach a [lrange $skews 0 end-1] b [lrange $skews 1 end] la [lrange $levels 0 end-1] lb [lrange $levels 1 end] {
        if {$la < 0.5 && $lb >= 0.5} {
            if {$turn ne ""} {
                error "the detector turns late more than once over the skew sweep"
            }
            set turn [expr {$a + ($b - $a) * (0.5 - $la) / ($lb - $la)}]
        }
    }
    if {$turn eq ""} {
        error "the detector never turns late over the skew sweep"
    }
    if {[lindex $levels 0] >= 0.5 || [lindex $levels end] < 0.5} {
        error "the detector reads late at the early end or early at the late end"
    }
    set aperture [expr {[llength $unclean] ? [tcl::mathfunc::max {*}$unclean] - [tcl::mathfunc::min {*}$unclean] : 0.0}]
    return [list [expr {-$turn}] $aperture]
}

# comparator: differential input stepped each logic cycle about the sense reference, through
# the sense filter's output impedance; the sense block gives the reference itself
proc model_bench::cmp_deck {steps name} {
    variable dir
    variable header
    variable netlist
    variable kit
    variable vdd
    set logic 16e-9
    set lines [list "* zebel model comparator" ".include $header" ".include $netlist" ".include $kit"]
    lappend lines "vdda vdda 0 {vdd}" "vssa vssa 0 0"
    lappend lines "xsense vdda vssa vssa vs_unused vref zebel_dcc_sense"
    # the first decision only sets the output latch, so a warm-up step at the first level leads
    set steps [concat [lindex $steps 0] $steps]
    set changes [list 0 [expr {[lindex $steps 0] * 1e-3}]]
    set start 4e-9
    for {set k 0} {$k < [llength $steps]} {incr k} {
        lappend changes [expr {$start + $k * $logic + 1e-9}] [expr {[lindex $steps $k] * 1e-3}]
    }
    lappend lines [model_bench::steps diff vd $changes]
    lappend lines "ediff ip vref vd 0 1" "rip ip inp 10k" "cip inp 0 250f" "rin vref inn 10k" "cin inn 0 250f"
    set first [expr {$start + $logic / 2}]
    lappend lines "vck ckin 0 pulse({vdd} 0 $first 100p 100p [expr {$logic / 2 - 100e-12}] $logic)"
    lappend lines "xck ckin vssa vssa vdda vdda clk sky130_fd_sc_hd__inv_1"
    lappend lines "xdut vdda vssa clk inp inn q zebel_strongarm"
    lappend lines "xload q vssa vssa vdda vdda q_y sky130_fd_sc_hd__inv_1"
    set stop [expr {$start + [llength $steps] * $logic + 1e-9}]
    lappend lines ".options method=trap klu"
    lappend lines ".tran 20p $stop 0 100p"
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save v(clk) v(q) v(vref)" "run" \
        "wrdata [file join $dir $name.txt] v(clk) v(q) v(vref)" "echo deck done" "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines "\n"]
    return [list $deck [file join $dir $name.log]]
}

proc model_bench::cmp_read {path steps} {
    variable vdd
    lassign [loop::read_table $path 3] times clock q vref
    # the comparator decides on the rising edge of its clock, half a logic cycle into each step
    set rises [measure::crossings $times $clock [expr {$vdd / 2}] rise]
    set levels {}
    set index 0
    foreach rise [lrange $rises 1 end] {
        if {[llength $levels] == [llength $steps]} {
            break
        }
        set at [expr {$rise + 7e-9}]
        while {$index < [llength $times] - 1 && [lindex $times $index] < $at} {
            incr index
        }
        lappend levels [expr {[lindex $q $index] / $vdd}]
    }
    if {[llength $levels] != [llength $steps]} {
        error "the comparator bench shows [llength $levels] decisions for [llength $steps] steps"
    }
    set offset [model_bench::threshold $steps $levels]
    return [list $offset [expr {([lindex $vref 0] - $vdd / 2) * 1e3}]]
}

# input at which a rising sweep of decisions turns from low to high, linear between the steps
proc model_bench::threshold {inputs levels} {
    set turn ""
    foreach a [lrange $inputs 0 end-1] b [lrange $inputs 1 end] la [lrange $levels 0 end-1] lb [lrange $levels 1 end] {
        if {$la < 0.5 && $lb >= 0.5} {
            if {$turn ne ""} {
                error "the decision turns more than once over the sweep"
            }
            set turn [expr {$a + ($b - $a) * (0.5 - $la) / ($lb - $la)}]
        }
    }
    if {$turn eq "" || [lindex $levels 0] >= 0.5 || [lindex $levels end] < 0.5} {
        error "the decision does not turn once from low to high over the sweep"
    }
    return $turn
}

proc model_bench::sweep {from to step} {
    set values {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend values [expr {$from + $k * $step}]
    }
    return $values
}

proc model_bench::figure {name value {form %.3f}} {
    puts "$name = [format $form $value]"
}

# the detector's sweep: whole picoseconds over +-12 ps, then 0.1 ps steps over +-1 ps about the
# turn of the first, where the decision is read apart from its neighbours
proc model_bench::fine_skews {coarse levels} {
    set offset [lindex [model_bench::bbpd_figures $coarse $levels] 0]
    set centre [expr {round(-$offset * 10) / 10.0}]
    return [model_bench::sweep [expr {$centre - 1.0}] [expr {$centre + 1.0}] 0.1]
}

# skews and levels of two sweeps in one rising list; a skew read twice keeps the fine reading
proc model_bench::merge_sweeps {skews levels more more_levels} {
    set merged [dict create]
    foreach skew $skews level $levels {
        dict set merged [format %.2f $skew] $level
    }
    foreach skew $more level $more_levels {
        dict set merged [format %.2f $skew] $level
    }
    set keys [lsort -real [dict keys $merged]]
    return [list $keys [lmap key $keys {dict get $merged $key}]]
}

# Steps that follow a finished job, each returning the jobs it makes possible. At 500 MHz the
# first scan leads to the lock band's scan and to the first scans at 400 and 560 MHz; at each
# frequency the lock band's scan follows once the fine-63 readings name the lock band, and at
# 500 MHz the noise circuit's free run follows it. The detector's fine sweep follows the coarse
# one.
proc model_bench::job {freq kind settings} {
    variable scans
    variable made
    set name ${kind}_${freq}_[incr made]
    dict set scans $freq pending $name $settings
    return [concat [model_bench::scan_job $name $freq $settings] [list [list model_bench::after_scan $freq $name]]]
}

proc model_bench::after_scan {freq name} {
    variable scans
    variable hold
    set settings [dict get $scans $freq pending $name]
    set results [model_bench::scan_result $name [llength $settings]]
    foreach setting $settings result $results {
        dict set scans $freq readings $setting [lrange $result 0 3]
    }
    lassign [model_bench::suspects $settings $results] suspects long
    if {![llength $suspects] && ![llength $long]} {
        return [model_bench::next_step $freq]
    }
    set again [model_bench::recheck_settings $suspects $long]
    dict set scans $freq pending ${name}_again $again
    dict set scans $freq suspects ${name}_again [list $suspects $long]
    return [list [concat [model_bench::scan_job ${name}_again $freq $again [lrepeat [llength $again] $hold]] \
        [list [list model_bench::after_recheck $freq ${name}_again]]]]
}

# A line that has died can take several periods to carry edges again, and while it recovers it
# reads dead or long. A setting right after a dead one is therefore read once more after twelve
# periods at the start setting, which must then read as it did in the frequency's first scan. A
# trim that steps on outward from a dead trim of the same setting is dead by the trim table's rule
# and is not read again. A setting flagged because the next change may have reached its edge (a
# line longer than about 1.5 T) is read again with the two edges and two periods after them that a
# hold of six gives, after one hold at the start setting. Returns {suspects long}.
proc model_bench::suspects {settings results} {
    set chosen {}
    set long {}
    for {set index 0} {$index < [llength $results]} {incr index} {
        set setting [lindex $settings $index]
        set after_dead [expr {$index > 0 && [scan::dead [lindex $results [expr {$index - 1}] 0]]}]
        if {$after_dead} {
            set before [lindex $settings [expr {$index - 1}]]
            set outward [expr {[lrange $before 0 1] eq [lrange $setting 0 1]
                && ([lindex $before 2] - 64) * ([lindex $setting 2] - 64) > 0
                && abs([lindex $setting 2] - 64) > abs([lindex $before 2] - 64)}]
            if {!$outward} {
                lappend chosen $setting
                continue
            }
        }
        if {[lindex $results $index 4]} {
            lappend long $setting
        }
    }
    return [list $chosen $long]
}

proc model_bench::recheck_settings {suspects {long {}}} {
    set again {}
    foreach setting $suspects {
        lappend again {0 0 64} {0 0 64} $setting
    }
    if {[llength $long]} {
        lappend again {0 0 64} {*}$long
    }
    return $again
}

# the readings of a recheck put in place of the first ones, once the start setting has read
# within 10 ps of its first reading before each
proc model_bench::merge_recheck {readings suspects again {long {}}} {
    if {![dict exists $readings {0 0 64}]} {
        error "the start setting has no first reading to check a recheck against"
    }
    set start [lindex [dict get $readings {0 0 64}] 0]
    set checks {}
    set count [expr {3 * [llength $suspects]}]
    foreach setting $suspects {first restart reading} [lrange $again 0 [expr {$count - 1}]] {
        lappend checks [lindex $restart 0]
        dict set readings $setting [lrange $reading 0 3]
    }
    if {[llength $long]} {
        lappend checks [lindex $again $count 0]
        foreach setting $long reading [lrange $again [expr {$count + 1}] end] {
            dict set readings $setting [lrange $reading 0 3]
        }
    }
    foreach level $checks {
        if {[scan::dead $level] || [scan::dead $start] || abs($level - $start) > 10.0} {
            error "the start setting reads $level ps on a return to it, against $start ps in the first scan"
        }
    }
    return $readings
}

proc model_bench::after_recheck {freq name} {
    variable scans
    lassign [dict get $scans $freq suspects $name] suspects long
    set again [model_bench::scan_result $name [llength [model_bench::recheck_settings $suspects $long]]]
    set readings [model_bench::merge_recheck [dict get $scans $freq readings] $suspects $again $long]
    dict set scans $freq readings $readings
    foreach setting [concat $suspects $long] {
        lassign $setting band fine trim
        set reading [lindex [dict get $readings $setting] 0]
        puts "read again: band $band, fine $fine, trim $trim, $freq MHz:\
            [expr {[scan::dead $reading] ? "dead" : [format "%.1f ps" $reading]}]"
    }
    return [model_bench::next_step $freq]
}

proc model_bench::next_step {freq} {
    variable scans
    variable stage
    variable frequencies
    variable lock_setting
    set readings [dict get $scans $freq readings]
    set jobs {}
    if {$freq == 500 && $stage ne "scan" && ![dict exists $scans 500 spread]} {
        dict set scans 500 spread 1
        foreach other $frequencies {
            if {$other != 500} {
                lappend jobs [model_bench::job $other bands [model_bench::ladder_settings $other [model_bench::near_bands $readings $other]]]
            }
        }
    }
    lassign [model_bench::lock_candidate $readings $freq] band missing
    if {[llength $missing]} {
        return [concat [list [model_bench::job $freq near [lmap near $missing {list $near 63 64}]]] $jobs]
    }
    if {![dict exists $scans $freq lock] || [dict get $scans $freq lock] != $band} {
        dict set scans $freq lock $band
        return [concat [list [model_bench::job $freq lock [model_bench::lock_settings $freq $band $readings]]] $jobs]
    }
    if {$freq == 500 && $stage ne "scan"} {
        dict set scans 500 rows [model_bench::line_rows $readings 500]
        set lock_setting [model_bench::lock_setting [dict get $scans 500 rows] 500]
        return [concat $jobs [model_bench::noise_start $lock_setting]]
    }
    return $jobs
}

# line table rows {freq band fine delay} of the readings at trim 64
proc model_bench::line_rows {readings freq} {
    set rows {}
    dict for {key reading} $readings {
        lassign $key band fine trim
        if {$trim == 64} {
            lappend rows [list $freq $band $fine [lindex $reading 0]]
        }
    }
    return $rows
}

# trim table rows {freq band fine trim dcc delay duty} of the start setting and the lock band at
# fine 63, delay in ps
proc model_bench::trim_rows {readings freq band} {
    set rows {}
    dict for {key reading} $readings {
        lassign $key b fine trim
        if {!(($b == 0 && $fine == 0) || ($b == $band && $fine == 63))} {
            continue
        }
        lassign $reading delay duty sense dcc
        if {$dcc eq ""} {
            error "band $b, fine $fine, trim $trim at $freq MHz has no clk_dcc reading"
        }
        if {[scan::dead $delay]} {
            lappend rows [list $freq $b $fine $trim $dcc dead dead]
        } elseif {$duty eq ""} {
            error "band $b, fine $fine, trim $trim at $freq MHz carries edges but shows no tap8 pulse"
        } else {
            lappend rows [list $freq $b $fine $trim $dcc $delay $duty]
        }
    }
    return [lsort -integer -index 1 [lsort -integer -index 3 $rows]]
}

proc model_bench::write_trims {path rows first} {
    set text "$first\n# freq_mhz band fine trim dcc_pct delay_ps duty_pct\n"
    foreach row $rows {
        lassign $row freq band fine trim dcc delay duty
        if {$delay eq "dead"} {
            append text [format "%g %d %d %d %.3f dead dead\n" $freq $band $fine $trim $dcc]
        } else {
            append text [format "%g %d %d %d %.3f %.3f %.3f\n" $freq $band $fine $trim $dcc $delay $duty]
        }
    }
    spice::write_file $path $text
}

proc model_bench::after_coarse {coarse} {
    variable dir
    variable sweeps
    set levels [model_bench::bbpd_levels [file join $dir bbpd_coarse.txt] [llength $coarse]]
    set fine [model_bench::fine_skews $coarse $levels]
    set sweeps [list $coarse $levels $fine]
    return [list [model_bench::bbpd_deck $fine bbpd_fine]]
}

proc model_bench::run {{mode all}} {
    variable dir
    variable vdd
    variable root
    variable header
    variable netlist
    variable kit
    variable frequencies
    variable hold
    variable cpu
    variable stage $mode
    variable scans [dict create]
    model_bench::setup
    set start [clock milliseconds]
    variable vctrl_table [vctrl::table $dir $header $netlist $kit $vdd]
    dict set cpu vctrl [expr {([clock milliseconds] - $start) / 1000.0}]

    # the 500 MHz scan first, since every other scan and the noise decks wait for it; the
    # detector and the comparator fill the slots
    set coarse [model_bench::sweep -12 12 1]
    set steps [model_bench::sweep -10 10 0.25]
    set jobs [list [model_bench::job 500 bands [model_bench::ladder_settings 500]]]
    if {$stage eq "scan"} {
        foreach freq $frequencies {
            if {$freq != 500} {
                lappend jobs [model_bench::job $freq bands [model_bench::ladder_settings $freq]]
            }
        }
    } else {
        lappend jobs [concat [model_bench::bbpd_deck $coarse bbpd_coarse] [list "" [list model_bench::after_coarse $coarse]]] \
            [model_bench::cmp_deck $steps cmp]
    }
    model_bench::run_all $jobs

    set rows {}
    foreach freq $frequencies {
        lappend rows {*}[model_bench::line_rows [dict get $scans $freq readings] $freq]
    }
    model_bench::write_line [file join $dir line.txt] $rows \
        "# generated by make plant-tables (benches/lib/model_bench.tcl scan) from spice/zebel_line.spice at [model_bench::line_commit], [spice::env SIGNOFF_CORNER]"
    set dead [lsearch -all -inline -index 3 $rows dead]
    foreach row $dead {
        lassign $row freq band fine
        puts "dead setting: band $band, fine $fine, $freq MHz"
    }
    puts "dead_settings = [llength $dead]"
    if {$stage eq "scan"} {
        return
    }

    # trim points of the start setting and the lock band
    set trim_rows {}
    foreach freq $frequencies {
        set band [dict get $scans $freq lock]
        set points [model_bench::trim_rows [dict get $scans $freq readings] $freq $band]
        foreach row $points {
            lassign $row f b fine trim dcc delay
            if {$delay eq "dead"} {
                puts "dead trim: band $b, fine $fine, trim $trim, $freq MHz"
            }
        }
        lappend trim_rows {*}$points
    }
    model_bench::write_trims [file join $dir trim.txt] $trim_rows \
        "# written by benches/lib/model_bench.tcl from its scans at [model_bench::line_commit], [spice::env SIGNOFF_CORNER]"

    # detector and comparator
    variable sweeps
    lassign $sweeps coarse coarse_levels fine
    lassign [model_bench::merge_sweeps $coarse $coarse_levels $fine \
        [model_bench::bbpd_levels [file join $dir bbpd_fine.txt] [llength $fine]]] skews levels
    lassign [model_bench::bbpd_figures $skews $levels] offset aperture
    lassign [model_bench::cmp_read [file join $dir cmp.txt] $steps] cmp_mv vref_mv
    model_bench::figure pd_offset_ps $offset
    model_bench::figure pd_aperture_ps $aperture
    model_bench::figure cmp_offset_mv $cmp_mv
    model_bench::figure vref_error_mv $vref_mv

    # sense8 reads the inverse of tap8; its comparator output is high when tap8's duty is low
    set skew {}
    foreach freq $frequencies {
        dict for {key reading} [dict get $scans $freq readings] {
            lassign $reading delay duty sense
            if {$duty ne "" && $sense ne ""} {
                lappend skew [expr {100.0 - $duty - $sense}]
            }
        }
    }
    set text "# band trim duty_pct (tap8, 500 MHz)\n"
    foreach row $trim_rows {
        lassign $row freq band fine trim dcc delay duty
        if {$freq == 500 && $delay ne "dead"} {
            append text [format "%d %d %.4f\n" $band $trim $duty]
        }
    }
    spice::write_file [file join $dir duty.txt] $text
    if {![llength $skew]} {
        error "no setting shows both tap8 and sense8 edges"
    }
    set sense_skew [measure::mean $skew]
    model_bench::figure sense_skew_pct $sense_skew
    # vref comes from a replica of the aux_sense inverter loaded as the filter loads sense8, so it
    # sits where vsense settles for a 50% duty, away from mid-supply; its distance from mid-supply
    # is printed but is no offset (the sense bench judges vsense against vref at 50%)
    set cmp_pct [expr {$sense_skew + 100.0 * $cmp_mv * 1e-3 / $vdd}]
    # zebel_top takes vref on the comparator's positive input, so cmp_high reads ph8 above 50%
    # when sense8 is the inverse of tap8, and the sense is turned otherwise
    set inverted [expr {abs($sense_skew) >= 10.0}]
    puts "cmp_high_for_low_duty = $inverted"
    spice::write_file [file join $dir blocks.txt] \
        "pd_offset_ps = $offset\npd_aperture_ps = $aperture\ncmp_offset_pct = $cmp_pct\ncmp_inverted = $inverted\n"

    # impulse sensitivities and noise densities at the lock setting
    variable lock_setting
    model_bench::noise_finish $lock_setting

    set total 0.0
    set groups [dict create scan 0.0 blocks 0.0]
    dict for {name seconds} $cpu {
        puts [format "deck %s: %.0f CPU s" $name $seconds]
        set total [expr {$total + $seconds}]
        if {[regexp {^(bands|near|lock)_} $name]} {
            dict set groups scan [expr {[dict get $groups scan] + $seconds}]
        } elseif {[regexp {^(bbpd_|cmp$|vctrl$)} $name]} {
            dict set groups blocks [expr {[dict get $groups blocks] + $seconds}]
        }
    }
    puts "scan_cpu_s = [format %.0f [dict get $groups scan]]"
    puts "blocks_cpu_s = [format %.0f [dict get $groups blocks]]"
    puts "bench_cpu_s = [format %.0f $total]"
    puts "bench_wall_s = [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]"
    set status [catch {exec python3 -m model.run $dir 2>@1} output]
    puts $output
    if {$status} {
        error "the model did not run"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set stage [expr {[lindex $argv 0] ne "" ? [lindex $argv 0] : [spice::env ZEBEL_MODEL_STAGE all]}]
    if {[catch {model_bench::run $stage} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
