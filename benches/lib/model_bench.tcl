#!/usr/bin/env tclsh
# usage: tclsh benches/lib/model_bench.tcl [scan]
# Run through signoff, or with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
# With "scan" (or ZEBEL_MODEL_STAGE=scan) only the line table is measured and written.

namespace eval model_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable frequencies {400 500 560}
    variable codes {8 16 24 32 40 48 56}
    variable trims {16 40 88 112}
    variable hold 6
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
                set command "ngspice -b '$deck'"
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
# nothing. The trim steps with the scan's schedule.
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
    lappend lines ".options method=trap klu"
    return [join $lines "\n"]
}

# One scan through the scan procedure, in a tclsh of its own so that two can run at once.
# settings are {band fine trim}; the job writes delay_ps, duty_pct and sense_pct for each.
proc model_bench::scan_job {name freq settings hold} {
    variable dir
    variable vdd
    variable root
    set period [expr {1e-6 / $freq}]
    set points {}
    set trims {}
    foreach setting $settings {
        lassign $setting band fine trim
        lappend points $band $fine
        lappend trims $trim
    }
    lassign [scan::schedule $points $period $hold] changes
    set circuit [file join $dir $name.circuit]
    spice::write_file $circuit [model_bench::scan_circuit $period $changes $trims]
    set script [file join $dir $name.tcl]
    set result [file join $dir $name.result]
    set lines [list "set argv0 job" "source [list [file join $root benches lib model_bench.tcl]]" "set model_bench::vdd $vdd"]
    lappend lines "set job \[scan::write [list $dir] $name \[spice::read_file [list $circuit]\] [list $points] $period $vdd -hold $hold -probes v(sense8)\]"
    lappend lines "spice::run \[dict get \$job deck\] \[dict get \$job log\]"
    lappend lines "lassign \[scan::read \$job\] delays windows columns"
    lappend lines "lassign \$columns times tap0 tap4 tap8 sense8"
    lappend lines "set rows \[model_bench::duties \$times \$tap8 \$sense8 \$windows \$delays $period\]"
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
    return $rows
}

# Each window of the scan holds the ph0 edges it read; the duty of tap8 is read on the last pulse
# that rose after the first of them had crossed the line and fell before the next setting.
proc model_bench::duties {times tap8 sense8 windows delays period} {
    variable vdd
    set mid [expr {$vdd / 2}]
    set tap_rise [measure::crossings $times $tap8 $mid rise]
    set tap_fall [measure::crossings $times $tap8 $mid fall]
    set sense_rise [measure::crossings $times $sense8 $mid rise]
    set sense_fall [measure::crossings $times $sense8 $mid fall]
    return [model_bench::duty_rows $tap_rise $tap_fall $sense_rise $sense_fall $windows $delays $period]
}

proc model_bench::duty_rows {tap_rise tap_fall sense_rise sense_fall windows delays period} {
    set rows {}
    foreach {from to} $windows delay $delays {
        if {[scan::dead $delay]} {
            lappend rows [list dead "" ""]
            continue
        }
        set end [expr {$to + $period}]
        set duty ""
        set sense ""
        foreach rise $tap_rise {
            if {$rise < $from + $delay || $rise >= $end} {
                continue
            }
            if {[catch {measure::next_edge $tap_fall $rise} fall] || $fall > $end} {
                continue
            }
            set duty [expr {100.0 * ($fall - $rise) / $period}]
            set sense ""
            # sense8 is the inverse of tap8 through one more inverter
            if {![catch {measure::nearest_edge $sense_fall $rise} low] && ![catch {measure::nearest_edge $sense_rise $fall} high]
                && abs($low - $rise) < $period / 4 && abs($high - $fall) < $period / 4} {
                set sense [expr {100.0 * (1.0 - ($high - $low) / $period)}]
            }
        }
        lappend rows [list [expr {$delay * 1e12}] $duty $sense]
    }
    return $rows
}

# first live band whose fine 63 reaches one period (band 15 where none does)
proc model_bench::lock_band {freq results settings} {
    set bands {}
    set delays {}
    foreach setting $settings result $results {
        lassign $setting band fine
        if {$fine == 63} {
            lappend bands $band
            lappend delays [lindex $result 0]
        }
    }
    set index [scan::first_late $delays [expr {1e6 / $freq}]]
    return [expr {$index < 0 ? 15 : [lindex $bands $index]}]
}

# Every band at fine 0 and then at fine 63, with the trim points at 500 MHz right after band 0 at
# fine 0. The trim points follow a running line, because the narrow pulses of a low trim can die
# in band 0 right after the start, and they come before the slow bands, which may be dead.
proc model_bench::band_settings {freq} {
    variable trims
    set settings {{0 0 64}}
    if {$freq == 500} {
        foreach trim $trims { lappend settings [list 0 0 $trim] }
    }
    for {set band 1} {$band < 16} {incr band} { lappend settings [list $band 0 64] }
    for {set band 0} {$band < 16} {incr band} { lappend settings [list $band 63 64] }
    return $settings
}

# sampled codes of the lock band, which the band scan finds
proc model_bench::code_settings {freq settings results} {
    variable codes
    set band [model_bench::lock_band $freq $results $settings]
    return [lmap code $codes {list $band $code 64}]
}

