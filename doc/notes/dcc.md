# Duty-cycle corrector, sense, comparator and clock monitor

## Corrector (zebel_dcc)

The corrector is a pair of starved inverters in series. The first discharges node na through a 12x mirror of ib_dcc when clk_in rises, and the second discharges node nb when clk_in falls, so na sets the rising edge of clk_dcc and nb the falling edge. Each ramp node carries a binary bank of nfet gate capacitors (unit w=0.42 l=0.30). A bank element is on when its source and drain sit at vssa and off when they sit at vdda. Bit k of the trim switches 2^k units on nb and off na, so a higher code delays the falling edge, advances the rising edge and widens the high pulse. Four units on na are always on, which centres code 64. The resets of both ramp nodes use wide pfets, because the reset of na lies in series with the nb ramp.

| Port | Direction | Notes |
|---|---|---|
| clk_in | input | from a kit clkbuf_4 |
| trim0 .. trim6 | input | logic level, trim0 is the LSB, code 64 neutral |
| ib_dcc | input | 20 uA sourced into the block, sunk by its own diode |
| clk_dcc | output | drives zebel_split |

## Sense filter (zebel_dcc_sense)

tap takes the aux_sense output of ph8, which is an inverter output. vsense is therefore the mean of the inverted ph8, and vsense > vref means that ph8 is high for less than half the period. The comparator then returns q = 1, and the duty loop must raise the trim code (provided ph8 is in phase with clk_dcc). The filter is a two-section ladder (10 kohm into 1.1 pF, then 44 kohm into 250 fF). The first resistor draws current through the aux_sense inverter, whose pull-up and pull-down resistances differ, so the tap's mean is not its duty. vref therefore comes from a replica of that inverter (pfet 0.84, nfet 0.42, both held on), each side through a copy of the first resistor, and then through 39 kohm into 250 fF, so vref carries the same shift and both comparator inputs see about the same source impedance, which keeps the kickback common mode.

## Comparator (zebel_strongarm)

A StrongARM stage with a w=8 l=1 input pair evaluates while clk is low. The decision is therefore taken on the falling edge of clk_ctl, and q is stable for the logic's next rising edge. A NOR latch behind two isolation inverters holds q. q = 1 when inp > inn.

## Clock monitor (zebel_clk_monitor)

ib_mon is mirrored into two 2 uA pfet sources, each charging a 200 fF MIM capacitor. One capacitor is cleared while clk_ctl is high, the other while it is low, so a clock stopped at either level lets one of them charge. clock_ok is the AND of the two threshold inverters and falls when either capacitor passes mid-supply.

## Results (schematic)

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| dcc duty step per LSB, min to max (%) | 0.239 to 0.277 | 0.207 to 0.244 | 0.250 to 0.308 |
| dcc duty at codes 0, 64, 127 (%) | 34.2, 49.9, 66.3 | 35.7, 49.8, 64.2 | 33.4, 50.1, 67.8 |
| dcc pulse width range down, up (ps) | 316, 320 | 283, 283 | 337, 343 |
| dcc code for 40% and 60% at 400 MHz | 114, 14 | 123, 8 | 109, 17 |
| dcc code for 40% and 60% at 560 MHz | 97, 28 | 104, 23 | 93, 31 |
| sense settling to 0.1% of a 10% step (ns) | 206 | 276 | 158 |
| tap mean against its duty, 50% input (%) | −4.41 | −1.94 | −5.68 |
| sense error without comparator, against the duty (%) | 0.15 | 0.09 | 0.28 |
| comparator offset, sigma of 10 samples (mV) | 2.25 | not run | not run |
| monitor time to low, to high (ns) | 82.7, 1.1 | 94.2, 1.6 | 73.0, 0.8 |

The sense figures come from the sense bench, where an inverter of the aux_sense size drives the filter. The comparator's 3 sigma offset is 6.75 mV, 0.375% of duty. With the sense error above, the 0.6% sense budget is met at tt (0.52%) and ss (0.47%) and missed at ff (0.65%). Settling is longer than the 128 ns of one search bit at every corner.

