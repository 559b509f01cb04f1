source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib duty_taps.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "duty: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set duty_in [expr {[info exists env(SIGNOFF_DUTY_IN)] && $env(SIGNOFF_DUTY_IN) ne "" ? $env(SIGNOFF_DUTY_IN) : 0.5}]
set fin_mhz [expr {[info exists env(SIGNOFF_FIN_MHZ)] && $env(SIGNOFF_FIN_MHZ) ne "" ? $env(SIGNOFF_FIN_MHZ) : 500}]
set period [expr {1e-6 / $fin_mhz}]

proc fail {message} {
    puts stderr "duty: $message"
    exit 1
}

# kit cells used around the blocks, taken from the PDK's own netlist
if {[catch {spice::kit_cells {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__inv_1} ""} cells]} {
    fail $cells
}
set kit [file join $dir kit_cells.spice]
spice::write_file $kit $cells

# run length of a trial, and the comparator's clock edge one period before its end
set trial_cycles 10
set trial_stop [expr {0.2e-9 + $trial_cycles * $period}]
set decide [expr {$trial_stop - $period}]
set mean_from [expr {0.2e-9 + ($trial_cycles - 5) * $period}]
set mean_to [expr {0.2e-9 + ($trial_cycles - 1) * $period}]

set circuit [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @KIT@ $kit @VDD@ $vdd \
    @PERIOD@ $period @DUTY@ $duty_in @DECIDE@ $decide] {zebel duty bench
.include @HEADER@
.include @NETLIST@
.include @KIT@
.param vdd=@VDD@ period=@PERIOD@ duty_in=@DUTY@ tedge=30p
.param code=64 band=0 fine=0 vpre={vdd/2}

* a run starts in band 8 at fine 0 and moves to its band and fine code after one and a half cycles,
* because a cold line in a slow band with the secondary inputs in can stay without edges; trials
* outside bands 1 to 7 switch at once, so the filter sees as few start-up cycles as possible
.param tswitch={0.6n + 1.5*period}

vdd vdd 0 {vdd}

* input clock through a kit clock buffer
vclk src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {duty_in*period-tedge} {period})
xcbuf src 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4

* bias, string and follower
xien 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xbias vdd 0 en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias
rmon ib_mon 0 100k
rmon8 ib_mon8 0 100k
}]
set th {}
for {set k 1} {$k <= 63} {incr k} {
    append circuit "vth$k thn$k 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+50p} {fine >= $k ? 0 : vdd})\n"
    append circuit "xith$k thn$k 0 0 vdd vdd th$k sky130_fd_sc_hd__inv_1\n"
    lappend th th$k
}
append circuit "xdac vdd 0 vhi vlo [join $th { }] vdac zebel_dac\n"
append circuit "xsf vdd 0 vdac ib_sf vctrl zebel_sf\n"
append circuit "\n* trim bits and band controls through kit inverters\n"
for {set bit 0} {$bit < 7} {incr bit} {
    append circuit "vt$bit tn$bit 0 {vdd*(1 - (floor(code/[expr {1 << $bit}]) - 2*floor(code/[expr {2 << $bit}])))}\n"
    append circuit "xit$bit tn$bit 0 0 vdd vdd trim$bit sky130_fd_sc_hd__inv_1\n"
}
append circuit "vmode mode_n 0 pwl(0 0 {tswitch} 0 {tswitch+50p} {vdd*(1 - floor(band/8))})\n"
append circuit "xim mode_n 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1\n"
for {set bit 0} {$bit < 3} {incr bit} {
    set weight [expr {1 << $bit}]
    append circuit "vc$bit c${bit}_n 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+50p} {vdd*(1 - (floor(band/$weight) - 2*floor(band/[expr {2 * $weight}])))})\n"
    append circuit "xic$bit c${bit}_n 0 0 vdd vdd c$bit sky130_fd_sc_hd__inv_1\n"
}
append circuit [string map [list @DECIDE@ $decide] {
* corrector, splitter and line
xdcc vdd 0 clk_in trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_dcc clk_dcc zebel_dcc
xsplit vdd 0 clk_dcc ck ckb zebel_split
xline vdd 0 ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8 mon8 zebel_line

* sense filter and comparator, clocked once near the end of a trial
xsense vdd 0 sense8 vsense vref zebel_dcc_sense
vck cks 0 pwl(0 0 @DECIDE@ 0 {@DECIDE@+100p} {vdd})
xck cks 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__inv_1
xcmp vdd 0 cmp_clk vsense vref q zebel_strongarm
xqload q 0 0 vdd vdd q_y sky130_fd_sc_hd__inv_1

* adc inputs and auxiliary consumers
}]
for {set k 0} {$k <= 8} {incr k} {
    append circuit "ctap$k tap$k 0 30f\n"
}
foreach node {mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 pd0 pd8 mon8} {
    append circuit "xload_$node $node 0 0 vdd vdd load_$node sky130_fd_sc_hd__inv_1\n"
}
append circuit "\n* filter start level, set by the search before every trial\n"
append circuit ".ic v(xsense.mid)={vpre} v(vsense)={vpre}\n"
append circuit "\n.options method=trap klu\n"

