# Phase detector (zebel_bbpd)

The phase detector is a sense-amplifier flip-flop that races ph8 against ph0 on every rising edge of ph0. Its inputs are the aux_pd outputs of the tap buffers of ph0 (ref) and ph8 (fb), which are inverted, so the stage evaluates on the falling edge of ref. Each input passes two inverters before it reaches the sense stage. Both are skewed toward the timed edge: the first (nfet 1, pfet 4) pulls its output up as ref falls, and the second (nfet 6, pfet 4) pulls rb down, all at l = 0.15. The pfet tail and one input device take the buffered ref, the other input device takes the buffered fb, and dummies give the fb side the same gate load. The input pair is 8/0.3 and the latch 2/0.15 (pfet) and 1/0.15 (nfet). A NOR latch holds the decision while the sense stage is reset, and a flop retimes it on the falling edge of clk_ctl, so the logic reads late on its rising edge.

The aux_pd inverter of every tap buffer is skewed in the same way, with an nfet of 4/0.3 and a pfet of 1/0.3, because its nfet times the fall of aux_pd from the slow rise of the tap output.

| Port | Direction | Notes |
|---|---|---|
| ref | input | aux_pd of the ph0 tap buffer |
| fb | input | aux_pd of the ph8 tap buffer |
| clk_ctl | input | logic clock, decision retimed on its falling edge |
| late | output | 1 when ph8 rises after ph0, drives a kit cell input |

## Results (schematic)

Every figure in this section is from the schematic.

The detector bench (benches/bbpd.sp) drives ref and fb through copies of the tap buffer's aux_pd inverter, from ph0 and ph8 pulses with 60 ps edges at 500 MHz. The offset is the ph8 skew at which late turns, found by bisection at a 10 ps largest step. Runs are `signoff sim signoff/zebel.toml bbpd --corner CORNER`, in build folders bb_tt (nominal and 10 samples), bb30 (30 samples), bb_ss and bb_ff (nominal only).

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| aperture offset, nominal devices (ps) | 0.33 | 0.47 | 0.22 |
| aperture offset, 10 mismatch samples (ps) | −1.15 to 1.96, σ 1.11 | not run | not run |
| aperture offset, 30 mismatch samples (ps) | −1.46 to 2.47, σ 0.93 | not run | not run |
| decision right at ±5 ps | yes | yes | yes |
| clk_ctl falling edge to late (ps) | 130 | 175 | 100 |

The PD path bench (benches/pd_path.sp) feeds two tap buffers from ph0 and ph8 ramps shaped like the line's at its lock band (tt, band 10, fine 53: 20–80% rise 212 ps, fall 125 ps), so that each tap output rises in about 137 ps as it does in the line. Those edges were read in a short plain deck of the line (schematic, nominal devices, 16 ns). Each tap buffer carries 30 fF on its tap and a kit inverter on each unused auxiliary output, and pd0 and pd8 carry the top level's 5 fF of wire into the detector. The bench finds the ph8 skew at which late turns, by bisection between −60 and +60 ps, and prints offset_ps, the negative of the tap8-to-tap0 skew at that point. That takes the tap buffers' own mismatch out, as the line does where tap8 and pd8 leave the same buffer. The turn with ph0 moved by 10 ps must move by 10 ps within 2 ps, and late must read 0 and 1 at the two ends of the search, or no offset is printed and the row fails. The decision within about 0.5 ps of the turn changes with the time steps of a run, which is why the known answer allows 2 ps.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| PD path offset, nominal devices (ps) | 0.30 | 0.48 | 0.25 |
| PD path offset, 30 mismatch samples (ps) | −2.24 to 2.72, σ 1.32 | not run | not run |

The nominal figures are from runs pd_tt, pd_ss and pd_ff, and the mismatch figures from run pd30_fix (`--samples 30 -j 2`). A run takes about 19 s, and the 30 samples took 4 minutes at two processes.

The detector bench also prints the regeneration of the sense stage near balance: tau_ps from the resolution times at 0.1 and 2 ps of skew, and aperture_ps, the skew window whose decision is still open when ph0 falls and resets the stage, extrapolated from tau_ps. Without device noise that window is 4e-8 ps at tt, 1.2e-6 ps at ss and 1.1e-7 ps at ff (runs bb_tt, bb_ss and bb_ff). The extrapolation is rough, and in some mismatch samples the 0.1 ps case resolved first, so no aperture is printed there. The model therefore takes the spread of the decision from the offset's mismatch σ and from device noise, not from aperture_ps.

