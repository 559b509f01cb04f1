source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib vctrl.tcl]
source [file join [file dirname [info script]] lib line_controls.tcl]

proc fail {message} {
    puts stderr "line: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
# two decks at a time: each ngspice holds 1.2 to 1.6 GB, and sign-off runs other benches beside this one
set jobs [spice::env ZEBEL_LINE_JOBS 2]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "ZEBEL_LINE_JOBS must be a positive count, not '$jobs'"
}

set frequencies {400e6 500e6 560e6}
set fine_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 24 32 40 48 56 63}
if {[spice::env ZEBEL_LINE_CODES some] eq "all"} {
    set fine_codes {}
    for {set code 0} {$code <= 63} {incr code} {
        lappend fine_codes $code
    }
}
set first_edge 0.2e-9
set ramp 50e-12
set string_settle 8e-9
set live_limit 1.4
set phase_nodes {ph0 ph1 ph4 ph5 ph8}

# kit cells
set kit [file join $dir kit_cells.spice]
if {[catch {
    spice::write_file $kit [spice::kit_cells {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_1 \
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} ""]
} message]} {
    fail $message
}

# schedules
# A transient is a list of segments {band code periods judge}, the first from the operating point.
# Each later segment starts 0.4 T before a rising edge of the clock source. judge is the number of
# periods at its end over which ph8's swing is judged, and a segment with 0 is not read.
proc segment_start {period count} {
    global first_edge
    if {$count == 0} {
        return 0.0
    }
    return [expr {$first_edge + ($count - 0.4) * $period}]
}

proc segment_times {period segments} {
    set count 0
    set times {}
    foreach segment $segments {
        set start [segment_start $period $count]
        incr count [lindex $segment 2]
        lappend times [list $start [segment_start $period $count]]
    }
    return $times
}

proc clock_text {frequency duty} {
    global vdd first_edge
    set period [expr {1.0 / $frequency}]
    return [format {[ 0 %g %g 30p 30p %g %g ]} $vdd $first_edge [expr {$duty * $period - 30e-12}] $period]
}

proc table_nodes {{taps 0}} {
    global phase_nodes
    set nodes [lmap node $phase_nodes {string cat "v(xline.$node)"}]
    if {$taps} {
        for {set k 0} {$k <= 8} {incr k} {
            lappend nodes "v(tap$k)"
        }
    }
    return $nodes
}

proc transient_lines {name frequency duty segments {steps 50}} {
    return [list "alter @vclk\[pulse\] = [clock_text $frequency $duty]" {*}[setting_lines $name $frequency $segments $steps]]
}

# the band, code and transient of a run, for any clock source
proc setting_lines {name frequency segments steps} {
    global dir vdd
    set period [expr {1.0 / $frequency}]
    set times [segment_times $period $segments]
    set lines {}
    foreach source {vmode vc0 vc1 vc2} index {0 1 2 3} {
        set values [lmap segment $segments {lindex [band_levels [lindex $segment 0]] $index}]
        lappend lines "alter @$source\[pwl\] = [pwl_text $times $values]"
    }
    for {set k 1} {$k <= 63} {incr k} {
        set values [lmap segment $segments {vctrl::th_level $k [lindex $segment 1] $vdd}]
        lappend lines "alter @vth$k\[pwl\] = [pwl_text $times $values]"
    }
    set step [expr {$period / $steps}]
    lappend lines [format "tran %g %g 0 %g" $step [lindex $times end 1] $step] \
        "wrdata [file join $dir $name.txt] [join [table_nodes] { }]"
    return $lines
}

# A hold transient's segments carry their input duty as a fifth element, and the clock source is a
# pwl that changes its duty at the segment boundaries.
proc hold_lines {name frequency segments} {
    global vdd first_edge
    set duties {}
    foreach segment $segments {
        lappend duties {*}[lrepeat [lindex $segment 2] [lindex $segment 4]]
    }
    set clock [spice::clock_pwl $vdd $first_edge [expr {1.0 / $frequency}] $duties]
    return [list "alter @vclk\[pwl\] = $clock" {*}[setting_lines $name $frequency $segments 50]]
}

