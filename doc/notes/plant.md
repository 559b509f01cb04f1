# Plant tables

The model and the logic bench take the line from two tables for each corner, both written by `make plant-tables`.
The line table (tests/cases/plant_CORNER.txt) gives ph0 to ph8 for every band at fine 0 and 63 and for sampled
codes of the lock band, at trim 64, from the scan stage of the model bench. The trim table
(tests/cases/plant_trim_CORNER.txt) gives, for the start setting and the lock band, how the corrector's trim moves
the duty of clk_dcc, the line's delay and the duty of tap8. Every figure below is from the schematic (transistors
with estimated wire loads, no layout).

| Run | What it is |
|---|---|
| PL | the scan stage at each corner (`make plant-tables`), one ngspice process a corner, three corners side by side, on the line of commit 9a8cab5 |
| PT | the trim bench at commit 76f186c at each corner (`make plant-tables`), one process for each corner and frequency, four ngspice processes at a time |
| PH0 | a copy of the trim bench at tt_025C_1v80, 560 MHz, start setting, every trim held 12 periods, trims 64 to 76 and 64 to 52 |
| PH1 | a copy of the trim bench at tt_025C_1v80, 560 MHz, band 8 at fine 63, every trim held 12 periods, both directions |

Runs PH0 and PH1 used the decks and netlist of run PT with signoff's ngspice settings (SPICE_USERINIT_DIR set to
the run's spice folder). A deck run without them (no hsa compatibility) reads clk_dcc's duty up to 0.9% away from
the same deck under signoff, so such runs are not compared here.

## Line table

The line tables were scanned again from the present line in run PL. The settings read dead are those of the
earlier tables at ss_125C_1v71 (band 15 at fine 63 at 500 MHz, and band 15 at fine 0 and bands 13 to 15 at fine 63 at
560 MHz), and no setting is dead at tt_025C_1v80 or ff_n40C_1v89. The lock band of the trim points is the first band
whose fine 63 reaches one period in this table.

| Corner | 400 MHz | 500 MHz | 560 MHz |
|---|---|---|---|
| tt_025C_1v80 | band 15 (1.034 T) | band 10 (1.017 T) | band 8 (1.016 T) |
| ss_125C_1v71 | band 9 (1.026 T) | band 4 (1.015 T) | band 2 (1.039 T) |
| ff_n40C_1v89 | none, band 15 (0.770 T) | none, band 15 (0.959 T) | band 14 (1.027 T) |

## Trim points

The trim bench (benches/plant_trim.tcl) drives the line as the top level does. clk_in comes from a pulse source at
50% duty through a kit clkbuf_4 into zebel_dcc, whose seven trim bits come through kit inv_1 cells, and zebel_split
feeds the line. vctrl comes from zebel_bias, zebel_dac and zebel_sf, with the thermometer code through kit inv_1
cells. The taps carry the line bench's loads, pd0 and pd8 drive zebel_bbpd, and zebel_div8 and the clock monitor
load the logic clock and the bias as in the line bench.

