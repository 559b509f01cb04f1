source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib measure.tcl]

# ph8 sampled every 10 ps for 20 ns at 2 ns a period, full swing, or low and high levels of its own
proc wave {low high {lose 1e9}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-12}]
        set phase [expr {fmod($t, 2e-9)}]
        lappend times $t
        if {$t >= $lose} {
            lappend values [expr {($low + $high) / 2}]
        } else {
            lappend values [expr {$phase < 1e-9 ? $high : $low}]
        }
    }
    return [list $times $values]
}

# swing judge
lassign [wave 0.0 1.8] times values
check::equal "full swing" [measure::full_swing $times $values 20e-9 2e-9 5 1.8] 1
lassign [wave 0.0 1.5] times values
check::equal "high level 0.3 V short" [measure::full_swing $times $values 20e-9 2e-9 5 1.8] 0
lassign [wave 0.3 1.8] times values
check::equal "low level 0.3 V short" [measure::full_swing $times $values 20e-9 2e-9 5 1.8] 0
lassign [wave 0.15 1.65] times values
check::equal "within 10% of each rail" [measure::full_swing $times $values 20e-9 2e-9 5 1.8] 1
lassign [wave 0.0 1.8 17e-9] times values
check::equal "edges lost in the last two periods" [measure::full_swing $times $values 20e-9 2e-9 5 1.8] 0
check::equal "edges lost after the window" [measure::full_swing $times $values 16e-9 2e-9 5 1.8] 1
check::fails "window before the table" {measure::full_swing $times $values 5e-9 2e-9 5 1.8} {does not cover}
check::fails "window past the table" {measure::full_swing $times $values 30e-9 2e-9 5 1.8} {does not cover}
check::fails "unequal lengths" {measure::full_swing $times [lrange $values 1 end] 20e-9 2e-9 5 1.8} {equal lengths}

# dead setting: delay of the last edge that reaches ph8 by the end of the window
set edges [dict create ph0 {1e-9 3e-9 5e-9 7e-9} ph1 {1.3e-9 3.3e-9 5.3e-9 7.3e-9} \
    ph4 {2.2e-9 4.2e-9 6.2e-9 8.2e-9} ph5 {2.5e-9 4.5e-9 6.5e-9 8.5e-9} ph8 {3.4e-9 5.4e-9 7.4e-9 9.4e-9}]
lassign [measure::last_delay $edges 0 8e-9 2e-9] delay first fifth
check::near "delay of the last complete edge" $delay 2.4e-9 1e-15
check::near "first cell" $first 0.3e-9 1e-15
check::near "fifth cell" $fifth 0.3e-9 1e-15
lassign [measure::last_delay $edges 0 10e-9 2e-9] delay
check::near "later window" $delay 2.4e-9 1e-15
set swallowed [dict replace $edges ph8 {3.4e-9}]
check::fails "swallowed ph8 edge" {measure::last_delay $swallowed 2e-9 10e-9 2e-9} {no edge after}
set stalled [dict replace $edges ph8 {}]
check::fails "ph8 without edges" {measure::last_delay $stalled 0 10e-9 2e-9} {stage|no edge}
check::fails "no ph5 edges" {measure::last_delay [dict remove $edges ph5] 0 10e-9 2e-9} {no ph5}
check::fails "window without a ph0 edge" {measure::last_delay $edges 7.5e-9 10e-9 2e-9} {no ph0 edge}

# live settings figure
proc record {period band code live delay} {
    return [dict create period $period band $band code $code live $live delay $delay]
}
proc figure {records} {
    return [lindex [measure::live_settings $records] 0]
}
set fast 1.786e-9
set slow 2.5e-9

# a dead hold with edges takes the delay read where its setting is live
set dead [record $fast 7 63 0 2.115e-9]
set fine [record $fast 7 63 1 2.348e-9]
lassign [measure::live_settings [list $dead $fine]] value source
check::near "dead hold read live" $value [expr {2.348 / 1.786}] 1e-6
check::equal "live reading named" [string match "*delay read live at this frequency*" $source] 1
check::near "same, other order" [figure [list $fine $dead]] [expr {2.348 / 1.786}] 1e-6

# the smallest live reading at its own frequency, before a reading at another
set range [record $fast 7 63 1 2.301e-9]
set other [record $slow 7 63 1 2.200e-9]
check::near "smallest live reading" [figure [list $dead $fine $range $other]] [expr {2.301 / 1.786}] 1e-6
check::near "same, other order" [figure [list $other $range $fine $dead]] [expr {2.301 / 1.786}] 1e-6
lassign [measure::live_settings [list [record $fast 15 63 1 2.9e-9] [record $fast 15 63 0 ""] [record $slow 15 63 1 3.0e-9]]] value source
check::near "own frequency first" $value [expr {2.9 / 1.786}] 1e-6

