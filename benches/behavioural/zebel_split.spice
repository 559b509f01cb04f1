.subckt zebel_split vdda vssa clk_dcc ck ckb
bck ck vssa v = 0.9*(1 + tanh((v(clk_dcc, vssa) - 0.9)/0.05))
bckb ckb vssa v = 0.9*(1 - tanh((v(clk_dcc, vssa) - 0.9)/0.05))
.ends zebel_split
