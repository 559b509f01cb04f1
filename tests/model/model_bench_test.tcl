set here [file dirname [file normalize [info script]]]
source [file join $here .. lib check.tcl]
source [file join $here .. .. benches lib model_bench.tcl]
set model_bench::vdd 1.8

# readings of each window: one ph0 edge at 4.1 ns and one at 14.1 ns, the line 1.9 ns and 2.1 ns long
set period 2e-9
proc edges {first step count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result [expr {$first + $k * $step}] }
    return $result
}
set ph0 [edges 0.1e-9 $period 10]
set tap_rise [concat [edges 2.0e-9 $period 5] [edges 12.2e-9 $period 4]]
set tap_fall [lmap edge $tap_rise {expr {$edge + 0.45 * $period}}]
set dcc_rise [edges 0.05e-9 $period 10]
set dcc_fall [lmap edge $dcc_rise {expr {$edge + 0.48 * $period}}]
proc pulse_edges {tap_rise tap_fall} {
    global ph0 dcc_rise dcc_fall
    return [dict create ph0 $ph0 tap_rise $tap_rise tap_fall $tap_fall \
        sense_rise [lmap edge $tap_fall {expr {$edge + 20e-12}}] sense_fall [lmap edge $tap_rise {expr {$edge + 20e-12}}] \
        dcc_rise $dcc_rise dcc_fall $dcc_fall]
}
set windows {4e-9 6e-9 14e-9 16e-9}
set rows [model_bench::pulse_rows [pulse_edges $tap_rise $tap_fall] $windows {1.9e-9 2.1e-9} {"" 20e-9} $period]
check::near "delay of the first setting" [lindex $rows 0 0] 1900.0 1e-6
check::near "delay of the second setting" [lindex $rows 1 0] 2100.0 1e-6
check::near "tap8 duty" [lindex $rows 0 1] 45.0 1e-6
check::near "sense8 duty" [lindex $rows 0 2] 55.0 1e-6
check::near "clk_dcc duty" [lindex $rows 0 3] 48.0 1e-6
check::equal "readings inside their holds" [lmap row $rows {lindex $row 4}] {0 0}
set swapped [model_bench::pulse_rows [pulse_edges $tap_fall $tap_rise] $windows {1.9e-9 2.1e-9} {"" 20e-9} $period]
check::equal "swapped tap edges find no pulse a line's delay after ph0" [lindex $swapped 0 1] ""
check::equal "a setting that the next change reaches is flagged" \
    [lindex [model_bench::pulse_rows [pulse_edges $tap_rise $tap_fall] $windows {1.9e-9 2.1e-9} {5.9e-9 20e-9} $period] 0 4] 1
set cut [lindex [model_bench::pulse_rows [pulse_edges $tap_rise $tap_fall] $windows {1.9e-9 2.1e-9} {6.5e-9 20e-9} $period] 0]
check::equal "a tap8 pulse that ends after the next change gives no duty" [lrange $cut 1 2] {{} {}}
check::equal "its delay stands" [lindex $cut 4] 0
set dead [lindex [model_bench::pulse_rows [pulse_edges $tap_rise $tap_fall] $windows {1.9e-9 dead} {"" 20e-9} $period] 1]
check::equal "a dead setting reads dead" [lrange $dead 0 2] {dead {} {}}
check::near "a dead setting keeps its clk_dcc reading" [lindex $dead 3] 48.0 1e-9
check::fails "a garbled delay fails" {model_bench::pulse_rows [pulse_edges $tap_rise $tap_fall] $windows {1.9e-9 {}} {"" ""} $period} {neither}
check::fails "a clk_dcc without pulses fails" \
    {model_bench::pulse_rows [dict replace [pulse_edges $tap_rise $tap_fall] dcc_fall {}] $windows {1.9e-9 2.1e-9} {"" ""} $period} {clk_dcc shows no whole pulse}
