# Crossings

`make crossings` runs each block's shortest bench once at four crossings outside the specification's corners, from
`offline/zebel_offline.toml`: ss at −40 °C and 1.71 V (resistors and capacitors high), ff at 125 °C and 1.71 V
(low), and tt at 25 °C and 1.8 V with the passives low and with them high. The line is covered by its cell bench.
The figures below are from one run (run X) of the blocks of commit 939f42d on the schematic, with the bench's own
project rows judged at each crossing. The bbpd bench runs its 10 mismatch samples there too.

| Row (limit) | ss −40 °C 1.71 V | ff 125 °C 1.71 V | tt, passives low | tt, passives high |
|---|---|---|---|---|
| bias_sf_current (17 to 23 µA) | **0.65 µA** | **31.6 µA** | **27.7 µA** | **16.0 µA** |
| bias_monitor_current (1.7 to 2.3 µA) | **0.15 µA** | **2.97 µA** | **2.54 µA** | **1.69 µA** |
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
| pi_monotonic (1), pi_dnl (≤ 0.5 LSB) | 1, 0.197 | 1, 0.079 | 1, 0.085 | 1, 0.085 |
| cell_secondary_alone (0) | 0 | 0 | 0 | 0 |
| cell_rise_fall (≤ 0.5 ps) | **31.5 ps** | **21.1 ps** | **24.6 ps** | **26.6 ps** |

The bias is the block that stops working. Its currents follow the resistor's corner and the temperature, and at
ss −40 °C the self-biased reference settles at 0.65 µA, a thirtieth of its design current, which starves the
follower, the corrector and the monitor. This is not mended yet and is listed in `signoff/pending`
(crossing_bias), with the string's settling, the multiplexer's path spread and the phase detector's mismatch
offset at the cold slow crossing. The sense filter and the cell's rise and fall miss their rows at the
specification's corners too. The duty, line, loop and model benches were not run at the crossings.
