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

Figures are from the schematic, at the corner named, in the run named. The limits are the specification's.
Rows that are not met are listed in `signoff/pending` with their reasons.

CHARACTERISTICS

## Operation

After rst_n is released with CTRL.enable set, the logic waits 16 logic cycles at band 0, fine 0 and trim 64 and
then acquires lock from there. With CTRL.preset set, the loop starts at acquisition from the BAND, FINE and TRIM
registers. In acquisition the fine code moves one step a logic cycle against the phase detector's decision. Lock
is declared after at least 4 reversals within 16 updates with a valid tap pattern throughout, and the loop then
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
