source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib vctrl.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "line: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
set period 2e-9
set fine_codes {0 8 63}

# A setting is held for hold periods and read on the edge that the second ck edge after the switch
# sends down the line. The first edge reads up to 35 ps long at ss_125C_1v71, because the edge before
# it left the cells at a shorter interval. The switch comes about 0.8 ns before a ck edge, so a slow
# band at ss (3.5 ns from ph0 to ph8) ends within the setting.
set hold 5.0
set guard 0.2e-9
set warm 0.6e-9
set ramp 50e-12

proc fail {message} {
    puts stderr "line: $message"
    exit 1
}

proc clock_pulse {frequency} {
    global vdd
    set period [expr {1.0 / $frequency}]
    return [format {[ 0 %g 0.2n 30p 30p %g %g ]} $vdd [expr {$period / 2 - 30e-12}] $period]
}

# Every transient starts in band 8 (secondary inputs out, no coarse load), where the line carries edges
# from the first cycle, and reaches its first setting after one and a half cycles, as a running line
# moves between bands. A line started cold in a slow band at ss can lose its first pulses for good.
proc first_switch {frequency} {
    global warm
    return [expr {$warm + 1.5 / $frequency}]
}

proc window_start {frequency index} {
    global hold
    return [expr {[first_switch $frequency] + $index * $hold / $frequency}]
}

# pwl text for a source that starts at first and takes each of values in turn, one a setting
proc pwl {frequency first values} {
    global ramp
    set points [list 0 $first]
    set previous $first
    set index 0
    foreach value $values {
        set start [window_start $frequency $index]
        lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $ramp}]] $value
        set previous $value
        incr index
    }
    return "\[ [join $points { }] \]"
}

# source levels of band b; vmode and vc0..vc2 drive the kit inverters, so they carry the complement
proc band_levels {band} {
    global vdd
    set mode [expr {$band / 8}]
    set coarse [expr {$band % 8}]
    set levels [list [expr {$vdd * (1 - $mode)}]]
    foreach bit {0 1 2} {
        lappend levels [expr {$vdd * (1 - (($coarse >> $bit) & 1))}]
    }
    return $levels
}

# vctrl of a code, linear between the string's ends; code may be a shell variable
proc code_lines {code} {
    global vfine0 vfine63
    return [list "let vq = $vfine0 + $code * ([expr {$vfine63 - $vfine0}]) / 63" "alter vctl dc = \$&vq"]
}

# alter lines for a transient at one fine code through a schedule of bands; a band may be given as
# four source levels, and code may be a shell variable
proc schedule_lines {frequency bands code {first 8}} {
    set columns {{} {} {} {}}
    foreach band $bands {
        set levels [expr {[llength $band] == 4 ? $band : [band_levels $band]}]
        for {set k 0} {$k < 4} {incr k} {
            lset columns $k [concat [lindex $columns $k] [list [lindex $levels $k]]]
        }
    }
    set lines [list "alter @vclk\[pulse\] = [clock_pulse $frequency]" {*}[code_lines $code]]
    foreach source {vmode vc0 vc1 vc2} start [band_levels $first] column $columns {
        lappend lines "alter @$source\[pwl\] = [pwl $frequency $start $column]"
    }
    return $lines
}

proc tran_line {frequency count steps} {
    set step [expr {1.0 / $frequency / $steps}]
    set stop [window_start $frequency $count]
    return [format "tran %g %g 0 %g" $step $stop $step]
}

# control lines that measure setting index of a transient as vector name (ph0 to ph8 through ph4),
# reaching ph0 from ck through L3 so that no step takes more than a period
proc window_meas {frequency index name} {
    global level guard
    set start [expr {[window_start $frequency $index] + $guard}]
    return [list "meas tran ${name}c when v(ck)=$level rise=2 td=[format %.6g $start]" \
        "meas tran ${name}l when v(xline.l3p)=$level rise=1 td=\$&${name}c" \
        "meas tran ${name}a when v(xline.ph0)=$level rise=1 td=\$&${name}l" \
        "meas tran ${name}m when v(xline.ph4)=$level rise=1 td=\$&${name}a" \
        "meas tran ${name}b when v(xline.ph8)=$level rise=1 td=\$&${name}m" \
        "let $name = ${name}b - ${name}a"]
}

