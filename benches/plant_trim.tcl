source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib vctrl.tcl]
source [file join [file dirname [info script]] lib line_controls.tcl]
source [file join [file dirname [info script]] lib trim_points.tcl]

proc fail {message} {
    puts stderr "plant_trim: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER ZEBEL_PLANT_LINE} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set corner $env(SIGNOFF_CORNER)
set line_table [file normalize $env(ZEBEL_PLANT_LINE)]
set jobs [spice::env ZEBEL_PLANT_SLOTS 1]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "ZEBEL_PLANT_SLOTS must be a positive count, not '$jobs'"
}

set frequencies [spice::env ZEBEL_PLANT_FREQUENCIES {400 500 560}]
foreach freq $frequencies {
    if {$freq ni {400 500 560}} {
        fail "ZEBEL_PLANT_FREQUENCIES holds $freq, not one of 400, 500 and 560"
    }
}
set first_edge 0.2e-9
set ramp 50e-12
set string_settle 8e-9
# periods a trim is held, pulses read at its end, and periods over which ph8's swing is judged
set hold 5
set count 2
set judge 3

file mkdir $dir
set kit [file join $dir kit_cells.spice]
if {[catch {
    spice::write_file $kit [spice::kit_cells {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_1 \
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} ""]
} message]} {
    fail $message
}

# settings
if {[catch {trim::read_line $line_table} line_rows]} {
    fail $line_rows
}
set settings {}
foreach freq $frequencies {
    if {[catch {trim::lock_band $line_rows $freq} band]} {
        fail $band
    }
    lappend settings [list $freq 0 0] [list $freq $band 63]
}

# schedules
# Each hold starts 0.4 T before a rising edge of the clock source. The first trim of a transient
# also waits for the string to settle from the operating point.
proc hold_times {period segments} {
    global first_edge
    set count 0
    set times {}
    foreach periods $segments {
        set start [expr {$count ? $first_edge + ($count - 0.4) * $period : 0.0}]
        incr count $periods
        lappend times [list $start [expr {$first_edge + ($count - 0.4) * $period}]]
    }
    return $times
}


proc transient_lines {name freq band fine codes} {
    global dir vdd first_edge hold string_settle
    set period [expr {1e-6 / $freq}]
    set settle [expr {int(ceil($string_settle / $period))}]
    set segments [list [expr {$settle + $hold}] {*}[lrepeat [expr {[llength $codes] - 1}] $hold]]
    set times [hold_times $period $segments]
    set lines [list [format {alter @vclk[pulse] = [ 0 %g %g 30p 30p %g %g ]} $vdd $first_edge \
        [expr {$period / 2 - 30e-12}] $period]]
    foreach source {vmode vc0 vc1 vc2} level [band_levels $band] {
        lappend lines "alter @$source\[pwl\] = \[ 0 $level 1e-6 $level \]"
    }
    for {set k 1} {$k <= 63} {incr k} {
        set level [vctrl::th_level $k $fine $vdd]
        lappend lines "alter @vth$k\[pwl\] = \[ 0 $level 1e-6 $level \]"
    }
    for {set bit 0} {$bit <= 6} {incr bit} {
        set values [lmap code $codes {expr {(($code >> $bit) & 1) ? 0 : $vdd}}]
        lappend lines "alter @vtrim$bit\[pwl\] = [pwl_text $times $values]"
    }
    set step [expr {$period / 50}]
    lappend lines [format "tran %g %g 0 %g" $step [lindex $times end 1] $step] \
        "wrdata [file join $dir $name.txt] v(xline.ph0) v(xline.ph4) v(xline.ph8) v(tap8) v(clk_dcc)" "destroy all"
    return [list $lines $times]
}

# circuit
# The top level's clock path, bias, string and follower and the line with the line bench's loads.
# Every logic input comes through a kit inverter.
proc line_instance {} {
    return "xbias vdd 0 en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias
rmon8 ib_mon8 0 100k
xline vdd 0 ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8 mon8 zebel_line"
}

