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

# a setting is held for hold periods and read on the first ph0 edge settle periods after it starts,
# which the line reaches within two periods from any earlier setting
set hold 4.0
set settle 1.5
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

# Every transient starts in band 8 at fine 0 (secondary inputs out, no coarse load), where the line
# carries edges from the first cycle, and reaches its first setting after one and a half cycles. From
# a cold start in a slow band the first pulses can shrink and die, and with the secondary inputs in,
# C1's pair (from ph7) then holds the line dead.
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

# alter lines for a schedule of {band vctrl} settings; a band may be given as four source levels
proc schedule_lines {frequency settings} {
    global vdd vfine0
    set columns {{} {} {} {} {}}
    foreach setting $settings {
        lassign $setting band vctrl
        set levels [expr {[llength $band] == 4 ? $band : [band_levels $band]}]
        for {set k 0} {$k < 4} {incr k} {
            lset columns $k [concat [lindex $columns $k] [list [lindex $levels $k]]]
        }
        lset columns 4 [concat [lindex $columns 4] [list $vctrl]]
    }
    set lines [list "alter @vclk\[pulse\] = [clock_pulse $frequency]"]
    foreach source {vmode vc0 vc1 vc2} first [list 0 $vdd $vdd $vdd] column [lrange $columns 0 3] {
        lappend lines "alter @$source\[pwl\] = [pwl $frequency $first $column]"
    }
    lappend lines "alter @vctl\[pwl\] = [pwl $frequency $vfine0 [lindex $columns 4]]"
    return $lines
}

proc tran_line {frequency count steps} {
    set step [expr {1.0 / $frequency / $steps}]
    set stop [window_start $frequency $count]
    return [format "tran %g %g 0 %g" $step $stop $step]
}

# control lines that measure setting index of a transient as vector name (ph0 to ph8 through ph4)
proc window_meas {frequency index name} {
    global level settle
    set start [expr {[window_start $frequency $index] + $settle / $frequency}]
    return [list "meas tran ${name}a when v(xline.ph0)=$level rise=1 td=[format %.6g $start]" \
        "meas tran ${name}m when v(xline.ph4)=$level rise=1 td=\$&${name}a" \
        "meas tran ${name}b when v(xline.ph8)=$level rise=1 td=\$&${name}m" \
        "let $name = ${name}b - ${name}a"]
}

