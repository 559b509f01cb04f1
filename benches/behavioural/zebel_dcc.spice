.subckt zebel_dcc vdda vssa clk_in trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_dcc clk_dcc
rload ib_dcc vssa 10k
bout clk_dcc vssa v = 0.9*(1 + tanh((v(clk_in, vssa) - 0.9)/0.05))
.ends zebel_dcc
