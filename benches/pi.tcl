set here [file dirname [info script]]
source [file join $here lib pi_code.tcl]
source [file join $here lib pi_dnl.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "pi bench: $name is not set"
    }
    return $::env($name)
}

# both blocks must be in the netlist; the kit inverter is added unless it is there too
proc kit_inverter {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    foreach cell {zebel_tap_mux zebel_pi} {
        if {![regexp -nocase "\\.subckt\\s+$cell\\s" $text]} {
            error "pi bench: $cell is not in $netlist, so the bench's cell list must name it"
        }
    }
    set name sky130_fd_sc_hd__inv_1
    if {[regexp -nocase "\\.subckt\\s+$name\\s" $text]} {
        return ""
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set handle [open [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -nocase "\\.subckt\\s+$name\\s.*?\\n\\.ends\[^\\n\]*" $text cell]} {
        error "pi bench: $name not found in the kit library"
    }
    return $cell
}

# one level per code for a control net, held from start of the code
proc control_wave {net codes start hold delay vdd} {
    set points {}
    set previous ""
    set time $start
    foreach code $codes {
        set level [dict get [pi_code $code] $net]
        set volts [expr {$level ? 0.0 : $vdd}]
        if {$previous eq ""} {
            lappend points 0 $volts
        } elseif {$level != $previous} {
            set edge [expr {$time + $delay}]
            lappend points [format %.6g $edge] [expr {$level ? $vdd : 0.0}] \
                [format %.6g [expr {$edge + 100e-12}]] $volts
        }
        set previous $level
        set time [expr {$time + $hold}]
    }
    return "pwl([join $points])"
}

proc main {} {
    set folder [need SIGNOFF_DIR]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set vdd [need SIGNOFF_VDD]
    set mhz [expr {[info exists ::env(SIGNOFF_FIN_MHZ)] ? $::env(SIGNOFF_FIN_MHZ) : 500}]
    if {![string is double -strict $vdd] || ![string is double -strict $mhz] || $mhz <= 0} {
        error "pi bench: bad supply '$vdd' or frequency '$mhz'"
    }
    set period [expr {1e-6 / $mhz}]
    set per_code 3
    set hold [expr {$per_code * $period}]
    set lead 0.2e-9
    set settle [expr {2 * $period}]
    set stop [expr {$settle + 64 * $hold}]

    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }

    # a select may move only while its bank's weight is zero, after the weights
    for {set code 0} {$code < 64} {incr code} {
        set old [pi_code $code]
        set new [pi_code [expr {($code + 1) % 64}]]
        foreach {side bank} {even a odd b} {
            foreach bit {s0 s1} {
                if {[dict get $old ${side}_$bit] != [dict get $new ${side}_$bit] && [dict get $new w${bank}1]} {
                    error "pi bench: $side select moves with bank $bank on at code $code"
                }
            }
        }
    }

    set deck [file join $folder pi.sp]
    set handle [open $deck w]
    puts $handle "interpolator code sweep"
    puts $handle ".include \"$header\""
    puts $handle ".include \"$netlist\""
    puts $handle [kit_inverter $netlist]
    puts $handle "vdd vdd 0 {vdd}"
    puts $handle "vpi vpi 0 {vdd}"
    puts $handle ""

    puts $handle "* eight phases at T/8 and their auxiliary inverters"
    for {set phase 1} {$phase <= 8} {incr phase} {
        set delay [expr {$lead + ($phase - 1) * $period / 8}]
        puts $handle [format "vph%d ph%d 0 pulse(0 {vdd} %.6g 50p 50p %.6g %.6g)" \
            $phase $phase $delay [expr {$period / 2 - 50e-12}] $period]
        puts $handle "xaux$phase ph$phase 0 0 vdd vdd mux$phase sky130_fd_sc_hd__inv_1"
    }
    puts $handle ""

    # code boundaries just after the ph1 edge that opens the period; selects half a period later
    puts $handle "* code controls through kit inverters"
    set start [expr {$settle + $lead + $period / 16}]
    set nets {even_s0 even_s1 odd_s0 odd_s1}
    for {set unit 1} {$unit <= 8} {incr unit} {
        lappend nets wa$unit wb$unit
    }
    foreach net $nets {
        set delay [expr {[string match *_s? $net] ? $period / 2 : 0.0}]
        puts $handle "v$net ${net}_n 0 [control_wave $net $codes $start $hold $delay $vdd]"
        puts $handle "x$net ${net}_n 0 0 vdd vdd $net sky130_fd_sc_hd__inv_1"
    }
    puts $handle ""

    puts $handle "xeven vpi 0 mux1 mux3 mux5 mux7 even_s0 even_s1 a zebel_tap_mux"
    puts $handle "xodd vpi 0 mux2 mux4 mux6 mux8 odd_s0 odd_s1 b zebel_tap_mux"
    puts $handle "xpi vpi 0 a b wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 clk_pi zebel_pi"
    puts $handle "cload clk_pi 0 50f"
    puts $handle ""

    # T/200 steps: at T/50 the crossing interpolation alone moves an edge by a few ps
    puts $handle ".options method=trap klu"
    puts $handle [format ".tran 1p %.6g 0 %.6g" $stop [expr {$period / 200}]]
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "run"
    puts $handle "let half = 0.5 * v(vdd)\[0\]"
    for {set code 0} {$code < 64} {incr code} {
        set edge [expr {$settle + $lead + 25e-12 + ($code * $per_code + $per_code - 1) * $period}]
        set window [format %.6g [expr {$edge - $period / 4}]]
        puts $handle "meas tran ph_$code when v(ph1)=\$&half rise=1 td=$window > /dev/null"
        puts $handle "meas tran out_$code when v(clk_pi)=\$&half rise=1 td=\$&ph_$code > /dev/null"
        puts $handle "let delay_$code = out_$code - ph_$code"
        puts $handle "echo \"pi_edge $code $window \$&ph_$code \$&delay_$code\""
    }
    puts $handle [format "meas tran supply avg i(vpi) from=%.6g to=%.6g > /dev/null" $settle $stop]
    puts $handle "echo \"pi_supply \$&supply\""
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set log [file join $folder pi.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "pi bench: ngspice failed ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?n)^\s*error\M} {(?n)^\s*fatal\M} {Timestep too small} {simulation\(s\) aborted}} {
        if {[regexp -nocase $pattern $text line]} {
            error "pi bench: ngspice reported '$line', see $log"
        }
    }

    # ph1 edge near its nominal time, clk_pi edge within the period after it
    set edges {}
    for {set code 0} {$code < 64} {incr code} {
        if {![regexp "(?n)^pi_edge $code (\\S+) (\\S+) (\\S+)\\s*$" $text -> window phase delay]} {
            error "pi bench: no edges for code $code, see $log"
        }
        foreach value [list $phase $delay] {
            if {![string is double -strict $value]} {
                error "pi bench: code $code edge '$value' is not a number, see $log"
            }
        }
        if {$phase < $window || $phase > $window + $period / 2} {
            error "pi bench: code $code ph1 edge at $phase is out of its window"
        }
        if {$delay <= 0 || $delay > $period} {
            error "pi bench: code $code clk_pi edge $delay after ph1 is out of its period"
        }
        lappend edges $delay
    }
    if {![regexp {(?n)^pi_supply (\S+)\s*$} $text -> supply] || ![string is double -strict $supply] || $supply >= 0} {
        error "pi bench: no supply current, see $log"
    }

    set result [pi_linearity $edges $period]
    set handle [open [file join $folder pi_steps.csv] w]
    puts $handle "code,edge_ps,step_ps"
    foreach code $codes edge $edges step [dict get $result steps] {
        puts $handle [format "%d,%.3f,%.3f" $code [expr {$edge * 1e12}] [expr {$step * 1e12}]]
    }
    close $handle

    set steps [dict get $result steps]
    puts "monotonic = [dict get $result monotonic]"
    puts [format "dnl_max_lsb = %.4f" [dict get $result dnl_max_lsb]]
    puts [format "step_min_ps = %.2f" [expr {[tcl::mathfunc::min {*}$steps] * 1e12}]]
    puts [format "step_max_ps = %.2f" [expr {[tcl::mathfunc::max {*}$steps] * 1e12}]]
    puts [format "power_mw = %.4f" [expr {-$supply * $vdd * 1e3}]]
}

if {[catch {main} message]} {
    puts stderr $message
    exit 1
}
