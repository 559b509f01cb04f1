# logic-side nets of zebel_top and their stand-ins

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # logic outputs, in zebel_top's port order
    variable outputs [concat en mode c0 c1 c2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 es0 es1 os0 os1 \
        wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8]
    for {set k 1} {$k <= 63} {incr k} {
        lappend outputs th$k
    }
    # outputs that reset leaves at 1: enable, trim 64 and the interpolator's bank a at full weight.
    # RESET_HIGH in zebel_loop_logic.v inverts the same outputs, and the two must change together.
    variable reset_high {en trim6 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8}
    # decisions into the logic, in zebel_top's port order
    variable inputs {clk_ctl late pat1 pat2 pat3 pat4 pat5 pat6 pat7 cmp_high clock_ok line_ok}
}

proc cosim::top_logic_ports {} {
    variable outputs
    variable inputs
    set ports {}
    foreach name $outputs {
        lappend ports l_$name
    }
    foreach name $inputs {
        lappend ports d_$name
    }
    return [join $ports " "]
}

proc cosim::tap_loads {} {
    set lines {}
    for {set k 0} {$k <= 8} {incr k} {
        lappend lines "cload_tap$k tap$k 0 30f"
    }
    return [join $lines "\n"]
}

# five boot pulses of 1 ns from 4 ns, after the reset; the writer needs exactly five rising edges
# before the logic moves to clk_ctl
proc cosim::boot_pulses {vdd} {
    set changes [list 0 0]
    for {set pulse 0} {$pulse < 5} {incr pulse} {
        set rise [expr {4e-9 + 2e-9 * $pulse}]
        lappend changes $rise $vdd [expr {$rise + 1e-9}] 0
    }
    return $changes
}

# piecewise-linear logic level that takes the value of each (time value) pair from its time on
proc cosim::pwl {name node changes} {
    set points [list 0 [lindex $changes 1]]
    foreach {time value} $changes {
        if {$time > 0} {
            lappend points [format %.6g $time] [lindex $points end] [format %.6g [expr {$time + 20e-12}]] $value
        }
    }
    return "v$name $node 0 pwl([join $points " "])"
}

# the logic and its preset writer as one Verilator library, built in the run folder because the
# preset band and code are its parameters
proc cosim::build {dir band fine {enable_cycle 0} {name zebel_loop_logic}} {
    variable root
    set package [file join $root rtl zebel_pkg.sv]
    set sources [list $package]
    foreach path [lsort [glob [file join $root rtl *.sv]]] {
        if {$path ne $package} {
            lappend sources $path
        }
    }
    # vlnggen names the library after the first .v file
    lappend sources [file join $root benches lib zebel_loop_logic.v] [file join $root rtl zebel_cosim.v]
    # each library is built in a folder of its own, because vlnggen names it after the first .v file
    set build [file join $dir $name]
    file mkdir $build
    set library [file join $build zebel_loop_logic.so]
    file delete -force $library [file join $build zebel_loop_logic_obj_dir]
    set log [file join $build vlnggen.log]
    set here [pwd]
    cd $build
    catch {exec ngspice vlnggen -- --top-module zebel_loop_logic -GBAND=$band -GFINE=$fine -GENABLE_CYCLE=$enable_cycle {*}$sources >& $log}
    cd $here
    if {![file exists $library]} {
        error "vlnggen did not build $library (see $log)"
    }
    return $library
}

# the logic through d_cosim, reset from 0.5 to 3 ns; the falling edge applies the asynchronous
# reset at once, and the writer in the library presets the logic on the boot pulses after it
proc cosim::instance {library vdd} {
    variable outputs
    set lines {}
    lappend lines [cosim::pwl rst c_rst_n [list 0 $vdd 0.5e-9 0 3e-9 $vdd]]
    lappend lines [cosim::pwl boot c_boot [cosim::boot_pulses $vdd]]

    set analog_in {}
    set digital_in {}
    foreach name {c_boot d_line_ok d_clock_ok d_cmp_high d_pat7 d_pat6 d_pat5 d_pat4 d_pat3 d_pat2 d_pat1 d_late c_rst_n d_clk_ctl} {
        lappend analog_in $name
        lappend digital_in g_$name
    }
    set half [expr {$vdd / 2}]
    lappend lines "ato_logic \[$analog_in\] \[$digital_in\] to_logic"
    lappend lines ".model to_logic adc_bridge(in_low=$half in_high=$half rise_delay=10p fall_delay=10p)"

    # d_cosim lists each vector most significant bit first
    set logic_out {}
    for {set bit 7} {$bit >= 0} {incr bit -1} { lappend logic_out g_rdata$bit }
    for {set bit 7} {$bit >= 0} {incr bit -1} { lappend logic_out g_status$bit }
    lappend logic_out g_lock
    for {set bit 8} {$bit >= 1} {incr bit -1} { lappend logic_out g_wb$bit }
    for {set bit 8} {$bit >= 1} {incr bit -1} { lappend logic_out g_wa$bit }
    lappend logic_out g_os1 g_os0 g_es1 g_es0 g_en
    for {set bit 6} {$bit >= 0} {incr bit -1} { lappend logic_out g_trim$bit }
    lappend logic_out g_c2 g_c1 g_c0 g_mode
    for {set bit 63} {$bit >= 1} {incr bit -1} { lappend logic_out g_th$bit }
    lappend lines "alogic \[$digital_in\] \[$logic_out\] zebel_logic"
    lappend lines ".model zebel_logic d_cosim(simulation=\"$library\" delay=100p)"

    # the kit inverters in zebel_top restore the sense, so the bridges drive the inverse. The library
    # carries the outputs that reset high inverted and gives zeros until the logic is clocked, so a
    # zero or an unknown output is the reset value and the operating point sees the circuit as reset
    # leaves it.
    variable reset_high
    foreach group {low high} low_level [list $vdd 0] high_level [list 0 $vdd] undefined [list $vdd 0] {
        set digital {}
        set analog {}
        foreach name $outputs {
            if {($name in $reset_high) == ($group eq "high")} {
                lappend digital g_$name
                lappend analog l_$name
            }
        }
        lappend lines "ato_top_$group \[$digital\] \[$analog\] to_top_$group"
        lappend lines ".model to_top_$group dac_bridge(out_low=$low_level out_high=$high_level out_undef=$undefined t_rise=50p t_fall=50p)"
    }
    set watched {g_lock g_status7 g_status6 g_status5 g_status4}
    lappend lines "awatch \[$watched\] \[m_lock m_state3 m_state2 m_state1 m_state0\] to_watch"
    lappend lines ".model to_watch dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=50p t_fall=50p)"
    return [join $lines "\n"]
}
