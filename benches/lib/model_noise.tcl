# Noisy nodes: each is kicked in one of three groups, and its effect is read as the change of the
# delay between a node before it and a node after it. Within a group no kicked node lies inside
# another's span, so every kick in a cycle is read apart. Nodes stand for their like nodes by
# count: ck for both splitter outputs, the last lead cell's outputs for both lead cells, and C4's
# outputs for the eight line cells up to ph8.
namespace eval model_bench {
    variable noisy {
        xdcc.na       dcc   1 0 1 clk_in        clk_dcc
        xdcc.nb       dcc   1 0 2 clk_in        clk_dcc
        clk_dcc       dcc   1 0 3 xdcc.y        ck
        ck            split 2 0 2 clk_dcc       xline.ph0
        xline.ph0     lead  2 0 1 xline.l1p     xline.ph2
        xline.ph0b    lead  2 0 3 xline.l1p     xline.ph2
        xline.ph4     line  8 1 1 xline.ph3     xline.ph6
        xline.ph4b    line  8 1 2 xline.ph3     xline.ph6
        xline.xb8.mid tap   1 0 1 xline.ph8     tap8
        tap8          tap   1 0 2 xline.xb8.mid mux8
        mux8          tap   1 0 3 tap8          pi_b
        xmuxo.sel     mux   1 0 2 mux8          pi_b
        pi_b          mux   1 0 1 mux8          clk_pi
        xpi.sum       pi    1 0 3 pi_b          clk_pi
        clk_pi        pi    1 0 2 xpi.sumb      clk_pi
    }
    # the path of the sampling edge, each node's edge taken as its last crossing before the next's
    variable path {
        clk_in xdcc.na xdcc.x xdcc.xb xdcc.nb xdcc.y clk_dcc xsplit.tb ck xline.l1p xline.ph0 xline.ph1
        xline.ph2 xline.ph3 xline.ph4 xline.ph5 xline.ph6 xline.ph7 xline.ph8 xline.xb8.mid tap8 mux8
        xmuxo.sel xmuxo.selb pi_b xpi.sum xpi.sumb clk_pi
    }
    # complements, whose edge is the crossing nearest their partner's
    variable partners {xline.ph0b xline.ph0 xline.ph4b xline.ph4}
    # stage inputs held for .noise: the swept node, its complement, and nodes held at their level
    variable drivers {
        xdcc.na       {clk_in {} {}}
        xdcc.nb       {xdcc.xb {} {}}
        clk_dcc       {xdcc.y {} {}}
        ck            {clk_dcc {} {}}
        xline.ph0     {xline.l1p xline.l1n {ck ckb}}
        xline.ph0b    {xline.l1p xline.l1n {ck ckb}}
        xline.ph4     {xline.ph3 xline.ph3b {xline.ph2 xline.ph2b}}
        xline.ph4b    {xline.ph3 xline.ph3b {xline.ph2 xline.ph2b}}
        xline.xb8.mid {xline.ph8 {} {}}
        tap8          {xline.xb8.mid {} {}}
        mux8          {tap8 {} {}}
        xmuxo.sel     {mux8 {} {}}
        pi_b          {xmuxo.selb {} {}}
        xpi.sum       {pi_b {} {pi_a}}
        clk_pi        {xpi.sumb {} {}}
    }
    # nodes whose .noise runs share a deck, none driving another's stage
    variable noise_decks {
        {xdcc.na ck xline.ph4 tap8 pi_b xmuxo.sel}
        {xdcc.nb xline.ph0 xline.ph4b xline.xb8.mid xpi.sum}
        {clk_dcc xline.ph0b mux8 clk_pi}
    }
    variable kick_fc 1.0
    variable phases 20
    variable warm 8
}