# another frequency where its own has no live reading
set records [list [record 2e-9 15 63 1 2.95e-9] [record $fast 15 63 0 2.5e-9] [record $slow 15 63 1 2.9e-9] [record $fast 14 63 1 2.6e-9]]
lassign [measure::live_settings $records] value source
check::near "smallest reading at another frequency" $value [expr {2.9 / 1.786}] 1e-6
check::equal "other frequency named" [string match "*delay read live at 400 MHz*" $source] 1
check::near "same, other order" [figure [lreverse $records]] [expr {2.9 / 1.786}] 1e-6

# no live reading: the slowest live setting no slower in band and code, its own frequency first
set records [list [record $fast 15 0 1 2.6e-9] [record $fast 14 63 1 2.7e-9] [record $fast 13 63 1 2.4e-9] \
    [record $fast 15 40 1 2.75e-9] [record $slow 14 63 1 2.8e-9] [record $fast 15 63 0 1.9e-9]]
lassign [measure::live_settings $records] value source
check::near "bound by the slowest faster setting" $value [expr {2.75 / 1.786}] 1e-6
check::equal "bound named" [string match "*bound by live setting 15/40 at this frequency*" $source] 1
check::near "same, other order" [figure [lreverse $records]] [expr {2.75 / 1.786}] 1e-6
set records [list [record $slow 14 63 1 2.8e-9] [record $slow 15 0 1 2.6e-9] [record $fast 15 63 0 ""]]
lassign [measure::live_settings $records] value source
check::near "bound from another frequency" $value [expr {2.8 / 1.786}] 1e-6
check::equal "its frequency named" [string match "*bound by live setting 14/63 at 400 MHz*" $source] 1
check::near "same, other order" [figure [lreverse $records]] [expr {2.8 / 1.786}] 1e-6

# its own delay only where nothing else reads it
set records [list [record $fast 15 63 1 2.9e-9] [record $fast 14 63 0 2.6e-9]]
lassign [measure::live_settings $records] value source
check::near "own delay" $value [expr {2.6 / 1.786}] 1e-6
check::equal "own delay named" [string match "*its own delay*" $source] 1

# the worst of several dead settings, in periods of each one's frequency
set a [record $fast 7 63 0 ""]
set b [record 2e-9 7 63 0 ""]
set c [record 2e-9 7 63 1 2.4e-9]
lassign [measure::live_settings [list $a $b $c]] value source
check::near "worst dead setting" $value [expr {2.4 / 2.0}] 1e-6
check::equal "its frequency" [string match "*band 7 fine 63 at 500 MHz*" $source] 1
check::near "same, other order" [figure [list $c $b $a]] [expr {2.4 / 2.0}] 1e-6

# no dead setting
set records [list [record $fast 0 0 1 1.8e-9] [record $fast 9 63 1 2.6e-9] [record $slow 9 63 1 2.7e-9]]
check::near "no dead setting, largest live" [figure $records] [expr {2.6 / 1.786}] 1e-6
check::near "same, other order" [figure [lreverse $records]] [expr {2.6 / 1.786}] 1e-6
check::near "no dead setting, at least the floor" [figure [list [record 2e-9 0 0 1 1.8e-9] [record 2e-9 9 0 1 2.2e-9]]] 1.4 1e-9

# broken input
check::fails "nothing recorded" {measure::live_settings {}} {no settings}
check::fails "record without delay" {measure::live_settings [list [dict create period 2e-9 band 1 code 0 live 1]]} {no delay}
check::fails "record without period" {measure::live_settings [list [dict create band 1 code 0 live 1 delay 2e-9]]} {no period}
check::fails "garbled live flag" {measure::live_settings [list [record 2e-9 1 0 yes 2e-9]]} {garbled}
check::fails "garbled period" {measure::live_settings [list [record 0 1 0 1 2e-9]]} {garbled}
check::fails "garbled band" {measure::live_settings [list [record 2e-9 x 0 1 2e-9]]} {garbled}
check::fails "garbled dead delay" {measure::live_settings [list [record 2e-9 1 0 0 late]]} {garbled delay}
check::fails "negative delay" {measure::live_settings [list [record 2e-9 1 0 0 -1e-9]]} {garbled delay}
check::fails "live setting without delay" {measure::live_settings [list [record 2e-9 1 0 1 ""]]} {no delay}
check::fails "dead setting without a bound" {measure::live_settings [list [record 2e-9 9 63 1 2.5e-9] \
    [record 2e-9 3 0 0 ""]]} {no faster live setting}

