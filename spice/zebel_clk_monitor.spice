.subckt zebel_clk_monitor vdda vssa clk_ctl ib_mon clock_ok

* bias mirror, ib_mon turned round into two pfet sources
Xmdio ib_mon ib_mon vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=2.00 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy at 2 ua
Xmnm pg ib_mon vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=2.00 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy at 2 ua
Xmpd pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=2.00 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy at 2 ua
Xmpa ca pg vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=2.00 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy at 2 ua
Xmpb cb pg vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=2.00 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy at 2 ua

* clock phases
Xmkp ckb clk_ctl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmkn ckb clk_ctl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one timing capacitor for each clock level, each cleared while its level lasts
Xmra ca clk_ctl vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrb cb ckb vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xca ca vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 ff, 100 ns to the inverter threshold at 2 ua
Xcb cb vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 ff, 100 ns to the inverter threshold at 2 ua

* threshold inverters and combine
Xmtap ka ca vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current on the slow ramp
Xmtan ka ca vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current on the slow ramp
Xmtbp kb cb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current on the slow ramp
Xmtbn kb cb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current on the slow ramp
Xmn1 okb ka vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn2 okb kb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn3 okb ka sn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn4 sn kb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmop clock_ok okb vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmon clock_ok okb vssa vssa sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load
ccw_ca ca vssa 2f
ccw_cb cb vssa 2f
ccw_pg pg vssa 1f
ccw_ckb ckb vssa 1f
ccw_ka ka vssa 1f
ccw_kb kb vssa 1f
ccw_okb okb vssa 1f
.ends zebel_clk_monitor