proc circuit {} {
    global env vdd kit
    set text "* zebel plant trim points\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $kit\n"
    append text "\nvdd vdd 0 $vdd\n"

    append text "\n* clock and corrector\n"
    append text "vclk clk_src 0 pulse(0 $vdd 0.2n 30p 30p 0.97n 2n)\n"
    append text "xcbuf clk_src 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4\n"
    set trims {}
    for {set bit 0} {$bit <= 6} {incr bit} {
        append text "vtrim$bit l_trim$bit 0 pwl(0 $vdd 1u $vdd)\n"
        append text "xitrim$bit l_trim$bit 0 0 vdd vdd trim$bit sky130_fd_sc_hd__inv_1\n"
        lappend trims trim$bit
    }
    append text "xdcc vdd 0 clk_in [join $trims { }] ib_dcc clk_dcc zebel_dcc\n"
    append text "xsplit vdd 0 clk_dcc ck ckb zebel_split\n"

    append text "\n* logic clock, phase detector and monitor\n"
    append text "xclkbuf clk_in 0 0 vdd vdd clk_div sky130_fd_sc_hd__clkbuf_1\n"
    append text "xdiv vdd 0 clk_div clk_ctl zebel_div8\n"
    append text "xbbpd vdd 0 pd0 pd8 clk_ctl late zebel_bbpd\n"
    append text "xblate late 0 0 vdd vdd d_late sky130_fd_sc_hd__buf_1\n"
    append text "xmon vdd 0 clk_ctl ib_mon clock_ok zebel_clk_monitor\n"
    append text "xbok clock_ok 0 0 vdd vdd d_clock_ok sky130_fd_sc_hd__buf_1\n"

    append text "\n* bias, string and follower\n"
    append text "xien 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1\n"
    set th {}
    for {set k 1} {$k <= 63} {incr k} {
        append text "vth$k l_th$k 0 pwl(0 $vdd 1u $vdd)\n"
        append text "xith$k l_th$k 0 0 vdd vdd th$k sky130_fd_sc_hd__inv_1\n"
        lappend th th$k
    }
    append text "xdac vdd 0 vhi vlo [join $th { }] vdac zebel_dac\n"
    append text "xsf vdd 0 vdac ib_sf vctrl zebel_sf\n"

    append text "\n* band\n"
    foreach name {mode c0 c1 c2} level [band_levels 0] {
        append text "v$name l_$name 0 pwl(0 $level 1u $level)\n"
        append text "xi$name l_$name 0 0 vdd vdd $name sky130_fd_sc_hd__inv_1\n"
    }

    append text "\n* line and its consumers\n"
    append text "[line_instance]\n"
    for {set k 0} {$k <= 8} {incr k} {
        append text "ctap$k tap$k 0 30f\n"
    }
    foreach node {mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 mon8} {
        append text "xload_$node $node 0 0 vdd vdd load_$node sky130_fd_sc_hd__inv_1\n"
    }
    append text "\n* wire loads, estimated as in the top level\n"
    append text "ccw_vctrl vctrl 0 20f\nccw_clk_ctl clk_ctl 0 15f\nccw_pd0 pd0 0 5f\nccw_pd8 pd8 0 5f\n"
    append text "\n.options method=trap klu bypass=1\n"
    return $text
}

# One deck a frequency, with both settings in both directions, each transient from the operating
# point at trim 64
set decks {}
set transients {}
foreach freq $frequencies {
    set control {}
    foreach setting $settings {
        lassign $setting f band fine
        if {$f != $freq} {
            continue
        }
        foreach direction {up down} {
            set name trim_${freq}_${band}_${fine}_$direction
            set codes [trim::codes $direction]
            lassign [transient_lines $name $freq $band $fine $codes] lines times
            lappend control {*}$lines
            lappend transients [list $name $freq $band $fine $direction $codes $times]
        }
    }
    set deck [file join $dir trim_$freq.sp]
    set lines [list ".control" "set noaskquit" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "set numdgt=12" {*}$control "rusage all" "echo deck done" "quit" ".endc" ".end"]
    spice::write_file $deck "[circuit]\n[join $lines \n]\n"
    lappend decks $deck
}

# Decks run side by side, at most jobs at once, one ngspice process each, in the bench folder so that
# files ngspice drops stay out of the project.
set cpu 0.0
set waiting $decks
set running {}
set ::env(OMP_NUM_THREADS) 1
while {[llength $waiting] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $waiting]} {
        set deck [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set log [file rootname $deck].log
        set mark $log.status
        file delete -force $mark
        exec sh -c {cd "$4" && sh -c "$5" sh ngspice -b "$1" > "$2" 2>&1; echo $? > "$3"} sh $deck $log $mark $dir [spice::slot_script] &
        lappend running $deck
    }
    after 2000
    set still {}
    foreach deck $running {
        set log [file rootname $deck].log
        set mark $log.status
        if {[file exists $mark] && [file size $mark] > 0} {
            set status [string trim [spice::read_file $mark]]
            if {[catch {spice::check $deck $log [expr {$status ne "0"}] 0} text]} {
                fail $text
            }
            if {[string first "deck done" $text] < 0} {
                fail "ngspice stopped before the end of $deck (see $log)"
            }
            if {[catch {spice::usage $log} usage]} {
                fail $usage
            }
            set cpu [expr {$cpu + [dict get $usage cpu]}]
            puts [format "plant_trim: %s took %.0f CPU s of analysis, %.0f s wall" [file tail [file rootname $deck]] \
                [dict get $usage cpu] [dict get $usage elapsed]]
        } else {
            lappend still $deck
        }
    }
    set running $still
}

