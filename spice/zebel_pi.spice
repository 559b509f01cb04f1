.subckt zebel_pi vdda vssa a b wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 out

* weight complements
xwa1_p wa1_n wa1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa1_n wa1_n wa1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa2_p wa2_n wa2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa2_n wa2_n wa2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa3_p wa3_n wa3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa3_n wa3_n wa3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa4_p wa4_n wa4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa4_n wa4_n wa4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa5_p wa5_n wa5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa5_n wa5_n wa5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa6_p wa6_n wa6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa6_n wa6_n wa6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa7_p wa7_n wa7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa7_n wa7_n wa7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa8_p wa8_n wa8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwa8_n wa8_n wa8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb1_p wb1_n wb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb1_n wb1_n wb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb2_p wb2_n wb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb2_n wb2_n wb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb3_p wb3_n wb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb3_n wb3_n wb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb4_p wb4_n wb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb4_n wb4_n wb4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb5_p wb5_n wb5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb5_n wb5_n wb5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb6_p wb6_n wb6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb6_n wb6_n wb6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb7_p wb7_n wb7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb7_n wb7_n wb7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb8_p wb8_n wb8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xwb8_n wb8_n wb8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* bank a units
* the enable devices sit on the summing node so that a disabled unit's input cannot kick it
xa1_pin a1_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa1_pen sum wa1_n a1_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa1_nen sum wa1 a1_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa1_nin a1_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xa2_pin a2_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa2_pen sum wa2_n a2_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa2_nen sum wa2 a2_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa2_nin a2_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xa3_pin a3_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa3_pen sum wa3_n a3_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa3_nen sum wa3 a3_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa3_nin a3_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xa4_pin a4_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa4_pen sum wa4_n a4_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa4_nen sum wa4 a4_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa4_nin a4_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xa5_pin a5_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa5_pen sum wa5_n a5_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa5_nen sum wa5 a5_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa5_nin a5_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xa6_pin a6_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa6_pen sum wa6_n a6_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa6_nen sum wa6 a6_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa6_nin a6_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xa7_pin a7_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa7_pen sum wa7_n a7_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa7_nen sum wa7 a7_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa7_nin a7_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xa8_pin a8_p a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xa8_pen sum wa8_n a8_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xa8_nen sum wa8 a8_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xa8_nin a8_n a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter

* bank b units
xb1_pin b1_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb1_pen sum wb1_n b1_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb1_nen sum wb1 b1_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb1_nin b1_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xb2_pin b2_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb2_pen sum wb2_n b2_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb2_nen sum wb2 b2_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb2_nin b2_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xb3_pin b3_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb3_pen sum wb3_n b3_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb3_nen sum wb3 b3_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb3_nin b3_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xb4_pin b4_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb4_pen sum wb4_n b4_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb4_nen sum wb4 b4_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb4_nin b4_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xb5_pin b5_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb5_pen sum wb5_n b5_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb5_nen sum wb5 b5_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb5_nin b5_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xb6_pin b6_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb6_pen sum wb6_n b6_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb6_nen sum wb6 b6_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb6_nin b6_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xb7_pin b7_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb7_pen sum wb7_n b7_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb7_nen sum wb7 b7_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb7_nin b7_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter
xb8_pin b8_p b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch, stronger than the limiter
xb8_pen sum wb8_n b8_p vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal to the pull-down at 25 C, so the node still swings fully at -40 C, where the pull-down is 1.4 times stronger
xb8_nen sum wb8 b8_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel matches the pull-down to the pull-up
xb8_nin b8_n b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch, stronger than the limiter

* output buffer
xbuf1_p sumb sum vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, so the slow summing edge costs little crowbar
xbuf1_n sumb sum vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, so the slow summing edge costs little crowbar
xbuf2_p out sumb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives clk_pi, 50 fF
xbuf2_n out sumb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives clk_pi, 50 fF

* wire loads
ccw_a a vssa 4f
ccw_b b vssa 4f
ccw_sum sum vssa 4f
ccw_sumb sumb vssa 1f
.ends zebel_pi
