zebel_clk_monitor stop and restart

.include ../spice/zebel_clk_monitor.spice
.include ../spice/zebel_tap_buffer.spice

.param vdd=1.8

vdd vdd 0 {vdd}

* 62.5 MHz clk_ctl, held high from 96 ns to 396 ns, through a kit inverter
vgap src 0 pwl(0 0 8.0n 0 8.1n {vdd} 16.0n {vdd} 16.1n 0 24.0n 0 24.1n {vdd} 32.0n {vdd} 32.1n 0 40.0n 0 40.1n {vdd} 48.0n {vdd} 48.1n 0 56.0n 0 56.1n {vdd} 64.0n {vdd} 64.1n 0 72.0n 0 72.1n {vdd} 80.0n {vdd} 80.1n 0 88.0n 0 88.1n {vdd} 96.0n {vdd} 96.1n 0 396.0n 0 396.1n {vdd} 404.0n {vdd} 404.1n 0 412.0n 0 412.1n {vdd} 420.0n {vdd} 420.1n 0 428.0n 0 428.1n {vdd} 436.0n {vdd} 436.1n 0 444.0n 0 444.1n {vdd} 452.0n {vdd} 452.1n 0 460.0n 0 460.1n {vdd} 468.0n {vdd} 468.1n 0 476.0n 0 476.1n {vdd} 484.0n {vdd} 484.1n 0)
xgap src 0 0 vdd vdd clk_ctl sky130_fd_sc_hd__inv_1

* the bias cell is not in this bench, ideal 2 uA sources stand in for its mirror outputs, here and below
iib vdd ib_mon 2u
iib50 vdd ib50 2u

xdut vdd 0 clk_ctl ib_mon clock_ok zebel_clk_monitor
xload clock_ok 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

* 50 MHz, the slowest clk_ctl, running throughout
vslow s50 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xslow s50 0 0 vdd vdd clk50 sky130_fd_sc_hd__inv_1
xdut50 vdd 0 clk50 ib50 ok50 zebel_clk_monitor
xload50 ok50 0 0 vdd vdd load50 sky130_fd_sc_hd__inv_1

* line monitor on ph8 at 400 and 560 MHz
* ph8 stops from 300 ns to 600 ns, held low through a kit nand2 in one copy and high through a nor2
* in the other. Each gate switches halfway through the clock level that it passes, so ph8 has no runt.

* tap buffer loaded as in the line, aux_smp through a kit inverter into the monitor
.subckt line_watch vdda vssa ph8 ib line_ok
xtap vdda vssa ph8 tap8 mux8 mon8 sense8 pd8 zebel_tap_buffer
ctap8 tap8 vssa 30f
xlmux mux8 vssa vssa vdda vdda lmux sky130_fd_sc_hd__inv_1
xlsense sense8 vssa vssa vdda vdda lsense sky130_fd_sc_hd__inv_1
xlpd pd8 vssa vssa vdda vdda lpd sky130_fd_sc_hd__inv_1
cwpd pd8 vssa 5f
xinv mon8 vssa vssa vdda vdda line_clock sky130_fd_sc_hd__inv_1
cwck line_clock vssa 15f
xmon vdda vssa line_clock ib line_ok zebel_clk_monitor
xload line_ok vssa vssa vdda vdda load_ok sky130_fd_sc_hd__inv_1
cwph8 ph8 vssa 4f
.ends line_watch

* 400 MHz
v400 c400 0 pulse(0 {vdd} 0.2n 30p 30p 1.22n 2.5n)
ven400 en400 0 pwl(0 {vdd} 302.075n {vdd} 302.105n 0 602.075n 0 602.105n {vdd})
vst400 st400 0 pwl(0 0 300.825n 0 300.855n {vdd} 600.825n {vdd} 600.855n 0)
xg400l c400 en400 0 0 vdd vdd g400l sky130_fd_sc_hd__nand2_1
xd400l g400l 0 0 vdd vdd ph8_400_low sky130_fd_sc_hd__inv_1
xg400h c400 st400 0 0 vdd vdd g400h sky130_fd_sc_hd__nor2_1
xd400h g400h 0 0 vdd vdd ph8_400_high sky130_fd_sc_hd__inv_1
iib400l vdd ib400l 2u
iib400h vdd ib400h 2u
xw400l vdd 0 ph8_400_low ib400l ok_400_low line_watch
xw400h vdd 0 ph8_400_high ib400h ok_400_high line_watch

