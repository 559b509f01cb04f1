# Phase detector (zebel_bbpd)

The phase detector is a sense-amplifier flip-flop that races ph8 against ph0 on every rising edge of ph0. Its inputs are the aux_pd outputs of the tap buffers of ph0 (ref) and ph8 (fb), which are inverted, so the stage evaluates on the falling edge of ref. Each input passes two inverters (nfet 0.65, pfet 1.3, then nfet 2.5, pfet 5, all at l = 0.15) before it reaches the sense stage. The pfet tail and one input device take the buffered ref, the other input device takes the buffered fb, and dummies give the fb side the same gate load. A NOR latch holds the decision while the sense stage is reset, and a flop retimes it on the falling edge of clk_ctl, so the logic reads late on its rising edge.

| Port | Direction | Notes |
|---|---|---|
| ref | input | aux_pd of the ph0 tap buffer |
| fb | input | aux_pd of the ph8 tap buffer |
| clk_ctl | input | logic clock, decision retimed on its falling edge |
| late | output | 1 when ph8 rises after ph0, drives a kit cell input |

## Results (schematic)

The bench drives ref and fb through kit inverters (sky130_fd_sc_hd__inv_1) that stand in for the aux_pd inverters, from ph0 and ph8 pulses with 60 ps edges at 500 MHz. The offset is the ph8 skew at which late turns, found by bisection at a 10 ps largest step. Runs are `signoff sim signoff/zebel.toml bbpd --corner CORNER` on the schematic.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| aperture offset, nominal devices (ps) | 0.60 | 0.87 | 0.48 |
| aperture offset, 10 mismatch samples (ps) | −0.47 to 7.99, σ 3.05 | not run | not run |
| decision right at ±5 ps | yes | yes | yes |
| clk_ctl falling edge to late (ps) | 130 | 175 | 100 |

The row bbpd_offset_mismatch (±8 ps) is met with 0.01 ps to spare, at sample 1. The same ten samples at a 40 ps largest step gave 7.28 ps at worst, and ten further seeds (11 to 20, plain ngspice with the signoff header at tt, 40 ps step) gave −3.6 to 5.3 ps, so the spread is about 3 ps σ.

The bench also prints the regeneration of the sense stage near balance: tau_ps from the resolution times at 0.1 and 2 ps of skew, and aperture_ps, the skew window whose decision is still open when ph0 falls and resets the stage, extrapolated from tau_ps. Without device noise that window is 0.001 ps at tt, 0.06 ps at ss and below 1e-6 ps at ff. The extrapolation is rough, and in some mismatch samples the 0.1 ps case resolved first, so no aperture is printed there. The model therefore takes the spread of the decision from the offset's mismatch σ and from device noise, not from aperture_ps.

## Design notes

The first cut loaded each aux_pd inverter directly with the sense stage: the 4 um tail pfet or its dummy, a 2 um input pfet and four reset nfets. Over the mismatch run its offset reached 8.5 and 10.4 ps. A plain-deck study at tt split the spread: with large ideal-sized drivers in place of the kit inverters the sense stage alone spread 1.4 ps σ, while the kit inverters with that load spread about 3.6 ps. Two kit inverters with 2 fF and 10 fF loads, on one ramp, differ by 2.3 and 3.6 ps σ. Larger latch devices (2/0.3) or input devices (8/0.3) added gate load and made the worst sample 10.7 and 16.1 ps. The fix was the two-stage buffer, whose first stage is one kit-inverter load, so the aux_pd inverter sees about a third of its former load. Further sizes of the buffer (first stage 0.42 to 2 um of nfet, second stage 2.5 to 6 um) and of the sense stage (two and four times wider) did not lower the spread, because the first stage then loads the kit inverter or adds its own mismatch.

The kit inverter's own threshold mismatch is the largest remaining share. A larger aux_pd inverter in the tap buffer would cut it, at the cost of the tap buffer's load on the phase node.
