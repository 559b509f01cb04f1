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

The line bench (benches/line.tcl) drives the line as the top level does. The clock enters through a kit buffer (sky130_fd_sc_hd__clkbuf_4) and the splitter, or through the corrector at trim 64 for the start from rest. vctrl comes from zebel_bias, zebel_dac and zebel_sf in every transient, and the band bits, the 63 thermometer bits, the trim bits and enable each pass a kit inverter (sky130_fd_sc_hd__inv_1) driven by a PWL source with 50 ps edges. pd0 and pd8 drive zebel_bbpd, clocked by clk_ctl from zebel_div8 through a kit buffer, and clk_ctl also drives the clock monitor, which takes ib_mon. The other auxiliary outputs are loaded by kit inverters and the taps by 30 fF. There is no source between the follower and the line.

Each transient steps through a list of settings. A setting starts 0.4 T before a rising edge of the clock source and is read on the last ph0 edge whose edge reaches ph8 through ph4 before the next switch. After a band change or the operating point the first edge is skipped, because it still carries the earlier setting's timing (up to 35 ps at ss_125C_1v71). A setting is dead when ph8 does not come within 10% of each rail in every period judged, or when a step from ph0 to ph4 or from ph4 to ph8 takes a period or more (a swallowed edge). Dead settings are recorded with their frequency and do not stop the run.

| Run | Frequency | Settings | Steps a period | Figures |
|---|---|---|---|---|
| range | 400, 500 and 560 MHz, one process each | fine 63 in bands 0 to 15, four periods each, judged over the last period | 50 | dead settings at each frequency, band assignment for the fine curve, live hold choice |
| lock | 500 MHz | band bisection on late at fine 63 (4 runs), code bisection (6 runs), then a walk at T/200 until late turns between two neighbouring codes | 50, walk 200 | tap_error_max_ps |
| cold | 560 MHz | band 0 fine 0 from rest, 40% and 60% input through the corrector at trim 64, 20 periods, judged over the last five | 50 | cold_start_ok |
| second | 400, 500 and 560 MHz, one process each | fine curve of the bands given to that frequency, then the live holds | 50 | fine_rise_min_ps, band_overlap_min_pct, lock_min_mhz, lock_max_mhz, lead_error_max_ps, live_settings |

The fine curve is read at fine 0 to 16 and every eighth code above (24, 32, 40, 48, 56, 63) in every band, each band at one frequency where its slow end is live. The line has no wrap, so its delay depends little on the input frequency, and the bands are shared out among the three processes to even out their simulated time. Band 0 is read at 560 MHz for lock_max_mhz. The codes run up in one band and down in the next, so that a band change never moves vctrl. A code is held for two or three periods, enough for the first ph0 edge after the switch to reach ph8. vctrl has not settled then, so each reading lags its code by about the same part of a step, which keeps the sign of a rise but shrinks it. The last code of each band is held for the string's 8 ns of settling as well, so both band ends are settled readings. `make line-sweep CORNER=...` runs the same bench with all 64 codes.

band_overlap_min_pct takes each pair of bands from the fine curves, at the lower of their two frequencies, where the range run must find both slow ends live. lock_min_mhz comes from the slowest live setting at 400 MHz and lock_max_mhz from band 0 at fine 0 at 560 MHz.

The live holds at each frequency take band 0 at fine 0 for 20 periods, then the slowest band end that the range run found live at or below 1.4 T, held for the string's settling time plus 20 periods. Both are judged over their last five periods, once at 48% and once at 52% input duty. live_settings is the smallest ph0-to-ph8 delay, in periods of the frequency where it happened, of any dead setting in the range, fine, hold or cold runs. A dead setting without a delay of its own takes it from a frequency where it is live, or else from the slowest live setting that is no slower in band and code, which is a lower bound. Where no setting is dead, the figure is the largest live delay in periods, and at least 1.4.

The lock point is where the phase detector's decision turns, not where the measured delay equals a period, so the detector's offset, the tap buffers' aux_pd inverters and the follower's output impedance are all in tap_error. The decision is the detector's latch (xbbpd.hold) averaged over the last three periods of an eight-period run. The two codes around the turn are run at T/200, and each tap's offset from tap0 is averaged over the two, which places the lock point halfway between them (about 2 ps at ph8). A mismatch sample runs the lock deck alone.

Decks run side by side, at most three at once (ZEBEL_LINE_JOBS sets the count), and the bench prints the analysis CPU time and wall time of each ngspice process.

### Runs of the line bench

Schematic (transistors with estimated wire loads), nominal devices, through `signoff sim signoff/zebel.toml line --corner tt_025C_1v80 --samples 0`, two decks at a time (ZEBEL_LINE_JOBS=2). Run lb_tt is the bench of commit 13df899, whose last fine code of a band was not settled. Run lb_tt2 is the committed bench. ff_n40C_1v89 was not run, ss_125C_1v71 only in part (below), and `make line-sweep` was not run at any corner.

