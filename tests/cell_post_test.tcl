# the cell bench's figures from ideal waveforms with known delays, leads and flips
source [file join [file dirname [info script]] lib check.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set top [file join $root build tests cell_post]
file delete -force $top
file mkdir $top

set vdd 1.8
set ramp 40e-12

# trapezoid through the given mid-supply rise and fall times, sampled on the grid
proc wave {times rises falls} {
    global vdd ramp
    set edges {}
    foreach t $rises {
        lappend edges [list $t 1]
    }
    foreach t $falls {
        lappend edges [list $t 0]
    }
    set edges [lsort -real -index 0 $edges]
    set values {}
    set index 0
    set count [llength $edges]
    set level 0.0
    foreach t $times {
        while {$index < $count && [lindex $edges $index 0] + $ramp / 2 <= $t} {
            set level [expr {[lindex $edges $index 1] ? $vdd : 0.0}]
            incr index
        }
        set value $level
        if {$index < $count} {
            lassign [lindex $edges $index] edge high
            set begin [expr {$edge - $ramp / 2}]
            if {$t > $begin} {
                set fraction [expr {($t - $begin) / $ramp}]
                set value [expr {$high ? $vdd * $fraction : $vdd * (1 - $fraction)}]
            }
        }
        lappend values $value
    }
    return $values
}

proc complement {values} {
    global vdd
    return [lmap value $values {expr {$vdd - $value}}]
}

proc write_table {path names columns} {
    set handle [open $path w]
    puts $handle [join $names " "]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $handle [join [lmap column $columns {format %.6e [lindex $column $row]}] " "]
    }
    close $handle
}

proc grid {stop} {
    set times {}
    for {set k 0} {$k * 20e-12 <= $stop + 1e-15} {incr k} {
        lappend times [expr {$k * 20e-12}]
    }
    return $times
}

# one band run of 15 ns: x6 rise delay base + 10 ps a band + half the asymmetry, fall delay less half
# of it, and 50 ps more on edges before 9 ns, which the reading must skip; dips lists {start width}
# windows where the held output drops to 0
proc band_table {path band base asymmetry {dips {}}} {
    set times [grid 15e-9]
    set rises {}
    set falls {}
    for {set k 0} {0.5e-9 + 2e-9 * $k < 15e-9} {incr k} {
        lappend rises [expr {0.5e-9 + 2e-9 * $k}]
        lappend falls [expr {1.5e-9 + 2e-9 * $k}]
    }
    set delayed_rises {}
    set delayed_falls {}
    foreach rise $rises fall $falls {
        set delay [expr {$base + 10e-12 * $band}]
        lappend delayed_rises [expr {$rise + $delay + $asymmetry / 2 + ($rise < 9e-9 ? 50e-12 : 0.0)}]
        lappend delayed_falls [expr {$fall + $delay - $asymmetry / 2 + ($fall < 9e-9 ? 50e-12 : 0.0)}]
    }
    set p5 [wave $times $rises $falls]
    set p6 [wave $times $delayed_rises $delayed_falls]
    set dip_falls {}
    set dip_rises {}
    foreach dip $dips {
        lassign $dip start width
        lappend dip_falls $start
        lappend dip_rises [expr {$start + $width}]
    }
    set dp [wave $times [concat 0.1e-9 $dip_rises] $dip_falls]
    set dp [lmap t $times value $dp {expr {$t < 0.2e-9 ? $::vdd : $value}}]
    write_table $path {time v(p5) v(n5) v(p6) v(n6) v(dp) v(dn)} \
        [list $times $p5 [complement $p5] $p6 [complement $p6] $dp [complement $dp]]
}

# lead table: the secondary pair leads each primary edge by the window's lead, and x6's delay moves
# by rise_factor or fall_factor for each second of lead
proc lead_table {path rise_factor fall_factor} {
    set times [grid 51e-9]
    set leads {300e-12 289e-12 278e-12 267e-12}
    set rises {}
    set falls {}
    for {set k 0} {0.5e-9 + 2.5e-9 * $k < 51e-9} {incr k} {
        lappend rises [expr {0.5e-9 + 2.5e-9 * $k}]
        lappend falls [expr {1.75e-9 + 2.5e-9 * $k}]
    }
    set window_of {t {expr {max(0, min(3, int(floor(($t - 5e-9) / 12.5e-9))))}}}
    set out_rises {}
    set out_falls {}
    set lead_rises {}
    set lead_falls {}
    foreach rise $rises fall $falls {
        set lead [lindex $leads [apply $window_of $rise]]
        lappend out_rises [expr {$rise + 250e-12 + $rise_factor * $lead}]
        lappend lead_rises [expr {$rise - $lead}]
        set lead [lindex $leads [apply $window_of $fall]]
        lappend out_falls [expr {$fall + 250e-12 + $fall_factor * $lead}]
        lappend lead_falls [expr {$fall - $lead}]
    }
    set p5 [wave $times $rises $falls]
    set r4 [wave $times $lead_rises $lead_falls]
    set p6 [wave $times $out_rises $out_falls]
    write_table $path {time v(p5) v(n5) v(r4p) v(r4n) v(p6) v(n6)} \
        [list $times $p5 [complement $p5] $r4 [complement $r4] $p6 [complement $p6]]
}

