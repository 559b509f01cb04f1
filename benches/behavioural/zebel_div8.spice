.subckt zebel_div8 vdda vssa clk clk_ctl
.model beh_adc adc_bridge(in_low = 0.9 in_high = 0.9)
.model beh_dac dac_bridge(out_low = 0 out_high = 1.8 t_rise = 20p t_fall = 20p)
.model beh_div d_fdiv(div_factor = 8 high_cycles = 4 i_count = 0 rise_delay = 1p fall_delay = 1p)
aadc [clk] [dclk] beh_adc
adiv dclk dout beh_div
adac [dout] [clk_ctl] beh_dac
.ends zebel_div8
