source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib scan.tcl]

# control levels
check::equal "mode of band 9" [scan::bit mode 9 0] 1
check::equal "mode of band 7" [scan::bit mode 7 0] 0
check::equal "c0 of band 9" [scan::bit c0 9 0] 1
check::equal "c1 of band 9" [scan::bit c1 9 0] 0
check::equal "c2 of band 6" [scan::bit c2 6 0] 1
check::equal "th42 at fine 42" [scan::bit th42 0 42] 1
check::equal "th43 at fine 42" [scan::bit th43 0 42] 0
check::equal "th1 at fine 0" [scan::bit th1 0 0] 0
check::fails "unknown control" {scan::bit trim0 0 0} {no line control}
check::equal "control count" [llength [scan::controls]] 67

# schedule at a 2 ns period, held 6 periods: changes at 4 and 16 ns, windows 8 to 12 and 20 to 24 ns
lassign [scan::schedule {9 63 9 0} 2e-9 6] changes windows stop
check::equal "changes" [llength $changes] 6
check::near "first change" [lindex $changes 0] 4e-9 1e-18
check::near "second change" [lindex $changes 3] 16e-9 1e-18
check::near "first window" [lindex $windows 0] 8e-9 1e-18
check::near "first window end" [lindex $windows 1] 12e-9 1e-18
check::near "second window end" [lindex $windows 3] 24e-9 1e-18
check::near "stop" $stop 28e-9 1e-18
check::fails "odd schedule" {scan::schedule {9 63 9} 2e-9 6} {pairs}
check::fails "band out of range" {scan::schedule {16 0} 2e-9 6} {no setting}
check::fails "code out of range" {scan::schedule {9 64} 2e-9 6} {no setting}
check::fails "short hold" {scan::schedule {9 0} 2e-9 5} {at least 6}

# the line starts in band 0 at the first code, then takes each setting
set levels [scan::levels mode $changes 63]
check::equal "mode levels" [lmap v $levels {format %g $v}] {0 0 4e-09 1 1.6e-08 1}
set levels [scan::levels c0 {4e-9 3 0 16e-9 8 0} 0]
check::equal "c0 levels" [lmap v $levels {format %g $v}] {0 0 4e-09 1 1.6e-08 0}
set levels [scan::levels c0 {4e-9 8 0 16e-9 3 0} 0]
check::equal "c0 levels, other order" [lmap v $levels {format %g $v}] {0 0 4e-09 0 1.6e-08 1}
set levels [scan::levels th10 {4e-9 9 63 16e-9 9 0} 63]
check::equal "th10 levels" [lmap v $levels {format %g $v}] {0 1 4e-09 1 1.6e-08 0}

lassign [scan::schedule {3 20 9 0} 2e-9 6 1] changes windows stop
check::near "cold start at zero" [lindex $changes 0] 0.0 1e-18
check::near "cold window" [lindex $windows 0] 4e-9 1e-18
check::equal "cold start in its own band" [lmap v [scan::levels c0 $changes 20] {format %g $v}] {0 1 0 1 1.2e-08 1}
check::equal "cold start, mode" [lmap v [scan::levels mode $changes 20] {format %g $v}] {0 0 0 0 1.2e-08 1}

# the sources drive the inverse of each level
set lines [scan::drive {4e-9 9 0} 1.8]
check::equal "source count" [llength $lines] 67
check::equal "mode source" [lindex $lines 0] "vscan_mode l_mode 0 pwl(0 1.8 4e-09 1.8 4.02e-09 0.0)"
check::equal "c0 source" [lindex $lines 3] "vscan_c0 l_c0 0 pwl(0 1.8 4e-09 1.8 4.02e-09 0.0)"
check::equal "c0 source, plain" [lindex [scan::drive {4e-9 9 0} 1.8 n_ 0] 3] "vscan_c0 n_c0 0 pwl(0 0.0 4e-09 0.0 4.02e-09 1.8)"
check::equal "named controls only" [llength [scan::drive {4e-9 9 0} 1.8 l_ 1 {mode c0}]] 2

# a scan deck drives every logic output and keeps every vector unless told otherwise
set scan_dir [file join [file dirname [file normalize [info script]]] .. build tests scan_write]
file mkdir $scan_dir
set text [spice::read_file [dict get [scan::write $scan_dir all "* c" {9 0 9 16} 2e-9 1.8] deck]]
check::equal "all controls driven" [llength [regexp -all -inline -line {^vscan_\S+} $text]] 67
check::equal "no save line" [regexp -line {^save } $text] 0
set text [spice::read_file [dict get [scan::write $scan_dir some "* c" {9 0 9 16} 2e-9 1.8 -controls {mode c0} -save 1 -probes {v(x)}] deck]]
check::equal "named controls driven" [lsort [regexp -all -inline -line {^vscan_\S+} $text]] {vscan_c0 vscan_mode}
check::equal "written vectors saved" [regexp -line {^save v\(tap0\) v\(tap4\) v\(tap8\) v\(x\)$} $text] 1

