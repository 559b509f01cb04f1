# Delay line design notes

The delay cell is the hybrid pseudo-differential cell of the dissertation on digitally controlled oscillators (Section 5.1). Each output has a primary inverter from the opposite input, an nfet latch whose gate is fed from the other output through an nfet pass transistor gated by vctrl, a fixed pfet cross-coupled pair, a secondary inverter pair (a pfet and the extra nfet pair) fed from the cell two places earlier through transmission gates with known-state devices, three binary-weighted switched MIM loads and a fixed MIM load.

The line is a chain of five lead cells (L1 to L5), the eight line cells C1 to C8 and two trailing cells, all in the line's mode and coarse code. L1 and L2 take their secondary inputs from the line's input (ck, ckb), every later cell from the cell two places earlier, so the line has no loop. ph0 is the output of L5. The lead factor that sets the number of lead cells, and the choice against a wrap of C1's secondary input from ph7, are in the note on lead cells.

## Control voltage

vctrl comes from the string and follower. The string ends are set by the divider in zebel_bias (46 units above vhi, 68 below vlo, the 63-unit string between), so that fine 0 sits at about 0.70 V at tt_025C_1v80 and fine 63 at about 1.25 V. Below about 0.7 V the latch clamp does not act, and the delay fell with the code over the lowest 8 codes by up to 1.5 ps (line bench at tt_025C_1v80 with the earlier divider of 36 and 40 units, fine 0 at 0.55 V). Raising fine 0 gives up less than 2 ps of each band's span.

## Tap buffer

The input pair of each tap buffer sets its tap's timing, so it is sized by Pelgrom's law rather than at the minimum: nfet 1.0/0.3 um and pfet 2.0/0.3 um, about 25 and 18 mV of vt sigma against about 55 mV for the 0.42/0.15 um nfet of the first cut. The complement phases and the lead outputs carry dummy gates of the same size. The added gate load, about 6.5 fF a node, is taken out of the fixed MIM load of every cell output (2.5 by 2.5 um down to 1.8 by 1.8 um). The cell's own devices are not resized yet.

## Line bench

The line bench runs one ngspice process a corner. Each frequency and fine code is one transient at 50 steps a period, which steps through the 16 bands, five periods each. Every transient starts in band 8, where the line carries edges from the first cycle, and reaches its first band after one and a half periods. Each band is read on the edge that the second ck edge after the switch sends down the line, paired by time from ck through L3, ph0 and ph4 to ph8. The first edge after a switch reads up to 35 ps long at ss_125C_1v71, because the edge before it left the cells at a shorter interval, while the second and third agree within 0.4 ps. A step that takes a period or more is an edge the line swallowed, and the run fails rather than giving a figure.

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

Schematic (transistors with estimated wire loads), line bench through signoff sim with nominal devices, at commit 7f28df7 (`signoff sim signoff/zebel.toml line --corner CORNER --samples 0 --out build/line/l1_CORNER`). The runs are named by their output folder.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock_min_mhz (at most 400) | 387.07 | 293.85 | 519.21 |
| lock_max_mhz (at least 560) | 840.03 | 631.72 | 1119 |
| band_overlap_min_pct (at least 10) | 26.80 | 23.51 | 27.34 (bands 7 and 8) |
| fine_rise_min_ps (above 0) | 6.882 | 2.301 | 9.813 |
| lead_error_max_ps (at most 2) | 3.684 | 9.765 | 5.194 |
| cold_start_ok (1) | 1 | 1 | 1 |
| tap_error_max_ps (at most 20) | 2.223 | 2.224 | 86.14 (no band reaches one period, so the residual counts) |
| lock band and codes at 500 MHz | band 10, codes 51 to 55 | band 4, codes 51 to 55 | band 15, codes 59 to 63 (1.914 ns at fine 63) |
| run | l1_tt_025C_1v80 | l1_ss_125C_1v71 | l1_ff_n40C_1v89 |

The band tables of these runs, ph0 to ph8 at 500 MHz:

