#!/usr/bin/env tclsh
# usage: tclsh benches/zebel_bench.tcl loop|loop-full [--behavioural]
# loop runs the two-run form: a settling run with the line and divider fitted to the corner's own
# transistor scans, then ten reference cycles a code on transistors alone, started in lock.
# loop-full runs the whole transistor closed loop from the same preset.
# Without signoff, the corner's models come from the kit and the run folder is build/<mode>/<corner>.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib loop_measure.tcl]
source [file join $root benches lib cosim.tcl]
source [file join $root benches lib vctrl.tcl]
source [file join $root benches lib scan.tcl]
source [file join $root benches lib corner.tcl]

set mode [lindex $argv 0]
if {$mode ni {loop loop-full}} {
    puts stderr "usage: zebel_bench.tcl loop|loop-full \[--behavioural\]"
    exit 2
}

set corner [spice::env SIGNOFF_CORNER tt_025C_1v80]
set fin_mhz [spice::env SIGNOFF_FIN_MHZ 500]
set period [expr {1e-6 / $fin_mhz}]
set dir [spice::env SIGNOFF_DIR [file join $root build $mode $corner]]
file mkdir $dir

set blocks {
    zebel_bias zebel_dcc zebel_split zebel_line zebel_dac zebel_sf zebel_bbpd zebel_div8
    zebel_fl_sampler zebel_dcc_sense zebel_strongarm zebel_tap_mux zebel_pi zebel_clk_monitor
}

# models and blocks: outside signoff, the corner's models come from the kit, and the blocks named
# in ZEBEL_BEHAVIOURAL (or all) from benches/behavioural, the rest from spice/
if {[spice::env SIGNOFF_NETLIST] eq ""} {
    set behavioural [split [spice::env ZEBEL_BEHAVIOURAL none] ", "]
    if {"--behavioural" in $argv} {
        set behavioural $blocks
    }
    lassign [corner::header [file join $root signoff zebel.limits.toml] $corner [spice::env PDK_ROOT /opt/pdk]] text vdd
    set header [file join $dir header.spice]
    spice::write_file $header $text
    set netlist [file join $dir blocks.spice]
    set text ""
    foreach block $blocks {
        if {$block in $behavioural} {
            append text [spice::read_file [file join $root benches behavioural $block.spice]] "\n"
        } else {
            append text [spice::flatten [file join $root spice $block.spice]] "\n"
        }
    }
    spice::write_file $netlist $text
} else {
    set header [spice::env SIGNOFF_HEADER]
    set netlist [spice::env SIGNOFF_NETLIST]
    set vdd [spice::env SIGNOFF_VDD]
}
set have [spice::read_file $netlist]
foreach block $blocks {
    if {$block ni [spice::defined $have]} {
        error "block $block is missing from $netlist"
    }
}
set top [spice::read_file [file join $root spice zebel_top.spice]]
spice::write_file [file join $dir kit.spice] [spice::kit_cells [spice::kit_used $top $have sky130_fd_sc_hd__clkbuf_4] $have]

# supplies and the clock source shared by every deck
proc supplies {} {
    global header netlist dir period
    set half [expr {$period / 2 - 50e-12}]
    return [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $dir kit.spice]" \
        "vdda vdda 0 {vdd}" \
        "vddd vddd 0 {vdd}" \
        "vbench vbench 0 {vdd}" \
        "vssa vssa 0 0" \
        "vsource source 0 pulse(0 {vdd} 100p 50p 50p $half $period)" \
        "xdrive source 0 0 vbench vbench clk_in sky130_fd_sc_hd__clkbuf_4" \
        ".options method=trap klu" \
    ] "\n"]
}

# the top level (or its fitted copy) with its boundary loads
proc circuit {{top_file ""} {top zebel_top}} {
    global root
    if {$top_file eq ""} {
        set top_file [file join $root spice zebel_top.spice]
    }
    return [join [list \
        [supplies] \
        ".include $top_file" \
        "xtop vdda vddd vssa clk_in [cosim::top_logic_ports] tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_pi vctrl $top" \
        [cosim::tap_loads] \
        "cload_pi clk_pi 0 50f" \
    ] "\n"]
}

# the top level with its logic outputs held or stepped by the scan, and no logic
proc scan_circuit {} {
    global vdd
    return [join [list [circuit] {*}[scan::hold_outputs $vdd]] "\n"]
}

proc offsets {delays} {
    global period
    return [lmap delay $delays {expr {$delay eq "" ? "" : $delay - $period}}]
}