set taps {}
for {set k 0} {$k <= 8} {incr k} {
    lappend taps "v(tap$k)"
}
set phases {v(ck) v(xline.l3p)}
foreach k {0 1 4 5 8} {
    lappend phases "v(xline.ph$k)"
}
set phases [join $phases " "]

# kit cells used around the line, taken from the PDK's own netlist
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {open $library r} handle]} {
    fail "no kit netlist: $handle"
}
set text [read $handle]
close $handle
set kit [file join $dir kit_cells.spice]
set out [open $kit w]
foreach cell {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__inv_1} {
    if {![regexp "\n(\.subckt $cell .*?\n\.ends\[^\n\]*)" $text -> body]} {
        fail "no $cell in the kit netlist"
    }
    puts $out $body
}
close $out

# circuit
# vctrl at both ends of the code from the corner's own bias, string and follower at DC, the code through
# kit inverters. The transients hold vctrl with a source at those levels, linear in code between them,
# because the string and its 63 drivers in every transient more than doubled the time of a mismatch sample.
if {[catch {vctrl::table $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit $vdd 63} table]} {
    fail $table
}
set vfine0 [dict get $table 0]
set vfine63 [dict get $table 63]

set circuit [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @KIT@ $kit @VDD@ $vdd \
    @VFINE0@ $vfine0] {zebel line bench
.include @HEADER@
.include @NETLIST@
.include @KIT@
.param vdd=@VDD@

vdd vdd 0 {vdd}

* clock through a kit buffer and the splitter
vclk clk_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
xcbuf clk_in 0 0 vdd vdd clk_dcc sky130_fd_sc_hd__clkbuf_4
xsplit vdd 0 clk_dcc ck ckb zebel_split

* band controls through kit inverters
vmode mode_n 0 pwl(0 0 1n 0)
vc0 c0_n 0 pwl(0 {vdd} 1n {vdd})
vc1 c1_n 0 pwl(0 {vdd} 1n {vdd})
vc2 c2_n 0 pwl(0 {vdd} 1n {vdd})
xim mode_n 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
xi0 c0_n 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
xi1 c1_n 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
xi2 c2_n 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1

* vctrl at the levels of the corner's own string and follower
vctl vctrl 0 @VFINE0@
}]
append circuit {xline vdd 0 ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8 zebel_line

* adc inputs and auxiliary consumers
}
for {set k 0} {$k <= 8} {incr k} {
    append circuit "ctap$k tap$k 0 30f\n"
}
foreach node {mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8} {
    append circuit "xload_$node $node 0 0 vdd vdd load_$node sky130_fd_sc_hd__inv_1\n"
}
append circuit "\n.options method=trap klu\n"

set control {}
lappend control ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"


# range and fine curve: every band at 500 MHz at each sampled code, at 400 MHz at fine 63, and band 0
# at fine 0 at 560 MHz, one transient at 50 steps a period for each frequency and code
set ranges {}
set all_bands {}
for {set band 0} {$band < 16} {incr band} {
    lappend all_bands $band
}
if {!$sample} {
    foreach code $fine_codes {
        lappend ranges [list 500e6 $code $all_bands]
    }
    lappend ranges [list 400e6 63 $all_bands] [list 560e6 0 {0}]
    foreach range $ranges {
        lassign $range frequency code bands
        set name range_[expr {int($frequency / 1e6)}]_$code
        lappend control {*}[schedule_lines $frequency $bands $code] [tran_line $frequency [llength $bands] 50] \
            "wrdata [file join $dir $name.txt] $phases"
    }

    # cold start at 400 MHz into band 7 at fine 63: the line starts from rest with the secondary inputs
    # out (band 15), and they are switched in after six and a half periods, once the line carries edges
    lappend control {*}[schedule_lines 400e6 {15 7 7 7} 63 15] [tran_line 400e6 4 50] \
        "wrdata [file join $dir cold.txt] $phases"
}

