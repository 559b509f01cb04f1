.subckt zebel_bbpd vdda vssa ref fb clk_ctl late
.model beh_adc adc_bridge(in_low = 0.9 in_high = 0.9)
.model beh_dac dac_bridge(out_low = 0 out_high = 1.8 t_rise = 20p t_fall = 20p)
.model beh_dff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 1p fall_delay = 1p)
.model beh_inv d_inverter(rise_delay = 1p fall_delay = 1p)
* sample on the falling edge of ref (rising ph0); fb high there means ph8 still low
aadc [ref fb clk_ctl] [dref dfb dclk] beh_adc
ainv1 dref dref_n beh_inv
ainv2 dclk dclk_n beh_inv
asample dfb dref_n null null dlate_raw null beh_dff
aretime dlate_raw dclk_n null null dlate null beh_dff
adac [dlate] [late] beh_dac
.ends zebel_bbpd
