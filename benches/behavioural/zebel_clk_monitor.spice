.subckt zebel_clk_monitor vdda vssa clk_ctl ib_mon clock_ok
rload ib_mon vssa 10k
eok clock_ok vssa vdda vssa 1
.ends zebel_clk_monitor
