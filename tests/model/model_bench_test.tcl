set here [file dirname [file normalize [info script]]]
source [file join $here .. lib check.tcl]
source [file join $here .. .. benches lib model_bench.tcl]
set model_bench::vdd 1.8

# tap8 duty in each window of the scan
set period 2e-9
proc edges {first step count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result [expr {$first + $k * $step}] }
    return $result
}
set tap_rise [edges 2.25e-9 $period 10]
set tap_fall [lmap edge $tap_rise {expr {$edge + 0.45 * $period}}]
set sense_fall [lmap edge $tap_rise {expr {$edge + 20e-12}}]
set sense_rise [lmap edge $tap_fall {expr {$edge + 20e-12}}]
set windows {4e-9 8e-9 14e-9 18e-9}
set rows [model_bench::duty_rows $tap_rise $tap_fall $sense_rise $sense_fall $windows {1.9e-9 2.1e-9} $period]
check::near "delay of the first setting" [lindex $rows 0 0] 1900.0 1e-6
check::near "delay of the second setting" [lindex $rows 1 0] 2100.0 1e-6
check::near "tap8 duty" [lindex $rows 0 1] 45.0 1e-6
check::near "sense8 duty" [lindex $rows 0 2] 55.0 1e-6
set swapped [model_bench::duty_rows $tap_fall $tap_rise $sense_fall $sense_rise $windows {1.9e-9 2.1e-9} $period]
check::near "swapped tap edges read the other half" [lindex $swapped 0 1] 55.0 1e-6
check::equal "no pulse inside the setting gives no duty" [lindex [model_bench::duty_rows {} {} {} {} $windows {1.9e-9 2.1e-9} $period] 0 1] ""
check::equal "a dead setting has no duty" \
    [lindex [model_bench::duty_rows $tap_rise $tap_fall $sense_rise $sense_fall $windows {1.9e-9 dead} $period] 1] {dead {} {}}
check::fails "a garbled delay fails" {model_bench::duty_rows $tap_rise $tap_fall $sense_rise $sense_fall $windows {1.9e-9 {}} $period} {neither}

# scan circuit: band controls and the trim through kit inverters, vctrl and the trim on the schedule
set model_bench::header h.spice
set model_bench::netlist n.spice
set model_bench::kit k.spice
set model_bench::vctrl_table [dict create]
for {set code 0} {$code < 64} {incr code} { dict set model_bench::vctrl_table $code [expr {0.7 + 0.01 * $code}] }
lassign [scan::schedule {0 0 3 63} $period 6] changes
set circuit [model_bench::scan_circuit $period $changes {64 127}]
check::equal "band controls through kit inverters" [regexp -all -line {^xi_(mode|c[0-2]) } $circuit] 4
check::equal "no string in the scan" [regexp {zebel_dac|zebel_sf|xi_th} $circuit] 0
check::equal "vctrl at fine 0 then fine 63" [regexp {vctl vctrl 0 pwl\(0 0\.7 [0-9.e-]+ 0\.7 [0-9.e-]+ 0\.7 [0-9.e-]+ 0\.7 [0-9.e-]+ 1\.33\)} $circuit] 1
check::equal "trim bit 0 low then high" [regexp {vtrim0 l_trim0 0 pwl\(0 1\.8 [0-9.e-]+ 1\.8 [0-9.e-]+ 1\.8 [0-9.e-]+ 1\.8 [0-9.e-]+ 0\)} $circuit] 1
check::equal "stand-in load on the follower's bias" [regexp {rsf ib_sf vssa} $circuit] 1

# the scan procedure's reading of waveforms: tap8 stops at 6 ns, so the second window is dead
set times {}
set tap0 {}
set tap4 {}
set tap8 {}
for {set k 0} {$k < 1200} {incr k} {
    set t [expr {$k * 10e-12}]
    lappend times $t
    lappend tap0 [expr {fmod($t, $period) < 1e-9 ? 1.8 : 0.0}]
    lappend tap4 [expr {fmod($t - 0.9e-9 + 4 * $period, $period) < 1e-9 ? 1.8 : 0.0}]
    lappend tap8 [expr {$t < 6e-9 && fmod($t - 1.8e-9 + 4 * $period, $period) < 1e-9 ? 1.8 : 0.0}]
}
set delays [scan::delays $times $tap0 $tap4 $tap8 {0.5e-9 2.5e-9 6.5e-9 10.5e-9} $period 1.8]
check::near "delay read from waveforms" [lindex $delays 0] 1.8e-9 2e-11
check::equal "a window whose edges die is dead" [lindex $delays 1] dead

