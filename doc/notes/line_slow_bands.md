# Slow bands at ss_125C_1v71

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