# largest step T/50 for the band search and the trials, T/200 for the tap duty
proc tran_line {divisions cycles} {
    global period
    set step [expr {$period / $divisions}]
    return [format "tran %g %g 0 %g" $step [expr {0.2e-9 + $cycles * $period}] $step]
}
set tran [tran_line 50 $trial_cycles]
set tran_search [tran_line 50 8]
set tran_final [tran_line 200 $trial_cycles]
set taps {}
for {set k 1} {$k <= 8} {incr k} {
    lappend taps "v(tap$k)"
}

set control [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"]

# one trial at code $code. The filter starts at the level that the bracketing trials give by
# interpolation in code, less the shift that the line's first cycles add before the comparator's
# edge; that shift is learnt from trial to trial, so the filter sits near its settled level when
# the comparator decides. A trial whose estimate was more than 30 mV from its settled level is run
# again from that level. The bracket then narrows to the trial.
proc trial {label} {
    global tran level mean_from mean_to trial_stop dir decide period
    set probe [format %g [expr {$trial_stop - 20e-12}]]
    set before [format %g [expr {$decide - 10e-12}]]
    set slow_start [format %g [expr {0.6e-9 + 1.5 * $period}]]
    set measures [list "meas tran qlevel find v(q) at=$probe" "meas tran vdec find v(vsense) at=$before" \
        "meas tran vmean avg v(sense8) from=[format %g $mean_from] to=[format %g $mean_to]"]
    return [list \
        "let slow = (\$band gt 0) * (\$band lt 8)" "let ts = 1e-12 + slow * $slow_start" "set ts = \"\$&ts\"" \
        "alterparam tswitch = \$ts" \
        "let vp = \$vlo + (\$vhi - \$vlo) * (\$code - \$clo) / (\$chi - \$clo) - (\$shift)" \
        "set vstart = \"\$&vp\"" "alterparam vpre = \$vstart" \
        "alterparam code = \$code" "reset" $tran {*}$measures \
        "let miss = abs(\$vstart + (\$shift) - vmean)" \
        "if miss gt 0.03" \
        "echo again $label code \$code start \$vstart vmean \$&vmean" \
        "let vp = vmean - (\$shift)" "set vstart = \"\$&vp\"" "alterparam vpre = \$vstart" \
        "reset" $tran {*}$measures \
        "end" \
        "let high = qlevel gt $level" \
        "set high = \"\$&high\"" "set vnow = \"\$&vmean\"" "set vdec = \"\$&vdec\"" \
        "let good = abs(\$vstart + (\$shift) - vmean) lt 0.03" \
        "if good" "let shift = (\$shift) + vdec - vmean" "set shift = \"\$&shift\"" "end" \
        "echo trial $label code \$code band \$band q \$high start \$vstart decision \$vdec vmean \$vnow" \
        "wrdata [file join $dir trial_$label.txt] v(tap8)" \
        "if \$high eq 1" "set clo = \$code" "set vlo = \$vnow" "else" "set chi = \$code" "set vhi = \$vnow" "end"]
}

# ph4 and ph8 still switch in the last two periods of a search run; a band whose pulses die (a narrow
# input with the trim at 64) counts as short of one period rather than stopping the measures
proc alive_check {} {
    global period level
    set stop [expr {0.2e-9 + 8 * $period}]
    set from [format %g [expr {$stop - 2 * $period}]]
    set lines {}
    foreach node {ph4 ph8} {
        lappend lines "let low = vecmin(time + 1*((v(xline.$node) gt $level) or (time lt $from)))" \
            "let high_$node = vecmin(time + 1*((v(xline.$node) lt $level) or (time lt low)))"
    }
    lappend lines "let alive = (high_ph4 lt [format %g $stop]) and (high_ph8 lt [format %g $stop])"
    return $lines
}

# lock band as the line bench finds it: lowest band whose fine 63 reaches one period, trim 64
lappend control "alterparam code = 64" "alterparam fine = 63" "set blo = 0" "set bhi = 15"
for {set index 0} {$index < 4} {incr index} {
    lappend control "let bm = floor((\$blo + \$bhi) / 2)" "set band = \"\$&bm\"" "alterparam band = \$band" "reset" $tran_search \
        {*}[alive_check] "if alive" \
        "meas tran ta when v(xline.ph0)=$level rise=4" \
        "meas tran tm when v(xline.ph4)=$level rise=1 td=\$&ta" \
        "meas tran tb when v(xline.ph8)=$level rise=1 td=\$&tm" \
        "let dl = tb - ta" "else" "let dl = 0" "end" "echo search band \$band delay \$&dl alive \$&alive" \
        "if dl ge $period" "set bhi = \$band" "else" "let nb = \$band + 1" "set blo = \"\$&nb\"" "end"
}
lappend control "echo lock band \$blo" "set lockband = \$blo"

# successive approximation at band 0, fine 0. The bracket starts at the rails, as if code 0 held the
# tap low and code 127 held it high, and every trial replaces one end with its own level.
lappend control "alterparam fine = 0" "alterparam band = 0" "set band = 0" \
    "set clo = 0" "set vlo = $vdd" "set chi = 127" "set vhi = 0" "set base = 0" "set shift = 0"
for {set bit 6} {$bit >= 0} {incr bit -1} {
    lappend control "let next = \$base + [expr {1 << $bit}]" "set code = \"\$&next\"" {*}[trial sar$bit] \
        "if \$high eq 1" "set base = \$code" "end"
}
lappend control "echo coarse code \$base"

# last three bits again in the lock band, at fine 63, inside the group of eight codes around the
# coarse code; its ends start at the band 0 levels, extended along the last bracket
lappend control "alterparam band = \$lockband" "alterparam fine = 63" "set band = \$lockband" \
    "let base = 8*floor(\$base / 8)" "set base = \"\$&base\"" \
    "let slope = (\$vhi - \$vlo) / (\$chi - \$clo)" \
    "let vb = \$vlo + slope * (\$base - \$clo)" "let vt = \$vlo + slope * (\$base + 8 - \$clo)" \
    "set vlo = \"\$&vb\"" "set vhi = \"\$&vt\"" "set clo = \$base" "let ct = \$base + 8" "set chi = \"\$&ct\""
for {set bit 2} {$bit >= 0} {incr bit -1} {
    lappend control "let next = \$base + [expr {1 << $bit}]" "set code = \"\$&next\"" {*}[trial touch$bit] \
        "if \$high eq 1" "set base = \$code" "end"
}
lappend control "set code = \$base"

# final code in the lock band: tap waveforms
lappend control "alterparam code = \$code" "echo final code \$code band \$band" "reset" $tran_final \
    "wrdata [file join $dir final.txt] [join $taps { }]"

lappend control "echo bench done" "quit" ".endc" ".end"

set deck [file join $dir duty.sp]
set handle [open $deck w]
puts $handle $circuit
puts $handle [join $control "\n"]
close $handle

set log [file join $dir duty.log]
cd $dir
if {[catch {exec {*}[spice::slotted ngspice -b $deck] > $log 2>@1} result]} {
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
foreach line [split $output "\n"] {
    if {[regexp {^(search|lock band|trial|coarse code|final code)} $line]} {
        puts $line
    }
}
if {![regexp {final code (\d+) band (\d+)} $output -> final_code final_band]} {
    fail "no final code in the log"
}

# duty of every tap over the settled cycles of the final run
set start [expr {0.2e-9 + ($trial_cycles - 5) * $period}]
set table [measure::read_table [file join $dir final.txt]]
set duties [dict create]
foreach tap $taps {
    lassign [measure::column $table $tap] times values
    dict set duties $tap [duty::mean_duty $times $values $level $start]
}
puts "tap duty %: [join [dict values [dict map {tap value} $duties {format %.2f $value}]] { }]"
lassign [duty::extremes $duties] low_tap low high_tap high
# tap8 duty of every trial, by band and trim code, for the model
puts "trial   band   code   tap8 duty %"
foreach line [split $output "\n"] {
    if {[regexp {^trial (\S+) code (\d+) band (\d+)} $line -> label code band]} {
        set table [measure::read_table [file join $dir trial_$label.txt]]
        lassign [measure::column $table v(tap8)] times values
        # a trial far from the answer can leave tap8 without a full cycle, which the table shows as such
        if {[catch {duty::mean_duty $times $values $level $start} value]} {
            puts [format "%-7s %4d   %4d   no full cycle" $label $band $code]
        } else {
            puts [format "%-7s %4d   %4d   %.3f" $label $band $code $value]
        }
    }
}
puts "trim_code = $final_code"
puts "lock_band = $final_band"
puts [format "tap_duty_min_pct = %.3f" $low]
puts [format "tap_duty_max_pct = %.3f" $high]
