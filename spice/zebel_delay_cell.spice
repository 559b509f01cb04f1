.subckt zebel_delay_cell vdda vssa inp inn sip sin outp outn vctrl mode c0 c1 c2

* primary inverters
xpa outn inp vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ main pull-up, 2x lmin for flicker, carries most of the mode-0 drive too
xna outn inp vssa vssa sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ main pull-down, balanced to pull-up
xpb outp inn vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.3 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ mirror of xpa
xnb outp inn vssa vssa sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ mirror of xna

* latch, gate drive limited by vctrl
xla outn gla vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=1.5 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ long gate, widened with the primary to keep the fine span near 11%
xlb outp glb vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=1.5 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ mirror of xla
xga outp vctrl gla vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps latch gate at vctrl-vt, wide to follow outp
xgb outn vctrl glb vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xga

* fixed cross-coupled pair
xqa outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong fixed coupling keeps outp and outn aligned
xqb outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ mirror of xqa

* secondary inputs
xsa outn spa vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, so the mode step comes mostly from the mode load and tracks the MIM corner
xsb outp spb vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ mirror of xsa
xsc outn sna vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ extra nfet pair at minimum width
xsd outp snb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xsc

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

* coarse load, 1 by 1 um unit MIMs, bottom plates switched to vssa
* The outputs drive the top plates so that both edges see the same load. An nfet between the output and
* the MIM would pass a high level only to vdd - vt and split rise from fall.
xwa0 bca0 c0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit switch
xca0u0 outn bca0 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ kit minimum
xwb0 bcb0 c0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit switch
xcb0u0 outp bcb0 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ kit minimum
xwa1 bca1 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2 units
xca1u0 outn bca1 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xca1u1 outn bca1 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xwb1 bcb1 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2 units
xcb1u0 outp bcb1 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xcb1u1 outp bcb1 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xwa2 bca2 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4 units
xca2u0 outn bca2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xca2u1 outn bca2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xca2u2 outn bca2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xca2u3 outn bca2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xwb2 bcb2 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4 units
xcb2u0 outp bcb2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xcb2u1 outp bcb2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xcb2u2 outp bcb2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xcb2u3 outp bcb2 sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0

* coarse load added in mode 1
xva0 bma0 c0 sma0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked with xu, twice the width for the same resistance
xua0 sma0 mode vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xma0u0 outn bma0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ sets the mode-1 band step, limited by the overlap at ss
xvb0 bmb0 c0 smb0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xub0 smb0 mode vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmb0u0 outp bmb0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xva1 bma1 c1 sma1 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xua1 sma1 mode vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xma1u0 outn bma1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xma1u1 outn bma1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xvb1 bmb1 c1 smb1 vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xub1 smb1 mode vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmb1u0 outp bmb1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xmb1u1 outp bmb1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xva2 bma2 c2 sma2 vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xua2 sma2 mode vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xma2u0 outn bma2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xma2u1 outn bma2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xma2u2 outn bma2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xma2u3 outn bma2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xvb2 bmb2 c2 smb2 vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xub2 smb2 mode vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmb2u0 outp bmb2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xmb2u1 outp bmb2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xmb2u2 outp bmb2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xmb2u3 outp bmb2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* mode load
* An opened bottom plate dips below ground and is clamped by its switch for 10 to 20 periods, so the
* delay still reads about 10 ps long 8 periods after a move from mode 1 to mode 0 at ss.
* Mode 1 adds about five coarse units at every code, so the step from band 7 to band 8 follows the MIM corner as the coarse steps do.
xya bla mode vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xlau0 outn bla sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03 $ 3% over the unit centres the mode step between ss and ff
xlau1 outn bla sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xlau2 outn bla sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xlau3 outn bla sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xlau4 outn bla sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xyb blb mode vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xlbu0 outp blb sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xlbu1 outp blb sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xlbu2 outp blb sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xlbu3 outp blb sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xlbu4 outp blb sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03

* wire load
ccw_outp outp vssa 1.5f
ccw_outn outn vssa 1.5f
ccw_gla gla vssa 0.2f
ccw_glb glb vssa 0.2f
* floating bottom plates, plate and route to the switch drain
ccw_bca0 bca0 vssa 0.2f
ccw_bcb0 bcb0 vssa 0.2f
ccw_bca1 bca1 vssa 0.3f
ccw_bcb1 bcb1 vssa 0.3f
ccw_bca2 bca2 vssa 0.5f
ccw_bcb2 bcb2 vssa 0.5f
ccw_bma0 bma0 vssa 0.2f
ccw_bmb0 bmb0 vssa 0.2f
ccw_bma1 bma1 vssa 0.3f
ccw_bmb1 bmb1 vssa 0.3f
ccw_bma2 bma2 vssa 0.5f
ccw_bmb2 bmb2 vssa 0.5f
ccw_bla bla vssa 0.6f
ccw_blb blb vssa 0.6f
.ends zebel_delay_cell