# line at the lock setting, the odd multiplexer on ph8 and the interpolator on bank b alone
proc model_bench::noise_circuit {period band vctrl} {
    variable vdd
    lassign [model_bench::line_circuit $period] circuit aux
    set lines [list $circuit]
    foreach node $aux {
        if {$node ni {mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8}} {
            lappend lines "xload_$node $node vssa vssa vdda vdda load_$node sky130_fd_sc_hd__inv_1"
        }
    }
    set levels [dict create mode [expr {$band >= 8}] c2 [expr {($band >> 2) & 1}] c1 [expr {($band >> 1) & 1}] \
        c0 [expr {$band & 1}] trim6 1 es0 0 es1 0 os0 1 os1 1]
    foreach bit {0 1 2 3 4 5} { dict set levels trim$bit 0 }
    for {set k 1} {$k <= 8} {incr k} {
        dict set levels wa$k 0
        dict set levels wb$k 1
    }
    dict for {name level} $levels {
        lappend lines "vl_$name l_$name 0 [expr {$level ? 0 : $vdd}]" "xi_$name l_$name vssa vssa vdda vdda $name sky130_fd_sc_hd__inv_1"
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
    variable partners
    set nodes $path
    foreach {node group count filtered set before after} $noisy {
        foreach name [list $node $before $after] {
            if {$name ni $nodes} { lappend nodes $name }
        }
    }
    foreach {node partner} $partners {
        if {$node ni $nodes} { lappend nodes $node }
    }
    foreach extra {ckb xline.l1n xline.ph3b xline.ph2b pi_a} {
        if {$extra ni $nodes} { lappend nodes $extra }
    }
    return $nodes
}

proc model_bench::kick_deck {name period band vctrl cycles kicks {steps 200}} {
    variable dir
    set lines [list "* zebel model impulse sensitivity" [model_bench::noise_circuit $period $band $vctrl]]
    set index 0
    foreach {node times} $kicks {
        # kicks sit on a 1 ps grid, so that breakpoints of different sources either coincide or
        # lie a picosecond apart; closer ones stop the transient with a time step too small
        set points {0 0}
        foreach t [lsort -real $times] {
            set ps [expr {round($t * 1e12)}]
            lappend points [expr {$ps - 10}]p 0 ${ps}p [format %.6g [expr {$model_bench::kick_fc * 1e-4}]] [expr {$ps + 10}]p 0
        }
        lappend lines "ikick$index 0 $node pwl([join $points " "])"
        incr index
    }
    set stop [expr {$cycles * $period}]
    lappend lines ".options method=trap klu"
    lappend lines ".tran [expr {$period / (2 * $steps)}] $stop 0 [expr {$period / $steps}]"
    set vectors [lmap node [model_bench::kick_nodes] {format v(%s) $node}]
    lappend lines ".control" "set noaskquit" "set num_threads=1" "run" \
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

# edge time of every path node and complement that belongs to one rising edge of clk_pi
proc model_bench::edge_times {waves output} {
    variable path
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
    return $times
}

# the free run: each path node's edge for one rising edge of clk_pi past the warm-up
proc model_bench::free_reference {} {
    variable dir
    variable vdd
    variable warm
    variable free_waves
    set period 2e-9
    set free_waves [model_bench::kick_read [file join $dir free.txt]]
    set outputs {}
    foreach t [measure::crossings [dict get $free_waves time] [dict get $free_waves wave:clk_pi] [expr {$vdd / 2}] rise] {
        if {$t > ($warm + 1) * $period} { lappend outputs $t }
    }
    if {![llength $outputs]} {
        error "clk_pi has no rising edge after the warm-up"
    }
    return [model_bench::edge_times $free_waves [lindex $outputs 0]]
}

# Kick times of every noisy node. A kick can move the edge from the moment the node before it
# switches until the node after it has switched, so the kicks span that window with a margin,
# within the node's half period. Kicked cycles alternate with free ones, which give each kick
# its own reference.
proc model_bench::kick_plan {reference} {
    variable noisy
    variable phases
    variable warm
    set period 2e-9
    set first [expr {int(ceil(($warm * $period - [dict get $reference clk_in]) / $period))}]
    set plan [dict create]
    set kicks [dict create]
    foreach {node group count filtered set before after} $noisy {
        set edge [dict get $reference $node]
        set from [expr {max(-0.45 * $period, min(-20e-12, [dict get $reference $before] - $edge - 100e-12))}]
        set to [expr {min(0.45 * $period, max(20e-12, [dict get $reference $after] - $edge + 50e-12))}]
        for {set k 0} {$k < $phases} {incr k} {
            set tau [expr {$from + ($to - $from) * $k / ($phases - 1)}]
            set cycle [expr {$first + 2 * (($set - 1) * $phases + $k)}]
            dict lappend plan $node [list $tau $cycle]
            dict lappend kicks $node [expr {round(($edge + $cycle * $period + $tau) * 1e12) * 1e-12}]
        }
    }
    set last [expr {$first + 2 * (3 * $phases - 1)}]
    set total [expr {int(ceil(([dict get $reference clk_pi] + ($last + 2) * $period) / $period)) + 1}]
    return [list $plan $kicks $total]
}

# sensitivity of each noisy node in ps per fC against the kick time from its own edge
proc model_bench::kick_figures {reference plan} {
    variable dir
    variable noisy
    variable kick_fc
    set period 2e-9
    set waves [model_bench::kick_read [file join $dir kick.txt]]
    set text "# node group count filtered tau_ps sens_ps_per_fc\n"
    foreach {node group number filtered set before after} $noisy {
        foreach point [dict get $plan $node] {
            lassign $point tau cycle
            set spans {}
            foreach shift [list [expr {$cycle - 1}] $cycle [expr {$cycle + 1}]] {
                set moved [expr {$shift * $period}]
                set tb [measure::nearest_edge [dict get $waves $before] [expr {[dict get $reference $before] + $moved}]]
                set ta [measure::nearest_edge [dict get $waves $after] [expr {[dict get $reference $after] + $moved}]]
                lappend spans [expr {$ta - $tb}]
            }
            lassign $spans early kicked late
            set change [expr {$kicked - ($early + $late) / 2}]
            append text [format "%s %s %d %d %.3f %.6g\n" $node $group $number $filtered [expr {$tau * 1e12}] [expr {$change * 1e12 / $kick_fc}]]
        }
    }
    spice::write_file [file join $dir isf.txt] $text
}

# .noise decks: each noisy node's current noise density at the bias where it crosses mid-supply,
# its stage's inputs held by sources so that the node alone moves
proc model_bench::noise_jobs {reference} {
    variable dir
    variable vdd
    variable drivers
    variable noise_decks
    variable lock_setting
    variable free_waves
    lassign $lock_setting band vctrl
    set period 2e-9
    set jobs {}
    set index 0
    foreach nodes $noise_decks {
        incr index
        set lines [list "* zebel model noise densities $index" [model_bench::noise_circuit $period $band $vctrl]]
        set control [list ".control" "set noaskquit" "set num_threads=1"]
        foreach node $nodes {
            lassign [dict get $drivers $node] swept complement held
            set tag [string map {. _} $node]
            lappend lines "vsw_$tag $swept 0 dc [expr {$vdd / 2}]"
            if {$complement ne ""} {
                lappend lines "bsw_$tag $complement 0 v = $vdd - v($swept)"
            }
            foreach hold $held {
                set level [model_bench::level_at $free_waves $hold [dict get $reference $node]]
                lappend lines "vhold_[string map {. _} $hold]_$tag $hold 0 dc [format %.4f [expr {$level > $vdd / 2 ? $vdd : 0}]]"
            }
            lappend lines "iin_$tag 0 $node dc 0 ac 1"
        }
        foreach node $nodes {
            set tag [string map {. _} $node]
            # a point of the sweep costs about 0.3 CPU s under the sign-off's hsa mode (100 s for
            # 361 points), so the sweep takes 20 mV steps; the bias reached is read back below
            lappend control "dc vsw_$tag 0 $vdd [expr {$vdd / 90}]" \
                "meas dc at_$tag when v($node)=[expr {$vdd / 2}]" \
                "alter vsw_$tag dc = \$&at_$tag" "op" "let level_$tag = v($node)" "echo bias $node = \$&level_$tag" \
                "noise v($node) iin_$tag dec 10 1e3 1e11" "setplot previous" \
                "wrdata [file join $dir noise_$tag.txt] inoise_spectrum"
        }
        lappend control "echo deck done" "quit" ".endc" ".end"
        set deck [file join $dir noise$index.sp]
        spice::write_file $deck "[join $lines "\n"]\n[join $control "\n"]"
        lappend jobs [list $deck [file join $dir noise$index.log]]
    }
    return $jobs
}

# the operating point of a latch can land away from the swept crossing, so the level that .noise
# took is read back and the worst printed
proc model_bench::noise_read {jobs} {
    variable dir
    variable vdd
    variable noise_decks
    set worst 0.0
    foreach job $jobs {
        foreach {all node level} [regexp -all -inline -line {^bias (\S+) = (\S+)$} [spice::read_file [lindex $job 1]]] {
            set worst [expr {max($worst, abs($level - $vdd / 2))}]
        }
    }
    puts "noise_bias_offset_max_v = [format %.3f $worst]"
    set text "# node freq_hz density_a_per_rthz\n"
    foreach nodes $noise_decks {
        foreach node $nodes {
            lassign [loop::read_table [file join $dir noise_[string map {. _} $node].txt] 1] freqs values
            foreach f $freqs v $values {
                append text [format "%s %.6g %.6g\n" $node $f $v]
            }
        }
    }
    spice::write_file [file join $dir noise.txt] $text
}

# noise circuit's free run at the lock setting, which leads to the kick and noise decks
proc model_bench::noise_start {setting} {
    variable warm
    lassign $setting band vctrl
    return [list [concat [model_bench::kick_deck free 2e-9 $band $vctrl [expr {$warm + 6}] {}] [list "" model_bench::after_free]]]
}

proc model_bench::after_free {} {
    variable lock_setting
    variable kick_state
    lassign $lock_setting band vctrl
    set reference [model_bench::free_reference]
    lassign [model_bench::kick_plan $reference] plan kicks total
    set noise [model_bench::noise_jobs $reference]
    set kick_state [list $reference $plan $noise]
    return [concat [list [concat [model_bench::kick_deck kick 2e-9 $band $vctrl $total $kicks] \
        [list "" "" [list model_bench::kick_again $band $vctrl $total $kicks]]]] $noise]
}

proc model_bench::noise_finish {setting} {
    variable kick_state
    lassign $setting band vctrl code reached
    puts "noise_band = $band"
    puts "noise_code = $code"
    if {!$reached} {
        puts "no band reaches one period at 500 MHz, so the noise circuit holds the longest setting, band $band at fine $code"
    }
    lassign $kick_state reference plan noise
    model_bench::kick_figures $reference $plan
    model_bench::noise_read $noise
}

# A kick transient that stops on a time step too small (met at ss_125C_1v71) runs once more at
# half the largest step, which moves every step of the run off the one that failed.
proc model_bench::kick_again {band vctrl total kicks} {
    return [list [model_bench::kick_deck kick 2e-9 $band $vctrl $total $kicks 400]]
}
