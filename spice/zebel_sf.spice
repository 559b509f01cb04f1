.subckt zebel_sf vdda vssa vdac ib_sf vctrl

* bias sink, eight times ib_sf
xmnd ib_sf ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes ib_sf
xmns1 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns2 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns3 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns4 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns5 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns6 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns7 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns8 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd

* follower
* native device with vgs near zero, so vctrl reaches 1.25 V at 1.71 V with the string well below vdda
* it sits in the substrate, so its body is on vssa
* keep the length inside the 0.5 to 0.6 um bin, since longer bins give about 0.25 V more vgs
xmf vdda vdac vctrl vssa sky130_fd_pr__nfet_03v3_nvt w=40 l=0.55 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide for gm into the decoupling cap

* decoupling
xcdec vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

ccw_vctrl vctrl vssa 10f
.ends zebel_sf
