source [file join $model_bench::root benches lib pi_code.tcl]

# Noisy nodes: each row is node, group, count, configuration of the interpolator, the node before
# and the node after it, and its kick set. A kick is read as the change of the delay from the node
# before to the node after. Nodes kicked in one edge lie in no other kicked node's span (spans may
# share an end), so every kick of an edge is read apart. Nodes stand for their like nodes by count:
# ck for both splitter outputs, ph0 for the five lead cells, C4's outputs for the eight line cells.
# Configuration all is read on a span that the interpolator does not reach; bank is code 56
# (mux8 alone) and mid code 52 (mux7 and mux8 at four units each).
namespace eval model_bench {
    variable noisy {
        xdcc.na       dcc   1 all  clk_in        xdcc.xb       F1
        xdcc.nb       dcc   1 all  xdcc.xb       clk_dcc       F1
        clk_dcc       dcc   1 all  xdcc.y        ck            F2
        ck            split 2 all  xsplit.tb     xline.l1p     F1
        xline.ph0     lead  5 all  xline.l4p     xline.ph2     F1
        xline.ph0b    lead  5 all  xline.l4p     xline.ph2     F2
        xline.ph4     line  8 all  xline.ph3     xline.ph6     F1
        xline.ph4b    line  8 all  xline.ph3     xline.ph6     F2
        xline.xb8.mid tap   1 all  xline.ph8     tap8          A
        tap8          tap   1 all  xline.xb8.mid mux8          B
        mux8          tap   1 all  tap8          xmuxo.selb    A
        xmuxo.sel     mux   1 all  mux8          xmuxo.selb    B
        pi_b          mux   1 bank xmuxo.selb    xpi.sumb      A
        xpi.sum       pi    1 bank pi_b          xpi.sumb      B
        clk_pi        pi    1 bank xpi.sumb      clk_pi        AB
        xpi.sum       pi    1 mid  pi_b          xpi.sumb      M
        clk_pi        pi    1 mid  xpi.sumb      clk_pi        M
    }
    variable pi_codes {bank 56 mid 52}
    # the path of the sampling edge, each node's edge taken as its last crossing before the next's
    variable path {
        clk_in xdcc.na xdcc.x xdcc.xb xdcc.nb xdcc.y clk_dcc xsplit.tb ck xline.l1p xline.l2p xline.l3p
        xline.l4p xline.ph0 xline.ph1 xline.ph2 xline.ph3 xline.ph4 xline.ph5 xline.ph6 xline.ph7 xline.ph8
        xline.xb8.mid tap8 mux8 xmuxo.sel xmuxo.selb pi_b xpi.sum xpi.sumb clk_pi
    }
    # the even multiplexer's path from ph7, each node's edge its first crossing after the one before
    variable side_path {xline.ph7 xline.xb7.mid tap7 mux7 xmuxe.sel xmuxe.selb pi_a}
    # complements, whose edge is the crossing nearest their partner's
    variable partners {xline.ph0b xline.ph0 xline.ph4b xline.ph4}
    # nodes held with each noisy node for .noise: the gates of the devices that drive it, and its
    # complement
    variable holds {
        xdcc.na       {clk_in}
        xdcc.nb       {xdcc.xb}
        clk_dcc       {xdcc.y}
        ck            {xsplit.tb}
        xline.ph0     {xline.ph0b xline.l4p xline.l4n xline.l3p xline.l3n}
        xline.ph0b    {xline.ph0 xline.l4p xline.l4n xline.l3p xline.l3n}
        xline.ph4     {xline.ph4b xline.ph3 xline.ph3b xline.ph2 xline.ph2b}
        xline.ph4b    {xline.ph4 xline.ph3 xline.ph3b xline.ph2 xline.ph2b}
        xline.xb8.mid {xline.ph8}
        tap8          {xline.xb8.mid}
        mux8          {tap8}
        xmuxo.sel     {xmuxo.high xmuxo.low}
        pi_b          {xmuxo.selb}
        xpi.sum       {pi_a pi_b}
        clk_pi        {xpi.sumb}
    }
    # line cells whose delay vctrl moves, with the tap that ends them
    variable vctrl_cells {
        xline.l1p xline.l2p xline.l3p xline.l4p xline.ph0 xline.ph1 xline.ph2 xline.ph3 xline.ph4 xline.ph5
        xline.ph6 xline.ph7 xline.ph8
    }
    variable kick_fc 1.0
    variable kick_width 7e-12
    variable kicks_per_node 20
    variable noise_points 5
    variable gain_edges 2
    variable warm 5
    variable free_stop_ns 16
}

# levels of the interpolator's controls at a code, through kit inverters like every logic output
proc model_bench::pi_levels {code} {
    set levels [dict create]
    dict for {name level} [pi_code $code] {
        set name [string map {even_s es odd_s os} $name]
        dict set levels $name $level
    }
    return $levels
}