* 560 MHz
v560 c560 0 pulse(0 {vdd} 0.2n 30p 30p 0.862857n 1.785714n)
ven560 en560 0 pwl(0 {vdd} 301.539286n {vdd} 301.569286n 0 601.539286n 0 601.569286n {vdd})
vst560 st560 0 pwl(0 0 300.646429n 0 300.676429n {vdd} 600.646429n {vdd} 600.676429n 0)
xg560l c560 en560 0 0 vdd vdd g560l sky130_fd_sc_hd__nand2_1
xd560l g560l 0 0 vdd vdd ph8_560_low sky130_fd_sc_hd__inv_1
xg560h c560 st560 0 0 vdd vdd g560h sky130_fd_sc_hd__nor2_1
xd560h g560h 0 0 vdd vdd ph8_560_high sky130_fd_sc_hd__inv_1
iib560l vdd ib560l 2u
iib560h vdd ib560h 2u
xw560l vdd 0 ph8_560_low ib560l ok_560_low line_watch
xw560h vdd 0 ph8_560_high ib560h ok_560_high line_watch

.options method=trap
.control
set num_threads=1
set noaskquit
tran 10p 900n 0 50p
let vhalf = v(vdd)[0]/2
meas tran tlast when v(clk_ctl)=$&vhalf rise=6 > /dev/null
meas tran tlow when v(clock_ok)=$&vhalf fall=1 > /dev/null
meas tran tback when v(clk_ctl)=$&vhalf fall=1 td=300n > /dev/null
meas tran thigh when v(clock_ok)=$&vhalf rise=1 td=$&tlow > /dev/null
meas tran okmin min v(ok50) from=40n to=520n > /dev/null
meas tran okrun min v(clock_ok) from=40n to=96n > /dev/null
let time_to_low_ns = 1e9*(tlow - tlast)
let time_to_high_ns = 1e9*(thigh - tback)
let never_dropped = (okmin gt vhalf) and (okrun gt vhalf)
echo time_to_low_ns = $&time_to_low_ns
echo time_to_high_ns = $&time_to_high_ns
echo never_dropped = $&never_dropped

