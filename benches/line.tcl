source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib vctrl.tcl]

set bisect_steps 8
set sweep_edges {4}
set tap_edges {4 5}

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

proc fail {message} {
    puts stderr "line: $message"
    exit 1
}

proc clock_pulse {frequency} {
    global vdd
    set period [expr {1.0 / $frequency}]
    return [format {[ 0 %g 0.2n 30p 30p %g %g ]} $vdd [expr {$period / 2 - 30e-12}] $period]
}

# control lines that select band b. Every run starts in band 8 at fine 0 (secondary inputs out, no
# coarse load) and moves to its band and vctrl after one and a half cycles, as the line does when the
# search moves it while running. From a cold start in a slow band the first pulses can shrink and die,
# and with the secondary inputs in, C1's pair (from ph7) then holds the line dead.
proc start_time {frequency} {
    return [expr {0.6e-9 + 1.5 / $frequency}]
}

proc source_switch {source frequency first value} {
    set start [start_time $frequency]
    return [format {alter @%s[pwl] = [ 0 %g %g %g %g %s ]} $source $first $start $first [expr {$start + 50e-12}] $value]
}

proc mode_switch {frequency value} {
    return [source_switch vmode $frequency 0 $value]
}

proc vctrl_switch {frequency value} {
    global vfine0
    return [source_switch vctl $frequency $vfine0 $value]
}

proc band_lines {band frequency} {
    global vdd
    set mode [expr {$band / 8}]
    set coarse [expr {$band % 8}]
    set lines [list [mode_switch $frequency [expr {$vdd * (1 - $mode)}]]]
    foreach bit {0 1 2} {
        lappend lines [source_switch vc$bit $frequency $vdd [expr {$vdd * (1 - (($coarse >> $bit) & 1))}]]
    }
    return [join $lines "\n"]
}

proc tran_line {frequency cycles} {
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / 50}]
    return [format "tran %g %g 0 %g" $step [expr {0.6e-9 + $cycles * $period}] $step]
}

set taps {}
for {set k 0} {$k <= 8} {incr k} {
    lappend taps "v(tap$k)"
}
set phases "v(xline.ph0) v(xline.ph4) v(xline.ph8)"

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

# vctrl at fine 0 and fine 63 from the corner's own string and follower, linear in code between them
if {[catch {vctrl::table $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit $vdd} table]} {
    fail $table
}
set vfine0 [dict get $table 0]
set vfine63 [dict get $table 63]
puts [format "vctrl_fine0_v = %.4f" $vfine0]
puts [format "vctrl_fine63_v = %.4f" $vfine63]

# circuit
set circuit [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @KIT@ $kit @VDD@ $vdd \
    @VFINE0@ $vfine0 @VFINE63@ $vfine63] {zebel line bench
.include @HEADER@
.include @NETLIST@
.include @KIT@
.param vdd=@VDD@
.param vfine0=@VFINE0@
.param vfine63=@VFINE63@

vdd vdd 0 {vdd}
vctl vctrl 0 pwl(0 {vfine0} 3.6n {vfine0} 3.65n {vfine0})

* clock through a kit buffer and the splitter
vclk clk_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.97n 2n)
xcbuf clk_in 0 0 vdd vdd clk_dcc sky130_fd_sc_hd__clkbuf_4
xsplit vdd 0 clk_dcc ck ckb zebel_split

* band controls through kit inverters, band 0
vmode mode_n 0 pwl(0 0 3.6n 0 3.65n {vdd})
vc0 c0_n 0 pwl(0 {vdd} 3.6n {vdd} 3.65n {vdd})
vc1 c1_n 0 pwl(0 {vdd} 3.6n {vdd} 3.65n {vdd})
vc2 c2_n 0 pwl(0 {vdd} 3.6n {vdd} 3.65n {vdd})
xim mode_n 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
xi0 c0_n 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
xi1 c1_n 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
xi2 c2_n 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1

xline vdd 0 ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8 zebel_line

* adc inputs and auxiliary consumers
}]
for {set k 0} {$k <= 8} {incr k} {
    append circuit "ctap$k tap$k 0 30f\n"
}
foreach node {mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8} {
    append circuit "xload_$node $node 0 0 vdd vdd load_$node sky130_fd_sc_hd__inv_1\n"
}
append circuit "\n.options method=trap klu\n"