# line at the lock setting with both multiplexers and the interpolator at a code
proc model_bench::noise_circuit {period band vctrl code} {
    variable vdd
    lassign [model_bench::line_circuit $period] circuit aux
    set lines [list $circuit]
    foreach node $aux {
        if {$node ni {mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8}} {
            lappend lines "xload_$node $node vssa vssa vdda vdda load_$node sky130_fd_sc_hd__inv_1"
        }
    }
    set levels [dict create mode [expr {$band >= 8}] c2 [expr {($band >> 2) & 1}] c1 [expr {($band >> 1) & 1}] \
        c0 [expr {$band & 1}] trim6 1]
    foreach bit {0 1 2 3 4 5} { dict set levels trim$bit 0 }
    dict for {name level} $levels {
        lappend lines "vl_$name l_$name 0 [expr {$level ? 0 : $vdd}]"
    }
    set controls [model_bench::pi_levels $code]
    dict for {name level} $controls {
        lappend lines "vl_$name l_$name 0 [expr {$level ? 0 : $vdd}]"
    }
    dict for {name level} [dict merge $levels $controls] {
        lappend lines "xi_$name l_$name vssa vssa vdda vdda $name sky130_fd_sc_hd__inv_1"
    }
    lappend lines "vctl vctrl 0 $vctrl"
    lappend lines "xmuxe vdda vssa mux1 mux3 mux5 mux7 es0 es1 pi_a zebel_tap_mux"
    lappend lines "xmuxo vdda vssa mux2 mux4 mux6 mux8 os0 os1 pi_b zebel_tap_mux"
    lappend lines "xpi vdda vssa pi_a pi_b wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 clk_pi zebel_pi"
    lappend lines "cload_pi clk_pi 0 50f"
    return [join $lines "\n"]
}

proc model_bench::kick_nodes {} {
    variable noisy
    variable path
    variable side_path
    variable partners
    variable holds
    set nodes $path
    foreach {node group count config before after set} $noisy {
        foreach name [list $node $before $after] {
            if {$name ni $nodes} { lappend nodes $name }
        }
    }
    foreach name [concat $side_path $partners {*}[dict values $holds]] {
        if {$name ni $nodes} { lappend nodes $name }
    }
    return $nodes
}

# Kicks: {node times ...}; each kick is a Gaussian pulse of kick_fc with a 7 ps time constant,
# from a behavioural current source. A piecewise-linear kick stopped the transient with a time step
# too small where one of its corners fell within a few units of the last place of another source's
# corner (the clock's corners lie on whole multiples of 50 ps), so the kicks carry no corner.
proc model_bench::kick_deck {name period band vctrl stop kicks code} {
    variable dir
    variable kick_fc
    variable kick_width
    set lines [list "* zebel model impulse sensitivity, code $code" [model_bench::noise_circuit $period $band $vctrl $code]]
    set peak [expr {$kick_fc * 1e-15 / ($kick_width * sqrt(acos(-1)))}]
    set index 0
    foreach {node times} $kicks {
        set terms [lmap t [lsort -real $times] {format "exp(-((time-%.6e)/%g)^2)" $t $kick_width}]
        set text "bkick$index 0 $node i = [format %.6g $peak]*("
        foreach term $terms {
            append text "\n+ $term +"
        }
        lappend lines "[string range $text 0 end-2])"
        incr index
    }
    set steps 200
    lappend lines ".options method=trap klu"
    lappend lines ".tran [expr {$period / (2 * $steps)}] $stop 0 [expr {$period / $steps}]"
    set vectors [lmap node [model_bench::kick_nodes] {format v(%s) $node}]
    lappend lines ".control" "set noaskquit" "set num_threads=1" "save [join $vectors " "]" "run" \
        "wrdata [file join $dir $name.txt] [join $vectors " "]" "echo deck done" "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines "\n"]
    return [list $deck [file join $dir $name.log]]
}

# crossings of every recorded node, and the level of each at a time
proc model_bench::kick_read {path} {
    variable vdd
    set nodes [model_bench::kick_nodes]
    set columns [loop::read_table $path [llength $nodes]]
    set times [lindex $columns 0]
    set result [dict create]
    foreach node $nodes column [lrange $columns 1 end] {
        dict set result $node [measure::crossings $times $column [expr {$vdd / 2}] both]
        dict set result wave:$node $column
    }
    dict set result time $times
    return $result
}

proc model_bench::level_at {waves node time} {
    set times [dict get $waves time]
    set values [dict get $waves wave:$node]
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 <= $t0} {
        return [lindex $values $low]
    }
    set share [expr {min(1.0, max(0.0, ($time - $t0) / ($t1 - $t0)))}]
    return [expr {[lindex $values $low] + $share * ([lindex $values $high] - [lindex $values $low])}]
}