# table rows {freq band fine delay} at trim 64 and duty points {band trim duty sense} at 500 MHz;
# the duty of each band is read at fine 0
proc model_bench::table_rows {freq settings results} {
    set rows {}
    set duties {}
    foreach setting $settings result $results {
        lassign $setting band fine trim
        lassign $result delay duty sense
        if {$trim == 64} {
            lappend rows [list $freq $band $fine $delay]
        }
        if {$freq == 500 && $duty ne "" && ($fine == 0 || $trim != 64)} {
            lappend duties [list $band $trim $duty $sense]
        }
    }
    return [list $rows $duties]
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
    lappend lines ".control" "set noaskquit" "set num_threads=1" "run" \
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
    lappend lines ".control" "set noaskquit" "set num_threads=1" "run" \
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

# Steps that follow a finished job, each returning the jobs it makes possible: the code scan of a
# lock band after its band scan, the detector's fine sweep after the coarse one, and the noise
# circuit's free run at 500 MHz once both of its scans are in, then the kick and noise decks.
proc model_bench::after_bands {freq} {
    variable scans
    variable hold
    set settings [dict get $scans $freq settings]
    set results [model_bench::scan_result bands_$freq [llength $settings]]
    dict set scans $freq results $results
    set suspects [model_bench::suspects $results]
    if {![llength $suspects]} {
        return [model_bench::codes_job $freq]
    }
    dict set scans $freq suspects $suspects
    set again [model_bench::recheck_settings $settings $suspects]
    return [list [concat [model_bench::scan_job recheck_$freq $freq $again $hold] [list [list model_bench::after_recheck $freq]]]]
}

# A line that has died can take several periods to carry edges again, and while it recovers it
# reads dead or long. Every setting right after a dead one is therefore read once more after
# twelve periods at the start setting, which must then read as the scan's first setting did.
proc model_bench::suspects {results} {
    set indices {}
    for {set index 1} {$index < [llength $results]} {incr index} {
        if {[scan::dead [lindex $results [expr {$index - 1}] 0]]} {
            lappend indices $index
        }
    }
    return $indices
}

proc model_bench::recheck_settings {settings indices} {
    set again {}
    foreach index $indices {
        lappend again {0 0 64} {0 0 64} [lindex $settings $index]
    }
    return $again
}

proc model_bench::merge_recheck {results indices again} {
    set start [lindex $results 0 0]
    foreach index $indices {first restart reading} $again {
        set level [lindex $restart 0]
        if {[scan::dead $level] || [scan::dead $start] || abs($level - $start) > 10.0} {
            error "the start setting reads $level ps twelve periods after a return to it, against $start ps at the start of the scan"
        }
        lset results $index $reading
    }
    return $results
}

proc model_bench::after_recheck {freq} {
    variable scans
    set suspects [dict get $scans $freq suspects]
    set again [model_bench::scan_result recheck_$freq [expr {3 * [llength $suspects]}]]
    set results [model_bench::merge_recheck [dict get $scans $freq results] $suspects $again]
    dict set scans $freq results $results
    set settings [dict get $scans $freq settings]
    foreach index $suspects {
        lassign [lindex $settings $index] band fine
        set reading [lindex $results $index 0]
        puts "read again after a dead setting: band $band, fine $fine, $freq MHz:\
            [expr {[scan::dead $reading] ? "dead" : [format "%.1f ps" $reading]}]"
    }
    return [model_bench::codes_job $freq]
}

proc model_bench::codes_job {freq} {
    variable scans
    variable hold
    set extra [model_bench::code_settings $freq [dict get $scans $freq settings] [dict get $scans $freq results]]
    dict set scans $freq extra $extra
    return [list [concat [model_bench::scan_job codes_$freq $freq $extra $hold] [list [list model_bench::after_codes $freq]]]]
}

proc model_bench::after_codes {freq} {
    variable scans
    variable stage
    variable warm
    variable lock_setting
    set extra [dict get $scans $freq extra]
    set more [model_bench::scan_result codes_$freq [llength $extra]]
    lassign [model_bench::table_rows $freq [concat [dict get $scans $freq settings] $extra] \
        [concat [dict get $scans $freq results] $more]] rows duties
    dict set scans $freq rows $rows
    dict set scans $freq duties $duties
    if {$freq != 500 || $stage eq "scan"} {
        return {}
    }
    set lock_setting [model_bench::lock_setting $rows 500]
    return [model_bench::noise_start $lock_setting]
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

    # 500 MHz first, since the noise decks wait for its scans; the detector and the comparator
    # fill the slots last
    set coarse [model_bench::sweep -12 12 1]
    set steps [model_bench::sweep -10 10 0.25]
    set jobs {}
    foreach freq [lsort -command {apply {{a b} {expr {($b == 500) - ($a == 500)}}}} $frequencies] {
        dict set scans $freq settings [model_bench::band_settings $freq]
        lappend jobs [concat [model_bench::scan_job bands_$freq $freq [dict get $scans $freq settings] $hold] \
            [list [list model_bench::after_bands $freq]]]
    }
    if {$stage ne "scan"} {
        lappend jobs [concat [model_bench::bbpd_deck $coarse bbpd_coarse] [list "" [list model_bench::after_coarse $coarse]]] \
            [model_bench::cmp_deck $steps cmp]
    }
    model_bench::run_all $jobs

    set rows {}
    set duties {}
    foreach freq $frequencies {
        lappend rows {*}[dict get $scans $freq rows]
        lappend duties {*}[dict get $scans $freq duties]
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
    set text "# band trim duty_pct (tap8, 500 MHz)\n"
    foreach point $duties {
        lassign $point band_point trim duty sense
        append text [format "%d %d %.4f\n" $band_point $trim $duty]
        if {$sense ne ""} {
            lappend skew [expr {100.0 - $duty - $sense}]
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
    dict for {name seconds} $cpu {
        puts [format "deck %s: %.0f CPU s" $name $seconds]
        set total [expr {$total + $seconds}]
    }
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