set control {}
lappend control ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"

# band sweep: 500 MHz at fine 0 and 63, 400 MHz at fine 63, 560 MHz at band 0 fine 0
set runs {}
if {!$sample} {
    lappend control "alter @vclk\[pulse\] = [clock_pulse 500e6]"
    for {set band 0} {$band < 16} {incr band} {
        lappend control [band_lines $band 500e6]
        foreach fine {0 63} vctrl [list $vfine0 $vfine63] {
            lappend control [vctrl_switch 500e6 $vctrl] [tran_line 500e6 6.3] "wrdata [file join $dir sweep_500_${band}_$fine.txt] $phases"
            lappend runs [list 500 $band $fine sweep_500_${band}_$fine.txt]
        }
    }
    lappend control "alter @vclk\[pulse\] = [clock_pulse 400e6]" [vctrl_switch 400e6 $vfine63]
    for {set band 0} {$band < 16} {incr band} {
        lappend control [band_lines $band 400e6] [tran_line 400e6 5.8] "wrdata [file join $dir sweep_400_${band}_63.txt] $phases"
        lappend runs [list 400 $band 63 sweep_400_${band}_63.txt]
    }
    lappend control "alter @vclk\[pulse\] = [clock_pulse 560e6]" [vctrl_switch 560e6 $vfine0] [band_lines 0 560e6] \
        [tran_line 560e6 5.4] "wrdata [file join $dir sweep_560_0_0.txt] $phases"
    lappend runs [list 560 0 0 sweep_560_0_0.txt]
}

# lock point at 500 MHz: lowest band that is late at fine 63, then bisection of vctrl. The search steers
# on ngspice measures; the figures come from the tables below. Search state is kept in shell variables,
# because every tran starts a new plot and vectors of the last one are out of reach.
set period 2e-9
lappend control "alter @vclk\[pulse\] = [clock_pulse 500e6]" [vctrl_switch 500e6 $vfine63] "set blo = 0" "set bhi = 15"
proc select_band {variable} {
    global vdd
    return [list "let md = floor(\$$variable / 8)" "let co = \$$variable - 8 * md" \
        "let vb = $vdd * (1 - md)" [mode_switch 500e6 {$&vb}] \
        "let vb = $vdd * (1 - (co - 2 * floor(co / 2)))" [source_switch vc0 500e6 $vdd {$&vb}] \
        "let vb = $vdd * (1 - (floor(co / 2) - 2 * floor(co / 4)))" [source_switch vc1 500e6 $vdd {$&vb}] \
        "let vb = $vdd * (1 - floor(co / 4))" [source_switch vc2 500e6 $vdd {$&vb}]]
}
for {set step 0} {$step < 4} {incr step} {
    lappend control "let bm = floor((\$blo + \$bhi) / 2)" "set bmv = \"\$&bm\""
    lappend control {*}[select_band bmv] [tran_line 500e6 6.3] \
        "meas tran ta when v(xline.ph0)=$level rise=5" \
        "meas tran tm when v(xline.ph4)=$level rise=1 td=\$&ta" \
        "meas tran tb when v(xline.ph8)=$level rise=1 td=\$&tm" \
        "let dl = tb - ta" \
        "echo search $step band \$bmv delay \$&dl" \
        "if dl >= $period" "set bhi = \$bmv" "else" "let nb = \$bmv + 1" "set blo = \"\$&nb\"" "end"
}
lappend control {*}[select_band blo] "echo lock band \$blo" \
    "set vlo = $vfine0" "set vhi = $vfine63" "set dlo = 0" "set dhi = 0"