# edge time of every path node, complement and node of the even path that belongs to one rising
# edge of clk_pi
proc model_bench::edge_times {waves output} {
    variable path
    variable side_path
    variable partners
    set times [dict create clk_pi $output]
    set next $output
    foreach node [lreverse [lrange $path 0 end-1]] {
        set before ""
        foreach t [dict get $waves $node] {
            if {$t <= $next} { set before $t }
        }
        if {$before eq ""} {
            error "no crossing of $node before [format %.3f [expr {$next * 1e9}]] ns"
        }
        dict set times $node $before
        set next $before
    }
    foreach {node partner} $partners {
        dict set times $node [measure::nearest_edge [dict get $waves $node] [dict get $times $partner]]
    }
    if {[dict exists $waves [lindex $side_path end]]} {
        set last [dict get $times [lindex $side_path 0]]
        foreach node [lrange $side_path 1 end] {
            if {[catch {measure::next_edge [dict get $waves $node] $last} last]} {
                error "no crossing of $node after the edge of the node before it"
            }
            dict set times $node $last
        }
    }
    return $times
}

# Start and end of a node's transition about its edge: where it last left the 10% band of its
# swing before the edge and first entered the 90% band after it.
proc model_bench::transition {waves node edge} {
    variable vdd
    set times [dict get $waves time]
    set values [dict get $waves wave:$node]
    set index 0
    while {$index < [llength $times] - 1 && [lindex $times $index] < $edge} {
        incr index
    }
    set rising [expr {[lindex $values $index] >= [lindex $values [expr {max(0, $index - 1)}]]}]
    set start [lindex $times 0]
    for {set k $index} {$k >= 0} {incr k -1} {
        set v [lindex $values $k]
        if {($rising && $v <= 0.1 * $vdd) || (!$rising && $v >= 0.9 * $vdd)} {
            set start [lindex $times $k]
            break
        }
    }
    set end [lindex $times end]
    for {set k $index} {$k < [llength $times]} {incr k} {
        set v [lindex $values $k]
        if {($rising && $v >= 0.9 * $vdd) || (!$rising && $v <= 0.1 * $vdd)} {
            set end [lindex $times $k]
            break
        }
    }
    return [list $start $end]
}

# The free runs at codes 56 and 52: the edges of the last rising edge of clk_pi in each, as
# {times transitions}; the transitions are each noisy node's {start end previous} against its own
# edge, previous being its crossing before the edge.
proc model_bench::free_reference {} {
    variable dir
    variable vdd
    variable noisy
    variable free_waves
    variable pi_codes
    set period 2e-9
    set reference [dict create]
    set free_waves [dict create]
    foreach config {bank mid} {
        set waves [model_bench::kick_read [file join $dir free_[dict get $pi_codes $config].txt]]
        dict set free_waves $config $waves
        set rises [measure::crossings [dict get $waves time] [dict get $waves wave:clk_pi] [expr {$vdd / 2}] rise]
        if {![llength $rises]} {
            error "clk_pi has no rising edge in the free run at code [dict get $pi_codes $config]"
        }
        set times [model_bench::edge_times $waves [lindex $rises end]]
        set spans [dict create]
        foreach {node group count node_config before after set} $noisy {
            set edge [dict get $times $node]
            lassign [model_bench::transition $waves $node $edge] start end
            set previous [expr {-$period}]
            foreach t [dict get $waves $node] {
                if {$t < $edge - 1e-12} { set previous [expr {$t - $edge}] }
            }
            dict set spans $node [list [expr {$start - $edge}] [expr {$end - $edge}] $previous]
        }
        dict set reference $config [list $times $spans]
    }
    return $reference
}

# Kick times about a node's edge: most of them evenly through its transition widened by 10 ps
# each side, where the sensitivity is large, four before it from 20 ps after the node's own
# previous crossing, where a weakly held node keeps a kick's charge, and three after it out to
# 50 ps beyond the edge of the node after it, past which a kick moves nothing that is read. All
# lie within 0.45 T of the node's own edge.
proc model_bench::kick_taus {count start end previous after period} {
    set limit [expr {0.45 * $period}]
    set first [expr {max(-$limit, min($start - 10e-12, $previous + 20e-12))}]
    set last [expr {min($limit, max($end + 10e-12, $after + 50e-12))}]
    set dense_from [expr {max($first, $start - 10e-12)}]
    set dense_to [expr {min($last, $end + 10e-12)}]
    set early [expr {$dense_from - $first > 5e-12 ? min(4, ($count - 4) / 2) : 0}]
    set late [expr {$last - $dense_to > 5e-12 ? min(3, ($count - 4) / 2) : 0}]
    set dense [expr {$count - $early - $late}]
    set taus {}
    for {set k 0} {$k < $early} {incr k} {
        lappend taus [expr {$first + ($dense_from - $first) * $k / $early}]
    }
    for {set k 0} {$k < $dense} {incr k} {
        lappend taus [expr {$dense_from + ($dense_to - $dense_from) * $k / ($dense - 1)}]
    }
    for {set k 1} {$k <= $late} {incr k} {
        lappend taus [expr {$dense_to + ($last - $dense_to) * $k / $late}]
    }
    return $taus
}

