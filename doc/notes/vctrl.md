# Control voltage, bias and loop sampling blocks

This note covers zebel_bias, zebel_dac, zebel_sf, zebel_bbpd, zebel_div8 and zebel_fl_sampler. All figures are from the schematic (transistor level, kit models, estimated wire loads), run through signoff sim.

## Bias

zebel_bias is a beta multiplier (nfets of one and four units, res_high_po source resistor, long pfet mirror) with a start-up branch. A weak long pfet pulls the kick node high while nbias is low, and the kick nfet then draws pbias toward nbias until the loop conducts. Once biased, nbias pulls kick low and the start-up is idle. en low parks pbias at vdda and nbias at vssa, and holds kick low, so every output is off and no start-up current flows. When en rises the start-up brings the loop back.

The outputs are pfet mirror copies of the reference branch: ib_sf and ib_dcc at twice the reference, ib_mon at about a tenth of ib_sf. vhi and vlo are taps of a chain of 36 equal res_high_po units from vdda to vssa. The DAC string loads the part between them, so the taps are chosen by simulation. Moving vhi or vlo by one unit moves the string end by about 50 mV at 1.8 V (a little less with the string load).

## DAC and follower

zebel_dac is a string of 63 equal res_high_po units between vlo (fine 0) and vhi (fine 63). Each tap has one lvt pfet switch to vdac. Its gate is a local NAND of th(k) and the complement of th(k+1), so only the selected tap conducts and the bus carries one conducting channel. Tap 0 is gated by th1 directly and tap 63 by the complement of th63.

The string sits between about 1.19 V and 1.60 V at the typical corner, because zebel_sf is an nfet follower and vctrl = vdac - vgs. The follower is a wide short lvt nfet whose p-well is in deep nwell with the body on vctrl. With the body on vssa the body effect raised vgs to about 0.75 V at 1.0 V out, which left no room for vctrl near 1.0 V at 1.71 V. The sink is four copies of the ib_sf diode (about 90 uA), and vctrl is decoupled by a 2 pF cap_mim_m3_1.

The vctrl range is retuned through vhi and vlo. vctrl follows vdac less about 0.58 V at the typical corner.

## Bang-bang phase detector

zebel_bbpd is a pfet-input StrongARM stage clocked by ref, so it evaluates on the falling edge of ref (the rising edge of ph0). The input pair races fb against ref itself: whichever input falls first steers the tail current, so the balance point is symmetric by construction. fb carries dummies of the tail and reset gates that ref drives, so both inputs see the same gate load. A NOR set-reset latch holds the decision while the stage is reset, and a static master-slave flop retimes it on the falling edge of clk_ctl. late is high when fb was still high at the falling edge of ref.

## Divider

zebel_div8 is a ripple of three TSPC toggle stages, each a three-stage TSPC flop with its output fed back to its input. Each stage has a rising edge every other input period, so the output duty cycle is 50% less the rise and fall asymmetry of the last stage. A toggle stage has no illegal state, so the divider starts from any power-up state without a reset.

## False-lock sampler

zebel_fl_sampler uses one flop design for all fourteen flops, a static falling-edge master-slave flop with clock buffers shared per clock. The sampling flops are clocked by ref (smp0), whose falling edge is the rising edge of ph0. Their inputs are the inverted phases, so the slave node of the sampling flop is taken as the true phase and passed to a retiming flop on the falling edge of clk_ctl.

At the rising edge of ph0 in a locked line with 50% duty, phk rose (8 - k)/8 of a period earlier. ph1 to ph3 rose more than half a period earlier and have fallen, ph5 to ph7 are high, and ph4 falls at that edge. The locked pattern is therefore pat1..pat7 = 0 0 0 x 1 1 1. For a line spanning two periods, phk rose k/4 of a period after ph0 (modulo a period), which gives 0 x 1 x 0 x 1 with pat5 low, so the valid-lock test fails as it must.

## Results

Every figure below is from the schematic, printed by the named testbench through signoff sim.