## PD path mismatch

With the earlier sizes a line bench locked where the detector turns spread tap8 far more than the detector bench spreads the detector's offset. The PD path bench reproduced that spread on the earlier sizes (run pd30, schematic, tt_025C_1v80): offsets of −36.21 to 29.62 ps over 30 samples, σ 16.3 ps, with a nominal offset of 0.57 ps (run pd_nom0). The spread is therefore in the path from the tap output through aux_pd into the detector, not in the line.

The cause is the aux_pd inverter. Its 0.42/0.15 nfet times the fall of aux_pd from the tap output's rise of 137 ps (20–80%), about a quarter of the slope of the 60 ps ramps of the detector bench, so its threshold mismatch turns into about four times the time. Plain decks outside signoff at tt, with 30 to 60 copies of one side of the path on one ramp, gave these σ a side:

| Stage | Earlier sizes | Present sizes |
|---|---|---|
| tap output to aux_pd (ps) | 9.2 | 0.70 |
| aux_pd to rb, both input stages (ps) | 1.7 | 0.41 |
| sense stage alone, ideal 40 ps ramps on rb and fbb (ps) | 1.30 | 0.63 |

Two sides give √2 times the first two rows, and with the sense stage that comes to about 13 ps of the 16.3 ps of run pd30, and to 1.31 ps against the 1.32 ps of run pd30_fix. In the same decks the pfet of the aux_pd inverter hardly counted (nfet 2/0.3 with pfet 1, 2 or 4 um gave the same 0.84 ps), and a device at l = 0.3 gave a lower σ than one of the same area at l = 0.15. A first stage at l = 0.3 slowed its edge into the second stage and spread more (1.7 ps a side), so both input stages stay at l = 0.15. A latch at l = 0.3 raised the sense stage's σ from 1.30 to 1.58 ps, because it regenerates more slowly, while the 8/0.3 input pair alone cut it to 0.87 ps.

A first fix with an nfet of 3/0.3 in aux_pd, the present input stages except a second stage of 4 um of nfet, and the earlier sense stage gave −3.42 to 3.78 ps, σ 1.87, over 29 samples (run pdv1). Sample 22 printed no offset there, because the known answer then allowed 0.5 ps. The present sizes gave −2.24 to 2.72 ps, σ 1.32, over 30 samples (runs pdv2 and pd30_fix), and the detector bench with the aux_pd inverter as its stand-in gave the figures above.

The cost falls on the tap output. In a plain deck at tt with the line's ph0 ramp, the tap buffer's delay from ph to tap rose from 206 to 222 ps, its tap rise (20–80%) from 136 to 175 ps and its fall from 91 to 108 ps. Every tap buffer carries the same aux_pd inverter, so every phase node keeps the same load and the added delay is common to all nine taps. In a deck of 60 tap buffers on one ramp, each with its detector input, the tap buffer's own delay σ moved from 2.46 to 2.60 ps.

What was not run: the line, loop, cell and duty benches, so neither the line's tap error with the detector's lock nor its band table has been read with the new tap buffer. The PD path bench uses linear ramps fitted to the line's edges at tt, band 10 and fine 53, also at ss and ff, and holds the same skew on every cycle, so the detector's behaviour when its decision alternates at lock is not covered. A forced start state of the NOR latch did not move the turn in sample 22 of run pdv1.

## Design notes

The first cut loaded each aux_pd inverter directly with the sense stage: the 4 um tail pfet or its dummy, a 2 um input pfet and four reset nfets. Over the mismatch run its offset reached 8.5 and 10.4 ps. A plain-deck study at tt split the spread: with large ideal-sized drivers in place of the kit inverters the sense stage alone spread 1.4 ps σ, while the kit inverters with that load spread about 3.6 ps. Two kit inverters with 2 fF and 10 fF loads, on one ramp, differ by 2.3 and 3.6 ps σ. Larger latch devices (2/0.3) or input devices (8/0.3) added gate load and made the worst sample 10.7 and 16.1 ps. The second cut put a two-stage buffer (nfet 0.65 and 2.5 um) in front of the sense stage, whose first stage was one kit-inverter load. With kit inverters driven by 60 ps edges it spread −0.47 to 7.99 ps, σ 3.05, over 10 samples, but it left the minimum-size aux_pd inverter on the tap output's slow edge, which the section above corrects. Once the aux_pd inverter and the skewed input stages drive the sense stage, its larger input pair no longer costs spread.
