# ZEBEL datasheet

ZEBEL is an eight-phase delay-locked loop for SKY130 that turns the chip's 400 to 560 MHz clock into eight taps
spaced T/8 apart for an eight-way time-interleaved ADC, and a master sampling edge set in 64 steps of T/64 by a
phase interpolator. It contains a duty-cycle corrector, a line of hybrid pseudo-differential delay cells in 16
bands with a 6-bit fine code, a bang-bang phase detector with a digital integrator, a false-lock sampler, a
missing-clock monitor and a register block.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | −40 | 25 | 125 | °C |
| Input clock frequency | 400 | 500 | 560 | MHz |
| Input clock duty cycle | 40 | 50 | 60 | % |
| Load on each tap, tap0 included | | 30 | | fF |
| Load on clk_pi | | 50 | | fF |

clk_in must come from a driver no weaker than sky130_fd_sc_hd__clkbuf_4.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply and ground |
| vddd | supply | logic and interface drivers |
| clk_in | input | reference clock, 400 to 560 MHz |
| tap0 | output | phase ph0, the phase detector's reference; it must carry the same load as tap1 to tap8 (30 fF) |
| tap1 .. tap8 | output | phases ph1 to ph8, T/8 apart, to the ADC |
| clk_pi | output | master sampling edge from the interpolator |
| clk_ctl | output | logic clock, clk_in / 8 |
| rst_n | input | asynchronous reset, synchronised on release |
| cfg_we, cfg_addr[2:0], cfg_wdata[7:0] | input | register port, synchronous to clk_ctl |
| cfg_rdata[7:0] | output | register read data |
| lock | output | lock flag |

zebel_top takes each logic output NAME at its input l_NAME through a kit inverter, so l_NAME carries the
complement of NAME. Two inputs are named shorter than their outputs: bias_en enters at l_en, and coarse[k] at
l_ck. lock, status and cfg_rdata do not enter zebel_top.

The register map, the sequence and the states are given in the logic reference (doc/logic.md).

## Characteristics

Figures are from the schematic, at the corner named, in the run named, except where they say model. The limits
of the lock, phase error, power, lock range, overlap, tap error, interpolator, duty, lock time, false lock and
jitter rows are the specification's, and the others are the project's own block limits. Rows that are not met
are listed in `signoff/pending` with their reasons. The runs are those of the README's results: C22 is the
clean-clone `.ci/run` of commit 70e93ab, C34 that of commit 89edbe1, G the clean-clone `.ci/run` of commit ca0e946, K the whole transistor closed loop at tt_025C_1v80 (`make loop-full`), E the enable cycle at tt_025C_1v80 (`make enable-cycle`, commit ba6d061),
Q the phase detector and sense benches of commit 5335f85, D the duty bench runs of doc/notes/duty.md, NT, NS and NF the model bench at each corner as CI runs it
(doc/model.md, Results), MN the monitor bench of commit a28d8a1 (doc/notes/monitor.md), LB the logic bench of commit 59bac84 on the measured schematic tables (doc/logic.md), X the crossings of doc/crossings.md, PV the interpolator benches of commit da1370a at every corner and crossing (Tap multiplexers and phase interpolator, Results), and B the `.ci/run` of commit
1514de1 on the first-cut line.

