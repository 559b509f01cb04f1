.subckt zebel_dcc_sense vdda vssa tap vsense vref

* first section
Xr1 tap mid vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, low so that the ladder poles stay apart
Xc1 mid vssa sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ about 1.1 pf

* second section
Xr2 mid vsense vssa sky130_fd_pr__res_high_po w=0.35 l=45 $ about 44 kohm
Xc2 vsense vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 ff, holds the comparator kickback

* reference, a replica of the aux_sense inverter with its pull-up and pull-down both on, each through
* a copy of the first resistor. r1 draws current through the inverter, so the tap's mean leaves its
* duty by the difference of the two on-resistances, and the replica shifts vref by the same amount.
Xmrp rup vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the aux_sense pfet
Xmrn rdn vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the aux_sense nfet
Xrru rup rmid vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ as r1
Xrrd rdn rmid vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ as r1
Xrs rmid vref vssa sky130_fd_pr__res_high_po w=0.35 l=39 $ brings the source impedance near vsense's, so the kickback stays common mode
Xcref vref vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same as c2

* wire load
ccw_mid mid vssa 2f
ccw_vsense vsense vssa 2f
ccw_rmid rmid vssa 2f
ccw_vref vref vssa 2f
.ends zebel_dcc_sense