check::fails "missing edges fail" {model_bench::pulse_rows [dict create ph0 $ph0] $windows {1.9e-9 2.1e-9} {"" ""} $period} {no tap_rise edges}

# holds: five periods before a change of band or code, three before a trim step, six at the end
set settings {{0 0 64} {0 0 80} {0 63 64} {4 63 64} {4 63 72}}
check::equal "holds" [model_bench::holds $settings] {3 5 4 3 5}
lassign [scan::plan {0 0 0 0 0 63 4 63 4 63} $period {3 5 4 3 5} 2 1] changes windows stop
check::equal "plan windows two to three periods after each change" [lmap v [lrange $windows 0 3] {format %.3g $v}] {8e-09 1e-08 1.4e-08 1.6e-08}
check::near "plan end" $stop [expr {22 * $period}] 1e-15
check::equal "reading ends" [lmap v [model_bench::reading_ends $settings $changes $stop] {if {$v eq ""} {string cat -} else {format %.3g $v}}] \
    {- 2e-08 2.8e-08 - 4.4e-08}
check::fails "a hold shorter than its window fails" {scan::plan {0 0} $period {2} 2 1} {ends before}
check::fails "one hold a setting" {scan::plan {0 0 0 63} $period {3} 2 1} {one hold a setting}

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

