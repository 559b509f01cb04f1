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
    return [measure::crossings $times $values $level $edge]
}

# x6 delay from the first two p5 edges after 10 ns to the p6 edges that follow, paired by time; at
# 10 ns the edge at p5 left the splitter after the band switch at 3.6 ns even in the slowest band at ss
proc cell_delay {table edge} {
    set from [edges $table v(p5) $edge]
    set to [edges $table v(p6) $edge]
    set delays {}
    foreach start {10e-9 12e-9} {
        lappend delays [measure::window_delay $from [list $to] $start 15e-9 2e-9]
    }
    return [measure::mean $delays]
}

# lead factor: x6 delay against the lead of its secondary input over the four vlead steps, both read
# on differential crossings, since each edge of the cell is driven by both halves of the secondary pair
set lead_period 2.5e-9
set lead_windows {{5e-9 17.5e-9} {17.5e-9 30e-9} {30e-9 42.5e-9} {42.5e-9 51e-9}}
proc differential {table positive negative edge} {
    lassign [measure::column $table $positive] times high
    lassign [measure::column $table $negative] times low
    set values [lmap a $high b $low {expr {$a - $b}}]
    return [measure::crossings $times $values 0.0 $edge]
}

proc lead_factor {table edge} {
    global lead_period lead_windows
    set primary [differential $table v(p5) v(n5) $edge]
    set secondary [differential $table v(r4p) v(r4n) $edge]
    set output [differential $table v(p6) v(n6) $edge]
    set leads {}
    set delays {}
    foreach window $lead_windows {
        lassign $window start stop
        set begin [expr {$start + 2 * $lead_period}]
        set t [measure::next_edge $primary $begin]
        lappend delays [measure::window_delay $primary [list $output] $begin $stop $lead_period]
        lappend leads [expr {$t - [measure::nearest_edge $secondary [expr {$t - $lead_period / 4}]]}]
    }
    return [list [measure::slope $leads $delays] $leads $delays]
}

if {[catch {
    set table [measure::read_table [file join $dir cell_lead.txt]]
    set factors {}
    foreach edge {rise fall} {
        lassign [lead_factor $table $edge] factor leads delays
        lappend factors $factor
        puts [format "lead %s: lead %s ps, delay %s ps" $edge \
            [join [lmap value $leads {format %.2f [expr {$value * 1e12}]}] " "] \
            [join [lmap value $delays {format %.2f [expr {$value * 1e12}]}] " "]]
    }
} message]} {
    puts stderr "cell: lead factor: $message"
    exit 1
}

set flips 0
set margin Inf
set asymmetry {}
for {set band 0} {$band < 16} {incr band} {
    foreach fine {0 63} {
        if {[catch {
            set table [measure::read_table [file join $dir cell_${band}_$fine.txt]]
            set rise [cell_delay $table rise]
            set fall [cell_delay $table fall]
        } message]} {
            puts stderr "cell: band $band, fine $fine: $message"
            exit 1
        }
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
puts [format "lead_factor_rise = %.3f" [lindex $factors 0]]
puts [format "lead_factor_fall = %.3f" [lindex $factors 1]]
puts [format "lead_factor = %.3f" [measure::mean $factors]]
puts "secondary_flips = $flips"
puts [format "secondary_margin_v = %.3f" $margin]