# taps of a line 2.1 ns long at a 2 ns period, ph0 rising every 2 ns from 1 ns with 20 ps ramps
proc ramp_wave {edges stop} {
    set times {0.0}
    set values {0.0}
    foreach edge $edges {
        lappend times [expr {$edge - 10e-12}] [expr {$edge + 10e-12}] [expr {$edge + 0.99e-9}] [expr {$edge + 1.01e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    return [list $times $values]
}
proc line_waves {delay stop {drop ""}} {
    set ph0 {}
    set ph4 {}
    set ph8 {}
    for {set time 1e-9} {$time < $stop - 3e-9} {set time [expr {$time + 2e-9}]} {
        lappend ph0 $time
        lappend ph4 [expr {$time + $delay / 2}]
        if {$drop eq "" || abs($time - $drop) > 1e-12} {
            lappend ph8 [expr {$time + $delay}]
        }
    }
    # one time axis for all three
    set grid {}
    for {set k 0} {$k * 5e-12 < $stop} {incr k} { lappend grid [expr {$k * 5e-12}] }
    set columns [list $grid]
    foreach edges [list $ph0 $ph4 $ph8] {
        lassign [ramp_wave $edges $stop] times values
        set sampled {}
        set index 0
        foreach time $grid {
            while {$index < [llength $times] - 2 && [lindex $times [expr {$index + 1}]] <= $time} { incr index }
            set t0 [lindex $times $index]
            set t1 [lindex $times [expr {$index + 1}]]
            set v0 [lindex $values $index]
            set v1 [lindex $values [expr {$index + 1}]]
            lappend sampled [expr {$time >= $t1 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lappend columns $sampled
    }
    return $columns
}
lassign [line_waves 2.1e-9 30e-9] times tap0 tap4 tap8
set delays [scan::delays $times $tap0 $tap4 $tap8 {10e-9 14e-9 22e-9 26e-9} 2e-9 1.8]
check::near "delay of a long line" [lindex $delays 0] 2.1e-9 1e-13
check::near "delay, second window" [lindex $delays 1] 2.1e-9 1e-13
lassign [line_waves 1.05e-9 30e-9] times tap0 tap4 tap8
check::near "half a period" [lindex [scan::delays $times $tap0 $tap4 $tap8 {10e-9 14e-9} 2e-9 1.8] 0] 1.05e-9 1e-13
lassign [line_waves 2.1e-9 30e-9 11e-9] times tap0 tap4 tap8
set delays [scan::delays $times $tap0 $tap4 $tap8 {10e-9 14e-9 22e-9 26e-9} 2e-9 1.8]
check::equal "swallowed edge is dead" [lindex $delays 0] dead
check::near "the next setting lives" [lindex $delays 1] 2.1e-9 1e-13
set flat [lrepeat [llength $times] 0.0]
check::equal "dead line" [scan::delays $times $tap0 $tap4 $flat {10e-9 14e-9} 2e-9 1.8] dead
check::equal "no ph0 edge" [scan::delays $times $flat $tap4 $tap8 {10e-9 14e-9} 2e-9 1.8] dead

# one window's edges: clean, a swallowed edge in either half, and both halves a period long
set ph4 {2.05e-9 4.05e-9 6.05e-9 8.05e-9}
set ph8 {3.1e-9 5.1e-9 7.1e-9 9.1e-9}
check::near "clean window" [scan::window_delay {1e-9 3e-9} $ph4 $ph8 2e-9] 2.1e-9 1e-15
check::equal "second half swallowed" [scan::window_delay {1e-9 3e-9} $ph4 {3.1e-9 7.1e-9 9.1e-9} 2e-9] dead
check::equal "first half swallowed" [scan::window_delay {1e-9 3e-9} {2.05e-9 6.05e-9 8.05e-9} $ph8 2e-9] dead
check::equal "a step of two periods" [scan::window_delay {1e-9 3e-9} {2.05e-9 6.05e-9 8.05e-9} {3.1e-9 9.1e-9 11.1e-9} 2e-9] dead
check::equal "no ph8 after the edge" [scan::window_delay {1e-9 3e-9} $ph4 {3.1e-9} 2e-9] dead
check::equal "no edge in the window" [scan::window_delay {} $ph4 $ph8 2e-9] dead
check::near "a line of 1.6 periods lives" [scan::window_delay {1e-9 3e-9} {2.6e-9 4.6e-9} {4.2e-9 6.2e-9} 2e-9] 3.2e-9 1e-15

# the first live setting at or past a period; dead is neither early nor late
check::equal "first late" [scan::first_late {1.9e-9 2.1e-9 2.2e-9} 2e-9] 1
check::equal "first late, other order" [scan::first_late {2.2e-9 2.1e-9 1.9e-9} 2e-9] 0
check::equal "dead passed over" [scan::first_late {1.9e-9 dead 2.1e-9} 2e-9] 2
check::equal "dead after the late band" [scan::first_late {1.9e-9 2.1e-9 dead} 2e-9] 1
check::equal "exactly one period is late" [scan::first_late {1.9e-9 2e-9} 2e-9] 1
check::equal "none late" [scan::first_late {1.9e-9 dead 1.95e-9} 2e-9] -1
check::equal "all dead" [scan::first_late {dead dead} 2e-9] -1
check::fails "garbled reading" {scan::first_late {1.9e-9 {} 2.1e-9} 2e-9} {neither a delay nor dead}
check::fails "garbled word" {scan::first_late {1.9e-9 2.1x-9} 2e-9} {neither a delay nor dead}

# the next live setting
check::equal "next live" [scan::next_live {1.9e-9 dead 2.1e-9 dead} 0] 2
check::equal "next live, neighbour" [scan::next_live {1.9e-9 2.1e-9 dead} 0] 1
check::equal "no live setting after" [scan::next_live {1.9e-9 2.1e-9 dead} 1] -1
check::equal "last setting" [scan::next_live {1.9e-9 2.1e-9} 1] -1

# a whole scan through its table: a live setting, a line that stops, and a swallowed edge
proc sampled {edges grid} {
    set values {}
    set index 0
    foreach time $grid {
        while {$index < [llength $edges] && [lindex $edges $index] + 1e-9 <= $time} {
            incr index
        }
        set level 0.0
        if {$index < [llength $edges]} {
            set edge [lindex $edges $index]
            set level [expr {$time < $edge - 10e-12 ? 0.0 : ($time > $edge + 10e-12 ? 1.8 : 1.8 * ($time - $edge + 10e-12) / 20e-12)}]
        }
        lappend values $level
    }
    return $values
}
set directory [file join [file dirname [file normalize [info script]]] .. build scan_test_[pid]]
file mkdir $directory
set job [scan::write $directory synthetic "* no circuit" {9 63 10 63 11 63} 2e-9 1.8]
set stop [dict get $job stop]
check::near "schedule end" $stop 40e-9 1e-18
set ph0 {}
set ph4 {}
set ph8 {}
for {set edge 1e-9} {$edge < $stop} {set edge [expr {$edge + 2e-9}]} {
    lappend ph0 $edge
    lappend ph4 [expr {$edge + 1.05e-9}]
    if {($edge < 16e-9 || $edge > 28e-9) && abs($edge - 33e-9) > 1e-12} {
        lappend ph8 [expr {$edge + 2.1e-9}]
    }
}
set grid {}
for {set k 0} {$k <= 8000} {incr k} { lappend grid [expr {$k * 5e-12}] }
set rows {}
foreach time $grid level0 [sampled $ph0 $grid] level4 [sampled $ph4 $grid] level8 [sampled $ph8 $grid] {
    lappend rows [format " %e %e %e %e %e %e" $time $level0 $time $level4 $time $level8]
}
spice::write_file [dict get $job table] [join $rows "\n"]
lassign [scan::read $job] delays
check::near "live setting" [lindex $delays 0] 2.1e-9 1e-13
check::equal "stopped line and swallowed edge" [lrange $delays 1 end] {dead dead}

# a garbled value, a short row or a table cut short must fail
set good [spice::read_file [dict get $job table]]
spice::write_file [dict get $job table] [string map {"e-09" "x-09"} $good]
check::fails "garbled value" {scan::read $job} {unparsed value}
spice::write_file [dict get $job table] "[join [lrange $rows 0 10] \n]\n 1.000000e-09 0.0\n[join [lrange $rows 11 end] \n]"
check::fails "short row" {scan::read $job} {garbled row}
spice::write_file [dict get $job table] [join [lrange $rows 0 6000] "\n"]
check::fails "table cut short" {scan::read $job} {ends at 30.000 ns}
file delete [dict get $job table]
check::fails "missing table" {scan::read $job} {no waveform table}

# a lead: the first setting held 6 periods from zero and not read, then each setting 12 periods
lassign [scan::schedule {10 32 10 16 10 0} 2e-9 12 0 6] changes windows stop
check::equal "lead changes" [llength $changes] 9
check::near "lead from zero" [lindex $changes 0] 0.0 1e-18
check::equal "lead setting" [lrange $changes 1 2] {10 32}
check::near "first read setting after the lead" [lindex $changes 3] 12e-9 1e-18
check::equal "one window a read setting" [llength $windows] 4
check::near "first window after the lead" [lindex $windows 0] 28e-9 1e-18
check::near "second window end" [lindex $windows 3] 56e-9 1e-18
check::near "lead stop" $stop 60e-9 1e-18
check::equal "lead starts in its own band" [lmap v [scan::levels th20 $changes 32] {format %g $v}] {0 1 0 1 1.2e-08 0 3.6e-08 0}
check::equal "lead, cold flag ignored" [scan::schedule {10 32 10 16} 2e-9 12 1 6] [scan::schedule {10 32 10 16} 2e-9 12 0 6]
check::fails "lead alone" {scan::schedule {10 32} 2e-9 12 0 6} {setting after it}
check::fails "garbled lead" {scan::schedule {10 32 10 16} 2e-9 12 0 x} {whole number}
check::fails "negative lead" {scan::schedule {10 32 10 16} 2e-9 12 0 -2} {whole number}
set job [scan::write $directory led "* no circuit" {10 32 10 16 10 0} 2e-9 1.8 -hold 12 -lead 6]
check::equal "written lead windows" [llength [dict get $job windows]] 4
check::near "written lead stop" [dict get $job stop] 60e-9 1e-18
check::fails "lead with holds" {scan::write $directory led "* no circuit" {10 32 10 16} 2e-9 1.8 -holds {12 12} -lead 6} {not with -holds}
file delete -force $directory

# runs as even as possible, the first the longest, each after the first led by the setting before
set bands {}
for {set band 0} {$band < 16} {incr band} { lappend bands $band 63 }
lassign [scan::chunks $bands 3 6] runs leads
check::equal "run sizes, leads counted" [lmap run $runs {expr {[llength $run] / 2}}] {6 6 6}
check::equal "second run led by band 5" [lrange [lindex $runs 1] 0 3] {5 63 6 63}
check::equal "third run ends at band 15" [lrange [lindex $runs 2] end-1 end] {15 63}
check::equal "leads" $leads {0 6 6}
lassign [scan::chunks {10 40 10 32 10 16 10 0} 2 6] runs leads
check::equal "pairs outward" $runs {{10 40 10 32} {10 32 10 16 10 0}}
check::equal "pair leads" $leads {0 6}
check::equal "one run" [scan::chunks {10 48 10 56 10 63} 1 6] {{{10 48 10 56 10 63}} 0}
check::equal "odd count" [lindex [scan::chunks {1 0 2 0 3 0 4 0 5 0} 2 4] 0] {{1 0 2 0 3 0} {3 0 4 0 5 0}}
check::fails "too many runs" {scan::chunks {10 40 10 32} 3 6} {cannot cut}
check::fails "no runs" {scan::chunks {10 40 10 32} 0 6} {cannot cut}
check::fails "garbled points" {scan::chunks {10 40 10} 1 6} {pairs}
check::fails "a lead short" {scan::run_parts [pwd] none "* no circuit" {{0 63 1 63} {1 63 2 63}} 2e-9 1.8 -leads {0}} {one lead a part}

# halves for two runs side by side, the first the longer
check::equal "even halves" [scan::halves {0 63 1 63 2 63 3 63}] {{0 63 1 63} {2 63 3 63}}
check::equal "odd halves" [scan::halves {9 0 9 16 9 32 9 40 9 48 9 56 9 63}] {{9 0 9 16 9 32 9 40} {9 48 9 56 9 63}}
check::equal "one setting" [scan::halves {9 40}] {{9 40} {}}

# outward from the middle: lower half downward, upper half upward
check::equal "outward" [scan::outward {0 16 32 40 48 56 63}] {{40 32 16 0} {48 56 63}}
check::equal "outward, unsorted" [scan::outward {63 0 48 16}] {{16 0} {48 63}}
check::equal "outward, one code" [scan::outward {40}] {40 {}}

check::finish