# scan deck: mode and band bits driven from the start band, no thermometer sources, only the
# written vectors saved
set model_bench::vdd 1.8
set deck_dir [file join [file dirname [info script]] .. .. build model_bench_test_[pid]]
file mkdir $deck_dir
proc scan_deck {points holds probes} {
    global deck_dir circuit period
    return [scan::write $deck_dir scan_t $circuit $points $period 1.8 -holds $holds -settle 2 -read 1 -probes $probes \
        -controls {mode c2 c1 c0} -save 1]
}
set job [scan_deck {0 0 9 63} {5 6} {v(sense8) v(clk_dcc)}]
set text [spice::read_file [dict get $job deck]]
check::equal "band controls only" [lsort [regexp -all -inline -line {^vscan_\S+} $text]] {vscan_c0 vscan_c1 vscan_c2 vscan_mode}
check::equal "mode high in band 9, inverted once" [regexp -line {^vscan_mode l_mode 0 pwl\(0 1\.8 .* 1\.8 \S+ 0\.0\)$} $text] 1
check::equal "c0 low at the start band" [regexp -line {^vscan_c0 l_c0 0 pwl\(0 1\.8 } $text] 1
check::equal "saved vectors are the written ones" [regexp -line {^save v\(tap0\) v\(tap4\) v\(tap8\) v\(sense8\) v\(clk_dcc\)\nrun$} $text] 1
check::equal "written vectors" [regexp -line {^wrdata \S+scan_t\.txt v\(tap0\) v\(tap4\) v\(tap8\) v\(sense8\) v\(clk_dcc\)$} $text] 1
check::equal "T/50 largest step" [regexp -line {^\.tran (\S+) (\S+) 0 (\S+)$} $text -> first stop_text largest] 1
check::near "largest step" $largest [expr {$period / 50}] 1e-18
lassign [scan::plan {0 0 9 63} $period {5 6} 2 1] - plan_windows plan_stop
check::near "stop of the plan" $stop_text $plan_stop 1e-18
check::equal "windows of the plan" [dict get $job windows] $plan_windows
check::equal "five columns" [dict get $job columns] 5
check::fails "a hold shorter than the window fails" {scan_deck {0 0} {2} {}} {ends before}
file delete -force $deck_dir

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
# the lock band from fine-63 readings: the first late band whose band below was read
proc fine63 {pairs} {
    set readings [dict create {0 0 64} {1200.0 48 52 49 0}]
    foreach {band delay} $pairs {
        dict set readings [list $band 63 64] [list $delay 48 52 49 0]
    }
    return $readings
}
check::equal "lock band with the band below read" [model_bench::lock_candidate [fine63 {0 1500 6 1900 7 2100 8 2200}] 500] {7 {}}
check::equal "lock band whose band below was not read" [model_bench::lock_candidate [fine63 {0 1500 7 2100 8 2200}] 500] {7 6}
check::equal "a dead band is not late" [model_bench::lock_candidate [fine63 {0 1500 6 dead 7 2100}] 500] {7 {}}
check::equal "no band late: read further up" [model_bench::lock_candidate [fine63 {0 1500 6 1800 7 1900}] 500] {{} {8 9}}
check::equal "no band late up to band 15" [model_bench::lock_candidate [fine63 {0 1500 14 1800 15 1900}] 500] {15 {}}
check::equal "band 0 late" [model_bench::lock_candidate [fine63 {0 2100 1 2200}] 500] {0 {}}
check::equal "the period sets the lock band" [model_bench::lock_candidate [fine63 {0 1500 6 1900 7 2100 8 2200}] 560] {6 5}
check::fails "no fine-63 reading fails" {model_bench::lock_candidate [dict create {0 0 64} {1200.0 48 52 49 0}] 500} {no band was read}

# bands about the predicted lock band at 400 and 560 MHz from the 500 MHz ladder
set ladder [dict create]
for {set band 0} {$band < 16} {incr band} { dict set ladder [list $band 63 64] [list [expr {1300.0 + 100 * $band}] {} {} 49 0] }
check::equal "near bands at 400 MHz" [model_bench::near_bands $ladder 400] {11 12 13}
check::equal "near bands at 560 MHz" [model_bench::near_bands $ladder 560] {4 5 6}
dict set ladder {15 63 64} {dead {} {} 49 0}
check::equal "no band reaches: the top bands" [model_bench::near_bands $ladder 350] {14 15}
check::fails "a ladder without a band fails" {model_bench::near_bands [dict remove $ladder {13 63 64}] 400} {no reading of band 13}

# start search replayed on a start setting whose ph8 duty is clk_dcc's less 2%, clk_dcc 0.25% a code
set points {}
foreach trim {16 32 48 64 80 96 112} {
    set dcc [expr {50.0 + 0.25 * ($trim - 64)}]
    lappend points [list $trim $dcc [expr {$dcc - 2.0}]]
}
check::equal "start result at a 50% input" [model_bench::start_result $points 0.5] 72
check::equal "start result at a 40% input" [model_bench::start_result $points 0.4] 120
check::equal "start result at a 60% input" [model_bench::start_result $points 0.6] 40
check::equal "start result where ph8 lies above 50% everywhere" \
    [model_bench::start_result [lmap p $points {lreplace $p 2 2 [expr {[lindex $p 2] + 40}]}] 0.5] 8
check::near "along the end segment" [model_bench::along 0 {16 32} {46 50}] 42.0 1e-9
check::near "between points" [model_bench::along 20 {16 32 48} {46 50 54}] 47.0 1e-9
check::fails "one point fails" {model_bench::along 0 {16} {46}} {two or more}
set trims [model_bench::lock_trims $points]
check::equal "lock-band trims: 64, rising above it, then falling below it" $trims \
    {64 72 88 103 119 56 40}
check::equal "the window's ends about S" [expr {[lsearch $trims 40] >= 0 && [lsearch $trims 103] >= 0}] 1
set narrow {}
foreach trim {16 32 48 64 80 96 112} {
    set dcc [expr {50.0 + 0.5 * ($trim - 64)}]
    lappend narrow [list $trim $dcc [expr {$dcc - 2.0}]]
}
check::equal "a steeper corrector needs no codes beyond the window's reach" [model_bench::lock_trims $narrow] \
    {64 72 88 103 119 56 40 24}

# start points and the lock band's scan
set readings [dict create {0 0 64} {1200.0 48.0 52.0 50.0 0} {0 0 80} {1201.0 52.0 48.0 54.0 0} {0 0 16} {dead {} {} 38.0 0}]
check::equal "start points are the live trims" [model_bench::start_points $readings] {{64 50.0 48.0} {80 54.0 52.0}}
check::fails "one live trim is too few" {model_bench::start_points [dict remove $readings {0 0 80}]} {too few}
check::fails "a live start trim without a tap8 pulse fails" {model_bench::start_points [dict replace $readings {0 0 80} {1201.0 {} {} 54.0 0}]} {no tap8 pulse}
set model_bench::stage all
dict set readings {7 63 64} {2100.0 47 53 50 0}
dict set readings {6 63 64} {1900.0 47 53 50 0}
set settings [model_bench::lock_settings 400 7 $readings]
check::equal "lock band's codes at 400 MHz" [lrange $settings 0 3] {{7 0 64} {7 16 64} {7 32 64} {7 48 64}}
check::equal "band above at fine 0 and 63" [lrange $settings 4 5] {{8 0 64} {8 63 64}}
check::equal "trim run from 64" [lrange $settings 6 7] {{7 63 64} {7 63 72}}
check::equal "seven codes at 500 MHz" [llength [lsearch -all [model_bench::lock_settings 500 7 $readings] {7 [1-5]* 64}]] 6
set model_bench::stage scan
check::equal "codes alone in the table stage" [model_bench::lock_settings 500 7 $readings] \
    {{7 0 64} {7 8 64} {7 16 64} {7 24 64} {7 32 64} {7 40 64} {7 48 64} {7 56 64} {8 0 64} {8 63 64}}
set model_bench::stage all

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

# first scan's settings: the start search's trims, then every band at fine 63 at 500 MHz
set settings [model_bench::ladder_settings 500]
check::equal "settings at 500 MHz" [llength $settings] 23
check::equal "start trims first" [lrange $settings 0 6] {{0 0 64} {0 0 80} {0 0 96} {0 0 112} {0 0 16} {0 0 32} {0 0 48}}
check::equal "fine 63 last" [lrange $settings end-1 end] {{14 63 64} {15 63 64}}
check::equal "near bands at 400 MHz" [lrange [model_bench::ladder_settings 400 {14 15}] 7 end] {{0 63 64} {14 63 64} {15 63 64}}
set model_bench::stage scan
check::equal "every band at fine 0 and 63 in the table stage" [llength [model_bench::ladder_settings 400]] 32
set model_bench::stage all

# every reading right after a dead one is read again after the start setting, and so is a flagged one
set settings {{0 0 64} {15 0 64} {0 63 64} {1 63 64} {2 63 64} {3 63 64}}
set results {{1500.0 {} {} 49 0} {dead {} {} 49 0} {dead {} {} 49 0} {1700.0 {} {} 49 0} {1600.0 {} {} 49 1} {dead {} {} 49 0}}
check::equal "suspects after a dead setting and a long line" [model_bench::suspects $settings $results] {{{0 63 64} {1 63 64}} {{2 63 64}}}
set trims {{4 63 64} {4 63 72} {4 63 80} {4 63 88} {4 63 56} {4 63 48}}
set trim_results {{1500.0 45 55 49 0} {1510.0 47 53 51 0} {dead {} {} 53 0} {dead {} {} 55 0} {1490.0 43 57 47 0} {1480.0 41 59 45 0}}
check::equal "a trim stepping on from a dead one is not read again" [model_bench::suspects $trims $trim_results] {{{4 63 56}} {}}
check::equal "recheck schedule" [model_bench::recheck_settings {{0 63 64}}] {{0 0 64} {0 0 64} {0 63 64}}
check::equal "long lines read in a row after the start setting" [model_bench::recheck_settings {{0 63 64}} {{13 63 64} {14 63 64}}] \
    {{0 0 64} {0 0 64} {0 63 64} {0 0 64} {13 63 64} {14 63 64}}
set long [model_bench::merge_recheck [dict create {0 0 64} {1500.0 48 52 49} {13 63 64} {2300.0 46 54 49}] {} \
    {{1499.0 48 52 49 0} {2350.0 45 55 49 0}} {{13 63 64}}]
check::equal "a long line read again" [dict get $long {13 63 64}] {2350.0 45 55 49}
check::fails "a long line's start setting off" {model_bench::merge_recheck [dict create {0 0 64} {1500.0 48 52 49}] {} \
    {{1480.0 48 52 49 0} {2350.0 45 55 49 0}} {{13 63 64}}} {reads 1480.0 ps}
set readings [dict create {0 0 64} {1500.0 48 52 49} {15 0 64} {dead {} {} 49} {0 63 64} {dead {} {} 49}]
set merged [model_bench::merge_recheck $readings {{0 63 64}} {{1500.0 48 52 49 0} {1502.0 48 52 49 0} {1600.0 47 53 49 0}}]
check::equal "a dead reading that lives" [dict get $merged {0 63 64}] {1600.0 47 53 49}
check::equal "other readings kept" [dict get $merged {15 0 64}] {dead {} {} 49}
check::fails "no edges back at the start setting" \
    {model_bench::merge_recheck $readings {{0 63 64}} {{dead {} {} 49 0} {dead {} {} 49 0} {1600.0 {} {} 49 0}}} {start setting reads dead}
check::fails "the start setting still long" \
    {model_bench::merge_recheck $readings {{0 63 64}} {{1700.0 {} {} 49 0} {1520.0 {} {} 49 0} {1600.0 {} {} 49 0}}} {reads 1520.0 ps}
check::fails "no first reading of the start setting" \
    {model_bench::merge_recheck [dict remove $readings {0 0 64}] {{0 63 64}} {{1500.0 {} {} 49 0} {1500.0 {} {} 49 0} {1600.0 {} {} 49 0}}} {no first reading}

# table rows: the line at trim 64, the trim points of the start setting and the lock band
set readings [dict create {0 0 64} {1200.0 48.0 52.0 50.0} {0 0 80} {1201.0 52.0 48.0 54.0} {7 0 64} {dead {} {} 49.9} \
    {7 63 64} {2100.5 46.0 54.0 50.1} {7 63 72} {dead {} {} 52.0} {6 63 64} {1900.0 47 53 50}]
check::equal "line rows" [lsort [model_bench::line_rows $readings 560]] {{560 0 0 1200.0} {560 6 63 1900.0} {560 7 0 dead} {560 7 63 2100.5}}
set trim_rows [model_bench::trim_rows $readings 560 7]
check::equal "trim rows" $trim_rows {{560 0 0 64 50.0 1200.0 48.0} {560 0 0 80 54.0 1201.0 52.0} {560 7 63 64 50.1 2100.5 46.0} {560 7 63 72 52.0 dead dead}}
check::fails "a live trim without a tap8 pulse fails" {model_bench::trim_rows [dict replace $readings {7 63 72} {2101.0 {} {} 52.0}] 560 7} {no tap8 pulse}
check::fails "a trim without clk_dcc fails" {model_bench::trim_rows [dict replace $readings {7 63 72} {2101.0 46 54 {}}] 560 7} {no clk_dcc}
set table [file join [file dirname [file normalize [info script]]] .. .. build model_table_test_[pid].txt]
file mkdir [file dirname $table]
model_bench::write_line $table [model_bench::line_rows $readings 560] "# test table"
check::equal "line table" [spice::read_file $table] \
    "# test table\n# freq_mhz band fine delay_ps\n560 0 0 1200.000\n560 7 0 dead\n560 6 63 1900.000\n560 7 63 2100.500\n"
model_bench::write_trims $table $trim_rows "# test trims"
check::equal "trim table" [spice::read_file $table] \
    "# test trims\n# freq_mhz band fine trim dcc_pct delay_ps duty_pct\n560 0 0 64 50.000 1200.000 48.000\n560 0 0 80 54.000 1201.000 52.000\n560 7 63 64 50.100 2100.500 46.000\n560 7 63 72 52.000 dead dead\n"
file delete $table

check::finish
