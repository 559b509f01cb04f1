#!/usr/bin/env tclsh
# usage: tclsh benches/zebel_bench.tcl loop|loop-full [--behavioural]
# loop runs the two-run form: a settling run with the line and divider fitted to the corner's own
# transistor scans, then ten reference cycles a code on transistors alone, started in lock.
# loop-full runs the whole transistor closed loop from the same preset.
# Without signoff, the corner's models come from the kit and the run folder is build/<mode>/<corner>.

set root [file normalize [file join [file dirname [info script]] ..]]

# the model bench has a script of its own
if {[lindex $argv 0] eq "model"} {
    source [file join $root benches lib model_bench.tcl]
    if {[catch {model_bench::run [spice::env ZEBEL_MODEL_STAGE all]} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
    exit 0
}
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
# largest time step; ZEBEL_STEPS_PER_PERIOD=100 halves it, for the convergence check
set step_limit [expr {$period / [spice::env ZEBEL_STEPS_PER_PERIOD 50]}]
# periods each code of the code scan is held; the string's references take about ten periods to
# recover from a code step, and the reading window starts eight periods after it
set code_hold 12
# periods a part of a split scan holds the setting before its first, from a cold start
set lead 6
set dir [spice::env SIGNOFF_DIR [file join $root build $mode $corner]]
file mkdir $dir

set blocks {
    zebel_bias zebel_dcc zebel_split zebel_line zebel_dac zebel_sf zebel_bbpd zebel_div8
    zebel_fl_sampler zebel_dcc_sense zebel_strongarm zebel_tap_mux zebel_pi zebel_clk_monitor
}

# models and blocks: outside signoff, the corner's models come from the kit, and the blocks named
# in ZEBEL_BEHAVIOURAL (or all) from benches/behavioural, the rest from spice/
if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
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

# the line with its corrector, splitter, bias, string and follower, as in the top level, with one
# kit inverter standing in for each consumer of an auxiliary output; the band scan runs on it
proc line_circuit {} {
    global vdd
    set lines [list [supplies]]
    foreach name [concat en [scan::controls] trim0 trim1 trim2 trim3 trim4 trim5 trim6] {
        lappend lines "xi_$name l_$name vssa vssa vddd vddd $name sky130_fd_sc_hd__inv_1"
    }
    lappend lines {*}[lsearch -all -inline -regexp [scan::hold_outputs $vdd] {l_(en|trim)}]
    set th {}
    for {set k 1} {$k <= 63} {incr k} { lappend th th$k }
    lappend lines "xbias vdda vssa en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias" "rmon ib_mon vssa 100k" "rmon8 ib_mon8 vssa 100k"
    lappend lines "xdac vdda vssa vhi vlo [join $th " "] vdac zebel_dac" "xsf vdda vssa vdac ib_sf vctrl zebel_sf"
    lappend lines "xdcc vdda vssa clk_in trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_dcc clk_dcc zebel_dcc"
    lappend lines "xsplit vdda vssa clk_dcc ck ckb zebel_split"
    set aux {}
    foreach k {1 2 3 4 5 6 7 8} { lappend aux mux$k }
    foreach k {0 1 2 3 4 5 6 7} { lappend aux smp$k }
    lappend aux sense8 pd0 pd8 mon8
    lappend lines "xline vdda vssa ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 [join $aux " "] zebel_line"
    lappend lines [cosim::tap_loads] "cw_vctrl vctrl vssa 20f"
    foreach node $aux { lappend lines "xload_$node $node vssa vssa vddd vddd load_$node sky130_fd_sc_hd__inv_1" }
    return [join $lines "\n"]
}

# wall time of a part of the bench and the analysis CPU of each of its decks, for the log
proc report_time {part started names} {
    global dir
    set cpus {}
    foreach name $names {
        set usage [spice::usage [file join $dir $name.log]]
        lappend cpus "$name [format %.0f [dict get $usage cpu]] s over [dict get $usage points] points in\
            [format %.0f [dict get $usage elapsed]] s wall"
    }
    puts "time of the $part: [expr {([clock milliseconds] - $started) / 1000}] s wall; analysis CPU [join $cpus {, }]"
}

proc offsets {delays} {
    global period
    return [lmap delay $delays {expr {[scan::dead $delay] ? "dead" : $delay - $period}}]
}

# band where the search stops, the delay per code there, and the preset code 50 ps from lock.
# The band scan holds fine 63 on the line circuit at the default trtol and only proposes the band:
# the first live band that is late. The code scan runs on the top level at trtol 1, as the closed
# loop does (its logic devices set it), and where it finds the proposed band still early at fine 63
# it goes on to the next live band.
proc choose_preset {} {
    global dir period vdd
    set points {}
    for {set band 0} {$band < 16} {incr band} {
        lappend points $band 63
    }
    set started [clock milliseconds]
    lassign [scan::chunks $points 3 $::lead] parts leads
    set band_delays [lindex [scan::run_parts $dir bands [line_circuit] $parts $period $vdd -hold 6 \
        -step $::step_limit -leads $leads] 0]
    report_time "band scan" $started {bands_1 bands_2 bands_3}
    set top [offsets $band_delays]
    set live {}
    for {set band 0} {$band < 16} {incr band} {
        set offset [lindex $top $band]
        if {$offset eq "dead"} {
            puts "band $band at fine 63 is dead: no full ph0-to-ph8 edge pair in its window"
            continue
        }
        lappend live $band
        puts "band_${band}_fine63_offset_ps = [format %.2f [expr {$offset * 1e12}]]"
    }
    puts "dead_bands_fine63 = [expr {16 - [llength $live]}]"
    set found [scan::first_late $band_delays $period]
    if {$found < 0} {
        # the sequencer ends such a search in cal_fail, so the loop cannot lock; the other figures of
        # the bench need a lock point and are not printed
        puts "no live band reaches one period at fine 63, so the loop cannot lock at this corner"
        puts "locked = 0"
        exit 0
    }
    set below [lmap band $live {expr {$band < $found ? $band : [continue]}}]
    if {[llength $below] != $found} {
        # the band search ends in cal_fail on an invalid band after a valid early one; the preset
        # bypasses the search, so the bench goes on but says so
        puts "a dead band lies below band $found at fine 63, where the band search would end in cal_fail"
    }

    set codes {0 16 32 40 48 56 63}
    set lock ""
    for {set tries 0} {$lock eq "" && $tries < 2 && $found >= 0} {incr tries} {
        # The code scan stays in two parts. A third, led by fine 32, moved fine 16 by 0.12 ps, and the
        # fit passed that on as up to 3 ps at the lock point, which moved the settling figures.
        set parts {}
        foreach part [scan::outward $codes] {
            lappend parts [concat {*}[lmap code $part {list $found $code}]]
        }
        set started [clock milliseconds]
        lassign [scan::run_parts $dir codes$found [scan_circuit] $parts $period $vdd -options trtol=1 \
            -hold $::code_hold -step $::step_limit -probes {v(xtop.clk_div) v(xtop.clk_ctl)}] delays parts
        report_time "code scan of band $found" $started [list codes${found}_1 codes${found}_2]
        set read [dict create]
        foreach code [concat {*}[scan::outward $codes]] delay $delays {
            dict set read $code $delay
        }
        set offsets [offsets [lmap code $codes {dict get $read $code}]]
        if {"dead" in $offsets} {
            error "the code scan finds dead codes in band $found: $offsets"
        }
        foreach code $codes offset $offsets {
            puts "band_${found}_fine${code}_offset_ps = [format %.2f [expr {$offset * 1e12}]]"
        }
        set lock [loop::code_at $codes $offsets 0.0]
        if {$lock eq "" && [lindex $offsets end] < 0} {
            puts "band $found is early at fine 63 in the code scan"
            set found [scan::next_live $band_delays $found]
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

    # divider delay from clk_div to clk_ctl, rising edges, over both parts of the scan
    set mid [expr {$vdd / 2}]
    set delays {}
    foreach columns $parts {
        lassign $columns times
        set inputs [measure::crossings $times [lindex $columns 4] $mid rise]
        set outputs [measure::crossings $times [lindex $columns 5] $mid rise]
        if {[llength $outputs] < 2} {
            error "the divider gives fewer than two edges in a part of the code scan"
        }
        foreach edge [lrange $outputs 1 end] {
            set before ""
            foreach input $inputs {
                if {$input < $edge} {
                    set before $input
                }
            }
            lappend delays [expr {$edge - $before}]
        }
    }
    set divider [measure::mean $delays]
    return [list $found $preset $step $lock $codes $offsets $divider]
}

# behavioural line and divider fitted to the scan: eight equal cells whose delay follows vctrl
# through the scanned codes of the chosen band, and a divider with the transistor divider's delay
proc fit_blocks {path table codes delays divider} {
    global period vdd
    set mid [expr {$vdd / 2}]
    set pairs {}
    foreach code $codes delay $delays {
        lappend pairs [format %.6g [dict get $table $code]] [format %.6g [expr {$delay / 8}]]
    }
    # The ramp runs at (vdd/2)*100f/d towards a target that follows the input smoothly; a hard
    # threshold on the input put up to a time step of noise on every cell. The smooth target
    # starts the ramp a little early, which the check against the scan takes out.
    set text ".subckt zebel_line_fit_cell in out vctrl vssa\n"
    append text "bramp vssa ramp i = [expr {$mid * 100e-15}]/pwl(v(vctrl, vssa), [join $pairs ", "]) * tanh(($mid*(1 + tanh((v(in, vssa) - $mid)/0.1)) - v(ramp, vssa))/0.1)\n"
    append text "cramp ramp vssa 100f\nrleak ramp vssa 1g\n"
    append text "bout out vssa v = $mid*(1 + tanh((v(ramp, vssa) - $mid)/0.2))\n.ends zebel_line_fit_cell\n\n"
    append text ".subckt zebel_line_fit vdda vssa ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7\n"
    append text "+ tap8 mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8 mon8\n"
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
    lappend aux sense8 ph8 pd0 ph0 pd8 ph8 mon8 ph8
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

    # the top level with the fitted line and divider (zebel_top_fit), and with the fitted line and
    # the transistor divider (zebel_top_line_fit)
    global root
    foreach {name blocks} {zebel_top_fit {line div8} zebel_top_line_fit {line}} {
        set top [spice::read_file [file join $root spice zebel_top.spice]]
        set count 0
        incr count [regsub {\.subckt zebel_top } $top ".subckt $name " top]
        incr count [regsub {\.ends zebel_top} $top ".ends $name" top]
        incr count [regsub {\s(zebel_line)\n} $top " zebel_line_fit\n" top]
        if {"div8" in $blocks} {
            incr count [regsub {(xdiv [^\n]*) zebel_div8\n} $top "\\1 zebel_div8_fit\n" top]
        }
        if {$count != 2 + [llength $blocks]} {
            error "the top level no longer has the line, divider or name the fit replaces"
        }
        append text $top "\n"
    }
    spice::write_file $path $text
}

# ph0-to-ph8 delay of the fitted line alone at the vctrl of each scanned code, one transient
proc fit_check {fitted table codes name} {
    global dir period vdd
    set hold 6
    set control [list 0 [dict get $table [lindex $codes 0]]]
    set windows {}
    set time 0.0
    foreach code $codes {
        if {$time > 0} {
            lappend control [format %.6g $time] [lindex $control end] [format %.6g [expr {$time + 20e-12}]] [dict get $table $code]
        }
        set time [expr {$time + $hold * $period}]
        lappend windows [expr {$time - 4 * $period}] [expr {$time - 2 * $period}]
    }
    set half [expr {$period / 2 - 50e-12}]
    set aux {}
    foreach k {1 2 3 4 5 6 7 8} { lappend aux mux$k }
    foreach k {0 1 2 3 4 5 6 7} { lappend aux smp$k }
    lappend aux sense8 pd0 pd8 mon8
    set lines [list "* zebel fitted line check" ".include $fitted" \
        "vck ck 0 pulse(0 $vdd 100p 50p 50p $half $period)" "vctl vctrl 0 pwl([join $control " "])" \
        "xline 0 0 ck 0 vctrl 0 0 0 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 [join $aux " "] zebel_line_fit" \
        ".options method=trap trtol=1" ".tran [expr {$::step_limit / 2}] $time 0 $::step_limit" \
        ".control" "set noaskquit" "set num_threads=1" "run" "rusage all" \
        "wrdata [file join $dir $name.txt] v(tap0) v(tap4) v(tap8)" "quit" ".endc" ".end"]
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines "\n"]
    spice::run $deck [file join $dir $name.log]
    lassign [loop::read_table [file join $dir $name.txt] 3] times tap0 tap4 tap8
    set delays [scan::delays $times $tap0 $tap4 $tap8 $windows $period $vdd]
    if {"dead" in $delays} {
        error "the fitted line is dead at some code: $delays"
    }
    return $delays
}

# the fitted line and divider, their delays corrected twice against the scan; returns the worst
# difference that remains at a scanned code
proc fit {fitted table codes offsets divider} {
    global period
    set scanned [lmap offset $offsets {expr {$offset + $period}}]
    set delays $scanned
    for {set pass 1} {$pass <= 3} {incr pass} {
        fit_blocks $fitted $table $codes $delays $divider
        set got [fit_check $fitted $table $codes fit_check$pass]
        if {$pass < 3} {
            set delays [lmap delay $delays want $scanned value $got {expr {$delay * $want / $value}}]
        }
    }
    set worst 0.0
    foreach want $scanned value $got {
        set worst [expr {max($worst, abs($value - $want))}]
    }
    return $worst
}

# CTRL cleared and set again on the top level with the fitted line and the transistor divider; the
# deck is written, not run
set enable_stop 380e-9
proc enable_cycle_deck {top_file} {
    global dir period vdd step_limit enable_stop
    set library [cosim::build $dir 0 0 1 zebel_enable_logic]
    set deck [file join $dir enable.sp]
    set body "* zebel enable cycle\n[circuit $top_file zebel_top_line_fit]\n[cosim::instance $library $vdd]\n"
    append body ".tran [expr {$step_limit / 2}] $enable_stop 0 $step_limit\n"
    append body ".control\nset noaskquit\nset num_threads=1\nrun\nrusage all\n"
    append body "wrdata [file join $dir enable.txt] v(tap8) v(clk_in) v(d_clk_ctl) v(xtop.clock_ok) v(xtop.en)"
    append body " v(m_state3) v(m_state2) v(m_state1) v(m_state0)\nquit\n.endc\n.end\n"
    spice::write_file $deck $body
    return [list $deck [file join $dir enable.log] 0]
}

# the enable cycle's figures: clk_ctl keeps its count of eight reference cycles, clock_ok holds, the
# logic idles while disabled and restarts, and the line carries edges again
proc enable_cycle_figures {} {
    global dir period vdd enable_stop
    lassign [loop::read_table [file join $dir enable.txt] 9] time tap8 clk_in clk_ctl clock_ok en s3 s2 s1 s0
    set mid [expr {$vdd / 2}]
    set off [lindex [measure::crossings $time $en $mid fall] 0]
    set on [lindex [measure::crossings $time $en $mid rise] end]
    if {$off eq "" || $on eq "" || $on <= $off} {
        error "the enable cycle shows no fall and rise of the bias enable"
    }
    set counts [loop::divider_counts [measure::crossings $time $clk_ctl $mid rise] [measure::crossings $time $clk_in $mid rise]]
    set ok_drops [loop::drops_after_rise $time $clock_ok $mid]
    set states [lmap a $s3 b $s2 c $s1 d $s0 {expr {8 * ($a > $mid) + 4 * ($b > $mid) + 2 * ($c > $mid) + ($d > $mid)}}]
    set idle_at [expr {$off + 2 * 8 * $period}]
    set idle [expr {[lindex $states [lsearch -bisect -real $time $idle_at]] == 0}]
    set restart ""
    foreach t $time state $states {
        if {$t > $on && $state != 0} {
            set restart [expr {$t - $on}]
            break
        }
    }
    set after [expr {$on + 150e-9}]
    set edges 0
    foreach edge [measure::crossings $time $tap8 $mid rise] {
        if {$edge > $after} {
            incr edges
        }
    }
    set expected [expr {int(($enable_stop - $after) / $period) - 1}]
    set ok [expr {[llength $counts] > 8 && [lsort -unique $counts] eq {8} && !$ok_drops && $idle && $restart ne ""
        && $edges >= $expected}]
    puts "enable_off_ns = [format %.1f [expr {$off * 1e9}]]"
    puts "enable_on_ns = [format %.1f [expr {$on * 1e9}]]"
    puts "enable_divider_counts = [join [lsort -unique $counts] ,]"
    puts "enable_clock_ok_drops = $ok_drops"
    puts "enable_idle_while_off = $idle"
    puts "enable_restart_ns = [expr {$restart eq "" ? "none" : [format %.1f [expr {$restart * 1e9}]]}]"
    puts "enable_tap8_edges_after = $edges of $expected"
    puts "enable_cycle_ok = $ok"
}

# The loop's own path for the settling run: the fitted line and divider, the transistor phase
# detector, sampler, string, follower and bias, and the logic's nets as in the top level. The
# corrector, splitter, sense, comparator, monitor, multiplexers and interpolator carry no signal
# into the loop from a preset, so they are left out, and the line takes clk_in as its input.
proc settle_circuit {fitted} {
    global vdd
    set lines [list [supplies] ".include $fitted"]
    # only the bias enable and the fine code reach this circuit; the fitted line ignores the band
    foreach name $cosim::outputs {
        if {$name eq "en" || [string match th* $name]} {
            lappend lines "xi_$name l_$name vssa vssa vddd vddd $name sky130_fd_sc_hd__inv_1"
        }
    }
    set th {}
    for {set k 1} {$k <= 63} {incr k} { lappend th th$k }
    lappend lines "xbias vdda vssa en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias" "rmon ib_mon vssa 100k" "rmon8 ib_mon8 vssa 100k" \
        "xdcc_load ib_dcc ib_dcc vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1"
    lappend lines "xdac vdda vssa vhi vlo [join $th " "] vdac zebel_dac" "xsf vdda vssa vdac ib_sf vctrl zebel_sf"
    lappend lines "cw_vctrl vctrl vssa 20f"
    set aux {}
    foreach k {1 2 3 4 5 6 7 8} { lappend aux mux$k }
    foreach k {0 1 2 3 4 5 6 7} { lappend aux smp$k }
    lappend aux sense8 pd0 pd8 mon8
    lappend lines "xline vdda vssa clk_in 0 vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 [join $aux " "] zebel_line_fit"
    lappend lines [cosim::tap_loads]
    lappend lines "xclkbuf clk_in vssa vssa vdda vdda clk_div sky130_fd_sc_hd__clkbuf_1" "xdiv vdda vssa clk_div clk_ctl zebel_div8_fit"
    lappend lines "xbbpd vdda vssa pd0 pd8 clk_ctl late zebel_bbpd" "cw_pd0 pd0 vssa 5f" "cw_pd8 pd8 vssa 5f"
    lappend lines "xsmp vdda vssa smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 clk_ctl pat1 pat2 pat3 pat4 pat5 pat6 pat7 zebel_fl_sampler"
    foreach name {clk_ctl late pat1 pat2 pat3 pat4 pat5 pat6 pat7} {
        lappend lines "xb_d_$name $name vssa vssa vddd vddd d_$name sky130_fd_sc_hd__buf_1"
    }
    lappend lines "vcmp d_cmp_high 0 0" "vclock_ok d_clock_ok 0 $vdd" "vline_ok d_line_ok 0 $vdd"
    return [join $lines "\n"]
}

# closed loop from the preset, logic through d_cosim; the run halts once lock has been held for
# the window, or at the limit if lock never comes. The deck is written, not run.
proc closed_loop {name band code hold {deck_circuit ""}} {
    global dir period vdd
    set library [cosim::build $dir $band $code]
    set limit [spice::env ZEBEL_LOOP_LIMIT 0.8e-6]
    set deck [file join $dir $name.sp]
    if {$deck_circuit eq ""} {
        set deck_circuit [circuit]
    }
    set body "* zebel closed loop\n$deck_circuit\n[cosim::instance $library $vdd]\n"
    global step_limit
    append body ".tran [expr {$step_limit / 2}] $limit 0 $step_limit\n"
    set saved {v(tap0) v(tap8) v(vctrl) v(m_lock) v(m_state1) i(vdda) i(vddd)}
    for {set k 1} {$k <= 63} {incr k} {
        lappend saved v(l_th$k)
    }
    append body ".save [join $saved " "]\n"
    append body ".control\nset noaskquit\nset num_threads=1\n"
    append body "stop when v(m_lock) > [expr {$vdd / 2}]\nrun\n"
    append body "let now = time\[length(time) - 1\]\n"
    append body "if now < [expr {$limit * 0.999}]\n"
    append body "  let until = now + $hold\n  delete all\n  stop when time > \$&until\n  resume\nend\n"
    append body "rusage all\nlet code = 0 * time\n"
    for {set k 1} {$k <= 63} {incr k} {
        append body "let code = code + ($vdd - v(l_th$k)) / $vdd\n"
    }
    append body "let supply = -(i(vdda) + i(vddd)) * $vdd\n"
    append body "wrdata [file join $dir $name.txt] v(tap0) v(tap8) v(vctrl) v(m_lock) code supply v(m_state1)\n"
    append body "quit\n.endc\n.end\n"
    spice::write_file $deck $body
    return [list $deck [file join $dir $name.log] 1]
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

# Reference cycles on transistors alone, from a cold start in the first code: four to settle and
# ten to read the error at each code. A decision reaches the logic on a rising edge of clk_ctl from
# the reference edge before the falling edge half a logic cycle earlier, so decisions are read from
# nine reference cycles after a change, on the one or two rising edges left. The first code is a scanned one, which checks the scan's reading; the
# others are the two codes about the scan's lock point and one on the late side. Each code shows
# its error, the phase detector's decisions as the logic reads them on rising edges of clk_ctl,
# the pattern and the supply power.
set cycles_hold 18

# The codes run as two decks side by side. The second starts cold in the last code of the first,
# held for a lead that keeps each code's place in the logic cycle of eight reference cycles as in
# one deck, so the decisions fall on the same edges.
proc lock_cycles_decks {band codes} {
    global dir period vdd cycles_hold
    set probes {v(d_late) v(d_clk_ctl) v(d_pat2) v(d_pat3) v(d_pat5) v(d_pat6) v(clk_in) i(vdda) i(vddd)}
    set split [expr {([llength $codes] + 1) / 2}]
    set lead [loop::aligned_lead [expr {$split * $cycles_hold}] 8 4]
    set jobs {}
    foreach name {cycles_1 cycles_2} part [list [lrange $codes 0 [expr {$split - 1}]] [lrange $codes [expr {$split - 1}] end]] \
            start [list {-cold 1} [list -lead $lead]] {
        set points {}
        foreach code $part { lappend points $band $code }
        set job [scan::write $dir $name [scan_circuit] $points $period $vdd -options trtol=1 -hold $cycles_hold \
            -step $::step_limit -probes $probes {*}$start]
        dict set job codes [expr {$name eq "cycles_1" ? $part : [lrange $part 1 end]}]
        dict set job lead [expr {$name eq "cycles_1" ? 0 : $lead}]
        lappend jobs $job
    }
    return $jobs
}

proc lock_cycles_read {job} {
    global period vdd cycles_hold
    set codes [dict get $job codes]
    set lead [dict get $job lead]
    lassign [scan::read $job] delays windows columns
    lassign $columns time tap0 tap4 tap8 late clk_ctl pat2 pat3 pat5 pat6 clk_in vdda_current vddd_current
    set mid [expr {$vdd / 2}]
    set pairs [loop::phase_errors [measure::crossings $time $tap0 $mid rise] [measure::crossings $time $tap8 $mid rise] $period [expr {3 * $period}]]
    set clocks [measure::crossings $time $clk_ctl $mid rise]
    set references [measure::crossings $time $clk_in $mid rise]
    set supply [lmap a $vdda_current b $vddd_current {expr {-($a + $b) * $vdd}}]
    set results [dict create]
    set index 0
    foreach code $codes {
        set from [expr {($lead + $index * $cycles_hold + 4) * $period}]
        set to [expr {$from + 10 * $period}]
        set decided [expr {($lead + $index * $cycles_hold + 9) * $period}]
        set changed [expr {($lead + ($index + 1) * $cycles_hold) * $period}]
        set decisions {}
        set valid 1
        foreach edge $clocks {
            if {$edge >= $decided && $edge < $changed} {
                lappend decisions [expr {[loop::value_at $time $late $edge] > $mid}]
                set bits [lmap wave [list $pat2 $pat3 $pat5 $pat6] {expr {[loop::value_at $time $wave $edge] > $mid}}]
                if {$bits ne {0 0 1 1}} {
                    set valid 0
                }
            }
        }
        dict set results $code [dict create error [loop::mean_error $pairs $from $to] decisions $decisions valid $valid \
            power [loop::average $time $supply $from $to] delay [lindex $delays $index]]
        incr index
    }

    set counts [loop::divider_counts $clocks $references]
    return [list $results $counts]
}

set bench_started [clock milliseconds]
set table [vctrl::table $dir $header $netlist [file join $dir kit.spice] $vdd]
puts "vctrl_fine0_v = [format %.4f [dict get $table 0]]"
puts "vctrl_fine63_v = [format %.4f [dict get $table 63]]"
lassign [choose_preset] band code step lock_code codes offsets divider
set preset_code $code
puts "preset_band = $band"
puts "preset_code = $code"
puts "lock_code = [format %.2f $lock_code]"
puts "ps_per_code = [format %.3f [expr {$step * 1e12}]]"
puts "divider_delay_ps = [format %.1f [expr {$divider * 1e12}]]"

# lock held for 16 reference cycles, two logic updates, before the run halts; the locked gear
# holds the code for thousands of updates, so a longer hold only repeats the same cycles
set hold [expr {16 * $period}]

if {$mode eq "loop-full"} {
    set started [clock seconds]
    spice::run {*}[closed_loop loop $band $code $hold]
    set figures [loop_figures loop $step $hold]
    print_loop "" $figures
    puts "static_phase_error_ps = [format %.2f [expr {abs([dict get $figures static]) * 1e12}]]"
    puts "static_phase_error_signed_ps = [format %.2f [expr {[dict get $figures static] * 1e12}]]"
    puts "power_mw = [format %.3f [expr {[dict get $figures power] * 1e3}]]"
    puts "preset_load_ns = [format %.1f [expr {[dict get $figures load] * 1e9}]]"
    puts "closed_loop_wall_s = [expr {[clock seconds] - $started}]"
    report_time "closed loop" [expr {$started * 1000}] loop
    exit 0
}

# codes of the transistor run: a scanned code at least 12 ps early, the two codes about the
# scan's lock point and one on each side of them, and a code about 12 ps late, or fine 63 where the
# band ends sooner
set away [expr {max(2, int(ceil(12e-12 / $step)))}]
set low [expr {int(floor($lock_code))}]
set high [expr {min(63, $low + 1)}]
# the code checked against the scan is one the scan stepped to, never the first of a part, which the
# scan reads as if held from a cold start
set firsts [lmap part [scan::outward $codes] {lindex $part 0}]
set check [lindex $codes 0]
foreach scanned $codes {
    if {$scanned <= $low - $away && $scanned ni $firsts} {
        set check $scanned
    }
}
set late_code [expr {min(63, $high + $away)}]
# the settling run's line is fitted to a few ps, so it may hold lock a code either side of the
# transistor lock point
set cycle_codes [lsort -integer -unique [list $check [expr {max(0, $low - 1)}] $low $high [expr {min(63, $high + 1)}] $late_code]]
if {[lindex $cycle_codes 0] != $check} {
    error "the scanned code $check is not the first of the transistor run's codes $cycle_codes"
}

# settling run on the fitted line and divider, beside the transistor run
set fitted [file join $dir top_fit.spice]
set started [clock milliseconds]
set residual [fit $fitted $table $codes $offsets $divider]
report_time fit $started {fit_check1 fit_check2 fit_check3}
puts "fit_residual_ps = [format %.2f [expr {$residual * 1e12}]]"
set cycles_jobs [lock_cycles_decks $band $cycle_codes]
set jobs [list [closed_loop settle $band $code $hold [settle_circuit $fitted]]]
foreach job $cycles_jobs {
    lappend jobs [list [dict get $job deck] [dict get $job log] 0]
}
# the enable cycle costs about 25 CPU minutes, so it runs only when ZEBEL_ENABLE_CYCLE is 1
# (make enable-cycle), outside CI
set enable_case [expr {[spice::env ZEBEL_ENABLE_CYCLE 0] eq "1"}]
if {$enable_case} {
    lappend jobs [enable_cycle_deck $fitted]
}
set started [clock milliseconds]
spice::run_parallel $jobs
report_time "settling and transistor runs" $started [concat settle cycles_1 cycles_2 [expr {$enable_case ? "enable" : ""}]]
if {$enable_case} {
    enable_cycle_figures
}

set figures [loop_figures settle $step $hold]
print_loop "settle_" $figures
puts "settle_static_error_ps = [format %.2f [expr {[dict get $figures static] * 1e12}]]"
set final [dict get $figures final_code]

set results [dict create]
set counts {}
foreach job $cycles_jobs {
    lassign [lock_cycles_read $job] part part_counts
    set results [dict merge $results $part]
    lappend counts {*}$part_counts
}
set scan_reading [lindex $offsets [lsearch -exact $codes $check]]
if {[scan::dead [dict get $results $check delay]]} {
    error "the transistor run finds fine $check dead, which the scan read at [format %.2f [expr {$scan_reading * 1e12}]] ps"
}
set agreement [expr {abs([dict get $results $check delay] - $period - $scan_reading)}]
puts "scan_check_code = $check"
puts "scan_hold_difference_ps = [format %.2f [expr {$agreement * 1e12}]]"

set right 0
set judged 0
set signs {}
foreach code $cycle_codes {
    set result [dict get $results $code]
    set error [dict get $result error]
    set decisions [dict get $result decisions]
    puts "fine${code}_error_ps = [format %.2f [expr {$error * 1e12}]]"
    puts "fine${code}_late_decisions = [join $decisions ,]"
    if {![llength $decisions]} {
        error "no decision read at fine $code"
    }
    # a decision is judged where the error lies beyond 4 ps, four times the phase detector's
    # offset with nominal devices at every corner (bbpd bench)
    if {abs($error) > 4e-12} {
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

# the settling run must hold lock at one of the codes about the transistor lock point
if {![dict exists $results $final] || $final == $check || ($final == $late_code && $late_code > $high + 1)} {
    puts "the settling run holds fine $final, outside fine [expr {$low - 1}] to [expr {$high + 1}] about the transistor lock point"
    set at_final ""
} else {
    set at_final [dict get $results $final]
    puts "pattern_valid_at_lock = [dict get $at_final valid]"
}
set locked [expr {[dict get $figures locked] && $count_right && $judged > 0 && $right == $judged && $signs_shown
    && $at_final ne "" && [dict get $at_final valid]}]
puts "locked = $locked"
if {$at_final ne ""} {
    puts "static_phase_error_ps = [format %.2f [expr {abs([dict get $at_final error]) * 1e12}]]"
    puts "static_phase_error_signed_ps = [format %.2f [expr {[dict get $at_final error] * 1e12}]]"
    puts "power_mw = [format %.3f [expr {[dict get $at_final power] * 1e3}]]"
}
puts "settling_time_ns = [format %.1f [expr {[dict get $figures settling] * 1e9}]]"

spice::write_file [file join $dir model_plant.txt] [loop::plant_text $corner $period $band $preset_code $lock_code $step $codes \
    $offsets [dict get $figures settling]]

# the model's settling from the same preset on the same scan, against the settling run's
cd $root
if {[catch {exec python3 -m model.settle $dir 2>@1} output]} {
    error "model.settle failed: $output"
}
puts $output
puts "time of the bench: [expr {([clock milliseconds] - $bench_started) / 1000}] s wall"