| Characteristic | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| Lock from a 50 ps preset error, two-run form | locks | locks | locks | no band reaches one period | C22 |
| Lock from a 50 ps preset error, whole transistor loop | locks | locks in 384 ns after the first update, 0.83 ps | | | K |
| Static phase error, last tap to reference, transistors at the settled code | ≤ 20 ps | 0.83 ps | 1.84 ps | no lock | C22 |
| Supply power, locked, 500 MHz | ≤ 8 mW | 6.05 mW | | | C34 |
| CTRL cleared and set again: clk_ctl, clock_ok and restart | keeps running, restarts | met (edges again at once) | | | E |
| Lowest lock frequency | ≤ 400 MHz | 387.1 MHz | 293.8 MHz | 519.5 MHz (missed) | C22 |
| Highest lock frequency | ≥ 560 MHz | 840.2 MHz | 633.8 MHz | 1114.3 MHz | C22 |
| Least overlap of adjacent bands | ≥ 10% | 21.4% | 20.8% | 25.4% | C22 |
| Worst tap error, nominal devices | ≤ 20 ps | 2.2 ps | 2.6 ps | 85.5 ps (missed) | C22 |
| Worst tap error, 30 mismatch samples | ≤ 20 ps | 2.60 to 11.50 ps | | | C22 |
| C1 against C5, every band | ≤ 2 ps | 3.7 ps (missed) | 4.2 ps (missed) | 5.4 ps (missed) | C22 |
| Interpolator monotonic over 64 codes and the wrap | yes | yes | yes | yes | PV |
| Interpolator DNL, kit-inverter drive, 500 MHz | ≤ 0.5 LSB | 0.085 LSB | 0.328 LSB | 0.232 LSB | PV |
| Interpolator DNL, multiplexers driven from the tap buffers, worst of 400, 500 and 560 MHz (0.190 LSB at ss −40 °C 1.71 V) | ≤ 0.5 LSB | 0.155 LSB | 0.301 LSB | 0.334 LSB | PV |
| Tap duty cycle after correction, 50% input, 500 MHz | 48 to 52% | 45.3 to 46.3% (missed) | 49.4 to 53.9% (missed) | 47.6 to 48.6% (missed) | D |
| Lock time from reset, worst of 400, 500, 560 MHz, 40 to 60% input, five seeds | ≤ 8 µs (model) | dcc_fail at 400 MHz with a 40% input (missed); the other cases within 6.58 µs | dcc_fail at 400 MHz with a 40% input (missed); the others within 5.62 µs | no lock at 400 and 500 MHz (missed); 4.59 µs at 560 MHz | NT, NS, NF |
| False locks accepted | 0 (model) | 0 of 12 | 0 of 12 | 0 of 12 | NT, NS, NF, C22 |
| Added random jitter at clk_pi, 10 kHz to 250 MHz, worse of interpolator codes 56 and 52 | ≤ 4 ps (model, estimate) | 1.49 ps | 1.58 ps | 1.48 ps | C34 |
| Locked gear at 500 MHz: limit cycle period and amplitude, recovery from a 20 ps step | (model) | 131.1 µs, 3.00 ps, 196.7 µs | 131.1 µs, 2.23 ps, 196.7 µs | no lock at 500 MHz | NT, NS, NF |
| Phase detector aperture offset, nominal | ±8 ps | 0.60 ps | 0.87 ps | 0.48 ps | Q |
| Phase detector offset, 10 mismatch samples | ±8 ps | −0.47 to 7.99 ps | | | G |
| Duty sense settling, 0.1% of a 10% step | ≤ 128 ns | 158 to 276 ns over the corners (missed) | | | Q |
| Corrector trim step | ≤ 0.35% | 0.28% | 0.24% | 0.31% | B |
| Corrector reach, wider and narrower pulse | ≥ 250 ps | 312, 308 ps | 277, 278 ps | 334, 328 ps | B |
| Missing-clock detection time | 50 to 200 ns | 83 ns | 94 ns | 73 ns | B |
| Dead-line detection time, ph8 stopped at 400 or 560 MHz | ≤ 185 ns | 83.2 ns | 94.7 ns | 73.4 ns | MN |
| Lock from reset, RTL around the model's plant on the measured schematic tables, worst of 400, 500, 560 MHz | ≤ 8 µs (model) | 6.52 µs | 5.56 µs | 4.54 µs at 560 MHz, no lock at 400 and 500 MHz | LB |

The bias reference gives 17.4 to 22.6 µA to the follower at every corner and crossing (bias bench on the schematic, runs v4 of commit ef417c8 in doc/notes/bias.md); the first cut fell to 0.65 µA at ss −40 °C 1.71 V (run X).

## Operation

The bias runs while rst_n is held, because CTRL.enable resets to 1. After rst_n is released with CTRL.enable set,
the logic holds band 0, fine 0 (the minimum delay) and trim 64 for 16 logic cycles, then searches trim bits 6 to 4
there by successive approximation on the comparator (16 logic cycles a bit). Its result S, with bit 3 set, stays on
the corrector while the bands are searched upward at fine 63 for the first with a valid pattern and a late
majority. In that band, still at fine 63, a 6-bit search of the trim runs over the 64 codes from S − 32 to S + 31,
with its first trial at S, so no trial lies far from the start result. The band is then read again at fine 63,
because the trim also moves the delay, and is moved up one band if it has turned early. The fine code is searched
in six binary steps, and the loop acquires. In acquisition the fine code moves one step a logic cycle against the
phase detector's decision. Lock is declared at the fourth reversal within 16 updates, with a valid tap pattern
throughout, and the loop then moves the code once per 4,096 net decisions. From reset to lock the sequence takes at
most 224 + 9B = 368 logic cycles with one failed lock window, 7.36 µs at 400 MHz.

A fine code held at an end hops one band, landing OVERLAP codes from the far end, and counts the hop in EVENTS. Two
invalid patterns in a row reject a false lock before lock, or clear lock, set the sticky loss_of_lock flag and count
an event after it, and the sequence restarts. Band 15 at fine 63 still early, or band 0 at fine 0 still late, while
locked is also a loss of lock. A second clock monitor watches ph8 through its tap buffer's dummy sampler output. A
line whose last phase stops while clk_ctl runs clears lock and sets loss_of_lock within 16 logic cycles, and ends a
search in cal_fail at once. A stopped clk_ctl clears lock at once and holds the loop in reset until the clock
returns, while the registers keep their values. With CTRL.preset set, the loop starts at acquisition from the BAND,
FINE and TRIM registers.

Band 15 still early at fine 63, an invalid band after a valid early one, or a dead line in the search sets
cal_fail. A lock-band trim search that ends at an edge of its window or at code 0 or 127 sets dcc_fail. Both leave
the line at band 0, fine 0. The logic reference (doc/logic.md) gives the cycle counts.

## Known limitations

- The line reaches no period at 500 MHz and below at ff_n40C_1v89, its cells differ in rise and fall by 20 to
  25 ps, and C1's delay differs from C5's in the mode-1 bands; the duty cycle after correction misses its limits.
- At ss_125C_1v71 and 500 MHz the line carries no edge in band 15 at fine 63.
- At ff 125 °C 1.71 V the corrector's reach with the real bias current falls to 233 ps against 250 ps (a copy of the corrector bench run outside the project), and the string settling, the multiplexer path spread and the phase detector's mismatch offset miss their rows at ss −40 °C 1.71 V.
- The line is drawn in no layout yet, so every figure is from the schematic with estimated wire loads.
- The OpenROAD flow of the logic is not built yet.
