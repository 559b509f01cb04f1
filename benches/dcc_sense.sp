zebel_dcc_sense ripple, reference and settling

.include ../spice/zebel_dcc_sense.spice
.include ../spice/zebel_strongarm.spice

.param vdd=1.8
.param fin=400e6
.param per={1/fin}
.param duty=0.5
.param tedge=50p
.param width={duty*per-tedge}
.param vstart=0.9
.param fctl=62.5e6
.param tctl={1/fctl}

vdd vdd 0 {vdd}

* ph8 stand-in, inverted by an inverter of the tap buffer's aux_sense size
vph ph8 0 pulse(0 {vdd} 0 {tedge} {tedge} {width} {per})
xauxp tap ph8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xauxn tap ph8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xsense vdd 0 tap vsense vref zebel_dcc_sense

* comparator as the real load, clocked by clk_ctl
vck cks 0 pulse(0 {vdd} {tctl/2} 100p 100p {tctl/2-100p} {tctl})
xck cks 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xcmp vdd 0 clk vsense vref q zebel_strongarm
xload q 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.ic v(xsense.mid)={vstart} v(vsense)={vstart}

.options method=trap
.control
set num_threads=1
set noaskquit
let vnow = 0
let taphigh = 0
let vbase = 0

* steady state at 400 MHz, nodes started at the mean of the tap
alterparam fin = 400e6
alterparam duty = 0.5
reset
tran 10p 320n
let vnow = v(vdd)[0]
meas tran tapmean avg v(tap) from=160n to=320n > /dev/null
meas tran refmean avg v(vref) from=160n to=320n > /dev/null

* 400 MHz ripple in the quiet 4 ns ahead of the last decision
meas tran vmax max v(vsense) from=307.8n to=311.8n > /dev/null
meas tran vmin min v(vsense) from=307.8n to=311.8n > /dev/null

* vsense - vref just ahead of the last eight decisions
let dmin = 10
let dmax = -10
let dsum = 0
let k = 12
while k < 20
  let ts = 8e-9 + k*16e-9 - 0.2e-9
  meas tran dsense find v(vsense) at=$&ts > /dev/null
  meas tran dref find v(vref) at=$&ts > /dev/null
  let dnow = dsense - dref
  let dsum = dsum + dnow
  if dnow < dmin
    let dmin = dnow
  end
  if dnow > dmax
    let dmax = dnow
  end
  let k = k + 1
end
let ideal = 0
let ripple_pp_mv = 1000*(vmax - vmin)
let sample_spread_mv = 1000*(dmax - dmin)
let sample_error_mv = 1000*(dsum/8 - ideal)
let vref_error_mv = 1000*(refmean - vnow/2)
let sense_error_pct = 100*(abs(dsum/8 - ideal) + (dmax - dmin)/2)/vnow
echo ripple_pp_mv = $&ripple_pp_mv
echo sample_spread_mv = $&sample_spread_mv
echo sample_error_mv = $&sample_error_mv
echo vref_error_mv = $&vref_error_mv
echo sense_error_pct = $&sense_error_pct

* the tap's mean against its duty: the filter's first resistor draws current through the driver, and
* unequal pull-up and pull-down resistance shift the mean, which the replica reference must follow
let tap_mean_error_pct = 100*(tapmean/vnow - 0.5)
echo tap_mean_error_pct = $&tap_mean_error_pct
let taphigh = tapmean/vnow
destroy all
setplot const

* duty step of 10% at 500 MHz, nodes started at the settled 50% level
* a 16 ns moving average spans whole periods of both clocks, so ripple and kickback drop out
let vbase = taphigh*vnow
alterparam vstart = $&vbase
alterparam fin = 500e6
alterparam duty = 0.4
reset
tran 10p 400n
let vnow = v(vdd)[0]
meas tran finalmean avg v(vsense) from=336n to=400n > /dev/null
let band = 0.001*abs(finalmean - vbase)
let k = 0
let tsettle = 0
while k < 190
  let t1 = k*2e-9
  let t2 = t1 + 16e-9
  meas tran wavg avg v(vsense) from=$&t1 to=$&t2 > /dev/null
  if abs(wavg - finalmean) > band
    let tsettle = t2
  end
  let k = k + 1
end
if tsettle > 370e-9
  echo settling not reached in the run
  let tsettle = 1/0
end
let settle_ns = 1e9*tsettle
let step_mv = 1000*(finalmean - vbase)
echo step_mv = $&step_mv
echo settle_ns = $&settle_ns
destroy all
setplot const

* the same step at 560 MHz, settled to a quarter of a 0.35% trim step
* the comparator decides half a logic cycle before the trial ends, so a bit needs that half cycle more
let tctl560 = 8/560e6
alterparam fin = 560e6
alterparam fctl = 70e6
alterparam duty = 0.4
reset
tran 10p 400n
let vnow = v(vdd)[0]
let from = 400e-9 - 3*tctl560
meas tran finalmean avg v(vsense) from=$&from to=400n > /dev/null
let band = 0.25*0.0035*vnow
let k = 0
let tquarter = 0
while k < 185
  let t1 = k*2e-9
  let t2 = t1 + tctl560
  meas tran wavg avg v(vsense) from=$&t1 to=$&t2 > /dev/null
  if abs(wavg - finalmean) > band
    let tquarter = t2
  end
  let k = k + 1
end
if tquarter > 370e-9
  echo quarter-step settling not reached in the run
  let tquarter = 1/0
end
let quarter_lsb_settle_ns = 1e9*tquarter
let cycles_per_bit = ceil(tquarter/tctl560 + 0.5)
echo quarter_lsb_settle_ns = $&quarter_lsb_settle_ns
echo cycles_per_bit = $&cycles_per_bit
quit
.endc
.end
