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
| Load on each tap | | 30 | | fF |
| Load on clk_pi | | 50 | | fF |

clk_in must come from a driver no weaker than sky130_fd_sc_hd__clkbuf_4.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply and ground |
| vddd | supply | logic and interface drivers |
| clk_in | input | reference clock, 400 to 560 MHz |
| tap1 .. tap8 | output | phases ph1 to ph8, T/8 apart, to the ADC |
| clk_pi | output | master sampling edge from the interpolator |
| clk_ctl | output | logic clock, clk_in / 8 |
| rst_n | input | asynchronous reset, synchronised on release |
| cfg_we, cfg_addr[2:0], cfg_wdata[7:0] | input | register port, synchronous to clk_ctl |
| cfg_rdata[7:0] | output | register read data |
| lock | output | lock flag |

The register map, the sequence and the states are given in the logic reference (doc/logic.md).

## Characteristics

Figures are from the schematic, at the corner named, in the run named. The limits of the lock, phase error,
power, lock range, overlap, tap error, interpolator and duty rows are the specification's, and the others are the
project's own block limits. Rows that are not met are listed in `signoff/pending` with their reasons.

Run B is the `.ci/run` of commit 1514de1 in a clean clone on 2026-12-21, whose `signoff run signoff/zebel.toml`
simulates the schematic. Run C is `signoff sim` of the string and follower testbench (benches/dac.sp) and the bias
testbench on the committed files.

| Characteristic | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| Lock from a 50 ps preset error | locks | locks (56 ps early) | locks (121 ps late) | no band reaches one period | B |
| Static phase error, last tap to reference | ≤ 20 ps | 5.46 ps | 2.22 ps | not run | B |
| Supply power, locked, 500 MHz | ≤ 8 mW | 4.91 mW | | | B |
| Lowest lock frequency | ≤ 400 MHz | 373 MHz | 281 MHz | 505 MHz (missed) | B |
| Highest lock frequency | ≥ 560 MHz | 808 MHz | 614 MHz | 1021 MHz | B |
| Least overlap of adjacent bands | ≥ 10% | −44.7% (missed) | 18.4% | −73.5% (missed) | B |
| Worst tap error, nominal devices | ≤ 20 ps | 15.2 ps | 27.0 ps (missed) | 32.7 ps (missed) | B |
| Worst tap error, 30 mismatch samples | ≤ 20 ps | 14.6 to 61.3 ps (missed) | | | B |
| Interpolator monotonic over 64 codes and the wrap | yes | yes | yes | yes | B |
| Interpolator DNL | ≤ 0.5 LSB | 0.085 LSB | 0.229 LSB | 0.245 LSB | B |
| Tap duty cycle after correction | 48 to 52% | not measured (duty bench not built) | | | |
| Lock time from reset, false lock, random jitter | model | not estimated (model not built) | | | |
| Corrector trim step | ≤ 0.35% | 0.28% | 0.24% | 0.31% | B |
| Corrector reach, wider and narrower pulse | ≥ 250 ps | 312, 308 ps | 277, 278 ps | 334, 328 ps | B |
| vctrl at fine 0 and fine 63 | 0.55, 1.25 V | 0.551, 1.252 V | 0.566, 1.221 V | 0.555, 1.302 V | C |
| vctrl settling, one code at mid-code | ≤ 8 ns | 5.0 ns | 6.75 ns | 4.0 ns | C |
| Phase detector aperture offset, nominal | ±8 ps | 1.6 ps | 2.8 ps | 1.2 ps | B |
| Phase detector offset, 10 mismatch samples | ±8 ps | −1.8 to 10.4 ps (missed) | | | B |
| Missing-clock detection time | 50 to 200 ns | 83 ns | 94 ns | 73 ns | B |
| Duty sense settling, 0.1% of a 10% step | ≤ 128 ns | 202 ns (missed) | 264 ns (missed) | 156 ns (missed) | B |


## Operation

The bias runs while rst_n is held, because CTRL.enable resets to 1. After rst_n is released with CTRL.enable set,
the logic waits 16 logic cycles at band 0, fine 0 and trim 64 and then acquires lock from there. With CTRL.preset set, the loop starts at acquisition from the BAND, FINE and TRIM
registers. In acquisition the fine code moves one step a logic cycle against the phase detector's decision. Lock
is declared at the fourth reversal within 16 updates, with a valid tap pattern throughout, and the loop then
moves the code once per 4,096 net decisions, which keeps the bang-bang limit cycle below 10 kHz. Two invalid
patterns in a row clear lock, set the sticky loss_of_lock flag, count an event and restart the sequence. A stopped
clock (no clk_ctl edge for about 80 ns at the typical corner) clears lock at once and holds the loop in reset
until the clock returns, while the registers keep their values.

The duty-cycle trim search, the band search, the fine search and false-lock rejection are not built yet. Until
they are, the loop must be started from preset codes, or it acquires from band 0, fine 0.

## Known limitations

- A cold start in a slow band with the secondary inputs switched in can leave the line without edges, because
  C1's secondary pair then holds the line. Start-up must keep the secondary inputs out (band 8 or above) until
  the line carries pulses. The sequencer that will do this is not built yet.
- The line is drawn in no layout yet, so every figure is from the schematic with estimated wire loads.
- Random jitter and lock time from reset are not estimated yet, because the phase-domain model is not built.
