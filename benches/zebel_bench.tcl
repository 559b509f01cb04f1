#!/usr/bin/env tclsh
# usage: tclsh benches/zebel_bench.tcl loop [--behavioural]
# Without signoff, the corner defaults to tt_025C_1v80 and the run folder to build/loop/<corner>.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib loop_measure.tcl]
source [file join $root benches lib cosim.tcl]
source [file join $root benches lib vctrl.tcl]

set mode [lindex $argv 0]
if {$mode ne "loop"} {
    puts stderr "usage: zebel_bench.tcl loop \[--behavioural\]"
    exit 2
}

set corner [spice::env SIGNOFF_CORNER tt_025C_1v80]
set vdd [spice::env SIGNOFF_VDD 1.8]
set fin_mhz [spice::env SIGNOFF_FIN_MHZ 500]
set period [expr {1e-6 / $fin_mhz}]
set dir [spice::env SIGNOFF_DIR [file join $root build loop $corner]]
file mkdir $dir

set blocks {
    zebel_bias zebel_dcc zebel_split zebel_line zebel_dac zebel_sf zebel_bbpd zebel_div8
    zebel_fl_sampler zebel_dcc_sense zebel_strongarm zebel_tap_mux zebel_pi zebel_clk_monitor
}

# models and blocks: outside signoff, the blocks named in ZEBEL_BEHAVIOURAL (or all) come from
# benches/behavioural and the rest from spice/, with the kit's typical models
set behavioural [split [spice::env ZEBEL_BEHAVIOURAL none] ", "]
if {"--behavioural" in $argv || $behavioural ne "none"} {
    if {"--behavioural" in $argv} {
        set behavioural $blocks
    }
    set pdk [spice::env PDK_ROOT /opt/pdk]
    set header [file join $dir header.spice]
    spice::write_file $header ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=$vdd\n.temp 25\n"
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
}
set have [spice::read_file $netlist]
foreach block $blocks {
    if {$block ni [spice::defined $have]} {
        error "block $block is missing from $netlist"
    }
}
set top [spice::read_file [file join $root spice zebel_top.spice]]
spice::write_file [file join $dir kit.spice] [spice::kit_cells [spice::kit_used $top $have sky130_fd_sc_hd__clkbuf_4] $have]

# the whole top level with its boundary loads
proc circuit {} {
    global root
    return [join [list \
        [supplies] \
        ".include [file join $root spice zebel_top.spice]" \
        "xtop vdda vddd vssa clk_in [cosim::top_logic_ports] tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_pi vctrl zebel_top" \
        [cosim::tap_loads] \
        "cload_pi clk_pi 0 50f" \
    ] "\n"]
}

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

# ph0 to ph8 delay less one period, for each window of a schedule of (band vctrl) points; the line
# starts in band 8 because a cold line in a slow band with the secondary inputs in can stay dead
proc line_scan {name points {options ""}} {
    global dir period vdd
    set hold 6
    set lines [list "* zebel line scan" [supplies]]
    if {$options ne ""} {
        lappend lines ".options $options"
    }
    set bits {mode c2 c1 c0}
    set changes [dict create]
    foreach bit $bits { dict set changes $bit [list 0 [expr {$bit eq "mode" ? $vdd : 0}]] }
    set control [list 0 [lindex $points 1]]
    set time [expr {2 * $period}]
    set windows {}
    foreach {band vctrl} $points {
        foreach bit $bits weight {8 4 2 1} {
            dict lappend changes $bit $time [expr {(($band / $weight) % 2) * $vdd}]
        }
        lappend control $time $vctrl
        set time [expr {$time + $hold * $period}]
        lappend windows [expr {$time - 2 * $period}] $time
    }
    foreach bit $bits {
        # the top level inverts each logic input once more
        set inverse {}
        foreach {at value} [dict get $changes $bit] { lappend inverse $at [expr {$vdd - $value}] }
        lappend lines [cosim::pwl $bit l_$bit $inverse]
        lappend lines "xi$bit l_$bit vssa vssa vddd vddd $bit sky130_fd_sc_hd__inv_1"
    }
    lappend lines [cosim::pwl ctrl vctrl $control]
    set trim {}
    foreach bit {0 1 2 3 4 5} { lappend lines "xit$bit vddd vssa vssa vddd vddd trim$bit sky130_fd_sc_hd__inv_1" }
    lappend lines "xit6 0 vssa vssa vddd vddd trim6 sky130_fd_sc_hd__inv_1"
    lappend lines "xien 0 vssa vssa vddd vddd en sky130_fd_sc_hd__inv_1"
    lappend lines "xbias vdda vssa en ib_sf ib_dcc ib_mon vhi vlo zebel_bias"
    lappend lines "rsf ib_sf vssa 10k" "rmon ib_mon vssa 100k"
    lappend lines "xdcc vdda vssa clk_in trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_dcc clk_dcc zebel_dcc"
    lappend lines "xsplit vdda vssa clk_dcc ck ckb zebel_split"
    set aux {}
    foreach k {1 2 3 4 5 6 7 8} { lappend aux mux$k }
    foreach k {0 1 2 3 4 5 6 7} { lappend aux smp$k }
    lappend aux sense8 pd0 pd8
    lappend lines "xline vdda vssa ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 [join $aux " "] zebel_line"
    lappend lines [cosim::tap_loads]
    # each consumer's input stands in as one kit inverter
    foreach node $aux { lappend lines "xload_$node $node vssa vssa vddd vddd load_$node sky130_fd_sc_hd__inv_1" }
    # two more periods, so the last window's edges reach ph8
    lappend lines ".tran [expr {$period / 100}] [expr {$time + 2 * $period}] 0 [expr {$period / 50}]"
    lappend lines ".control" "set noaskquit" "set num_threads=1" "run" "wrdata [file join $dir $name.txt] v(tap0) v(tap4) v(tap8)" "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines "\n"]
    spice::run $deck [file join $dir $name.log]
    lassign [loop::read_table [file join $dir $name.txt] 3] times tap0 tap4 tap8
    set mid [expr {$vdd / 2}]
    set edges {}
    foreach wave [list $tap0 $tap4 $tap8] {
        lappend edges [measure::crossings $times $wave $mid rise]
    }
    # a window whose edges die in the line gives no figure
    set offsets {}
    foreach {from to} $windows {
        if {[catch {loop::chain_delay {*}$edges $from $to} delay]} {
            lappend offsets ""
        } else {
            lappend offsets [expr {$delay - $period}]
        }
    }
    return $offsets
}