# lock band: the first band whose fine-63 delay reaches a period, counted up from band 0
proc range_record {frequency band code delay} {
    return [dict create frequency $frequency band $band code $code live [expr {$delay ne ""}] delay $delay]
}
proc range_run {frequency delays} {
    set records {}
    set band 0
    foreach delay $delays {
        lappend records [range_record $frequency $band 63 $delay]
        incr band
    }
    return $records
}
set ss_560 [range_run 560e6 {1.62e-9 1.70e-9 1.858e-9 1.95e-9 2.05e-9}]
set tt_500 [range_run 500e6 {1.28e-9 1.60e-9 1.99e-9 2.01e-9 2.2e-9}]
check::equal "lock band" [measure::lock_band [concat $tt_500 $ss_560] 560e6 5] 2
check::equal "same, other order" [measure::lock_band [lreverse [concat $tt_500 $ss_560]] 560e6 5] 2
check::equal "other frequency" [measure::lock_band [concat $ss_560 $tt_500] 500e6 5] 3
check::equal "a delay of exactly one period is late" [measure::lock_band [range_run 500e6 {1.9e-9 2e-9 2.1e-9}] 500e6 3] 1
check::equal "no edge stops the search" [measure::lock_band [range_run 560e6 {1.6e-9 "" 1.9e-9}] 560e6 3] 1
check::equal "every band early" [measure::lock_band [range_run 500e6 {1.5e-9 1.7e-9 1.9e-9}] 500e6 3] ""
check::equal "only fine 63 counts" [measure::lock_band [concat [list [range_record 500e6 0 0 2.1e-9]] \
    [range_run 500e6 {1.5e-9 2.1e-9}]] 500e6 2] 1
check::fails "a band missing below the lock band" {measure::lock_band [lrange $ss_560 1 end] 560e6 5} {no range record of band 0}
check::fails "garbled delay" {measure::lock_band [range_run 500e6 {1.5e-9 late}] 500e6 2} {garbled}
check::fails "record without a delay" {measure::lock_band [list [dict create frequency 500e6 band 0 code 63]] 500e6 1} {no delay}
check::fails "garbled frequency" {measure::lock_band $ss_560 fast 5} {frequency must be}

# phase detector turn
check::equal "turn while walking up" [measure::bbpd_turn {{20 0} {21 0} {22 1}}] {21 22}
check::equal "turn while walking down" [measure::bbpd_turn {{22 1} {21 1} {20 0}}] {20 21}
check::fails "no turn" {measure::bbpd_turn {{20 0} {21 0} {22 0}}} {no early code}
check::fails "turn the wrong way" {measure::bbpd_turn {{20 1} {21 0}}} {no early code}
check::fails "turn across a gap" {measure::bbpd_turn {{20 0} {22 1}}} {no early code}
check::fails "one code both ways" {measure::bbpd_turn {{20 0} {21 1} {20 1}}} {both ways}
check::fails "garbled decision" {measure::bbpd_turn {{20 x}}} {garbled}

# lock point from a bisection's runs, or the band's end where the decision never turns
check::equal "bisection bracket" [measure::lock_codes {{31 0} {47 1} {39 0} {43 0} {45 1} {44 1}}] {turn 43 44}
check::equal "bracket found downward" [measure::lock_codes {{31 1} {15 0} {23 1} {19 1} {17 0} {18 1}}] {turn 17 18}
check::equal "every code early" [measure::lock_codes {{31 0} {47 0} {55 0} {59 0} {61 0} {62 0} {63 0}}] {end 63}
check::equal "every code late" [measure::lock_codes {{31 1} {15 1} {7 1} {3 1} {1 1} {0 1}}] {end 0}
check::equal "turn at the band's top" [measure::lock_codes {{31 0} {47 0} {55 0} {59 0} {61 0} {62 0} {63 1}}] {turn 62 63}
check::fails "early, top not run" {measure::lock_codes {{31 0} {47 0} {55 0} {59 0} {61 0} {62 0}}} {no turn and no end}
check::fails "late, fine 0 not run" {measure::lock_codes {{31 1} {15 1} {7 1} {3 1} {1 1}}} {no turn and no end}
check::fails "early at fine 0 only" {measure::lock_codes {{0 0}}} {no turn and no end}
check::fails "late at fine 63 only" {measure::lock_codes {{63 1}}} {no turn and no end}
check::fails "turn the wrong way" {measure::lock_codes {{40 1} {41 0}}} {no turn and no end}
check::fails "codes apart" {measure::lock_codes {{40 0} {42 1}}} {no turn and no end}
check::fails "no runs" {measure::lock_codes {}} {no turn and no end}
check::fails "garbled run" {measure::lock_codes {{31 0} {47}}} {garbled}
check::fails "one code both ways" {measure::lock_codes {{63 0} {63 1}}} {both ways}