| Figure | Testbench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Target |
|---|---|---|---|---|---|
| ib_sf, ib_dcc (uA) | bias | 20.3 | 21.2 | 20.3 | 20 |
| ib_mon (uA) | bias | 2.44 | 2.40 | 2.60 | 2 |
| output current with en low, sum of three (nA) | bias | 0.29 | 0.61 | 0.22 | off |
| start-up from the stuck state (ns) | bias | 166 | 170 | 140 | |
| restart after en rises (ns) | bias | 104 | 126 | 82 | |
| vhi, vlo (V) | bias | 1.602, 1.187 | 1.522, 1.126 | 1.682, 1.249 | |
| vctrl at fine 0, 32, 63 (V) | dac | 0.614, 0.810, 1.001 | 0.542, 0.732, 0.917 | 0.725, 0.923, 1.115 | 0.60 to 1.00 at tt |
| least and largest step, all 63 steps (mV) | dac | 6.136, 6.144 | 5.922, 5.946 | 6.193, 6.195 | |
| worst DNL (LSB) | dac | 0.001 | 0.003 | 0.0003 | |
| monotonic | dac | 1 | 1 | 1 | 1 |
| settling of the step from 31 to 32 to 10% (ns) | dac | 6.5 | 8.25 | 5.0 | 8 |
| vctrl ripple with the kickback stand-in (mV peak to peak) | dac | 4.2 | 3.3 | 5.4 | small |
| aperture offset (ps) | bbpd | 1.6 | 2.8 | 1.2 | 8 |
| resolves at -5 and +5 ps | bbpd | 1 | 1 | 1 | 1 |
| clean level at the 50% point | bbpd | 1 | 1 | 1 | 1 |
| clk_ctl fall to late (ps) | bbpd | 140 | 175 | 105 | under 8 ns |
| ratio at 400, 500, 560 MHz | div8 | 8, 8, 8 | 8, 8, 8 | 8, 8, 8 | 8 |
| duty at 400, 500, 560 MHz (%) | div8 | 49.6, 49.5, 49.6 | 49.6, 49.5, 49.4 | 49.7, 49.6, 49.7 | near 50 |
| locked pattern (pat1 is bit 0) | sampler | 112 | 120 | 112 | 0 0 0 x 1 1 1 |
| pattern_ok | sampler | 1 | 1 | 1 | 1 |
| pattern of a line spanning two periods | sampler | 76 | 110 | 76 | invalid |
| valid lock read on two periods | sampler | 0 | 0 | 0 | 0 |

The three-sample mismatch run of the bbpd testbench at tt_025C_1v80 gave aperture offsets of 8.5, 10.4 and 1.5 ps, and the first two samples did not resolve at both -5 and +5 ps. The offset target of 8 ps is not met under mismatch. That run includes the mismatch of the two kit inverters that stand in for the auxiliary inverters.

The dac testbench decodes a code voltage into the 63 kit inverters that drive th1 to th63. A DC sweep gives all 64 levels, and a transient from code 31 to 32 gives the settling time and the ripple. A kit inverter driving 4 fF into vctrl at 500 MHz stands in for the kickback of the delay cells, beside a 40 fF gate load. The settling time is read on the average over one 2 ns kick period, so it is coarse by about 1 ns.

The vctrl range moves with the corner, because the string ends scale with vdda and the follower vgs changes. At fine 63 vdac stays at least 0.19 V below vdda at every corner, and at fine 0 vctrl is more than 0.3 V above the saturation voltage of the sink.

## Design history

The first follower was a regular nfet with its body on vssa. Its vgs was about 0.75 V at 1.0 V out, so vctrl could not reach 1.0 V at 1.71 V. It was replaced by an lvt nfet with its body on vctrl in deep nwell.

An nfet in series with a pfet at each tap was not usable, because the string sits between 1.1 and 1.7 V, where the nfet does not conduct. The first fix was two pfets in series at each tap with a local complement of th(k). That version settled in 17 to 21 ns, because for every tap below the code the bus-side pfet was on, so about half of the series mid nodes loaded vdac, and switch charge took several time constants to clear. One switch per tap, gated by a local NAND, brought the settling to 6.5 ns at the typical corner at the cost of 184 more transistors.

An earlier follower (40 um by 0.5 um) loaded vdac with its gate capacitance, and MIM caps on vhi and vlo behind the high-impedance divider gave a slow common-mode recovery of the whole string. The follower was shortened to 0.15 um, the caps on vhi and vlo were removed, and the string and divider units were made wider and shorter to lower their impedance.

The first sense stage compared fb against a mid-supply reference from a diode-connected inverter. Because the stage regenerates slowly compared with the input edge, both inputs had settled before it decided, and the decision was the same for every skew within 30 ps. The second input was tied to ref, so the pair races the two edges.

The first bias used 4 um by 2 um pfets, which ran at about 1.5 V of vsg. At ff_n40C_1v89 the loop settled at 2.6 uA instead of 20 uA. Pfets of 8 um by 1 um brought every corner to 20 to 21 uA.
