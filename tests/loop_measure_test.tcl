source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib loop_measure.tcl]

# square wave with 100 ps ramps: rises centred at 1.05 ns + k 2 ns, falls at 2.05 ns + k 2 ns
proc square {periods} {
    set times {0.0}
    set values {0.0}
    for {set k 0} {$k < $periods} {incr k} {
        set base [expr {$k * 2e-9}]
        lappend times [expr {$base + 1.0e-9}] [expr {$base + 1.1e-9}] [expr {$base + 2.0e-9}] [expr {$base + 2.1e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    return [list $times $values]
}
lassign [square 3] times values
set rises [measure::crossings $times $values 0.9 rise]
set falls [measure::crossings $times $values 0.9 fall]
check::equal "rise count" [llength $rises] 3
check::near "first rise" [lindex $rises 0] 1.05e-9 1e-15
check::near "third rise" [lindex $rises 2] 5.05e-9 1e-15
check::near "first fall" [lindex $falls 0] 2.05e-9 1e-15
check::near "low threshold rise" [lindex [measure::crossings $times $values 0.45 rise] 0] 1.025e-9 1e-15
check::fails "bad direction" {measure::crossings $times $values 0.9 up} {rise, fall or both}

# feedback 12 ps late on the first two edges, 8 ps early on the third
set reference {0.0 2e-9 4e-9 6e-9}
set feedback {2.012e-9 4.012e-9 5.992e-9}
set pairs [loop::phase_errors $reference $feedback 2e-9]
check::near "late error" [lindex $pairs 0 1] 12e-12 1e-16
check::near "early error" [lindex $pairs 2 1] -8e-12 1e-16
check::near "mean all" [loop::mean_error $pairs 0] [expr {16e-12 / 3}] 1e-16
check::near "mean late part" [loop::mean_error $pairs 5e-9] -8e-12 1e-16
check::fails "mean past the end" {loop::mean_error $pairs 7e-9} {no edges}
check::near "mean of a window" [loop::mean_error $pairs 0 5e-9] 12e-12 1e-16
check::near "mean of a later window" [loop::mean_error $pairs 3e-9 7e-9] 2e-12 1e-16
check::fails "empty window" {loop::mean_error $pairs 4.1e-9 5.9e-9} {no edges}
check::fails "beyond half a period" {loop::phase_errors {0.0 2e-9} {3.3e-9} 2e-9} {beyond half}
check::near "edges before the start left out" [lindex [loop::phase_errors {0.0 2e-9 4e-9} {1.0e-9 4.004e-9} 2e-9 3e-9] 0 1] 4e-12 1e-16
check::fails "nothing after the start" {loop::phase_errors {0.0 2e-9} {1.9e-9} 2e-9 3e-9} {no feedback edges}
check::fails "no edges" {loop::phase_errors {} {1e-9} 2e-9} {too few}

# error 40, 30, 10, -3, 12, 1 ps: first inside 5 ps at the fourth edge
set pairs {{1e-9 40e-12} {2e-9 30e-12} {3e-9 10e-12} {4e-9 -3e-12} {5e-9 12e-12} {6e-9 1e-12}}
check::near "settling" [loop::settling_time $pairs 0.5e-9 5e-12] 3.5e-9 1e-18
check::near "settling from a later start" [loop::settling_time $pairs 4.5e-9 5e-12] 1.5e-9 1e-18
check::near "settling negative side" [loop::settling_time {{1e-9 -40e-12} {2e-9 -10e-12} {3e-9 -1e-12}} 0.0 5e-12] 3e-9 1e-18
check::near "settled at once" [loop::settling_time {{1e-9 1e-12} {2e-9 -1e-12}} 0.0 5e-12] 1e-9 1e-18
check::fails "not settled" {loop::settling_time {{1e-9 9e-12} {2e-9 -9e-12}} 0.0 5e-12} {never comes inside}
check::fails "nothing after the start" {loop::settling_time {{1e-9 1e-12}} 2e-9 5e-12} {no edges}

# lock rises at 3 ns and stays; a drop is reported
lassign [loop::held_high {0 1e-9 2e-9 3e-9 4e-9} {0 0 0 1.8 1.8} 0.9] rise dropped
check::near "lock rise" $rise 3e-9 1e-18
check::equal "lock held" $dropped 0
check::equal "lock dropped" [lindex [loop::held_high {0 1e-9 2e-9 3e-9} {1.8 1.8 0 1.8} 0.9] 1] 1
check::equal "lock never" [lindex [loop::held_high {0 1e-9} {0 0} 0.9] 0] ""

# ramp from 0 to 10 over 10 ns: mean 7.5 between 5 and 10 ns
check::near "average" [loop::average {0 10e-9} {0 10} 5e-9 10e-9] 7.5 1e-12
check::fails "average outside" {loop::average {0 1e-9} {0 1} 2e-9 3e-9} {no samples}

# a 2.3 ns line: middle tap 1.1 ns after the reference, last tap 1.2 ns after that
set reference {1e-9 3e-9 5e-9 7e-9}
set middle [lmap edge $reference {expr {$edge + 1.1e-9}}]
set last [lmap edge $reference {expr {$edge + 2.3e-9}}]
check::near "chain delay" [loop::chain_delay $reference $middle $last 0 6e-9] 2.3e-9 1e-18
check::near "chain delay window" [loop::chain_delay $reference $middle $last 4e-9 6e-9] 2.3e-9 1e-18
# a 1.7 ns line gives 1.7 ns, not 1.7 ns less or more a period
set last [lmap edge $reference {expr {$edge + 1.7e-9}}]
set middle [lmap edge $reference {expr {$edge + 0.8e-9}}]
check::near "short chain delay" [loop::chain_delay $reference $middle $last 0 6e-9] 1.7e-9 1e-18
check::fails "chain without edges" {loop::chain_delay $reference {} {} 0 6e-9} {no edge passes}

# scan falling from code 0 to 8 (as a band's lowest codes can), then rising 4 ps a code to +24 ps at 24
set codes {0 8 16 24}
set offsets {-40e-12 -44e-12 -8e-12 24e-12}
check::near "lock code" [loop::code_at $codes $offsets 0.0] 18.0 1e-9
check::near "early preset" [loop::code_at $codes $offsets -20e-12] 13.333333 1e-5
check::near "target on the falling part" [loop::code_at $codes $offsets -42e-12] 8.444444 1e-5
check::equal "target beyond the scan" [loop::code_at $codes $offsets 30e-12] ""
check::equal "target below the scan" [loop::code_at $codes $offsets -50e-12] ""
check::near "slope at lock" [loop::slope_at $codes $offsets 18.0] 4e-12 1e-18
check::near "slope of the falling part" [loop::slope_at $codes $offsets 3] -0.5e-12 1e-18
check::fails "slope outside" {loop::slope_at $codes $offsets 30} {outside}
check::fails "scan of one code" {loop::code_at {0} {1e-12} 0.0} {two or more}
check::fails "scan with a missing offset" {loop::code_at {0 8 16} {1e-12 2e-12} 0.0} {two or more}

# tables
set path [file join [file dirname [info script]] cases loop_table.txt]
set columns [loop::read_table $path 2]
check::equal "table rows" [llength [lindex $columns 0]] 3
check::near "table value" [lindex $columns 2 1] 0.5 1e-12
check::fails "missing table" {loop::read_table [file join [file dirname [info script]] cases none.txt] 2} {no waveform}
check::fails "garbled table" {loop::read_table [file join [file dirname [info script]] cases loop_table_garbled.txt] 2} {garbled|unparsed}

# waveform values between samples
check::near "value between samples" [loop::value_at {0 1e-9 2e-9} {0.0 1.8 0.6} 1.5e-9] 1.2 1e-12
check::near "value on a sample" [loop::value_at {0 1e-9 2e-9} {0.0 1.8 0.6} 1e-9] 1.8 1e-12
check::near "value at the start" [loop::value_at {0 1e-9 2e-9} {0.3 1.8 0.6} 0] 0.3 1e-12
check::fails "value past the end" {loop::value_at {0 1e-9} {0.0 1.8} 2e-9} {outside}
check::fails "value of nothing" {loop::value_at {} {} 0} {outside}
# divided clock: one edge every eight reference edges, and one count of seven
set references {}
for {set k 0} {$k < 40} {incr k} { lappend references [expr {$k * 2e-9 + 0.1e-9}] }
check::equal "counts of eight" [loop::divider_counts {1e-9 17e-9 33e-9 49e-9} $references] {8 8 8}
check::equal "a short count" [loop::divider_counts {1e-9 15e-9 31e-9} $references] {7 8}
check::fails "one divided edge" {loop::divider_counts {1e-9} $references} {fewer than two}

# a flag that rises and falls once, and one that never rises
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
check::equal "no drop" [loop::drops_after_rise $times {0 0 1.8 1.8 1.8 1.8} 0.9] 0
check::equal "one drop" [loop::drops_after_rise $times {0 1.8 1.8 0 1.8 1.8} 0.9] 1
check::equal "never up" [loop::drops_after_rise $times {0 0 0 0 0 0} 0.9] 1
# plant for the model: keys, then one line a scanned code with its offset in ps
set text [loop::plant_text tt_025C_1v80 2e-9 10 34 53.8 2.8e-12 {32 48 63} {-53.4e-12 -16.2e-12 29.3e-12} 295.4e-9]
set plant [dict create]
set rows {}
foreach line [split [string trim $text] "\n"] {
    if {[string match #* $line]} {
        continue
    }
    if {[lindex $line 0] eq "code"} {
        lappend rows [lrange $line 1 end]
    } else {
        dict set plant [lindex $line 0] [lindex $line 1]
    }
}
check::equal "plant keys" [lsort [dict keys $plant]] {band lock_code period_ps preset_code ps_per_code settle_settling_time_ns}
check::near "plant period" [dict get $plant period_ps] 2000 1e-9
check::equal "plant preset" [dict get $plant preset_code] 34
check::near "plant lock" [dict get $plant lock_code] 53.8 1e-9
check::near "plant step" [dict get $plant ps_per_code] 2.8 1e-9
check::near "plant settling" [dict get $plant settle_settling_time_ns] 295.4 1e-9
check::equal "plant codes" $rows {{32 -53.40} {48 -16.20} {63 29.30}}
check::fails "plant offsets missing" {loop::plant_text tt 2e-9 10 34 53.8 2.8e-12 {32 48} {-53.4e-12} 295e-9} {one offset}

# lead of a second deck: 54 periods into one run is 6 into a logic cycle of 8, 36 is 4
check::equal "lead after three codes" [loop::aligned_lead 54 8 4] 6
check::equal "lead after two codes" [loop::aligned_lead 36 8 4] 4
check::equal "lead after one code, lengthened" [loop::aligned_lead 18 8 4] 10
check::equal "lead on a whole cycle" [loop::aligned_lead 16 8 4] 8
check::equal "no least" [loop::aligned_lead 16 8 0] 0
check::fails "fractional periods" {loop::aligned_lead 5.5 8 4} {whole number}
check::fails "garbled least" {loop::aligned_lead 54 8 x} {whole number}
check::fails "empty cycle" {loop::aligned_lead 54 0 4} {one or more}

check::finish