for {set step 0} {$step < $bisect_steps} {incr step} {
    lappend control "let vm = (\$vlo + \$vhi) / 2"
    if {$step == $bisect_steps - 1} {
        # last step interpolates between the bracketing points
        lappend control "if \$dlo > 0" "if \$dhi > 0" \
            "let vm = \$vlo + (\$vhi - \$vlo) * ($period - \$dlo) / (\$dhi - \$dlo)" "end" "end"
    }
    lappend control "set vmv = \"\$&vm\"" [vctrl_switch 500e6 {$vmv}] [tran_line 500e6 7.0] \
        "meas tran ta when v(xline.ph0)=$level rise=5" \
        "meas tran tm when v(xline.ph4)=$level rise=1 td=\$&ta" \
        "meas tran tb when v(xline.ph8)=$level rise=1 td=\$&tm" \
        "let dl = tb - ta" \
        "echo bisect $step vctrl \$vmv delay \$&dl" \
        "if dl < $period" "set vlo = \$vmv" "set dlo = \"\$&dl\"" \
        "else" "set vhi = \$vmv" "set dhi = \"\$&dl\"" "end" \
        "wrdata [file join $dir bisect_$step.txt] $phases [join $taps { }]"
}
lappend control "echo bench done" "quit" ".endc" ".end"

set deck [file join $dir line.sp]
set handle [open $deck w]
puts $handle $circuit
puts $handle [join $control "\n"]
close $handle

# run in the bench folder, so files ngspice drops (bsim4v5.out) stay out of the project
set log [file join $dir line.log]
cd $dir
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

# ph0 to ph8 delay of a table through ph4, so start-up edges that the line swallowed do not upset the
# pairing; mean over the settled ph0 edges
proc line_delay {path} {
    global dir level sweep_edges
    set table [measure::read_table [file join $dir $path]]
    set chain {}
    foreach node {ph0 ph4 ph8} {
        lassign [measure::column $table v(xline.$node)] times values
        lappend chain [measure::crossings $times $values $level rise]
    }
    set delays {}
    foreach index $sweep_edges {
        if {$index >= [llength [lindex $chain 0]]} {
            error "line: ph0 edge $index missing in $path"
        }
        lappend delays [measure::chain_delay [lrange $chain 1 end] [lindex $chain 0 $index]]
    }
    return [measure::mean $delays]
}

if {!$sample} {
    foreach run $runs {
        lassign $run frequency band fine path
        set delay($frequency,$band,$fine) [line_delay $path]
    }
    puts "band   d500 fine 0   d500 fine 63   d400 fine 63   (ns)"
    set longest 0.0
    for {set band 0} {$band < 16} {incr band} {
        puts [format "%4d   %10.4f   %12.4f   %12.4f" $band [expr {$delay(500,$band,0) * 1e9}] \
            [expr {$delay(500,$band,63) * 1e9}] [expr {$delay(400,$band,63) * 1e9}]]
        set longest [expr {max($longest, $delay(400,$band,63))}]
    }
    set overlaps {}
    for {set band 0} {$band < 15} {incr band} {
        set next [expr {$band + 1}]
        lappend overlaps [measure::overlap_pct $delay(500,$band,0) $delay(500,$band,63) \
            $delay(500,$next,0) $delay(500,$next,63)]
    }
    puts "overlap %: [join [lmap value $overlaps {format %.1f $value}] { }]"
    set lock_min [expr {1e-6 / $longest}]
    set lock_max [expr {1e-6 / $delay(560,0,0)}]
    set overlap_min [lindex [lsort -real $overlaps] 0]
}

# lock point: the bisection step whose delay is nearest one period
set best ""
for {set step 0} {$step < $bisect_steps} {incr step} {
    set error [expr {abs([line_delay bisect_$step.txt] - $period)}]
    if {$best eq "" || $error < $best_error} {
        set best $step
        set best_error $error
    }
}
if {![regexp "bisect $best vctrl (\\S+)" $output -> best_vctrl]} {
    fail "no vctrl recorded for bisection step $best"
}
regexp {lock band (\S+)} $output -> lock_band
puts [format "lock point: band %s, vctrl %.4f V, residual %.2f ps" $lock_band $best_vctrl [expr {$best_error * 1e12}]]
set table [measure::read_table [file join $dir bisect_$best.txt]]
set edges {}
foreach tap $taps {
    lassign [measure::column $table $tap] times values
    lappend edges [measure::crossings $times $values $level rise]
}
set tap_error [measure::tap_error $edges $period $tap_edges]

if {!$sample} {
    puts [format "lock_min_mhz = %.2f" $lock_min]
    puts [format "lock_max_mhz = %.2f" $lock_max]
    puts [format "band_overlap_min_pct = %.2f" $overlap_min]
}
puts [format "tap_error_max_ps = %.3f" [expr {$tap_error * 1e12}]]