# lock band at 500 MHz: lowest band that is late at fine 63, then the code by bisection to a bracket
# of four codes, both on ngspice measures. Search state is kept in shell variables, because every
# tran starts a new plot and vectors of the last one are out of reach.
proc band_variables {variable} {
    global vdd
    return [list "let md = floor(\$$variable / 8)" "let co = \$$variable - 8 * md" \
        "let vb = $vdd * (1 - md)" "set lm = \"\$&vb\"" \
        "let vb = $vdd * (1 - (co - 2 * floor(co / 2)))" "set l0 = \"\$&vb\"" \
        "let vb = $vdd * (1 - (floor(co / 2) - 2 * floor(co / 4)))" "set l1 = \"\$&vb\"" \
        "let vb = $vdd * (1 - floor(co / 4))" "set l2 = \"\$&vb\""]
}
set levels_variable [list [list {$lm} {$l0} {$l1} {$l2}]]
lappend control "set blo = 0" "set bhi = 15"
for {set step 0} {$step < 4} {incr step} {
    lappend control "let bm = floor((\$blo + \$bhi) / 2)" "set bmv = \"\$&bm\"" {*}[band_variables bmv] \
        {*}[schedule_lines 500e6 $levels_variable 63] [tran_line 500e6 1 50] \
        {*}[window_meas 500e6 0 ds] \
        "echo search $step band \$bmv delay \$&ds" \
        "if ds >= $period" "set bhi = \$bmv" "else" "let nb = \$bmv + 1" "set blo = \"\$&nb\"" "end"
}
lappend control "echo lock band \$blo" {*}[band_variables blo] "set clo = 0" "set chi = 63"
for {set step 0} {$step < 4} {incr step} {
    lappend control "let cm = floor((\$clo + \$chi) / 2)" "set cmv = \"\$&cm\"" \
        {*}[schedule_lines 500e6 $levels_variable {$cmv}] [tran_line 500e6 1 50] \
        {*}[window_meas 500e6 0 dc] \
        "echo code $step \$cmv delay \$&dc" \
        "if dc >= $period" "set chi = \$cmv" "else" "set clo = \$cmv" "end"
}

# tap error: both ends of the bracket at 200 steps a period, interpolated to one period from ph0 to
# ph8, because the 50-step search reads the delay a few ps off
foreach end {clo chi} name {taps_low taps_high} {
    lappend control {*}[schedule_lines 500e6 $levels_variable "\$$end"] [tran_line 500e6 1 200] \
        "wrdata [file join $dir $name.txt] $phases [join $taps { }]"
}
lappend control "echo tap codes \$clo \$chi" "echo bench done" "quit" ".endc" ".end"

set deck [file join $dir line.sp]
set handle [open $deck w]
puts $handle $circuit
puts $handle [join $control "\n"]
close $handle

# run in the bench folder, so files ngspice drops (bsim4v5.out) stay out of the project
set log [file join $dir line.log]
cd $dir
set begin [clock milliseconds]
if {[catch {exec ngspice -b $deck > $log 2>@1} result]} {
    fail "ngspice failed: $result (see $log)"
}
set handle [open $log r]
set output [read $handle]
close $handle
foreach line [split $output "\n"] {
    if {[regexp -nocase {^\s*error} $line] || [regexp {failed} $line]} {
        fail "ngspice reported: $line"
    }
}
if {[string first "bench done" $output] < 0} {
    fail "ngspice stopped before the end (see $log)"
}
puts [format "line: ngspice took %.1f s" [expr {([clock milliseconds] - $begin) / 1000.0}]]
puts [format "vctrl_fine0_v = %.4f" $vfine0]
puts [format "vctrl_fine63_v = %.4f" $vfine63]

# edge lists of a table, rising edges unless told
proc table_edges {path nodes {edge rise}} {
    global dir level
    set table [measure::read_table [file join $dir $path]]
    set result {}
    foreach node $nodes {
        lassign [measure::column $table $node] times values
        lappend result [measure::crossings $times $values $level $edge]
    }
    return $result
}