Each setting runs two transients from the operating point at trim 64, one stepping the trim up by 4 to 124 and then
127, the other down by 4 to 0. The first trim is held for 8 ns of string settling plus the hold, and every trim is
held 5 periods. A step comes 0.4 T before a rising edge of the clock source. Each held trim is read over its last two
pulses: clk_dcc's duty, ph0 to ph8 through ph4 (each half shorter than a period, ph8's edge inside the hold) and
tap8's duty. A trim is dead where ph8 does not reach within 10% of both rails in each of the hold's last three
periods (the line bench's swing rule), or where fewer than two edges pass the line or fewer than two tap8 pulses
end inside the hold. A direction stops at its first dead trim, and every trim beyond it is written dead, with the
duty of clk_dcc still read. The transients run at T/50 with device bypass, and the four transients of one frequency
share one ngspice process.

### Hold

In run PH0 clk_dcc took its new duty on the first pulse after a step and tap8 on the second, within 0.15%. Five
periods put the two read pulses on the third and fourth after the step for a line up to
about 1.2 T. Run PH0 read every trim within 0.13% and 0.46 ps of run PT. In run PH1 every trim down to 8 and up to
92 read within 0.55% and 1.0 ps of run PT, and the same trims were dead (0 and 4, 124 and 127). From trim 96 to 120,
the last live trims, the line still moves for several periods after a step, and run PT reads tap8's duty up to 1.6%
low and the delay up to 4.8 ps away from the 12-period hold. The bench prints the largest change between the last two readings of any
live hold after the first. In run PT it was 1.4 to 7.8 ps and 0.5 to 3.3%, at its largest in the lock bands at the
live trims next to a dead one. Twelve periods a trim would cost about 2.3 times the CPU of five.

## Results

The trims at which tap8 reads 50% are interpolated between the neighbouring live trims. The delay a code is the
least-squares slope of ph0 to ph8 over trims 56 to 72, about the trim search's window, and over all live trims in
parentheses. clk_dcc moves by 0.17 to 0.20% a code at 400 MHz, 0.23 to 0.28% at 500 MHz and 0.27 to 0.34% at
560 MHz. About trim 64, tap8 moves within 0.05% a code of clk_dcc at tt_025C_1v80 and in the start settings and
400 MHz lock band of ss_125C_1v71, up to 0.2% a code more in the lock bands of ss_125C_1v71 at 500 and 560 MHz, and 0.04
to 0.15% a code less at ff_n40C_1v89.

| Corner | MHz | Setting | Dead trims | clk_dcc at 64 | tap8 at 64 | tap8 at 50% at trim | Delay, ps a code |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 400 | start (band 0, fine 0) | none | 49.86 | 48.48% | 70.8 | -0.007 (-0.035) |
| tt_025C_1v80 | 400 | band 15, fine 63 | none | 49.37 | 45.42% | 82.9 | -0.209 (-0.362) |
| tt_025C_1v80 | 500 | start (band 0, fine 0) | none | 49.51 | 47.76% | 70.7 | 0.054 (-0.048) |
| tt_025C_1v80 | 500 | band 10, fine 63 | none | 49.54 | 45.82% | 76.5 | -0.258 (-0.437) |
| tt_025C_1v80 | 560 | start (band 0, fine 0) | none | 50.25 | 48.59% | 68.2 | -0.122 (-0.151) |
| tt_025C_1v80 | 560 | band 8, fine 63 | 0 to 4, 124 to 127 | 50.45 | 47.37% | 72.4 | -0.291 (-0.601) |
| ss_125C_1v71 | 400 | start (band 0, fine 0) | none | 49.62 | 48.70% | 71.4 | -0.066 (-0.088) |
| ss_125C_1v71 | 400 | band 9, fine 63 | none | 49.81 | 47.08% | 80.0 | -0.195 (-0.278) |
| ss_125C_1v71 | 500 | start (band 0, fine 0) | none | 49.49 | 48.37% | 70.7 | -0.159 (-0.223) |
| ss_125C_1v71 | 500 | band 4, fine 63 | 0 to 32, 108 to 127 | 49.77 | 46.63% | 74.4 | -0.914 (-1.882) |
| ss_125C_1v71 | 560 | start (band 0, fine 0) | 0 to 8, 124 to 127 | 49.94 | 48.60% | 67.8 | -0.228 (-0.641) |
| ss_125C_1v71 | 560 | band 2, fine 63 | 0 to 40, 96 to 127 | 50.06 | 47.51% | 69.6 | -1.288 (-2.120) |
| ff_n40C_1v89 | 400 | start (band 0, fine 0) | none | 50.78 | 49.85% | 68.2 | -0.006 (-0.041) |
| ff_n40C_1v89 | 400 | band 15, fine 63 | none | 50.81 | 47.73% | 80.7 | -0.180 (-0.097) |
| ff_n40C_1v89 | 500 | start (band 0, fine 0) | none | 50.88 | 49.20% | 70.8 | 0.049 (-0.029) |
| ff_n40C_1v89 | 500 | band 15, fine 63 | none | 51.08 | 47.07% | 80.1 | 0.019 (-0.402) |
| ff_n40C_1v89 | 560 | start (band 0, fine 0) | none | 50.88 | 49.13% | 70.6 | -0.012 (-0.059) |
| ff_n40C_1v89 | 560 | band 14, fine 63 | 0 to 8, 116 to 127 | 51.01 | 46.26% | 79.3 | -0.179 (-0.515) |

No trim is dead at the start setting except at ss_125C_1v71 and 560 MHz (0 to 8 and 124 to 127). In the lock bands
tap8 reads 45.4 to 47.7% at trim 64, and the trims that give it 50% lie 2 to 13 codes above those of the start setting
in the same corner and frequency. The live trims of the lock band narrow at ss_125C_1v71: 36 to 104 at 500 MHz and
44 to 92 at 560 MHz, where the line's delay moves by 0.9 and 1.3 ps a code about trim 64. At tt_025C_1v80 and
ff_n40C_1v89 the delay moves by less than 0.3 ps a code about trim 64.

## CPU

The scan's CPU is that of its transient jobs (children of the job's tclsh), and the trim points' CPU is the analysis
time that ngspice reports for each frequency's deck.

| Corner | Line scan (CPU s) | Trim points at 400, 500 and 560 MHz (CPU s) | Corner (CPU s) |
|---|---|---|---|
| tt_025C_1v80 | 1,396 | 924, 820, 787 | 3,927 |
| ss_125C_1v71 | 1,287 | 676, 628, 610 | 3,201 |
| ff_n40C_1v89 | 1,783 | 1,317, 1,059, 963 | 5,122 |

Run PL took 22 to 32 minutes of wall time a corner, beside other work on the machine. In run PT each deck's wall time was within 6 s of its CPU, and the whole of `make -j4`, started when the tt
and ss line tables were written, took 41 minutes.