# the band where the search stops (first band whose fine 63 reaches a period), the delay per code
# there, and the code that puts ph8 50 ps off
proc choose_preset {table} {
    global period
    set points {}
    for {set band 0} {$band < 16} {incr band} {
        lappend points $band [dict get $table 63]
    }
    set top [line_scan bands $points]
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
    # The band scan runs at trtol 7 and only proposes the band. Where the code scan, at trtol 1 as
    # in the closed loop (whose logic devices set it), finds that band still early at fine 63, the
    # next band is scanned, as the band search would go on to it.
    set codes {0 8 16 24 32 40 48 56 63}
    set lock ""
    for {set tries 0} {$lock eq "" && $tries < 2 && $found < 16} {incr tries} {
        set points {}
        foreach code $codes { lappend points $found [dict get $table $code] }
        set offsets [line_scan codes$found $points trtol=1]
        if {"" in $offsets} {
            error "the line drops edges in band $found: $offsets"
        }
        foreach code $codes offset $offsets {
            puts "band_${found}_fine${code}_offset_ps = [format %.2f [expr {$offset * 1e12}]]"
        }

        # lock code, preset code 50 ps early (or late where the band cannot reach 50 ps early)
        # and the step at the lock, each read from the scan between its sampled codes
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
    return [list $found $preset $step $lock]
}

# closed loop from the preset, logic through d_cosim; the run halts once lock has been held for
# the window, or at the limit if lock never comes
proc closed_loop {band code hold} {
    global dir period vdd
    set library [cosim::build $dir $band $code]
    set limit [spice::env ZEBEL_LOOP_LIMIT 0.8e-6]
    set deck [file join $dir loop.sp]
    set body "* zebel closed loop\n[circuit]\n[cosim::instance $library $vdd]\n"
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
    append body "wrdata [file join $dir loop.txt] v(tap0) v(tap8) v(vctrl) v(m_lock) code supply v(m_state1)\n"
    append body "quit\n.endc\n.end\n"
    spice::write_file $deck $body
    spice::run $deck [file join $dir loop.log] 1
}

set table [vctrl::table $dir $header $netlist [file join $dir kit.spice] $vdd]
puts "vctrl_fine0_v = [format %.4f [dict get $table 0]]"
puts "vctrl_fine63_v = [format %.4f [dict get $table 63]]"
lassign [choose_preset $table] band code step lock_code
puts "preset_band = $band"
puts "preset_code = $code"
puts "lock_code = [format %.2f $lock_code]"
puts "ps_per_code = [format %.3f [expr {$step * 1e12}]]"

# lock held for 32 reference cycles, four logic updates, before the run halts; the locked gear
# holds the code for thousands of updates, so a longer hold only repeats the same cycles
set hold [expr {32 * $period}]
closed_loop $band $code $hold
lassign [loop::read_table [file join $dir loop.txt] 7] time tap0 tap8 vctrl_wave lock code_wave supply state1
set mid [expr {$vdd / 2}]
set stop [lindex $time end]

# the preset load puts the state in ACQUIRE with hold set, and the first update of the integrator
# comes two logic cycles later, when the writer has cleared hold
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

# the preset's error is the mean over the logic cycle before the first update
set pairs [loop::phase_errors [measure::crossings $time $tap0 $mid rise] [measure::crossings $time $tap8 $mid rise] $period [expr {$start - 8 * $period}]]
set initial [loop::mean_error $pairs [expr {$start - 8 * $period}] $start]
lassign [loop::held_high $time $lock $mid] lock_rise dropped
set locked [expr {$lock_rise ne "" && !$dropped && $stop - $lock_rise >= 0.99 * $hold}]
set window [expr {$lock_rise ne "" ? $lock_rise : $stop - $hold}]
set static [loop::mean_error $pairs $window]
set settling [loop::settling_time [lmap pair $pairs {list [lindex $pair 0] [expr {[lindex $pair 1] - $static}]}] $start $step]
set power [loop::average $time $supply $window $stop]

puts "initial_error_ps = [format %.2f [expr {$initial * 1e12}]]"
puts "locked = $locked"
if {$lock_rise ne ""} {
    puts "lock_time_ns = [format %.1f [expr {($lock_rise - $start) * 1e9}]]"
}
puts "static_phase_error_ps = [format %.2f [expr {abs($static) * 1e12}]]"
puts "static_phase_error_signed_ps = [format %.2f [expr {$static * 1e12}]]"
puts "settling_time_ns = [format %.1f [expr {$settling * 1e9}]]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "final_code = [format %.0f [lindex $code_wave end]]"
puts "preset_load_ns = [format %.1f [expr {$load * 1e9}]]"
puts "simulated_ns = [format %.1f [expr {$stop * 1e9}]]"