# ph0 edge of setting index, sent by the second ck edge after the switch; edges is the list of edge
# lists of ck, l3p, ph0, ph1, ph4, ph5 and ph8
proc setting_edge {edges frequency index} {
    global guard
    set period [expr {1.0 / $frequency}]
    set start [expr {[window_start $frequency $index] + $guard}]
    set stop [window_start $frequency [expr {$index + 1}]]
    lassign $edges ck l3 ph0
    set clock [measure::next_edge $ck [expr {[measure::next_edge $ck $start] + $period / 2}]]
    return [expr {$clock + [measure::window_delay $ck [list $l3 $ph0] $clock $stop $period]}]
}

# ph0 to ph8 delay of setting index through ph4, and C1's and C5's delays on the same edge
proc setting_delays {edges frequency index} {
    set period [expr {1.0 / $frequency}]
    set origin [setting_edge $edges $frequency $index]
    set stop [window_start $frequency [expr {$index + 1}]]
    lassign $edges ck l3 ph0 ph1 ph4 ph5 ph8
    set line [measure::window_delay $ph0 [list $ph4 $ph8] $origin $stop $period]
    set first [measure::window_delay $ph0 [list $ph1] $origin $stop $period]
    set fifth [measure::window_delay $ph0 [list $ph4 $ph5] $origin $stop $period]
    set fourth [measure::window_delay $ph0 [list $ph4] $origin $stop $period]
    return [list $line $first [expr {$fifth - $fourth}]]
}

set phase_nodes {v(ck) v(xline.l3p) v(xline.ph0) v(xline.ph1) v(xline.ph4) v(xline.ph5) v(xline.ph8)}
if {!$sample} {
    foreach range $ranges {
        lassign $range frequency code bands
        set megahertz [expr {int($frequency / 1e6)}]
        if {[catch {table_edges range_${megahertz}_$code.txt $phase_nodes} edges]} {
            fail $edges
        }
        set index 0
        foreach band $bands {
            if {[catch {setting_delays $edges $frequency $index} value]} {
                fail "band $band, fine $code at $megahertz MHz: $value"
            }
            lassign $value delay($megahertz,$band,$code) first fifth
            set lead($megahertz,$band,$code) [expr {$first - $fifth}]
            incr index
        }
    }
    puts "band   d500 fine 0   d500 fine 63   d400 fine 63   span %   lead error at fine 0, 63 (ps)"
    set longest 0.0
    set leads {}
    for {set band 0} {$band < 16} {incr band} {
        puts [format "%4d   %10.4f   %12.4f   %12.4f   %6.1f   %6.2f %6.2f" $band [expr {$delay(500,$band,0) * 1e9}] \
            [expr {$delay(500,$band,63) * 1e9}] [expr {$delay(400,$band,63) * 1e9}] \
            [expr {100 * ($delay(500,$band,63) / $delay(500,$band,0) - 1)}] \
            [expr {$lead(500,$band,0) * 1e12}] [expr {$lead(500,$band,63) * 1e12}]]
        set longest [expr {max($longest, $delay(400,$band,63))}]
        lappend leads $lead(500,$band,0) $lead(500,$band,63)
    }

    # a band whose delay falls with the code has no overlap; the figure is then left out, so its row fails
    set overlaps {}
    set broken {}
    for {set band 0} {$band < 15} {incr band} {
        set next [expr {$band + 1}]
        if {[catch {measure::overlap_pct $delay(500,$band,0) $delay(500,$band,63) \
            $delay(500,$next,0) $delay(500,$next,63)} value]} {
            lappend broken "bands $band and $next: $value"
            lappend overlaps nan
        } else {
            lappend overlaps $value
        }
    }
    puts "overlap %: [join [lmap value $overlaps {expr {$value eq "nan" ? "-" : [format %.1f $value]}}] { }]"

    # fine curve: smallest rise between adjacent sampled codes over every band
    set rises {}
    for {set band 0} {$band < 16} {incr band} {
        set row {}
        foreach low [lrange $fine_codes 0 end-1] high [lrange $fine_codes 1 end] {
            lappend row [expr {$delay(500,$band,$high) - $delay(500,$band,$low)}]
        }
        puts [format "fine curve band %2d, rise between codes %s (ps): %s" $band [join $fine_codes ,] \
            [join [lmap value $row {format %.2f [expr {$value * 1e12}]}] " "]]
        lappend rises {*}$row
    }

    # cold start: an edge must pass from ph0 to ph8 in the last setting, eight periods after the switch
    if {[catch {
        set edges [table_edges cold.txt $phase_nodes]
        set cold [list [lindex [setting_delays $edges 400e6 3] 0]]
    } message]} {
        puts "cold start into band 7 at fine 63 carries no edge to ph8: $message"
        set cold_ok 0
    } else {
        puts [format "cold start into band 7 at fine 63: ph0 to ph8 %.1f ps" [expr {[lindex $cold 0] * 1e12}]]
        set cold_ok 1
    }

    puts [format "lock_min_mhz = %.2f" [expr {1e-6 / $longest}]]
    puts [format "lock_max_mhz = %.2f" [expr {1e-6 / $delay(560,0,0)}]]
    if {[llength $broken] > 0} {
        puts stderr "line: no band overlap figure, [join $broken {; }]"
    } else {
        puts [format "band_overlap_min_pct = %.2f" [lindex [lsort -real $overlaps] 0]]
    }
    puts [format "fine_rise_min_ps = %.3f" [expr {[lindex [lsort -real $rises] 0] * 1e12}]]
    puts [format "lead_error_max_ps = %.3f" [expr {[measure::worst_abs $leads] * 1e12}]]
    puts "cold_start_ok = $cold_ok"
}

