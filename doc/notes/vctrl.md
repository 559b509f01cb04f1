# Control voltage, bias and loop sampling blocks

This note covers zebel_bias, zebel_dac, zebel_sf, zebel_bbpd, zebel_div8 and zebel_fl_sampler. All figures are from the schematic (transistor level, kit models, estimated wire loads), run through signoff sim.

## Bias

zebel_bias is a beta multiplier with lvt pfet mirrors, moderate-inversion nfets and an n-diffusion source resistor, with a start-up that pulls pbias towards vssa until nbias rises. en low parks pbias at vdda and nbias at vssa, and holds the start-up off, so every output is off. The reference, its start-up and its figures at the corners and crossings are described in the note on the bias reference.

The outputs are pfet mirror copies of the reference branch: ib_sf and ib_dcc at twice the reference, ib_mon at about a tenth of ib_sf. vhi and vlo come from a divider of 36 res_high_po units from vdda to vhi and 40 from vlo to vssa. The units are the DAC string unit (1.41 um by 1 um), and the DAC string itself forms the middle of the divider, so the string ends are a resistor ratio that holds over corners and temperature. The divider and string draw about 9 uA. Moving one unit from the top to the bottom section raises both ends by about 13 mV at 1.8 V. A 0.8 pF cap_mim_m3_1 on each end halves the source resistance seen at a mid-string tap.

## DAC and follower

zebel_dac is a string of 63 equal res_high_po units between vlo (fine 0) and vhi (fine 63). Each tap has one lvt pfet switch to vdac. Its gate is a local NAND of th(k) and the complement of th(k+1), so only the selected tap conducts and the bus carries one conducting channel. Tap 0 is gated by th1 directly and tap 63 by the complement of th63. Taps 0 to 40 sit below about 1 V, where the pfet has little gate drive, so each of them also has an lvt nfet switch driven by an inverter on the tap's select. The pair forms a transmission gate.

The string sits between about 0.52 V and 1.33 V at the typical corner. zebel_sf is a source follower built on the kit's native 3.3 V nfet (sky130_fd_pr__nfet_03v3_nvt, 40 um by 0.55 um), whose vgs stays between -0.08 and +0.1 V over the used range at every corner, so vctrl reaches 1.25 V at 1.71 V with the string far below vdda. The device sits in the substrate, so its body is on vssa. The length is kept inside the 0.5 to 0.6 um model bin, because the longer bins give a vgs of about 0.25 V at this current, which would leave only about 140 mV between fine 63 and the top of the reach at ss_125C_1v71. The gain from vdac to vctrl is about 0.86 because of body effect, and the string ends are set for it. The sink is eight copies of the ib_sf diode (about 165 uA), and vctrl is decoupled by a 1.8 pF cap_mim_m3_1.

The dac testbench also sweeps the gate of a second follower, fed from ib_dcc, from ground to the supply. The top of the follower's reach is its output with the gate at vdda, the highest the string could drive it. The bottom is the output where the follower current has fallen to 90% of its mid-range value as the sink leaves saturation. Both ends of the used range stay more than 230 mV inside the reach at every corner.

The vctrl range is retuned through the unit counts of the divider in zebel_bias.

## Bang-bang phase detector

zebel_bbpd is a pfet-input StrongARM stage clocked by ref, so it evaluates on the falling edge of ref (the rising edge of ph0). The input pair races fb against ref itself: whichever input falls first steers the tail current, so the balance point is symmetric by construction. fb carries dummies of the tail and reset gates that ref drives, so both inputs see the same gate load. A NOR set-reset latch holds the decision while the stage is reset, and a static master-slave flop retimes it on the falling edge of clk_ctl. late is high when fb was still high at the falling edge of ref.

## Divider

zebel_div8 is a ripple of three TSPC toggle stages, each a three-stage TSPC flop with its output fed back to its input. Each stage has a rising edge every other input period, so the output duty cycle is 50% less the rise and fall asymmetry of the last stage. A toggle stage has no illegal state, so the divider starts from any power-up state without a reset.

## False-lock sampler

zebel_fl_sampler uses one flop design for all fourteen flops, a static falling-edge master-slave flop with clock buffers shared per clock. The sampling flops are clocked by ref (smp0), whose falling edge is the rising edge of ph0. Their inputs are the inverted phases, so the slave node of the sampling flop is taken as the true phase and passed to a retiming flop on the falling edge of clk_ctl.

At the rising edge of ph0 in a locked line with 50% duty, phk rose (8 - k)/8 of a period earlier. ph1 to ph3 rose more than half a period earlier and have fallen, ph5 to ph7 are high, and ph4 falls at that edge. The locked pattern is therefore pat1..pat7 = 0 0 0 x 1 1 1. For a line spanning two periods, phk rose k/4 of a period after ph0 (modulo a period), which gives 0 x 1 x 0 x 1 with pat5 low, so the valid-lock test fails as it must.

## Results

Every figure below is from the schematic, printed by the named testbench through signoff sim. The bias rows are from commit ef417c8 (`signoff sim signoff/zebel.toml bias --corner C --samples 0`).