set taps {}
for {set k 0} {$k <= 8} {incr k} {
    lappend taps "v(tap$k)"
}
set phases {}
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
    @VFINE0@ $vfine0] {zebel line bench
.include @HEADER@
.include @NETLIST@
.include @KIT@
.param vdd=@VDD@

vdd vdd 0 {vdd}
vctl vctrl 0 pwl(0 @VFINE0@ 1n @VFINE0@)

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

# range: every band at 500 MHz at fine 0 and 63, at 400 MHz at fine 63, and band 0 at fine 0 at
# 560 MHz, each frequency one transient at 50 steps a period
set ranges {}
if {!$sample} {
    set settings {}
    foreach fine {0 63} vctrl [list $vfine0 $vfine63] {
        for {set band 0} {$band < 16} {incr band} {
            lappend settings [list $band $vctrl]
        }
    }
    lappend ranges [list 500e6 $settings]
    set settings {}
    for {set band 0} {$band < 16} {incr band} {
        lappend settings [list $band $vfine63]
    }
    lappend ranges [list 400e6 $settings]
    lappend ranges [list 560e6 [list [list 0 $vfine0]]]
    foreach range $ranges {
        lassign $range frequency settings
        set name range_[expr {int($frequency / 1e6)}]
        lappend control {*}[schedule_lines $frequency $settings] [tran_line $frequency [llength $settings] 50] \
            "wrdata [file join $dir $name.txt] $phases"
    }
}

# lock band at 500 MHz: lowest band that is late at fine 63, by bisection on ngspice measures. Search
# state is kept in shell variables, because every tran starts a new plot and vectors of the last one
# are out of reach.
proc band_variables {variable} {
    global vdd
    return [list "let md = floor(\$$variable / 8)" "let co = \$$variable - 8 * md" \
        "let vb = $vdd * (1 - md)" "set lm = \"\$&vb\"" \
        "let vb = $vdd * (1 - (co - 2 * floor(co / 2)))" "set l0 = \"\$&vb\"" \
        "let vb = $vdd * (1 - (floor(co / 2) - 2 * floor(co / 4)))" "set l1 = \"\$&vb\"" \
        "let vb = $vdd * (1 - floor(co / 4))" "set l2 = \"\$&vb\""]
}
set levels_variable [list {$lm} {$l0} {$l1} {$l2}]
lappend control "set blo = 0" "set bhi = 15"
for {set step 0} {$step < 4} {incr step} {
    lappend control "let bm = floor((\$blo + \$bhi) / 2)" "set bmv = \"\$&bm\"" {*}[band_variables bmv] \
        {*}[schedule_lines 500e6 [list [list $levels_variable $vfine63]]] [tran_line 500e6 1 50] \
        {*}[window_meas 500e6 0 ds] \
        "echo search $step band \$bmv delay \$&ds" \
        "if ds >= $period" "set bhi = \$bmv" "else" "let nb = \$bmv + 1" "set blo = \"\$&nb\"" "end"
}
lappend control "echo lock band \$blo" {*}[band_variables blo]

# vctrl in the lock band: five levels across the band, the crossing of one period interpolated
set coarse_levels {}
for {set k 0} {$k <= 4} {incr k} {
    lappend coarse_levels [format %.5f [expr {$vfine0 + $k * ($vfine63 - $vfine0) / 4}]]
}
set settings {}
foreach vctrl $coarse_levels {
    lappend settings [list $levels_variable $vctrl]
}
lappend control {*}[schedule_lines 500e6 $settings] [tran_line 500e6 [llength $settings] 50]
for {set k 0} {$k <= 4} {incr k} {
    lappend control {*}[window_meas 500e6 $k dv$k] "echo level $k vctrl [lindex $coarse_levels $k] delay \$&dv$k"
}
lappend control "let vlock = [lindex $coarse_levels 4]" "let found = 0"
lappend control "if dv0 >= $period" "let vlock = [lindex $coarse_levels 0]" "let found = 1" "end"
for {set k 1} {$k <= 4} {incr k} {
    set j [expr {$k - 1}]
    lappend control "if found eq 0" "if dv$k >= $period" \
        "let vlock = [lindex $coarse_levels $j] + ([lindex $coarse_levels $k] - [lindex $coarse_levels $j]) * ($period - dv$j) / (dv$k - dv$j)" \
        "let found = 1" "end" "end"
}
lappend control "set vlock = \"\$&vlock\"" "echo lock vctrl \$vlock"

# tap error: two settings three codes either side of the search's lock point at 200 steps a period,
# interpolated to one period from ph0 to ph8, because the 50-step search reads the delay a few ps off
set delta [expr {3 * ($vfine63 - $vfine0) / 63}]
lappend control "let vtap = \$vlock - $delta" "set vtlo = \"\$&vtap\"" \
    "let vtap = \$vlock + $delta" "set vthi = \"\$&vtap\"" \
    {*}[schedule_lines 500e6 [list [list $levels_variable {$vtlo}] [list $levels_variable {$vthi}]]] \
    [tran_line 500e6 2 200] "wrdata [file join $dir taps.txt] $phases [join $taps { }]" \
    "echo tap vctrl \$vtlo \$vthi"
lappend control "echo bench done" "quit" ".endc" ".end"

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

# ph0 to ph8 delay of setting index, through ph4
proc setting_delay {edges frequency index} {
    global settle
    set period [expr {1.0 / $frequency}]
    set start [expr {[window_start $frequency $index] + $settle * $period}]
    set stop [window_start $frequency [expr {$index + 1}]]
    lassign $edges ph0 ph4 ph8
    return [measure::window_delay $ph0 [list $ph4 $ph8] $start $stop $period]
}

if {!$sample} {
    foreach range $ranges {
        lassign $range frequency settings
        set megahertz [expr {int($frequency / 1e6)}]
        if {[catch {table_edges range_$megahertz.txt {v(xline.ph0) v(xline.ph4) v(xline.ph8)}} edges]} {
            fail $edges
        }
        set index 0
        foreach setting $settings {
            lassign $setting band vctrl
            set fine [expr {$vctrl == $vfine0 ? 0 : 63}]
            if {[catch {setting_delay $edges $frequency $index} value]} {
                fail "band $band, fine $fine at $megahertz MHz: $value"
            }
            set delay($megahertz,$band,$fine) $value
            incr index
        }
    }
    puts "band   d500 fine 0   d500 fine 63   d400 fine 63   (ns)"
    set longest 0.0
    for {set band 0} {$band < 16} {incr band} {
        puts [format "%4d   %10.4f   %12.4f   %12.4f" $band [expr {$delay(500,$band,0) * 1e9}] \
            [expr {$delay(500,$band,63) * 1e9}] [expr {$delay(400,$band,63) * 1e9}]]
        set longest [expr {max($longest, $delay(400,$band,63))}]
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
    puts [format "lock_min_mhz = %.2f" [expr {1e-6 / $longest}]]
    puts [format "lock_max_mhz = %.2f" [expr {1e-6 / $delay(560,0,0)}]]
    if {[llength $broken] > 0} {
        puts stderr "line: no band overlap figure, [join $broken {; }]"
    } else {
        puts [format "band_overlap_min_pct = %.2f" [lindex [lsort -real $overlaps] 0]]
    }
}

# lock point: tap offsets of the two tap settings, interpolated to ph0 to ph8 of one period
if {![regexp {lock band (\S+)} $output -> lock_band] || ![regexp {tap vctrl (\S+) (\S+)} $output -> vlow vhigh]} {
    fail "no lock band or tap vctrl in $log"
}
if {[catch {
    set phase_edges [table_edges taps.txt {v(xline.ph0) v(xline.ph4) v(xline.ph8)}]
    set tap_edges [table_edges taps.txt $taps]
    set points {}
    foreach index {0 1} {
        set delay_line [setting_delay $phase_edges 500e6 $index]
        set start [expr {[window_start 500e6 $index] + $settle * $period}]
        set origin [measure::next_edge [lindex $phase_edges 0] $start]
        # tap0 edge of the same cycle as the ph0 edge read
        set offsets [measure::tap_offsets $tap_edges $period $origin]
        lappend points [list $delay_line $offsets]
    }
    lassign $points low high
    lassign $low d_low o_low
    lassign $high d_high o_high
    set span [expr {abs($d_high - $d_low)}]
    if {$span < 1e-13} {
        error "the two tap settings give the same delay"
    }
    # a band that cannot reach one period keeps its residual in the error, from the nearer setting
    set errors {}
    set k 0
    if {abs($period - ($d_low + $d_high) / 2) > 2 * $span} {
        puts "no tap setting within reach of one period, so the residual counts as tap error"
        set nearer [expr {abs($d_low - $period) < abs($d_high - $period) ? $o_low : $o_high}]
        foreach offset $nearer {
            incr k
            lappend errors [expr {$offset - $k * $period / 8}]
        }
    } else {
        foreach a $o_low b $o_high {
            incr k
            lappend errors [expr {[measure::interpolate $d_low $a $d_high $b $period] - $k * $period / 8}]
        }
    }
    set tap_error [measure::worst_abs $errors]
} message]} {
    fail "tap error: $message"
}
puts [format "lock point: band %s, vctrl %.4f to %.4f V, ph0 to ph8 %.2f and %.2f ps" $lock_band $vlow $vhigh \
    [expr {$d_low * 1e12}] [expr {$d_high * 1e12}]]
puts "tap errors (ps): [join [lmap value $errors {format %.2f [expr {$value * 1e12}]}] { }]"

puts [format "tap_error_max_ps = %.3f" [expr {$tap_error * 1e12}]]