| Figure | lb_tt | lb_tt2 |
|---|---|---|
| live_settings (at least 1.4) | 1.416, no dead setting (band 15 fine 63 at 560 MHz) | 1.416, no dead setting (band 15 fine 63 at 560 MHz) |
| cold_start_ok | 1 (1.191 and 1.186 ns at 40% and 60%) | 1 |
| lock_min_mhz (at most 400) | 387.06 (band 15 fine 63, 2.584 ns) | 387.06 |
| lock_max_mhz (at least 560) | 840.08 | 840.08 |
| band_overlap_min_pct (at least 10) | 8.10 (bands 4 and 5) | 14.20 (bands 4 and 5) |
| fine_rise_min_ps (above 0) | −0.785 (band 1, fine 2 to 3) | −0.837 (band 15, fine 0 to 1) |
| lead_error_max_ps (at most 2) | 6.023 | 4.682 |
| tap_error_max_ps (at most 20) | 2.413, band 10, turn between fine 53 and 54 | 2.413, band 10, turn between fine 53 and 54 |

In both runs the live holds found every setting live: band 15 at fine 63 at 400 and 500 MHz (1.03 and 1.28 T) and band 14 at fine 63 at 560 MHz (1.36 T), at 48% and 52% duty. The phase detector's offset shows as every tap 1.2 to 2.4 ps early at the turn. The one-code rises at fine 0 to 16 are 0 to 3 ps, and ten of them read below zero in lb_tt2, down to −0.84 ps. At T/50 the delay carries a timestep error of that size, so these readings do not yet show whether the curve falls at low codes. In lb_tt the last code of each band was read before vctrl had settled, which narrowed the overlap and skewed C1 against C5. Settling it raised the least overlap from 8.1 to 14.2% and cut the lead error from 6.0 to 4.7 ps. The overlaps of lb_tt2 still alternate between about 15 and 35% from pair to pair, because a pair's two bands are mostly read at different frequencies and the delay is not quite independent of the frequency. At fine 63 it reads up to 55 ps (2%) longer at 400 MHz than at 560 MHz (band 15, range runs of lb_tt2), which is a large part of a 6% band span. Each pair must be read at one frequency, either by giving each process a run of neighbouring bands and reading the bands at the edges of the run at both frequencies, or by a range run at fine 0 as well.

The ss_125C_1v71 run (lb_ss, committed bench, one deck at a time) was stopped in its second runs. Its range runs found band 15 at fine 63 live at 400 MHz (3.405 ns, 1.36 T), bands 13 to 15 dead at 500 MHz (from 3.124 ns, 1.56 T, as read at 400 MHz), and at 560 MHz bands 11, 12, 14 and 15 dead while band 13 was live (3.037 ns, 1.70 T). The lock deck gave tap_error_max_ps = 2.928 in band 4 with the turn between fine 52 and 53. The start from rest through the corrector carried full swing at 40% and 60% (1.590 and 1.551 ns), judged by hand with the bench's own procedures on the run's cold_40 and cold_60 tables, since the bench reads them only after its second runs. Its second runs at 400 and 500 MHz ended (751 and 759 CPU s) and were read the same way. Band 15 at fine 63 held live at 400 MHz (3.423 and 3.378 ns at 48% and 52%, 1.37 and 1.35 T), and band 10 at fine 63 at 500 MHz (2.679 and 2.653 ns, 1.34 and 1.33 T). The slowest live setting at 400 MHz gave lock_min_mhz 293.71, and the fine curves read so far had one-code rises down to −2.01 ps. Without the 560 MHz run, the dead settings put live_settings at 1.519 (band 13 at fine 63, dead at 500 MHz).

One mismatch sample of the committed cell was run by hand outside signoff (lb_sample1: the bench in sample mode at commit 13df899, with the corner's header and MC_MM_SWITCH=1 at seed 1). It locked in band 11 with the turn between fine 22 and 23 and gave tap_error_max_ps = 15.338 (tap8 15.3 ps, tap6 14.4 ps).

CPU time of analysis and wall time a process, as the bench prints them:

| Deck | lb_tt | lb_tt2 |
|---|---|---|
| range_400, range_500, range_560 | 163, 144, 152 s | 167, 150, 136 s |
| lock | 275 s (4 T/50 band runs, 6 code runs, 2 T/200 runs) | 250 s (2 T/200 runs) |
| cold | 103 s | 84 s |
| second_400, second_500, second_560 | 754, 780, 875 s | 700, 719, 1,029 s |
| whole corner | 3,246 s (54 CPU minutes), 35 minutes wall with two decks at a time | 3,235 s (54 CPU minutes), 36 minutes wall with two decks at a time |
| one mismatch sample (lock deck) | 248 s, 293 s wall (lb_sample1, 3 T/200 runs) | |

The fine curve of 23 codes in 16 bands takes about 2,400 CPU s of a corner. The corner is about 3.6 times the plan's 15 CPU minutes and a sample about 1.6 times its 3 minutes.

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
