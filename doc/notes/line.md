# Delay line design notes

The delay cell is the hybrid pseudo-differential cell of the dissertation on digitally controlled oscillators (Section 5.1). Each output has a primary inverter from the opposite input, an nfet latch whose gate is fed from the other output through an nfet pass transistor gated by vctrl, a fixed pfet cross-coupled pair, and a secondary inverter pair (a pfet and the extra nfet pair) fed from the cell two places earlier through transmission gates with known-state devices. Its load is switched MIM only. Three binary-weighted coarse loads act in both modes, a second binary set and a mode load act in mode 1 only, and every MIM hangs from the output by its top plate with an nfet from its bottom plate to vssa.

The line is a chain of five lead cells (L1 to L5), the eight line cells C1 to C8 and two trailing cells, all in the line's mode and coarse code. L1 and L2 take their secondary inputs from the line's input (ck, ckb), every later cell from the cell two places earlier, so the line has no loop. ph0 is the output of L5. The lead factor that sets the number of lead cells, and the choice against a wrap of C1's secondary input from ph7, are in the note on lead cells.

## Bands

The band index is b = 8·mode + coarse, where mode 1 takes the secondary inputs out. Each coarse bit switches 1, 2 or 4 unit MIMs of 1 by 1 um (the kit's minimum) on each output. In mode 1 the same bit also switches units of 1.1 by 1.1 um behind two stacked nfets, one on the bit and one on mode, and five units of 1.03 by 1.03 um are added at every coarse code. Because each switch sits between a bottom plate and vssa, a rising and a falling output see the same load.

The mode load and the weak secondary pair together set the step from band 7 to band 8. A MIM's share of the delay is larger at ss (cap_high, slower edges) than at ff, so a mode step set only by the secondary pair, which is a transistor ratio, left band 8 below band 7 at ss and above band 7's top at ff. With most of the mode step carried by MIM, D(8,0)/D(7,0) is 1.02 at ss, 1.04 at tt and 1.06 at ff. The secondary pair is therefore weak (0.6 and 0.42 um), and the primary inverters and the latch are 3.6 um wide to keep D(0,0) at ss under 1.70 ns at 560 MHz and the fine span near 11%.

A setting must carry full-swing edges for 20 periods with a 48% or 52% input wherever its delay from ph0 to ph8 is at most 1.4 T at the frequency in use (400, 500 or 560 MHz), and band 0 at fine 0 must start from rest with a 40% or 60% input through the duty-cycle corrector at trim 64. Slower settings may be dead, because the sequence starts at band 0 and fine 0 and the band search stops at the first late band, so only a register preset reaches them. Before this rule every band had to carry edges at ss_125C_1v71 and 500 MHz, which held D(15,63) at ff_n40C_1v89 to 1.92 ns.

Band table, schematic with nominal devices, from the scans of the note on slow bands (runs build/vF/runs/tt500, ss400, ss560 and ff400, a deck outside signoff with vctrl held by a source):

| Corner | Frequency | D(0,0) (ns) | D(7,63) (ns) | D(8,0) (ns) | D(15,63) (ns) | Fine span | Smallest overlap |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 500 MHz | 1.288 | 1.915 | 1.840 | 2.947 | 6.8 to 11.1% | 26.4% (bands 11 and 12) |
| ss_125C_1v71 | 400 MHz | 1.669 | 2.631 | 2.484 | 4.261 | 7.0 to 11.4% | 13.0% (bands 11 and 12) |
| ss_125C_1v71 | 560 MHz | 1.667 | dead | 2.467 | dead | | |
| ff_n40C_1v89 | 400 MHz | 0.988 | 1.401 | 1.357 | 2.075 | 9.0 to 12.2% | 34.9% (bands 7 and 8) |

The delay rises with the band at fine 0 and from fine 0 to fine 63 in every live band at every corner. Only codes 0 and 63 were run in these scans, and the line bench adds code 8. The reach D(15,63)/D(0,0) is 2.29 at tt, 2.55 at ss and 2.10 at ff, and the slow end at ff stays short of the 2.63 ns of the plan (note on slow bands). The largest live delay and the dead settings of each corner and frequency are tabled in the note on slow bands. Mode 0 at ss loses its edges from about 1.3 T at 560 MHz, under the 1.4 T of the rule.

A bottom plate left floating by an opening switch settles over several periods. The plate starts at ground, so it swings below ground on the next falling edge, and the switch conducts there until the plate's lowest level rises to about 0 V. Meanwhile its MIM still loads the output. Switched from band 8 into band 0 at ss_125C_1v71 and 500 MHz, 1.5 periods after the line started, D(0,0) read 1.765, 1.669, 1.661 and 1.659 ns at 4, 8, 12 and 16 periods and settled at 1.658 ns (run build/vF/runs/settle_ss_b0, 200 steps a period). The first of these readings also carries the line's own start, which alone gave 11 ps in band 8 at tt. From band 3 into band 4 the tail was 1.5 ps. A reading soon after a switch out of mode 1 therefore reads long, and the line bench, which reads on the second edge after each switch, carries part of this tail in band 0 (1.295 ns at tt against 1.288 ns in the scans, which read a second setting of band 0).

Between the lowest fine codes the delay barely moves, because the latch clamp acts only above about 0.7 V. With band 0 at ss and band 8 at tt held for 16 periods, codes 0 to 3 differ by less than 0.1 ps, and the delay then rises by 0.1 to 3 ps a code up to code 15 (runs build/vF/runs/fine_ss_b0, fine_tt_b8 and fine_ff_b15, 200 steps a period, codes 0 to 15 and every eighth code above). The runs were too short to settle the low codes fully, so the rise over the first three codes is not shown.

## Control voltage

vctrl comes from the string and follower. The string ends are set by the divider in zebel_bias (46 units above vhi, 68 below vlo, the 63-unit string between), so that fine 0 sits at about 0.70 V at tt_025C_1v80 and fine 63 at about 1.25 V. Below about 0.7 V the latch clamp does not act, and the delay fell with the code over the lowest 8 codes by up to 1.5 ps (line bench at tt_025C_1v80 with the earlier divider of 36 and 40 units, fine 0 at 0.55 V). Raising fine 0 gives up less than 2 ps of each band's span.

## Tap buffer

The input pair of each tap buffer sets its tap's timing, so it is sized by Pelgrom's law rather than at the minimum: nfet 1.0/0.3 um and pfet 2.0/0.3 um, about 25 and 18 mV of vt sigma against about 55 mV for the 0.42/0.15 um nfet of the first cut. The complement phases and the lead outputs carry dummy gates of the same size. The added gate load, about 6.5 fF a node, was first taken out of the fixed MIM load of every cell output (2.5 by 2.5 um down to 1.8 by 1.8 um). The fixed MIM went with the wider primary inverters and the mode load.

## Line bench

The line bench runs one ngspice process a corner. Each frequency and fine code is one transient at 50 steps a period, which steps through the 16 bands, five periods each. Every transient starts in band 8, where the line carries edges from the first cycle, and reaches its first band after one and a half periods. Each band is read on the edge that the second ck edge after the switch sends down the line, paired by time from ck through L3, ph0 and ph4 to ph8. The first edge after a switch reads up to 35 ps long at ss_125C_1v71, because the edge before it left the cells at a shorter interval, while the second and third agree within 0.4 ps. A step that takes a period or more is an edge the line swallowed, and the run fails rather than giving a figure. The bench still holds vctrl with a source and steps through every band at 500 MHz, so at ss_125C_1v71 it stops on the first dead setting above 1.4 T, which the rule allows.

| Transient | Bands | Fine code | Figures |
|---|---|---|---|
| 500 MHz | 0 to 15 | 0, 8 and 63, one transient each | band table, band_overlap_min_pct, fine_rise_min_ps, lead_error_max_ps |
| 400 MHz | 0 to 15 | 63 | lock_min_mhz |
| 560 MHz | 0 | 0 | lock_max_mhz |
| 400 MHz, cold | 15 from rest for 6.5 periods, then 7 | 63 | cold_start_ok |
| lock search, 500 MHz | bisection, 4 steps | 63, then bisection to a bracket of 4 codes | lock band and codes |
| tap error, 500 MHz, 200 steps a period | lock band | both ends of the bracket | tap_error_max_ps |

The tap offsets of the two tap settings are interpolated to a ph0-to-ph8 delay of one period. A band that cannot reach one period keeps its residual in the tap error. A mismatch sample runs only the lock search and the tap error. vctrl is held by a source at the levels that the corner's own bias, string and follower give at fine 0 and fine 63 (a DC run with the code through kit inverters), linear in code between them. With the string, its 63 drivers and the follower in every transient a mismatch sample took 4.3 minutes against 1.9 (tt_025C_1v80, seed 1), so the follower's output impedance and the clamp kickback are not yet part of tap_error.

## Results

Schematic (transistors with estimated wire loads), line bench through signoff sim with nominal devices (`signoff sim signoff/zebel.toml line --corner CORNER --samples 0 --out build/l2_CORNER`). The previous cell, with nfet coarse switches between the output and the MIM, is given beside it from the same bench (runs l0_CORNER). The runs are named by their output folder.

| Figure | tt_025C_1v80, previous | tt_025C_1v80 | ss_125C_1v71, previous | ss_125C_1v71 | ff_n40C_1v89, previous | ff_n40C_1v89 |
|---|---|---|---|---|---|---|
| lock_min_mhz (at most 400) | 386.99 | 334.25 | 293.73 | no figure | 519.11 | 482.01 |
| lock_max_mhz (at least 560) | 840.02 | 771.47 | 631.67 | no figure | 1118.95 | 1015.43 |
| band_overlap_min_pct (at least 10) | 27.09 | 26.94 | 24.15 | no figure | 27.91 | 37.44 |
| fine_rise_min_ps (above 0) | 7.403 | 3.222 | 2.801 | no figure | 9.762 | 10.888 |
| lead_error_max_ps (at most 2) | 3.719 | 7.829 | 10.095 | no figure | 5.234 | 6.084 |
| cold_start_ok (1) | 1 | 1 | 1 | no figure | 1 | 1 |
| tap_error_max_ps (at most 20) | 2.219 | 4.182 | 2.228 | no figure | 85.647 | 4.304 |
| lock band and codes at 500 MHz | band 10, codes 51 to 55 | band 8, codes 51 to 55 | band 4, codes 51 to 55 | no figure | band 15, codes 59 to 63 | band 15, codes 39 to 43 |

At ss_125C_1v71 the bench ran its range transients and stopped in the lock search, where a measure found no ph8 edge in a setting above 1.4 T at 500 MHz (bands 12 to 15 at fine 63 are dead there, see the note on slow bands). Dead settings above 1.4 T are allowed, so the stop is the bench's, and the ss row figures of this cell are missing until the bench reads the live settings only. The deck of the note on slow bands gives the ss band table above and D(0,0) of 1.667 ns at 560 MHz. Run like the bench's tap error (200 steps a period, band 2 at codes 38 and 46 interpolated to one period at 500 MHz), it gives a worst tap error of 2.4 ps at ss (run build/vF/runs/taps_ss500). The same reading at tt (band 8, codes 51 and 55) gives 4.20 ps against the bench's 4.18 ps (run build/vF/runs/taps_tt500).

At ff_n40C_1v89 band 15 now reaches one period at 500 MHz, so the tap error drops from 85.6 to 4.3 ps. The lead error grew in the mode-1 bands (−4.5 to −7.8 ps at tt, against −2.4 to −3.7 ps), and it sets the larger tap error at tt (ph1 4.2 ps early). The fine curve at tt rises by 3.2 ps at least between codes 0 and 8.

Supply power of the deck of the note on slow bands (clock buffer, splitter, line, tap buffers and their loads) at tt_025C_1v80 and 500 MHz with the line near one period is 4.59 mW in band 8 at fine 63, against 3.97 mW for the previous cell in band 10 at fine 63 (runs build/vF/runs/tt500 and build/v0/runs/tt500_63). The closed loop was not rerun, so its 5.69 mW at tt is expected to rise by about 0.6 mW, still under 8 mW.

With three line runs side by side on a shared machine, the bench took about 7 minutes wall at tt and 10 at ff, against about 4 and 6 for the previous cell.

## Earlier cuts

The first cut had only the vctrl-limited nfet latch for coupling. The two single-ended halves then drifted apart along the chain, so the rise and fall delays of a cell alternated by 10 to 25 ps from cell to cell and the fine span was 1 to 3%. A fixed pfet cross-coupled pair was added, which cut the alternation to a few ps.

A short, wide latch (3 um, L 0.6 um) gave enough fine span but made the heavy bands at ss_125C_1v71 and fine 63 collapse (cell delay above 800 ps, pulses lost), because a strong latch against slow edges regenerates too late. The latch now has a long gate (L 1.5 um) and a wide pass transistor, so its gate load carries much of the fine span.

Longer channels or narrower devices, tried to reach the 2.5 ns line delay at ff_n40C_1v89, made bands above about 350 ps a cell collapse at ss_125C_1v71 in the same way, even with vctrl limited to 1.05 V. The delay scale was set instead by a fixed MIM load on each output.

With the secondary pair as strong as the primary the mode step (band 7 to band 8) left a gap of about 17% at ss_125C_1v71. The secondary devices were cut to about half of the primary (pfet 1.4 um, nfet 0.7 um), which slowed the mode-0 bands and closed the step at ss. With the lead cells the step still left 8.9% at tt_025C_1v80 and a gap of 16.4% at ff_n40C_1v89. A further cut of 17% (pfet 1.15 um) overshot: band 7 at fine 0 came out 24 ps slower than band 8 at tt, so the delay no longer rose with the band, and band 0 at fine 0 slowed by 5%. A cut of 5% (pfet 1.33 um, nfet 0.665 um) left 9.75% at ff (runs signoff7_tt, signoff7_ss and signoff7_ff). A further 3% (pfet 1.29 um, nfet 0.645 um) gives the figures above: bands 7 and 8 now overlap by 27.3% at ff, 61.3% at tt and 70.1% at ss, band 8 still starts above band 7 at every corner, and D(0,0) at ss rose from 1.573 to 1.588 ns.

Three cuts aimed at the reach of the plan were dropped, because each lost the slow bands at ss_125C_1v71. Extra coarse load switched in mode 1 only (a MIM behind an nfet gated by mode, in series with each coarse switch) and a MIM on each latch gate for a larger fine span raised D(15,63) at ff to 2.34 ns, with spans of 8.1 to 13.0%, but bands 14 and 15 carried no edge at ss. Transmission-gate coarse switches with local inverters load both edges alike, but they made each MIM act about 2.5 times as strongly, so the mode-0 reach passed the mode step (1.48 against 1.43 at ff) unless the unit MIM went below the 1 um minimum, and the line lost band 7 and every mode-1 band past about 3.0 ns at ss. The lightest of the three (mode-1 load on bits 1 and 2 only, a quarter of their MIM, and a 1.5 um latch-gate MIM) reached 2.13 ns at ff, enough for one period at 500 MHz, and lost band 14 at ss in steady state. A stronger fixed pfet pair or an added fixed nfet pair moved the loss by about one band only. The figures and the cause are in the note on slow bands.

Up to this cell the coarse MIMs hung behind nfets between the output and the MIM, gated by the coarse bits. Such a switch passes a high level only to vdd less its threshold, so a rising edge charged the MIM from near ground through mid-rail while a falling edge drew on it only below about 1.1 V, and the skew between ph8 and ph8b grew from 59 ps in band 0 to 120 ps in band 7 at tt. Moving the switch to the bottom plate cut that growth to 16 ps, and it also removed a corner tracking that the nfet had given by accident, which is why the mode load was added (see Bands).

The first cut wrapped C1's secondary input from ph7 and had two lead cells. From a cold start in a slow mode-0 band the first pulses shrank and died, and once ph7 stopped toggling C1's secondary pair held the line dead. ph1 ran 15 to 27 ps slow, so the tap error was 15.2 ps at tt_025C_1v80 and 27.0 ps at ss_125C_1v71. The wrap also collapsed the mode-0 fine span at ff_n40C_1v89, where band 2's delay fell with the code. Five lead cells replaced the wrap, and the same tt run gives 2.1 ps of tap error with nominal devices.

## Open

The schematic still misses these rows with nominal devices (runs l2_tt_025C_1v80, l2_ss_125C_1v71 and l2_ff_n40C_1v89, and the deck of the note on slow bands):

| Row | Best figure | Cause |
|---|---|---|
| lock_low at ff_n40C_1v89 | 482.01 MHz | D(15,63) reaches 2.075 ns at 400 MHz against 2.5 ns, because the band overlap at ss bounds the coarse step (note on slow bands) |
| live settings at ss_125C_1v71 | mode 0 dead from about 1.3 T at 560 MHz and 1.39 T at 500 MHz | slow mode-0 edges at ss, cause not found |
| line bench at ss_125C_1v71 | no figure | the bench stops on the first dead setting above 1.4 T |
| lead_error | 7.8 and 6.1 ps at tt and ff | the mode-1 bands (see the note on lead cells) |
| cell_rise_fall | not run on this cell | the previous cell gave 25.0, 20.8 and 20.1 ps at tt, ss and ff against 0.5 ps |

Attempts at lock_low, each recorded in the note on slow bands:

| Attempt | D(15,63) at ff | Result |
|---|---|---|
| mode-1 coarse load behind nfet switches and 2 um latch-gate MIM | 2.34 ns at 500 MHz | bands 14 and 15 carry no edge at ss and 500 MHz |
| transmission-gate coarse switches with mode-1 load | 2.80 ns at 500 MHz | band 7 and bands 10 to 15 carry no edge at ss and 500 MHz |
| mode-1 load on bits 1 and 2 only and 1.5 um latch-gate MIM | 2.13 ns at 500 MHz | bands 14 and 15 carry no edge at ss and 500 MHz |
| bottom-plate switches, latch 4 um, mode-1 units of 1.5 um (v5) | 2.667 ns at 400 MHz | band order broken at tt, mode-1 gaps at tt and ss |
| bottom-plate switches with mode load, mode-1 units of 1.2 um (v13) | 2.121 ns at 400 MHz | bands 8 and 9 overlap by 11.2% at ss |
| committed cell | 2.075 ns at 400 MHz | smallest overlap 13.0% at ss |

The first three were made under the earlier rule and the last three under the present one, all in a deck of the bench's circuit outside signoff. The row stands as out of reach of this cell.

The cell's own phase-setting devices are not yet sized by Pelgrom's law, and no mismatch run has been made on this cell. On the previous cell the mismatch run was tried outside signoff on a few samples at tt_025C_1v80 with the sample headers that signoff writes (seeds 1 to 4 before the 5% cut of the secondary pair: 6.27, 8.01, 8.13 and 3.94 ps; seeds 1 to 4 after it: 6.31, 7.97, 8.17 and 3.99 ps), not on the 30 of the row. Through signoff with that cell (`signoff sim signoff/zebel.toml line -j 1 --corner tt_025C_1v80 --samples 4 --out build/line/l1mc_tt`, commit 7f28df7) four samples gave 9.99, 8.13, 7.45 and 11.78 ps, all locking in band 10, so the stretch target of 10 ps is missed by sample 4. Note that `--samples` runs every sample at once unless -j is given.
