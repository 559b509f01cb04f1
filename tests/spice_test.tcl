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

check::finish
