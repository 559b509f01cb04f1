# Lead cells and the lead factor

C1's secondary input must lead its primary input by one cell delay at lock, as every other cell's does. The line meets that with five lead cells (L1 to L5) ahead of C1, in the line's mode and coarse code, rather than with a wrap of C1's secondary input from ph7. L1 and L2 take their secondary inputs from the line's input (ck, ckb), L3 to L5 and C1 to C8 from the cell two places earlier, and T1 from ph7. ph0 is the output of L5. Every phase node and every lead output drives one primary input, one secondary input and one tap buffer input (a dummy on the lead outputs).

## Lead factor

A cell's delay moves by a factor f for each ps that its secondary input leads its primary input beyond one cell delay. L1's secondary input has no lead, so L1 starts with a delay error e1, and because each cell's lead is the delay of the cell before it, the error of the k-th cell is f to the power k − 1 times e1. With n lead cells the error left at C1 against C5 is about |f|^(n+1) · Δ · (1 − f^4), where Δ is the missing lead of L1.

The cell bench measures f on the cell under test of a chain, whose secondary pair is fed from a copy of the cell two places earlier. The copy's control is offset by 0.15, 0, −0.15 and −0.3 V in steps of five periods, which moves the lead by about 11 ps, and the cell's delay is read against the lead on differential crossings (slope of a least-squares line).

| Corner | Setting | Lead moved (ps) | f, rising edge | f, falling edge |
|---|---|---|---|---|
| ss_125C_1v71, first-cut tap buffer and fixed load | 400 MHz, band 7, fine 63 | 275.1 to 286.1 | −0.436 | −0.425 |
| ss_125C_1v71 | 400 MHz, band 7, fine 63 | 261.5 to 272.8 | −0.443 | −0.413 |
| tt_025C_1v80 | 400 MHz, band 7, fine 63 | 194.4 to 203.0 | −0.436 | −0.365 |
| ff_n40C_1v89 | 400 MHz, band 7, fine 63 | 142.9 to 150.1 | −0.426 | −0.365 |
| ss_125C_1v71, secondary pair cut 5% | 400 MHz, band 7, fine 63 | 265.7 to 276.7 (rising) | −0.405 | −0.385 |
| tt_025C_1v80, secondary pair cut 5% | 400 MHz, band 7, fine 63 | 197.3 to 205.7 (rising) | −0.335 | −0.396 |
| ss_125C_1v71, secondary pair cut 8% | 400 MHz, band 7, fine 63 | 267.9 to 279.0 (rising) | −0.356 | −0.392 |
| tt_025C_1v80, secondary pair cut 8% | 400 MHz, band 7, fine 63 | 199.1 to 207.2 (rising) | −0.377 | −0.328 |
| ff_n40C_1v89, secondary pair cut 8% | 400 MHz, band 7, fine 63 | 146.4 to 152.4 (rising) | −0.314 | −0.362 |

These figures come from the schematic, in the lead transient of the cell bench (signoff sim, bench cell), with the string and follower setting vctrl. The first row was taken before the tap buffer inputs were resized and the fixed load cut to suit, and settled the choice below. The other rows are cell bench runs (output folders cell5_ss, cell5_tt and cell5_ff) with the secondary pair at pfet 1.4 um and nfet 0.7 um, before its 5% cut. The rows with the 5% cut are runs cell7_ss and cell7_tt, whose smaller secondary pair lowers the factor a little. The last three rows (cell8_ss_125C_1v71, cell8_tt_025C_1v80 and cell8_ff_n40C_1v89, commit 7f28df7) are the committed cell, with the pair cut by a further 3% (pfet 1.29 um, nfet 0.645 um).

## Choice

With f = −0.43 and Δ of one whole cell delay (about 280 ps in this band), this estimate puts the error at C1 against C5 at 21.5 ps with two lead cells, 9.3 with three, 4.0 with four and 1.7 with five. Five lead cells therefore meet the 2 ps rule even if L1 misses its whole lead. The three cells added beyond the first cut's two cost about 0.63 mW by the power budget's 0.21 mW a lead cell, which keeps the planned total at 7.6 mW against the 8 mW limit.

The wrap from ph7 would give no lead error at lock, but C1's delay then follows D − T away from lock. That collapsed the mode-0 fine span at ff_n40C_1v89 and could hold a cold line dead in a slow mode-0 band. With lead cells the delay per code no longer depends on the input frequency, and the line is a chain of cells with no loop.

## Lead error

