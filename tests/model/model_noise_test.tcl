set here [file dirname [file normalize [info script]]]
source [file join $here .. lib check.tcl]
source [file join $here .. .. benches lib model_bench.tcl]
set model_bench::vdd 1.8
set period 2e-9

# edge of each path node for one output edge, the even path's nodes after ph7
set waves [dict create]
set time 1e-9
foreach node $model_bench::path {
    dict set waves $node [list [expr {$time - 2e-9}] [expr {$time - 1e-9}] $time [expr {$time + 1e-9}]]
    set time [expr {$time + 50e-12}]
}
dict set waves xline.ph0b [list [expr {[lindex [dict get $waves xline.ph0] 2] + 3e-12}]]
dict set waves xline.ph4b [list [expr {[lindex [dict get $waves xline.ph4] 2] - 2e-12}]]
set side [expr {[lindex [dict get $waves xline.ph7] 2]}]
foreach node [lrange $model_bench::side_path 1 end] {
    set side [expr {$side + 40e-12}]
    dict set waves $node [list [expr {$side - 1e-9}] $side]
}
set times [model_bench::edge_times $waves [lindex [dict get $waves clk_pi] 2]]
check::near "first node of the path" [dict get $times clk_in] 1e-9 1e-15
check::near "complement taken nearest its partner" [expr {[dict get $times xline.ph0b] - [dict get $times xline.ph0]}] 3e-12 1e-15
check::near "even path after ph7" [expr {[dict get $times pi_a] - [dict get $times xline.ph7]}] 240e-12 1e-15
check::fails "a node without an edge before its successor fails" {
    model_bench::edge_times [dict replace $waves clk_in {5e-9}] [lindex [dict get $waves clk_pi] 2]
} {no crossing of clk_in}
check::fails "an even path node without an edge fails" {
    model_bench::edge_times [dict replace $waves mux7 {0.1e-9}] [lindex [dict get $waves clk_pi] 2]
} {no crossing of mux7}

# transition of a rising ramp from 1.00 to 1.10 ns, sampled every 2 ps
set ramp [dict create time {} wave:n {}]
for {set k 0} {$k <= 1000} {incr k} {
    set t [expr {$k * 2e-12}]
    dict lappend ramp time $t
    dict lappend ramp wave:n [expr {1.8 * min(1.0, max(0.0, ($t - 1.0e-9) / 0.1e-9))}]
}
lassign [model_bench::transition $ramp n 1.05e-9] start end
check::near "transition starts at 10%" $start 1.010e-9 2.1e-12
check::near "transition ends at 90%" $end 1.090e-9 2.1e-12
set falling [dict replace $ramp wave:n [lmap v [dict get $ramp wave:n] {expr {1.8 - $v}}]]
lassign [model_bench::transition $falling n 1.05e-9] start end
check::near "falling transition starts at 90%" $start 1.010e-9 2.1e-12
check::near "falling transition ends at 10%" $end 1.090e-9 2.1e-12

# kicks bunched through the transition, four before it back to the node's previous crossing and
# three after it out to 50 ps past the node after
set taus [model_bench::kick_taus 20 -30e-12 30e-12 -600e-12 250e-12 $period]
check::equal "twenty kicks" [llength $taus] 20
check::near "first kick 20 ps after the node's previous crossing" [lindex $taus 0] -580e-12 1e-16
check::near "last kick 50 ps after the node after" [lindex $taus end] 300e-12 1e-16
check::equal "thirteen kicks through the transition" [llength [lmap tau $taus {expr {abs($tau) <= 40.001e-12 ? 1 : [continue]}}]] 13
check::equal "four kicks before it" [llength [lmap tau $taus {expr {$tau < -40.001e-12 ? 1 : [continue]}}]] 4
check::equal "kicks rise" [expr {$taus eq [lsort -real $taus]}] 1
set tight [model_bench::kick_taus 20 -30e-12 30e-12 -35e-12 -20e-12 $period]
check::equal "no sparse kicks where the window is the transition" \
    [llength [lmap tau $tight {expr {abs($tau) <= 40.001e-12 ? 1 : [continue]}}]] 20
