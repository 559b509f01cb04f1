zebel delay cell, delay per band and secondary-only disturbance

.param vdd=1.8
.param vfine0=0.55
.param vfine63=1.25
.param fin=500e6
.param per={1/fin}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_delay_cell.spice
.include ../spice/zebel_tap_buffer.spice
.include ../spice/zebel_split.spice

vdd vdd 0 {vdd}
vctl vctrl 0 {vfine0}
vref0 ref0 0 {vfine0}
vref63 ref63 0 {vfine63}

* clock through a kit buffer and the splitter
vclk clk_in 0 pulse(0 {vdd} 0.2n 30p 30p {per/2-30p} {per})
xcbuf clk_in 0 0 vdd vdd clk_dcc sky130_fd_sc_hd__clkbuf_4
xsplit vdd 0 clk_dcc ck ckb zebel_split

* band controls through kit inverters, band 0 to start
vmode mode_n 0 {vdd}
vc0 c0_n 0 {vdd}
vc1 c1_n 0 {vdd}
vc2 c2_n 0 {vdd}
xim mode_n 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
xi0 c0_n 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
xi1 c1_n 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
xi2 c2_n 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1

* chain as in the line, x6 is the cell under test
x1 vdd 0 ck ckb 0 vdd p1 n1 vctrl vdd c0 c1 c2 zebel_delay_cell
x2 vdd 0 p1 n1 ck ckb p2 n2 vctrl mode c0 c1 c2 zebel_delay_cell
x3 vdd 0 p2 n2 p1 n1 p3 n3 vctrl mode c0 c1 c2 zebel_delay_cell
x4 vdd 0 p3 n3 p2 n2 p4 n4 vctrl mode c0 c1 c2 zebel_delay_cell
x5 vdd 0 p4 n4 p3 n3 p5 n5 vctrl mode c0 c1 c2 zebel_delay_cell
x6 vdd 0 p5 n5 p4 n4 p6 n6 vctrl mode c0 c1 c2 zebel_delay_cell
x7 vdd 0 p6 n6 p5 n5 p7 n7 vctrl mode c0 c1 c2 zebel_delay_cell
x8 vdd 0 p7 n7 p6 n6 p8 n8 vctrl mode c0 c1 c2 zebel_delay_cell
x9 vdd 0 p8 n8 p7 n7 p9 n9 vctrl mode c0 c1 c2 zebel_delay_cell
xb5 vdd 0 p5 t5 a5m a5s a5e a5p zebel_tap_buffer
xb6 vdd 0 p6 t6 a6m a6s a6e a6p zebel_tap_buffer
xb5n vdd 0 n5 t5n a5mn a5sn a5en a5pn zebel_tap_buffer
xb6n vdd 0 n6 t6n a6mn a6sn a6en a6pn zebel_tap_buffer
ct5 t5 0 30f
ct6 t6 0 30f
ct5n t5n 0 30f
ct6n t6n 0 30f

* primary held high, secondary pair driven by the splitter, loaded like x6
vhold hold_n 0 0
xih hold_n 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
xihb hold 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_1
xdr vdd 0 hold holdb ck ckb dp dn vctrl mode c0 c1 c2 zebel_delay_cell
xdl vdd 0 dp dn ck ckb dlp dln vctrl mode c0 c1 c2 zebel_delay_cell
xdb vdd 0 dp dt dam das dae dap zebel_tap_buffer
cdt dt 0 30f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let vlo = v(ref0)
let vhi = v(ref63)
let vs = v(vdd)
echo supply $&vs vctrl $&vlo $&vhi
set vlo = "$&vlo"
set vhi = "$&vhi"
set vs = "$&vs"
set band = 0
repeat 16
  let md = floor($band / 8)
  let co = $band - 8 * md
  let vb = $vs * (1 - md)
  alter vmode dc = $&vb
  let vb = $vs * (1 - (co - 2 * floor(co / 2)))
  alter vc0 dc = $&vb
  let vb = $vs * (1 - (floor(co / 2) - 2 * floor(co / 4)))
  alter vc1 dc = $&vb
  let vb = $vs * (1 - floor(co / 4))
  alter vc2 dc = $&vb
  alter vctl dc = $vlo
  tran 40p 10n 0 40p
  wrdata cell_{$band}_0.txt v(p5) v(n5) v(p6) v(n6) v(dp) v(dn)
  alter vctl dc = $vhi
  tran 40p 10n 0 40p
  wrdata cell_{$band}_63.txt v(p5) v(n5) v(p6) v(n6) v(dp) v(dn)
  let next = $band + 1
  set band = "$&next"
end
.endc
.end