# detector offset and aperture
set skews {-3 -2 -1 0 1 2 3}
lassign [model_bench::bbpd_figures $skews {0 0 0 0 1 1 1}] offset aperture
check::near "detector turns between 0 and 1 ps" $offset -0.5 1e-9
check::near "clean decisions leave no aperture" $aperture 0.0 1e-9
lassign [model_bench::bbpd_figures $skews {0 0 0.05 0.3 0.8 1 1}] offset aperture
check::near "detector turning at 0.4 ps reads an offset of -0.4 ps" $offset -0.4 1e-9
check::near "two unclean decisions span 1 ps" $aperture 1.0 1e-9
lassign [model_bench::bbpd_figures $skews {0 1 1 1 1 1 1}] offset aperture
check::near "detector turning early reads a positive offset" $offset 2.5 1e-9
check::fails "a detector that never turns fails" {model_bench::bbpd_figures $skews {0 0 0 0 0 0 0}} {never turns}
check::fails "a reversed detector fails" {model_bench::bbpd_figures $skews {1 1 1 0 0 0 0}} {never turns}
check::fails "a detector that turns twice fails" {model_bench::bbpd_figures $skews {0 1 0 1 1 1 1}} {more than once}
check::fails "unpaired skews fail" {model_bench::bbpd_figures $skews {0 1}} {do not pair}

# comparator threshold
check::near "threshold between 1 and 1.5 mV" [model_bench::threshold {0.5 1.0 1.5 2.0} {0 0 1 1}] 1.25 1e-9
check::near "threshold at a negative input" [model_bench::threshold {-2 -1 0 1} {0 1 1 1}] -1.5 1e-9
check::fails "a comparator that stays low fails" {model_bench::threshold {0 1 2} {0 0 0}} {does not turn}

# lock setting from the table rows
set model_bench::vctrl_table [dict create]
for {set code 0} {$code < 64} {incr code} { dict set model_bench::vctrl_table $code [expr {0.5 + 0.01 * $code}] }
set rows {
    {500 0 0 1500.0} {500 0 63 1900.0} {500 1 0 1800.0} {500 1 63 2100.0}
    {500 1 32 1990.0} {500 1 40 2030.0} {400 1 63 2100.0}
}
lassign [model_bench::lock_setting $rows 500] band vctrl code
check::equal "lock band" $band 1
check::equal "lock code nearest one period" $code 32
check::near "vctrl of the lock code" $vctrl 0.82 1e-9
check::equal "reached" [lindex [model_bench::lock_setting $rows 500] 3] 1
check::equal "the longest setting where no band reaches" [model_bench::lock_setting $rows 400] {1 1.13 63 0}
check::fails "a line without edges fails" {model_bench::lock_setting {{500 0 0 dead} {500 0 63 dead}} 500} {no edges}

# detector sweeps: the fine sweep centres on the coarse turn, and the fine readings win
set coarse [model_bench::sweep -3 3 1]
check::equal "fine sweep about a turn at 1.5 ps" [lmap v [model_bench::fine_skews $coarse {0 0 0 0 0 1 1}] {format %.1f $v}] \
    {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5}
check::equal "fine sweep about a turn at -0.5 ps" [lindex [model_bench::fine_skews $coarse {0 0 0 1 1 1 1}] 0] -1.5
lassign [model_bench::merge_sweeps {-1 0 1} {0 0 1} {0.0 0.5} {0.2 1}] skews levels
check::equal "merged skews rise" $skews {-1.00 0.00 0.50 1.00}
check::equal "a skew read twice keeps the fine reading" $levels {0 0.2 1 1}
set settings {{0 0 64} {0 63 64} {1 0 64} {1 63 64} {2 0 64} {2 63 64}}
check::equal "band scanned by code" [model_bench::lock_band 500 {{1500 {} {}} {1900 {} {}} {1800 {} {}} {2100 {} {}} {2000 {} {}} {2300 {} {}}} $settings] 1
check::equal "a dead fine 63 is passed over" [model_bench::lock_band 500 {{1500 {} {}} {dead {} {}} {1800 {} {}} {2100 {} {}}} {{0 0 64} {0 63 64} {1 0 64} {1 63 64}}] 1
check::equal "a dead band above the lock band" [model_bench::lock_band 500 {{2100 {} {}} {dead {} {}}} {{0 63 64} {1 63 64}}] 0
check::equal "band 15 where only dead bands follow" [model_bench::lock_band 500 {{1900 {} {}} {dead {} {}}} {{0 63 64} {1 63 64}}] 15
check::fails "an empty reading fails" {model_bench::lock_band 500 {{1500 {} {}} {{} {} {}}} {{0 63 64} {1 63 64}}} {neither}
check::equal "band 15 where none reaches" [model_bench::lock_band 500 {{1500 {} {}} {1900 {} {}}} {{0 0 64} {0 63 64}}] 15

