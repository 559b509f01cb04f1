.subckt zebel_tap_buffer vdda vssa in out aux_mux aux_smp aux_sense aux_pd

* input stage
xpi mid in vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 for about 18 mV of vt sigma, so the buffer stays near 2 ps
xni mid in vssa vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 um2 for about 25 mV of vt sigma

* output stage
xpo out mid vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30f adc and four aux gates
xno out mid vssa vssa sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.363 as=0.363 pd=3.08 ps=3.08 $ matches pull-up

* auxiliary inverters
xpm aux_mux out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one gate load each
xnm aux_mux out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one gate load each
xps aux_smp out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as aux_mux
xns aux_smp out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as aux_mux
xpe aux_sense out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as aux_mux
xne aux_sense out vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as aux_mux
xpd aux_pd out vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns off on the timed edge, so it stays small to keep the load on out
xnd aux_pd out vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 sets the timed fall from out's slow rise to about 0.5 ps sigma

ccw_mid mid vssa 0.5f
ccw_out out vssa 3f
.ends zebel_tap_buffer