# circuit
# The clock enters through a kit buffer, straight into the splitter or through the corrector at
# trim 64. Every logic input (band, thermometer code, trim, enable) comes through a kit inverter.
# Device bypass cuts about a third of the CPU at T/50. There its error is inside the step's own (code to
# code rises 0.50 against 0.53 ps rms from a T/200 run on the same fine curve), but at T/200 it moves
# ph0 to ph8 by about 1 ps, so the decks that read phase at T/200 run without it.
proc circuit {front bypass {clock pulse}} {
    global env vdd kit
    set text "* zebel line bench\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $kit\n"
    append text "\nvdd vdd 0 $vdd\n"

    append text "\n* clock\n"
    if {$clock eq "pwl"} {
        append text "vclk clk_src 0 pwl(0 0 1u 0)\n"
    } else {
        append text "vclk clk_src 0 pulse(0 $vdd 0.2n 30p 30p 0.97n 2n)\n"
    }
    append text "xcbuf clk_src 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4\n"
    if {$front eq "corrected"} {
        set trims {}
        for {set bit 0} {$bit <= 6} {incr bit} {
            set value [expr {$bit == 6 ? 0 : $vdd}]
            append text "vtrim$bit l_trim$bit 0 $value\n"
            append text "xitrim$bit l_trim$bit 0 0 vdd vdd trim$bit sky130_fd_sc_hd__inv_1\n"
            lappend trims trim$bit
        }
        append text "xdcc vdd 0 clk_in [join $trims { }] ib_dcc clk_dcc zebel_dcc\n"
        append text "xsplit vdd 0 clk_dcc ck ckb zebel_split\n"
    } else {
        append text "xsplit vdd 0 clk_in ck ckb zebel_split\n"
        append text "xdcc_load ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"
    }

    append text "\n* logic clock, phase detector and monitor\n"
    append text "xclkbuf clk_in 0 0 vdd vdd clk_div sky130_fd_sc_hd__clkbuf_1\n"
    append text "xdiv vdd 0 clk_div clk_ctl zebel_div8\n"
    append text "xbbpd vdd 0 pd0 pd8 clk_ctl late zebel_bbpd\n"
    append text "xblate late 0 0 vdd vdd d_late sky130_fd_sc_hd__buf_1\n"
    append text "xmon vdd 0 clk_ctl ib_mon clock_ok zebel_clk_monitor\n"
    append text "xbok clock_ok 0 0 vdd vdd d_clock_ok sky130_fd_sc_hd__buf_1\n"

    append text "\n* bias, string and follower\n"
    append text "xien 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1\n"
    append text "xbias vdd 0 en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias\nrmon8 ib_mon8 0 100k\n"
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
    append text "xline vdd 0 ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8\n"
    append text "+ mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8 mon8 zebel_line\n"
    for {set k 0} {$k <= 8} {incr k} {
        append text "ctap$k tap$k 0 30f\n"
    }
    foreach node {mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 mon8} {
        append text "xload_$node $node 0 0 vdd vdd load_$node sky130_fd_sc_hd__inv_1\n"
    }
    append text "\n* wire loads, estimated as in the top level\n"
    append text "ccw_vctrl vctrl 0 20f\nccw_clk_ctl clk_ctl 0 15f\nccw_pd0 pd0 0 5f\nccw_pd8 pd8 0 5f\n"
    append text "\n.options method=trap klu[expr {$bypass ? { bypass=1} : {}}]\n"
    return $text
}

proc write_deck {name front control {bypass 0} {clock pulse}} {
    global dir
    set deck [file join $dir $name.sp]
    set lines [list ".control" "set noaskquit" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "set numdgt=12" {*}$control "rusage all" "echo deck done" "quit" ".endc" ".end"]
    spice::write_file $deck "[circuit $front $bypass $clock]\n[join $lines \n]\n"
    return $deck
}

# jobs
# Decks run side by side, at most limit at once, one ngspice process each in a core slot, in the
# bench folder so that files ngspice drops stay out of the project. Each process also writes its own
# CPU time (user and system, from the shell's times) beside its log.
proc run_decks {decks limit} {
    global dir
    set ::env(OMP_NUM_THREADS) 1
    set waiting $decks
    set running {}
    set texts [dict create]
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $limit && [llength $waiting]} {
            set deck [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set log [file rootname $deck].log
            set mark $log.status
            file delete -force $mark $log.cpu
            exec sh -c {cd "$4" && sh -c "$5" sh ngspice -b "$1" > "$2" 2>&1; status=$?; times > "$2.cpu"; echo $status > "$3"} \
                sh $deck $log $mark $dir [spice::slot_script] &
            lappend running $deck
        }
        after 2000
        set still {}
        foreach deck $running {
            set mark [file rootname $deck].log.status
            if {[file exists $mark] && [file size $mark] > 0} {
                set log [file rootname $deck].log
                set status [string trim [spice::read_file $mark]]
                if {[catch {spice::check $deck $log [expr {$status ne "0"}] 0} text]} {
                    fail $text
                }
                if {[string first "deck done" $text] < 0} {
                    fail "ngspice stopped before the end of $deck (see $log)"
                }
                set usage [spice::usage $log]
                if {[catch {measure::process_cpu [spice::read_file $log.cpu]} cpu]} {
                    fail "$log.cpu: $cpu"
                }
                puts [format "line: %s took %.0f CPU s of analysis, %.0f CPU s in all, %.0f s wall" \
                    [file tail [file rootname $deck]] [dict get $usage cpu] $cpu [dict get $usage elapsed]]
                dict set texts $deck $text
            } else {
                lappend still $deck
            }
        }
        set running $still
    }
    return $texts
}

# A piece is one part's control lines: dict name front clock bypass control weight, and first where
# its vectors must be made before any tran of the process. The pieces of one circuit share at most
# limit processes, the heaviest first to the lightest process, because each process pays the
# netlist's expansion (3 to 8 CPU s with nominal devices, 32 to 85 with mismatch) before its first
# analysis. Every piece sets its own bypass and frees its plots when done, and its analysis CPU is
# the step of the running total across it.
proc run_pieces {stage pieces limit} {
    set groups [dict create]
    foreach piece [lsort -real -decreasing -index end [lmap piece $pieces {list $piece [dict get $piece weight]}]] {
        set piece [lindex $piece 0]
        dict lappend groups "[dict get $piece front] [dict get $piece clock]" $piece
    }
    set decks {}
    set members [dict create]
    set count 0
    dict for {kind group} $groups {
        lassign $kind front clock
        set size [expr {min($limit, [llength $group])}]
        set bins [lrepeat $size {}]
        set loads [lrepeat $size 0.0]
        foreach piece $group {
            set lightest 0
            for {set k 1} {$k < $size} {incr k} {
                if {[lindex $loads $k] < [lindex $loads $lightest]} {
                    set lightest $k
                }
            }
            set bin [lindex $bins $lightest]
            if {[dict exists $piece first] && [dict get $piece first]} {
                set bin [linsert $bin 0 $piece]
            } else {
                lappend bin $piece
            }
            lset bins $lightest $bin
            lset loads $lightest [expr {[lindex $loads $lightest] + [dict get $piece weight]}]
        }
        foreach bin $bins {
            incr count
            set name [expr {[llength $bin] == 1 ? [dict get [lindex $bin 0] name] : "${stage}_$count"}]
            set control {}
            foreach piece $bin {
                lappend control "option bypass=[dict get $piece bypass]" {*}[dict get $piece control] \
                    "echo piece [dict get $piece name] done" "rusage time" "destroy all"
            }
            set deck [write_deck $name $front $control [dict get [lindex $bin 0] bypass] $clock]
            lappend decks $deck
            dict set members $deck [lmap piece $bin {dict get $piece name}]
        }
    }
    set texts [run_decks $decks $limit]
    set result [dict create]
    foreach deck $decks {
        set text [dict get $texts $deck]
        set names [dict get $members $deck]
        if {[catch {measure::piece_cpu $text $names} times]} {
            fail "[file tail $deck]: $times"
        }
        foreach name $names cpu $times {
            if {[llength $names] > 1} {
                puts [format "line: %s took %.0f CPU s of analysis" $name $cpu]
            }
            dict set result $name $text
        }
    }
    return $result
}

