tap multiplexer path delays
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_tap_mux.spice
.include ../spice/zebel_pi.spice

.param vdd=1.8
.param period=2n
.param hold='3*period'
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* phases ph1 ph3 ph5 ph7 and their auxiliary inverters
vph1 ph1 0 pulse(0 {vdd} {0.2n} 50p 50p {period/2-50p} {period})
vph3 ph3 0 pulse(0 {vdd} {0.2n+period/4} 50p 50p {period/2-50p} {period})
vph5 ph5 0 pulse(0 {vdd} {0.2n+period/2} 50p 50p {period/2-50p} {period})
vph7 ph7 0 pulse(0 {vdd} {0.2n+3*period/4} 50p 50p {period/2-50p} {period})
xaux1 ph1 0 0 vdd vdd in0 sky130_fd_sc_hd__inv_1
xaux3 ph3 0 0 vdd vdd in1 sky130_fd_sc_hd__inv_1
xaux5 ph5 0 0 vdd vdd in2 sky130_fd_sc_hd__inv_1
xaux7 ph7 0 0 vdd vdd in3 sky130_fd_sc_hd__inv_1

* select 0, 1, 2, 3 in turn, each held three periods
vs0 s0_n 0 pwl(0 {vdd} {hold} {vdd} {hold+100p} 0 {2*hold} 0 {2*hold+100p} {vdd} {3*hold} {vdd} {3*hold+100p} 0)
vs1 s1_n 0 pwl(0 {vdd} {2*hold} {vdd} {2*hold+100p} 0)
xds0 s0_n 0 0 vlogic vlogic s0 sky130_fd_sc_hd__inv_1
xds1 s1_n 0 0 vlogic vlogic s1 sky130_fd_sc_hd__inv_1

xdut vdd 0 in0 in1 in2 in3 s0 s1 a zebel_tap_mux

* load: bank a of the interpolator, every unit on, bank b off
vw w_n 0 0
xdw w_n 0 0 vlogic vlogic w sky130_fd_sc_hd__inv_1
vwoff off_n 0 {vdd}
xdoff off_n 0 0 vlogic vlogic off sky130_fd_sc_hd__inv_1
xpi vdd 0 a off w w w w w w w w off off off off off off off off clk_pi zebel_pi
cpi clk_pi 0 50f

.options method=trap
* T/200 steps: at T/50 the crossing interpolation alone moves an edge by a few ps
.tran 1p {4*hold+period} 0 {period/200}

* delay from the selected input, last period of each select
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
meas tran r_in_0 when v(in0)=$&half rise=1 td=4n > /dev/null
meas tran f_in_0 when v(in0)=$&half fall=1 td=4n > /dev/null
meas tran r_in_1 when v(in1)=$&half rise=1 td=10n > /dev/null
meas tran f_in_1 when v(in1)=$&half fall=1 td=10n > /dev/null
meas tran r_in_2 when v(in2)=$&half rise=1 td=16n > /dev/null
meas tran f_in_2 when v(in2)=$&half fall=1 td=16n > /dev/null
meas tran r_in_3 when v(in3)=$&half rise=1 td=22n > /dev/null
meas tran f_in_3 when v(in3)=$&half fall=1 td=22n > /dev/null
meas tran r_out_0 when v(a)=$&half rise=1 td=$&r_in_0 > /dev/null
meas tran f_out_0 when v(a)=$&half fall=1 td=$&f_in_0 > /dev/null
meas tran r_out_1 when v(a)=$&half rise=1 td=$&r_in_1 > /dev/null
meas tran f_out_1 when v(a)=$&half fall=1 td=$&f_in_1 > /dev/null
meas tran r_out_2 when v(a)=$&half rise=1 td=$&r_in_2 > /dev/null
meas tran f_out_2 when v(a)=$&half fall=1 td=$&f_in_2 > /dev/null
meas tran r_out_3 when v(a)=$&half rise=1 td=$&r_in_3 > /dev/null
meas tran f_out_3 when v(a)=$&half fall=1 td=$&f_in_3 > /dev/null

compose rise values r_out_0-r_in_0 r_out_1-r_in_1 r_out_2-r_in_2 r_out_3-r_in_3
compose fall values f_out_0-f_in_0 f_out_1-f_in_1 f_out_2-f_in_2 f_out_3-f_in_3
let mismatch = 1e12 * max(vecmax(rise) - vecmin(rise), vecmax(fall) - vecmin(fall))
let slowest = 1e12 * max(vecmax(rise), vecmax(fall))
echo "path_mismatch_ps = $&mismatch"
echo "delay_max_ps = $&slowest"
.endc
.end