# Edges of the two kick transients, by the index of the clk_in edge that starts them: at code 56,
# warm edges, one free edge, the kicked edges (sets A and B in turn, with F1 and F2 in turn) and two
# free edges; at code 52, warm edges, one free edge, the kicked edges (set M), the edges that read
# the interpolator's gains (a kick on mux8, then on mux7, in turn) and two free edges. A row is
# {edge kind configuration sets}.
proc model_bench::kick_schedule {} {
    variable warm
    variable kicks_per_node
    variable gain_edges
    set schedule {}
    foreach config {bank mid} {
        for {set e 0} {$e < $warm} {incr e} { lappend schedule [list $e warm $config {}] }
        lappend schedule [list $e free $config {}]
        if {$config eq "bank"} {
            for {set k 0} {$k < 2 * $kicks_per_node} {incr k} {
                lappend schedule [list [incr e] kick bank [list [expr {$k % 2 ? "B" : "A"}] [expr {$k % 2 ? "F2" : "F1"}]]]
            }
        } else {
            for {set k 0} {$k < $kicks_per_node} {incr k} {
                lappend schedule [list [incr e] kick mid {M}]
            }
            for {set k 0} {$k < 2 * $gain_edges} {incr k} {
                lappend schedule [list [incr e] gain mid [expr {$k % 2 ? "mux7" : "mux8"}]]
            }
        }
        lappend schedule [list [incr e] free $config {}] [list [incr e] free $config {}]
    }
    return $schedule
}

# Kick times of every noisy node, and of the gain kicks, from the free runs' edges, for each of
# the two transients. A node's time in edge e is its free time moved by whole periods, counted
# from the clk_in edge that starts the free run's own edge.
proc model_bench::kick_plan {reference period} {
    variable noisy
    set schedule [model_bench::kick_schedule]
    set plan [dict create]
    set kicks [dict create bank {} mid {}]
    foreach {node group count config before after set} $noisy {
        set frame [expr {$config eq "mid" ? "mid" : "bank"}]
        lassign [dict get $reference $frame] times spans
        set origin [model_bench::edge_origin $times $period]
        set edges {}
        foreach row $schedule {
            lassign $row e kind row_config sets
            if {$kind eq "kick" && $row_config eq $frame
                    && [llength [lmap s $sets {expr {[string first $s $set] >= 0 ? 1 : [continue]}}]]} {
                lappend edges $e
            }
        }
        set edge [dict get $times $node]
        lassign [dict get $spans $node] start end previous
        set taus [model_bench::kick_taus [llength $edges] $start $end $previous \
            [expr {[dict get $times $after] - $edge}] $period]
        foreach e $edges tau $taus {
            dict lappend plan "$node $config" [list $tau $e]
            set deck [dict get $kicks $frame]
            dict lappend deck $node [expr {$edge + ($e - $origin) * $period + $tau}]
            dict set kicks $frame $deck
        }
    }
    set stops [dict create]
    foreach frame {bank mid} {
        set times [lindex [dict get $reference $frame] 0]
        set origin [model_bench::edge_origin $times $period]
        set last 0
        foreach row $schedule {
            lassign $row e kind row_config node
            if {$row_config ne $frame} {
                continue
            }
            set last $e
            if {$kind eq "gain"} {
                set deck [dict get $kicks $frame]
                dict lappend deck $node [expr {[dict get $times $node] + ($e - $origin) * $period}]
                dict set kicks $frame $deck
            }
        }
        dict set stops $frame [expr {[dict get $times clk_pi] + ($last - $origin) * $period + 0.3e-9}]
    }
    return [list $plan $kicks $stops $schedule]
}

# index of the clk_in edge that starts a free edge; the clock's first edge is 100 ps in
proc model_bench::edge_origin {times period} {
    return [expr {int(round(([dict get $times clk_in] - 100e-12) / $period))}]
}

# A node's span in edge e: the nearest crossings of the nodes before and after it to their free
# times moved by whole periods.
proc model_bench::span_at {waves times origin period before after e} {
    set moved [expr {($e - $origin) * $period}]
    set tb [measure::nearest_edge [dict get $waves $before] [expr {[dict get $times $before] + $moved}]]
    set ta [measure::nearest_edge [dict get $waves $after] [expr {[dict get $times $after] + $moved}]]
    return [expr {$ta - $tb}]
}

