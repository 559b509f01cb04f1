zebel phase detector path: two tap buffers into the detector, offset referred to the tap outputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_tap_buffer.spice
.include ../spice/zebel_bbpd.spice

.param vdd=1.8 skew=0 lead=0
vdd vdd 0 {vdd}

* ph0 and ph8 at 500 MHz with the line's edges at the lock band (tt, band 10, fine 53: 20-80% rise
* 212 ps, fall 125 ps), so that each tap output rises in about 137 ps as in the line
* skew > 0 delays ph8, lead > 0 delays ph0
vph0 ph0 0 pulse(0 {vdd} {1n+lead*1e-12} 350p 210p 720p 2n)
vph8 ph8 0 pulse(0 {vdd} {1n+skew*1e-12} 350p 210p 720p 2n)

* tap buffers loaded as in the line
xb0 vdd 0 ph0 tap0 mux0 smp0 sense0 pd0 zebel_tap_buffer
xb8 vdd 0 ph8 tap8 mux8 smp8 sense8 pd8 zebel_tap_buffer
ctap0 tap0 0 30f
ctap8 tap8 0 30f
xlm0 mux0 0 0 vdd vdd lm0 sky130_fd_sc_hd__inv_1
xls0 smp0 0 0 vdd vdd ls0 sky130_fd_sc_hd__inv_1
xle0 sense0 0 0 vdd vdd le0 sky130_fd_sc_hd__inv_1
xlm8 mux8 0 0 vdd vdd lm8 sky130_fd_sc_hd__inv_1
xls8 smp8 0 0 vdd vdd ls8 sky130_fd_sc_hd__inv_1
xle8 sense8 0 0 vdd vdd le8 sky130_fd_sc_hd__inv_1

* pd0 and pd8 wiring as at the top level
cw_pd0 pd0 0 5f
cw_pd8 pd8 0 5f

* clk_ctl falls at 8 ns, so the decision of the ph0 edge at 7 ns is read
vck ckin 0 pulse(0 {vdd} 8n 60p 60p 4n 16n)
xdrvck ckin 0 0 vdd vdd clk_ctl sky130_fd_sc_hd__inv_1

xdut vdd 0 pd0 pd8 clk_ctl late zebel_bbpd
xload late 0 0 vdd vdd late_y sky130_fd_sc_hd__inv_1
.ic v(late)=0 v(xdut.lateb)=1.7

.options method=trap
.control
set num_threads=1

* late must read 0 with ph8 60 ps early and 1 with it 60 ps late, or there is no turn to find
set lo = -60
set hi = 60
alterparam skew = $lo
reset
tran 5p 12n 0 10p
linearize v(late) v(vdd)
let level_lo = mean(v(late)*(time ge 11.6n)*(time le 11.8n))/mean((time ge 11.6n)*(time le 11.8n))/v(vdd)[0]
set level_lo = "$&level_lo"
alterparam skew = $hi
reset
tran 5p 12n 0 10p
linearize v(late) v(vdd)
let level_hi = mean(v(late)*(time ge 11.6n)*(time le 11.8n))/mean((time ge 11.6n)*(time le 11.8n))/v(vdd)[0]
let bracket_ok = ($level_lo lt 0.1) and (level_hi gt 0.9)
set bracket_ok = "$&bracket_ok"

* bisection for the skew at which late turns from 0 to 1
repeat 15
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam skew = $mid
  reset
  tran 5p 12n 0 10p
  linearize v(late) v(vdd)
  let decision = mean(v(late)*(time ge 11.6n)*(time le 11.8n))/mean((time ge 11.6n)*(time le 11.8n)) gt 0.5*v(vdd)[0]
  if decision
    set hi = $mid
  else
    set lo = $mid
  end
end
let s50 = ($lo + $hi)/2
set s50 = "$&s50"

* tap outputs at the turn, on the ph0 edge that was read
alterparam skew = $s50
reset
tran 5p 12n 0 10p
let half = 0.5*v(vdd)[0]
meas tran t_tap0 when v(tap0)=$&half rise=1 td=6.5n
meas tran t_tap8 when v(tap8)=$&half rise=1 td=6.5n
let ph_offset_ps = -$s50
let offset = -1e12*(t_tap8 - t_tap0)
let tap_skew_ps = 1e12*(t_tap8 - t_tap0) - $s50
set ph_offset_ps = "$&ph_offset_ps"
set offset = "$&offset"
set tap_skew_ps = "$&tap_skew_ps"

* known answer: ph0 delayed by 10 ps must move the turn to s50 + 10 ps. The margin is 2 ps either way,
* because the decision within about 0.5 ps of the turn changes with the time steps of each run.
let sk = $s50 + 8
set sk = "$&sk"
alterparam lead = 10
alterparam skew = $sk
reset
tran 5p 12n 0 10p
linearize v(late) v(vdd)
let known_early = mean(v(late)*(time ge 11.6n)*(time le 11.8n))/mean((time ge 11.6n)*(time le 11.8n)) lt 0.1*v(vdd)[0]
set known_early = "$&known_early"
let sk = $s50 + 12
set sk = "$&sk"
alterparam skew = $sk
reset
tran 5p 12n 0 10p
linearize v(late) v(vdd)
let known_late = mean(v(late)*(time ge 11.6n)*(time le 11.8n))/mean((time ge 11.6n)*(time le 11.8n)) gt 0.9*v(vdd)[0]
let known_ok = known_late and $known_early

echo "ph_offset_ps = $ph_offset_ps"
echo "tap_skew_ps = $tap_skew_ps"
if $bracket_ok and known_ok
  echo "offset_ps = $offset"
else
  echo "no offset: bracket $bracket_ok, known answer $&known_ok"
end
.endc
.end
