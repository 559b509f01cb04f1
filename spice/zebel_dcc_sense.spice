.subckt zebel_dcc_sense vdda vssa tap vsense vref

* first section
Xr1 tap mid vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, low so that the ladder poles stay apart
Xc1 mid vssa sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ about 1.1 pf

* second section
Xr2 mid vsense vssa sky130_fd_pr__res_high_po w=0.35 l=45 $ about 44 kohm
Xc2 vsense vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 ff, holds the comparator kickback

* mid-supply reference, wide strips for matching
Xrt vdda vref vssa sky130_fd_pr__res_high_po w=1.41 l=390 $ about 88 kohm
Xrb vref vssa vssa sky130_fd_pr__res_high_po w=1.41 l=390 $ about 88 kohm
Xcref vref vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same impedance as vsense, so the kickback is common mode

* wire load
ccw_mid mid vssa 2f
ccw_vsense vsense vssa 2f
ccw_vref vref vssa 2f
.ends zebel_dcc_sense
