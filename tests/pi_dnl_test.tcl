source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] .. benches lib pi_dnl.tcl]


set period 2e-9
set lsb [expr {$period / 64}]

# edges from per-step sizes in LSB, starting at offset; later codes run past T on purpose
proc edges_from {offset sizes} {
    set edges [list $offset]
    set time $offset
    foreach size [lrange $sizes 0 end-1] {
        set time [expr {$time + $size * $::lsb}]
        lappend edges $time
    }
    return $edges
}
proc uniform {} {lrepeat 64 1.0}

# ideal steps, offset of 1.3 ns
set result [pi_linearity [edges_from 1.3e-9 [uniform]] $period]
check::equal "ideal monotonic" [dict get $result monotonic] 1
check::near "ideal dnl" [dict get $result dnl_max_lsb] 0.0 1e-9
check::near "ideal first step" [lindex [dict get $result steps] 0] $lsb 1e-9

# code 10 steps 1.3 LSB, so the wrap step is 0.7 LSB
set sizes [lreplace [uniform] 10 10 1.3]
set result [pi_linearity [edges_from 1.3e-9 $sizes] $period]
check::equal "long step monotonic" [dict get $result monotonic] 1
check::near "long step dnl" [dict get $result dnl_max_lsb] 0.3 1e-9
check::near "long step 10" [lindex [dict get $result steps] 10] [expr {1.3 * $lsb}] 1e-9
check::near "long step wrap" [lindex [dict get $result steps] 63] [expr {0.7 * $lsb}] 1e-9

# a common offset and a whole period on one code change nothing
set shifted [lmap edge [edges_from 1.3e-9 $sizes] {expr {$edge + 0.77e-9}}]
lset shifted 20 [expr {[lindex $shifted 20] + $period}]
check::near "offset dnl" [dict get [pi_linearity $shifted $period] dnl_max_lsb] 0.3 1e-9

# halved steps leave a 32.5 LSB wrap step, which folds to -31.5 LSB
set result [pi_linearity [edges_from 0.2e-9 [lrepeat 64 0.5]] $period]
check::near "half steps dnl" [dict get $result dnl_max_lsb] 32.5 1e-9
check::equal "half steps monotonic" [dict get $result monotonic] 0

# doubled steps go round twice
set result [pi_linearity [edges_from 0.2e-9 [lrepeat 64 2.0]] $period]
check::near "double steps dnl" [dict get $result dnl_max_lsb] 1.0 1e-9

# unequal steps in both orders give the same worst
set sizes [lreplace [uniform] 5 5 1.45]
set sizes [lreplace $sizes 40 40 0.7]
set forward [pi_linearity [edges_from 0.4e-9 $sizes] $period]
set backward [pi_linearity [edges_from 0.4e-9 [lreverse $sizes]] $period]
check::near "forward dnl" [dict get $forward dnl_max_lsb] 0.45 1e-9
check::near "backward dnl" [dict get $backward dnl_max_lsb] 0.45 1e-9
set sizes [lreplace [uniform] 5 5 0.55]
set sizes [lreplace $sizes 40 40 1.3]
check::near "short first dnl" [dict get [pi_linearity [edges_from 0.4e-9 $sizes] $period] dnl_max_lsb] 0.45 1e-9
check::near "short last dnl" [dict get [pi_linearity [edges_from 0.4e-9 [lreverse $sizes]] $period] dnl_max_lsb] 0.45 1e-9

# two codes swapped: one negative step
set edges [edges_from 0.1e-9 [uniform]]
set swapped [lreplace $edges 30 31 [lindex $edges 31] [lindex $edges 30]]
set result [pi_linearity $swapped $period]
check::equal "swapped monotonic" [dict get $result monotonic] 0
check::near "swapped dnl" [dict get $result dnl_max_lsb] 2.0 1e-9

# a repeated edge is a zero step, not monotonic
set flat [lreplace $edges 12 12 [lindex $edges 11]]
check::equal "flat monotonic" [dict get [pi_linearity $flat $period] monotonic] 0

# wrap step negative: code 0 edge moved after code 1
set late [lreplace $edges 0 0 [expr {[lindex $edges 1] + 0.2 * $lsb}]]
check::equal "wrap monotonic" [dict get [pi_linearity $late $period] monotonic] 0

