source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib trim_points.tcl]

set cases [file join [file dirname [info script]] cases]

# codes of each direction
check::equal "upward trims" [trim::codes up] {64 68 72 76 80 84 88 92 96 100 104 108 112 116 120 124 127}
check::equal "downward trims" [trim::codes down] {64 60 56 52 48 44 40 36 32 28 24 20 16 12 8 4 0}
check::fails "no such direction" {trim::codes sideways} {up or down}

# Waves of one held trim at 2 ns a period: clk_dcc high for 46% from 0.1 ns into each period, ph0
# rising 0.3 ns in, ph4 1.2 ns after it and ph8 2.6 ns after it, tap8 high for 52% from ph8's edge.
# ph8 is sampled every 10 ps, high for 1.04 ns from each of its edges; from lose on it has no edges,
# and with swallow every other edge is missing.
proc waves {args} {
    array set opt {-periods 10 -delay 2.6e-9 -dcc 0.46 -duty 0.52 -lose 1e9 -drift 0 -swallow 0}
    array set opt $args
    set period 2e-9
    set edges [dict create ph0 {} ph4 {} ph8 {} tap8_rise {} tap8_fall {} dcc_rise {} dcc_fall {}]
    for {set k 0} {$k < $opt(-periods)} {incr k} {
        set base [expr {$k * $period}]
        set origin [expr {$base + 0.3e-9}]
        # the delay can fall towards its final value by drift, halving each period
        set delay [expr {$opt(-delay) + $opt(-drift) * 0.5 ** $k}]
        dict lappend edges dcc_rise [expr {$base + 0.1e-9}]
        dict lappend edges dcc_fall [expr {$base + 0.1e-9 + $opt(-dcc) * $period}]
        dict lappend edges ph0 $origin
        dict lappend edges ph4 [expr {$origin + 1.2e-9}]
        set last [expr {$origin + $delay}]
        if {$last < $opt(-lose) && !($opt(-swallow) && $k % 2)} {
            dict lappend edges ph8 $last
            dict lappend edges tap8_rise $last
            dict lappend edges tap8_fall [expr {$last + $opt(-duty) * $period}]
        }
    }
    set times {}
    set values {}
    set stop [expr {$opt(-periods) * $period}]
    for {set i 0} {$i * 10e-12 <= $stop} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        set value 0.0
        foreach edge [concat [expr {0.9e-9 - $period}] [dict get $edges ph8]] {
            if {$t >= $edge && $t < $edge + 1.04e-9} {
                set value 1.8
            }
        }
        lappend values $value
    }
    return [dict merge $edges [dict create times $times ph8_wave $values]]
}

# known duty and delay
set reading [trim::read_hold [waves] 0 20e-9 2e-9 1.8 2 3]
check::equal "live hold" [dict get $reading live] 1
check::near "ph0 to ph8 delay" [dict get $reading delay] 2.6e-9 1e-15
check::near "tap8 duty" [dict get $reading duty] 52.0 1e-9
check::near "clk_dcc duty" [dict get $reading dcc] 46.0 1e-9
check::near "a steady delay does not change" [dict get $reading change_delay] 0.0 1e-18

# rises and falls swapped read the complement of the duty, not the duty
set swapped [dict merge [waves] [dict create tap8_rise [dict get [waves] tap8_fall] tap8_fall [dict get [waves] tap8_rise]]]
check::near "tap8 edges swapped" [dict get [trim::read_hold $swapped 0 20e-9 2e-9 1.8 2 3] duty] 48.0 1e-9
set swapped [dict merge [waves] [dict create dcc_rise [dict get [waves] dcc_fall] dcc_fall [dict get [waves] dcc_rise]]]
check::near "clk_dcc edges swapped" [dict get [trim::read_hold $swapped 0 20e-9 2e-9 1.8 2 3] dcc] 54.0 1e-9
# ph0 and ph8 swapped chain through ph4 to the next period's ph0 edge, 1.4 ns on
set swapped [dict merge [waves] [dict create ph0 [dict get [waves] ph8] ph8 [dict get [waves] ph0]]]
check::near "ph0 and ph8 swapped" [dict get [trim::read_hold $swapped 0 20e-9 2e-9 1.8 2 3] delay] 1.4e-9 1e-15

# the reading is the last pulses of the hold, and a drifting delay settles late
set reading [trim::read_hold [waves -drift 20e-12] 0 20e-9 2e-9 1.8 2 3]
check::near "drifting delay, last two edges" [dict get $reading delay] [expr {2.6e-9 + 20e-12 * (0.5 ** 7 + 0.5 ** 8) / 2}] 1e-18
check::near "drifting delay, change of the last edge" [dict get $reading change_delay] [expr {-20e-12 * 0.5 ** 8}] 1e-18
check::near "the hold's window counts" [dict get [trim::read_hold [waves -delay 2.2e-9] 0 10e-9 2e-9 1.8 2 3] delay] 2.2e-9 1e-15

