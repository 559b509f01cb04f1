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


# core slots: a command's status passes through, and one slot runs two commands one after the other
set env(ZEBEL_SLOT_DIR) [file join $dir slots]
set env(ZEBEL_SLOTS) 1
catch {exec {*}[spice::slotted sh -c {exit 3}]}
check::equal "status through a slot" [lindex $::errorCode 2] 3
check::equal "output through a slot" [exec {*}[spice::slotted echo slotted]] slotted
set started [clock milliseconds]
set first [open "|[list {*}[spice::slotted sleep 1.5]]" r]
after 200
exec {*}[spice::slotted true]
check::equal "second command waits for the one slot" [expr {[clock milliseconds] - $started >= 1400}] 1
close $first
set env(ZEBEL_SLOTS) 2
set started [clock milliseconds]
set first [open "|[list {*}[spice::slotted sleep 1.5]]" r]
after 200
exec {*}[spice::slotted true]
check::equal "two slots run side by side" [expr {[clock milliseconds] - $started < 1200}] 1
close $first
unset env(ZEBEL_SLOTS)
set env(OMP_NUM_THREADS) 1
check::equal "slots follow the cores, not OMP_NUM_THREADS" [spice::slot_count] [exec env -u OMP_NUM_THREADS nproc]
set env(ZEBEL_SLOTS) none
check::fails "garbled slot count" {spice::slotted true} {positive count}
unset env(ZEBEL_SLOTS) env(ZEBEL_SLOT_DIR)

# decks side by side through the slots, and a failing deck fails
set good [file join $dir good.sp]
spice::write_file $good "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
set bad [file join $dir bad.sp]
spice::write_file $bad "* unknown model\nv1 a 0 1\nq1 a a 0 nomodel\n.control\nop\nprint v(zz)\n.endc\n.end\n"
set texts [spice::run_parallel [list [list $good [file join $dir good1.log]] [list $good [file join $dir good2.log]]]]
check::equal "two decks read" [llength $texts] 2
check::equal "divider through run_parallel" [regexp {v\(b\) = 5\.0+e-01} [lindex $texts 1]] 1
check::equal "divider through run" [regexp {v\(b\) = 5\.0+e-01} [spice::run $good [file join $dir good3.log]]] 1
check::fails "failing deck" {spice::run_parallel [list [list $bad [file join $dir bad.log]]]} {ngspice}

check::finish