proc run_post {dir} {
    global root env
    set env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh [file join $root benches cell_post.tcl] 2>@1} output]
    set figures [dict create]
    foreach {all name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

# asymmetry holds {band fine seconds} entries, dips {band fine start width} entries
proc make_case {name {asymmetry {}} {dips {}}} {
    global top
    set dir [file join $top $name]
    file mkdir $dir
    set handle [open [file join $dir run.log] w]
    puts $handle "supply 1.8 vctrl 0.52 0.91"
    close $handle
    for {set band 0} {$band < 16} {incr band} {
        foreach fine {0 63} base {200e-12 250e-12} {
            set skew 0.0
            foreach entry $asymmetry {
                if {[lrange $entry 0 1] eq [list $band $fine]} {
                    set skew [lindex $entry 2]
                }
            }
            set windows {}
            foreach entry $dips {
                if {[lrange $entry 0 1] eq [list $band $fine]} {
                    lappend windows [lrange $entry 2 3]
                }
            }
            band_table [file join $dir cell_${band}_$fine.txt] $band $base $skew $windows
        }
    }
    lead_table [file join $dir cell_lead.txt] -0.43 -0.39
    return $dir
}

# known delays, asymmetry and lead factors
set dir [make_case plain {{2 0 0.4e-12} {9 63 -0.6e-12}}]
lassign [run_post $dir] status figures output
check::equal "plain runs" $status 0
check::near "band 0 fine 0" [dict get $figures cell_delay_b0_f0_ps] 200 0.01
check::near "band 2 fine 0" [dict get $figures cell_delay_b2_f0_ps] 220 0.01
check::near "band 9 fine 63" [dict get $figures cell_delay_b9_f63_ps] 340 0.01
check::near "band 15 fine 63" [dict get $figures cell_delay_b15_f63_ps] 400 0.01
check::near "worst rise minus fall" [dict get $figures cell_rise_fall_max_ps] 0.6 0.01
check::near "lead factor rise" [dict get $figures lead_factor_rise] -0.43 0.002
check::near "lead factor fall" [dict get $figures lead_factor_fall] -0.39 0.002
check::near "lead factor" [dict get $figures lead_factor] -0.41 0.002
check::equal "no flips" [dict get $figures secondary_flips] 0
check::near "margin" [dict get $figures secondary_margin_v] 0.9 0.001

# the larger asymmetry wins whichever band and fine code hold it
set dir [make_case swapped {{9 0 -0.4e-12} {2 63 0.6e-12}}]
lassign [run_post $dir] status figures output
check::near "worst rise minus fall, swapped" [dict get $figures cell_rise_fall_max_ps] 0.6 0.01

# a held output that dips counts once a run, however often it dips
set dir [make_case flips {} {{5 0 4.4e-9 200e-12} {5 0 9e-9 200e-12} {12 63 14e-9 200e-12}}]
lassign [run_post $dir] status figures output
check::equal "two runs with flips" [dict get $figures secondary_flips] 2
check::near "margin of a flip" [dict get $figures secondary_margin_v] -0.9 0.001

# a missing run, a cut transient and a missing supply line must fail
set dir [make_case missing]
file delete [file join $dir cell_7_63.txt]
lassign [run_post $dir] status figures output
check::equal "missing run fails" $status 1
check::equal "missing run named" [regexp {band 7, fine 63} $output] 1

set dir [make_case cut]
set handle [open [file join $dir cell_11_0.txt]]
set lines [split [string trim [read $handle]] "\n"]
close $handle
set handle [open [file join $dir cell_11_0.txt] w]
puts $handle [join [lrange $lines 0 600] "\n"]
close $handle
lassign [run_post $dir] status figures output
check::equal "cut transient fails" $status 1
check::equal "cut transient named" [regexp {band 11, fine 0} $output] 1

set dir [make_case no_supply]
close [open [file join $dir run.log] w]
lassign [run_post $dir] status figures output
check::equal "no supply line fails" $status 1

check::finish
