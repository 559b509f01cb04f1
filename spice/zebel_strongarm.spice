.subckt zebel_strongarm vdda vssa clk inp inn q

* evaluate while clk is low, so the decision is taken on the falling edge of clk
Xmckp ev clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmckn ev clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair and tail
Xmtail tail ev vssa vssa sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xminp xp inp tail vssa sky130_fd_pr__nfet_01v8 w=8.00 l=1.00 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large area for offset
Xminn xn inn tail vssa sky130_fd_pr__nfet_01v8 w=8.00 l=1.00 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large area for offset

* regenerative latch
Xmlnp on op xp vssa sky130_fd_pr__nfet_01v8 w=2.00 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching
Xmlnn op on xn vssa sky130_fd_pr__nfet_01v8 w=2.00 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching
Xmlpp on op vdda vdda sky130_fd_pr__pfet_01v8 w=2.00 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching
Xmlpn op on vdda vdda sky130_fd_pr__pfet_01v8 w=2.00 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum for matching

* reset
Xmrop on ev vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmron op ev vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrxp xp ev vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrxn xn ev vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolation inverters, so the latch state does not load the regenerative nodes unevenly
Xmip sp op vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmin sp op vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmjp sn on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmjn sn on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch, nor pair
Xmsa1 ua sp vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmsa2 hi lo ua vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmsa3 hi sp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsa4 hi lo vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsb1 ub sn vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmsb2 lo hi ub vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmsb3 lo sn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsb4 lo hi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, with a dummy on the other side
Xmqp q lo vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmqn q lo vssa vssa sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmdp qdummy hi vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the latch load
Xmdn qdummy hi vssa vssa sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balances the latch load

* wire load
ccw_ev ev vssa 1f
ccw_tail tail vssa 1f
ccw_xp xp vssa 1f
ccw_xn xn vssa 1f
ccw_op op vssa 1f
ccw_on on vssa 1f
ccw_hi hi vssa 1f
ccw_lo lo vssa 1f
ccw_sp sp vssa 1f
ccw_sn sn vssa 1f
.ends zebel_strongarm
