#!/usr/bin/env tclsh
# usage: tclsh benches/zebel_bench.tcl loop [--behavioural]
# Without signoff, the corner defaults to tt_025C_1v80 and the run folder to build/loop/<corner>.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib loop_measure.tcl]
source [file join $root benches lib cosim.tcl]

set mode [lindex $argv 0]
if {$mode ne "loop"} {
    puts stderr "usage: zebel_bench.tcl loop \[--behavioural\]"
    exit 2
}

set corner [spice::env SIGNOFF_CORNER tt_025C_1v80]
set vdd [spice::env SIGNOFF_VDD 1.8]
set fin_mhz [spice::env SIGNOFF_FIN_MHZ 500]
set period [expr {1e-6 / $fin_mhz}]
set dir [spice::env SIGNOFF_DIR [file join $root build loop $corner]]
file mkdir $dir

set blocks {
    zebel_bias zebel_dcc zebel_split zebel_line zebel_dac zebel_sf zebel_bbpd zebel_div8
    zebel_fl_sampler zebel_dcc_sense zebel_strongarm zebel_tap_mux zebel_pi zebel_clk_monitor
}

# models and blocks: outside signoff, the blocks named in ZEBEL_BEHAVIOURAL (or all) come from
# benches/behavioural and the rest from spice/, with the kit's typical models
set behavioural [split [spice::env ZEBEL_BEHAVIOURAL none] ", "]
if {"--behavioural" in $argv || $behavioural ne "none"} {
    if {"--behavioural" in $argv} {
        set behavioural $blocks
    }
    set pdk [spice::env PDK_ROOT /opt/pdk]
    set header [file join $dir header.spice]
    spice::write_file $header ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=$vdd\n.temp 25\n"
    set netlist [file join $dir blocks.spice]
    set text ""
    foreach block $blocks {
        if {$block in $behavioural} {
            append text [spice::read_file [file join $root benches behavioural $block.spice]] "\n"
        } else {
            append text [spice::flatten [file join $root spice $block.spice]] "\n"
        }
    }
    spice::write_file $netlist $text
} else {
    set header [spice::env SIGNOFF_HEADER]
    set netlist [spice::env SIGNOFF_NETLIST]
}
set have [spice::read_file $netlist]
foreach block $blocks {
    if {$block ni [spice::defined $have]} {
        error "block $block is missing from $netlist"
    }
}
set top [spice::read_file [file join $root spice zebel_top.spice]]
spice::write_file [file join $dir kit.spice] [spice::kit_cells [spice::kit_used $top $have sky130_fd_sc_hd__clkbuf_4] $have]

# common circuit: supplies, clock source, top level and boundary loads
proc circuit {} {
    global header netlist dir root period vdd
    set half [expr {$period / 2 - 50e-12}]
    return [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $dir kit.spice]" \
        ".include [file join $root spice zebel_top.spice]" \
        "vdda vdda 0 {vdd}" \
        "vddd vddd 0 {vdd}" \
        "vbench vbench 0 {vdd}" \
        "vssa vssa 0 0" \
        "vsource source 0 pulse(0 {vdd} 100p 50p 50p $half $period)" \
        "xdrive source 0 0 vbench vbench clk_in sky130_fd_sc_hd__clkbuf_4" \
        "xtop vdda vddd vssa clk_in [cosim::top_logic_ports] tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_pi vctrl zebel_top" \
        [cosim::tap_loads] \
        "cload_pi clk_pi 0 50f" \
        ".options method=trap" \
    ] "\n"]
}

