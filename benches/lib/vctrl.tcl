# vctrl for every fine code, from the bias, the string and the follower at DC

namespace eval vctrl {}

# kit must define sky130_fd_sc_hd__inv_1; the codes reach the string through kit inverters as in the top level
# step 63 gives the two ends alone
proc vctrl::table {dir header netlist kit vdd {step 1}} {
    set lines [list "* zebel vctrl per fine code" ".include $header" ".include $netlist" ".include $kit"]
    lappend lines "vdda vdda 0 $vdd" "vssa vssa 0 0" "vcode code 0 0"
    set th {}
    for {set k 1} {$k <= 63} {incr k} {
        lappend lines "bth$k l_th$k 0 v = $vdd*(v(code) < [expr {$k - 0.5}])"
        lappend lines "xith$k l_th$k vssa vssa vdda vdda th$k sky130_fd_sc_hd__inv_1"
        lappend th th$k
    }
    lappend lines "xien 0 vssa vssa vdda vdda en sky130_fd_sc_hd__inv_1"
    lappend lines "xbias vdda vssa en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias"
    lappend lines "xdac vdda vssa vhi vlo [join $th " "] vdac zebel_dac"
    lappend lines "xsf vdda vssa vdac ib_sf vctrl zebel_sf"
    # the other bias outputs into loads like their consumers' diodes
    lappend lines "xdcc_load ib_dcc ib_dcc vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1" "rmon ib_mon vssa 100k" "rmon8 ib_mon8 vssa 100k" "cgate vctrl vssa 40f"
    lappend lines ".control" "set noaskquit" "dc vcode 0 63 $step" "print v(vctrl)" "quit" ".endc" ".end"
    set deck [file join $dir vctrl.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
    set log [file join $dir vctrl.log]
    if {[catch {exec {*}[spice::slotted ngspice -b $deck] >& $log}] && ![file exists $log]} {
        error "ngspice did not run $deck"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set table [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s*$} $line -> code value] && [string is double -strict $code] && [string is double -strict $value]} {
            dict set table [expr {int(round($code))}] $value
        }
    }
    set expected [expr {63 / $step + 1}]
    if {[dict size $table] != $expected || ![dict exists $table 0] || ![dict exists $table 63]} {
        error "vctrl table has [dict size $table] codes, not $expected (see $log)"
    }
    return $table
}

# level of the source in front of the kit inverter that drives th<k>, so th<k> is high from code k up
proc vctrl::th_level {k code vdd} {
    return [expr {$code >= $k ? 0.0 : $vdd}]
}

# control lines that set shell variable lth<k> to that level for every k, from vector name
proc vctrl::th_variables {name vdd} {
    set lines {}
    for {set k 1} {$k <= 63} {incr k} {
        lappend lines "let lv = $vdd * ($k gt $name)" "set lth$k = \"\$&lv\""
    }
    return $lines
}