set wide [model_bench::kick_taus 20 -30e-12 30e-12 -2e-9 2e-9 $period]
check::equal "window held within 0.45 periods" [expr {[lindex $wide 0] >= -0.9e-9 - 1e-18 && [lindex $wide end] <= 0.9e-9 + 1e-18}] 1

# schedule: two transients, code 56 with sets A, B and F1, F2 in turn, code 52 with set M and the
# gain kicks, each with its own warm and free edges
set schedule [model_bench::kick_schedule]
set kinds [dict create]
foreach row $schedule { dict incr kinds "[lindex $row 1] [lindex $row 2]" }
check::equal "code-56 kicked edges" [dict get $kinds "kick bank"] 40
check::equal "code-52 kicked edges" [dict get $kinds "kick mid"] 20
check::equal "gain edges" [dict get $kinds "gain mid"] 4
check::equal "free edges of each transient" [list [dict get $kinds "free bank"] [dict get $kinds "free mid"]] {3 3}
check::equal "first kicked edge" [lindex [lsearch -inline -index 1 $schedule kick] 3] {A F1}
foreach config {bank mid} {
    set edges [lmap row $schedule {expr {[lindex $row 2] eq $config ? [lindex $row 0] : [continue]}}]
    check::equal "edges of the code-$config transient from 0 in order" $edges [lsort -integer $edges]
    check::equal "code-$config transient starts at edge 0" [lindex $edges 0] 0
}

# kick plan on free runs whose path nodes sit 60 ps apart
proc reference_frame {offset} {
    set times [dict create]
    set spans [dict create]
    set time $offset
    foreach node [concat $model_bench::path [lrange $model_bench::side_path 1 end]] {
        dict set times $node $time
        dict set spans $node {-20e-12 20e-12 -1e-9}
        set time [expr {$time + 60e-12}]
    }
    foreach node {xline.ph0b xline.ph4b} partner {xline.ph0 xline.ph4} {
        dict set times $node [dict get $times $partner]
        dict set spans $node {-20e-12 20e-12 -1e-9}
    }
    return [list $times $spans]
}
set reference [dict create bank [reference_frame 6.1e-9] mid [reference_frame 10.1e-9]]
lassign [model_bench::kick_plan $reference $period] plan kicks stops schedule
set points [dict get $plan "xline.ph4 all"]
check::equal "twenty kicks on ph4" [llength $points] 20
check::equal "ph4 kicked in every other code-56 edge" [expr {[lindex $points 1 1] - [lindex $points 0 1]}] 2
check::equal "ph4 bunched at its edge" [llength [lmap p $points {expr {abs([lindex $p 0]) <= 31e-12 ? 1 : [continue]}}]] 13
check::equal "clk_pi kicked in every code-56 edge" [llength [dict get $plan "clk_pi bank"]] 40
check::equal "clk_pi kicked at code 52" [llength [dict get $plan "clk_pi mid"]] 20
set mid_edges [lmap row $schedule {expr {[lindex $row 1] eq "kick" && [lindex $row 2] eq "mid" ? [lindex $row 0] : [continue]}}]
check::equal "the sum node's code-52 kicks in code-52 edges" [lsort -integer -unique [lmap p [dict get $plan "xpi.sum mid"] {lindex $p 1}]] $mid_edges
set ph4 [dict get [lindex [dict get $reference bank] 0] xline.ph4]
lassign [lindex $points 3] tau e
check::near "kick at the node's edge moved by whole periods" [lindex [dict get $kicks bank xline.ph4] 3] \
    [expr {$ph4 + ($e - 3) * $period + $tau}] 1e-18
