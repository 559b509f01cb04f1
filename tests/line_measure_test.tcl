source [file join [file dirname [info script]] .. benches lib measure.tcl]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc fails {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name (no error)"
    }
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# 0 to 1.8 V clock of period 4 ns, low before delay: rises over 100 ps from delay + 1 ns, falls from delay + 3 ns
proc clock {t delay} {
    if {$t < $delay} {
        return 0.0
    }
    set phase [expr {fmod($t - $delay + 40e-9, 4e-9)}]
    if {$phase < 1e-9} {
        return 0.0
    } elseif {$phase < 1.1e-9} {
        return [expr {1.8 * ($phase - 1e-9) / 100e-12}]
    } elseif {$phase < 3e-9} {
        return 1.8
    } elseif {$phase < 3.1e-9} {
        return [expr {1.8 * (3.1e-9 - $phase) / 100e-12}]
    }
    return 0.0
}

proc write_table {path names delays} {
    set handle [open $path w]
    puts $handle [join [concat time $names] " "]
    for {set i 0} {$i <= 1300} {incr i} {
        set t [expr {$i * 10e-12}]
        set row [list [format %.6e $t]]
        foreach delay $delays {
            lappend row [format %.6e [clock $t $delay]]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] line_measure_[pid]]
file mkdir $scratch

# crossings of a known waveform
set times {}
set values {}
for {set i 0} {$i <= 1200} {incr i} {
    set t [expr {$i * 10e-12}]
    lappend times $t
    lappend values [clock $t 0]
}
set rises [measure::crossings $times $values 0.9 rise]
set falls [measure::crossings $times $values 0.9 fall]
check "three rises" {[llength $rises] == 3}
check "first rise at 1.05 ns" {[near [lindex $rises 0] 1.05e-9 1e-14]}
check "second rise at 5.05 ns" {[near [lindex $rises 1] 5.05e-9 1e-14]}
check "first fall at 3.05 ns" {[near [lindex $falls 0] 3.05e-9 1e-14]}
check "rise before fall" {[lindex $rises 0] < [lindex $falls 0]}
check "both edges" {[llength [measure::crossings $times $values 0.9 both]] == 6}
check "quarter level rise at 1.025 ns" {[near [lindex [measure::crossings $times $values 0.45 rise] 0] 1.025e-9 1e-14]}
check "edges after 2 ns" {[near [lindex [measure::edges_after $times $values 0.9 rise 2e-9] 0] 5.05e-9 1e-14]}
fails "unknown edge name" {measure::crossings $times $values 0.9 up}
fails "unequal lengths" {measure::crossings [lrange $times 1 end] $values 0.9 rise}

# period and duty
check "period 4 ns" {[near [measure::period $rises] 4e-9 1e-14]}
check "duty one half" {[near [measure::duty $rises $falls] 0.5 1e-6]}
fails "duty from one edge" {measure::duty [lrange $rises 0 0] $falls}
fails "duty with no fall inside" {measure::duty $rises {}}

# delay read back from a table
set path [file join $scratch delay.txt]
write_table $path {a b} {0 250e-12}
set table [measure::read_table $path]
lassign [measure::column $table a] ta va
lassign [measure::column $table b] tb vb
set delays [measure::paired_delays [measure::crossings $ta $va 0.9 rise] [measure::crossings $tb $vb 0.9 rise] {0 1 2}]
check "delay 250 ps" {[near [measure::mean $delays] 250e-12 1e-14]}
set back [measure::paired_delays [measure::crossings $tb $vb 0.9 rise] [measure::crossings $ta $va 0.9 rise] {0}]
check "reversed delay is negative" {[near [lindex $back 0] -250e-12 1e-14]}
fails "missing vector" {measure::column $table c}
fails "edge index past the end" {measure::paired_delays {1 2} {1 2} {0 1 2}}

# chain of two stages, 250 ps each, from the first edge of a
set rows3 [file join $scratch chain.txt]
write_table $rows3 {a b c} {0 250e-12 500e-12}
set table [measure::read_table $rows3]
set chain {}
foreach name {b c} {
    lassign [measure::column $table $name] tt vv
    lappend chain [measure::crossings $tt $vv 0.9 rise]
}
check "chain delay 500 ps" {[near [measure::chain_delay $chain 1.05e-9] 500e-12 1e-14]}
check "nearest edge" {[near [measure::nearest_edge {1e-9 2e-9 3e-9} 2.4e-9] 2e-9 1e-15]}
check "next edge" {[near [measure::next_edge {1e-9 2e-9 3e-9} 2.1e-9] 3e-9 1e-15]}
fails "no next edge" {measure::next_edge {1e-9 2e-9} 2.5e-9}
fails "nearest of nothing" {measure::nearest_edge {} 1e-9}

# worst of, unequal values in both orders
check "worst of 3 then -7" {[measure::worst_abs {3 -7}] == 7}
check "worst of -7 then 3" {[measure::worst_abs {-7 3}] == 7}
check "worst of 5 then 2" {[measure::worst_abs {5 2}] == 5}
check "worst of 2 then 5" {[measure::worst_abs {2 5}] == 5}
fails "worst of nothing" {measure::worst_abs {}}
fails "mean of nothing" {measure::mean {}}

# band overlap: 100..110 then 108..120, 2 of the narrower 10
check "overlap 20 percent" {[near [measure::overlap_pct 100 110 108 120] 20.0 1e-9]}
check "gap is negative" {[near [measure::overlap_pct 100 110 112 122] -20.0 1e-9]}
check "narrower band is the second" {[near [measure::overlap_pct 100 120 118 123] 40.0 1e-9]}
fails "empty band" {measure::overlap_pct 100 100 100 110}

# tap error: taps of a 4 ns period, tap 2 is 30 ps late and tap 3 is 10 ps early
set period 4e-9
set tapdelays [list 0 1e-9 [expr {2e-9 + 30e-12}] [expr {3e-9 - 10e-12}] 4e-9]
set path [file join $scratch taps.txt]
write_table $path {t0 t1 t2 t3 t4} $tapdelays
set table [measure::read_table $path]
set taps {}
foreach name {t0 t1 t2 t3 t4} {
    lassign [measure::column $table $name] tt vv
    lappend taps [measure::crossings $tt $vv 0.9 rise]
}
check "tap error 30 ps" {[near [measure::tap_error $taps $period {0 1}] 30e-12 1e-14]}
set early [list 0 1e-9 2e-9 [expr {3e-9 - 40e-12}] 4e-9]
write_table $path {t0 t1 t2 t3 t4} $early
set table [measure::read_table $path]
set taps {}
foreach name {t0 t1 t2 t3 t4} {
    lassign [measure::column $table $name] tt vv
    lappend taps [measure::crossings $tt $vv 0.9 rise]
}
check "early tap counts as 40 ps" {[near [measure::tap_error $taps $period {0 1}] 40e-12 1e-14]}
set late [list 0 1e-9 2e-9 3e-9 [expr {4e-9 + 15e-12}]]
write_table $path {t0 t1 t2 t3 t4} $late
set table [measure::read_table $path]
set taps {}
foreach name {t0 t1 t2 t3 t4} {
    lassign [measure::column $table $name] tt vv
    lappend taps [measure::crossings $tt $vv 0.9 rise]
}
check "late last tap 15 ps" {[near [measure::tap_error $taps $period {0 1}] 15e-12 1e-14]}
check "doubled period is caught" {![near [measure::tap_error $taps [expr {2 * $period}] {0 1}] 40e-12 1e-12]}

# delay in a window, paired by time: edges every 2 ns, 300 ps then 400 ps a stage
set start_edges {1e-9 3e-9 5e-9 7e-9}
set middle {1.3e-9 3.3e-9 5.3e-9 7.3e-9}
set last {1.7e-9 3.7e-9 5.7e-9 7.7e-9}
check "window delay 700 ps" {[near [measure::window_delay $start_edges [list $middle $last] 2.5e-9 6e-9 2e-9] 700e-12 1e-15]}
check "window delay from the first edge in the window" {[near [measure::window_delay $start_edges [list $last] 0 2e-9 2e-9] 700e-12 1e-15]}
check "half period is not double" {![near [measure::window_delay $start_edges [list $middle $last] 2.5e-9 6e-9 4e-9] 1400e-12 1e-13]}
fails "swallowed middle edge" {measure::window_delay $start_edges [list {1.3e-9 5.3e-9 7.3e-9} $last] 2.5e-9 8e-9 2e-9}
fails "swallowed last edge" {measure::window_delay $start_edges [list $middle {1.7e-9 5.7e-9 7.7e-9}] 2.5e-9 8e-9 2e-9}
fails "last edge past the window" {measure::window_delay $start_edges [list $middle $last] 2.5e-9 3.5e-9 2e-9}
fails "no start edge in the window" {measure::window_delay $start_edges [list $middle $last] 7.5e-9 9e-9 2e-9}

# interpolation and slope
check "interpolate midway" {[near [measure::interpolate 1.0 10.0 3.0 30.0 2.0] 20.0 1e-12]}
check "interpolate in reverse order" {[near [measure::interpolate 3.0 30.0 1.0 10.0 2.5] 25.0 1e-12]}
check "extrapolate" {[near [measure::interpolate 1.0 10.0 3.0 30.0 4.0] 40.0 1e-12]}
fails "interpolate on one abscissa" {measure::interpolate 1.0 10.0 1.0 30.0 2.0}
check "slope -0.5" {[near [measure::slope {100 200 300} {50 0 -50}] -0.5 1e-12]}
check "slope of a line out of order" {[near [measure::slope {300 100 200} {-50 50 0}] -0.5 1e-12]}
check "slope 2" {[near [measure::slope {0 1 2} {1 3 5}] 2.0 1e-12]}
fails "slope of one point" {measure::slope {1} {2}}
fails "slope of unequal lists" {measure::slope {1 2 3} {2 3}}
fails "slope on one abscissa" {measure::slope {1 1} {2 3}}

# tap offsets: 4 ns period, tap 2 is 30 ps late, from the tap0 edge at 5.05 ns
set tapdelays [list 0 1e-9 [expr {2e-9 + 30e-12}] 3e-9 4e-9]
set path [file join $scratch offsets.txt]
write_table $path {t0 t1 t2 t3 t4} $tapdelays
set table [measure::read_table $path]
set taps {}
foreach name {t0 t1 t2 t3 t4} {
    lassign [measure::column $table $name] tt vv
    lappend taps [measure::crossings $tt $vv 0.9 rise]
}
set offsets [measure::tap_offsets $taps 4e-9 2e-9]
check "four offsets" {[llength $offsets] == 4}
check "tap 1 at 1 ns" {[near [lindex $offsets 0] 1e-9 1e-14]}
check "tap 2 30 ps late" {[near [lindex $offsets 1] 2.03e-9 1e-14]}
check "tap 4 at one period" {[near [lindex $offsets 3] 4e-9 1e-14]}
fails "tap missing" {measure::tap_offsets [list [lindex $taps 0] {} [lindex $taps 2]] 4e-9 2e-9}
fails "one tap" {measure::tap_offsets [list [lindex $taps 0]] 4e-9 0}

# missing or garbled tables
fails "missing file" {measure::read_table [file join $scratch none.txt]}
set path [file join $scratch garbled.txt]
set handle [open $path w]
puts $handle "time a"
puts $handle "0 0"
puts $handle "1e-9 nan"
puts $handle "2e-9 1.8"
close $handle
fails "garbled number" {measure::read_table $path}
set handle [open $path w]
puts $handle "time a"
puts $handle "0 0"
puts $handle "1e-9"
puts $handle "2e-9 1.8"
close $handle
fails "short row" {measure::read_table $path}
set handle [open $path w]
close $handle
fails "empty table" {measure::read_table $path}

# process CPU from sh's times
check "children's user and system time" {[near [measure::process_cpu "0m0.010s 0m0.002s\n1m23.400s 0m2.100s\n"] 85.5 1e-9]}
check "seconds alone" {[near [measure::process_cpu "0m0s 0m0s\n0m7s 0m0.5s"] 7.5 1e-9]}
fails "shell line only" {measure::process_cpu "0m0.010s 0m0.002s"}
fails "garbled time" {measure::process_cpu "0m0.010s 0m0.002s\n1:23.4 0m2.1s"}
fails "no times" {measure::process_cpu ""}

# analysis CPU of each piece of a shared ngspice log
set log "piece lock done\nTotal analysis time (seconds) = 120.5\nnoise\npiece range_400 done\n\nTotal analysis time (seconds) = 200.0\n"
set times [measure::piece_cpu $log {lock range_400}]
check "first piece from zero" {[near [lindex $times 0] 120.5 1e-9]}
check "second piece as a step" {[near [lindex $times 1] 79.5 1e-9]}
set swapped [measure::piece_cpu "piece a done\nTotal analysis time (seconds) = 30\npiece b done\nTotal analysis time (seconds) = 100\n" {a b}]
check "steps in order, 30 then 70" {[lindex $swapped 0] == 30 && [lindex $swapped 1] == 70}
fails "missing piece" {measure::piece_cpu $log {lock range_500}}
fails "garbled total" {measure::piece_cpu "piece a done\nTotal analysis time (seconds) = 3x\n" {a}}
fails "falling total" {measure::piece_cpu "piece a done\nTotal analysis time (seconds) = 30\npiece b done\nTotal analysis time (seconds) = 20\n" {a b}}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
