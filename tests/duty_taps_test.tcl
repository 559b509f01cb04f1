source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib duty_taps.tcl]

# square wave sampled every 5 ps, high for share of each 2 ns period, 20 ps edges
proc square {share cycles} {
    set period 2e-9
    set times {}
    set values {}
    for {set k 0} {$k <= int($cycles * 400)} {incr k} {
        set t [expr {$k * 5e-12}]
        set phase [expr {fmod($t, $period) / $period}]
        set value [expr {$phase < $share ? 1.8 : 0.0}]
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

lassign [square 0.4 6] times values
check::near "40% wave" [duty::mean_duty $times $values 0.9 0.1e-9] 40.0 0.3
lassign [square 0.55 6] times values
check::near "55% wave" [duty::mean_duty $times $values 0.9 0.1e-9] 55.0 0.3

# inverted wave reads the complement, so a swapped edge cannot pass as the same duty
set inverted [lmap value $values {expr {1.8 - $value}}]
check::near "inverted 55% wave" [duty::mean_duty $times $inverted 0.9 0.1e-9] 45.0 0.3

# start time drops the cycles before it
lassign [square 0.5 6] times values
check::near "late start" [duty::mean_duty $times $values 0.9 7.9e-9] 50.0 0.3

# extremes in both orders
check::equal "extremes rising" [duty::extremes {tap1 49.1 tap2 50.2 tap3 51.7}] {tap1 49.1 tap3 51.7}
check::equal "extremes falling" [duty::extremes {tap1 51.7 tap2 50.2 tap3 49.1}] {tap3 49.1 tap1 51.7}

# missing and garbled inputs
check::fails "flat line" {duty::mean_duty {0 1e-9 2e-9 3e-9} {0 0 0 0} 0.9 0} {fewer than two}
check::fails "too late start" {duty::mean_duty $times $values 0.9 11e-9} {fewer than two}
check::fails "empty taps" {duty::extremes {}} {no tap duty}
check::fails "garbled tap" {duty::extremes {tap1 49.1 tap2 nan?}} {no number}

check::finish
