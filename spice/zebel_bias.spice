.subckt zebel_bias vdda vssa en ib_sf ib_dcc ib_mon vhi vlo

* enable
xminvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xminvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmoffp pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks pfet gates at vdda
xmoffn nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks nfet gates at vssa

* beta multiplier
xmp1 nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, keeps vsg near 1 V
xmp2 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as mp1
xmn1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
xmn2 pbias nbias nsrc vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four units
xrs nsrc vssa vssa sky130_fd_pr__res_high_po w=0.69 l=26  $ sets the reference current

* start-up
xmsp kick enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
xmsn kick nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ beats msp once biased
xmsd kick enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds kick low while off
xmsk pbias kick nbias vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls pbias toward nbias

* outputs
xmosf ib_sf pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice the reference
xmodcc ib_dcc pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice the reference
xmomon ib_mon pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ a tenth of ib_sf
xcpb vdda pbias sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* string ends, 36 equal units from vdda down
* move vhi and vlo along the chain to retune the vctrl range
xrd36 vdda d35 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd35 d35 d34 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd34 d34 vhi vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd33 vhi d32 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd32 d32 d31 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd31 d31 d30 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd30 d30 d29 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd29 d29 d28 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd28 d28 d27 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd27 d27 d26 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd26 d26 d25 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd25 d25 d24 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd24 d24 d23 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd23 d23 d22 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd22 d22 d21 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd21 d21 d20 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd20 d20 d19 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd19 d19 vlo vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd18 vlo d17 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd17 d17 d16 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd16 d16 d15 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd15 d15 d14 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd14 d14 d13 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd13 d13 d12 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd12 d12 d11 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd11 d11 d10 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd10 d10 d9 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd9 d9 d8 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd8 d8 d7 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd7 d7 d6 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd6 d6 d5 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd5 d5 d4 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd4 d4 d3 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd3 d3 d2 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd2 d2 d1 vssa sky130_fd_pr__res_high_po w=0.35 l=2
xrd1 d1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=2

ccw_pbias pbias vssa 5f
ccw_nbias nbias vssa 3f
.ends zebel_bias
