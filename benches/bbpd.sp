zebel bbpd: aperture offset, resolution near zero and retiming
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_bbpd.spice

.param vdd=1.8 skew=0
vdd vdd 0 {vdd}

* ph0 and ph8 at 500 MHz, inverted by copies of the tap buffer's aux_pd inverter
* skew > 0 delays ph8, so the correct decision is late = 1
vph0 ph0 0 pulse(0 {vdd} 1n 60p 60p 940p 2n)
vph8 ph8 0 pulse(0 {vdd} {1n+skew*1e-12} 60p 60p 940p 2n)
xaux0n ref ph0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaux0p ref ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaux8n fb ph8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaux8p fb ph8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clk_ctl falls at 12 ns and rises at 20 ns
vck ckin 0 pulse(0 {vdd} 12n 60p 60p 8n 16n)
xdrvck ckin 0 0 vdd vdd clk_ctl sky130_fd_sc_hd__inv_1

xdut vdd 0 ref fb clk_ctl late zebel_bbpd
xload late 0 0 vdd vdd late_y sky130_fd_sc_hd__inv_1

* late starts low, so the +5 ps run shows the retiming delay
.ic v(late)=0 v(xdut.lateb)=1.7

.options method=trap
.control
set num_threads=1

* bisection for the skew at which late turns from 0 to 1
set lo = -30
set hi = 30
let n = 0
while n < 14
  let mid = ($lo + $hi)/2
  alterparam skew = $&mid
  reset
  tran 5p 20n 0 10p
  linearize v(late) v(vdd)
  let decision = mean(v(late)*(time ge 19.6n)*(time le 19.8n))/mean((time ge 19.6n)*(time le 19.8n)) gt 0.5*v(vdd)[0]
  if decision
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  let n = n + 1
end
let s50 = ($lo + $hi)/2
let offset_ps = -s50
set s50 = "$&s50"
echo "offset_ps = $&offset_ps"

* the same edges at the 50% point must still give a clean level before the rising edge of clk_ctl
alterparam skew = $&s50
reset
tran 5p 20n 0 10p
linearize v(late) v(vdd)
let level = mean(v(late)*(time ge 19.6n)*(time le 19.8n))/mean((time ge 19.6n)*(time le 19.8n))/v(vdd)[0]
let clean_at_zero = (level lt 0.1) or (level gt 0.9)
echo "clean_at_zero = $&clean_at_zero"

* regeneration near balance, from the ref edge to a full split of the sense nodes
* the aperture is the skew window whose decision is still open when ph0 falls and resets the stage,
* extrapolated from the regeneration constant
let sk = $s50 + 0.1
set skew_near = "$&sk"
let sk = $s50 + 2
set skew_far = "$&sk"
alterparam skew = $skew_near
reset
tran 1p 2.2n 0 2p
let split = abs(v(xdut.sa) - v(xdut.sb))
let tres = vecmin(time + 1*((split lt 0.9) or (time lt 1.03n))) - 1.03n
set tres_near = "$&tres"
alterparam skew = $skew_far
reset
tran 1p 2.2n 0 2p
let split = abs(v(xdut.sa) - v(xdut.sb))
let tres = vecmin(time + 1*((split lt 0.9) or (time lt 1.03n))) - 1.03n
let tau_ps = 1e12*($tres_near - tres)/ln(20)
let resolve_2ps_ps = 1e12*tres
echo "tau_ps = $&tau_ps"
echo "resolve_2ps_ps = $&resolve_2ps_ps"
if tau_ps > 0
  let aperture_ps = 4*exp(-(1e12*(2n - 1.03n) - resolve_2ps_ps)/tau_ps)
  echo "aperture_ps = $&aperture_ps"
else
  echo "no regeneration constant: the 0.1 ps skew resolved first"
end

* fixed skews of -5 and +5 ps
alterparam skew = -5
reset
tran 5p 20n 0 10p
linearize v(late) v(vdd)
let early_ok = mean(v(late)*(time ge 19.6n)*(time le 19.8n))/mean((time ge 19.6n)*(time le 19.8n)) lt 0.1*v(vdd)[0]
set early_ok = "$&early_ok"
alterparam skew = 5
reset
tran 5p 20n 0 10p
linearize v(late) v(vdd) v(clk_ctl)
let late_ok = mean(v(late)*(time ge 19.6n)*(time le 19.8n))/mean((time ge 19.6n)*(time le 19.8n)) gt 0.9*v(vdd)[0]
let resolves_5ps = late_ok and $early_ok
echo "resolves_5ps = $&resolves_5ps"

* clk_ctl falling edge to late, against the half cycle before the logic samples
let half = 0.5*v(vdd)[0]
let tck = vecmin(time + 1*((v(clk_ctl) gt half) or (time lt 11n)))
let tq = vecmin(time + 1*((v(late) lt half) or (time lt tck)))
if tq lt 20n
  let late_delay_ps = 1e12*(tq - tck)
  let late_margin_ns = 1e9*(20n - tq)
  echo "late_delay_ps = $&late_delay_ps"
  echo "late_margin_ns = $&late_margin_ns"
else
  echo "no late edge after clk_ctl fell"
end
.endc
.end