# tap errors at the turn: taps 2 ps early at the early code and 2 ps late at the late one, tap3 5 ps off
set early {}
set late {}
for {set k 1} {$k <= 8} {incr k} {
    set offset [expr {$k * 250e-12 + ($k == 3 ? 5e-12 : 0)}]
    lappend early [expr {$offset - $k * 2e-12 / 8}]
    lappend late [expr {$offset + $k * 2e-12 / 8}]
}
set errors [measure::turn_errors $early $late 2e-9]
check::near "tap3 error at the turn" [lindex $errors 2] 5e-12 1e-16
check::near "tap8 error at the turn" [lindex $errors 7] 0 1e-16
check::near "worst error" [measure::worst_abs $errors] 5e-12 1e-16
check::near "codes swapped, tap3" [lindex [measure::turn_errors $late $early 2e-9] 2] 5e-12 1e-16

# a falling fine step: ph8 1 ps earlier at the late code, tap3 4 ps late at the early code only
set falling_early {}
set falling_late {}
for {set k 1} {$k <= 8} {incr k} {
    lappend falling_early [expr {$k * 250e-12 + $k * 1e-12 / 16 + ($k == 3 ? 4e-12 : 0)}]
    lappend falling_late [expr {$k * 250e-12 - $k * 1e-12 / 16}]
}
set errors [measure::turn_errors $falling_early $falling_late 2e-9]
check::near "falling step, tap3" [lindex $errors 2] 2e-12 1e-16
check::near "falling step, tap8" [lindex $errors 7] 0 1e-16
check::fails "seven taps" {measure::turn_errors [lrange $early 1 end] $late 2e-9} {eight tap}


# slowest setting of a mode at or below a limit, unequal delays in both orders
proc setting {band code live delay} {
    return [dict create band $band code $code live $live delay $delay]
}
set a [setting 7 40 1 2.6e-9]
set b [setting 6 63 1 2.4e-9]
set c [setting 7 63 1 2.9e-9]
set d [setting 12 32 1 2.7e-9]
set e [setting 7 48 0 ""]
check::equal "slowest mode 0 below the limit" [lrange [measure::slowest_below [list $a $b $c $d $e] 0 2.8e-9] 0 1] {7 40}
check::equal "same, other order" [lrange [measure::slowest_below [list $e $d $c $b $a] 0 2.8e-9] 0 1] {7 40}
check::equal "mode 1 takes only bands 8 to 15" [lrange [measure::slowest_below [list $a $b $c $d] 1 2.8e-9] 0 1] {12 32}
check::equal "a lower limit takes the faster setting" [lrange [measure::slowest_below [list $a $b $c] 0 2.5e-9] 0 1] {6 63}
check::fails "nothing at or below the limit" {measure::slowest_below [list $a $b] 0 2e-9} {no live mode-0}
check::fails "a dead setting is never chosen" {measure::slowest_below [list $e] 0 3e-9} {no live mode-0}
check::fails "live record without a delay" {measure::slowest_below [list [setting 3 1 1 ""]] 0 3e-9} {no delay}
check::fails "garbled record" {measure::slowest_below [list [setting x 1 1 2e-9]] 0 3e-9} {garbled}
check::fails "record without a code" {measure::slowest_below [list [dict remove $a code]] 0 3e-9} {no code}
check::fails "mode 2" {measure::slowest_below [list $a] 2 3e-9} {mode must be}

# band split: runs of neighbouring bands, boundary bands shared
proc split_tables {count costs penalties} {
    set cost [dict create]
    set penalty [dict create]
    foreach frequency {560 500 400} c $costs p $penalties {
        for {set band 0} {$band < $count} {incr band} {
            dict set cost $frequency,$band $c
            dict set penalty $frequency,$band [expr {[lsearch -exact $p $band] >= 0 ? 1 : 0}]
        }
    }
    return [list $cost $penalty]
}
set base [dict create 560 0 500 0 400 0]
lassign [split_tables 4 {1 1 2} {{1 2 3} {3} {}}] cost penalty
check::equal "dead bands go to slower frequencies" [measure::band_split {560 500 400} 4 $cost $penalty $base] {0 {0 1 2} {2 3}}
lassign [split_tables 5 {1 1 1} {{} {} {}}] cost penalty
check::equal "a loaded fast frequency takes one band" \
    [measure::band_split {560 500 400} 5 $cost $penalty [dict create 560 10 500 0 400 0]] {0 {0 1 2} {2 3 4}}
check::equal "a loaded slow frequency takes one band" \
    [measure::band_split {560 500 400} 5 $cost $penalty [dict create 560 0 500 0 400 10]] {{0 1 2} {2 3 4} 4}
check::fails "a missing cost" {measure::band_split {560 500 400} 6 [dict remove $cost 500,3] $penalty $base} {no cost}
check::fails "a garbled penalty" {measure::band_split {560 500 400} 6 $cost [dict replace $penalty 400,1 x] $base} {no cost}
check::fails "two frequencies" {measure::band_split {560 500} 6 $cost $penalty $base} {three frequencies}

check::finish
