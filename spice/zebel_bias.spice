.subckt zebel_bias vdda vssa en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo

* enable
xminvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xminvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmoffp pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks pfet gates at vdda
xmoffn nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks nfet gates at vssa

* beta multiplier
* lvt pfets, because the standard pfet needs 1.29 V of vsg at ss -40 C and the branch has only 1.71 V
xmp1 nbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ long for output resistance
xmp2 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ same as mp1
xmn1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ moderate inversion, so the current goes nearer 1/r than 1/r^2
xmn2 pbias nbias nsrc vssa sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ four units
xmoffs nsrc enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the resistor top at vssa, since left floating it stalled the transient at the disable edge
xrs1 nsrc nmid vssa sky130_fd_pr__res_generic_nd w=0.69 l=21.4  $ n diffusion, 10% corner spread and a positive tempco against the mobility
xrs2 nmid vssa vssa sky130_fd_pr__res_generic_nd w=0.69 l=21.4  $ two halves, since one 42.8 um piece stalled the transient at the disable edge

* start-up
xmsp kick enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
xmsn kick nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wins over msp well below the lowest working nbias
xmsd kick enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds kick low while off
xmsk pbias kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits the surge while it pulls pbias down

* outputs
xmosf ib_sf pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ twice the reference
xmodcc ib_dcc pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ twice the reference
xmomon ib_mon pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trimmed to a tenth of ib_sf, narrow-width effect included
xmomon8 ib_mon8 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same as momon, for the line monitor, since a second diode on ib_mon would halve both currents
xcpb vdda pbias sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* string ends
* units match the dac string unit, so the dac string forms the middle of the divider
* move units between top and bottom to shift the vctrl range
* fine 0 sits near 0.7 V at tt, where the latch clamp starts to act, because below it the delay falls with the code
xrt1 vdda h1 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt2 h1 h2 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt3 h2 h3 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt4 h3 h4 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt5 h4 h5 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt6 h5 h6 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt7 h6 h7 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt8 h7 h8 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt9 h8 h9 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt10 h9 h10 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt11 h10 h11 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt12 h11 h12 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt13 h12 h13 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt14 h13 h14 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt15 h14 h15 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt16 h15 h16 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt17 h16 h17 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt18 h17 h18 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt19 h18 h19 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt20 h19 h20 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt21 h20 h21 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt22 h21 h22 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt23 h22 h23 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt24 h23 h24 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt25 h24 h25 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt26 h25 h26 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt27 h26 h27 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt28 h27 h28 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt29 h28 h29 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt30 h29 h30 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt31 h30 h31 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt32 h31 h32 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt33 h32 h33 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt34 h33 h34 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt35 h34 h35 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt36 h35 h36 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt37 h36 h37 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt38 h37 h38 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt39 h38 h39 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt40 h39 h40 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt41 h40 h41 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt42 h41 h42 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt43 h42 h43 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt44 h43 h44 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt45 h44 h45 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrt46 h45 vhi vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb1 vlo l1 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb2 l1 l2 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb3 l2 l3 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb4 l3 l4 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb5 l4 l5 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb6 l5 l6 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb7 l6 l7 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb8 l7 l8 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb9 l8 l9 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb10 l9 l10 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb11 l10 l11 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb12 l11 l12 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb13 l12 l13 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb14 l13 l14 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb15 l14 l15 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb16 l15 l16 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb17 l16 l17 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb18 l17 l18 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb19 l18 l19 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb20 l19 l20 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb21 l20 l21 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb22 l21 l22 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb23 l22 l23 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb24 l23 l24 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb25 l24 l25 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb26 l25 l26 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb27 l26 l27 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb28 l27 l28 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb29 l28 l29 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb30 l29 l30 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb31 l30 l31 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb32 l31 l32 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb33 l32 l33 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb34 l33 l34 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb35 l34 l35 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb36 l35 l36 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb37 l36 l37 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb38 l37 l38 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb39 l38 l39 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb40 l39 l40 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb41 l40 l41 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb42 l41 l42 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb43 l42 l43 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb44 l43 l44 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb45 l44 l45 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb46 l45 l46 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb47 l46 l47 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb48 l47 l48 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb49 l48 l49 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb50 l49 l50 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb51 l50 l51 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb52 l51 l52 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb53 l52 l53 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb54 l53 l54 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb55 l54 l55 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb56 l55 l56 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb57 l56 l57 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb58 l57 l58 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb59 l58 l59 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb60 l59 l60 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb61 l60 l61 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb62 l61 l62 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb63 l62 l63 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb64 l63 l64 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb65 l64 l65 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb66 l65 l66 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb67 l66 l67 vssa sky130_fd_pr__res_high_po w=1.41 l=1
xrb68 l67 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=1

* string end decoupling
* with one switch a tap the charge of a code step nearly cancels, so these no longer leave a slow common-mode tail
xchi vhi vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ halves the tap source resistance
xclo vlo vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ same as xchi

ccw_pbias pbias vssa 5f
ccw_nbias nbias vssa 3f
.ends zebel_bias
