zebel logic co-simulation check through d_cosim

.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0

* 62.5 MHz control clock, rising edges at 8 ns + 16 ns k
vclk clk_ctl 0 pulse(0 {vdd} 8n 0.1n 0.1n 7.9n 16n)
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
rok clock_ok vdd 1k
* line_ok falls at 800 ns, between the edges at 792 and 808 ns
vline line_ok 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
rcmp cmp_high vss 1k

* valid lock pattern: ph1 to ph4 low, ph5 to ph7 high
rpat1 pat1 vss 1k
rpat2 pat2 vss 1k
rpat3 pat3 vss 1k
rpat4 pat4 vss 1k
rpat5 pat5 vdd 1k
rpat6 pat6 vdd 1k
rpat7 pat7 vdd 1k

* register port, changed between clock edges
* CTRL = 0 at 104 ns, FINE = 43 at 120 ns, CTRL = enable and preset at 136 ns, then STATUS is read
vwe we 0 pwl(0 0 96n 0 96.1n {vdd} 144n {vdd} 144.1n 0)
va0 addr0 0 pwl(0 0 112n 0 112.1n {vdd} 128n {vdd} 128.1n 0 144n 0 144.1n {vdd})
va1 addr1 0 pwl(0 0 112n 0 112.1n {vdd} 128n {vdd} 128.1n 0)
ra2 addr2 vss 1k
vd0 wdata0 0 pwl(0 0 112n 0 112.1n {vdd} 144n {vdd} 144.1n 0)
vd1 wdata1 0 pwl(0 0 112n 0 112.1n {vdd} 144n {vdd} 144.1n 0)
rd2 wdata2 vss 1k
vd3 wdata3 0 pwl(0 0 112n 0 112.1n {vdd} 128n {vdd} 128.1n 0)
rd4 wdata4 vss 1k
vd5 wdata5 0 pwl(0 0 112n 0 112.1n {vdd} 128n {vdd} 128.1n 0)
rd6 wdata6 vss 1k
rd7 wdata7 vss 1k

* plant: ph8 lags the reference while the fine code is above 30
rlate late th31 1k

ain [ line_ok wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 addr2 addr1 addr0 we clock_ok cmp_high
+ pat7 pat6 pat5 pat4 pat3 pat2 pat1 late rst_n clk_ctl ] [ d_line_ok d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3
+ d_wdata2 d_wdata1 d_wdata0 d_addr2 d_addr1 d_addr0 d_we d_clock_ok d_cmp_high d_pat7 d_pat6 d_pat5
+ d_pat4 d_pat3 d_pat2 d_pat1 d_late d_rst_n d_clk_ctl ] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)

alogic [ d_line_ok d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_addr2 d_addr1
+ d_addr0 d_we d_clock_ok d_cmp_high d_pat7 d_pat6 d_pat5 d_pat4 d_pat3 d_pat2 d_pat1 d_late d_rst_n
+ d_clk_ctl ] [ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0 d_status7
+ d_status6 d_status5 d_status4 d_status3 d_status2 d_status1 d_status0 d_lock d_wb8 d_wb7 d_wb6
+ d_wb5 d_wb4 d_wb3 d_wb2 d_wb1 d_wa8 d_wa7 d_wa6 d_wa5 d_wa4 d_wa3 d_wa2 d_wa1 d_os1 d_os0 d_es1
+ d_es0 d_bias_en d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_coarse2 d_coarse1
+ d_coarse0 d_mode d_th63 d_th62 d_th61 d_th60 d_th59 d_th58 d_th57 d_th56 d_th55 d_th54 d_th53
+ d_th52 d_th51 d_th50 d_th49 d_th48 d_th47 d_th46 d_th45 d_th44 d_th43 d_th42 d_th41 d_th40 d_th39
+ d_th38 d_th37 d_th36 d_th35 d_th34 d_th33 d_th32 d_th31 d_th30 d_th29 d_th28 d_th27 d_th26 d_th25
+ d_th24 d_th23 d_th22 d_th21 d_th20 d_th19 d_th18 d_th17 d_th16 d_th15 d_th14 d_th13 d_th12 d_th11
+ d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 ] zebel
.model zebel d_cosim(simulation="./zebel_cosim.so" delay=100p)

aout [ d_bias_en d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_th63 d_th62 d_th61 d_th60
+ d_th59 d_th58 d_th57 d_th56 d_th55 d_th54 d_th53 d_th52 d_th51 d_th50 d_th49 d_th48 d_th47 d_th46
+ d_th45 d_th44 d_th43 d_th42 d_th41 d_th40 d_th39 d_th38 d_th37 d_th36 d_th35 d_th34 d_th33 d_th32
+ d_th31 d_th30 d_th29 d_th28 d_th27 d_th26 d_th25 d_th24 d_th23 d_th22 d_th21 d_th20 d_th19 d_th18
+ d_th17 d_th16 d_th15 d_th14 d_th13 d_th12 d_th11 d_th10 d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3
+ d_th2 d_th1 d_lock d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0 ] [
+ bias_en trim6 trim5 trim4 trim3 trim2 trim1 trim0 th63 th62 th61 th60 th59 th58 th57 th56 th55
+ th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36
+ th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17
+ th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 lock rdata7 rdata6 rdata5
+ rdata4 rdata3 rdata2 rdata1 rdata0 ] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
amode [ d_mode ] [ mode ] to_analog

.control
set num_threads=1
tran 0.1n 880n 0 0.1n
let code = 0 * time
let k = 1
repeat 63
  let code = code + v(th$&k) / 1.8
  let k = k + 1
end
let trim = 0 * time
let k = 0
repeat 7
  let trim = trim + 2^k * v(trim$&k) / 1.8
  let k = k + 1
end
let rdata = 0 * time
let k = 0
repeat 8
  let rdata = rdata + 2^k * v(rdata$&k) / 1.8
  let k = k + 1
end
meas tran trim_reset find trim at=90n
meas tran bias_reset find v(bias_en) at=90n
meas tran mode_reset find v(mode) at=30n
meas tran code_disabled find code at=144n
meas tran code_end find code at=790n
meas tran lock_rise when v(lock)=0.9 rise=1
meas tran status_end find rdata at=790n
meas tran lock_fall when v(lock)=0.9 fall=1
meas tran status_dead find rdata at=870n
let lock_ns = lock_rise * 1e9
let lock_fall_ns = lock_fall * 1e9
let bias_level = bias_reset / 1.8
let mode_level = mode_reset / 1.8
echo "cosim_trim_after_reset = $&trim_reset"
echo "cosim_bias_after_reset = $&bias_level"
echo "cosim_mode_in_reset = $&mode_level"
echo "cosim_code_disabled = $&code_disabled"
echo "cosim_code_end = $&code_end"
echo "cosim_lock_ns = $&lock_ns"
echo "cosim_status_end = $&status_end"
echo "cosim_lock_fall_ns = $&lock_fall_ns"
echo "cosim_status_dead = $&status_dead"
.endc

.end
