zebel bias: output currents, start-up and enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_bias.spice
.include ../spice/zebel_dac.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* enable through a kit inverter, low from 3 us to 5 us
ven enn 0 pwl(0 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0)
xdrven enn 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

xdut vdd 0 en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo zebel_bias

* consumers: diode-connected nfets behind zero-volt meters
vmsf ib_sf sf_d 0
xlsf sf_d sf_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmdcc ib_dcc dcc_d 0
xldcc dcc_d dcc_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmmon ib_mon mon_d 0
xlmon mon_d mon_d 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
vmmon8 ib_mon8 mon8_d 0
xlmon8 mon8_d mon8_d 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* string load at fine code 0
xdrvth vdd 0 0 vdd vdd thall sky130_fd_sc_hd__inv_1
xdac vdd 0 vhi vlo
+ thall thall thall thall thall thall thall thall thall thall thall thall thall thall thall thall
+ thall thall thall thall thall thall thall thall thall thall thall thall thall thall thall thall
+ thall thall thall thall thall thall thall thall thall thall thall thall thall thall thall thall
+ thall thall thall thall thall thall thall thall thall thall thall thall thall thall thall
+ vdac zebel_dac
cvdac vdac 0 20f

* stuck state at t = 0: pfet gates at the supply, nfet gates at ground
.ic v(xdut.pbias)=1.7 v(xdut.nbias)=0 v(xdut.kick)=0

.options method=trap
.control
set num_threads=1
tran 2n 8u uic
linearize i(vmsf) i(vmdcc) i(vmmon) i(vmmon8) v(vhi) v(vlo)
define wavg(x, t1, t2) mean(x*(time ge t1)*(time le t2))/mean((time ge t1)*(time le t2))

* currents while enabled, and while disabled
let ib_sf_ua = 1e6*wavg(i(vmsf), 2.5u, 2.9u)
let ib_dcc_ua = 1e6*wavg(i(vmdcc), 2.5u, 2.9u)
let ib_mon_ua = 1e6*wavg(i(vmmon), 2.5u, 2.9u)
let ib_mon8_ua = 1e6*wavg(i(vmmon8), 2.5u, 2.9u)
let off_sf = abs(wavg(i(vmsf), 4.5u, 4.9u))
let off_dcc = abs(wavg(i(vmdcc), 4.5u, 4.9u))
let off_mon = abs(wavg(i(vmmon), 4.5u, 4.9u))
let off_mon8 = abs(wavg(i(vmmon8), 4.5u, 4.9u))
let off_total_na = 1e9*(off_sf + off_dcc + off_mon + off_mon8)
let vhi_v = wavg(v(vhi), 2.5u, 2.9u)
let vlo_v = wavg(v(vlo), 2.5u, 2.9u)

* start-up from the stuck state, and again after en rises at 5 us
* each time is the last sample below 90% of the final current
let final = wavg(i(vmsf), 7.5u, 7.9u)
let t_start = vecmax(time*(i(vmsf) lt 0.9*final)*(time lt 2.5u))
let t_back = vecmax(time*(i(vmsf) lt 0.9*final)*(time gt 5.002u)*(time lt 7.5u))
let restart_error_pct = 100*(1e6*final - ib_sf_ua)/ib_sf_ua

echo "ib_sf_ua = $&ib_sf_ua"
echo "ib_dcc_ua = $&ib_dcc_ua"
echo "ib_mon_ua = $&ib_mon_ua"
echo "ib_mon8_ua = $&ib_mon8_ua"
echo "off_total_na = $&off_total_na"
echo "vhi_v = $&vhi_v"
echo "vlo_v = $&vlo_v"
echo "restart_error_pct = $&restart_error_pct"
if (t_start gt 0) and (t_start lt 2u)
  let startup_ns = 1e9*t_start
  echo "startup_ns = $&startup_ns"
else
  echo "no start-up found"
end
if (t_back gt 5.002u) and (t_back lt 7u)
  let restart_ns = 1e9*(t_back - 5.002u)
  echo "restart_ns = $&restart_ns"
else
  echo "no restart found"
end
.endc
.end