# reading
proc read_edges {name} {
    global dir level
    set table [measure::read_table [file join $dir $name.txt]]
    set edges [dict create]
    foreach node {ph0 ph1 ph4 ph5 ph8} {
        lassign [measure::column $table "v(xline.$node)"] times values
        dict set edges $node [measure::crossings $times $values $level rise]
    }
    lassign [measure::column $table "v(xline.ph8)"] times values
    return [list $table $edges $times $values]
}

# one record a read segment: dict of band code frequency live delay lead, delay and lead empty where
# ph8 has no edge to read. A segment that follows a band change or the operating point is read from
# its second edge on, because the first edge after a switch still carries the earlier setting's history.
proc read_transient {name frequency segments} {
    global vdd
    set period [expr {1.0 / $frequency}]
    lassign [read_edges $name] table edges times values
    set records {}
    set previous ""
    foreach segment $segments window [segment_times $period $segments] {
        lassign $segment band code periods judge
        lassign $window start stop
        set skip [expr {$band ne $previous ? 1.6 * $period : 0.0}]
        set previous $band
        if {$judge == 0} {
            continue
        }
        set swing [measure::full_swing $times $values $stop $period $judge $vdd]
        if {[catch {measure::last_delay $edges [expr {$start + $skip}] $stop $period} result]} {
            set delay ""
            set lead ""
        } else {
            lassign $result delay first fifth
            set lead [expr {$first - $fifth}]
        }
        set live [expr {$swing && $delay ne ""}]
        set phase ""
        foreach t [dict get $edges ph0] {
            if {$t >= $start} {
                set phase [expr {fmod($t - $start, $period)}]
                break
            }
        }
        lappend records [dict create band $band code $code frequency $frequency period $period live $live \
            delay $delay lead $lead phase $phase]
    }
    return $records
}

proc megahertz {frequency} {
    return [format %.0f [expr {$frequency / 1e6}]]
}

proc settle_periods {frequency} {
    global string_settle
    return [expr {int(ceil($string_settle * $frequency))}]
}

# lock point on the phase detector
# Band by bisection on late at fine 63, then the code by bisection at T/50. A nominal deck then walks
# at T/200 until the decision turns between neighbouring codes, from one code above the bracket,
# because T/50 reads the delay about 5 ps long and the turn at T/200 lies one or two codes higher. A
# mismatch sample reads its taps at T/50 (tap spacing within about 0.7 ps of T/200), so its bracket is
# the turn, and every code run writes its taps. Each run starts in band 0 and switches after two
# periods, as a running line moves between bands. Device bypass is on for the band search alone,
# because in a code run it moves the taps and the decisions near the turn. Every vector is made before
# the first tran, because one made later belongs to that tran's plot and is gone after the next tran.
proc band_variables {variable} {
    global vdd
    return [list "let md = floor(\$$variable / 8)" "let co = \$$variable - 8 * md" \
        "let vb = $vdd * (1 - md)" "set lm = \"\$&vb\"" \
        "let vb = $vdd * (1 - (co - 2 * floor(co / 2)))" "set l0 = \"\$&vb\"" \
        "let vb = $vdd * (1 - (floor(co / 2) - 2 * floor(co / 4)))" "set l1 = \"\$&vb\"" \
        "let vb = $vdd * (1 - floor(co / 4))" "set l2 = \"\$&vb\""]
}

proc search_run {steps table} {
    global ramp vdd dir
    set frequency 500e6
    set period [expr {1.0 / $frequency}]
    set switch [segment_start $period 2]
    set stop [segment_start $period 8]
    set lines [list "alter @vclk\[pulse\] = [clock_text $frequency 0.5]"]
    foreach source {vmode vc0 vc1 vc2} first [band_levels 0] variable {lm l0 l1 l2} {
        lappend lines [format {alter @%s[pwl] = [ 0 %g %.6g %g %.6g $%s %.6g $%s ]} $source $first $switch $first \
            [expr {$switch + $ramp}] $variable $stop $variable]
    }
    for {set k 1} {$k <= 63} {incr k} {
        lappend lines [format {alter @vth%d[pwl] = [ 0 $lth%d 1e-6 $lth%d ]} $k $k $k]
    }
    set step [expr {$period / $steps}]
    lappend lines [format "tran %g %g 0 %g" $step $stop $step] \
        [format "meas tran lateavg avg v(xbbpd.hold) from=%.6g to=%.6g" [expr {$stop - 3 * $period}] $stop] \
        "let islate = lateavg gt [expr {$vdd / 2}]"
    if {$table ne ""} {
        lappend lines "wrdata [file join $dir $table.txt] [join [table_nodes 1] { }]"
    }
    return $lines
}

set walk_limit 12
set code_limit 10