# dead holds
set reading [trim::read_hold [waves -lose 15e-9] 0 20e-9 2e-9 1.8 2 3]
check::equal "ph8 lost in the judged periods" [dict get $reading live] 0
check::equal "dead delay" [dict get $reading delay] dead
check::equal "dead duty" [dict get $reading duty] dead
check::near "clk_dcc read while ph8 is dead" [dict get $reading dcc] 46.0 1e-9
check::equal "ph8 lost before the judged periods, live again" [dict get [trim::read_hold [waves -lose 15e-9] 0 12e-9 2e-9 1.8 2 3] live] 1
check::equal "every other ph8 edge swallowed" [dict get [trim::read_hold [waves -swallow 1] 0 20e-9 2e-9 1.8 2 3] live] 0
set reading [trim::read_hold [dict merge [waves] [dict create ph8 [lrange [dict get [waves] ph8] 0 end-3]]] 0 20e-9 2e-9 1.8 2 3]
check::near "a missing ph8 edge is not read through to a later one" [dict get $reading delay] 2.6e-9 1e-15
set reading [trim::read_hold [dict merge [waves] [dict create ph8 {}]] 0 20e-9 2e-9 1.8 2 3]
check::equal "no ph8 edges" [dict get $reading live] 0
check::equal "no tap8 pulses" [dict get [trim::read_hold [dict merge [waves] [dict create tap8_fall {}]] 0 20e-9 2e-9 1.8 2 3] live] 0

# missing or garbled input
check::fails "no clk_dcc pulses" {trim::read_hold [dict merge [waves] [dict create dcc_fall {}]] 0 20e-9 2e-9 1.8 2 3} {clk_dcc shows 0}
check::fails "no ph4 edges" {trim::read_hold [dict remove [waves] ph4] 0 20e-9 2e-9 1.8 2 3} {no ph4}
check::fails "table short of the hold" {trim::read_hold [waves] 0 30e-9 2e-9 1.8 2 3} {does not cover}

# a direction stops at its first dead trim
set readings {}
foreach trim {64 60 56 52} live {1 1 0 1} {
    lappend readings [dict create trim $trim live $live delay [expr {$live ? 1e-9 : "dead"}] duty [expr {$live ? 50.0 : "dead"}] dcc 45.0]
}
set stopped [trim::stop_at_dead $readings]
check::equal "live before the first dead trim" [lmap r $stopped {dict get $r live}] {1 1 0 0}
check::equal "dead after it" [lmap r $stopped {dict get $r delay}] {1e-9 1e-9 dead dead}
check::equal "clk_dcc kept" [lmap r $stopped {dict get $r dcc}] {45.0 45.0 45.0 45.0}

# trim at 50%, either sense of the curve, and the dead points skipped
check::near "rising duty" [trim::half_duty_trim {{60 48.0 1} {64 49.0 1} {68 51.0 1}}] 66.0 1e-9
check::near "falling duty" [trim::half_duty_trim {{68 49.0 1} {60 52.0 1} {64 51.0 1}}] 66.0 1e-9
check::near "dead point skipped" [trim::half_duty_trim {{56 dead dead} {60 49.0 1} {64 53.0 1}}] 61.0 1e-9
check::equal "no crossing" [trim::half_duty_trim {{60 48.0 1} {64 49.0 1}}] ""

# rows
check::equal "live row" [trim::row 500 3 63 64 47.5 1.2345e-9 49.75] "500 3 63 64 47.500 1234.500 49.750"
check::equal "dead row" [trim::row 500 3 63 0 20.1 dead dead] "500 3 63 0 20.100 dead dead"
check::fails "half-dead row" {trim::row 500 3 63 0 20.1 dead 50.0} {dead together}
check::fails "garbled row" {trim::row 500 x 63 0 20.1 dead dead} {garbled}

# lock band from a line table: first band late at fine 63, dead neither early nor late
set rows {}
for {set band 0} {$band < 16} {incr band} {
    lappend rows [list 500 $band 63 [expr {1500.0 + 100 * $band}]]
}
check::equal "first late band" [trim::lock_band $rows 500] 5
check::equal "first late band at 400 MHz" [trim::lock_band [lmap r $rows {lreplace $r 0 0 400}] 400] 10
lset rows 5 3 dead
check::equal "dead band skipped" [trim::lock_band $rows 500] 6
check::equal "band 15 where none is late" [trim::lock_band [lmap r $rows {lreplace $r 3 3 1000.0}] 500] 15
check::fails "band missing" {trim::lock_band [lrange $rows 0 14] 500} {no band 15}
check::fails "other frequency" {trim::lock_band $rows 560} {no band 0}

# line tables
set rows [trim::read_line [file join $cases plant_synthetic.txt]]
check::equal "synthetic table read" [expr {[llength $rows] > 100}] 1
check::fails "missing table" {trim::read_line [file join $cases no_such_table.txt]} {no line table}
check::fails "garbled table" {trim::read_line [file join $cases plant_line_garbled.txt]} {garbled}

check::finish