# a 65th edge is code 0 read again: the wrap runs to it, and code 0's first reading opens step 0
set again [concat $edges [expr {[lindex $edges 0] + 64 * $lsb + 0.4 * $lsb}]]
set result [pi_linearity $again $period]
check::near "again wrap step" [lindex [dict get $result steps] 63] [expr {1.4 * $lsb}] 1e-9
check::near "again first step" [lindex [dict get $result steps] 0] $lsb 1e-9
check::near "again dnl" [dict get $result dnl_max_lsb] 0.4 1e-9
check::equal "again monotonic" [dict get $result monotonic] 1
# code 0 read late the second time, behind code 63: the wrap is negative
set behind [concat $edges [expr {[lindex $edges 63] - 0.3 * $lsb}]]
set result [pi_linearity $behind $period]
check::equal "again behind monotonic" [dict get $result monotonic] 0
check::near "again behind wrap step" [lindex [dict get $result steps] 63] [expr {-0.3 * $lsb}] 1e-9
# the first reading of code 0 late instead: step 0 shrinks and the wrap is whole
set first_late [concat [lreplace $edges 0 0 [expr {[lindex $edges 0] + 0.5 * $lsb}]] [expr {[lindex $edges 0] + $period}]]
set result [pi_linearity $first_late $period]
check::near "first late step 0" [lindex [dict get $result steps] 0] [expr {0.5 * $lsb}] 1e-9
check::near "first late wrap" [lindex [dict get $result steps] 63] $lsb 1e-9

# missing or garbled input
check::equal "63 edges" [catch {pi_linearity [lrange $edges 0 62] $period}] 1
check::equal "66 edges" [catch {pi_linearity [concat $edges 1e-9 2e-9] $period}] 1
check::equal "no edges" [catch {pi_linearity {} $period}] 1
check::equal "text edge" [catch {pi_linearity [lreplace $edges 7 7 failed] $period}] 1
check::equal "empty edge" [catch {pi_linearity [lreplace $edges 7 7 {}] $period}] 1
check::equal "nan edge" [catch {pi_linearity [lreplace $edges 7 7 NaN] $period}] 1
check::equal "inf edge" [catch {pi_linearity [lreplace $edges 7 7 Inf] $period}] 1
check::equal "zero period" [catch {pi_linearity $edges 0}] 1
check::equal "text period" [catch {pi_linearity $edges T}] 1

# edges read from the bench log: window start, ph1 edge, rise and fall delays
set log "noise before\npi_edge 0 1e-09 1.02e-09 4.5e-10 1.45e-09\npi_edge 1 7e-09 7.03e-09 -1 1.5e-09\npi_edge 2 1.3e-08 1.301e-08 1.9e-09 -1\n"
set read [pi_read_edges $log 3 $period]
check::equal "read rises" [dict get $read rises] {4.5e-10 -1 1.9e-09}
check::equal "read falls" [dict get $read falls] {1.45e-09 1.5e-09 -1}
check::equal "read missing" [dict get $read missing] 2
# the same lines in another order read the same
set shuffled "pi_edge 2 1.3e-08 1.301e-08 1.9e-09 -1\npi_edge 0 1e-09 1.02e-09 4.5e-10 1.45e-09\npi_edge 1 7e-09 7.03e-09 -1 1.5e-09\n"
check::equal "read shuffled" [dict get [pi_read_edges $shuffled 3 $period] rises] {4.5e-10 -1 1.9e-09}
# a delay just inside 1.05 T is an edge, one just past it fails
check::equal "read late edge" [dict get [pi_read_edges "pi_edge 0 1e-09 1.02e-09 2.09e-09 1e-09\n" 1 $period] missing] 0
check::equal "read too late" [catch {pi_read_edges "pi_edge 0 1e-09 1.02e-09 2.11e-09 1e-09\n" 1 $period}] 1
check::equal "read zero delay" [catch {pi_read_edges "pi_edge 0 1e-09 1.02e-09 0 1e-09\n" 1 $period}] 1
check::equal "read ph1 early" [catch {pi_read_edges "pi_edge 0 1e-09 0.9e-09 1e-09 1e-09\n" 1 $period}] 1
check::equal "read ph1 late" [catch {pi_read_edges "pi_edge 0 1e-09 2.1e-09 1e-09 1e-09\n" 1 $period}] 1
check::equal "read missing window" [catch {pi_read_edges $log 4 $period}] 1
check::equal "read doubled window" [catch {pi_read_edges "$log[lindex [split $log \n] 1]\n" 3 $period}] 1
check::equal "read short line" [catch {pi_read_edges "pi_edge 0 1e-09 1.02e-09 4.5e-10\n" 1 $period}] 1
check::equal "read text value" [catch {pi_read_edges "pi_edge 0 1e-09 1.02e-09 failed 1e-9\n" 1 $period}] 1
check::equal "read nan value" [catch {pi_read_edges "pi_edge 0 1e-09 1.02e-09 NaN 1e-9\n" 1 $period}] 1
check::equal "read empty log" [catch {pi_read_edges "" 1 $period}] 1
check::equal "read zero windows" [catch {pi_read_edges $log 0 $period}] 1
check::equal "read bad period" [catch {pi_read_edges $log 3 0}] 1

check::finish