# ph8's residual er (tap8 less tap0, less a period) on the tap0 edge that lock_offsets reads
proc residual_lines {} {
    global level
    set period 2e-9
    set start [expr {[segment_start $period 8] - 2.5 * $period}]
    return [list [format "meas tran tz0 when v(tap0)=%g rise=1 td=%.6g" $level $start] \
        "let tdv = tz0 + [expr {$period / 2}]" "set tds = \"\$&tdv\"" \
        [format "meas tran tz8 when v(tap8)=%g rise=1 td=\$tds" $level] "let er = tz8 - tz0 - $period"]
}

# next code run, from ph8's residual: the code where the residual would cross zero between the
# highest early code ce and the lowest late code cl, or from the one of them that is known (or the
# lock band's fine 63 in the band search) at about 2.5 ps a code, or mid-band with nothing known.
# Where the last two runs went the same way, the code is pushed one further, because the detector's
# own offset moves the turn off zero. The code stays strictly between ce and cl and inside low to high.
proc next_code_lines {low high} {
    set slope 2.5e-12
    return [list "let nx = 31" \
        "let up = 63" "let eu = eg" "if cl le 63" "let up = cl" "let eu = el" "end" \
        "if ce ge 0" \
            "if cl le 63 | gd eq 1" \
                "if eu gt ee" "let nx = ce + (up - ce) * (0 - ee) / (eu - ee)" "else" "let nx = (ce + cl) / 2" "end" \
            "else" "let nx = ce - ee / $slope" "end" \
        "else" "if cl le 63 | gd eq 1" "let nx = up - eu / $slope" "end" "end" \
        "let nx = floor(nx + 0.5)" \
        "if same eq 1" "if last eq 1" "let nx = nx - 1" "else" "let nx = nx + 1" "end" "end" \
        "if nx le ce" "let nx = ce + 1" "end" "if nx ge cl" "let nx = cl - 1" "end" \
        "if nx lt $low" "let nx = $low" "end" "if nx gt $high" "let nx = $high" "end" \
        "let cm = nx"]
}

proc lock_control {} {
    global vdd sample walk_limit code_limit
    set lines {}
    foreach {name value} {blo 0 bhi 15 bm 0 clo 0 chi 63 cm 63 found 0 islate 0 lv 0 md 0 co 0 vb 0
            lo -1 hi 64 sz 1 dir 0 gap 65 ce -1 cl 64 ee 0 el 0 er 0 tdv 0 gd 0 eg 0 nx 0 up 0 eu 0
            last -1 same 0 done 0} {
        lappend lines "let $name = $value"
    }

    # band search, with the lock band's residual at fine 63 kept where its run settles the band
    lappend lines {*}[vctrl::th_variables cm $vdd] "option bypass=1"
    for {set step 0} {$step < 4} {incr step} {
        lappend lines "let bm = floor((blo + bhi) / 2)" "set bmv = \"\$&bm\"" {*}[band_variables bmv] \
            {*}[search_run 50 ""] "echo search band \$&bm late \$&islate" \
            "if islate" "let bhi = bm" "if bm eq blo" {*}[residual_lines] "let gd = 1" "let eg = er" \
            "echo band \$&bm residual \$&er" "end" \
            "else" "let blo = bm + 1" "end"
    }
    lappend lines "option bypass=0" "set bv = \"\$&blo\"" "echo lock band \$bv" {*}[band_variables bv]

    # Code search on the residual. A sample stops at neighbouring codes or at a band end it has run. A
    # nominal corner stops as the bisection did, at neighbours, at fine 62 early or at fine 1 late,
    # because its walk starts above the bracket.
    set low [expr {$sample ? 0 : 1}]
    set high [expr {$sample ? 63 : 62}]
    lappend lines {*}[next_code_lines $low $high]
    for {set step 0} {$step < $code_limit} {incr step} {
        lappend lines "if done eq 0" {*}[vctrl::th_variables cm $vdd] \
            {*}[search_run 50 [expr {$sample ? "code$step" : ""}]] \
            {*}[residual_lines] "echo search code \$&cm late \$&islate residual \$&er" \
            "let same = 0" "if islate eq last" "let same = 1" "end" "let last = islate" \
            "if islate" "let cl = cm" "let el = er" "else" "let ce = cm" "let ee = er" "end" \
            "let gap = cl - ce" "if gap eq 1" "let done = 1" "end" \
            "if ce eq $high" "let done = 1" "end" "if cl eq $low" "let done = 1" "end" \
            "if done eq 0" {*}[next_code_lines $low $high] "end" \
            "end"
    }
    lappend lines "echo code search end \$&done" "let clo = ce" "let chi = cl" \
        "if ce lt 0" "let clo = 0" "end" "if cl gt 63" "let chi = 63" "end"
    if {$sample} {
        return $lines
    }

    # The walk keeps the highest early code lo and the lowest late code hi it has decided. Until it has
    # decided both ways it steps away from the decided side, doubling its step (up to 16 codes) while
    # the decisions repeat; once it has both, it halves the gap until the two codes are neighbours.
    # found is 2 where the band's end is reached with no turn.
    lappend lines "let cm = min(chi + 1, 63)"
    for {set step 0} {$step < $walk_limit} {incr step} {
        lappend lines "if found eq 0" {*}[vctrl::th_variables cm $vdd] {*}[search_run 200 walk$step] \
            "echo walk $step code \$&cm late \$&islate" \
            "if islate" "if cm lt hi" "let hi = cm" "end" "else" "if cm gt lo" "let lo = cm" "end" "end" \
            "let gap = hi - lo" \
            "if lo lt 0" \
                "if dir eq -1" "let sz = 2 * sz" "else" "let sz = 1" "end" "if sz gt 16" "let sz = 16" "end" \
                "let dir = -1" "let cm = hi - sz" "if cm lt 0" "let cm = 0" "end" "if hi eq 0" "let found = 2" "end" \
            "else" "if hi gt 63" \
                "if dir eq 1" "let sz = 2 * sz" "else" "let sz = 1" "end" "if sz gt 16" "let sz = 16" "end" \
                "let dir = 1" "let cm = lo + sz" "if cm gt 63" "let cm = 63" "end" "if lo eq 63" "let found = 2" "end" \
            "else" "if gap eq 1" "let found = 1" "else" "let cm = floor((lo + hi) / 2)" "end" "end" "end" \
            "end"
    }
    lappend lines "echo walk end found \$&found"
    return $lines
}

