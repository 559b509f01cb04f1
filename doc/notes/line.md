# Delay line design notes

The delay cell is the hybrid pseudo-differential cell of the dissertation on digitally controlled oscillators (Section 5.1). Each output has a primary inverter from the opposite input, an nfet latch whose gate is fed from the other output through an nfet pass transistor gated by vctrl, a fixed pfet cross-coupled pair, a secondary inverter pair (a pfet and the extra nfet pair) fed from the cell two places earlier through transmission gates with known-state devices, three binary-weighted switched MIM loads and a fixed MIM load. vctrl runs from 0.55 V at fine 0 to 1.25 V at fine 63, linear in code.

The first cut had only the vctrl-limited nfet latch for coupling. The two single-ended halves then drifted apart along the chain, so the rise and fall delays of a cell alternated by 10 to 25 ps from cell to cell and the fine span was 1 to 3%. A fixed pfet cross-coupled pair was added, which cut the alternation to a few ps.

A short, wide latch (3 um, L 0.6 um) gave enough fine span but made the heavy bands at ss_125C_1v71 and fine 63 collapse (cell delay above 800 ps, pulses lost), because a strong latch against slow edges regenerates too late. The latch now has a long gate (L 1.5 um) and a wide pass transistor, so its gate load carries much of the fine span.

Longer channels or narrower devices, tried to reach the 2.5 ns line delay at ff_n40C_1v89, made bands above about 350 ps a cell collapse at ss_125C_1v71 in the same way, even with vctrl limited to 1.05 V. The delay scale was set instead by a fixed MIM load on each output, which keeps every band stable at every corner tried but leaves the slowest band short of 2.5 ns at ff_n40C_1v89 (see the line bench figures).

With the secondary pair as strong as the primary the mode step (band 7 to band 8) left a gap of about 17% at ss_125C_1v71. The secondary devices were cut to about half of the primary, which slows the mode 0 bands and closes the step.

From a cold start the secondary pair of C1 (from ph7) opposes the first edges, and at tt_025C_1v80 the line swallowed pulses for four to five cycles before settling, which broke edge pairing by count. At ss_125C_1v71 a cold start in a slow band (band 5 at fine 63, band 6 at fine 0) was worse: the first pulses shrank and died in the line, and once ph7 stopped toggling, C1's secondary pair held the line dead after the secondary inputs were switched in. The line bench therefore starts every run in band 8 at fine 0, where the line carries pulses from the first cycle, and moves to the band and vctrl under test after one and a half cycles, as the band search moves a running line. It pairs edges through ph4, taking the next edge each time, so a stage shorter than a period is always paired correctly. A line that is started cold, or whose clock returns, in a slow mode 0 band can still lock up dead, so the start-up sequence must keep the secondary inputs out (band 8 and up) until the line carries pulses.

The line still misses three of its rows on the schematic (line bench, nominal devices): the mode step leaves a gap between band 7 and band 8 at tt_025C_1v80 (-45%) and between bands 1 and 2 and bands 3 and 4 at ff_n40C_1v89, where the mode 0 fine span falls to 1 to 3%; the slowest band at ff_n40C_1v89 reaches only 1.96 ns at 400 MHz (lock_min_mhz 510 against at most 400); and the tap error is 15 ps at tt_025C_1v80, 27 ps at ss_125C_1v71 and 34 to 61 ps over three mismatch samples, most of it on tap 1 (C1 runs 15 to 27 ps slow, since ph0 comes from L2 with its own edge shape). In the cell bench, started cold in the band under test, bands 14 and 15 at fine 63 still collapse at ss_125C_1v71.