# delay per fine code around lock, and the preset 50 ps off
proc sweep {} {
    global dir period vdd
    set steps 12
    set stop [expr {$steps * $period}]
    set edge [expr {$steps - 3}]
    set mid [expr {$vdd / 2}]
    set measure [list $mid $edge $mid $edge [expr {$stop - 2 * $period}] $stop]
    set offset 50e-12
    set deck [file join $dir sweep.sp]
    set body "* zebel delay per code\n[circuit]\n.param fine=63 band=0\n"
    append body [cosim::static_drivers] "\n"
    append body ".tran [expr {$period / 100}] $stop 0 [expr {$period / 50}]\n"
    append body ".control\n"
    append body "set noaskquit\n"
    append body [format {
let target = %g
let band = 0
let found = -1
let dtop = 0
let low = 0
let high = 63
let trial = 0
let step = 0
let offset = 0
let preset = 0
while band < 16
  set value = $&band
  alterparam band = $value
  alterparam fine = 63
  reset
  run
  meas tran d trig v(tap0) val=%g rise=%d targ v(tap8) val=%g rise=%d
  meas tran vc avg v(vctrl) from=%g to=%g
  echo point $&band 63 $&d $&vc
  if d >= target
    let found = band
    let dtop = d
    let band = 16
  else
    let band = band + 1
  end
end
echo found $&found
if found >= 0
  set value = $&found
  alterparam band = $value
  while high - low > 1
    let trial = floor((low + high) / 2)
    set value = $&trial
    alterparam fine = $value
    reset
    run
    meas tran d trig v(tap0) val=%g rise=%d targ v(tap8) val=%g rise=%d
    meas tran vc avg v(vctrl) from=%g to=%g
    echo point $&found $&trial $&d $&vc
    if d >= target
      let high = trial
    else
      let low = trial
    end
  end
  alterparam fine = 0
  reset
  run
  meas tran d trig v(tap0) val=%g rise=%d targ v(tap8) val=%g rise=%d
  meas tran vc avg v(vctrl) from=%g to=%g
  echo point $&found 0 $&d $&vc
  let step = (dtop - d) / 63
  let offset = floor(%g / step + 0.5)
  let preset = high + offset
  if preset > 63
    let preset = low - offset
  end
  if preset < 0
    let preset = 0
  end
  set value = $&preset
  alterparam fine = $value
  reset
  run
  meas tran d trig v(tap0) val=%g rise=%d targ v(tap8) val=%g rise=%d
  meas tran vc avg v(vctrl) from=%g to=%g
  echo preset $&found $&preset $&d $&vc $&step
end
quit
.endc
.end
} $period {*}[lrepeat 3 {*}$measure] $offset {*}$measure]
    spice::write_file $deck $body
    set text [spice::run $deck [file join $dir sweep.log]]
    set found [lindex [spice::records $text found] 0 0]
    if {$found eq "" || $found < 0} {
        error "no band reaches one period at fine 63"
    }
    set preset [lindex [spice::records $text preset] 0]
    if {[llength $preset] != 5} {
        error "no preset point in [file join $dir sweep.log]"
    }
    return [list [spice::records $text point] $preset]
}

# closed loop from the preset, logic through d_cosim
proc closed_loop {band code vctrl} {
    global dir period vdd root
    set library [file join $root build logic zebel_cosim.so]
    if {![file exists $library]} {
        error "no logic library $library: run make logic-build"
    }
    lassign [cosim::instance $library $vdd $period $band $code] logic written
    set stop [spice::env ZEBEL_LOOP_STOP 1.1e-6]
    set deck [file join $dir loop.sp]
    set body "* zebel closed loop\n[circuit]\n$logic\n"
    append body ".ic v(vctrl)=$vctrl\n"
    append body ".tran [expr {$period / 100}] $stop 0 [expr {$period / 50}]\n"
    append body ".control\nset noaskquit\nrun\n"
    append body "let code = 0 * time\n"
    for {set k 1} {$k <= 63} {incr k} {
        append body "let code = code + ($vdd - v(l_th$k)) / $vdd\n"
    }
    append body "let supply = -(i(vdda) + i(vddd)) * $vdd\n"
    append body "wrdata [file join $dir loop.txt] v(tap0) v(tap8) v(vctrl) v(m_lock) code supply v(m_state1)\n"
    append body "quit\n.endc\n.end\n"
    spice::write_file $deck $body
    spice::run $deck [file join $dir loop.log]
    return [list $written $stop]
}

lassign [sweep] points preset
lassign $preset band code delay vctrl step
set initial_error [expr {$delay - $period}]
puts "preset_band = $band"
puts "preset_code = $code"
puts "ps_per_code = [format %.3f [expr {$step * 1e12}]]"
puts "initial_error_ps = [format %.2f [expr {$initial_error * 1e12}]]"

lassign [closed_loop $band $code $vctrl] written stop
lassign [loop::read_table [file join $dir loop.txt] 7] time tap0 tap8 vctrl_wave lock code_wave supply state1
set mid [expr {$vdd / 2}]
# the loop starts when the state enters acquisition after the CTRL write
set start ""
foreach t $time value $state1 {
    if {$t > $written - 2 * 8 * $period && $value > $mid} {
        set start $t
        break
    }
}
if {$start eq ""} {
    error "the logic never entered acquisition from the preset"
}

set pairs [loop::phase_errors [loop::crossings $time $tap0 $mid rise] [loop::crossings $time $tap8 $mid rise] $period $start]
set window [expr {$stop - 100 * $period}]
lassign [loop::held_high $time $lock $mid] lock_rise dropped
set locked [expr {$lock_rise ne "" && $lock_rise < $window && !$dropped}]
set static [loop::mean_error $pairs $window]
set settling [loop::settling_time [lmap pair $pairs {list [lindex $pair 0] [expr {[lindex $pair 1] - $static}]}] $start [expr {2 * $step}]]
set power [loop::average $time $supply $window $stop]

puts "locked = $locked"
if {$lock_rise ne ""} {
    puts "lock_time_ns = [format %.1f [expr {($lock_rise - $start) * 1e9}]]"
}
puts "static_phase_error_ps = [format %.2f [expr {abs($static) * 1e12}]]"
puts "static_phase_error_signed_ps = [format %.2f [expr {$static * 1e12}]]"
puts "settling_time_ns = [format %.1f [expr {$settling * 1e9}]]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "final_code = [format %.0f [lindex $code_wave end]]"
