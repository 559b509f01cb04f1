# Duty-cycle testbench

The duty bench (benches/duty.tcl) runs the corrector, the splitter and the line on transistors, with the bias cell, the string and follower, the sense filter and the StrongARM comparator as cells. The input clock comes through a kit clkbuf_4 with the duty of SIGNOFF_DUTY_IN (0.5 when unset) at SIGNOFF_FIN_MHZ (500 when unset). Every logic level (trim, mode, coarse and the thermometer code) enters through a kit inverter, each tap carries 30 fF and every auxiliary output except sense8 drives a kit inverter. The whole search runs in one ngspice process, and each trial is an alterparam and a reset.

## Sequence

| Step | Runs | Setting |
|---|---|---|
| lock band | 4 | bisection over the bands at fine 63 and trim 64 for the lowest band whose ph0 to ph8 delay reaches one period, as the line bench does |
| coarse search | 7 | successive approximation of the 7-bit trim at band 0, fine 0 |
| touch-up | 3 | the last three bits again in the lock band at fine 63 |
| final | 1 | the chosen trim in the lock band, taps recorded at T/200 |

The bench replays the logic's earlier sequence (seven trim bits at the start setting, then a three-bit touch-up), not the present one, which searches bits 6 to 4 at the start setting and a 6-bit window centred on that result in the lock band at fine 63. Its figures below are therefore those of the earlier sequence. The present sequence's duty at tap8 after the lock-band search is shown by the logic bench on the measured trim tables (logic reference, Bench results), not yet by a transistor run of the corrector and line.

The search and the trials run at T/50 and the final run at T/200. A trial keeps bit k when the comparator's output is high near the end of the trial, which means that vsense is above vref, so ph8 is high for less than half the period.

A trial lasts ten periods and the comparator is clocked once, one period before its end. The filter cannot settle in that time, so each trial starts its two filter nodes with .ic at an estimate of their settled level. The estimate is interpolated in code between the two trials that bracket the search, whose settled levels are the means of sense8 measured in their own runs. The line's first cycles after the start move the filter by up to 0.1 V before the comparator's edge, so the estimate is lowered by a shift that is learnt from trial to trial (the difference between vsense at the decision and the trial's settled level). A trial whose estimate was more than 30 mV from its own settled level is run once more, started at that level less the shift, and only such close starts teach the shift. The decision is still the transistor comparator's on its real input, but it can be wrong by one or two codes where the settled level lies within a few tens of mV of vref. In the band search, a band whose ph4 or ph8 no longer switches in the last two periods (a narrow input at trim 64 can die in a slow mode-0 band) counts as short of one period.

The bench prints the tap duty of every tap in the final run, the trim code, the lock band, tap_duty_min_pct and tap_duty_max_pct, and a table of the tap8 duty of every trial by band and code, which the model takes as its duty per band and trim code.

## Results (schematic)

Runs are `signoff sim signoff/zebel.toml duty --corner CORNER --samples 0 --at duty_in=D --at fin_mhz=F` on the schematic, one run a line. The mismatch rows were not run.

| Corner | Input | Lock band | Trim | Tap duty, lowest to highest (%) |
|---|---|---|---|---|
| tt_025C_1v80 | 500 MHz, 50% | 9 | 71 | 45.28 to 46.27 |
| tt_025C_1v80 | 400 MHz, 50% | 14 | 83 | 46.61 to 47.61 |
| tt_025C_1v80 | 560 MHz, 50% | 8 | 71 | 46.06 to 47.14 |
| ss_125C_1v71 | 500 MHz, 50% | 4 | 92 | 49.39 to 53.90 |
| ff_n40C_1v89 | 500 MHz, 50% | 15 | 79 | 47.56 to 48.64 |
| tt_025C_1v80 | 500 MHz, 40% | 9 | 115 | 46.73 to 47.74 |
| tt_025C_1v80 | 500 MHz, 60% | 10 | 35 | 45.73 to 46.79 |

Every run misses the 48 to 52% limit. The runs at 50% input used the bench before the repeated trials and the dead-band check were added, and the run at 40% before the repeated trials; in those runs some trials decided against their own settled level (for example code 112 at 40% input, settled 78 mV below vref and kept). The run at 60% used the final bench, and its trials still decided against their settled level where the learnt shift did not yet hold (code 32 at band 0, settled 22 mV below vref and kept, and the touch-up in band 10). The start-up of every trial therefore remains the bench's main source of wrong decisions. At tt and ff the touch-up ends at the top of its group of eight codes (71, 79), so the lock band needs a higher trim than the touch-up can reach. At ss the taps spread from 49.4% at tap1 to 53.9% at tap8, about 0.64% a cell (13 ps of rise minus fall a cell at 500 MHz), in band 4 with the secondary inputs in.

Duty of tap8 by band and trim code at tt_025C_1v80 and 500 MHz (trial table of the first run above):

| Band | Code | tap8 duty (%) |
|---|---|---|
| 0 | 64 | 40.03 |
| 0 | 68 | 43.25 |
| 0 | 70 | 51.76 |
| 0 | 71 | 53.85 |
| 0 | 72 | 55.24 |
| 0 | 80 | 59.89 |
| 0 | 96 | 65.79 |
| 9 | 68 | 45.12 |
| 9 | 70 | 46.05 |
| 9 | 71 | 46.05 |

The comparator's offset with nominal devices is below 0.003 mV at all three corners (comparator bench), and its mismatch σ over 10 samples at tt is 2.25 mV, as the corrector notes record from an earlier comparator run.

## Design failures found

The tap's mean was not its duty. The sense filter's first resistor (10 kohm) draws up to 90 uA through the aux_sense inverter (nfet 0.42, pfet 0.84), and the unequal on-resistances of its pull-up and pull-down shift the mean of the tap. With a 50% input the shift is −4.4% of the duty at tt_025C_1v80, −1.9% at ss_125C_1v71 and −5.7% at ff_n40C_1v89 (tap_mean_error_pct of the sense bench, an aux_sense-sized inverter driving the filter). The sense bench had measured its error against the tap's own mean, so it did not show this. The fix takes vref from a replica of the aux_sense inverter, with its pull-up and pull-down both on and each through a copy of the first resistor, so vref moves with the tap's mean. The sense error against the true duty is now 0.15%, 0.09% and 0.28% at the three corners.

In band 0 at fine 0 the line changes the duty strongly. At tt and 500 MHz, trim 64 gives 40.0% at tap8, and the duty rises by up to 3% a trim code between codes 68 and 72, against 0.25% a code at the corrector's output. Band 0 is far from lock at 500 MHz (its ph0 to ph8 delay is about 0.6 T), and C1's secondary inputs from ph7 then act on the line's edges. The trim found at band 0 is therefore a poor start for the lock band, and only the touch-up's eight codes remain to correct it. A search of more bits in the lock band, or the whole search there once the line carries edges, would remove that limit; the sequence of the architecture has three.

The sense path also reads the line's tap8 slightly differently from the sense bench. Against the tap8 duty of the same trial, the mean of sense8 is 3.3 to 3.6% of the duty low at tt, 5.6% low at ff and 0.6% high at ss, where the sense bench gives 4.4%, 5.7% and 1.9% low. After the replica reference, about 1% (tt) and 2.5% (ss) remain.

## Run time

One run takes about 10 minutes of one core at tt, 4 to 5 times the 1.5 minutes planned, because the circuit costs about 1.5 CPU s a simulated ns at T/50 and each of the 15 runs is preceded by a reset.
