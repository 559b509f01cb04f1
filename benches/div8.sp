zebel div8: ratio and duty of clk_ctl at 400, 500 and 560 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/zebel_div8.spice

.param vdd=1.8 fmhz=500 fin={fmhz*1e6}
vdd vdd 0 {vdd}

* clk_in through the kit clock buffer of the top level
vclk clk_in 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fin-60p} {1/fin})
xbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

xdut vdd 0 clk clk_ctl zebel_div8
xload clk_ctl 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1

* power-up with every inner node low except the second stage, which starts high
.ic v(xdut.div4)=1.7 v(xdut.xdiv4.n2)=1.7

.options method=trap
.control
set num_threads=1
foreach f 400 500 560
  alterparam fmhz=$f
  reset
  let tmax = 1e-6/$f/50
  tran 20p 100n 0 $&tmax uic
  linearize v(clk_ctl) v(clk) v(vdd)
  let half = 0.5*v(vdd)[0]
  let n = length(time)
  let up = v(clk_ctl) gt half
  let rises = up[1,n-1]*(1-up[0,n-2])
  let falls = (1-up[1,n-1])*up[0,n-2]
  let ck = v(clk) gt half
  let ckrises = ck[1,n-1]*(1-ck[0,n-2])
  let tt = time[1,n-1]
  let t1 = vecmin(tt + 1*((rises lt 0.5) or (tt lt 40n)))
  let t2 = vecmin(tt + 1*((rises lt 0.5) or (tt lt t1+1n)))
  let tf = vecmin(tt + 1*((falls lt 0.5) or (tt lt t1)))
  if t2 lt 100n
    let ratio = mean(ckrises*(tt gt t1)*(tt le t2))*length(tt)
    let duty = 100*(tf - t1)/(t2 - t1)
    echo "ratio_$f = $&ratio"
    echo "duty_pct_$f = $&duty"
  else
    echo "no clk_ctl edges found at $f MHz"
  end
end
.endc
.end