| Figure | Testbench | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Target |
|---|---|---|---|---|---|
| ib_sf, ib_dcc (uA) | bias | 19.8 | 20.4 | 19.7 | 20 |
| ib_mon (uA) | bias | 2.00 | 1.93 | 2.11 | 2 |
| output current with en low, sum of three (nA) | bias | 0.71 | 5.6 | 0.48 | off |
| start-up from the stuck state (ns) | bias | 94 | 174 | 60 | |
| restart after en rises (ns) | bias | 58 | 130 | 34 | |
| vhi, vlo (V) | bias | 1.334, 0.518 | 1.267, 0.492 | 1.401, 0.544 | |
| vctrl at fine 0, 32, 63 (V) | dac | 0.550, 0.909, 1.252 | 0.566, 0.900, 1.221 | 0.555, 0.937, 1.302 | 0.55 to 1.25 |
| follower reach, bottom and top (V) | dac | 0.275, 1.637 | 0.331, 1.576 | 0.254, 1.711 | |
| clearance of fine 0 and fine 63 from the reach (mV) | dac | 275, 385 | 234, 355 | 301, 409 | 100 |
| follower current (uA) | dac | 162 | 170 | 163 | |
| least and largest step, all 63 steps (mV) | dac | 10.94, 11.23 | 10.26, 10.47 | 11.63, 11.94 | |
| worst DNL (LSB) | dac | 0.018 | 0.014 | 0.019 | |
| monotonic | dac | 1 | 1 | 1 | 1 |
| settling of the step from 31 to 32 to 10% (ns) | dac | 5.0 | 6.75 | 4.0 | 8 |
| vctrl ripple with the kickback stand-in (mV peak to peak) | dac | 5.4 | 4.2 | 7.2 | small |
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

The vctrl range moves a little with the corner, because the string ends scale with vdda and the follower vgs changes by a few tens of millivolts. At fine 63 vdac stays at least 0.44 V below vdda at every corner. The ripple is about half an LSB at every corner, a smaller fraction of the step than before because the step is now about 11 mV.

The DC sweep of the dac testbench steps the code by half a code and reads only the whole codes. A sweep in whole codes needs 5.6 s of analysis against 14.7 s (a deck outside signoff at tt_025C_1v80), but it moved dnl_max_lsb from 0.016026 to 0.015489 and step_min_mv from 8.5874 to 8.5921 (signoff runs dac_base_tt and dac_new_tt at tt_025C_1v80, the latter with only the sweep changed from commit 58d91cf). The levels then converge along another path and move by up to 5 uV, which is 3% of this small DNL. The half-code sweep stays.

## Design history

The first follower was a regular nfet with its body on vssa. Its vgs was about 0.75 V at 1.0 V out, so vctrl could not reach 1.0 V at 1.71 V. It was replaced by an lvt nfet with its body on vctrl in deep nwell.

An nfet in series with a pfet at each tap was not usable, because the string sits between 1.1 and 1.7 V, where the nfet does not conduct. The first fix was two pfets in series at each tap with a local complement of th(k). That version settled in 17 to 21 ns, because for every tap below the code the bus-side pfet was on, so about half of the series mid nodes loaded vdac, and switch charge took several time constants to clear. One switch per tap, gated by a local NAND, brought the settling to 6.5 ns at the typical corner at the cost of 184 more transistors.

An earlier follower (40 um by 0.5 um) loaded vdac with its gate capacitance, and MIM caps on vhi and vlo behind the high-impedance divider gave a slow common-mode recovery of the whole string. The follower was shortened to 0.15 um, the caps on vhi and vlo were removed, and the string and divider units were made wider and shorter to lower their impedance.

The first sense stage compared fb against a mid-supply reference from a diode-connected inverter. Because the stage regenerates slowly compared with the input edge, both inputs had settled before it decided, and the decision was the same for every skew within 30 ps. The second input was tied to ref, so the pair races the two edges.

The first bias used 4 um by 2 um pfets, which ran at about 1.5 V of vsg. At ff_n40C_1v89 the loop settled at 2.6 uA instead of 20 uA. Pfets of 8 um by 1 um brought every corner to 20 to 21 uA. That design stopped at 0.65 uA at the ss −40 °C 1.71 V crossing and was replaced, as the note on the bias reference describes.

The lvt follower with its body on vctrl gave vctrl from 0.61 to 1.00 V at the typical corner and 0.54 to 0.92 V at ss_125C_1v71. Its vgs of about 0.58 V put vdac near 1.85 V for 1.25 V out, above vdda at 1.71 V, so no string could reach the range the line's bands are laid out for. The follower was replaced by the native nfet, whose vgs is near zero, and the divider was rebuilt from DAC string units for the lower string.

The first native follower was 20 um wide on four sink copies. It settled in 7.75 ns at the typical corner, because its gm was too low for the 2 pF decoupling cap. Doubling the width and the sink current did not help much at ss_125C_1v71 (9.25 ns), because vdac itself now settled slowly. With the string between 0.5 and 1.3 V the source resistance of a mid-string tap was about 49 kohm through the long divider arms, and the pfet switches had less gate drive. Caps on vhi and vlo made the string ends AC grounds and brought ss to 7.75 ns. Earlier such caps had left a slow common-mode tail, but with one switch a tap the charge of a code step nearly cancels, and no tail was seen. A 60 um follower was slower, because its gate loaded vdac.

With pfet switches alone a step from fine 0 to 1 at ss_125C_1v71 took 26.5 ns to settle, because the switches near vlo saw a vsg of only 0.49 V. The nfet halves on taps 0 to 40 brought that step to 4.25 ns and the mid-code step to 6.5 ns (a 1.6 pF cap on vctrl, in a scratch testbench), at the cost of 123 transistors. The cap was then raised to 1.8 pF to hold the ripple, which gave the 6.75 ns in the table.

ib_mon was 2.4 to 2.6 uA with a 1.1 um output pfet. A 0.8 um pfet gives 2.0 to 2.2 uA.
