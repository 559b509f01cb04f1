.subckt zebel_fl_sampler_flop vdda vssa d ckb ckd q qn
* master, open while the clock is high
xmtmn d ckd m vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmtmp d ckb m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmimp mb m vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the slave gate
xmimn mb m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmfmp mf mb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmfmn mf mb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmkmn mf ckb m vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper gate
xmkmp mf ckd m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper gate
* slave, open while the clock is low
xmtsn mb ckb qn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmtsp mb ckd qn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmisp q qn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives a kit cell input
xmisn q qn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
xmfsp sf q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmfsn sf q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmksn sf ckd qn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper gate
xmksp sf ckb qn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper gate
ccw_m m vssa 0.5f
ccw_qn qn vssa 0.5f
.ends zebel_fl_sampler_flop

.subckt zebel_fl_sampler vdda vssa ref ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_ctl
+ pat1 pat2 pat3 pat4 pat5 pat6 pat7

* ref is the inverted ph0, so its falling edge is the rising edge of ph0
xmsmbp smb ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock buffer
xmsmbn smb ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clock buffer
xmsmdp smd smb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock buffer
xmsmdn smd smb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clock buffer
xmckbp ckb clk_ctl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock buffer
xmckbn ckb clk_ctl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clock buffer
xmckdp ckd ckb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock buffer
xmckdn ckd ckb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clock buffer

* the inputs are inverted phases, so the sampling flop returns the true phase on qn
xsample1 vdda vssa ph1 smb smd held1 phase1 zebel_fl_sampler_flop
xsample2 vdda vssa ph2 smb smd held2 phase2 zebel_fl_sampler_flop
xsample3 vdda vssa ph3 smb smd held3 phase3 zebel_fl_sampler_flop
xsample4 vdda vssa ph4 smb smd held4 phase4 zebel_fl_sampler_flop
xsample5 vdda vssa ph5 smb smd held5 phase5 zebel_fl_sampler_flop
xsample6 vdda vssa ph6 smb smd held6 phase6 zebel_fl_sampler_flop
xsample7 vdda vssa ph7 smb smd held7 phase7 zebel_fl_sampler_flop

* retimed on the falling edge of clk_ctl
xretime1 vdda vssa phase1 ckb ckd pat1 patn1 zebel_fl_sampler_flop
xretime2 vdda vssa phase2 ckb ckd pat2 patn2 zebel_fl_sampler_flop
xretime3 vdda vssa phase3 ckb ckd pat3 patn3 zebel_fl_sampler_flop
xretime4 vdda vssa phase4 ckb ckd pat4 patn4 zebel_fl_sampler_flop
xretime5 vdda vssa phase5 ckb ckd pat5 patn5 zebel_fl_sampler_flop
xretime6 vdda vssa phase6 ckb ckd pat6 patn6 zebel_fl_sampler_flop
xretime7 vdda vssa phase7 ckb ckd pat7 patn7 zebel_fl_sampler_flop

ccw_smb smb vssa 3f
ccw_smd smd vssa 3f
ccw_ckb ckb vssa 3f
ccw_ckd ckd vssa 3f
.ends zebel_fl_sampler
