# Slow bands at ss_125C_1v71

The delay line reaches its slow end with load on each cell output, so a slow cell is also a cell with slow edges. At ss_125C_1v71 and 500 MHz a cell's output must settle within the 1 ns half period. Once a cell's delay passes about 410 ps (3.3 ns from ph0 to ph8), the output no longer settles before the next edge arrives, a small duty error at the line's input grows from cell to cell, and the narrower pulses lose amplitude and die within a few cells. The line then carries no edge past the cell where they die, and the line bench fails on the swallowed edge.

## Rule

The loop never puts more than about 1.1 T on the line, because the sequence starts in band 0 at fine 0 and the band search stops at the first late band. Every setting whose ph0-to-ph8 delay is at most 1.4 T at the frequency in use (400, 500 and 560 MHz) must carry full-swing edges for 20 periods with 48% and 52% duty at the line's input, at every corner. Band 0 at fine 0 must also start from rest with a 40% and a 60% input through zebel_dcc at trim 64. Slower settings may be dead and are recorded as dead. A setting counts as live here when ph8 swings over at least 90% of vdd in the last five periods and every step from ph0 through ph2, ph4 and ph6 to ph8 is shorter than a period.

The earlier rule held every band live at ss_125C_1v71 and 500 MHz. That capped D(15,63) at ff_n40C_1v89 near 1.92 ns, and the variants recorded under "Records under the earlier rule" were dropped for losing slow bands above 1.4 T, which the present rule allows.

## Present cell

