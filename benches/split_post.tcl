source [file join [file dirname [info script]] lib measure.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set handle [open [file join $dir run.log] r]
set log [read $handle]
close $handle
if {![regexp {supply (\S+)} $log -> vdd]} {
    puts stderr "split: no supply line in run.log"
    exit 1
}
set level [expr {$vdd / 2.0}]
set table [measure::read_table [file join $dir split.txt]]

proc edges {name edge} {
    global table level
    lassign [measure::column $table $name] times values
    return [measure::edges_after $times $values $level $edge 4e-9]
}

# settled cycles only
set cycles {0 1 2}
set skew_rise [measure::mean [measure::paired_delays [edges v(ckb) fall] [edges v(ck) rise] $cycles]]
set skew_fall [measure::mean [measure::paired_delays [edges v(ckb) rise] [edges v(ck) fall] $cycles]]
set duty_ck [measure::duty [edges v(ck) rise] [edges v(ck) fall]]
set duty_ckb [measure::duty [edges v(ckb) fall] [edges v(ckb) rise]]
set duty_in [measure::duty [edges v(clk_dcc) rise] [edges v(clk_dcc) fall]]

puts [format "split_skew_rise_ps = %.2f" [expr {$skew_rise * 1e12}]]
puts [format "split_skew_fall_ps = %.2f" [expr {$skew_fall * 1e12}]]
puts [format "ck_duty_pct = %.2f" [expr {$duty_ck * 100}]]
puts [format "ckb_low_duty_pct = %.2f" [expr {$duty_ckb * 100}]]
puts [format "split_duty_shift_pct = %.2f" [expr {($duty_ck - $duty_in) * 100}]]
