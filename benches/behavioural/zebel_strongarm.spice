.subckt zebel_strongarm vdda vssa clk inp inn q
bq q vssa v = 0.9*(1 + tanh((v(inp, vssa) - v(inn, vssa))/0.001))
.ends zebel_strongarm
