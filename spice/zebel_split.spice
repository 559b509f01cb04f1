.subckt zebel_split vdda vssa clk_dcc ck ckb

* true path, inverter
xp1 tb clk_dcc vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage
xn1 tb clk_dcc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first stage

* complement path, pass gate with the delay of one inverter
xtn clk_dcc vdda cb vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, sized against xn1
xtp clk_dcc vssa cb vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, sized against xp1

* weak cross-coupled pair aligns the two edges
xpx cb tb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xnx cb tb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xpy tb cb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xny tb cb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper

* output drivers
xp2 ck tb vdda vdda sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives l1 and the l2 secondary
xn2 ck tb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives l1 and the l2 secondary
xp3 ckb cb vdda vdda sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xp2
xn3 ckb cb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xn2

ccw_tb tb vssa 0.5f
ccw_cb cb vssa 0.5f
ccw_ck ck vssa 2f
ccw_ckb ckb vssa 2f
.ends zebel_split
