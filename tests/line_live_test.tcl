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
set records [list [record 2e-9 15 63 1 2.9e-9] [record 1.786e-9 15 63 0 ""] [record 1.786e-9 14 63 0 2.6e-9] \
    [record 2.5e-9 15 63 1 2.9e-9]]
lassign [measure::live_settings $records] value source
check::near "dead setting read where it died" $value [expr {2.6 / 1.786}] 1e-6
set records [list [record 2e-9 15 63 1 2.9e-9] [record 1.786e-9 14 63 0 2.6e-9] [record 1.786e-9 15 63 0 ""]]
lassign [measure::live_settings $records] value
check::near "order reversed" $value [expr {2.6 / 1.786}] 1e-6
set records [list [record 2e-9 15 63 1 2.9e-9] [record 1.786e-9 15 63 0 ""]]
lassign [measure::live_settings $records] value source
check::near "delay from where it is live" $value [expr {2.9 / 1.786}] 1e-6
check::equal "source named" [string match "*where it is live*" $source] 1
set records [list [record 2e-9 15 0 1 2.6e-9] [record 2e-9 14 63 1 2.7e-9] [record 2e-9 13 63 1 2.4e-9] \
    [record 1.786e-9 15 63 0 ""]]
lassign [measure::live_settings $records] value source
check::near "bound by the slowest faster live setting" $value [expr {2.7 / 1.786}] 1e-6
check::equal "bound named" [string match "*bound by live setting 14/63*" $source] 1
set records [list [record 1.786e-9 0 0 1 1.8e-9] [record 1.786e-9 9 63 1 2.6e-9] [record 2.5e-9 9 63 1 2.6e-9]]
lassign [measure::live_settings $records] value
check::near "no dead setting, largest live" $value [expr {2.6 / 1.786}] 1e-6
set records [list [record 2e-9 0 0 1 1.8e-9] [record 2e-9 9 0 1 2.2e-9]]
lassign [measure::live_settings $records] value
check::near "no dead setting, at least the floor" $value 1.4 1e-9
check::fails "nothing recorded" {measure::live_settings {}} {no settings}
check::fails "record without delay" {measure::live_settings [list [dict create period 2e-9 band 1 code 0 live 1]]} {no delay}
check::fails "garbled live flag" {measure::live_settings [list [record 2e-9 1 0 yes 2e-9]]} {garbled}
check::fails "live setting without delay" {measure::live_settings [list [record 2e-9 1 0 1 ""]]} {no delay}
check::fails "dead setting without a bound" {measure::live_settings [list [record 2e-9 9 63 1 2.5e-9] \
    [record 2e-9 3 0 0 ""]]} {no faster live setting}

# phase detector turn
check::equal "turn while walking up" [measure::bbpd_turn {{20 0} {21 0} {22 1}}] {21 22}
check::equal "turn while walking down" [measure::bbpd_turn {{22 1} {21 1} {20 0}}] {20 21}
check::fails "no turn" {measure::bbpd_turn {{20 0} {21 0} {22 0}}} {no early code}
check::fails "turn the wrong way" {measure::bbpd_turn {{20 1} {21 0}}} {no early code}
check::fails "turn across a gap" {measure::bbpd_turn {{20 0} {22 1}}} {no early code}
check::fails "one code both ways" {measure::bbpd_turn {{20 0} {21 1} {20 1}}} {both ways}
check::fails "garbled decision" {measure::bbpd_turn {{20 x}}} {garbled}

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
check::fails "codes swapped" {measure::turn_errors $late $early 2e-9} {not later}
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