# tap offsets from tap0 of the tap0 edge that starts 2.5 periods before the end of a run
proc lock_offsets {name} {
    global dir level
    set period 2e-9
    set table [measure::read_table [file join $dir $name.txt]]
    set taps {}
    for {set k 0} {$k <= 8} {incr k} {
        lassign [measure::column $table "v(tap$k)"] times values
        lappend taps [measure::crossings $times $values $level rise]
    }
    set stop [segment_start $period 8]
    return [measure::tap_offsets $taps $period [expr {$stop - 2.5 * $period}]]
}

proc lock_figures {text} {
    global sample walk_limit
    if {![regexp {lock band (\d+)} $text -> band]} {
        fail "no lock band in the lock deck's log"
    }
    set runs {}
    set names [dict create]
    if {$sample} {
        set source "code search"
        set step 0
        foreach {all code late} [regexp -all -inline -line {^search code (\S+) late (\S+)} $text] {
            set code [expr {int(round($code))}]
            lappend runs [list $code [expr {int(round($late))}]]
            dict set names $code code$step
            incr step
        }
    } else {
        set source "walk"
        if {![regexp {walk end found (\S+)} $text -> found]} {
            fail "the walk did not end in the lock deck's log"
        }
        if {int(round($found)) ni {1 2}} {
            fail "the phase detector's decision did not turn in $walk_limit walk runs"
        }
        foreach {all step code late} [regexp -all -inline -line {^walk (\d+) code (\S+) late (\S+)} $text] {
            set code [expr {int(round($code))}]
            lappend runs [list $code [expr {int(round($late))}]]
            dict set names $code walk$step
        }
    }
    puts "lock band $band, phase detector on the $source: [join [lmap run $runs {format %s:%s {*}$run}] { }] (code:late)"
    if {[catch {measure::lock_codes $runs} point]} {
        fail "tap error: $point"
    }

    # a band whose every code is early (or late) keeps the residual of its end code in the tap error
    if {[lindex $point 0] eq "end"} {
        set code [lindex $point 1]
        if {[catch {
            set errors {}
            set k 0
            foreach offset [lock_offsets [dict get $names $code]] {
                incr k
                lappend errors [expr {$offset - $k * 2e-9 / 8}]
            }
        } message]} {
            fail "tap error: $message"
        }
        puts "the decision does not turn inside band $band, every code [expr {$code == 0 ? "late" : "early"}],\
            so the residual at fine $code counts; tap errors (ps): [join [lmap value $errors {format %.2f [expr {$value * 1e12}]}] { }]"
        puts [format "tap_error_max_ps = %.3f" [expr {[measure::worst_abs $errors] * 1e12}]]
        return
    }
    lassign $point kind early late
    if {[catch {
        set errors [measure::turn_errors [lock_offsets [dict get $names $early]] \
            [lock_offsets [dict get $names $late]] 2e-9]
    } message]} {
        fail "tap error: $message"
    }
    set step [expr {[lindex [lock_offsets [dict get $names $late]] end] - [lindex [lock_offsets [dict get $names $early]] end]}]
    if {$step <= 0} {
        puts [format "ph8 at fine %d lies %.2f ps before fine %d, a falling fine step; the turn is read halfway" \
            $late [expr {-$step * 1e12}] $early]
    }
    puts "decision turns between fine $early and $late; tap errors (ps): [join [lmap value $errors {format %.2f [expr {$value * 1e12}]}] { }]"
    puts [format "tap_error_max_ps = %.3f" [expr {[measure::worst_abs $errors] * 1e12}]]
}

# first runs: the slow end of every band at each frequency, the lock point, the cold start through
# the corrector
# The lock piece's weight counts its ten runs of eight periods at 500 MHz and, at a nominal corner,
# about three walk runs at four times the steps.
proc piece {name front control weight {bypass 1} {clock pulse}} {
    return [dict create name $name front $front clock $clock bypass $bypass control $control weight $weight]
}

set lock_piece [dict merge [piece lock direct [lock_control] [expr {$sample ? 176e-9 : 352e-9}] 0] {first 1}]
if {$sample} {
    set texts [run_pieces first [list $lock_piece] 1]
    lock_figures [dict get $texts lock]
    exit 0
}

set pieces [list $lock_piece]
set transients [dict create]
foreach frequency $frequencies {
    set segments [list [list 0 63 2 0]]
    for {set band 0} {$band < 16} {incr band} {
        lappend segments [list $band 63 4 1]
    }
    set name range_[megahertz $frequency]
    dict set transients $name [list $frequency $segments]
    lappend pieces [piece $name direct [transient_lines $name $frequency 0.5 $segments] \
        [lindex [segment_times [expr {1.0 / $frequency}] $segments] end 1]]
}

set cold_frequency 560e6
set control {}
set weight 0.0
foreach duty {0.4 0.6} {
    set name cold_[format %.0f [expr {$duty * 100}]]
    set segments [list [list 0 0 20 5]]
    dict set transients $name [list $cold_frequency $segments]
    lappend control {*}[transient_lines $name $cold_frequency $duty $segments]
    set weight [expr {$weight + [lindex [segment_times [expr {1.0 / $cold_frequency}] $segments] end 1]}]
}
lappend pieces [piece cold corrected $control $weight]