# Edges free for a span: those in which nothing is kicked on the span or at its ends. Their spans
# give the reference, a straight line through them against the edge index.
proc model_bench::free_edges {schedule members config} {
    variable noisy
    set kicked [dict create]
    foreach {node group count node_config before after set} $noisy {
        dict lappend kicked $set $node
    }
    set edges {}
    foreach row $schedule {
        lassign $row e kind row_config sets
        if {$kind eq "warm" || $row_config ne [expr {$config eq "mid" ? "mid" : "bank"}]} {
            continue
        }
        set nodes {}
        if {$kind eq "kick"} {
            dict for {set names} $kicked {
                foreach s $sets {
                    if {[string first $s $set] >= 0} { lappend nodes {*}$names }
                }
            }
        } elseif {$kind eq "gain"} {
            set nodes $sets
        }
        if {![llength [lmap node $nodes {expr {$node in $members || [model_bench::partner $node] in $members ? 1 : [continue]}}]]} {
            lappend edges $e
        }
    }
    return $edges
}

proc model_bench::partner {node} {
    variable partners
    foreach {a b} $partners {
        if {$node eq $a} { return $b }
        if {$node eq $b} { return $a }
    }
    return ""
}

# path nodes from one node to another, both included
proc model_bench::path_between {from to} {
    variable path
    set first [lsearch -exact $path $from]
    set last [lsearch -exact $path $to]
    if {$first < 0 || $last < 0 || $last < $first} {
        error "no path from $from to $to"
    }
    return [lrange $path $first $last]
}

