.subckt zebel_delay_cell vdda vssa inp inn sip sin outp outn vctrl mode c0 c1 c2

* primary inverters
xpa outn inp vdda vdda sky130_fd_pr__pfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ main pull-up, 2x lmin for flicker
xna outn inp vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main pull-down, balanced to pull-up
xpb outp inn vdda vdda sky130_fd_pr__pfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xpa
xnb outp inn vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xna

* latch, gate drive limited by vctrl
xla outn gla vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long gate, its gate load and fight set the fine span
xlb outp glb vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xla
xga outp vctrl gla vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps latch gate at vctrl-vt, wide to follow outp
xgb outn vctrl glb vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xga

* fixed cross-coupled pair
xqa outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong fixed coupling keeps outp and outn aligned
xqb outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ mirror of xqa

* secondary inputs
xsa outn spa vdda vdda sky130_fd_pr__pfet_01v8 w=1.29 l=0.3 ad=0.374 as=0.374 pd=3.16 ps=3.16 $ under half of primary, cannot flip the cell and sets the mode step
xsb outp spb vdda vdda sky130_fd_pr__pfet_01v8 w=1.29 l=0.3 ad=0.374 as=0.374 pd=3.16 ps=3.16 $ mirror of xsa
xsc outn sna vssa vssa sky130_fd_pr__nfet_01v8 w=0.645 l=0.3 ad=0.187 as=0.187 pd=1.87 ps=1.87 $ extra nfet pair, ratio of xsa
xsd outp snb vssa vssa sky130_fd_pr__nfet_01v8 w=0.645 l=0.3 ad=0.187 as=0.187 pd=1.87 ps=1.87 $ mirror of xsc

* mode switches
xmi modeb mode vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local mode inverter
xmj modeb mode vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local mode inverter
xta1 sip modeb spa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate, light load on sip
xta2 sip mode spa vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate
xtb1 sin modeb spb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate
xtb2 sin mode spb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate
xtc1 sip modeb sna vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate
xtc2 sip mode sna vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate
xtd1 sin modeb snb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate
xtd2 sin mode snb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum gate

* known state when switched out
xka spa modeb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds secondary pfet off
xkb spb modeb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds secondary pfet off
xkc sna mode vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds secondary nfet off
xkd snb mode vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds secondary nfet off

* coarse load, binary weighted
xwa0 outn c0 lna0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit switch
xwb0 outp c0 lnb0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit switch
xwa1 outn c1 lna1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two units
xwb1 outp c1 lnb1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two units
xwa2 outn c2 lna2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four units
xwb2 outp c2 lnb2 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four units
xca0 lna0 vssa sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ unit load
xcb0 lnb0 vssa sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ unit load
xca1 lna1 vssa sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ two units
xcb1 lnb1 vssa sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ two units
xca2 lna2 vssa sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ four units
xcb2 lnb2 vssa sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ four units

* fixed load
xfa outn vssa sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ fixed load sets the delay scale, less the tap buffer's input gates
xfb outp vssa sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ mirror of xfa

* wire load
ccw_outp outp vssa 1.5f
ccw_outn outn vssa 1.5f
ccw_gla gla vssa 0.2f
ccw_glb glb vssa 0.2f
.ends zebel_delay_cell