# job queue: a passed job's next step runs, a failed one's does not, and every job's CPU is counted
set queue [file join [file dirname [info script]] .. .. build model_bench_test_[pid]]
file mkdir $queue
proc model_bench::queue_next {name} {
    variable queue_dir
    return [list [list [file join $queue_dir $name.sp] [file join $queue_dir $name.log] "echo deck done"]]
}
set model_bench::queue_dir $queue
set model_bench::cpu {}
set job_a [list [file join $queue a.sp] [file join $queue a.log] "echo deck done" {model_bench::queue_next c}]
set job_b [list [file join $queue b.sp] [file join $queue b.log] "echo deck done"]
model_bench::run_all [list $job_a $job_b]
check::equal "the next step ran" [file exists [file join $queue c.log]] 1
check::equal "every job counted" [lsort [dict keys $model_bench::cpu]] {a b c}
set job_d [list [file join $queue d.sp] [file join $queue d.log] "echo no end" {model_bench::queue_next e}]
check::fails "a job without its end fails" {model_bench::run_all [list $job_d]} {stopped before the end}
check::equal "a failed job's next step does not run" [file exists [file join $queue e.log]] 0
set job_f [list [file join $queue f.sp] [file join $queue f.log] "echo no end" {} {model_bench::queue_next g}]
model_bench::run_all [list $job_f]
check::equal "a failed job's fallback runs in its place" [file exists [file join $queue g.log]] 1
file delete -force $queue

# band scan order: trims right after band 0 at fine 0, at 500 MHz only
set settings [model_bench::band_settings 500]
check::equal "settings at 500 MHz" [llength $settings] 36
check::equal "trim points after band 0" [lrange $settings 0 5] {{0 0 64} {0 0 16} {0 0 40} {0 0 88} {0 0 112} {1 0 64}}
check::equal "fine 63 last" [lrange $settings end-1 end] {{14 63 64} {15 63 64}}
check::equal "settings at 400 MHz" [llength [model_bench::band_settings 400]] 32

# every reading right after a dead one is read again after the start setting
set results {{1500.0 {} {}} {dead {} {}} {dead {} {}} {1700.0 {} {}} {dead {} {}} {1600.0 {} {}}}
check::equal "suspects" [model_bench::suspects $results] {2 3 5}
check::equal "no suspect after live settings" [model_bench::suspects {{1400.0 {} {}} {1500.0 {} {}} {dead {} {}}}] {}
check::equal "recheck schedule" [model_bench::recheck_settings {{0 0 64} {15 0 64} {0 63 64}} {2}] {{0 0 64} {0 0 64} {0 63 64}}
set merged [model_bench::merge_recheck $results {2 3 5} {{1500.0 {} {}} {1502.0 {} {}} {1600.0 {} {}}
    {1490.0 {} {}} {1499.0 {} {}} {1650.0 {} {}} {1500.0 {} {}} {1500.0 {} {}} {dead {} {}}}]
check::equal "a dead reading that lives" [lindex $merged 2 0] 1600.0
check::equal "a long reading corrected" [lindex $merged 3 0] 1650.0
check::equal "a live reading that is dead" [lindex $merged 5 0] dead
check::equal "other readings kept" [lmap row $merged {lindex $row 0}] {1500.0 dead 1600.0 1650.0 dead dead}
check::fails "no edges back at the start setting" \
    {model_bench::merge_recheck $results {2} {{dead {} {}} {dead {} {}} {1600.0 {} {}}}} {start setting reads dead}
check::fails "the start setting still long" \
    {model_bench::merge_recheck $results {2} {{1700.0 {} {}} {1520.0 {} {}} {1600.0 {} {}}}} {reads 1520.0 ps}
check::fails "the start setting short, other side" \
    {model_bench::merge_recheck $results {2} {{1500.0 {} {}} {1480.0 {} {}} {1600.0 {} {}}}} {reads 1480.0 ps}

# table rows keep a dead setting as dead, and the line table writes it so
lassign [model_bench::table_rows 560 {{7 0 64} {7 63 64} {0 0 40}} {{dead {} {}} {1900.5 {} {}} {1500.0 44.0 {}}}] rows duties
check::equal "dead row" [lindex $rows 0] {560 7 0 dead}
check::equal "live row" [lindex $rows 1] {560 7 63 1900.5}
check::equal "no trim point off 500 MHz" [llength $rows] 2
set table [file join [file dirname [file normalize [info script]]] .. .. build model_table_test_[pid].txt]
file mkdir [file dirname $table]
model_bench::write_line $table $rows "# test table"
check::equal "line table" [spice::read_file $table] "# test table\n# freq_mhz band fine delay_ps\n560 7 0 dead\n560 7 63 1900.500\n"
file delete $table

check::finish