proc model_bench::fit_line {xs ys} {
    if {[llength $xs] < 2} {
        error "too few free edges for a reference"
    }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set slope [expr {$sxx > 0 ? $sxy / $sxx : 0.0}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# the span's change in each listed edge against its free edges
proc model_bench::span_changes {waves times origin period before after edges free} {
    set spans [lmap e $free {model_bench::span_at $waves $times $origin $period $before $after $e}]
    lassign [model_bench::fit_line $free $spans] intercept slope
    return [lmap e $edges {expr {[model_bench::span_at $waves $times $origin $period $before $after $e] - $intercept - $slope * $e}}]
}

# Sensitivity of each noisy node in ps per fC against the kick time from its own edge, and the
# interpolator's gains at code 52 from the gain kicks: the move of clk_pi over the move of the
# multiplexer's output, each from the tap buffer's middle node.
proc model_bench::kick_figures {reference plan schedule period} {
    variable dir
    variable noisy
    variable kick_fc
    variable pi_codes
    set deck_waves [dict create]
    foreach frame {bank mid} {
        dict set deck_waves $frame [model_bench::kick_read [file join $dir kick_[dict get $pi_codes $frame].txt]]
    }
    set text "# node config group count tau_ps sens_ps_per_fc\n"
    foreach {node group count config before after set} $noisy {
        set frame [expr {$config eq "mid" ? "mid" : "bank"}]
        set times [lindex [dict get $reference $frame] 0]
        set origin [model_bench::edge_origin $times $period]
        set waves [dict get $deck_waves $frame]
        set points [dict get $plan "$node $config"]
        set free [model_bench::free_edges $schedule [model_bench::path_between $before $after] \
            [expr {$config eq "all" ? "all" : $frame}]]
        set changes [model_bench::span_changes $waves $times $origin $period $before $after \
            [lmap point $points {lindex $point 1}] $free]
        foreach point $points change $changes {
            append text [format "%s %s %s %d %.3f %.6g\n" $node $config $group $count \
                [expr {[lindex $point 0] * 1e12}] [expr {$change * 1e12 / $kick_fc}]]
        }
    }
    spice::write_file [file join $dir isf.txt] $text

    set times [lindex [dict get $reference mid] 0]
    set origin [model_bench::edge_origin $times $period]
    set waves [dict get $deck_waves mid]
    set gains [dict create]
    foreach {kicked start input} {mux8 xline.xb8.mid pi_b mux7 xline.xb7.mid pi_a} {
        set edges [lmap row $schedule {expr {[lindex $row 1] eq "gain" && [lindex $row 3] eq $kicked ? [lindex $row 0] : [continue]}}]
        set free [lmap row $schedule {expr {[lindex $row 1] eq "free" && [lindex $row 2] eq "mid" ? [lindex $row 0] : [continue]}}]
        set moved [model_bench::span_changes $waves $times $origin $period $start $input $edges $free]
        set output [model_bench::span_changes $waves $times $origin $period $start clk_pi $edges $free]
        set in [tcl::mathop::+ {*}$moved]
        if {abs($in) < 0.05e-12 * [llength $edges]} {
            error "the gain kicks on $kicked moved $input by [format %.3f [expr {$in * 1e12}]] ps in all"
        }
        dict set gains $input [expr {[tcl::mathop::+ {*}$output] / $in}]
    }
    return $gains
}

# Forced points of a noisy node: times evenly through its transition widened by 10 ps each side,
# and the free run's level there of the node and of every node held with it.
proc model_bench::noise_points {reference node config} {
    variable holds
    variable noise_points
    variable free_waves
    set frame [expr {$config eq "mid" ? "mid" : "bank"}]
    lassign [dict get $reference $frame] times spans
    set waves [dict get $free_waves $frame]
    set edge [dict get $times $node]
    lassign [dict get $spans $node] start end
    set from [expr {$start - 10e-12}]
    set to [expr {$end + 10e-12}]
    set points {}
    for {set k 0} {$k < $noise_points} {incr k} {
        set tau [expr {$from + ($to - $from) * $k / ($noise_points - 1)}]
        set levels [dict create]
        foreach held [concat [list $node] [dict get $holds $node]] {
            dict set levels $held [model_bench::level_at $waves $held [expr {$edge + $tau}]]
        }
        lappend points [list $tau $levels]
    }
    return $points
}

# noisy nodes in decks: within a deck no node is held by two members, and no member is held by
# another
proc model_bench::noise_groups {members} {
    variable holds
    set groups {}
    foreach member $members {
        set node [lindex $member 0]
        set mine [concat [list $node] [dict get $holds $node]]
        set placed 0
        for {set g 0} {$g < [llength $groups] && !$placed} {incr g} {
            set clash 0
            foreach other [lindex $groups $g] {
                set theirs [concat [list [lindex $other 0]] [dict get $holds [lindex $other 0]]]
                foreach held $mine {
                    if {$held in $theirs} { set clash 1 }
                }
            }
            if {!$clash} {
                lset groups $g end+1 $member
                set placed 1
            }
        }
        if {!$placed} {
            lappend groups [list $member]
        }
    }
    return $groups
}

# .noise decks: at each forced point the node and the nodes held with it sit on sources at the
# free run's levels, and the noise of the current in the node's source, through a current-controlled
# source of 1 V/A, is its short-circuit noise current. .noise runs without KLU.
proc model_bench::noise_jobs {reference} {
    variable dir
    variable noisy
    variable holds
    variable lock_setting
    variable pi_codes
    lassign $lock_setting band vctrl
    set period 2e-9
    set jobs {}
    foreach config {bank mid} {
        set members {}
        foreach {node group count node_config before after set} $noisy {
            if {($config eq "bank" && $node_config ne "mid") || ($config eq "mid" && $node_config eq "mid")} {
                lappend members [list $node $node_config]
            }
        }
        set index 0
        foreach group [model_bench::noise_groups $members] {
            incr index
            set name noise_${config}_$index
            set lines [list "* zebel model noise densities, $config $index" \
                [model_bench::noise_circuit $period $band $vctrl [dict get $pi_codes $config]]]
            lappend lines "vnin nin 0 dc 0 ac 1"
            set control [list ".control" "set noaskquit" "set num_threads=1"]
            set all_points [dict create]
            foreach member $group {
                lassign $member node node_config
                set tag [string map {. _} $node]
                set points [model_bench::noise_points $reference $node $node_config]
                dict set all_points $node $points
                dict for {held level} [lindex $points 0 1] {
                    lappend lines "vf_${tag}_[string map {. _} $held] $held 0 dc [format %.5f $level]"
                }
                lappend lines "hsn_$tag sn_$tag 0 vf_${tag}_$tag 1"
            }
            set count [llength [lindex [dict values $all_points] 0]]
            for {set k 0} {$k < $count} {incr k} {
                foreach member $group {
                    lassign $member node node_config
                    set tag [string map {. _} $node]
                    lassign [lindex [dict get $all_points $node] $k] tau levels
                    dict for {held level} $levels {
                        lappend control "alter vf_${tag}_[string map {. _} $held] dc = [format %.5f $level]"
                    }
                }
                foreach member $group {
                    lassign $member node node_config
                    set tag [string map {. _} $node]
                    lappend control "noise v(sn_$tag) vnin dec 4 1e3 1e11" "setplot previous" \
                        "wrdata [file join $dir noise_${tag}_${node_config}_$k.txt] onoise_spectrum"
                }
            }
            lappend control "echo deck done" "quit" ".endc" ".end"
            set deck [file join $dir $name.sp]
            spice::write_file $deck "[join $lines "\n"]\n[join $control "\n"]"
            lappend jobs [list $deck [file join $dir $name.log] "" "" "" $group $all_points]
        }
    }
    return $jobs
}

# Every noise command of a deck solves its operating point afresh. At ff_n40C_1v89 Newton fails from
# the default start, and gmin stepping at each of the 85 points took most of the noise decks' CPU.
# The operating point of a deck's first forced point is therefore solved once beforehand, and where
# that took gmin stepping the deck starts every point from it (.nodeset on every node not held).
# Elsewhere the deck runs as written, because the nodesets slowed the points that converge
# directly by about half at tt_025C_1v80. The solution is written with print, since wrnodev
# lowercases its file name and the run folder's name holds capitals.
proc model_bench::noise_op_job {deck log} {
    set text [spice::read_file $deck]
    set at [string first "\n.control\n" $text]
    if {$at < 0} {
        error "no control block in $deck"
    }
    set alters {}
    foreach line [split [string range $text [expr {$at + 10}] end] "\n"] {
        if {[string match "noise *" $line]} {
            break
        }
        if {[string match "alter *" $line]} {
            lappend alters $line
        }
    }
    set op [file rootname $deck]_op
    set control [concat [list ".control" "set noaskquit" "set num_threads=1"] $alters \
        [list "op" "print all > $op.nodes" "echo deck done" "quit" ".endc" ".end"]]
    spice::write_file $op.sp "[string range $text 0 [expr {$at - 1}]]\n[join $control "\n"]"
    return [list $op.sp $op.log "" [list model_bench::after_noise_op $deck $log $op] [list model_bench::noise_plain $deck $log]]
}

proc model_bench::noise_plain {deck log} {
    return [list [list $deck $log]]
}

proc model_bench::after_noise_op {deck log op} {
    if {![regexp {gmin stepping} [spice::read_file $op.log]]} {
        return [list [list $deck $log]]
    }
    set text [spice::read_file $deck]
    set held [lmap {- node} [regexp -all -inline -line {^vf_\S+ (\S+) 0 dc} $text] {string tolower $node}]
    set lines {}
    foreach {- node value} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)\s*$} [spice::read_file $op.nodes]] {
        if {[string first # $node] < 0 && [string tolower $node] ni $held && ![string match sn_* $node]} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    if {![llength $lines]} {
        error "the operating point in $op.nodes holds no node to start from"
    }
    set nodeset [file rootname $deck].nodeset
    spice::write_file $nodeset [join $lines "\n"]
    set at [string first "\n.control\n" $text]
    spice::write_file $deck "[string range $text 0 $at].include $nodeset[string range $text $at end]"
    puts "[file tail $deck]: gmin stepping at its first point, so every point starts from that point's solution"
    return [list [list $deck $log]]
}

# noise.txt from the decks' spectra, with each forced point's time and node level; the node
# levels of each point are printed
proc model_bench::noise_read {jobs} {
    variable dir
    set text "# node config tau_ps level_v freq_hz density_a_per_rthz\n"
    foreach job $jobs {
        set group [lindex $job 5]
        set all_points [lindex $job 6]
        foreach member $group {
            lassign $member node node_config
            set tag [string map {. _} $node]
            set levels {}
            set k 0
            foreach point [dict get $all_points $node] {
                lassign $point tau held
                set level [dict get $held $node]
                lappend levels [format %.3f $level]
                lassign [loop::read_table [file join $dir noise_${tag}_${node_config}_$k.txt] 1] freqs values
                foreach f $freqs v $values {
                    append text [format "%s %s %.3f %.4f %.6g %.6g\n" $node $node_config [expr {$tau * 1e12}] $level $f $v]
                }
                incr k
            }
            puts "noise points $node ($node_config): [join $levels " "] V"
        }
    }
    spice::write_file [file join $dir noise.txt] $text
}

# vctrl's noise: .noise of the vctrl deck's bias, string and follower at the lock code
proc model_bench::vctrl_noise_deck {code} {
    variable dir
    variable header
    variable netlist
    variable kit
    variable vdd
    set lines [list "* zebel model vctrl noise" ".include $header" ".include $netlist" ".include $kit"]
    lappend lines "vdda vdda 0 $vdd" "vssa vssa 0 0" "vnin nin 0 dc 0 ac 1"
    set th {}
    for {set k 1} {$k <= 63} {incr k} {
        lappend lines "vth$k l_th$k 0 [vctrl::th_level $k $code $vdd]"
        lappend lines "xith$k l_th$k vssa vssa vdda vdda th$k sky130_fd_sc_hd__inv_1"
        lappend th th$k
    }
    lappend lines "xien 0 vssa vssa vdda vdda en sky130_fd_sc_hd__inv_1"
    lappend lines "xbias vdda vssa en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias"
    lappend lines "xdac vdda vssa vhi vlo [join $th " "] vdac zebel_dac"
    lappend lines "xsf vdda vssa vdac ib_sf vctrl zebel_sf"
    lappend lines "xdcc_load ib_dcc ib_dcc vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1" "rmon ib_mon vssa 100k" \
        "rmon8 ib_mon8 vssa 100k" "cgate vctrl vssa 40f"
    lappend lines ".control" "set noaskquit" "set num_threads=1" "noise v(vctrl) vnin dec 4 1e3 1e11" \
        "setplot previous" "wrdata [file join $dir vctrl_noise.txt] onoise_spectrum" "echo deck done" "quit" ".endc" ".end"
    set deck [file join $dir vctrl_noise.sp]
    spice::write_file $deck [join $lines "\n"]
    return [list $deck [file join $dir vctrl_noise.log]]
}

# Delay slope of the line to ph8 at the lock point, in ps per volt: the 500 MHz rows of the lock
# band on either side of the lock code, over the vctrl table's levels at those codes.
proc model_bench::delay_slope {rows band code} {
    variable vctrl_table
    set points {}
    foreach row $rows {
        lassign $row freq b fine delay
        if {$freq == 500 && $b == $band && $delay ne "dead"} {
            lappend points [list $fine $delay]
        }
    }
    set points [lsort -integer -index 0 $points]
    if {[llength $points] < 2} {
        error "the lock band $band has fewer than two live codes at 500 MHz"
    }
    set below [lindex $points 0]
    set above [lindex $points 1]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $a 0] <= $code} {
            set below $a
            set above $b
        }
    }
    lassign $below c0 d0
    lassign $above c1 d1
    set volts [expr {[dict get $vctrl_table $c1] - [dict get $vctrl_table $c0]}]
    if {$volts == 0} {
        error "vctrl does not move between codes $c0 and $c1"
    }
    return [expr {($d1 - $d0) / $volts}]
}

