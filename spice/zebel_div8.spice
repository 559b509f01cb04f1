.subckt zebel_div8_toggle vdda vssa ck q
* three inverting stages, so q toggles on every rising edge of ck
xm1 n1a q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ first stage
xm2 n1 ck n1a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ first stage
xm3 n1 q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xm4 n2 ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge
xm5 n2 n1 n2a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ evaluate
xm6 n2a ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ evaluate
xm7 q n2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xm8 q ck n3a vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xm9 n3a n2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
ccw_n1 n1 vssa 0.5f
ccw_n2 n2 vssa 0.5f
ccw_q q vssa 1f
.ends zebel_div8_toggle

.subckt zebel_div8 vdda vssa clk clk_ctl

* ripple of three toggles; each output has a rising edge every other input period, so the duty stays at 50%
xdiv2 vdda vssa clk div2 zebel_div8_toggle
xdiv4 vdda vssa div2 div4 zebel_div8_toggle
xdiv8 vdda vssa div4 div8 zebel_div8_toggle

* output buffer
xmob1p div8b div8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on div8
xmob1n div8b div8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on div8
xmob2p clk_ctl div8b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the logic clock input
xmob2n clk_ctl div8b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the logic clock input
ccw_clk_ctl clk_ctl vssa 2f
.ends zebel_div8