# reading
proc read_waves {name} {
    global dir level
    set table [measure::read_table [file join $dir $name.txt]]
    set waves [dict create]
    foreach node {ph0 ph4 ph8} {
        lassign [measure::column $table "v(xline.$node)"] times values
        dict set waves $node [measure::crossings $times $values $level rise]
        if {$node eq "ph8"} {
            dict set waves times $times
            dict set waves ph8_wave $values
        }
    }
    foreach {key vector} {tap8 v(tap8) dcc v(clk_dcc)} {
        lassign [measure::column $table $vector] times values
        dict set waves ${key}_rise [measure::crossings $times $values $level rise]
        dict set waves ${key}_fall [measure::crossings $times $values $level fall]
    }
    return $waves
}

set results [dict create]
foreach transient $transients {
    lassign $transient name freq band fine direction codes times
    set period [expr {1e-6 / $freq}]
    if {[catch {
        set waves [read_waves $name]
        set readings {}
        foreach code $codes window $times {
            lassign $window start stop
            lappend readings [dict merge [trim::read_hold $waves $start $stop $period $vdd $count $judge] [dict create trim $code]]
        }
    } message]} {
        fail "$name: $message"
    }
    dict set results $freq,$band,$fine,$direction [trim::stop_at_dead $readings]
}

# change between the last two readings of every live hold after the first
set worst_delay 0.0
set worst_duty 0.0
dict for {key readings} $results {
    foreach reading [lrange $readings 1 end] {
        if {[dict get $reading live]} {
            set worst_delay [expr {max($worst_delay, abs([dict get $reading change_delay]))}]
            set worst_duty [expr {max($worst_duty, abs([dict get $reading change_duty]))}]
        }
    }
}
puts [format "last two readings of a held trim: delay within %.2f ps, tap8 duty within %.2f%%, with %d periods held" \
    [expr {$worst_delay * 1e12}] $worst_duty $hold]

# table
set rows {}
foreach setting $settings {
    lassign $setting freq band fine
    set up [dict get $results $freq,$band,$fine,up]
    set down [dict get $results $freq,$band,$fine,down]
    set first_up [lindex $up 0]
    set first_down [lindex $down 0]
    set points {}
    foreach reading [concat [lreverse [lrange $down 1 end]] $up] {
        dict with reading {
            if {[catch {trim::row $freq $band $fine $trim $dcc $delay $duty} row]} {
                fail $row
            }
            lappend rows $row
            lappend points [list $trim $duty $delay]
        }
    }
    set dead [lmap point $points {expr {[lindex $point 1] eq "dead" ? [lindex $point 0] : [continue]}}]
    set live [lsearch -all -inline -not -index 1 $points dead]
    set half [trim::half_duty_trim $points]
    set slope ""
    if {[llength $live] >= 2} {
        set slope [expr {[measure::slope [lmap point $live {lindex $point 0}] [lmap point $live {lindex $point 2}]] * 1e12}]
    }
    puts [format "%d MHz, band %d fine %d: dead trims %s; tap8 at 50%% at trim %s; delay %s ps a trim code; trim 64 read %s and %s on the two transients" \
        $freq $band $fine [expr {[llength $dead] ? [join $dead ,] : "none"}] \
        [expr {$half eq "" ? "none" : [format %.1f $half]}] [expr {$slope eq "" ? "none" : [format %.3f $slope]}] \
        [expr {[dict get $first_up live] ? [format "%.3f ps, %.2f%%" [expr {[dict get $first_up delay] * 1e12}] [dict get $first_up duty]] : "dead"}] \
        [expr {[dict get $first_down live] ? [format "%.3f ps, %.2f%%" [expr {[dict get $first_down delay] * 1e12}] [dict get $first_down duty]] : "dead"}]]
}

# commit of the circuit's blocks, marked where the working copy differs from it
set files {}
foreach block {zebel_dcc zebel_split zebel_line zebel_delay_cell zebel_tap_buffer zebel_bias zebel_dac zebel_sf
               zebel_bbpd zebel_div8 zebel_clk_monitor} {
    lappend files spice/$block.spice
}
if {[catch {exec git -C $root log -n 1 --format=%h -- {*}$files} commit] || $commit eq ""} {
    set commit "an unknown commit"
} elseif {[catch {exec git -C $root diff --quiet HEAD -- {*}$files}]} {
    set commit "commit $commit with local changes"
} else {
    set commit "commit $commit"
}
set source $line_table
if {[string first $root/ $line_table] == 0} {
    set source [string range $line_table [string length $root/] end]
}
set text "# generated by make plant-tables (benches/plant_trim.tcl) from the spice/ subcircuits [join [lrange [lmap file $files {file rootname [file tail $file]}] 0 end-1] {, }]\
and zebel_clk_monitor at $commit, $corner, lock bands from $source\n"
append text "# freq_mhz band fine trim dcc_pct delay_ps duty_pct\n"
append text "[join $rows \n]\n"
spice::write_file [file join $dir trim.txt] $text
puts [format "bench_cpu_s = %.0f" $cpu]
