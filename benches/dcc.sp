zebel_dcc trim range and correction

.include ../spice/zebel_dcc.spice

.param vdd=1.8
.param fin=500e6
.param duty=0.5
.param code=64
.param tedge=50p
.param per={1/fin}
.param width={duty*per-tedge}

vdd vdd 0 {vdd}

* input clock through the kit clock buffer
vsrc src 0 pulse(0 {vdd} 0 {tedge} {tedge} {width} {per})
xbuf src 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4

* trim bits, each from a kit inverter
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
vt0 tn0 0 {vdd*(1-b0)}
vt1 tn1 0 {vdd*(1-b1)}
vt2 tn2 0 {vdd*(1-b2)}
vt3 tn3 0 {vdd*(1-b3)}
vt4 tn4 0 {vdd*(1-b4)}
vt5 tn5 0 {vdd*(1-b5)}
vt6 tn6 0 {vdd*(1-b6)}
xti0 tn0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xti1 tn1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xti2 tn2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xti3 tn3 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xti4 tn4 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
xti5 tn5 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1
xti6 tn6 0 0 vdd vdd trim6 sky130_fd_sc_hd__inv_1

* the bias cell is not in this bench, an ideal 20 uA source stands in for its mirror output
iib vdd ib_dcc 20u

xdut vdd 0 clk_in trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_dcc clk_dcc zebel_dcc

* splitter input stand-in, 10 fF of wire and one kit inverter
cload clk_dcc 0 10f
xload clk_dcc 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.options method=trap
.control
set num_threads=1
set noaskquit

* trim sweep at 500 MHz, 50% input
let duty500 = vector(128)
let pw500 = vector(128)
alterparam fin = 500e6
alterparam duty = 0.5
let c = 0
while c < 128
  alterparam code = $&c
  reset
  tran 10p 6.8n
  let vhalf = v(vdd)[0]/2
  meas tran trise when v(clk_dcc)=$&vhalf rise=2 > /dev/null
  meas tran tfall when v(clk_dcc)=$&vhalf fall=1 td=$&trise > /dev/null
  meas tran tnext when v(clk_dcc)=$&vhalf rise=1 td=$&tfall > /dev/null
  let pw500[c] = tfall - trise
  let duty500[c] = 100*(tfall - trise)/(tnext - trise)
  destroy all
  setplot const
  let c = c + 1
end

let step = vector(127)
let c = 0
while c < 127
  let step[c] = duty500[c+1] - duty500[c]
  let c = c + 1
end
let lsb_min_pct = vecmin(step)
let lsb_max_pct = vecmax(step)
let duty_code0_pct = duty500[0]
let duty_code64_pct = duty500[64]
let duty_code127_pct = duty500[127]
let pw_range_ps = 1e12*(pw500[127] - pw500[0])
let pw_up_ps = 1e12*(pw500[127] - pw500[64])
let pw_down_ps = 1e12*(pw500[64] - pw500[0])
echo lsb_min_pct = $&lsb_min_pct
echo lsb_max_pct = $&lsb_max_pct
echo duty_code0_pct = $&duty_code0_pct
echo duty_code64_pct = $&duty_code64_pct
echo duty_code127_pct = $&duty_code127_pct
echo pw_range_ps = $&pw_range_ps
echo pw_up_ps = $&pw_up_ps
echo pw_down_ps = $&pw_down_ps

* correcting code at the band edges, binary search on duty then the better neighbour
setplot const
let fval = 0
let dval = 0
let tstop = 0
let seen = vector(128)
let lo = 0
let hi = 0
let n = 0
let trial = 0
let best = 0
let bestduty = 0
foreach fcase 400 560
  foreach dcase 40 60
    let fval = $fcase*1e6
    let dval = $dcase/100
    let tstop = 3/fval + 0.8e-9
    alterparam fin = $&fval
    alterparam duty = $&dval
    let lo = 0
    let hi = 127
    let n = 0
    while n < 9
      if n < 7
        let trial = floor((lo + hi)/2)
      end
      if n = 7
        let trial = lo
      end
      if n = 8
        let trial = lo - 1
        if trial < 0
          let trial = lo
        end
      end
      alterparam code = $&trial
      reset
      tran 10p $&tstop
      let vhalf = v(vdd)[0]/2
      meas tran trise when v(clk_dcc)=$&vhalf rise=2 > /dev/null
      meas tran tfall when v(clk_dcc)=$&vhalf fall=1 td=$&trise > /dev/null
      meas tran tnext when v(clk_dcc)=$&vhalf rise=1 td=$&tfall > /dev/null
      let seen[trial] = 100*(tfall - trise)/(tnext - trise)
      destroy all
      setplot const
      if n < 7
        if seen[trial] < 50
          let lo = trial + 1
        else
          let hi = trial
        end
      end
      let n = n + 1
    end
    let best = lo
    if lo > 0
      if abs(seen[lo-1] - 50) < abs(seen[lo] - 50)
        let best = lo - 1
      end
    end
    let bestduty = seen[best]
    echo code_d{$dcase}_f{$fcase} = $&best
    echo duty_d{$dcase}_f{$fcase}_pct = $&bestduty
  end
end
quit
.endc
.end