# band where the search stops, the delay per code there, and the preset code 50 ps from lock.
# The band scan holds fine 63 at the default trtol and only proposes the band; the code scan runs
# at trtol 1, as the closed loop does (its logic devices set it), and where it finds the proposed
# band still early at fine 63 it goes on to the next band, as the band search would.
proc choose_preset {} {
    global dir period vdd
    set points {}
    for {set band 0} {$band < 16} {incr band} {
        lappend points $band 63
    }
    set top [offsets [lindex [scan::run $dir bands [scan_circuit] $points $period $vdd] 0]]
    set found -1
    for {set band 0} {$band < 16} {incr band} {
        set offset [lindex $top $band]
        if {$offset eq ""} {
            puts "band $band at fine 63 carries no edges"
            continue
        }
        puts "band_${band}_fine63_offset_ps = [format %.2f [expr {$offset * 1e12}]]"
        if {$found < 0 && $offset >= 0} {
            set found $band
        }
    }
    if {$found < 0} {
        error "no band reaches one period at fine 63"
    }

    set codes {0 8 16 24 32 40 48 56 63}
    set lock ""
    for {set tries 0} {$lock eq "" && $tries < 2 && $found < 16} {incr tries} {
        set points {}
        foreach code $codes { lappend points $found $code }
        lassign [scan::run $dir codes$found [scan_circuit] $points $period $vdd -options trtol=1 -hold 8 \
            -probes {v(xtop.clk_div) v(xtop.clk_ctl)}] delays windows columns
        set offsets [offsets $delays]
        if {"" in $offsets} {
            error "the line drops edges in band $found: $offsets"
        }
        foreach code $codes offset $offsets {
            puts "band_${found}_fine${code}_offset_ps = [format %.2f [expr {$offset * 1e12}]]"
        }
        set lock [loop::code_at $codes $offsets 0.0]
        if {$lock eq "" && [lindex $offsets end] < 0} {
            puts "band $found is early at fine 63 in the code scan"
            incr found
        }
    }
    if {$lock eq ""} {
        error "no band scanned crosses one period: $offsets"
    }
    set preset [loop::code_at $codes $offsets -50e-12]
    if {$preset eq ""} {
        set preset [loop::code_at $codes $offsets 50e-12]
    }
    if {$preset eq ""} {
        error "no code in band $found lies 50 ps from lock"
    }
    set preset [expr {int(round($preset))}]
    set step [loop::slope_at $codes $offsets $lock]

    # divider delay from clk_div to clk_ctl, rising edges, over the scan
    lassign $columns times
    set mid [expr {$vdd / 2}]
    set inputs [measure::crossings $times [lindex $columns 4] $mid rise]
    set outputs [measure::crossings $times [lindex $columns 5] $mid rise]
    if {[llength $outputs] < 2} {
        error "the divider gives fewer than two edges in the code scan"
    }
    set delays {}
    foreach edge [lrange $outputs 1 end] {
        set before ""
        foreach input $inputs {
            if {$input < $edge} {
                set before $input
            }
        }
        lappend delays [expr {$edge - $before}]
    }
    set divider [measure::mean $delays]
    return [list $found $preset $step $lock $codes $offsets $divider]
}

