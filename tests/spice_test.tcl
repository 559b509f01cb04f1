source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib spice.tcl]

set dir [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $dir
set log [file join $dir usage.log]

# the rusage report prints the analysis time twice; the last one counts
spice::write_file $log "Total analysis time (seconds) = 1.5\nTotal elapsed time (seconds) = 2.0 \nAccepted timepoints = 20245\nRejected timepoints = 3\nTotal analysis time (seconds) = 812.25\nTotal elapsed time (seconds) = 840.5 \n"
set usage [spice::usage $log]
check::near "analysis time" [dict get $usage cpu] 812.25 1e-9
check::equal "time points" [dict get $usage points] 20245
check::near "elapsed" [dict get $usage elapsed] 840.5 1e-9

spice::write_file $log "No. of Data Rows : 20245\n"
check::fails "no report" {spice::usage $log} {no analysis time}
check::fails "no log" {spice::usage [file join $dir missing.log]} {couldn't open}

# clock pwl: rising edges one period apart from the first, high time duty * period at half swing
source [file join [file dirname [info script]] .. benches lib measure.tcl]
set text [spice::clock_pwl 1.8 0.2e-9 2e-9 {0.44 0.44 0.56 0.48}]
set numbers [regexp -all -inline {[-+0-9.eE]+} $text]
set times {}
set values {}
foreach {time value} $numbers {
    lappend times $time
    lappend values $value
}
check::equal "four points a period and the start" [llength $times] 17
set rises [measure::crossings $times $values 0.9 rise]
set falls [measure::crossings $times $values 0.9 fall]
check::near "first rising edge at half swing" [lindex $rises 0] 0.215e-9 1e-15
check::near "period" [expr {[lindex $rises 3] - [lindex $rises 2]}] 2e-9 1e-15
foreach k {0 1 2 3} duty {0.44 0.44 0.56 0.48} {
    check::near "high time of period $k" [expr {[lindex $falls $k] - [lindex $rises $k]}] [expr {$duty * 2e-9}] 1e-15
}
check::equal "starts low" [lrange $numbers 0 1] {0 0}
check::equal "124 periods fit an alter" [llength [regexp -all -inline {\S+} [spice::clock_pwl 1.8 0.2e-9 2e-9 [lrepeat 124 0.5]]]] 996
check::fails "125 periods do not" {spice::clock_pwl 1.8 0.2e-9 2e-9 [lrepeat 125 0.5]} {1 to 124 periods}
check::fails "no period" {spice::clock_pwl 1.8 0.2e-9 2e-9 {}} {1 to 124 periods}
check::fails "garbled duty" {spice::clock_pwl 1.8 0.2e-9 2e-9 {0.5 half}} {duty 'half'}
check::fails "duty past the period" {spice::clock_pwl 1.8 0.2e-9 2e-9 {0.995}} {does not fit}
check::fails "first edge at zero" {spice::clock_pwl 1.8 0 2e-9 {0.5}} {garbled clock}
check::fails "garbled period" {spice::clock_pwl 1.8 0.2e-9 -2e-9 {0.5}} {garbled clock}

check::finish
