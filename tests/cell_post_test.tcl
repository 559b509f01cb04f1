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

# band of the chain at time t and the time of its switch: band 0 from 3.6 ns, each band for 12 ns,
# bands 1 to 7 after 2 ns in band 8, which counts here as the band before
proc band_of {t} {
    set band 0
    set switch 3.6e-9
    for {set next 1} {$next < 16} {incr next} {
        set time [expr {3.6e-9 + 12e-9 * $next + 2e-9 * min($next, 7)}]
        if {$t >= $time} {
            set band $next
            set switch $time
        }
    }
    return [list $band $switch]
}

# x6 delay at time t: base + 10 ps a band, and 50 ps more over the first 6 ns after a switch, which
# the reading must skip
proc delay_at {t base} {
    lassign [band_of $t] band switch
    return [expr {$base + 10e-12 * $band + ($t - $switch < 6e-9 ? 50e-12 : 0.0)}]
}

# band table of one fine code: x6 rise delay as delay_at gives plus half the band's asymmetry, fall
# delay less half of it; dips lists {start width} windows where the held output drops to 0
proc band_table {path base asymmetry {dips {}}} {
    set times [grid 209.6e-9]
    set rises {}
    set falls {}
    for {set k 0} {0.5e-9 + 2e-9 * $k < 209.6e-9} {incr k} {
        lappend rises [expr {0.5e-9 + 2e-9 * $k}]
        lappend falls [expr {1.5e-9 + 2e-9 * $k}]
    }
    set delayed_rises {}
    set delayed_falls {}
    foreach rise $rises fall $falls {
        set band [lindex [band_of $rise] 0]
        set skew [expr {[dict exists $asymmetry $band] ? [dict get $asymmetry $band] : 0.0}]
        lappend delayed_rises [expr {$rise + [delay_at $rise $base] + $skew / 2}]
        lappend delayed_falls [expr {$fall + [delay_at $fall $base] - $skew / 2}]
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
    set dp [lmap value [wave $times [concat 0.1e-9 $dip_rises] $dip_falls] {expr {max($value, 0.0)}}]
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

proc make_case {name asymmetry0 asymmetry63 {dips {}}} {
    global top
    set dir [file join $top $name]
    file mkdir $dir
    set handle [open [file join $dir run.log] w]
    puts $handle "supply 1.8 vctrl 0.52 0.91"
    close $handle
    band_table [file join $dir cell_0.txt] 200e-12 $asymmetry0 $dips
    band_table [file join $dir cell_63.txt] 250e-12 $asymmetry63
    lead_table [file join $dir cell_lead.txt] -0.43 -0.39
    return $dir
}

# known delays, asymmetry and lead factors
set dir [make_case plain {2 0.4e-12} {9 -0.6e-12}]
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
set dir [make_case swapped {9 -0.4e-12} {2 0.6e-12}]
lassign [run_post $dir] status figures output
check::near "worst rise minus fall, swapped" [dict get $figures cell_rise_fall_max_ps] 0.6 0.01

# a dip of the held output counts once in the band that holds it, here band 4
set dir [make_case flip {} {} {{64.6e-9 200e-12}}]
lassign [run_post $dir] status figures output
check::equal "one flip" [dict get $figures secondary_flips] 1
check::near "margin of the flip" [dict get $figures secondary_margin_v] -0.9 0.001

set dir [make_case two_flips {} {} {{1e-9 200e-12} {205e-9 200e-12}}]
lassign [run_post $dir] status figures output
check::equal "flips in the first and last bands" [dict get $figures secondary_flips] 2

# a dip in band 8 ahead of band 3 counts for band 3, and one after band 3's end for band 4
set dir [make_case interlude_flips {} {} {{44.6e-9 200e-12} {60e-9 200e-12}}]
lassign [run_post $dir] status figures output
check::equal "flips around band 3" [dict get $figures secondary_flips] 2

# a missing fine code, a cut transient and a missing supply line must fail
set dir [make_case missing {} {}]
file delete [file join $dir cell_63.txt]
lassign [run_post $dir] status figures output
check::equal "missing table fails" $status 1
check::equal "missing table named" [regexp {fine 63} $output] 1

set dir [make_case cut {} {}]
set handle [open [file join $dir cell_0.txt]]
set lines [split [string trim [read $handle]] "\n"]
close $handle
set handle [open [file join $dir cell_0.txt] w]
puts $handle [join [lrange $lines 0 7500] "\n"]
close $handle
lassign [run_post $dir] status figures output
check::equal "cut transient fails" $status 1
check::equal "cut transient names its band" [regexp {band 1[0-9], fine 0} $output] 1

set dir [make_case no_supply {} {}]
file delete [file join $dir run.log]
close [open [file join $dir run.log] w]
lassign [run_post $dir] status figures output
check::equal "no supply line fails" $status 1

check::finish