## Cycles a trim bit

The sense bench also steps the duty by 10% at 560 MHz, with the comparator clocked at 70 MHz, and measures how long a moving average over one logic cycle takes to come within a quarter of a 0.35% trim step (1.6 mV at 1.8 V) of its final value. The comparator decides on the falling edge of clk_ctl, half a cycle before a trial ends, so a bit needs that time plus half a cycle, rounded up. Runs are `signoff sim signoff/zebel.toml dcc_sense --corner CORNER` on the schematic.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| settling to a quarter step at 560 MHz (ns) | 148.3 | 202.3 | 114.3 |
| logic cycles a bit (cycles_per_bit) | 11 | 15 | 9 |

ss_125C_1v71 needs 15 cycles a bit, and the same runs repeated on commit 2c7011b gave the same figures. The search gives each bit B = 16 cycles (TRIM_CYCLES_PER_BIT in the logic's package), one cycle above the slowest corner's need. Nine bits are searched in all (three at the start setting, six in the lock band), so the sequence takes at most 224 + 9 × 16 = 368 logic cycles, 7.36 us at 400 MHz, against 8 us; B could grow to 19 within 8 us. The row dcc_sense_settling (0.1% of a 10% step within 128 ns) is still missed at every corner (158 to 276 ns), so it stays on the pending list.

## Design notes

The first sense filter took vref from two 88 kohm strips at mid-supply, and its bench measured the error against the mean of the tap rather than against its duty. The tap's mean sits 4.4% of the duty below half the supply at tt with a 50% input (1.9% at ss, 5.7% at ff), because the 10 kohm first resistor loads the aux_sense inverter. The replica reference described above follows that shift.

The first trim bank used multi-finger bank devices driven by minimum inverters. The bank plates followed the ramp through the driver resistance, so the large bits lost part of their capacitance and the code 63 to 64 step went negative. The plate drivers are now scaled with the bit.

With 4 um reset pfets, the na reset delayed the start of the nb ramp by an amount that fell with the code, which cancelled a third of the trim. The reset pfets were widened to 16 um.

At a 40 ps largest step, the measured duty steps scattered by up to 0.2%, because the edge crossings were interpolated too coarsely. The trim bench runs with a 10 ps step.

The first comparator drove its NAND output latch straight from the regenerative nodes. The latch state loaded the two sides unevenly and gave a systematic offset of 3.2 mV. Isolation inverters now sit between the stages and the offset is below 0.01 mV.

The first sense filter (100 kohm and 130 fF, then 50 kohm and 250 fF) loaded its first section with the second, giving a slow pole near 60 ns and 348 ns of settling. The first section now uses a low resistor and a large capacitor, which brings settling to about 200 ns at tt. That is still too slow for a search bit.

Two faster filters were tried at tt_025C_1v80 in plain decks built from the sense bench. A third RC section (10 kohm with 0.5 pF, 20 kohm with 250 fF, 20 kohm with 250 fF) settled in 204 ns, no faster than the two-section ladder, and its sampled error grew to 6.65 mV (0.39% of duty). A two-section ladder with shorter time constants (10 kohm with 0.72 pF, 30 kohm with 250 fF) settled in 150 ns with 12.0 mV of ripple and 0.40% of sense error. Neither meets 128 ns inside the 0.6% sense budget, so the filter was kept and the cycles a bit were set instead.

The multi-finger bank devices of 4, 8 and 16 units (0.42 um fingers, l = 0.30) fall in model bins of the kit whose parameter check is fatal (negative Drout) in ngspice at some corners. signoff's own decks turn that check off, but the closed-loop bench runs ngspice with it on and stopped there. Every bank element from 4 units up now uses 1.68 um fingers, which pass the check at tt, ss and ff and keep the binary weights in step (LSB 0.227 to 0.276% at tt_025C_1v80, dcc bench). A first try that changed only the failing bits left the weights out of step and gave a 0.45% step. tests/model_bins_test.tcl checks every block at the three corners.