# behavioural line and divider fitted to the scan: eight equal cells whose delay follows vctrl
# through the scanned codes of the chosen band, and a divider with the transistor divider's delay
proc fit_blocks {path table codes offsets divider} {
    global period vdd
    set mid [expr {$vdd / 2}]
    set pairs {}
    foreach code $codes offset $offsets {
        lappend pairs [format %.6g [dict get $table $code]] [format %.6g [expr {($offset + $period) / 8}]]
    }
    set text ".subckt zebel_line_fit_cell in out vctrl vssa\n"
    append text "* the ramp takes vdd/2 at slope i/c, so the cell delay is (vdd/2)*100f/i\n"
    append text "bramp vssa ramp i = [expr {$mid * 100e-15}]/pwl(v(vctrl, vssa), [join $pairs ", "]) * tanh(($vdd*(v(in, vssa) > $mid) - v(ramp, vssa))/0.05)\n"
    append text "cramp ramp vssa 100f\nrleak ramp vssa 1g\n"
    append text "bout out vssa v = $mid*(1 + tanh((v(ramp, vssa) - $mid)/0.02))\n.ends zebel_line_fit_cell\n\n"
    append text ".subckt zebel_line_fit vdda vssa ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7\n"
    append text "+ tap8 mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8\n"
    append text "xl1 ck l1 vctrl vssa zebel_line_fit_cell\nxl2 l1 ph0 vctrl vssa zebel_line_fit_cell\n"
    for {set k 1} {$k <= 8} {incr k} {
        append text "xc$k ph[expr {$k - 1}] ph$k vctrl vssa zebel_line_fit_cell\n"
    }
    for {set k 0} {$k <= 8} {incr k} {
        append text "etap$k tap$k vssa ph$k vssa 1\n"
    }
    set aux {}
    for {set k 1} {$k <= 8} {incr k} { lappend aux mux$k ph$k }
    for {set k 0} {$k <= 7} {incr k} { lappend aux smp$k ph$k }
    lappend aux sense8 ph8 pd0 ph0 pd8 ph8
    foreach {node phase} $aux {
        append text "b$node $node vssa v = $vdd - v($phase, vssa)\n"
    }
    append text ".ends zebel_line_fit\n\n"
    set delay [expr {max(1e-12, $divider - 10e-12)}]
    append text ".subckt zebel_div8_fit vdda vssa clk clk_ctl\n"
    append text ".model fit_adc adc_bridge(in_low = $mid in_high = $mid)\n"
    append text ".model fit_dac dac_bridge(out_low = 0 out_high = $vdd t_rise = 20p t_fall = 20p)\n"
    append text ".model fit_div d_fdiv(div_factor = 8 high_cycles = 4 i_count = 0 rise_delay = $delay fall_delay = $delay)\n"
    append text "aadc \[clk\] \[dclk\] fit_adc\nadiv dclk dout fit_div\nadac \[dout\] \[clk_ctl\] fit_dac\n.ends zebel_div8_fit\n\n"

    # the top level with the fitted blocks in place of the line and the divider
    global root
    set top [spice::read_file [file join $root spice zebel_top.spice]]
    set count 0
    incr count [regsub {\.subckt zebel_top } $top {.subckt zebel_top_fit } top]
    incr count [regsub {\s(zebel_line)\n} $top { zebel_line_fit
} top]
    incr count [regsub {(xdiv [^\n]*) zebel_div8\n} $top {\1 zebel_div8_fit
} top]
    incr count [regsub {\.ends zebel_top} $top {.ends zebel_top_fit} top]
    if {$count != 4} {
        error "the top level no longer has the line, divider or name the fit replaces"
    }
    append text $top
    spice::write_file $path $text
}

# closed loop from the preset, logic through d_cosim; the run halts once lock has been held for
# the window, or at the limit if lock never comes
proc closed_loop {name band code hold {top_file ""} {top zebel_top}} {
    global dir period vdd
    set library [cosim::build $dir $band $code]
    set limit [spice::env ZEBEL_LOOP_LIMIT 0.8e-6]
    set deck [file join $dir $name.sp]
    set body "* zebel closed loop\n[circuit $top_file $top]\n[cosim::instance $library $vdd]\n"
    append body ".tran [expr {$period / 100}] $limit 0 [expr {$period / 50}]\n"
    append body ".control\nset noaskquit\nset num_threads=1\n"
    append body "stop when v(m_lock) > [expr {$vdd / 2}]\nrun\n"
    append body "let now = time\[length(time) - 1\]\n"
    append body "if now < [expr {$limit * 0.999}]\n"
    append body "  let until = now + $hold\n  delete all\n  stop when time > \$&until\n  resume\nend\n"
    append body "let code = 0 * time\n"
    for {set k 1} {$k <= 63} {incr k} {
        append body "let code = code + ($vdd - v(l_th$k)) / $vdd\n"
    }
    append body "let supply = -(i(vdda) + i(vddd)) * $vdd\n"
    append body "wrdata [file join $dir $name.txt] v(tap0) v(tap8) v(vctrl) v(m_lock) code supply v(m_state1)\n"
    append body "quit\n.endc\n.end\n"
    spice::write_file $deck $body
    spice::run $deck [file join $dir $name.log] 1
}

