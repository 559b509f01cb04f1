source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib pi_code.tcl]


proc weights {controls bank} {
    set total 0
    for {set unit 1} {$unit <= 8} {incr unit} {
        incr total [dict get $controls w$bank$unit]
    }
    return $total
}

proc selects {controls} {
    foreach side {even odd} {
        lappend result [expr {2 * [dict get $controls ${side}_s1] + [dict get $controls ${side}_s0]}]
    }
    return $result
}

# known codes: code {even odd} weight_a weight_b
foreach {code select weight_a weight_b} {
    0  {0 0} 8 0
    1  {0 0} 7 1
    5  {0 0} 3 5
    7  {0 0} 1 7
    8  {1 0} 0 8
    13 {1 0} 5 3
    16 {1 1} 8 0
    27 {2 1} 3 5
    40 {3 2} 0 8
    56 {0 3} 0 8
    62 {0 3} 6 2
    63 {0 3} 7 1
} {
    set controls [pi_code $code]
    check::equal "code $code selects" [selects $controls] $select
    check::equal "code $code weight a" [weights $controls a] $weight_a
    check::equal "code $code weight b" [weights $controls b] $weight_b
}

# code 6 levels, thermometer order
check::equal "code 6 wa" [lmap unit {1 2 3 4 5 6 7 8} {dict get [pi_code 6] wa$unit}] {1 1 0 0 0 0 0 0}
check::equal "code 6 wb" [lmap unit {1 2 3 4 5 6 7 8} {dict get [pi_code 6] wb$unit}] {1 1 1 1 1 1 0 0}
check::equal "code 11 select bits" [lmap net {even_s0 even_s1 odd_s0 odd_s1} {dict get [pi_code 11] $net}] {1 0 0 0}
check::equal "code 57 select bits" [lmap net {even_s0 even_s1 odd_s0 odd_s1} {dict get [pi_code 57] $net}] {0 0 1 1}

# every code: weight 8, thermometer banks, ideal phase c*T/64, select changes only on a bank at zero
for {set code 0} {$code < 64} {incr code} {
    set controls [pi_code $code]
    check::equal "code $code total weight" [expr {[weights $controls a] + [weights $controls b]}] 8
    foreach bank {a b} {
        set levels [lmap unit {1 2 3 4 5 6 7 8} {dict get $controls w$bank$unit}]
        check::equal "code $code bank $bank thermometer" [lsort -decreasing -integer $levels] $levels
    }

    # phase in eighths of T: even select s gives ph(2s+1) at 2s, odd gives ph(2s+2) at 2s+1
    lassign [selects $controls] even odd
    set phase_a [expr {2 * $even}]
    set phase_b [expr {2 * $odd + 1}]
    if {$phase_b < $phase_a - 4} {set phase_b [expr {$phase_b + 8}]}
    if {$phase_a < $phase_b - 4} {set phase_a [expr {$phase_a + 8}]}
    set sixtyfourths [expr {([weights $controls a] * $phase_a + [weights $controls b] * $phase_b) % 64}]
    check::equal "code $code phase" $sixtyfourths $code

    set next [pi_code [expr {($code + 1) % 64}]]
    lassign [selects $next] next_even next_odd
    if {$next_even != $even} {
        check::equal "code $code to next, even select moves at weight 0" [weights $next a] 0
    }
    if {$next_odd != $odd} {
        check::equal "code $code to next, odd select moves at weight 0" [weights $next b] 0
    }
}

# wrap neighbours
check::equal "wrap 63 to 0, odd select" [list [selects [pi_code 63]] [selects [pi_code 0]]] {{0 3} {0 0}}
check::equal "wrap 63 to 0, weight b" [list [weights [pi_code 63] b] [weights [pi_code 0] b]] {1 0}

# bad codes
foreach code {64 -1 x 1.5 {}} {
    check::equal "code '$code' refused" [catch {pi_code $code}] 1
}

check::finish