# lock point: tap offsets at both ends of the code bracket, interpolated to ph0 to ph8 of one period
if {![regexp {lock band (\S+)} $output -> lock_band] || ![regexp {tap codes (\S+) (\S+)} $output -> code_low code_high]} {
    fail "no lock band or tap codes in $log"
}
if {[catch {
    set points {}
    foreach name {taps_low taps_high} {
        set phase_edges [table_edges $name.txt $phase_nodes]
        set tap_edges [table_edges $name.txt $taps]
        lassign [setting_delays $phase_edges 500e6 0] delay_line first fifth
        # tap0 edge of the same cycle as the ph0 edge read
        set offsets [measure::tap_offsets $tap_edges $period [setting_edge $phase_edges 500e6 0]]
        lappend points [list $delay_line $offsets [expr {$first - $fifth}]]
    }
    lassign $points low high
    lassign $low d_low o_low lead_low
    lassign $high d_high o_high lead_high
    set span [expr {abs($d_high - $d_low)}]
    if {$span < 1e-13} {
        error "the two tap settings give the same delay"
    }

    # a band that cannot reach one period keeps its residual in the error, from the nearer setting
    set errors {}
    set k 0
    if {abs($period - ($d_low + $d_high) / 2) > 2 * $span} {
        puts "no tap setting within reach of one period, so the residual counts as tap error"
        set low_nearer [expr {abs($d_low - $period) < abs($d_high - $period)}]
        set nearer [expr {$low_nearer ? $o_low : $o_high}]
        set lead_lock [expr {$low_nearer ? $lead_low : $lead_high}]
        foreach offset $nearer {
            incr k
            lappend errors [expr {$offset - $k * $period / 8}]
        }
    } else {
        foreach a $o_low b $o_high {
            incr k
            lappend errors [expr {[measure::interpolate $d_low $a $d_high $b $period] - $k * $period / 8}]
        }
        set lead_lock [measure::interpolate $d_low $lead_low $d_high $lead_high $period]
    }
    set tap_error [measure::worst_abs $errors]
} message]} {
    fail "tap error: $message"
}
puts [format "lock point: band %s, codes %s to %s, ph0 to ph8 %.2f and %.2f ps, lead error %.2f ps" $lock_band \
    $code_low $code_high [expr {$d_low * 1e12}] [expr {$d_high * 1e12}] [expr {$lead_lock * 1e12}]]
puts "tap errors (ps): [join [lmap value $errors {format %.2f [expr {$value * 1e12}]}] { }]"
puts [format "tap_error_max_ps = %.3f" [expr {$tap_error * 1e12}]]