set texts [run_pieces first $pieces $jobs]
lock_figures [dict get $texts lock]

set records {}
foreach frequency $frequencies {
    set name range_[megahertz $frequency]
    if {[catch {read_transient $name $frequency [lindex [dict get $transients $name] 1]} result]} {
        fail "$name: $result"
    }
    lappend records {*}$result
}

proc find_record {records frequency band code} {
    foreach record $records {
        if {[dict get $record frequency] == $frequency && [dict get $record band] == $band
                && [dict get $record code] == $code} {
            return $record
        }
    }
    return ""
}

puts "ph0 to ph8 at fine 63 (ns), dead where no figure:"
puts "band  [join [lmap frequency $frequencies {format %8s [megahertz $frequency]MHz}] {}]"
for {set band 0} {$band < 16} {incr band} {
    set row [format "%4d  " $band]
    foreach frequency $frequencies {
        set record [find_record $records $frequency $band 63]
        if {[dict get $record live]} {
            append row [format %8.4f [expr {[dict get $record delay] * 1e9}]]
        } else {
            append row "    dead"
        }
    }
    puts $row
}

# second runs: the fine curves. The bands are split into three runs of neighbouring bands, the fastest
# at 560 MHz (band 0 there gives the top of the lock range) and the slowest at 400 MHz, each band at a
# frequency where the range run found its slow end live, at or below the live limit where it can be.
# The band at each boundary is read at both frequencies, because the delay at fine 63 reads up to 2%
# longer at 400 MHz than at 560 MHz, and an overlap must come from two curves read at one frequency.

# A code is held for as many periods as the first ph0 edge after the switch needs to reach ph8, from
# the slow end's delay and ph0 phase. ph0 comes up to 0.15 T earlier at lower codes, through the lead
# cells, so a phase closer than that to the switch is taken a period later.
proc fine_hold {records frequency band} {
    set period [expr {1.0 / $frequency}]
    set slow [find_record $records $frequency $band 63]
    if {$slow eq "" || ![dict get $slow live] || [dict get $slow phase] eq ""} {
        return 3
    }
    set delay [dict get $slow delay]
    if {$delay <= $period} {
        return 2
    }
    set phase [dict get $slow phase]
    if {$phase < 0.15 * $period} {
        set phase [expr {$phase + 0.85 * $period}]
    }
    return [expr {max(2, int(ceil(($phase + $delay) / $period + 0.05)))}]
}

set base [dict create]
set cost [dict create]
set penalty [dict create]
foreach frequency $frequencies {
    dict set base $frequency [expr {2 * ([settle_periods $frequency] + 40) / $frequency}]
    for {set band 0} {$band < 16} {incr band} {
        dict set cost $frequency,$band \
            [expr {([llength $fine_codes] * [fine_hold $records $frequency $band] + [settle_periods $frequency]) / $frequency}]
        set record [find_record $records $frequency $band 63]
        if {![dict get $record live]} {
            dict set penalty $frequency,$band 1000
        } elseif {[dict get $record delay] > $live_limit / $frequency} {
            dict set penalty $frequency,$band 1
        } else {
            dict set penalty $frequency,$band 0
        }
    }
}
if {[catch {measure::band_split [lsort -real -decreasing $frequencies] 16 $cost $penalty $base} split]} {
    fail $split
}
set fine_bands [dict create]
foreach frequency [lsort -real -decreasing $frequencies] run $split {
    dict set fine_bands $frequency $run
    puts "fine curves at [megahertz $frequency] MHz: bands [join $run {, }]"
}
# A band at the boundary of two runs is read in full where a code costs less time and at its two ends
# alone at the other frequency, which is all its overlap needs there. An ends-only read walks to its
# far end in steps of eight codes that are not read, because a full-scale step of the string read
# 3 ps short at ss_125C_1v71 after twice its settling time.
set ends_only [dict create]
foreach frequency $frequencies {
    if {![dict exists $fine_bands $frequency]} {
        continue
    }
    foreach band [dict get $fine_bands $frequency] {
        foreach other $frequencies {
            if {$other == $frequency || ![dict exists $fine_bands $other] || $band ni [dict get $fine_bands $other]} {
                continue
            }
            set here [expr {[fine_hold $records $frequency $band] / $frequency}]
            set there [expr {[fine_hold $records $other $band] / $other}]
            if {$here > $there || ($here == $there && $frequency < $other)} {
                dict set ends_only $frequency,$band 1
            }
        }
    }
}

# Each run goes to decks of at most four bands, so the longest deck sets less of the wall time. A deck
# starts in its first band and code for twice the string's settling time, because a line started from
# the operating point read fine 0 of its first band 5 ps long at ss_125C_1v71 after eight periods.
set fine_limit 4
set pieces {}
foreach frequency $frequencies {
    set bands [expr {[dict exists $fine_bands $frequency] ? [dict get $fine_bands $frequency] : {}}]
    set groups {}
    set count [expr {int(ceil([llength $bands] / double($fine_limit)))}]
    set size [expr {$count ? int(ceil([llength $bands] / double($count))) : 0}]
    for {set k 0} {$k < $count} {incr k} {
        lappend groups [lrange $bands [expr {$k * $size}] [expr {($k + 1) * $size - 1}]]
    }
    set part 0
    foreach group $groups {
        if {[llength $group] == 0} {
            continue
        }
        incr part
        set codes $fine_codes
        set segments {}
        foreach band $group {
            set hold [fine_hold $records $frequency $band]
            if {[llength $segments] == 0} {
                lappend segments [list $band [lindex $codes 0] [expr {2 * [settle_periods $frequency]}] 0]
            }
            # the first code after a band change or the start reads long for a few periods
            set sparse [dict exists $ends_only $frequency,$band]
            set first 1
            foreach code [lrange $codes 0 end-1] {
                if {$first} {
                    lappend segments [list $band $code [expr {max($hold, 6)}] 1]
                } elseif {!$sparse} {
                    lappend segments [list $band $code $hold 1]
                } elseif {$code % 8 == 0} {
                    lappend segments [list $band $code $hold 0]
                }
                set first 0
            }
            lappend segments [list $band [lindex $codes end] [expr {[settle_periods $frequency] + $hold}] 1]
            set codes [lreverse $codes]
        }
        set name fine_[megahertz $frequency]_$part
        dict set transients $name [list $frequency $segments]
        lappend pieces [piece $name direct [transient_lines $name $frequency 0.5 $segments] \
            [lindex [segment_times [expr {1.0 / $frequency}] $segments] end 1]]
    }
}
run_pieces second $pieces $jobs

