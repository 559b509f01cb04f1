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
check::equal "a window without a delay is a dead setting" \
    [lindex [model_bench::duty_rows $tap_rise $tap_fall $sense_rise $sense_fall $windows {1.9e-9 {}} $period] 1] {{} {} {}}

# scan circuit: every line control and the trim through a kit inverter, the trim on the schedule
set model_bench::header h.spice
set model_bench::netlist n.spice
set model_bench::kit k.spice
lassign [scan::schedule {0 0 3 63} $period 6] changes
set circuit [model_bench::scan_circuit $period $changes {64 127}]
check::equal "controls through kit inverters" [regexp -all -line {^xi_(mode|c[0-2]|th[0-9]+) } $circuit] 67
check::equal "string takes th1 to th63 in order" [regexp {xdac vdda vssa vhi vlo th1 th2 th3 .* th62 th63 vdac zebel_dac} $circuit] 1
check::equal "trim bit 0 low then high" [regexp {vtrim0 l_trim0 0 pwl\(0 1\.8 [0-9.e-]+ 1\.8 [0-9.e-]+ 1\.8 [0-9.e-]+ 1\.8 [0-9.e-]+ 0\)} $circuit] 1
check::equal "no stand-in load on the follower's bias" [regexp {rsf ib_sf} $circuit] 0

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
check::fails "a table short of a period fails" {model_bench::lock_setting $rows 400} {no band reaches}
set settings {{0 0 64} {0 63 64} {1 0 64} {1 63 64} {2 0 64} {2 63 64}}
check::equal "band scanned by code" [model_bench::lock_band 500 {{1500 {} {}} {1900 {} {}} {1800 {} {}} {2100 {} {}} {2000 {} {}} {2300 {} {}}} $settings] 1
check::equal "a dead fine 63 is passed over" [model_bench::lock_band 500 {{1500 {} {}} {{} {} {}} {1800 {} {}} {2100 {} {}}} {{0 0 64} {0 63 64} {1 0 64} {1 63 64}}] 1
check::equal "band 15 where none reaches" [model_bench::lock_band 500 {{1500 {} {}} {1900 {} {}}} {{0 0 64} {0 63 64}}] 15


# edge of each path node for one output edge
set waves [dict create]
set time 1e-9
foreach node $model_bench::path {
    dict set waves $node [list [expr {$time - 2e-9}] [expr {$time - 1e-9}] $time [expr {$time + 1e-9}]]
    set time [expr {$time + 50e-12}]
}
dict set waves xline.ph0b [list [expr {[lindex [dict get $waves xline.ph0] 2] + 3e-12}]]
dict set waves xline.ph4b [list [expr {[lindex [dict get $waves xline.ph4] 2] - 2e-12}]]
set times [model_bench::edge_times $waves [lindex [dict get $waves clk_pi] 2]]
check::near "first node of the path" [dict get $times clk_in] 1e-9 1e-15
check::near "complement taken nearest its partner" [expr {[dict get $times xline.ph0b] - [dict get $times xline.ph0]}] 3e-12 1e-15
check::fails "a node without an edge before its successor fails" {
    model_bench::edge_times [dict replace $waves clk_in {5e-9}] [lindex [dict get $waves clk_pi] 2]
} {no crossing of clk_in}

# kick plan: windows from the node ahead to the node after, kicked cycles two apart by group
set reference [dict create]
set time 0.0
foreach node $model_bench::path {
    dict set reference $node $time
    set time [expr {$time + 100e-12}]
}
dict set reference xline.ph0b [dict get $reference xline.ph0]
dict set reference xline.ph4b [dict get $reference xline.ph4]
lassign [model_bench::kick_plan $reference] plan kicks total
set points [dict get $plan xline.ph4]
check::equal "twenty kicks a node" [llength $points] 20
check::near "first kick 100 ps before ph3's edge" [lindex $points 0 0] -200e-12 1e-15
check::near "last kick 50 ps after ph6's edge" [lindex $points end 0] 250e-12 1e-15
check::equal "kicked cycles two apart" [expr {[lindex $points 1 1] - [lindex $points 0 1]}] 2
check::equal "second group after the first" [expr {[lindex [dict get $plan xline.ph4b] 0 1] - [lindex $points 0 1]}] 40
set ps [expr {[lindex [dict get $kicks xline.ph4] 3] * 1e12}]
check::near "kick on the 1 ps grid" [expr {abs($ps - round($ps))}] 0.0 1e-6
set clamped [dict get $plan xpi.sum]
check::equal "window held within 0.45 periods" [expr {[lindex $clamped 0 0] >= -0.9e-9 && [lindex $clamped end 0] <= 0.9e-9}] 1

check::finish
