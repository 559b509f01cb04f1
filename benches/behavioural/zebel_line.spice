.subckt beh_cell in out vctrl band vssa
* the ramp takes 0.9 V at slope i/c, so the delay is 0.9*100f/i
bramp vssa ramp i = {0.9*100f}/(190p*pow(1.07, v(band, vssa))*(1 + 0.25*(v(vctrl, vssa) - 0.35))) * tanh((1.8*(v(in, vssa) > 0.9) - v(ramp, vssa))/0.05)
cramp ramp vssa 100f
rleak ramp vssa 1g
bout out vssa v = 0.9*(1 + tanh((v(ramp, vssa) - 0.9)/0.02))
.ends beh_cell

.subckt zebel_line vdda vssa ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0
+ pd8 mon8
bband band vssa v = 8*(v(mode, vssa) > 0.9) + 4*(v(c2, vssa) > 0.9) + 2*(v(c1, vssa) > 0.9) + (v(c0, vssa) > 0.9)
xl1 ck l1 vctrl band vssa beh_cell
xl2 l1 ph0 vctrl band vssa beh_cell
xc1 ph0 ph1 vctrl band vssa beh_cell
xc2 ph1 ph2 vctrl band vssa beh_cell
xc3 ph2 ph3 vctrl band vssa beh_cell
xc4 ph3 ph4 vctrl band vssa beh_cell
xc5 ph4 ph5 vctrl band vssa beh_cell
xc6 ph5 ph6 vctrl band vssa beh_cell
xc7 ph6 ph7 vctrl band vssa beh_cell
xc8 ph7 ph8 vctrl band vssa beh_cell
etap0 tap0 vssa ph0 vssa 1
etap1 tap1 vssa ph1 vssa 1
etap2 tap2 vssa ph2 vssa 1
etap3 tap3 vssa ph3 vssa 1
etap4 tap4 vssa ph4 vssa 1
etap5 tap5 vssa ph5 vssa 1
etap6 tap6 vssa ph6 vssa 1
etap7 tap7 vssa ph7 vssa 1
etap8 tap8 vssa ph8 vssa 1
bmux1 mux1 vssa v = 1.8 - v(ph1, vssa)
bmux2 mux2 vssa v = 1.8 - v(ph2, vssa)
bmux3 mux3 vssa v = 1.8 - v(ph3, vssa)
bmux4 mux4 vssa v = 1.8 - v(ph4, vssa)
bmux5 mux5 vssa v = 1.8 - v(ph5, vssa)
bmux6 mux6 vssa v = 1.8 - v(ph6, vssa)
bmux7 mux7 vssa v = 1.8 - v(ph7, vssa)
bmux8 mux8 vssa v = 1.8 - v(ph8, vssa)
bsmp0 smp0 vssa v = 1.8 - v(ph0, vssa)
bsmp1 smp1 vssa v = 1.8 - v(ph1, vssa)
bsmp2 smp2 vssa v = 1.8 - v(ph2, vssa)
bsmp3 smp3 vssa v = 1.8 - v(ph3, vssa)
bsmp4 smp4 vssa v = 1.8 - v(ph4, vssa)
bsmp5 smp5 vssa v = 1.8 - v(ph5, vssa)
bsmp6 smp6 vssa v = 1.8 - v(ph6, vssa)
bsmp7 smp7 vssa v = 1.8 - v(ph7, vssa)
bsense8 sense8 vssa v = 1.8 - v(ph8, vssa)
bpd0 pd0 vssa v = 1.8 - v(ph0, vssa)
bpd8 pd8 vssa v = 1.8 - v(ph8, vssa)
bmon8 mon8 vssa v = 1.8 - v(ph8, vssa)
.ends zebel_line