* line monitor: last ph8 edge before the stop to the fall, first edge after it to the rise, and
* line_ok above half supply from 40 ns until the stop and from 40 ns after the restart to the end
meas tran tlast_400_low when v(ph8_400_low)=$&vhalf cross=LAST to=450n > /dev/null
meas tran tfall_400_low when v(ok_400_low)=$&vhalf fall=1 td=$&tlast_400_low > /dev/null
meas tran tfirst_400_low when v(ph8_400_low)=$&vhalf cross=1 td=450n > /dev/null
meas tran trise_400_low when v(ok_400_low)=$&vhalf rise=1 td=$&tfirst_400_low > /dev/null
let tback_400_low = tfirst_400_low + 40n
meas tran before_400_low min v(ok_400_low) from=40n to=$&tlast_400_low > /dev/null
meas tran after_400_low min v(ok_400_low) from=$&tback_400_low to=900n > /dev/null
meas tran tlast_400_high when v(ph8_400_high)=$&vhalf cross=LAST to=450n > /dev/null
meas tran tfall_400_high when v(ok_400_high)=$&vhalf fall=1 td=$&tlast_400_high > /dev/null
meas tran tfirst_400_high when v(ph8_400_high)=$&vhalf cross=1 td=450n > /dev/null
meas tran trise_400_high when v(ok_400_high)=$&vhalf rise=1 td=$&tfirst_400_high > /dev/null
let tback_400_high = tfirst_400_high + 40n
meas tran before_400_high min v(ok_400_high) from=40n to=$&tlast_400_high > /dev/null
meas tran after_400_high min v(ok_400_high) from=$&tback_400_high to=900n > /dev/null
meas tran tlast_560_low when v(ph8_560_low)=$&vhalf cross=LAST to=450n > /dev/null
meas tran tfall_560_low when v(ok_560_low)=$&vhalf fall=1 td=$&tlast_560_low > /dev/null
meas tran tfirst_560_low when v(ph8_560_low)=$&vhalf cross=1 td=450n > /dev/null
meas tran trise_560_low when v(ok_560_low)=$&vhalf rise=1 td=$&tfirst_560_low > /dev/null
let tback_560_low = tfirst_560_low + 40n
meas tran before_560_low min v(ok_560_low) from=40n to=$&tlast_560_low > /dev/null
meas tran after_560_low min v(ok_560_low) from=$&tback_560_low to=900n > /dev/null
meas tran tlast_560_high when v(ph8_560_high)=$&vhalf cross=LAST to=450n > /dev/null
meas tran tfall_560_high when v(ok_560_high)=$&vhalf fall=1 td=$&tlast_560_high > /dev/null
meas tran tfirst_560_high when v(ph8_560_high)=$&vhalf cross=1 td=450n > /dev/null
meas tran trise_560_high when v(ok_560_high)=$&vhalf rise=1 td=$&tfirst_560_high > /dev/null
let tback_560_high = tfirst_560_high + 40n
meas tran before_560_high min v(ok_560_high) from=40n to=$&tlast_560_high > /dev/null
meas tran after_560_high min v(ok_560_high) from=$&tback_560_high to=900n > /dev/null
let line_ok_fall_400_low_ns = 1e9*(tfall_400_low - tlast_400_low)
let line_ok_rise_400_low_ns = 1e9*(trise_400_low - tfirst_400_low)
let line_ok_held_400_low = (before_400_low gt vhalf) and (after_400_low gt vhalf)
echo line_ok_fall_400_low_ns = $&line_ok_fall_400_low_ns
echo line_ok_rise_400_low_ns = $&line_ok_rise_400_low_ns
echo line_ok_held_400_low = $&line_ok_held_400_low
let line_ok_fall_400_high_ns = 1e9*(tfall_400_high - tlast_400_high)
let line_ok_rise_400_high_ns = 1e9*(trise_400_high - tfirst_400_high)
let line_ok_held_400_high = (before_400_high gt vhalf) and (after_400_high gt vhalf)
echo line_ok_fall_400_high_ns = $&line_ok_fall_400_high_ns
echo line_ok_rise_400_high_ns = $&line_ok_rise_400_high_ns
echo line_ok_held_400_high = $&line_ok_held_400_high
let line_ok_fall_560_low_ns = 1e9*(tfall_560_low - tlast_560_low)
let line_ok_rise_560_low_ns = 1e9*(trise_560_low - tfirst_560_low)
let line_ok_held_560_low = (before_560_low gt vhalf) and (after_560_low gt vhalf)
echo line_ok_fall_560_low_ns = $&line_ok_fall_560_low_ns
echo line_ok_rise_560_low_ns = $&line_ok_rise_560_low_ns
echo line_ok_held_560_low = $&line_ok_held_560_low
let line_ok_fall_560_high_ns = 1e9*(tfall_560_high - tlast_560_high)
let line_ok_rise_560_high_ns = 1e9*(trise_560_high - tfirst_560_high)
let line_ok_held_560_high = (before_560_high gt vhalf) and (after_560_high gt vhalf)
echo line_ok_fall_560_high_ns = $&line_ok_fall_560_high_ns
echo line_ok_rise_560_high_ns = $&line_ok_rise_560_high_ns
echo line_ok_held_560_high = $&line_ok_held_560_high

* worst of the four copies, the row figures
compose falls values $&line_ok_fall_400_low_ns $&line_ok_fall_400_high_ns $&line_ok_fall_560_low_ns $&line_ok_fall_560_high_ns
compose rises values $&line_ok_rise_400_low_ns $&line_ok_rise_400_high_ns $&line_ok_rise_560_low_ns $&line_ok_rise_560_high_ns
compose helds values $&line_ok_held_400_low $&line_ok_held_400_high $&line_ok_held_560_low $&line_ok_held_560_high
* a copy whose measure failed drops out of compose, so a short vector leaves its figure unset
if length(falls) = 4
  let line_ok_fall_ns = vecmax(falls)
end
if length(rises) = 4
  let line_ok_rise_ns = vecmax(rises)
end
if length(helds) = 4
  let line_ok_held = vecmin(helds)
end
echo line_ok_fall_ns = $&line_ok_fall_ns
echo line_ok_rise_ns = $&line_ok_rise_ns
echo line_ok_held = $&line_ok_held
quit
.endc
.end
