.subckt zebel_dcc vdda vssa clk_in trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_dcc clk_dcc

* bias mirror
Xmdio ib_dcc ib_dcc vssa vssa sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
Xmfa fa ib_dcc vssa vssa sky130_fd_pr__nfet_01v8 w=24.00 l=0.50 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12x, sets the rise edge ramp
Xmfb fb ib_dcc vssa vssa sky130_fd_pr__nfet_01v8 w=24.00 l=0.50 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12x, sets the fall edge ramp

* rising edge stage
Xmsap na clk_in vdda vdda sky130_fd_pr__pfet_01v8 w=16.00 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fast reset of the ramp node
Xmsan na clk_in fa vssa sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, well above the mirror current
Xmi1p x na vdda vdda sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-supply
Xmi1n x na vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmi2p xb x vdda vdda sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmi2n xb x vssa vssa sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* falling edge stage
Xmsbp nb xb vdda vdda sky130_fd_pr__pfet_01v8 w=16.00 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fast reset of the ramp node
Xmsbn nb xb fb vssa sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, well above the mirror current
Xmi3p y nb vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near mid-supply
Xmi3n y nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmi4p clk_dcc y vdda vdda sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the splitter
Xmi4n clk_dcc y vssa vssa sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim drivers
Xmt0ap tb0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt0an tb0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmt0bp ta0 tb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt0bn ta0 tb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmt1ap tb1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt1an tb1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmt1bp ta1 tb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt1bn ta1 tb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmt2ap tb2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt2an tb2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmt2bp ta2 tb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt2bn ta2 tb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmt3ap tb3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmt3an tb3 trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt3bp ta3 tb3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmt3bn ta3 tb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmt4ap tb4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xmt4an tb4 trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmt4bp ta4 tb4 vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xmt4bn ta4 tb4 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmt5ap tb5 trim5 vdda vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xmt5an tb5 trim5 vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xmt5bp ta5 tb5 vdda vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xmt5bn ta5 tb5 vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xmt6ap tb6 trim6 vdda vdda sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ holds the bank plates, scaled with the bit
Xmt6an tb6 trim6 vssa vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xmt6bp ta6 tb6 vdda vdda sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ holds the bank plates, scaled with the bit
Xmt6bn ta6 tb6 vssa vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* ramp capacitor banks
Xmca0 ta0 na ta0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 units
Xmcb0 tb0 nb tb0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 units
Xmca1 ta1 na ta1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units
Xmcb1 tb1 nb tb1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units
Xmca2 ta2 na ta2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units
Xmcb2 tb2 nb tb2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units
Xmca3 ta3 na ta3 vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.30 nf=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units
Xmcb3 tb3 nb tb3 vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.30 nf=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units
Xmca4 ta4 na ta4 vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.30 nf=4 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 16 units
Xmcb4 tb4 nb tb4 vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.30 nf=4 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 16 units
Xmca5 ta5 na ta5 vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.30 nf=8 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ 32 units
Xmcb5 tb5 nb tb5 vssa sky130_fd_pr__nfet_01v8 w=13.44 l=0.30 nf=8 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ 32 units
Xmca6 ta6 na ta6 vssa sky130_fd_pr__nfet_01v8 w=26.88 l=0.30 nf=16 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ 64 units
Xmcb6 tb6 nb tb6 vssa sky130_fd_pr__nfet_01v8 w=26.88 l=0.30 nf=16 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ 64 units
Xmcafix vssa na vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.30 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always on, centres code 64 on the output duty
Xmcbfix vdda nb vdda vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, balances the banks

* wire load
ccw_na na vssa 4f
ccw_nb nb vssa 4f
ccw_x x vssa 1f
ccw_xb xb vssa 1f
ccw_y y vssa 1f
ccw_fa fa vssa 1f
ccw_fb fb vssa 1f
ccw_ta0 ta0 vssa 2f
ccw_tb0 tb0 vssa 2f
ccw_ta1 ta1 vssa 2f
ccw_tb1 tb1 vssa 2f
ccw_ta2 ta2 vssa 2f
ccw_tb2 tb2 vssa 2f
ccw_ta3 ta3 vssa 2f
ccw_tb3 tb3 vssa 2f
ccw_ta4 ta4 vssa 2f
ccw_tb4 tb4 vssa 2f
ccw_ta5 ta5 vssa 2f
ccw_tb5 tb5 vssa 2f
ccw_ta6 ta6 vssa 2f
ccw_tb6 tb6 vssa 2f
.ends zebel_dcc
