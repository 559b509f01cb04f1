set here [file dirname [info script]]
source [file join $here lib pi_code.tcl]
source [file join $here lib pi_dnl.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "pi bench: $name is not set"
    }
    return $::env($name)
}

# the blocks must be in the netlist; the kit inverter is added unless it is there too
proc kit_inverter {netlist cells} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    foreach cell $cells {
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

# drive "kit": kit inverters on ideal phases feed the multiplexers, three periods a code, codes
# 0 to 63. Drive "taps": the aux_mux outputs of eight zebel_tap_buffer instances feed them, as
# zebel_line gives them to zebel_top, each buffer loaded as in the line (30 fF on its tap, one kit
# inverter on each other auxiliary output); four periods a code, codes 0 to 63 and 0 again, so the
# wrap is read as a real change of code
proc main {drive} {
    set folder [need SIGNOFF_DIR]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set vdd [need SIGNOFF_VDD]
    set mhz [expr {[info exists ::env(SIGNOFF_FIN_MHZ)] ? $::env(SIGNOFF_FIN_MHZ) : 500}]
    if {![string is double -strict $vdd] || ![string is double -strict $mhz] || $mhz <= 0} {
        error "pi bench: bad supply '$vdd' or frequency '$mhz'"
    }
    switch -- $drive {
        kit {
            set per_code 3
            set cells {zebel_tap_mux zebel_pi}
        }
        taps {
            set per_code 4
            set cells {zebel_tap_mux zebel_pi zebel_tap_buffer}
        }
        default {
            error "pi bench: drive must be kit or taps, got '$drive'"
        }
    }
    set period [expr {1e-6 / $mhz}]
    set hold [expr {$per_code * $period}]
    set lead 0.2e-9
    set settle [expr {2 * $period}]

    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    if {$drive eq "taps"} {
        lappend codes 0
    }
    set windows [llength $codes]
    # one period more, so the last window's edges fall inside the run
    set stop [expr {$settle + $windows * $hold + $period}]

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
    puts $handle [kit_inverter $netlist $cells]
    puts $handle "vdd vdd 0 {vdd}"
    puts $handle "vpi vpi 0 {vdd}"
    puts $handle ""

    if {$drive eq "kit"} {
        puts $handle "* eight phases at T/8 and their auxiliary inverters"
        for {set phase 1} {$phase <= 8} {incr phase} {
            set delay [expr {$lead + ($phase - 1) * $period / 8}]
            puts $handle [format "vph%d ph%d 0 pulse(0 {vdd} %.6g 50p 50p %.6g %.6g)" \
                $phase $phase $delay [expr {$period / 2 - 50e-12}] $period]
            puts $handle "xaux$phase ph$phase 0 0 vdd vdd mux$phase sky130_fd_sc_hd__inv_1"
        }
    } else {
        # the buffers have a supply of their own, so power_mw stays that of the multiplexers and
        # the interpolator
        puts $handle "vtap vtap 0 {vdd}"
        puts $handle "* eight phases at T/8, 60 ps edges, each through a tap buffer loaded as in the line"
        for {set phase 1} {$phase <= 8} {incr phase} {
            set delay [expr {$lead + ($phase - 1) * $period / 8}]
            puts $handle [format "vph%d ph%d 0 pulse(0 {vdd} %.6g 60p 60p %.6g %.6g)" \
                $phase $phase $delay [expr {$period / 2 - 60e-12}] $period]
            puts $handle "xb$phase vtap 0 ph$phase tap$phase mux$phase smp$phase sense$phase pd$phase zebel_tap_buffer"
            puts $handle "ctap$phase tap$phase 0 30f"
            foreach aux {smp sense pd} {
                puts $handle "xl_$aux$phase $aux$phase 0 0 vtap vtap nc_$aux$phase sky130_fd_sc_hd__inv_1"
            }
        }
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
    # in the last period of each code, the first clk_pi rise and fall after the ph1 edge; an edge
    # later than 1.05 T (the clock skipped a period there), or none at all, is read as -1, missing
    puts $handle ".options method=trap klu"
    puts $handle [format ".tran 1p %.6g 0 %.6g" $stop [expr {$period / 200}]]
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "run"
    puts $handle "let half = 0.5 * v(vdd)\[0\]"
    for {set index 0} {$index < $windows} {incr index} {
        set edge [expr {$settle + $lead + 25e-12 + ($index * $per_code + $per_code - 1) * $period}]
        set window [format %.6g [expr {$edge - $period / 4}]]
        puts $handle "meas tran ph_$index when v(ph1)=\$&half rise=1 td=$window > /dev/null"
        puts $handle "let rise_$index = -1"
        puts $handle "let fall_$index = -1"
        puts $handle "meas tran rise_$index when v(clk_pi)=\$&half rise=1 td=\$&ph_$index > /dev/null"
        puts $handle "meas tran fall_$index when v(clk_pi)=\$&half fall=1 td=\$&ph_$index > /dev/null"
        puts $handle "let delay_$index = rise_$index - ph_$index"
        puts $handle "let delay_fall_$index = fall_$index - ph_$index"
        foreach name [list delay_$index delay_fall_$index] edge [list rise_$index fall_$index] {
            puts $handle "if $edge < 0 | $name > [format %.6g [expr {1.05 * $period}]]"
            puts $handle "  let $name = -1"
            puts $handle "end"
        }
        puts $handle "echo \"pi_edge $index $window \$&ph_$index \$&delay_$index \$&delay_fall_$index\""
    }
    puts $handle [format "meas tran supply avg i(vpi) from=%.6g to=%.6g > /dev/null" $settle \
        [expr {$settle + $windows * $hold}]]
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
    # a clk_pi measure that finds no edge is counted below as a missing edge; any other error fails
    set checked [regsub -all -line {^Error: measure\s+(rise|fall)_[0-9]+\s.*$} $text {}]
    set checked [regsub -all -line {^\s*meas tran (rise|fall)_[0-9]+ .* failed!\s*$} $checked {}]
    foreach pattern {{(?n)^\s*error\M} {(?n)^\s*fatal\M} {Timestep too small} {simulation\(s\) aborted} {failed!}} {
        if {[regexp -nocase $pattern $checked line]} {
            error "pi bench: ngspice reported '$line', see $log"
        }
    }

    set read [pi_read_edges $text $windows $period]
    set rises [dict get $read rises]
    set falls [dict get $read falls]
    set missing [dict get $read missing]
    if {![regexp {(?n)^pi_supply (\S+)\s*$} $text -> supply] || ![string is double -strict $supply] || $supply >= 0} {
        error "pi bench: no supply current, see $log"
    }

    puts "edge_windows_missing = $missing"
    puts [format "power_mw = %.4f" [expr {-$supply * $vdd * 1e3}]]
    if {$missing > 0} {
        # with an edge missing no step is defined, so the sweep is not monotonic and no DNL is given
        puts "monotonic = 0"
        puts "pi bench: $missing of $windows code windows lack a clk_pi rise or fall within 1.05 T of ph1"
        return
    }

    set result [pi_linearity $rises $period]
    set result_fall [pi_linearity $falls $period]
    set handle [open [file join $folder pi_steps.csv] w]
    puts $handle "window,code,edge_ps,step_ps,fall_edge_ps,fall_step_ps"
    set index 0
    foreach code $codes rise $rises fall $falls step [dict get $result steps] step_fall [dict get $result_fall steps] {
        if {$step eq ""} {
            puts $handle [format "%d,%d,%.3f,,%.3f," $index $code [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
        } else {
            puts $handle [format "%d,%d,%.3f,%.3f,%.3f,%.3f" $index $code [expr {$rise * 1e12}] \
                [expr {$step * 1e12}] [expr {$fall * 1e12}] [expr {$step_fall * 1e12}]]
        }
        incr index
    }
    close $handle

    set steps [dict get $result steps]
    puts "monotonic = [dict get $result monotonic]"
    puts [format "dnl_max_lsb = %.4f" [dict get $result dnl_max_lsb]]
    puts [format "step_min_ps = %.2f" [expr {[tcl::mathfunc::min {*}$steps] * 1e12}]]
    puts [format "step_max_ps = %.2f" [expr {[tcl::mathfunc::max {*}$steps] * 1e12}]]
    puts "monotonic_fall = [dict get $result_fall monotonic]"
    puts [format "dnl_fall_max_lsb = %.4f" [dict get $result_fall dnl_max_lsb]]
}

if {[catch {main [expr {[llength $argv] ? [lindex $argv 0] : "kit"}]} message]} {
    puts stderr $message
    exit 1
}
