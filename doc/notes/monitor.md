# Line monitor

A second zebel_clk_monitor (xmon8 in zebel_top) watches ph8, so the logic can tell a line without edges from a slow one. ph8's tap buffer drives the monitor from its aux_smp output, which the line brings out as mon8 in place of the dummy inverter gate that loaded it before. A kit inverter (sky130_fd_sc_hd__inv_1) is placed at the line and loads mon8 as the dummy gate did, so ph8 and its tap buffer see the same load as before. The inverter drives the route to the monitor (line_clock, 15 fF estimated), and the monitor's output line_ok reaches the logic through a kit buf_1 as d_line_ok. line_ok is high while ph8 has edges.

The monitor is the clock monitor described in the note on the duty-cycle corrector, sense, comparator and clock monitor (section Clock monitor), unchanged. At 400 to 560 MHz each timing capacitor is cleared every half period, so the monitor trips only once ph8 has stopped at one level for about 80 ns. It takes its 2 uA from ib_mon8, a second output leg of zebel_bias sized as ib_mon (low-vt pfet, 3.5/2 um). The leg is its own because the monitor's input diode takes the whole current of the leg it sits on, and two diodes on ib_mon would give each monitor half the current and twice the trip time.

| Port | Block | Direction | Notes |
|---|---|---|---|
| mon8 | zebel_line | output | aux_smp of ph8's tap buffer, the inverse of ph8 |
| ib_mon8 | zebel_bias | output | 2 uA sourced into the line monitor's diode |
| d_line_ok | zebel_top | output | line_ok through a kit buf_1, after d_clock_ok |

The logic synchronises line_ok in two flops. line_ok must fall within 185 ns of ph8's last edge (13 logic cycles at 70 MHz), so that with the synchroniser's two cycles and the register that acts on it the logic clears lock, sets loss_of_lock or ends a search within 16 cycles, and it must rise within 32 ns of ph8's first edge back.

## Bench

The monitor bench (benches/monitor.sp) keeps its clock-monitor part and adds four copies of the line monitor's path, at 400 and 560 MHz, one stopped with ph8 low and one with ph8 high. A pulse source passes through a kit nand2 (stuck low) or nor2 (stuck high) and a kit inverter into ph8, which gives a line-like edge. ph8 feeds a zebel_tap_buffer loaded as in the line (30 fF on the tap output, a kit inverter on each other auxiliary output, the 4 fF and 5 fF wire loads). aux_smp drives a kit inverter, the 15 fF route and a monitor with an ideal 2 uA source of its own. ph8 runs from the start, stops from 300 ns to 600 ns and runs again to 900 ns. The gate switches halfway through the clock level that it passes, so ph8 has no runt pulse at either end of the stop.

Each copy prints the time from ph8's last edge to line_ok's fall, the time from ph8's first edge back to line_ok's rise, and 1 when line_ok stayed above half the supply from 40 ns until the stop and from 40 ns after the restart to the end. The bench also prints the worst of the four copies (line_ok_fall_ns, line_ok_rise_ns and line_ok_held), which the rows line_monitor_time_to_low, line_monitor_time_to_high and line_monitor_no_false_alarm bound at 185 ns, 32 ns and 1 at every corner. The measures are tested on ideal waveforms with known times, different in every copy, and on a line_ok that never falls, which must leave its figures without a number (tests/monitor_measure_test.tcl), and the worst is read from the same waveforms with the frequencies swapped as well.

## Results (schematic)

Runs mon_tt_025C_1v80, mon_ss_125C_1v71 and mon_ff_n40C_1v89 are `signoff sim signoff/zebel.toml monitor --corner CORNER --samples 0 --out build/mon_CORNER` on the bench of commit a28d8a1, with nominal devices. Each took about 2.5 minutes of wall time.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| fall after the last edge, 400 MHz, stopped low, high (ns) | 82.93, 83.15 | 94.37, 94.70 | 73.17, 73.35 |
| fall after the last edge, 560 MHz, stopped low, high (ns) | 82.91, 83.15 | 94.24, 94.67 | 73.17, 73.35 |
| rise after the first edge, 400 MHz, stopped low, high (ns) | 1.57, 1.48 | 2.72, 2.09 | 1.16, 1.06 |
| rise after the first edge, 560 MHz, stopped low, high (ns) | 1.92, 1.47 | 3.45, 2.66 | 1.17, 1.06 |
| line_ok held while ph8 ran (every copy) | 1 | 1 | 1 |
| clock monitor time to low, to high (ns) | 82.72, 1.10 | 94.16, 1.59 | 73.00, 0.78 |

The clock monitor's figures moved by at most 0.02 ns from the bench without the line monitor (82.73 and 1.11 ns at tt, run mon_base_tt of commit 2c7011b), because the new copies set a 50 ps largest step for the whole transient. The slowest fall, 94.70 ns at ss_125C_1v71, leaves more than 100 ns of the 200 ns. With the 2 synchroniser cycles the logic then sees ph8's loss within about 9 logic cycles at 70 MHz.

The bias bench at tt_025C_1v80 (run bias_tt, schematic) reads ib_mon8 at 1.996 uA, equal to ib_mon, with ib_sf, ib_dcc and ib_mon unchanged from the bench of commit 2c7011b (run bias_main_tt). The extra leg raises the off current from 0.710 to 0.749 nA and the start-up time from 94 to 96 ns. The bias bench was not run at ss_125C_1v71 or ff_n40C_1v89, and no bench ran the line monitor inside the top level.