set fine_records {}
set cold_records {}
dict for {name transient} $transients {
    lassign $transient frequency segments
    if {![string match fine_* $name] && ![string match cold_* $name]} {
        continue
    }
    if {[catch {read_transient $name $frequency $segments} result]} {
        fail "$name: $result"
    }
    switch -glob $name {
        fine_* {lappend fine_records {*}$result}
        cold_* {lappend cold_records {*}[lmap record $result {dict set record name $name}]}
    }
}

# third runs: the live holds
# At each frequency the start setting is held from rest for 20 periods at 48% and at 52% input duty.
# The slowest mode-0 and mode-1 settings at or below the limit among the scans and the fine curves
# (the line's delay hardly depends on the input frequency, so a curve read at another frequency
# places its codes) are held at 48% and 52%, because mode 0 can die at a shorter delay than mode 1.
# The lock band at fine 63 is held at 44% and 56%, the trials of the trim search in the lock band.
# Each of these is settled once and then held 20 periods at each of its duties, and the settings are
# shared out between the two starts from rest.
proc percent {duty} {
    return [format %.0f [expr {$duty * 100}]]
}

set pieces {}
foreach frequency $frequencies {
    set period [expr {1.0 / $frequency}]
    set settings [dict create]
    foreach mode {0 1} {
        if {[catch {measure::slowest_below [concat $records $fine_records] $mode [expr {$live_limit * $period}]} choice]} {
            fail "[megahertz $frequency] MHz: $choice"
        }
        lassign $choice band code
        dict lappend settings "$band $code" 0.48 0.52
    }
    if {[catch {measure::lock_band $records $frequency} band]} {
        fail "[megahertz $frequency] MHz: $band"
    }
    if {$band eq ""} {
        puts "no band reaches one period at fine 63 at [megahertz $frequency] MHz, so the band search ends in cal_fail there"
    } else {
        set delay [dict get [find_record $records $frequency $band 63] delay]
        puts "lock band at [megahertz $frequency] MHz: band $band, fine 63 at\
            [expr {$delay eq "" ? "no edge" : "[format %.3f [expr {$delay / $period}]] T"}] in the range run"
        dict lappend settings "$band 63" 0.44 0.56
    }

    # settings with more duties first, each to the shorter of the two transients
    set runs [dict create 0.48 [list [list 0 0 20 5 0.48]] 0.52 [list [list 0 0 20 5 0.52]]]
    set loads [dict create 0.48 20 0.52 20]
    set order [lsort -integer -decreasing -index 1 [lmap {setting duties} $settings {list $setting [llength $duties]}]]
    foreach pair $order {
        set setting [lindex $pair 0]
        set start [expr {[dict get $loads 0.52] < [dict get $loads 0.48] ? 0.52 : 0.48}]
        set settle [settle_periods $frequency]
        foreach duty [dict get $settings $setting] {
            dict lappend runs $start [list {*}$setting [expr {$settle + 20}] 5 $duty]
            dict incr loads $start [expr {$settle + 20}]
            set settle 0
        }
    }
    dict for {start segments} $runs {
        set name live_[megahertz $frequency]_[percent $start]
        dict set transients $name [list $frequency $segments]
        if {[catch {hold_lines $name $frequency $segments} lines]} {
            fail "$name: $lines"
        }
        lappend pieces [piece $name direct $lines [lindex [segment_times $period $segments] end 1] 1 pwl]
        set text "band 0 fine 0"
        set previous ""
        foreach segment [lrange $segments 1 end] {
            lassign $segment band code periods judge duty
            if {"$band $code" ne $previous} {
                append text [format ", band %d fine %d at" $band $code]
                set previous "$band $code"
            }
            append text " [percent $duty]%"
        }
        puts "held at [megahertz $frequency] MHz from rest at [percent $start]%: $text"
    }
}
run_pieces third $pieces $jobs

set live_records {}
dict for {name transient} $transients {
    lassign $transient frequency segments
    if {[string match live_* $name]} {
        if {[catch {read_transient $name $frequency $segments} result]} {
            fail "$name: $result"
        }
        set rest 1
        foreach record $result segment $segments {
            lappend live_records [dict merge $record [dict create name $name duty [lindex $segment 4] rest $rest]]
            set rest 0
        }
    }
}