The coarse MIMs now hang from the cell outputs by their top plates, and an nfet switches each bottom plate to vssa, so both edges see the same load. The unit is a 1 by 1 um MIM (the kit's minimum), repeated 1, 2 and 4 times for c0 to c2. A floating bottom plate carries an estimated 0.1 fF of route plus 0.1 fF a unit. Mode 1 adds a second binary set of 1.1 by 1.1 um units behind two stacked nfets (c and mode), which gives the mode-1 bands their larger step, and a mode load of five 1.03 by 1.03 um units at every coarse code.

The mode load is needed because the MIM does not follow the transistor corners. The kit pairs ss with cap_high and ff with cap_low, and at ss the slower edges add to that, so the mode-0 coarse reach D(7,0)/D(0,0) came out 1.30 at ff, 1.37 at tt and 1.44 at ss with bottom-plate switches, while the mode step set by the secondary pair stayed at 1.40 to 1.42 (variant v6). Band 8 then started below band 7 at ss and above band 7's top at ff. The old nfet switches had hidden this, because the level they pass (vdd less the threshold) is lowest at ss and highest at ff. With the secondary pair cut to 0.6 and 0.42 um and the mode step carried mostly by the mode load, D(8,0)/D(7,0) is 1.02 at ss, 1.04 at tt and 1.06 at ff. The primary inverters and the latch were widened to 3.6 um to keep D(0,0) and the fine span, and the fixed MIM was removed.

The same corner spread limits the slow end. A coarse step is about 1.5 times larger at ss than at ff relative to the band's delay, while the fine span at ss is no wider, so the overlap of the mode-1 bands at ss (13.0% at worst, bands 11 and 12, at 400 MHz) bounds the step, and with it the reach at ff. D(15,63) at ff_n40C_1v89 and 400 MHz is 2.075 ns, against the 2.63 ns of the plan. That is enough for one period at 500 MHz at ff (the lowest lock frequency at ff moves from 519 MHz to about 482 MHz), but not for 400 MHz.

## Attempts

Schematic with nominal devices, in the deck described under "How it was run", 50 steps a period. Sizes are in um, and the coarse and mode-1 MIMs are the side of a unit.

| Variant | Change from the committed cell | D(0,0) at ss, 560 MHz (ns) | D(15,63) at ff, 400 MHz (ns) | Result | Run |
|---|---|---|---|---|---|
| v1 | bottom-plate switches, coarse 1.0, mode-1 1.1 | 1.742 | 2.168 | too slow at ss, band 8 starts above band 7's top at ff, fine span 6.1 to 8.8% at ff | build/v1/runs |
| v3 | as v1 with latch 4.0, coarse 1.2, mode-1 1.5, fixed MIM 1.3 | not run | 2.720 | ff only | build/v3/runs |
| v5 | latch 4.0, coarse 1.1, mode-1 1.55, fixed MIM 1.1 | not read (band 0 unsettled) | 2.667 | band 8 below band 7 at tt, mode-1 gaps of 3 to 22% at tt and 30 to 35% at ss, band 7 at fine 63 (1.37 T) dead at ss and 500 MHz | build/v5/runs |
| v6 | latch 3.0, coarse 1.0, mode-1 1.2, fixed MIM 1.3 | 1.641 | 2.226 | band 8 below band 7 at ss, gap of 16% at ff | build/v6/runs |
| v7 | as v6 with mode-1 1.0, fixed MIM 1.5 | 1.672 | 2.098 | the same, gap of 46% at ff | build/v7/runs |
| v9 | primary 3.6 and 2.4, latch 3.6, secondary 0.6 and 0.42, mode load of five units, mode-1 1.0, fixed MIM 1.0 | 1.738 | 2.033 | bands ordered at every corner, too slow at ss | build/v9/runs |
| v12 | v9 without the fixed MIM, mode-1 1.1 | 1.646 | 2.050 | met, D(8,0) only 0.9% above D(7,0) at ss | build/v12/runs |
| v13 | v12 with mode-1 1.2 | 1.649 | 2.121 | overlap of bands 8 and 9 at ss 11.2% | build/v13/runs |
| vF115 | v12 with mode load 1.03, mode-1 1.15 | 1.667 | 2.111 | overlap of bands 11 and 12 at ss 9.4% | build/vF115/runs |
| committed | v12 with mode load 1.03 | 1.667 | 2.075 | met, except the mode-0 loss below | build/vF/runs |
| v15 | committed with secondary 0.42 and mode load of six units | not run | not run | mode-0 loss at ss unchanged | build/v15/runs |

Every variant that reached 2.63 ns at ff (v3 and v5) did so with a latch of 4 um and mode-1 units of 1.5 um, and each of them broke the band order or the overlap at tt or ss. D(15,63) ≥ 2.63 ns at ff_n40C_1v89 is out of reach of this cell while bands overlap by 10% at ss. The best figure among the variants that keep every other range rule is the committed 2.075 ns. v13 reaches 2.121 ns, but its bands 8 and 9 overlap by only 11.2% at ss, and the lighter step of vF115 already fell to 9.4% between bands 11 and 12.

## Live settings

The scans step through the 32 settings of fine 0 and 63 in every band at 50% duty, five periods each (runs build/vF/runs/CORNERFREQ, for example ss500). The holds keep, at each corner and frequency, the slowest setting at or below 1.4 T in the top two bands of each mode for 20 periods at 48% and at 52% (runs live_CORNERFREQ_48 and live_CORNERFREQ_52).

| Corner | Frequency (MHz) | Largest live delay in the scan | Dead in the scan | Holds at or below 1.4 T |
|---|---|---|---|---|
| tt_025C_1v80 | 400 | 2.991 ns (1.20 T) | none | all live |
| tt_025C_1v80 | 500 | 2.947 ns (1.47 T) | none | all live |
| tt_025C_1v80 | 560 | 2.921 ns (1.64 T) | none | all live |
| ss_125C_1v71 | 400 | 4.261 ns (1.70 T) | none | all live |
| ss_125C_1v71 | 500 | 3.614 ns (1.81 T) | bands 12 and 13 at fine 63, bands 14 and 15 | band 7 at fine 63 (2.777 ns, 1.39 T) dead at 48% |
| ss_125C_1v71 | 560 | 3.102 ns (1.74 T) | bands 7, 10 and 11 at fine 63, bands 12 to 15 | band 7 at fine 13 (1.32 T) dead at 48%, band 6 at fine 52 (about 1.38 T) dead at both duties |
| ff_n40C_1v89 | 400 | 2.075 ns (0.83 T) | none | all live |
| ff_n40C_1v89 | 500 | 2.068 ns (1.03 T) | none | all live |
| ff_n40C_1v89 | 560 | 2.060 ns (1.15 T) | none | all live |

Mode 1 holds every setting up to 1.4 T at every corner, and at ss it carries edges in the scans up to about 1.7 T. Mode 0 loses its edges at ss from about 1.3 T at 560 MHz and 1.39 T at 500 MHz, so the mode-0 settings between there and 1.4 T fail the rule. Its swing already falls to 1.60 V (94%) in band 6 at 1.29 T and 500 MHz. A secondary pair cut to the minimum width with a sixth mode-load unit (v15) still lost band 7 at fine 13 and band 6 at fine 52 at ss and 560 MHz, so the secondary inputs are not the main cause. The loss is open.

Band 0 at fine 0 started from rest and carried full-swing edges for 20 periods at every corner and frequency with 40% and 60% at the corrector's input (runs rest_CORNERFREQ_40 and rest_CORNERFREQ_60). The duty at the line's input was 38.8 to 41.8% and 58.5 to 60.7%, and at tap8 34.4 to 39.7% and 57.6 to 62.1%.

## Skew and duty

Skew s at tt_025C_1v80, 500 MHz and fine 63 (half the period less the mean of the high times of ph8 and ph8b), before (committed cell of the earlier records, run build/v0/runs/tt500_63) and after (run build/vF/runs/tt500):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before (ps) | 59 | 69 | 77 | 84 | 92 | 100 | 109 | 120 | 79 | 90 | 101 | 111 | 122 | 135 | 146 | 158 |
| after (ps) | 76 | 76 | 79 | 82 | 85 | 88 | 91 | 91 | 89 | 91 | 96 | 101 | 104 | 109 | 111 | 115 |

The bottom-plate switches cut the growth over the coarse codes from 60 to 16 ps in mode 0 and from 78 to 26 ps in mode 1. What remains grows with the load through the slower edges. The part set by the primary pull-up rose from 59 to 76 ps in band 0, because the secondary pfet that took 13 to 20 ps off in mode 0 is now less than half as wide and the latch is wider.

Duty that the line adds between ck and tap8 at 500 MHz and 50% at the source (runs build/v0/runs/tt500_63 and build/vF/runs/CORNER500):

| Cell | Corner | Start band (0) | Lock band |
|---|---|---|---|
| before | tt_025C_1v80 | −1.7% (fine 63) | −3.6% (band 10, fine 63) |
| after | tt_025C_1v80 | −1.8% (fine 0) | −3.4% (band 8, fine 63) |
| after | ss_125C_1v71 | −1.2% (fine 0) | −2.1% (band 2, fine 63) |
| after | ff_n40C_1v89 | −2.4% (fine 0) | −3.6% (band 15, fine 0) |

## How it was run

The deck holds the line bench's circuit: the kit clock buffer sky130_fd_sc_hd__clkbuf_4, zebel_split, the line with 30 fF on each tap and a kit inv_1 on each auxiliary output, and the band controls through kit inverters. vctrl is held by a source at the corner's fine 0 and fine 63 levels (0.702 and 1.251 V at tt, 0.709 and 1.223 V at ss, 0.716 and 1.302 V at ff). The model sections are those written by `signoff sim signoff/zebel.toml line --corner CORNER --samples 0 --out build/l0_CORNER` on the earlier cell. Trap, KLU, one thread, 50 steps a period. Each transient starts in band 8 and reaches its first setting after 1.5 periods. A delay is read on the last two ph0 edges that end within the setting, chained through ph2, ph4 and ph6 to ph8. The start-from-rest runs replace the clock buffer's input with zebel_dcc at trim 64, fed by the kit clock buffer and a 20 uA source standing in for the bias cell's mirror. These decks are not part of the project and were not run through signoff, so their figures are schematic figures with nominal devices and no mismatch.

## Records under the earlier rule

These records were made while every band had to carry edges at ss_125C_1v71 and 500 MHz, on the cell with nfet coarse switches between the output and the MIM.

### Limit found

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

### What it means for the range

ss_125C_1v71 runs 1.73 to 1.77 times slower than ff_n40C_1v89 in every band. With the slow end held at about 3.3 ns at ss, the slow end at ff is about 1.9 ns. The line needs 2.5 ns at ff to lock at 400 MHz (2.63 ns with the 5% margin of the plan) and 2.0 ns to reach one period at 500 MHz, so neither can be met with this cell while every band carries edges at ss. More load, a larger fine span from the latch gate and transmission-gate switches all raised the ff slow end, as the table shows, and each lost the slow bands at ss.

### Outcome under that rule

Not fixed then. The extra mode-1 load and the latch-gate MIM were dropped, and the slow end was left where it was. Reaching 2.63 ns at ff needs a cell whose slow bands keep edges that settle within a half period at ss (about 540 ps of delay against 1 ns), for example a cell of two inverting stages, or a slow end set by a starved current ahead of a restoring stage. That is a change of the cell's architecture and is open.

### Rise and fall balance and the slow end

The two outputs of a cell do not cross mid-rail together. The falling output crosses first and the rising one follows by a skew s, so each output is high for half a period less s. In a settled line the single-ended rise and fall delays of a cell agree within 1 ps (the high time of ph1 to ph8 changes by less than 1 ps a cell at tt_025C_1v80 in every band at fine 63), so it is s, not a difference between single-ended delays, that narrows the pulses. s is read on ph8 and ph8b as half the period less the mean of their high times.

The cell bench's cell_rise_fall is the single-ended rise minus fall of x6, timed from p5. In the bench's chain of nine cells the duty has not settled at x5, and x6 lengthens the high time of p (839 ps at p5 against 864 ps at p6 in band 15 at fine 63, tt), so the bench reads one cell's share of that settling (−24.9 ps there, −5.5 to −8 ps in mode 0) rather than a difference that builds up along the line. In the line the same band settles at 851 to 859 ps on ph0 to ph8. A change that cut s by a third (primary pfet 5.0 um) moved the bench's worst figure only from −24.9 to −21.1 ps.

#### How it was run

These figures come from decks outside the project, on the schematic with nominal devices, not from the project's benches. The cell and line netlists are those of commit bb8325a with the cell changed as listed. The model sections of each corner were taken from `signoff sim signoff/zebel.toml cell --corner tt_025C_1v80 --samples 0 --out build/explore/cell_tt` and from the bias bench run the same way at ss_125C_1v71 and ff_n40C_1v89. The line deck holds the line bench's circuit (kit clock buffer, splitter, the line and its tap loads) with vctrl held by a source at the levels that the corner's bias, string and follower give at DC for fine 0 and 63 (0.702 and 1.251 V at tt, 0.709 and 1.223 V at ss, 0.716 and 1.302 V at ff). It has the bench's schedule (start in band 8, five periods a band, read on the edge that the second ck edge after the switch sends down the line, a step of a period or more counted as lost), 50 steps a period, trap and KLU. With the committed cell it gives D(15,63) of 2.553 ns at tt and 3.348 ns at ss, against 2.553 and 3.346 ns from the line bench. The tt runs cover bands 0, 7, 8 and 15, and the ss runs bands 8 to 15 in turn, so a lost band ends the reading. The cell bench figures come from the bench's own deck cut to bands 0, 7, 8 and 15.

#### Where the skew comes from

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

#### Slow end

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
