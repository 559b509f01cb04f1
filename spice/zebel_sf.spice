.subckt zebel_sf vdda vssa vdac ib_sf vctrl

* bias sink, four times ib_sf
xmnd ib_sf ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes ib_sf
xmns1 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns2 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns3 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd
xmns4 vctrl ib_sf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmnd

* follower
* its p-well sits in deep nwell with the body on vctrl, because body effect would leave no room for vctrl above 0.9 V
xmf vdda vdac vctrl vctrl sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ short, so its gate barely loads vdac

* decoupling
xcdec vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32

ccw_vctrl vctrl vssa 10f
.ends zebel_sf
