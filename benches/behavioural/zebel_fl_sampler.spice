.subckt zebel_fl_sampler vdda vssa ref ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_ctl pat1 pat2 pat3 pat4 pat5 pat6 pat7
.model beh_adc adc_bridge(in_low = 0.9 in_high = 0.9)
.model beh_dac dac_bridge(out_low = 0 out_high = 1.8 t_rise = 20p t_fall = 20p)
.model beh_dff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 1p fall_delay = 1p)
.model beh_inv d_inverter(rise_delay = 1p fall_delay = 1p)

* inputs are inverted phases, so sample on the falling edge of ref and invert the data
aadc [ref clk_ctl ph1 ph2 ph3 ph4 ph5 ph6 ph7] [dref dclk d1 d2 d3 d4 d5 d6 d7] beh_adc
ainvr dref dref_n beh_inv
ainvc dclk dclk_n beh_inv
ainv1 d1 dn1 beh_inv
asample1 dn1 dref_n null null s1 null beh_dff
aretime1 s1 dclk_n null null q1 null beh_dff
ainv2 d2 dn2 beh_inv
asample2 dn2 dref_n null null s2 null beh_dff
aretime2 s2 dclk_n null null q2 null beh_dff
ainv3 d3 dn3 beh_inv
asample3 dn3 dref_n null null s3 null beh_dff
aretime3 s3 dclk_n null null q3 null beh_dff
ainv4 d4 dn4 beh_inv
asample4 dn4 dref_n null null s4 null beh_dff
aretime4 s4 dclk_n null null q4 null beh_dff
ainv5 d5 dn5 beh_inv
asample5 dn5 dref_n null null s5 null beh_dff
aretime5 s5 dclk_n null null q5 null beh_dff
ainv6 d6 dn6 beh_inv
asample6 dn6 dref_n null null s6 null beh_dff
aretime6 s6 dclk_n null null q6 null beh_dff
ainv7 d7 dn7 beh_inv
asample7 dn7 dref_n null null s7 null beh_dff
aretime7 s7 dclk_n null null q7 null beh_dff
adac [q1 q2 q3 q4 q5 q6 q7] [pat1 pat2 pat3 pat4 pat5 pat6 pat7] beh_dac
.ends zebel_fl_sampler