# figures of a closed-loop run: the preset's error, lock, static error, settling, power, last code
proc loop_figures {name step hold} {
    global dir period vdd
    lassign [loop::read_table [file join $dir $name.txt] 7] time tap0 tap8 vctrl_wave lock code_wave supply state1
    set mid [expr {$vdd / 2}]
    set stop [lindex $time end]

    # the preset load puts the state in ACQUIRE with hold set, and the first update of the
    # integrator comes two logic cycles later, when the writer has cleared hold
    set load ""
    foreach t $time value $state1 {
        if {$value > $mid} {
            set load $t
            break
        }
    }
    if {$load eq ""} {
        error "the logic never entered acquisition from the preset"
    }
    set start [expr {$load + 2 * 8 * $period}]

    set pairs [loop::phase_errors [measure::crossings $time $tap0 $mid rise] [measure::crossings $time $tap8 $mid rise] $period [expr {$start - 8 * $period}]]
    set initial [loop::mean_error $pairs [expr {$start - 8 * $period}] $start]
    lassign [loop::held_high $time $lock $mid] lock_rise dropped
    set locked [expr {$lock_rise ne "" && !$dropped && $stop - $lock_rise >= 0.99 * $hold}]
    set window [expr {$lock_rise ne "" ? $lock_rise : $stop - $hold}]
    set static [loop::mean_error $pairs $window]
    set settling [loop::settling_time [lmap pair $pairs {list [lindex $pair 0] [expr {[lindex $pair 1] - $static}]}] $start $step]
    set power [loop::average $time $supply $window $stop]
    return [dict create initial $initial locked $locked lock_time [expr {$lock_rise eq "" ? "" : $lock_rise - $start}] \
        static $static settling $settling power $power final_code [expr {int(round([lindex $code_wave end]))}] \
        load $load stop $stop]
}

proc print_loop {prefix figures} {
    puts "${prefix}initial_error_ps = [format %.2f [expr {[dict get $figures initial] * 1e12}]]"
    puts "${prefix}locked = [dict get $figures locked]"
    if {[dict get $figures lock_time] ne ""} {
        puts "${prefix}lock_time_ns = [format %.1f [expr {[dict get $figures lock_time] * 1e9}]]"
    }
    puts "${prefix}settling_time_ns = [format %.1f [expr {[dict get $figures settling] * 1e9}]]"
    puts "${prefix}final_code = [dict get $figures final_code]"
    puts "${prefix}simulated_ns = [format %.1f [expr {[dict get $figures stop] * 1e9}]]"
}

# ten reference cycles a code on transistors alone, from a cold start in the first: the scan's
# reading checked at a sampled code, then the settled code and one on the other side of lock.
# Each code shows its error, the phase detector's decisions as the logic reads them on rising
# edges of clk_ctl, and the pattern; the settled code gives the static error and the power.
proc lock_cycles {band codes} {
    global dir period vdd
    set points {}
    foreach code $codes { lappend points $band $code }
    set hold 14
    set probes {v(d_late) v(d_clk_ctl) v(d_pat2) v(d_pat3) v(d_pat5) v(d_pat6) v(clk_in) i(vdda) i(vddd)}
    lassign [scan::run $dir cycles [scan_circuit] $points $period $vdd -options trtol=1 -hold $hold -cold 1 -probes $probes] \
        delays windows columns
    lassign $columns time tap0 tap4 tap8 late clk_ctl pat2 pat3 pat5 pat6 clk_in vdda_current vddd_current
    set mid [expr {$vdd / 2}]
    set pairs [loop::phase_errors [measure::crossings $time $tap0 $mid rise] [measure::crossings $time $tap8 $mid rise] $period [expr {3 * $period}]]
    set clocks [measure::crossings $time $clk_ctl $mid rise]
    set references [measure::crossings $time $clk_in $mid rise]
    set supply [lmap a $vdda_current b $vddd_current {expr {-($a + $b) * $vdd}}]
    set results {}
    set index 0
    foreach code $codes {
        # ten cycles after four to settle
        set from [expr {$index * $hold * $period + 4 * $period}]
        set to [expr {$from + 10 * $period}]
        set error [loop::mean_error $pairs $from $to]
        set decisions {}
        set valid 1
        foreach edge $clocks {
            if {$edge >= $from && $edge < $to} {
                lappend decisions [expr {[loop::value_at $time $late $edge] > $mid}]
                set bits [lmap wave [list $pat2 $pat3 $pat5 $pat6] {expr {[loop::value_at $time $wave $edge] > $mid}}]
                if {$bits ne {0 0 1 1}} {
                    set valid 0
                }
            }
        }
        set power [loop::average $time $supply $from $to]
        lappend results [dict create code $code error $error decisions $decisions valid $valid power $power delay [lindex $delays $index]]
        incr index
    }

    # reference edges per clk_ctl edge over the whole run
    set counts {}
    foreach first [lrange $clocks 0 end-1] second [lrange $clocks 1 end] {
        set count 0
        foreach edge $references {
            if {$edge >= $first && $edge < $second} {
                incr count
            }
        }
        lappend counts $count
    }
    return [list $results $counts]
}