| Corner | D(0,0) (ns) | D(7,63) (ns) | D(8,0) (ns) | D(15,63) (ns) | fine span, mode 0 | fine span, mode 1 |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.192 | 1.726 | 1.671 | 2.553 | 5.5 to 7.2% | 6.1 to 8.8% |
| ss_125C_1v71 | 1.588 | 2.288 | 2.205 | 3.346 | 5.4 to 6.9% | 6.1 to 8.7% |
| ff_n40C_1v89 | 0.895 | 1.281 | 1.261 | 1.919 | 6.1 to 7.5% | 7.0 to 9.4% |

The reach D(15,63)/D(0,0) is 2.14 at tt, 2.11 at ss and 2.14 at ff, against the 2.7 of the plan. The limit that holds it there is in the note on slow bands.

Bench time on this machine, with two other line runs and other workers' runs beside it (one process each), as the ngspice time the bench prints:

| Run | First cut | Before the 3% cut | This bench |
|---|---|---|---|
| tt_025C_1v80, nominal | 14.7 min | 8.8 min wall | 6.8 min |
| ss_125C_1v71, nominal | 13.5 min | 8.0 min wall | 6.2 min |
| ff_n40C_1v89, nominal | 21.1 min | 11.6 min wall | 9.1 min |
| one mismatch sample, tt | 3.1 to 3.4 min | 1.2 to 2.2 min | |

The same bench with only fine 0 and 63 in the range, before the lead cells and the cold start were added, took 4.4, 4.5 and 6.0 minutes at tt, ss and ff. The fine curve at fine 8, the cold start, the settling period before each reading and the three lead cells make up the rest, so a nominal corner is still about twice the plan's 4 CPU minutes and a sample about four times its 0.5.

## Earlier cuts

The first cut had only the vctrl-limited nfet latch for coupling. The two single-ended halves then drifted apart along the chain, so the rise and fall delays of a cell alternated by 10 to 25 ps from cell to cell and the fine span was 1 to 3%. A fixed pfet cross-coupled pair was added, which cut the alternation to a few ps.

A short, wide latch (3 um, L 0.6 um) gave enough fine span but made the heavy bands at ss_125C_1v71 and fine 63 collapse (cell delay above 800 ps, pulses lost), because a strong latch against slow edges regenerates too late. The latch now has a long gate (L 1.5 um) and a wide pass transistor, so its gate load carries much of the fine span.

Longer channels or narrower devices, tried to reach the 2.5 ns line delay at ff_n40C_1v89, made bands above about 350 ps a cell collapse at ss_125C_1v71 in the same way, even with vctrl limited to 1.05 V. The delay scale was set instead by a fixed MIM load on each output.

With the secondary pair as strong as the primary the mode step (band 7 to band 8) left a gap of about 17% at ss_125C_1v71. The secondary devices were cut to about half of the primary (pfet 1.4 um, nfet 0.7 um), which slowed the mode-0 bands and closed the step at ss. With the lead cells the step still left 8.9% at tt_025C_1v80 and a gap of 16.4% at ff_n40C_1v89. A further cut of 17% (pfet 1.15 um) overshot: band 7 at fine 0 came out 24 ps slower than band 8 at tt, so the delay no longer rose with the band, and band 0 at fine 0 slowed by 5%. A cut of 5% (pfet 1.33 um, nfet 0.665 um) left 9.75% at ff (runs signoff7_tt, signoff7_ss and signoff7_ff). A further 3% (pfet 1.29 um, nfet 0.645 um) gives the figures above: bands 7 and 8 now overlap by 27.3% at ff, 61.3% at tt and 70.1% at ss, band 8 still starts above band 7 at every corner, and D(0,0) at ss rose from 1.573 to 1.588 ns.

