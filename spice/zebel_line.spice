.include zebel_delay_cell.spice
.include zebel_tap_buffer.spice

.subckt zebel_line vdda vssa ck ckb vctrl mode c0 c1 c2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 sense8 pd0 pd8 mon8

* lead cells; L1's secondary pair has no lead, and its error shrinks by the lead factor in each cell
* after it, so five lead cells bring it under 2 ps at C1 (see the line notes)
xl1 vdda vssa ck ckb ck ckb l1p l1n vctrl mode c0 c1 c2 zebel_delay_cell
xl2 vdda vssa l1p l1n ck ckb l2p l2n vctrl mode c0 c1 c2 zebel_delay_cell
xl3 vdda vssa l2p l2n l1p l1n l3p l3n vctrl mode c0 c1 c2 zebel_delay_cell
xl4 vdda vssa l3p l3n l2p l2n l4p l4n vctrl mode c0 c1 c2 zebel_delay_cell
xl5 vdda vssa l4p l4n l3p l3n ph0 ph0b vctrl mode c0 c1 c2 zebel_delay_cell

* line cells, secondary pair from two places earlier
xc1 vdda vssa ph0 ph0b l4p l4n ph1 ph1b vctrl mode c0 c1 c2 zebel_delay_cell
xc2 vdda vssa ph1 ph1b ph0 ph0b ph2 ph2b vctrl mode c0 c1 c2 zebel_delay_cell
xc3 vdda vssa ph2 ph2b ph1 ph1b ph3 ph3b vctrl mode c0 c1 c2 zebel_delay_cell
xc4 vdda vssa ph3 ph3b ph2 ph2b ph4 ph4b vctrl mode c0 c1 c2 zebel_delay_cell
xc5 vdda vssa ph4 ph4b ph3 ph3b ph5 ph5b vctrl mode c0 c1 c2 zebel_delay_cell
xc6 vdda vssa ph5 ph5b ph4 ph4b ph6 ph6b vctrl mode c0 c1 c2 zebel_delay_cell
xc7 vdda vssa ph6 ph6b ph5 ph5b ph7 ph7b vctrl mode c0 c1 c2 zebel_delay_cell
xc8 vdda vssa ph7 ph7b ph6 ph6b ph8 ph8b vctrl mode c0 c1 c2 zebel_delay_cell

* trailing cells
xt1 vdda vssa ph8 ph8b ph7 ph7b t1p t1n vctrl mode c0 c1 c2 zebel_delay_cell
xt2 vdda vssa t1p t1n ph8 ph8b t2p t2n vctrl mode c0 c1 c2 zebel_delay_cell

* tap buffers
xb0 vdda vssa ph0 tap0 dmux0 smp0 dsense0 pd0 zebel_tap_buffer
xb1 vdda vssa ph1 tap1 mux1 smp1 dsense1 dpd1 zebel_tap_buffer
xb2 vdda vssa ph2 tap2 mux2 smp2 dsense2 dpd2 zebel_tap_buffer
xb3 vdda vssa ph3 tap3 mux3 smp3 dsense3 dpd3 zebel_tap_buffer
xb4 vdda vssa ph4 tap4 mux4 smp4 dsense4 dpd4 zebel_tap_buffer
xb5 vdda vssa ph5 tap5 mux5 smp5 dsense5 dpd5 zebel_tap_buffer
xb6 vdda vssa ph6 tap6 mux6 smp6 dsense6 dpd6 zebel_tap_buffer
xb7 vdda vssa ph7 tap7 mux7 smp7 dsense7 dpd7 zebel_tap_buffer
xb8 vdda vssa ph8 tap8 mux8 mon8 sense8 pd8 zebel_tap_buffer

* unused auxiliary outputs, each loaded like one kit inverter input
xgn_dmux0 vssa dmux0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dmux0 vdda dmux0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense0 vssa dsense0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense0 vdda dsense0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense1 vssa dsense1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense1 vdda dsense1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dpd1 vssa dpd1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dpd1 vdda dpd1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense2 vssa dsense2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense2 vdda dsense2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dpd2 vssa dpd2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dpd2 vdda dpd2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense3 vssa dsense3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense3 vdda dsense3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dpd3 vssa dpd3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dpd3 vdda dpd3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense4 vssa dsense4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense4 vdda dsense4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dpd4 vssa dpd4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dpd4 vdda dpd4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense5 vssa dsense5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense5 vdda dsense5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dpd5 vssa dpd5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dpd5 vdda dpd5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense6 vssa dsense6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense6 vdda dsense6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dpd6 vssa dpd6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dpd6 vdda dpd6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dsense7 vssa dsense7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dsense7 vdda dsense7 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate
xgn_dpd7 vssa dpd7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 nfet gate
xgp_dpd7 vdda dpd7 vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pfet gate

* complement phases and lead outputs carry a tap buffer input as dummy gates
xdn_ph0b vssa ph0b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph0b vdda ph0b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph1b vssa ph1b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph1b vdda ph1b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph2b vssa ph2b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph2b vdda ph2b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph3b vssa ph3b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph3b vdda ph3b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph4b vssa ph4b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph4b vdda ph4b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph5b vssa ph5b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph5b vdda ph5b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph6b vssa ph6b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph6b vdda ph6b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph7b vssa ph7b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph7b vdda ph7b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_ph8b vssa ph8b vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_ph8b vdda ph8b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l1p vssa l1p vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l1p vdda l1p vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l1n vssa l1n vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l1n vdda l1n vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l2p vssa l2p vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l2p vdda l2p vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l2n vssa l2n vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l2n vdda l2n vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l3p vssa l3p vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l3p vdda l3p vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l3n vssa l3n vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l3n vdda l3n vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l4p vssa l4p vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l4p vdda l4p vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet
xdn_l4n vssa l4n vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap input nfet
xdp_l4n vdda l4n vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap input pfet

* wire load
ccw_ph0 ph0 vssa 4f
ccw_ph0b ph0b vssa 4f
ccw_ph1 ph1 vssa 4f
ccw_ph1b ph1b vssa 4f
ccw_ph2 ph2 vssa 4f
ccw_ph2b ph2b vssa 4f
ccw_ph3 ph3 vssa 4f
ccw_ph3b ph3b vssa 4f
ccw_ph4 ph4 vssa 4f
ccw_ph4b ph4b vssa 4f
ccw_ph5 ph5 vssa 4f
ccw_ph5b ph5b vssa 4f
ccw_ph6 ph6 vssa 4f
ccw_ph6b ph6b vssa 4f
ccw_ph7 ph7 vssa 4f
ccw_ph7b ph7b vssa 4f
ccw_ph8 ph8 vssa 4f
ccw_ph8b ph8b vssa 4f
ccw_l1p l1p vssa 4f
ccw_l1n l1n vssa 4f
ccw_l2p l2p vssa 4f
ccw_l2n l2n vssa 4f
ccw_l3p l3p vssa 4f
ccw_l3n l3n vssa 4f
ccw_l4p l4p vssa 4f
ccw_l4n l4n vssa 4f
ccw_t1p t1p vssa 2f
ccw_t1n t1n vssa 2f
ccw_vctrl vctrl vssa 20f
.ends zebel_line
