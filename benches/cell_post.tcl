source [file join [file dirname [info script]] lib measure.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set handle [open [file join $dir run.log] r]
set log [read $handle]
close $handle
if {![regexp {supply (\S+) vctrl (\S+) (\S+)} $log -> vdd vlo vhi]} {
    puts stderr "cell: no supply line in run.log"
    exit 1
}
set level [expr {$vdd / 2.0}]

proc edges {table name edge} {
    global level
    lassign [measure::column $table $name] times values
    return [measure::edges_after $times $values $level $edge 4e-9]
}

# x6 delay from each settled p5 edge to the next p6 edge, mean of two cycles
proc cell_delay {table edge} {
    set from [edges $table v(p5) $edge]
    set to [list [edges $table v(p6) $edge]]
    if {[llength $from] < 2} {
        error "cell: fewer than two $edge edges of p5"
    }
    return [measure::mean [list [measure::chain_delay $to [lindex $from 0]] [measure::chain_delay $to [lindex $from 1]]]]
}

set flips 0
set margin Inf
set asymmetry {}
for {set band 0} {$band < 16} {incr band} {
    foreach fine {0 63} {
        set table [measure::read_table [file join $dir cell_${band}_$fine.txt]]
        set rise [cell_delay $table rise]
        set fall [cell_delay $table fall]
        set delay($band,$fine) [expr {($rise + $fall) / 2}]
        lappend asymmetry [expr {$rise - $fall}]

        # the held cell must keep outp high and outn low
        lassign [measure::column $table v(dp)] times high
        lassign [measure::column $table v(dn)] times low
        if {[llength [measure::crossings $times $high $level both]] > 0 ||
            [llength [measure::crossings $times $low $level both]] > 0} {
            incr flips
        }
        foreach value $high {
            set margin [expr {min($margin, $value - $level)}]
        }
        foreach value $low {
            set margin [expr {min($margin, $level - $value)}]
        }
    }
}

for {set band 0} {$band < 16} {incr band} {
    puts [format "cell_delay_b%d_f0_ps = %.2f" $band [expr {$delay($band,0) * 1e12}]]
    puts [format "cell_delay_b%d_f63_ps = %.2f" $band [expr {$delay($band,63) * 1e12}]]
}
puts [format "cell_rise_fall_max_ps = %.2f" [expr {[measure::worst_abs $asymmetry] * 1e12}]]
puts "secondary_flips = $flips"
puts [format "secondary_margin_v = %.3f" $margin]