check::equal "no code-52 kick on ph4" [dict exists $kicks mid xline.ph4] 0
check::equal "gain kicks on mux8 and mux7" [list [llength [dict get $kicks mid mux8]] [llength [dict get $kicks mid mux7]]] {2 2}
set sum [dict get [lindex [dict get $reference mid] 0] xpi.sum]
lassign [lindex [dict get $plan "xpi.sum mid"] 0] tau e
check::near "code-52 kicks from the code-52 free run" [lindex [dict get $kicks mid xpi.sum] 0] [expr {$sum + ($e - 5) * $period + $tau}] 1e-18
foreach config {bank mid} origin {3 5} {
    set last [lindex [lsearch -inline -index 2 -all $schedule $config] end 0]
    check::near "code-$config run ends after its last edge" [dict get $stops $config] \
        [expr {[dict get [lindex [dict get $reference $config] 0] clk_pi] + ($last - $origin) * $period + 0.3e-9}] 1e-15
}

# kick deck: Gaussian kicks of 1 fC without corners, the interpolator at one code
set model_bench::dir [file join $here .. .. build model_noise_deck_[pid]]
file mkdir $model_bench::dir
foreach name {header netlist kit} { set model_bench::$name $name.spice }
lassign [model_bench::kick_deck kick_52 $period 10 1.15 [dict get $stops mid] [dict get $kicks mid] 52] deck
set text [spice::read_file $deck]
check::equal "no piecewise-linear kick" [regexp {ikick|pwl} $text] 0
check::equal "one Gaussian term a kick" [regexp -all {exp\(-\(\(time-} $text] \
    [tcl::mathop::+ {*}[lmap {node times} [dict get $kicks mid] {llength $times}]]
regexp {bkick0 0 \S+ i = (\S+)\*} $text -> peak
check::near "each kick carries 1 fC" [expr {$peak * 7e-12 * sqrt(acos(-1))}] 1e-15 1e-20
check::equal "code 52: bank a's first unit on" [regexp -line {^vl_wa1 l_wa1 0 0$} $text] 1
check::equal "code 52: bank b's fifth unit off" [regexp -line {^vl_wb5 l_wb5 0 1.8$} $text] 1
check::equal "code 52: even multiplexer on mux7" [regexp -line {^vl_es0 l_es0 0 0$} $text] 1
file delete -force $model_bench::dir

# free edges of ph4's span: no code-56 kicked edge, since F2 kicks its complement
set free [model_bench::free_edges $schedule [model_bench::path_between xline.ph3 xline.ph6] all]
set kicked_bank [lmap row $schedule {expr {[lindex $row 1] eq "kick" && [lindex $row 2] eq "bank" ? [lindex $row 0] : [continue]}}]
check::equal "no kicked code-56 edge is free for ph4" [llength [lmap e $free {expr {$e in $kicked_bank ? 1 : [continue]}}]] 0
check::equal "the free code-56 edges are" $free {5 46 47}
set free [model_bench::free_edges $schedule [model_bench::path_between xpi.sumb clk_pi] mid]
# the gain kicks lie ahead of clk_pi's span, so those edges are free for it
check::equal "free edges of clk_pi at code 52" [llength $free] 7
set free [model_bench::free_edges $schedule [model_bench::path_between xline.xb8.mid pi_b] mid]
set gain8 [lmap row $schedule {expr {[lindex $row 3] eq "mux8" ? [lindex $row 0] : [continue]}}]
check::equal "mux8's gain edges are not free for the odd path" [llength [lmap e $gain8 {expr {$e in $free ? 1 : [continue]}}]] 0
check::equal "free edges of the odd path at code 52" [llength $free] 25

# span changes against a drifting free reference
set waves [dict create]
set times [dict create a 1.0e-9 b 1.3e-9]
set edges_a {}
set edges_b {}
for {set e 0} {$e < 12} {incr e} {
    set drift [expr {0.01e-12 * $e}]
    set kick [expr {$e == 5 ? 2e-12 : ($e == 8 ? -1e-12 : 0.0)}]
    lappend edges_a [expr {1.0e-9 + $e * $period}]
    lappend edges_b [expr {1.3e-9 + $e * $period + $drift + $kick}]
}
dict set waves a $edges_a
dict set waves b $edges_b
set changes [model_bench::span_changes $waves $times 0 $period a b {5 8} {0 1 2 3 10 11}]
check::near "a kick of 2 ps" [lindex $changes 0] 2e-12 1e-16
check::near "a kick of -1 ps" [lindex $changes 1] -1e-12 1e-16
check::fails "one free edge is no reference" {model_bench::span_changes $waves $times 0 $period a b {5} {0}} {too few free edges}

# forced points: levels of the node and of the nodes held with it, read off the free run
set model_bench::free_waves [dict create bank [dict create time {0.0 1e-9 2e-9} wave:xline.ph4 {0.0 1.8 1.8} wave:xline.ph4b {1.8 0.0 0.0} \
    wave:xline.ph3 {0.0 0.9 1.8} wave:xline.ph3b {1.8 0.9 0.0} wave:xline.ph2 {1.8 1.8 1.8} wave:xline.ph2b {0 0 0}]]
set reference [dict create bank [list [dict create xline.ph4 0.5e-9] [dict create xline.ph4 {-0.2e-9 0.1e-9}]]]
set forced [model_bench::noise_points $reference xline.ph4 all]
check::equal "five forced points" [llength $forced] 5
check::near "first point 10 ps before the transition" [lindex $forced 0 0] -0.21e-9 1e-16
check::near "last point 10 ps after it" [lindex $forced end 0] 0.11e-9 1e-16
check::near "node level at the first point" [dict get [lindex $forced 0 1] xline.ph4] [expr {1.8 * 0.29}] 1e-9
check::near "complement level at the first point" [dict get [lindex $forced 0 1] xline.ph4b] [expr {1.8 * 0.71}] 1e-9
check::near "input level at the last point" [dict get [lindex $forced end 1] xline.ph3] [expr {0.9 * 0.61}] 1e-9
check::equal "every held node at each point" [lsort [dict keys [lindex $forced 3 1]]] \
    [lsort {xline.ph4 xline.ph4b xline.ph3 xline.ph3b xline.ph2 xline.ph2b}]

# noise decks: a node and its complement, or a node and its stage's input, never share one
set groups [model_bench::noise_groups {{xline.ph4 all} {xline.ph4b all} {pi_b bank} {xpi.sum bank} {tap8 all} {mux8 all}}]
proc group_of {groups node} {
    set index 0
    foreach group $groups {
        if {[lsearch -index 0 $group $node] >= 0} { return $index }
        incr index
    }
    return -1
}
check::equal "complements in two decks" [expr {[group_of $groups xline.ph4] != [group_of $groups xline.ph4b]}] 1
check::equal "the sum node apart from pi_b" [expr {[group_of $groups pi_b] != [group_of $groups xpi.sum]}] 1
check::equal "mux8 apart from tap8" [expr {[group_of $groups mux8] != [group_of $groups tap8]}] 1

# noise files: a missing or garbled spectrum fails
set model_bench::dir [file join $here .. .. build model_noise_test_[pid]]
file mkdir $model_bench::dir
set job [list deck log "" "" "" {{tap8 all}} [dict create tap8 [list [list 0.0 [dict create tap8 0.9]]]]]
check::fails "a missing spectrum fails" {model_bench::noise_read [list $job]} {no waveform table}
spice::write_file [file join $model_bench::dir noise_tap8_all_0.txt] " 1e3 2e-12\n 1e4 one\n"
check::fails "a garbled spectrum fails" {model_bench::noise_read [list $job]} {garbled|unparsed}
spice::write_file [file join $model_bench::dir noise_tap8_all_0.txt] " 1e3 2e-12\n 1e4 1e-12\n"
model_bench::noise_read [list $job]
check::equal "noise rows with the point's time and level" [lindex [split [spice::read_file [file join $model_bench::dir noise.txt]] "\n"] 1] \
    "tap8 all 0.000 0.9000 1000 2e-12"
file delete -force $model_bench::dir

# operating-point deck of a noise deck: the first point's levels, then op and its node voltages
set model_bench::dir [file join $here .. .. build model_noise_test_[pid]]
file mkdir $model_bench::dir
set deck [file join $model_bench::dir noise_bank_1.sp]
set netlist "* zebel model noise densities, bank 1\nvf_tap8_tap8 tap8 0 dc 0.90000\nvf_tap8_xline_xb8_mid xline.xb8.mid 0 dc 0.10000\nhsn_tap8 sn_tap8 0 vf_tap8_tap8 1"
set control [join {.control "set noaskquit" "alter vf_tap8_tap8 dc = 0.90000" "alter vf_tap8_xline_xb8_mid dc = 0.10000"
    "noise v(sn_tap8) vnin dec 4 1e3 1e11" "alter vf_tap8_tap8 dc = 1.20000" "noise v(sn_tap8) vnin dec 4 1e3 1e11" quit .endc .end} "\n"]
spice::write_file $deck "$netlist\n$control"
lassign [model_bench::noise_op_job $deck $deck.log] op_deck op_log command then otherwise
set op_text [spice::read_file $op_deck]
check::equal "op deck keeps the circuit" [string first $netlist $op_text] 0
check::equal "op deck sets the first point only" [regexp -all {alter } $op_text] 2
check::equal "op deck at the first point's level" [regexp {alter vf_tap8_tap8 dc = 0.90000} $op_text] 1
check::equal "op deck runs no noise" [regexp -line {^noise } $op_text] 0
check::equal "op deck writes its node voltages" [regexp -line "^op\nprint all > [file rootname $deck]_op.nodes$" $op_text] 1
check::equal "a failed op deck leaves the noise deck as written" [namespace eval ::model_bench $otherwise] [list [list $deck $deck.log]]

set op [file rootname $deck]_op
spice::write_file $op.log "Note: no trouble\ndeck done\n"
check::equal "a direct solution leaves the deck as written" [namespace eval ::model_bench $then] [list [list $deck $deck.log]]
check::equal "no nodeset include without gmin stepping" [regexp {nodeset} [spice::read_file $deck]] 0
spice::write_file $op.log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ndeck done\n"
spice::write_file $op.nodes "vdda = 1.800000e+00\ntap8 = 9.000000e-01\nxline.xb8.mid = 1.000000e-01\nsn_tap8 = 0.000000e+00\nxline.ph8 = 1.750000e+00\nxm1#body = 2.000000e-01\nvf_tap8_tap8#branch = -1.20000e-06"
check::equal "gmin stepping gives the deck its nodesets" [namespace eval ::model_bench $then] [list [list $deck $deck.log]]
check::equal "nodesets of free nodes only" [spice::read_file [file rootname $deck].nodeset] ".nodeset v(vdda)=1.800000e+00\n.nodeset v(xline.ph8)=1.750000e+00"
check::equal "nodesets included ahead of the control block" \
    [string first ".include [file rootname $deck].nodeset\n.control\n" [spice::read_file $deck]] [string length "$netlist\n"]
spice::write_file $op.nodes "* nothing\n"
spice::write_file $deck "$netlist\n$control"
check::fails "an empty operating point fails" {namespace eval ::model_bench $then} {holds no node}
spice::write_file $deck "$netlist\n"
check::fails "a noise deck without control fails" {model_bench::noise_op_job $deck $deck.log} {no control block}
file delete -force $model_bench::dir

# delay slope at the lock code from the rows either side of it
set model_bench::vctrl_table [dict create]
for {set code 0} {$code < 64} {incr code} { dict set model_bench::vctrl_table $code [expr {0.7 + 0.01 * $code}] }
set rows {{500 10 48 1990.0} {500 10 56 2014.0} {500 10 63 2030.0} {500 9 56 1900.0} {400 10 56 2500.0}}
check::near "slope between codes 48 and 56" [model_bench::delay_slope $rows 10 51] [expr {24.0 / 0.08}] 1e-9
check::near "slope at the top code" [model_bench::delay_slope $rows 10 63] [expr {16.0 / 0.07}] 1e-9
check::near "a dead code is passed over" [model_bench::delay_slope {{500 10 48 1990.0} {500 10 56 dead} {500 10 63 2030.0}} 10 51] \
    [expr {40.0 / 0.15}] 1e-9
check::fails "one live code is no slope" {model_bench::delay_slope {{500 10 48 1990.0} {500 10 56 dead}} 10 51} {fewer than two}

check::finish