Three cuts aimed at the reach of the plan were dropped, because each lost the slow bands at ss_125C_1v71. Extra coarse load switched in mode 1 only (a MIM behind an nfet gated by mode, in series with each coarse switch) and a MIM on each latch gate for a larger fine span raised D(15,63) at ff to 2.34 ns, with spans of 8.1 to 13.0%, but bands 14 and 15 carried no edge at ss. Transmission-gate coarse switches with local inverters load both edges alike, but they made each MIM act about 2.5 times as strongly, so the mode-0 reach passed the mode step (1.48 against 1.43 at ff) unless the unit MIM went below the 1 um minimum, and the line lost band 7 and every mode-1 band past about 3.0 ns at ss. The lightest of the three (mode-1 load on bits 1 and 2 only, a quarter of their MIM, and a 1.5 um latch-gate MIM) reached 2.13 ns at ff, enough for one period at 500 MHz, and lost band 14 at ss in steady state. A stronger fixed pfet pair or an added fixed nfet pair moved the loss by about one band only. The figures and the cause are in the note on slow bands.

The first cut wrapped C1's secondary input from ph7 and had two lead cells. From a cold start in a slow mode-0 band the first pulses shrank and died, and once ph7 stopped toggling C1's secondary pair held the line dead. ph1 ran 15 to 27 ps slow, so the tap error was 15.2 ps at tt_025C_1v80 and 27.0 ps at ss_125C_1v71. The wrap also collapsed the mode-0 fine span at ff_n40C_1v89, where band 2's delay fell with the code. Five lead cells replaced the wrap, and the same tt run gives 2.1 ps of tap error with nominal devices.

## Open

The schematic still misses these rows with nominal devices (runs l1_tt_025C_1v80, l1_ss_125C_1v71 and l1_ff_n40C_1v89 above, and the cell bench runs cell8_tt_025C_1v80, cell8_ss_125C_1v71 and cell8_ff_n40C_1v89 at commit 7f28df7):

| Row | Best figure | Cause |
|---|---|---|
| lock_low at ff_n40C_1v89 | 519.21 MHz | the slowest band reaches 1.926 ns at 400 MHz against 2.5 ns, and the slow end cannot move while the line must carry edges in every band at ss (note on slow bands) |
| tap_error_corners at ff_n40C_1v89 | 86.1 ps | no band reaches one period at 500 MHz (band 15 at fine 63 gives 1.914 ns), so the residual counts |
| lead_error | 3.7, 9.8 and 5.2 ps at tt, ss and ff | the mode-1 bands (see the note on lead cells) |
| cell_rise_fall | 25.0 ps at tt, 20.8 ps at ss, 20.1 ps at ff | a cell's rise and fall delays differ against the 0.5 ps planned |

Attempts at lock_low, each recorded under Earlier cuts and in the note on slow bands:

| Attempt | D(15,63) at ff, 500 MHz | Result at ss_125C_1v71 |
|---|---|---|
| mode-1 coarse load behind nfet switches and 2 um latch-gate MIM | 2.34 ns | bands 14 and 15 carry no edge |
| transmission-gate coarse switches with mode-1 load | 2.80 ns | band 7 and bands 10 to 15 carry no edge |
| mode-1 load on bits 1 and 2 only and 1.5 um latch-gate MIM | 2.13 ns | bands 14 and 15 carry no edge |

These were run in a deck of the bench's circuit and schedule outside signoff, not through the line bench. The row stands as out of reach of this cell. The fine span is 5.4 to 9.4% against the 11 to 13% planned, and every MIM on the latch gates that widened it also moved the slow end at ss toward the loss of edges.

The cell's own phase-setting devices are not yet sized by Pelgrom's law. The mismatch run has been tried outside signoff on a few samples at tt_025C_1v80 with the sample headers that signoff writes (seeds 1 to 4 before the 5% cut of the secondary pair: 6.27, 8.01, 8.13 and 3.94 ps; seeds 1 to 4 after it: 6.31, 7.97, 8.17 and 3.99 ps), not on the 30 of the row. Through signoff with the committed cell (`signoff sim signoff/zebel.toml line -j 1 --corner tt_025C_1v80 --samples 4 --out build/line/l1mc_tt`, commit 7f28df7) four samples gave 9.99, 8.13, 7.45 and 11.78 ps, all locking in band 10, so the stretch target of 10 ps is missed by sample 4. Note that `--samples` runs every sample at once unless -j is given.