The line bench prints the lead error (C1's delay against C5's) in every band at fine 0 and fine 63 at 500 MHz, and its worst as the row lead_error. With five lead cells and nominal devices (schematic, line bench runs signoff5_tt and signoff5_ss, before the 5% cut of the secondary pair) the mode-0 bands stay within 1.3 ps at ss_125C_1v71, where the factor was measured, and within 3.4 ps at tt_025C_1v80 (band 0 at fine 0). The mode-1 bands miss the rule: C1 runs 1.3 to 4.2 ps fast against C5 at tt and up to 10.6 ps fast at ss (band 15, fine 63). After the cut the worst figures are 3.7, 10.0 and 5.4 ps at tt, ss and ff (runs signoff7_tt, signoff7_ss and signoff7_ff), and after the further 3% cut 3.7, 9.8 and 5.2 ps (runs l1_tt_025C_1v80, l1_ss_125C_1v71 and l1_ff_n40C_1v89). No secondary input acts in mode 1, so the lead factor plays no part there, and the cause has not been found. A skew between ck and ckb from the splitter is not the cause. In a deck of the line bench's circuit and schedule run outside signoff (ss_125C_1v71, 500 MHz, schematic, committed cell), ck and ckb taken as exact complements of the kit buffer's output left C1 2.8 to 4.1 ps fast against C5 in bands 8, 11, 14 and 15, against 3.7 to 4.2 ps through the splitter in bands 8 and 11. A clock high time 30 ps longer or shorter moved the figure in bands 8 to 11 by at most 1.1 ps. The cause is still open. The row lead_error holds the line to the rule, and it is not met.

## Cell bench run time

The cell bench runs one lead transient (400 MHz, band 7, fine 63, 20 ps largest step) and 32 band transients (16 bands at fine 0 and 63, 500 MHz, 40 ps largest step), each from its own operating point in band 8. Each transient stops soon after its last reading. A band run ends at 15 ns, and the second x6 edge that it reads came at 14.21, 14.38 and 14.15 ns at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 (latest over the 32 runs). The lead run ends at 51 ns, and its last edge read came at 50.04, 49.54 and 49.45 ns. Only the ten vectors that the tables and the supply line read are saved. The time steps up to the new ends are those of the 16 ns and 55 ns runs, so the figures do not move.

| Run | Bench | Corner | CPU (s) | Wall (min) | Largest RSS (GB) | Time points |
|---|---|---|---|---|---|---|
| cell_pair_old_tt | 16 ns and 55 ns, commit 58d91cf | tt_025C_1v80 | 869 | 15.4 | 2.29 | 20126 |
| cell_pair_new_tt | 15 ns and 51 ns, commit f7e848f | tt_025C_1v80 | 775 | 13.8 | 1.29 | 18875 |
| cell_new_ss_125C_1v71 | 15 ns and 51 ns, commit f7e848f | ss_125C_1v71 | 697 | 13.5 | 1.29 | 18710 |
| cell_new_ff_n40C_1v89 | 15 ns and 51 ns, commit f7e848f | ff_n40C_1v89 | 885 | 16.5 | 1.29 | 19854 |

Each run is `signoff sim signoff/zebel.toml cell --corner CORNER --samples 0`, on the schematic. CPU is that of signoff, ngspice and the post script together. The two tt runs ran side by side, beside six to eight other ngspice processes on eight cores, and the ss and ff runs beside each other and five to eight other ngspice processes. CPU time on this shared machine moves with the load (the old deck took 727 s in run cell_base_tt and 869 s in run cell_pair_old_tt), so the time points (accepted points of every transient) give the cleaner comparison, 6.2% fewer at tt. Every figure of the two tt runs is equal as printed, among them cell_rise_fall_max_ps 6.23 ps, lead_factor −0.374, secondary_flips 0 and secondary_margin_v 0.555 V. At ss_125C_1v71 and ff_n40C_1v89 the new bench gives cell_rise_fall_max_ps 8.19 and 7.14 ps, lead_factor −0.375 and −0.338, secondary_flips 0 and secondary_margin_v 0.586 and 0.544 V. The old bench was not run at those corners.

### Cuts tried and dropped

One transient a fine code, with the bands in turn for 12 ns each from 3.6 ns, took 25% less CPU at tt (543 against 727 s in run cell_base_tt, not side by side, with a deck that was not committed). Every delay stayed within 0.4% and cell_rise_fall_max_ps moved from 6.23 to 6.39 ps, but secondary_margin_v went from 0.555 to 0.566 V. The held cell's deepest dip comes 0.78 ns after the switch from band 8 into a mode-0 band, deepest in band 7 at tt. In a chain the coarse nodes that the band before had switched in still hold their charge, so the dip is shallower. A run with one period back in band 8 ahead of each of bands 1 to 7 (commit 1b78d76, fine 0 only, stopped before fine 63) still left bands 3, 5, 6 and 7 at the running level of 0.607 V, against 0.556 to 0.597 V in their own runs, and moved single bands' rise minus fall by up to 1.1 ps (band 2), the scatter of a reading at 50 steps a period.

The lead factor depends on the step. With the lead run at 25 ps and 40 ps it read −0.387 and −0.428 against −0.374 at 20 ps (tt, decks outside signoff with the bench's circuit), so the lead run keeps 20 ps.

### Failures met

With the save list in place, the echo of the supply line after the second operating point failed with "&vlo: no such variable". The echo had read vlo from the second operating point, where it is the bias node vlo (the string's lower end), not the vctrl at fine 0 set after the first one, so the supply line printed 0.6915 V in place of 0.7023 V at tt. Only the post script's supply reading uses that line, and it takes vdd alone. vlo is now kept as a string as soon as it is read, and the line prints vctrl at fine 0.