set table [vctrl::table $dir $header $netlist [file join $dir kit.spice] $vdd]
puts "vctrl_fine0_v = [format %.4f [dict get $table 0]]"
puts "vctrl_fine63_v = [format %.4f [dict get $table 63]]"
lassign [choose_preset] band code step lock_code codes offsets divider
puts "preset_band = $band"
puts "preset_code = $code"
puts "lock_code = [format %.2f $lock_code]"
puts "ps_per_code = [format %.3f [expr {$step * 1e12}]]"
puts "divider_delay_ps = [format %.1f [expr {$divider * 1e12}]]"

# lock held for 32 reference cycles, four logic updates, before the run halts; the locked gear
# holds the code for thousands of updates, so a longer hold only repeats the same cycles
set hold [expr {32 * $period}]

if {$mode eq "loop-full"} {
    set started [clock seconds]
    closed_loop loop $band $code $hold
    set figures [loop_figures loop $step $hold]
    print_loop "" $figures
    puts "static_phase_error_ps = [format %.2f [expr {abs([dict get $figures static]) * 1e12}]]"
    puts "static_phase_error_signed_ps = [format %.2f [expr {[dict get $figures static] * 1e12}]]"
    puts "power_mw = [format %.3f [expr {[dict get $figures power] * 1e3}]]"
    puts "preset_load_ns = [format %.1f [expr {[dict get $figures load] * 1e9}]]"
    puts "closed_loop_wall_s = [expr {[clock seconds] - $started}]"
    exit 0
}

# settling run
set fitted [file join $dir top_fit.spice]
fit_blocks $fitted $table $codes $offsets $divider
closed_loop settle $band $code $hold $fitted zebel_top_fit
set figures [loop_figures settle $step $hold]
print_loop "settle_" $figures
puts "settle_static_error_ps = [format %.2f [expr {[dict get $figures static] * 1e12}]]"
set final [dict get $figures final_code]
if {$final <= 0 || $final >= 63} {
    error "the settling run ends at fine $final, at an end of band $band, where the fit no longer holds"
}

# codes of the transistor run: a scanned code for the scan's check, the settled code, and one on the
# other side of lock about 12 ps away
set away [expr {max(2, int(ceil(12e-12 / $step)))}]
set below [expr {max(0, $final - $away)}]
set above [expr {min(63, $final + $away)}]
set check ""
foreach scanned [lreverse $codes] {
    if {$scanned <= $below} {
        set check $scanned
        break
    }
}
if {$check eq ""} {
    set check [lindex $codes 0]
}
lassign [lock_cycles $band [list $check $final $above]] results counts
lassign $results at_check at_final at_above

set scan_reading [lindex $offsets [lsearch -exact $codes $check]]
set agreement [expr {abs([dict get $at_check delay] - $period - $scan_reading)}]
puts "scan_check_code = $check"
puts "scan_hold_difference_ps = [format %.2f [expr {$agreement * 1e12}]]"

set right 0
set judged 0
set signs {}
foreach result $results {
    set error [dict get $result error]
    set decisions [dict get $result decisions]
    puts "fine[dict get $result code]_error_ps = [format %.2f [expr {$error * 1e12}]]"
    puts "fine[dict get $result code]_late_decisions = [join $decisions ,]"
    if {![llength $decisions]} {
        error "no decision read at fine [dict get $result code]"
    }
    # a decision is judged where the error lies beyond the phase detector's offset budget
    if {abs($error) > 8e-12} {
        foreach decision $decisions {
            incr judged
            if {$decision == ($error > 0)} {
                incr right
            }
        }
        lappend signs [expr {$error > 0}]
    }
}
set count_right [expr {[llength $counts] > 0 && [lsort -unique $counts] eq {8}}]
set signs_shown [expr {0 in $signs && 1 in $signs}]
puts "divider_counts = [join $counts ,]"
puts "decisions_judged = $judged"
puts "decisions_right = $right"
puts "pattern_valid_at_lock = [dict get $at_final valid]"

set locked [expr {[dict get $figures locked] && $count_right && $judged > 0 && $right == $judged && $signs_shown
    && [dict get $at_final valid]}]
puts "locked = $locked"
puts "static_phase_error_ps = [format %.2f [expr {abs([dict get $at_final error]) * 1e12}]]"
puts "static_phase_error_signed_ps = [format %.2f [expr {[dict get $at_final error] * 1e12}]]"
puts "settling_time_ns = [format %.1f [expr {[dict get $figures settling] * 1e9}]]"
puts "power_mw = [format %.3f [expr {[dict get $at_final power] * 1e3}]]"
