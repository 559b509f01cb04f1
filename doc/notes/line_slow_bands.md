# Slow bands at ss_125C_1v71

## Present cell

The committed cell is still the nfet-switch cell (v0 below). A bottom-plate candidate, vH2, switches its coarse MIMs at the bottom plate, as described under "Bottom-plate cell under the live rule", with the changes given under "Cost, mode-0 loss and reach of the bottom-plate cell". Each mode-1 set hangs from its coarse bit's bottom plate through one mode switch, a 2.0 um latch pair is switched in by mode, the primary pfet is 5.6 um wide and the secondary nfet 0.6 um long. From the schematic with nominal devices, D(0,0) at ss_125C_1v71 and 560 MHz is 1.693 ns and D(15,63) at ff_n40C_1v89 and 400 MHz is 1.981 ns, against the 2.63 ns of the plan. Mode-0 settings from about 1.31 T die at ss_125C_1v71 and 560 MHz with 48% input duty, so the live rule is not met there. vH2 was not committed, because a line bench that takes vctrl from the string and follower and locks on the phase detector gave it 28.49 ps of tap error at tt_025C_1v80 with nominal devices (band 8, the decision turning between fine 61 and 62 at 200 steps a period, lead error 10.9 ps, run pre_line_tt), and because it reaches no period at ff_n40C_1v89 and 500 MHz, so the loop still cannot lock there. The sections after it keep the records of the earlier cells.

## Settling limit under the earlier rule

The delay line reaches its slow end with load on each cell output, so a slow cell is also a cell with slow edges. At ss_125C_1v71 and 500 MHz a cell's output must settle within the 1 ns half period. Once a cell's delay passes about 410 ps (3.3 ns from ph0 to ph8), the output no longer settles before the next edge arrives, a small duty error at the line's input grows from cell to cell, and the narrower pulses lose amplitude and die within a few cells. The line then carries no edge past the cell where they die, and the line bench fails on the swallowed edge.

## Limit found

The variants below were run in a deck of their own (not committed) that holds the line bench's circuit, with the kit clock buffer, the splitter and vctrl set by a source at the corner's fine 0 and fine 63 levels. It has the bench's schedule (start in band 8, five periods a band, read on the edge that the second ck edge after the switch sends down the line) and reads ph0 to ph8 through ph4 by ngspice measures. Schematic, nominal devices, 500 MHz, fine 63. Every cut was made from the cell at commit ab60f00, before the secondary pair's 3% cut, and the committed cell's checks below are at commit 7f28df7.

| Variant | Last band read at ss_125C_1v71 | ph0 to ph8 there (ns) | D(15,63) at ff_n40C_1v89 (ns) |
|---|---|---|---|
| cell as committed before these cuts | 15 | 3.35 | 1.92 |
| mode-1 load (nfet switch in series, 0.7 of each coarse MIM) and 2 by 2 um MIM on each latch gate | 9 (10 to 13 not run, 14 lost) | 2.67 | 2.34 |
| transmission-gate coarse switches, main and mode-1 load (main MIM cut to 0.55 of its area, mode-1 MIM 0.48) | 6 (band 7 lost), and 9 in mode 1 | 2.75, 2.96 | 2.80 |
| the same without the latch-gate MIM | 6 (band 7 lost), and 10 in mode 1 | 2.62, 3.31 | not run |
| mode-1 load on bits 1 and 2 only (a quarter of their MIM), 1.5 by 1.5 um latch-gate MIM | 13 | 3.30 | 2.13 |
| the same, fixed pfet pair 4.0 um | 13 | 3.42 | not run |
| the same, with a fixed nfet cross-coupled pair of 1.0 um | 12 | 3.65 | not run |

