zebel splitter, skew between ck and ckb and duty cycle

.param vdd=1.8
.param fin=500e6
.param per={1/fin}
.param vfine0=0.70
.param vfine63=1.25
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_split.spice
.include ../spice/zebel_delay_cell.spice

vdd vdd 0 {vdd}
vctl vctrl 0 {vfine0}

* clock through a kit buffer
vclk clk_in 0 pulse(0 {vdd} 0.2n 30p 30p {per/2-30p} {per})
xcbuf clk_in 0 0 vdd vdd clk_dcc sky130_fd_sc_hd__clkbuf_4
xdut vdd 0 clk_dcc ck ckb zebel_split

* band 0 controls through kit inverters
vmode mode_n 0 {vdd}
vcoarse coarse_n 0 {vdd}
xim mode_n 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
xic coarse_n 0 0 vdd vdd coarse sky130_fd_sc_hd__inv_1

* real load: the primary and secondary pairs of l1 and the secondary pair of l2, as in the line
xl1 vdd 0 ck ckb ck ckb l1p l1n vctrl mode coarse coarse coarse zebel_delay_cell
xl2 vdd 0 l1p l1n ck ckb l2p l2n vctrl mode coarse coarse coarse zebel_delay_cell
xl3 vdd 0 l2p l2n l1p l1n l3p l3n vctrl mode coarse coarse coarse zebel_delay_cell

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 40p 14n 0 40p
let vs = v(vdd)[0]
echo supply $&vs
wrdata split.txt v(ck) v(ckb) v(clk_dcc)
.endc
.end