# vctrl.txt: each cell's edge before clk_pi with its share of the slope at code 56 and code 52,
# where the interpolator takes C8 at gain_b alone and the cells before it whole, and the density
proc model_bench::vctrl_write {reference slope gains} {
    variable dir
    variable vctrl_cells
    set times [lindex [dict get $reference bank] 0]
    set output [dict get $times clk_pi]
    set cell [expr {$slope / 8.0}]
    set text "# slope NODE tau_ps ps_per_v_code56 ps_per_v_code52\n"
    foreach node $vctrl_cells {
        set mid [expr {$node eq "xline.ph8" ? $cell * [dict get $gains pi_b] : $cell}]
        append text [format "slope %s %.3f %.6g %.6g\n" $node [expr {([dict get $times $node] - $output) * 1e12}] $cell $mid]
    }
    append text "# density freq_hz v_per_rthz\n"
    lassign [loop::read_table [file join $dir vctrl_noise.txt] 1] freqs values
    foreach f $freqs v $values {
        append text [format "density %.6g %.6g\n" $f $v]
    }
    spice::write_file [file join $dir vctrl.txt] $text
}

# free runs at the lock setting at codes 56 and 52, which lead to the kick and noise decks once
# both have ended
proc model_bench::noise_start {setting} {
    variable free_stop_ns
    variable pi_codes
    variable free_done 0
    lassign $setting band vctrl
    set jobs {}
    foreach code [dict values $pi_codes] {
        lappend jobs [concat [model_bench::kick_deck free_$code 2e-9 $band $vctrl [expr {$free_stop_ns * 1e-9}] {} $code] \
            [list "" model_bench::after_free]]
    }
    return $jobs
}

