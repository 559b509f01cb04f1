zebel fl_sampler: tap pattern of a locked line and of a line spanning two periods
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_fl_sampler.spice

.param vdd=1.8 period=2n span=1
vdd vdd 0 {vdd}

* phk rises k*span/8 of a period after ph0; kit inverters stand in for the auxiliary inverters
vph0 ph0 0 pulse(0 {vdd} {1n+0*span*period/8} 60p 60p {period/2-60p} {period})
xaux0 ph0 0 0 vdd vdd smp0 sky130_fd_sc_hd__inv_1
vph1 ph1 0 pulse(0 {vdd} {1n+1*span*period/8} 60p 60p {period/2-60p} {period})
xaux1 ph1 0 0 vdd vdd smp1 sky130_fd_sc_hd__inv_1
vph2 ph2 0 pulse(0 {vdd} {1n+2*span*period/8} 60p 60p {period/2-60p} {period})
xaux2 ph2 0 0 vdd vdd smp2 sky130_fd_sc_hd__inv_1
vph3 ph3 0 pulse(0 {vdd} {1n+3*span*period/8} 60p 60p {period/2-60p} {period})
xaux3 ph3 0 0 vdd vdd smp3 sky130_fd_sc_hd__inv_1
vph4 ph4 0 pulse(0 {vdd} {1n+4*span*period/8} 60p 60p {period/2-60p} {period})
xaux4 ph4 0 0 vdd vdd smp4 sky130_fd_sc_hd__inv_1
vph5 ph5 0 pulse(0 {vdd} {1n+5*span*period/8} 60p 60p {period/2-60p} {period})
xaux5 ph5 0 0 vdd vdd smp5 sky130_fd_sc_hd__inv_1
vph6 ph6 0 pulse(0 {vdd} {1n+6*span*period/8} 60p 60p {period/2-60p} {period})
xaux6 ph6 0 0 vdd vdd smp6 sky130_fd_sc_hd__inv_1
vph7 ph7 0 pulse(0 {vdd} {1n+7*span*period/8} 60p 60p {period/2-60p} {period})
xaux7 ph7 0 0 vdd vdd smp7 sky130_fd_sc_hd__inv_1

* clk_ctl falls at 12 ns and rises at 20 ns
vck ckin 0 pulse(0 {vdd} 12n 60p 60p 8n 16n)
xdrvck ckin 0 0 vdd vdd clk_ctl sky130_fd_sc_hd__inv_1

xdut vdd 0 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 clk_ctl pat1 pat2 pat3 pat4 pat5 pat6 pat7 zebel_fl_sampler
xload1 pat1 0 0 vdd vdd pat_y1 sky130_fd_sc_hd__inv_1
xload2 pat2 0 0 vdd vdd pat_y2 sky130_fd_sc_hd__inv_1
xload3 pat3 0 0 vdd vdd pat_y3 sky130_fd_sc_hd__inv_1
xload4 pat4 0 0 vdd vdd pat_y4 sky130_fd_sc_hd__inv_1
xload5 pat5 0 0 vdd vdd pat_y5 sky130_fd_sc_hd__inv_1
xload6 pat6 0 0 vdd vdd pat_y6 sky130_fd_sc_hd__inv_1
xload7 pat7 0 0 vdd vdd pat_y7 sky130_fd_sc_hd__inv_1

.options method=trap
.control
set num_threads=1
foreach s 1 2
  alterparam span = $s
  reset
  tran 5p 20n 0 40p
  linearize v(pat1) v(pat2) v(pat3) v(pat4) v(pat5) v(pat6) v(pat7) v(vdd)
  let window = (time ge 19.6n)*(time le 19.8n)
  let half = 0.5*v(vdd)[0]
  let b1 = mean(v(pat1)*window)/mean(window) gt half
  let b2 = mean(v(pat2)*window)/mean(window) gt half
  let b3 = mean(v(pat3)*window)/mean(window) gt half
  let b4 = mean(v(pat4)*window)/mean(window) gt half
  let b5 = mean(v(pat5)*window)/mean(window) gt half
  let b6 = mean(v(pat6)*window)/mean(window) gt half
  let b7 = mean(v(pat7)*window)/mean(window) gt half
  let pattern = b1 + 2*b2 + 4*b3 + 8*b4 + 16*b5 + 32*b6 + 64*b7
  let valid = (b2 eq 0) and (b3 eq 0) and (b5 eq 1) and (b6 eq 1)
  if $s eq 1
    let pattern_ok = (b1 eq 0) and (b2 eq 0) and (b3 eq 0) and (b5 eq 1) and (b6 eq 1) and (b7 eq 1)
    echo "pattern_ok = $&pattern_ok"
    echo "pattern_locked = $&pattern"
    echo "valid_locked = $&valid"
  else
    echo "pattern_two_periods = $&pattern"
    echo "valid_two_periods = $&valid"
  end
end
.endc
.end
