zebel_strongarm offset and decision time

.include ../spice/zebel_strongarm.spice

.param vdd=1.8
.param vd=0
.param fctl=62.5e6
.param tctl={1/fctl}

vdd vdd 0 {vdd}

* clk_ctl through a kit inverter, falling edges at 8, 24 and 40 ns
vsrc src 0 pulse(0 {vdd} {tctl/2} 100p 100p {tctl/2-100p} {tctl})
xck src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* differential input about mid-supply, 10 kohm and 250 fF stand in for the sense filter output
vcm cm 0 {vdd/2}
vip ip cm {vd/2}
vin cm in {vd/2}
rip ip inp 10k
rin in inn 10k
cip inp 0 250f
cin inn 0 250f

xdut vdd 0 clk inp inn q zebel_strongarm
xload q 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.options method=trap
.control
set num_threads=1
set noaskquit

* bisection of the threshold, a fixed count of steps between -40 and +40 mV
let lo = -0.04
let hi = 0.04
let vtry = 0
let qend = 0
let vnow = 0
let n = 0
while n < 14
  let vtry = (lo + hi)/2
  alterparam vd = $&vtry
  reset
  tran 100p 46n
  let qend = v(q)[length(v(q))-1]
  let vnow = v(vdd)[0]
  destroy all
  setplot const
  if qend > vnow/2
    let hi = vtry
  else
    let lo = vtry
  end
  let n = n + 1
end
let offset_mv = 1000*(lo + hi)/2
let offset_duty_pct = 100*(lo + hi)/2/vnow
echo offset_mv = $&offset_mv
echo offset_duty_pct = $&offset_duty_pct

* regeneration time 1 mV above the threshold, from the internal evaluate edge to the latch node
let vover = (lo + hi)/2 + 1m
alterparam vd = $&vover
reset
tran 20p 30n
let vhalf = v(vdd)[0]/2
meas tran tclk when v(xdut.ev)=$&vhalf rise=1 > /dev/null
meas tran tq when v(xdut.on)=$&vhalf fall=1 td=$&tclk > /dev/null
let decide_1mv_ps = 1e12*(tq - tclk)
echo decide_1mv_ps = $&decide_1mv_ps
quit
.endc
.end