proc model_bench::after_free {} {
    variable lock_setting
    variable kick_state
    variable free_done
    variable pi_codes
    if {[incr free_done] < 2} {
        return {}
    }
    lassign $lock_setting band vctrl code
    set period 2e-9
    set reference [model_bench::free_reference]
    lassign [model_bench::kick_plan $reference $period] plan kicks stops schedule
    set noise [model_bench::noise_jobs $reference]
    set kick_state [list $reference $plan $schedule $noise]
    set jobs {}
    foreach frame {bank mid} {
        set pi [dict get $pi_codes $frame]
        lappend jobs [model_bench::kick_deck kick_$pi $period $band $vctrl [dict get $stops $frame] [dict get $kicks $frame] $pi]
    }
    foreach job $noise {
        lappend jobs [model_bench::noise_op_job [lindex $job 0] [lindex $job 1]]
    }
    lappend jobs [model_bench::vctrl_noise_deck $code]
    return $jobs
}

proc model_bench::noise_finish {setting} {
    variable kick_state
    variable scans
    variable dir
    variable pi_codes
    lassign $setting band vctrl code reached
    puts "noise_band = $band"
    puts "noise_code = $code"
    if {!$reached} {
        puts "no band reaches one period at 500 MHz, so the noise circuit holds the longest setting, band $band at fine $code"
    }
    lassign $kick_state reference plan schedule noise
    set gains [model_bench::kick_figures $reference $plan $schedule 2e-9]
    dict for {input gain} $gains {
        model_bench::figure pi_gain_[string index $input end] $gain
    }
    model_bench::noise_read $noise
    set slope [model_bench::delay_slope [dict get $scans 500 rows] $band $code]
    model_bench::figure vctrl_slope_ps_per_v $slope %.1f
    model_bench::vctrl_write $reference $slope $gains
    spice::write_file [file join $dir interpolator.txt] \
        "bank_code = [dict get $pi_codes bank]\nmid_code = [dict get $pi_codes mid]\ngain_a = [dict get $gains pi_a]\ngain_b = [dict get $gains pi_b]\n"
}
