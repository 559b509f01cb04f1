zebel_clk_monitor stop and restart

.include ../spice/zebel_clk_monitor.spice

.param vdd=1.8

vdd vdd 0 {vdd}

* 62.5 MHz clk_ctl, held high from 96 ns to 396 ns, through a kit inverter
vgap src 0 pwl(0 0 8.0n 0 8.1n {vdd} 16.0n {vdd} 16.1n 0 24.0n 0 24.1n {vdd} 32.0n {vdd} 32.1n 0 40.0n 0 40.1n {vdd} 48.0n {vdd} 48.1n 0 56.0n 0 56.1n {vdd} 64.0n {vdd} 64.1n 0 72.0n 0 72.1n {vdd} 80.0n {vdd} 80.1n 0 88.0n 0 88.1n {vdd} 96.0n {vdd} 96.1n 0 396.0n 0 396.1n {vdd} 404.0n {vdd} 404.1n 0 412.0n 0 412.1n {vdd} 420.0n {vdd} 420.1n 0 428.0n 0 428.1n {vdd} 436.0n {vdd} 436.1n 0 444.0n 0 444.1n {vdd} 452.0n {vdd} 452.1n 0 460.0n 0 460.1n {vdd} 468.0n {vdd} 468.1n 0 476.0n 0 476.1n {vdd} 484.0n {vdd} 484.1n 0)
xgap src 0 0 vdd vdd clk_ctl sky130_fd_sc_hd__inv_1

* the bias cell is not in this bench, ideal 2 uA sources stand in for its mirror outputs
iib vdd ib_mon 2u
iib50 vdd ib50 2u

xdut vdd 0 clk_ctl ib_mon clock_ok zebel_clk_monitor
xload clock_ok 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

* 50 MHz, the slowest clk_ctl, running throughout
vslow s50 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xslow s50 0 0 vdd vdd clk50 sky130_fd_sc_hd__inv_1
xdut50 vdd 0 clk50 ib50 ok50 zebel_clk_monitor
xload50 ok50 0 0 vdd vdd load50 sky130_fd_sc_hd__inv_1

.options method=trap
.control
set num_threads=1
set noaskquit
tran 100p 520n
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
quit
.endc
.end