# live settings
set dead {}
foreach record $live_records {
    dict with record {
        set text [expr {$delay eq "" ? "no edge at ph8" : [format "%.4f ns, %.3f T" [expr {$delay * 1e9}] [expr {$delay / $period}]]}]
        puts [format "hold at %s MHz, %s%%: band %2d fine %2d%s, %s, %s" [megahertz $frequency] [percent $duty] $band $code \
            [expr {$rest ? " from rest" : ""}] [expr {$live ? "live" : "dead"}] $text]
        if {!$live} {
            lappend dead "band $band fine $code at [megahertz $frequency] MHz and [percent $duty]%"
        }
    }
}
puts "dead holds: [expr {[llength $dead] ? [join $dead {, }] : "none"}]"
foreach record $cold_records {
    dict with record {
        set text [expr {$delay eq "" ? "no edge at ph8" : [format "%.4f ns, %.3f T" [expr {$delay * 1e9}] [expr {$delay / $period}]]}]
        puts [format "%s: band %2d fine %2d %s, %s" $name $band $code [expr {$live ? "live" : "dead"}] $text]
    }
}
if {[catch {measure::live_settings [concat $records $fine_records $live_records $cold_records] $live_limit} result]} {
    fail "live settings: $result"
}
lassign $result value source
puts "live settings: $source"
puts [format "live_settings = %.3f" $value]

set cold_ok 1
foreach record $cold_records {
    set cold_ok [expr {$cold_ok && [dict get $record live]}]
}
puts "cold_start_ok = $cold_ok"

# fine curve, one a band and frequency read
set curves [dict create]
set gaps {}
dict for {frequency bands} $fine_bands {
    foreach band $bands {
        set curve [dict create]
        set dead {}
        foreach record $fine_records {
            if {[dict get $record band] == $band && [dict get $record frequency] == $frequency} {
                if {[dict get $record live]} {
                    dict set curve [dict get $record code] [dict get $record delay]
                } else {
                    lappend dead [dict get $record code]
                }
            }
        }
        if {[llength $dead]} {
            lappend gaps "band $band dead at fine [join $dead ,] at [megahertz $frequency] MHz"
        }
        dict set curves $frequency,$band $curve
    }
}
set rises {}
foreach key [lsort -dictionary [dict keys $curves]] {
    lassign [split $key ,] frequency band
    set curve [dict get $curves $key]
    set row {}
    set codes [lsort -integer [dict keys $curve]]
    set ends [expr {[dict exists $curve 0] && [dict exists $curve 63] ?
        [format "%.4f to %.4f ns" [expr {[dict get $curve 0] * 1e9}] [expr {[dict get $curve 63] * 1e9}]] : "ends dead"}]
    if {[dict exists $ends_only $key]} {
        puts [format "band %2d at %s MHz, %s, ends only" $band [megahertz $frequency] $ends]
        continue
    }
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        lappend row [expr {[dict get $curve $high] - [dict get $curve $low]}]
    }
    lappend rises {*}$row
    puts [format "band %2d at %s MHz, %s, rise between sampled codes (ps): %s" $band \
        [megahertz $frequency] $ends [join [lmap value $row {format %.2f [expr {$value * 1e12}]}] " "]]
}
if {[llength $gaps]} {
    puts stderr "line: no fine curve figure, [join $gaps {, }]"
} elseif {[llength $rises] == 0} {
    puts stderr "line: no fine curve read"
} else {
    puts [format "fine_rise_min_ps = %.3f" [expr {[lindex [lsort -real $rises] 0] * 1e12}]]
}

# lock range
set slowest ""
foreach record [concat $records $fine_records] {
    if {[dict get $record frequency] == 400e6 && [dict get $record live]
            && ($slowest eq "" || [dict get $record delay] > [lindex $slowest 0])} {
        set slowest [list [dict get $record delay] [dict get $record band] [dict get $record code]]
    }
}
if {$slowest eq ""} {
    puts stderr "line: no live setting at 400 MHz"
} else {
    puts [format "slowest live setting at 400 MHz: band %d fine %d, %.4f ns" [lindex $slowest 1] [lindex $slowest 2] \
        [expr {[lindex $slowest 0] * 1e9}]]
    puts [format "lock_min_mhz = %.2f" [expr {1e-6 / [lindex $slowest 0]}]]
}
set fastest [find_record $fine_records 560e6 0 0]
if {$fastest eq "" || ![dict get $fastest live]} {
    puts stderr "line: band 0 at fine 0 is dead at 560 MHz"
} else {
    puts [format "lock_max_mhz = %.2f" [expr {1e-6 / [dict get $fastest delay]}]]
}

# band overlap, each pair from two curves read at one frequency
set overlaps {}
set broken {}
for {set band 0} {$band < 15} {incr band} {
    set next [expr {$band + 1}]
    set ends {}
    set shared ""
    dict for {frequency bands} $fine_bands {
        if {$band in $bands && $next in $bands} {
            set shared $frequency
        }
    }
    if {$shared eq ""} {
        lappend broken "bands $band and $next not read at one frequency"
        continue
    }
    foreach pair [list [list $band 0] [list $band 63] [list $next 0] [list $next 63]] {
        lassign $pair b c
        if {[dict exists $curves $shared,$b $c]} {
            lappend ends [dict get $curves $shared,$b $c]
        }
    }
    if {[llength $ends] < 4} {
        lappend broken "bands $band and $next not both live at [megahertz $shared] MHz"
    } elseif {[catch {measure::overlap_pct {*}$ends} value]} {
        lappend broken "bands $band and $next: $value"
    } else {
        lappend overlaps [format %.1f $value]
    }
}
puts "band overlap (%), bands 0 and 1 first: [join $overlaps { }]"
if {[llength $broken]} {
    puts stderr "line: no band overlap figure, [join $broken {, }]"
} else {
    puts [format "band_overlap_min_pct = %.2f" [lindex [lsort -real $overlaps] 0]]
}

# lead error at both ends of every band
set leads {}
foreach record $fine_records {
    if {[dict get $record code] in {0 63} && [dict get $record live]} {
        lappend leads [dict get $record lead]
    }
}
if {[llength $leads]} {
    puts [format "lead_error_max_ps = %.3f" [expr {[measure::worst_abs $leads] * 1e12}]]
}