Held in band 14 for 20 periods, the mode-1 load on bits 1 and 2 lost its edges after about four periods (ph4's swing shrank to about 1 V, then ph8 stopped), so the loss is not only a disturbance of the band switch. With the clock's high time 30 ps longer or shorter (1.5% of duty) the same cell lost its edges one or two bands earlier. The committed cell held band 15 at fine 63 for 20 periods at 3.36 ns, also when it reached band 15 from band 12 in two jumps. With the clock's high time 30 ps longer it lost band 15, and with it 30 ps shorter it lost band 14 and 15. At 560 MHz it held band 7 at fine 0 with either change, but the delay there moved from 2.11 to 2.27 ns between the two. The loop bench's band scan (no edge in band 15 at fine 63 at 500 MHz) and the model bench's scan (no edge in band 7 at fine 0 at 560 MHz) both run the clock through the duty-cycle corrector, so a residual duty error of that size at the line's input is enough to explain them.

The fixed nfet pair moved the limit to 3.65 ns, but it slowed every band by about 13% (band 0 at fine 63 from 1.71 to 1.93 ns), so the limit stayed near 1.9 to 2.0 times the band-0 delay at fine 63 in every variant. A stronger pfet pair gave about the same.

## What it means for the range

ss_125C_1v71 runs 1.73 to 1.77 times slower than ff_n40C_1v89 in every band. With the slow end held at about 3.3 ns at ss, the slow end at ff is about 1.9 ns. The line needs 2.5 ns at ff to lock at 400 MHz (2.63 ns with the 5% margin of the plan) and 2.0 ns to reach one period at 500 MHz, so neither can be met with this cell while every band carries edges at ss. More load, a larger fine span from the latch gate and transmission-gate switches all raised the ff slow end, as the table shows, and each lost the slow bands at ss.

## Fix

Not fixed. The extra mode-1 load and the latch-gate MIM were dropped, and the slow end was left where it was. Reaching 2.63 ns at ff needs a cell whose slow bands keep edges that settle within a half period at ss (about 540 ps of delay against 1 ns), for example a cell of two inverting stages, or a slow end set by a starved current ahead of a restoring stage. That is a change of the cell's architecture and is open.

## Rise and fall balance and the slow end

The two outputs of a cell do not cross mid-rail together. The falling output crosses first and the rising one follows by a skew s, so each output is high for half a period less s. In a settled line the single-ended rise and fall delays of a cell agree within 1 ps (the high time of ph1 to ph8 changes by less than 1 ps a cell at tt_025C_1v80 in every band at fine 63), so it is s, not a difference between single-ended delays, that narrows the pulses. s is read on ph8 and ph8b as half the period less the mean of their high times.

The cell bench's cell_rise_fall is the single-ended rise minus fall of x6, timed from p5. In the bench's chain of nine cells the duty has not settled at x5, and x6 lengthens the high time of p (839 ps at p5 against 864 ps at p6 in band 15 at fine 63, tt), so the bench reads one cell's share of that settling (−24.9 ps there, −5.5 to −8 ps in mode 0) rather than a difference that builds up along the line. In the line the same band settles at 851 to 859 ps on ph0 to ph8. A change that cut s by a third (primary pfet 5.0 um) moved the bench's worst figure only from −24.9 to −21.1 ps.

The cell bench now reads a settled chain. Four more cells stand ahead of the chain, so the cell under test is the tenth from the splitter, and every true output of the chain carries the line's tap load (a tap buffer with 30 fF and its four auxiliary loads), with none on the complements, as in the line. The run lasts 16 ns and the delay is read on the edges after 10 ns. At tt_025C_1v80 (runs cell_d10_tt, cell_L10_tt and cell_L14_tt, schematic, nominal devices) the worst figure went from 24.87 ps (the nine-cell chain, clean-clone CI run of commit 6471385) to 19.35 ps with the four cells added and 7.38 ps with the tap loads. A copy with eight cells ahead (fourteenth cell) read 5.08 ps. Between the tenth and the fourteenth cell the mode-1 bands moved by 0.9 ps in the mean (−4.6 against −3.7 ps), and single bands by up to 3 ps, which is the scatter of a reading at 50 steps a period. The mode-0 bands read within ±3 ps of zero, the mode-1 bands −1 to −7 ps (rise faster than fall). A figure near the 0.5 ps of the row would need 200 steps a period, which the bench does not take, since the row is missed by a wide margin.

### How it was run

These figures come from decks outside the project, on the schematic with nominal devices, not from the project's benches. The cell and line netlists are those of commit bb8325a with the cell changed as listed. The model sections of each corner were taken from `signoff sim signoff/zebel.toml cell --corner tt_025C_1v80 --samples 0 --out build/explore/cell_tt` and from the bias bench run the same way at ss_125C_1v71 and ff_n40C_1v89. The line deck holds the line bench's circuit (kit clock buffer, splitter, the line and its tap loads) with vctrl held by a source at the levels that the corner's bias, string and follower give at DC for fine 0 and 63 (0.702 and 1.251 V at tt, 0.709 and 1.223 V at ss, 0.716 and 1.302 V at ff). It has the bench's schedule (start in band 8, five periods a band, read on the edge that the second ck edge after the switch sends down the line, a step of a period or more counted as lost), 50 steps a period, trap and KLU. With the committed cell it gives D(15,63) of 2.553 ns at tt and 3.348 ns at ss, against 2.553 and 3.346 ns from the line bench. The tt runs cover bands 0, 7, 8 and 15, and the ss runs bands 8 to 15 in turn, so a lost band ends the reading. The cell bench figures come from the bench's own deck cut to bands 0, 7, 8 and 15.

### Where the skew comes from

Skew s and ph0 to ph8 delay at tt_025C_1v80, 500 MHz, fine 63 unless stated:

| Variant | s, band 0 (ps) | s, band 7 (ps) | s, band 8 (ps) | s, band 15 (ps) | D(0) (ns) | D(15) (ns) |
|---|---|---|---|---|---|---|
| committed cell | 59 | 120 | 80 | 156 | 1.278 | 2.553 |
| committed cell, fine 0 | 51 | 109 | 65 | 144 | 1.192 | 2.407 |
| pfet latch mirroring the nfet latch (4.0/1.5 um, pass pfet gated by an ideal complement of vctrl) | 59 | 118 | 78 | 153 | 1.337 | 2.648 |
| primary nfet 1.5 um | 59 | 120 | 72 | 156 | 1.340 | 2.843 |
| primary pfet 4.0 um | 52 | 103 | 58 | 125 | 1.210 | 2.277 |
| primary pfet 5.0 um | 44 | 90 | 46 | 106 | 1.162 | 2.098 |
| primary pfet 8.0 um | 34 | 69 | 28 | 72 | 1.087 | 1.810 |
| fixed pfet pair 3.5 um | 62 | 119 | 82 | 156 | 1.315 | 2.589 |
| secondary pfet 1.8 um, nfet 0.45 um | 46 | 100 | 80 | 156 | 1.240 | 2.553 |
| complementary coarse switches | 59 | 91 | 79 | 112 | 1.305 | 3.151 |
| the same, coarse MIM at 0.45 of its area | 59 | 79 | 79 | 100 | 1.305 | 2.667 |
| balanced: the last with primary pfet 5.0 um and secondary 1.8 and 0.45 um | 33 | 42 | 47 | 58 | 1.178 | 2.210 |

The skew has two parts. The part present in band 0 and band 8 is set by the primary pull-up. Widening the primary pfet cut it, while a stronger fixed pfet pair and the mirrored pfet latch left it within 3 ps, and a weaker primary nfet changed only band 8 (by 8 ps). The latch adds 8 to 15 ps between fine 0 and fine 63. The secondary pair acts only in mode 0, where a relatively stronger secondary pfet takes 13 to 20 ps off.

The part that grows with the band comes from the nfet-only coarse switches (s rises from 59 ps in band 0 to 120 ps in band 7). An nfet switch passes a high level only to about vdd less its threshold, so on a rising edge the output charges the MIM from near ground through the mid-rail crossing, while on a falling edge the MIM is only drawn on below about 1.1 V. Complementary switches (a pfet of twice the nfet's width beside each nfet, with local inverters on c0 to c2) removed most of this part, but each MIM then acted about 1.7 times as strongly, and keeping the band table needed the coarse MIMs cut to 0.45 of their area. The unit MIM is then 0.94 um on a side, under the 1 um minimum.

No variant tried brings s within a few ps. The balanced variant leaves 33 to 58 ps at tt and about 40 ps, flat over bands 8 to 15, at ss. It also runs faster (D(15,63) at tt 2.210 ns against 2.553) and its fine span in band 0 at tt falls from 7.2 to 6.0% (1.111 to 1.178 ns).

### Slow end

Last band read at ss_125C_1v71 (500 MHz, fine 63, bands 8 to 15 in turn) and the reach at ff_n40C_1v89 (400 MHz, fine 63):

| Variant | Last band read at ss | ph0 to ph8 there (ns) | ph0 to ph8 at ff, 400 MHz (ns) |
|---|---|---|---|
| committed cell | 15 | 3.348 | 1.919 in band 15 (line bench at 500 MHz, run l1_ff_n40C_1v89) |
| committed cell, coarse MIM at 1.3 of its area | 14 (15 lost) | 3.428 | 1.952 in band 14, 2.044 in band 15 |
| complementary switches, coarse MIM at 0.45 | 14 (15 lost) | 3.432 | 1.893 in band 14, 1.977 in band 15 |
| balanced | 15 | 2.954 | 1.648 in band 15 |
| balanced with the committed coarse MIM | 14 (15 lost) | 3.320 | 1.820 in band 14, 1.927 in band 15 |
| committed cell with the mode-1 load of the line notes (0.7 of each coarse MIM's area behind an nfet gated by mode, 2 by 2 um latch-gate MIM) | 11 (12 lost) | 3.056 | 2.333 in band 15 |
| the same on the cell with primary pfet 5.0 um | 15 | 3.072 | not run |
| the same with the mode-1 MIM at 1.4 of the coarse MIM | 13 (14 lost) | 2.865 | 1.817 in band 13, 2.080 in band 15 |
| the same with the mode-1 MIM at 2.0 of the coarse MIM | 13 (14 lost) | 2.875 | not run |
| balanced with the mode-1 load at 1.4 | 11 (12 lost) | 2.777 | 1.911 in band 13, 2.197 in band 15 |

The slow end does not move with the balance. The balanced cell with the committed coarse MIM read its last band at 3.32 ns with a skew of about 40 ps, close to the 3.35 ns that the committed cell holds in band 15 with 80 to 190 ps. In band 14 its pulses narrowed by 21 ps a cell (ph8 high for 762 ps against 932 ps at ph0), which is the settling loss described at the top of this note, not a skew built up along the line. The committed cell with its coarse MIM raised to 1.3 times its area read band 14 at 3.43 ns with a skew of 180 ps and lost band 15, as the complementary switches did with 83 ps. Of the cells without a latch-gate MIM, each that lost a band read its last one at 3.32 to 3.43 ns, and each cell with the mode-1 load and its latch-gate MIM that lost a band read its last one at 2.78 to 3.06 ns, whatever its skew. No variant reaches 2.63 ns at ff_n40C_1v89 and 400 MHz while every band carries edges at ss. The best figure among the cells that keep every band is 1.919 ns (committed cell, band 15), and the highest ff figure of all, 2.333 ns, belongs to a cell that loses band 12 at ss. With the balanced cell the mode-1 load of the line notes loses band 12, as it does with the committed cell.

None of these variants is worth building for the range. The complementary coarse switches remove the band-dependent skew and keep the slow end (band 14 at 3.43 ns at ss), but they need a unit MIM under the minimum and add no reach at ff. The reach still needs the change of architecture named under Fix. The cell bench's cell_rise_fall reads the settling of its own chain rather than the skew that the line carries, so the row follows neither the skew nor the pulse loss closely.

## Bottom-plate cell under the live rule

The review of the corners work replaced the rule that every band must carry edges at ss_125C_1v71 and 500 MHz with the live rule of the plan: every setting up to 1.4 T at the frequency in use must carry full-swing edges for 20 periods with a ±2% duty error at the line's input, and slower settings may be dead. Under that rule a new cell was built and run (commit 5c2f573, notes of commit 083e514), and a second round of 14 variants was run on it (commit 211b395). The committed cell then stayed the nfet-switch cell of commit 7f28df7, for the reason given at the end of this section. Every figure in this section is from the schematic with nominal devices unless it names a mismatch sample.

The bottom-plate cell drives the top plate of each coarse MIM from the output and switches the bottom plate to vssa with an nfet, so both edges see the same load. The coarse units are 1 by 1 um MIMs, one, two and four of them for c0 to c2. Mode 1 adds a second binary set of 1.1 um units behind stacked nfets (coarse bit and mode) and a mode load of five units at every code, because with bottom-plate switches the coarse step follows the MIM corner while the mode step does not. The secondary pair was cut to 0.6 and 0.42 um, the primary inverters widened to 3.6 and 2.4 um, the latch to 3.6 um, and the fixed MIM removed. An opened bottom plate dips below ground and takes 10 to 20 periods to settle, so a reading soon after a move from mode 1 to mode 0 reads about 10 ps long at ss.

| Figure | Previous cell | Bottom-plate cell |
|---|---|---|
| D(0,0) at ss_125C_1v71, 560 MHz (at most 1.70 ns) | 1.583 ns | 1.667 ns |
| D(15,63) at ff_n40C_1v89, 400 MHz (at least 2.63 ns) | 1.919 ns | 2.075 ns (lock_low 482 MHz) |
| least band overlap, tt / ss / ff | 27.1 / 24.2 / 27.9% | 26.4 / 13.0 / 34.9% |
| skew s at tt, 500 MHz, fine 63, mode 0 / mode 1 | 59 to 120 / 79 to 158 ps | 76 to 91 / 89 to 115 ps |
| duty added from ck to tap8 at tt, start band / lock band | −1.7 / −3.6% | −1.8 / −3.4% |
| settings up to 1.4 T live | not judged | tt and ff at 400, 500 and 560 MHz; at ss mode-0 settings die from 1.32 T (560 MHz) and 1.39 T (500 MHz) at 48% input duty |
| start from rest at 40% and 60% through the corrector | not judged | live at every corner and frequency |

The loop bench locked at ff_n40C_1v89 on this cell (run LF of the loop notes: band 15, static phase error 0.71 ps, settling 342.9 ns, model 6.7% from the settling run, 55 CPU minutes), where the previous cell reaches no period at 500 MHz. The reach at 400 MHz stays short. A larger coarse step pushes the overlap at ss below 10%, because the fine span stays near 6 to 9% in the slow bands. The best variant of the second round (vR: mode-1 units of 1.7 by 1.1 um and the string ends moved to 29 units above vhi and 57 below vlo, so that fine 63 sits at 1.35, 1.32 and 1.41 V) reached 2.338 ns at ff with fine spans of 8.1 to 16.3% and 14.5% least overlap at ss, but the line bench gave it 100.1 ps of tap error at tt, where its lock search settled in band 5 at a delay above that band's own top, for a cause not found. Variant v5 of the first round reached 2.667 ns and broke the band order at tt.

A line bench that follows the plan (vctrl through zebel_dac and zebel_sf in every transient with the code through kit inverters, pd0 and pd8 on the BBPD and the lock point where its decision turns, dead settings recorded, 20-period holds at 48% and 52% duty, the start setting from rest through the corrector, the fine curve at codes 0 to 16 and every eighth above) was built with this cell (commit 224d27f). On the previous cell it took about 54 CPU minutes a corner and 4 to 5 a mismatch sample. On the bottom-plate cell a sample's lock deck took 1,058 CPU s with its walk at T/200 (first clean-clone run of commit 26f6a2f, stopped), so the 30 samples of tap_error alone came to about 500 CPU minutes. The clean-clone run of commit 1f5752f, with a sample's walk at T/50, was stopped after 25 minutes, because at its rate it would have ended near CI's limit of 120 minutes. Its nominal lock decks gave tap errors of 3.96 ps at tt (band 8) and 4.37 ps at ff (band 15), and 74.5 ps at ss, where the detector's decision turned in band 1 with ph8 74 ps early, for a cause not found. Its first six samples at tt gave 15.12, 9.48, 16.75, 24.44, 12.81 and 6.34 ps, so sample 4 misses the 20 ps of tap_error.

The bottom-plate cell and the bench were therefore not committed. The bench's cost on this cell, the tap error of its mismatch samples, the loss at ss inside 1.4 T and the reach at ff are open.

## Cost, mode-0 loss and reach of the bottom-plate cell

Every figure in this section is from the schematic with nominal devices, in the deck described under "How these were run" below. Runs are named by their folder under build/ (not committed). The cell of commit 5c2f573 is called vF and the committed nfet-switch cell v0.

### Simulation cost

The bottom-plate cell costs more because it holds more devices, not because its opened plates need more time points. On the same decks vF and v0 take the same number of time points and Newton iterations, with no more rejected points, and the difference lies in the time spent loading the device equations:

| Deck | Simulated time | Cell | Time points | Rejected | Newton iterations | Transient CPU | CPU a simulated ns |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80, 500 MHz, scan of 33 settings, T/50 (tt500) | 343.6 ns | v0 | 11,021 | 116 | 55,545 | 136.3 s | 0.40 s |
| | | vF | 10,990 | 106 | 55,173 | 204.9 s | 0.60 s |
| tt_025C_1v80, 500 MHz, bands 15, 0, 5 and 12 with mode changes, T/200 (t200) | 83.6 ns | v0 | 8,896 | 0 | 34,868 | 89.4 s | 1.07 s |
| | | vF | 8,896 | 0 | 34,348 | 144.7 s | 1.73 s |
| ss_125C_1v71, 560 MHz, three 20-period holds, T/50 (live_ss560_48) | 110.4 ns | v0 | 3,970 | 0 | 18,275 | 41.7 s | 0.38 s |
| | | vF | 3,970 | 0 | 17,827 | 62.8 s | 0.57 s |

vF has 48 MOSFETs and 38 MIMs a cell against 34 and 8, and 14 more nodes. An opened plate dips below ground until its switch clamps it, but in these decks that added no rejected points, also across moves between modes at T/200. The cure is therefore a smaller cell. vH2 hangs each mode-1 set from its coarse bit's bottom plate through one mode switch instead of a stacked pair, which removes six MOSFETs and six nodes a cell (42 and then 46 with the mode-1 latch, against 48). Run side by side with v0 on the tt500 deck, that cell (vH) took 190.9 against 149.5 CPU s, 1.28 times, where vF took 1.50 times. A weak device holding each opened plate at a defined level would add devices and so cost more. The line bench's decks with mismatch samples were not rerun on these cells.

### Mode-0 loss at ss_125C_1v71

The loss is a pulse that narrows from cell to cell. v0 held band 7 at fine 13 at 48% input duty and 560 MHz (run v0/runs/live_ss560_48) for two periods, and then the high time of the true outputs fell along the line while that of the complements grew:

| Node | ck | l4p | ph0 | ph2 | ph4 | ph6 | ph8 |
|---|---|---|---|---|---|---|---|
| high time, true output (ps) | 852 | 710 | 697 | 663 | 611 | 502 | no edge |
| high time, complement (ps) | | 841 | 853 | 884 | 936 | 1,037 | |
| highest level (V) | 1.73 | 1.66 | 1.67 | 1.65 | 1.62 | 1.51 | 0.59 |

Half the difference of the two high times grows from 41 ps at ck to 78 ps at ph0, then by a factor of 1.4 to 1.65 every two cells. A slow cell's output has not settled when the next edge arrives, so the edge that ends a short pulse starts closer to mid-rail and crosses sooner, and the short pulse gets shorter. The skew s shortens both high times by the same amount and so brings the true output closer to the point where it no longer settles. vF loses its edges the same way, a few periods after the move from band 8.

The threshold was found by stepping a variant through slower settings at 560 MHz and 48% duty, 12 periods each (runs VARIANT/runs/sw*_ss560_48, and sw_ss620_48 at 620 MHz):

| Variant | Change from vF | D(0,0) at 48% (ns) | Last live | First dead |
|---|---|---|---|---|
| vF, mode 0 | | 1.667 at 50% | 1.32 T (band 4, fine 0, 620 MHz) | band 4 at fine 32 (620 MHz), every setting of band 7 (from 1.36 T) at 560 MHz |
| vF, mode 1 | | | 1.53 T (band 9, fine 21) | 1.63 T (band 9, fine 42), while band 10 at fine 0 is live at 1.64 T |
| vF_nofl | mode-1 sets and mode load removed | | 1.29 T (620 MHz) | 1.34 T (620 MHz) |
| vF_p50 | primary pfet 5.0 um | | 1.32 T | 1.35 T |
| vF_q40 | fixed pfet pair 4.0 um | 1.774 | 1.39 T (band 6, fine 0) | 1.38 T (band 5, fine 32) |
| vF_secp | secondary pfet 0.42 by 0.6 um | 1.800 | 1.43 T (band 6, fine 0) | 1.44 T (band 5, fine 32) |
| vF_secn | secondary nfet 0.6 um long | 1.767 | 1.41 T (band 6, fine 0) | 1.41 T (band 5, fine 32) |
| vF_secw | both secondary devices 0.6 um long | 1.907 | 1.41 T | 1.51 T |
| vF_np | vF_p50 and vF_secn | 1.643 | 1.38 T (band 7, fine 32, swing 1.54 V) | not reached |
| vF_np4 | vF_np with the secondary nfet 1.0 um long | 1.700 | 1.37 T | 1.43 T |
| vF_np2 | primary pfet 6.0 um and vF_secn | 1.593 | 1.36 T (band 7, fine 63, the top of mode 0) | not reached |

The floating plates are not the cause, since the cell without them died at the same fraction of the period. Three things pull the threshold in. The secondary pair is the largest, because mode 0 dies near 1.32 T and mode 1, which differs mainly by the secondary pair, near 1.6 T, and because weakening the pair moved the threshold to 1.41 to 1.51 T. Its nfet starts the falling output early and adds to s. The latch is the second: at equal delay a setting at a higher fine code dies first (band 5 at fine 32 against band 6 at fine 0). The skew is the third: a primary pfet of 5.0 um cut s in band 7 from about 75 to 50 ps, and 35 to 46 ps with the long secondary nfet. Each cure that weakens the secondary pair also slows band 0, so it has to be paid back by a stronger primary to keep D(0,0) under 1.70 ns.

vH2 keeps the long secondary nfet and the wider pfet, but its latch is 4.6 um wide to hold the fine span, and at 48% and 560 MHz it loses band 6 and band 7 at fine 63 (about 1.31 and 1.36 T), while band 7 at fine 32 (1.31 T) is live (runs vH2/runs/app_ss560_48, entered from band 6 at fine 0, and vH2/runs/live_ss560_48, entered from band 8). None of these moves the threshold to 1.4 T with D(0,0) inside its limit and the fine span kept. The settling loss is a property of an output whose delay is set by its slew, and the secondary inputs of the hybrid cell add to it. Holding every setting up to 1.4 T at ss and 560 MHz with ±2% duty needs a restoring stage in the cell (the two-stage cell or starved stage with a restoring inverter named under "Fix"), or a mode-0 range that ends below about 1.3 T at ss and 560 MHz.

### Variants

Each variant starts from vF. "Chain" means each mode-1 set hangs from its coarse bit's bottom plate through one mode switch, with the coarse switches of the width given. Overlap is the least between adjacent bands, at tt_025C_1v80 and 500 MHz, ss_125C_1v71 and 400 MHz and ff_n40C_1v89 and 400 MHz. Fine span and s are at tt_025C_1v80 and 500 MHz, s at fine 63. CPU is the transient CPU a simulated ns of the tt500 scan, which shifts by up to about 15% with the load of the machine, so only the pairs run side by side (v0 with vF, v0 with vH) compare closely.

| Variant | Change | D(0,0), ss, 560 MHz (ns) | D(15,63), ff, 400 MHz (ns) | Least overlap tt / ss / ff | Fine span at tt | Live at ss (holds) | s at tt (ps) | CPU (s/ns) | Runs |
|---|---|---|---|---|---|---|---|---|---|
| v0 | committed nfet-switch cell | 1.583 | 1.919 | 27.1 / 24.2 / 27.9% | 5.5 to 9.0% | band 7 at fine 13 and band 6 at fine 52 dead at 48%, 560 MHz | 61 to 157 | 0.40, 0.44 | v0/runs, v0b/runs |
| vF | bottom-plate cell of commit 5c2f573 | 1.667 | 2.075 | 26.4 / 13.0 / 34.9% | 6.8 to 11.1% | mode 0 dead from 1.32 T at 560 MHz and 1.39 T at 500 MHz | 76 to 115 | 0.60 | vF/runs |
| vG1 | chain, coarse switches twice as wide, primary pfet 6.0 um, secondary nfet 0.6 um long | | | gap between bands 7 and 8 | 6.0 to 8.6% | | 49 to 65 | 0.50 | vG1/runs |
| vG2a | chain with coarse and mode switches at one width a unit, primary pfet 5.0 um, secondary nfet 0.6 um long | | | gap between bands 7 and 8 | 6.4 to 9.7% | | 54 to 80 | | vG2a/runs |
| vG2b | vG2a with latch 4.6 um | | | 6.1% at tt | 7.4 to 11.4% | | 57 to 83 | | vG2b/runs |
| vG3 | vG2b with coarse unit 1.14 by 1.14 um, mode-1 unit 1.0 by 1.0 um, six mode-load units of 1.04 um | 1.662 at 400 MHz | 1.926 | 20.6 / 20.2 / 20.5% | 7.1 to 11.4% | | 57 to 86 | | vG3/runs |
| vG4a | vG3 with a 3.0 um latch pair switched in by mode | 1.729 at 400 MHz | | not run / 35.2% / not run | | | | | vG4a/runs |
| vG4b | vG4a with mode-1 unit 1.3 by 1.0 um | 1.731 at 400 MHz | 2.111 | not run / 26.7 / 41.1% | | | | | vG4b/runs |
| vG5a | vG4b with primary pfet 5.6 um | 1.708 | | | | | | | vG5a/runs |
| vG5b | vG5a with the mode-1 latch 2.4 um | 1.693 | 1.989 | 38.7 / 22.3 / 41.0% | 8.1 to 13.1% | 400 and 500 MHz live, 560 MHz: band 7 at fine 63 dead at 48% and 52%, band 6 at fine 63 dead at 48% | 56 to 83 | | vG5b/runs |
| vG6 | vG5b with coarse unit 1.4 by 1.4 um, mode-1 unit 1.0 by 1.0 um, ten mode-load units | | | 4.1% at tt | 6.4 to 12.9% | | 57 to 94 | | vG6/runs |
| vH | vG5b with the latch junctions and the wire load of the mode-1 latch's source added | 1.703 | 1.995 | 38.1 / 22.3 / 40.1% | 8.1 to 13.0% | | | 0.56 | vH/runs |
| vH2 (candidate, not committed) | vH with the mode-1 latch 2.0 um | 1.693 | 1.981 | 36.5 / 20.7 / 37.9% | 7.8 to 12.7% | 400 and 500 MHz live to 1.40 and 1.42 T at 48% and 52%; 560 MHz: band 7 at fine 63 dead at 48% and 52%, band 6 at fine 63 dead at 48%; start from rest live at 40% and 60% | 55 to 83 | 0.51 | vH2/runs |
| vH2_nolc | vH2 without the mode-1 latch (its effect on mode 0 only) | | | | | 560 MHz at 48%: band 6 at fine 63 (1.30 T) and band 7 at fine 32 live, band 7 at fine 63 (1.38 T) dead | | | vH2_nolc/runs |
| vH3 | vH2 with latch 3.6 um and mode-1 latch 3.0 um | 1.693 | | | | 560 MHz at 48%: band 6 and band 7 at fine 63 dead, as vH2 | | | vH3/runs |

The holds of vH2 keep, at each frequency at ss, the slowest setting near 1.4 T in mode 1 and the top of mode 0 for 20 periods at 48% and 52% (runs vH2/runs/live_ssFREQ_DUTY, entered from band 8), and band 0 at fine 0 started from rest through zebel_dcc at trim 64 with 40% and 60% at its input (runs vH2/runs/rest_ss560_40 and rest_ss560_60). At 560 MHz and 48% the same holds were run at tt_025C_1v80 (band 13 at fine 45, 1.38 T, band 12 and bands 6 and 7 at fine 63) and at ff_n40C_1v89 (bands 14, 15, 6 and 7 at fine 63, up to 1.10 T), all live (runs live_tt560_48 and live_ff560_48). The other holds and starts at tt and ff were not rerun on vH2.

vH3 gave the same mode-0 delays as vH2 within 2 ps, because the latch gate node carries 6.6 um of 1.5 um long gate in both. In mode 0 the added latch's source is open, but its gate still loads the outputs through the clamp, and that load, switched by vctrl, carries most of the mode-0 fine span at ss (band 0 spans 9.0% in both, although the main latch is 22% narrower in vH3). Without the mode-1 latch's gate on that node, mode 0 at ss and 560 MHz lives to band 6 at fine 63 (1.30 T) and dies at band 7 at fine 63 (1.38 T), so a mode-1 latch with a gate node of its own, clamped only in mode 1, would move the mode-0 loss out by about 0.04 T, still short of 1.4 T.

Against v0, vH2 meets the rule on coarse switches, reaches further at ff, halves the growth of s over the bands and keeps the overlaps above 20% at every corner. Against vF it costs about 15% less CPU (vH against v0 side by side, 1.28 times, where vF took 1.50 times), its s is 20 to 30 ps smaller and its least overlap at ss rises from 13.0 to 20.7%, but it reaches less at ff (1.981 against 2.075 ns) and it still loses mode-0 settings at ss and 560 MHz.

### Reach at ff_n40C_1v89

D(15,63) of 2.63 ns at ff_n40C_1v89 and 400 MHz is not reached. The best figure of a cell that keeps D(0,0) at ss under 1.70 ns, every band above the one before and every overlap at or above 10% is still vF's 2.075 ns (13.0% at ss), and that of this round is vH2's 1.981 ns. vG4b reached 2.111 ns, but its band 0 at ss took 1.731 ns already at 400 MHz. Three limits hold the reach.

1. The mode-1 step is bounded by the overlap of bands 11 and 12 at ss. A coarse step is about 1.4 times larger at ss than at ff relative to the band's delay, while the fine span of the slow bands at ss is only 7 to 10%. The latch switched in by mode widens that span by about 2 points, but it shares the latch gate node, so its gate loads the outputs through the clamp in mode 0 as well and slows band 0 (vG3 to vG4a, 1.662 to 1.729 ns at ss and 400 MHz for 3.0 um).
2. The mode-0 step has room in the overlap (36.5% at tt), but a longer mode-0 range puts more settings between 1.3 and 1.4 T at ss and 560 MHz, where mode 0 dies. vG6 raised D(15,63) at tt from 2.78 to 3.12 ns that way and was not continued for that reason, with its band 8 also starting too high.
3. Every change that widens the fine span or weakens the secondary pair slows band 0 at ss, and buying that back with a wider primary narrows the fine span again.

With v3, v5 and vR of the earlier round and vG4b and vG6 here, lock_low at ff_n40C_1v89 is out of reach of this cell while mode 0 must stay live to 1.4 T. Both need the restoring stage named under "Fix".

### Fine curve of vH2

At 500 MHz the delay rises with the code from about code 6 to 63 in band 0 at ss_125C_1v71, band 8 at tt_025C_1v80 and band 15 at ff_n40C_1v89 (runs vH2/runs/fine_ss_b0, fine_tt_b8 and fine_ff_b15, codes 0 to 16 and every eighth above). Below code 6 it is flat. In band 15 at ff, where no plate is open, codes 0 to 4 lie within 0.7 ps of each other and code 1 reads 0.7 ps below code 0. In band 0 at ss and band 8 at tt, held at code 0 for 32 periods from the start and then stepped through codes 1 to 8 for four periods each (runs settle_ss_b0 and settle_tt_b8), the delay still fell by 0.2 to 0.3 ps every four periods while the opened plates settled, and codes 1 to 5 followed that fall, so their own step is under 0.3 ps. The lowest DAC levels sit below the point where the latch clamp starts to act, so the curve does not rise over all 64 codes (DR25). vF rose by 0.2 ps from code 0 to 1 and 0.5 ps from code 1 to 2 at ff, and was as flat at ss. Moving the lowest level of the string up to the clamp's onset is a change of zebel_bias and was not made here.

### Skew and duty of vH2

Skew s at tt_025C_1v80, 500 MHz and fine 63, before (v0, run v0/runs/tt500) and after (run vH2/runs/tt500):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before (ps) | 61 | 68 | 77 | 84 | 92 | 100 | 109 | 117 | 79 | 90 | 100 | 113 | 123 | 136 | 147 | 157 |
| after (ps) | 56 | 55 | 57 | 58 | 60 | 62 | 64 | 61 | 66 | 68 | 72 | 75 | 76 | 80 | 80 | 83 |

Duty that the line adds between ck and tap8 at tt_025C_1v80 and 500 MHz with 50% at the source is −1.6% in band 0 at fine 0 and −3.7% in the lock band (band 10, fine 63) before, and −0.5% in band 0 at fine 0 and −1.6% in the lock band (band 9, fine 63) after.

### How these were run

The deck is the one described under "How it was run" in "Bottom-plate cell under the live rule": the kit clock buffer, zebel_split, the line with 30 fF on each tap and a kit inv_1 on each auxiliary output, the band controls through kit inverters and vctrl from a source at the corner's fine 0 and fine 63 levels (0.702 and 1.251 V at tt, 0.709 and 1.223 V at ss, 0.716 and 1.302 V at ff). Trap, KLU, one thread, 50 steps a period except the T/200 deck. Scans hold each setting for five periods and read the last two, starting from band 8. Holds keep a setting for 20 periods (12 in the threshold steps) and read the last five. A setting is live when ph8 swings over 90% of vdd and every step from ph0 through ph2, ph4 and ph6 to ph8 is shorter than a period. The model sections are those of the line bench's run folders of the earlier round. CPU is ngspice's transient analysis time from its rusage report.
