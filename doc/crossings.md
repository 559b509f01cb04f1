# Crossings

`make crossings` runs each block's shortest bench once at four crossings outside the specification's corners, from
`offline/zebel_offline.toml`: ss at −40 °C and 1.71 V (resistors and capacitors high), ff at 125 °C and 1.71 V
(low), and tt at 25 °C and 1.8 V with the passives low and with them high. The line runs its own bench there, since the
cell bench does not show the band table.
The figures below are from one run (run X) of the blocks of commit 939f42d on the schematic, with the bench's own
project rows judged at each crossing. The bbpd bench runs its 10 mismatch samples there too. The two bias rows are
newer: they come from the mended bias of commit ef417c8, run alone at each crossing with
`signoff sim offline/zebel_offline.toml bias --corner C --samples 0` on the schematic. The two interpolator rows
come from the interpolator of commit da1370a, whose pull-up was widened after the tap-buffer drive lost clk_pi at
ss −40 °C 1.71 V (run PV of the interpolator note, schematic).

| Row (limit) | ss −40 °C 1.71 V | ff 125 °C 1.71 V | tt, passives low | tt, passives high |
|---|---|---|---|---|
| bias_sf_current (17 to 23 µA) | 17.4 µA | 22.3 µA | 22.5 µA | 17.6 µA |
| bias_monitor_current (1.7 to 2.3 µA) | 1.92 µA | 2.09 µA | 2.24 µA | 1.80 µA |
| dac_settling (≤ 8 ns) | **8.25 ns** | 4.75 ns | 5.0 ns | 5.75 ns |
| dac_monotonic (1) | 1 | 1 | 1 | 1 |
| dcc_trim_step (≤ 0.35%) | 0.254% | 0.236% | 0.276% | 0.276% |
| dcc_trim_reach_up, down (≥ 250 ps) | 298, 296 ps | 268, 266 ps | 312, 308 ps | 312, 308 ps |
| dcc_corrects_40pct_400mhz (≤ 126), 60pct (≥ 1) | 116, 12 | 123, 1 | 115, 13 | 115, 13 |
| dcc_sense_settling (≤ 128 ns) | **258 ns** | **174 ns** | **166 ns** | **252 ns** |
| monitor_time_to_low (50 to 200 ns) | 96.5 ns | 69.8 ns | 72.9 ns | 93.2 ns |
| monitor_time_to_high (≤ 32 ns), no false alarm (1) | 1.5 ns, 1 | 1.0 ns, 1 | 1.0 ns, 1 | 1.2 ns, 1 |
| bbpd_offset (±8 ps) | 0.35 ps | 0.62 ps | 0.60 ps | 0.60 ps |
| bbpd_offset_mismatch, 10 samples (±8 ps) | **−0.81 to 11.64 ps** | **−1.24 to 8.96 ps** | −0.47 to 7.99 ps | −0.47 to 7.99 ps |
| bbpd_resolves (1) | 1 | 1 | 1 | 1 |
| sampler_lock_pattern (1), two periods (0) | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| tap_mux_paths (≤ 3 ps) | **5.97 ps** | 1.28 ps | 1.65 ps | 1.65 ps |
| pi_monotonic (1), pi_dnl (≤ 0.5 LSB), kit drive, 500 MHz | 1, 0.063 | 1, 0.139 | 1, 0.085 | 1, 0.085 |
| pi_taps_monotonic (1), pi_taps_dnl (≤ 0.5 LSB), tap-buffer drive, worst of 400, 500 and 560 MHz | 1, 0.190 | 1, 0.167 | 1, 0.155 | 1, 0.155 |
| cell_secondary_alone (0) | 0 | 0 | 0 | 0 |
| cell_rise_fall (≤ 0.5 ps) | **31.5 ps** | **21.1 ps** | **24.6 ps** | **26.6 ps** |

In run X the bias stopped working. At ss −40 °C its start-up held pbias against nbias, so the pfet and nfet
diodes sat in series across 1.71 V and the reference rested at 0.65 µA, a thirtieth of its design current. At the
other crossings the resistor's corner and the temperature moved it from 16.0 to 31.6 µA. The reference now has lvt
pfet mirrors, moderate-inversion nfets, an n-diffusion resistor and a start-up that pulls pbias towards vssa, and
it meets both bias rows at every crossing, with about 2% of margin at ss −40 °C and at tt with the passives low
(note on the bias reference).

The string, monitor, corrector and sense benches were run again at ss −40 °C 1.71 V and at tt_025C_1v80 with
commit ef417c8. At ss −40 °C they gave the figures of run X above. The monitor, corrector and sense benches feed
their blocks from ideal sources (2 µA, 20 µA) or none, so they do not see the bias and no row of theirs moved.
The string bench does. Against the first bias on the same commit its follower current rose from 112 to 137 µA at
ss −40 °C and fell from 162 to 158 µA at tt, and its settling stayed at 8.25 and 5.5 ns. With the corrector's source set to the bias's own 22.3 µA at ff 125 °C
1.71 V (a copy of the dcc bench, outside the project), its reach fell to 233 and 234 ps against 250 ps, and the
40% and 60% cases at 400 MHz hit the ends of the code range (127 and 0). At ss −40 °C with 17.4 µA it met every
row (trim step 0.314%, reach 364 and 358 ps), as it did at tt with the passives low and 22.5 µA (reach 268 ps),
and the monitor with 1.92 µA fell low in 100.2 ns at ss −40 °C.

The string's settling, the multiplexer's path spread and the phase detector's mismatch offset at the cold slow
crossing, and the corrector's reach at ff 125 °C, are listed in `signoff/pending` (crossings_open). The sense
filter and the cell's rise and fall miss their rows at the specification's corners too. The duty, line, loop and
model benches were not run at the crossings.
