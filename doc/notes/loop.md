# Closed-loop bench notes

The closed loop first ran on behavioural stand-ins of every block (benches/behavioural), with the logic in Verilator, before the transistor blocks existed. It locked at tt_025C_1v80 from a 44 ps start, 464 ns after acquisition began, which matches the cycle count of the logic (doc/plots/lock_behavioural.png).

The first transistor version of the bench searched the bands and the fine code with alterparam inside ngspice's control language. Every point restarted the transient from a new operating point, which costs about 25 s for the whole top level, so the search alone would have taken half an hour. The search now runs on the line with its corrector, splitter and bias in two transients whose band bits and vctrl step through a schedule, with vctrl for each code taken from a DC sweep of the bias, string and follower. Vectors that the control language creates after a run belong to that run's plot and vanish at the next run, which broke the first search loop; the schedule needs no such state.

Each point of the schedule is measured from the ph0 edges through ph4 to ph8, taking the next edge each time, because pairing ph8 with the nearest ph0 edge fails once the line is more than half a period off. The last window of a schedule first had no ph8 edge, because the transient ended less than one line delay after it. Two periods are now added at the end.

The band scan and the code scan disagree by up to about 30 ps at the same band and code (band 9, fine 63: +52 ps in the band scan, +18 ps in the code scan, tt_025C_1v80), which points to slow settling of the switched loads after a band change. The bench uses the band scan only to choose the band and takes the lock code and the preset from the code scan, where the band is held.

With the logic in d_cosim, the operating point first failed to converge, because every output of the logic was unknown at time zero and the bridges drove all logic inputs of the top level to mid-supply. Unknown outputs now take their reset values, and the operating point converges by gmin stepping.

The closed loop on transistors first ran at about 7.4 CPU seconds a simulated ns, because its decks set neither one thread nor KLU, and the 1.1 us run it was sized for did not finish in its time limit. Every deck of the loop bench now runs with `set num_threads=1` and `.options klu`, and the closed loop halts itself: a stop condition on the lock flag pauses the run, a second one ends it 16 reference cycles later (32 before the change in Critical path), and a run that never locks ends at 800 ns. With the logic in d_cosim ngspice still lowers trtol to 1, and the deck of 2,004 MOSFETs (1,994 in zebel_top and the bench's clkbuf_4), 144 res_high_po and 113 cap_mim_m3_1 costs about 3.4 CPU s a simulated ns at tt_025C_1v80 run outside signoff on an idle machine (run L of an earlier release), and about 5.3 under signoff's ngspice settings in CI (run B of an earlier release). A pause shows in the log as "simulation interrupted", so the bench's run procedure accepts that message only as often as a stop condition was met.

The lock detector first waited for the whole 16-update window after the first reversal. It now passes at the window's fourth reversal, which at a dither of one code an update is four updates after the first reversal, and saves about 12 logic cycles of the closed loop.

The preset was first written through piecewise-linear sources that held each write for two logic cycles, because the divider's phase is not known when the deck is written, and the line carried no edge for the first 145 ns. The writes now come from a small clocked writer in the bench's Verilator library (benches/lib/zebel_loop_logic.v), which launches each write on a falling edge of clk_ctl once the logic's reset synchroniser has released. A second d_cosim instance in the same deck crashed ngspice, so the writer and the product's wrapper are built into one library in the run folder, with the preset band and code as parameters. The first writer cleared CTRL.enable so that the outputs would show the preset registers, but that also turned the bias off, and the line then carried no edge until the bias had restarted, about 30 ns after the preset load. The writer now sets CTRL to enable, preset, hold and restart, so the line takes the preset codes with the integrator held, and clears hold two cycles later.

The bias was off in reset (bias_en reset to 0), so every start began with the bias's start-up of about 100 ns. bias_en now resets to 1, as CTRL.enable does, and the bench gives rst_n a falling edge at 0.5 ns so that the asynchronous reset acts at once. The line then carries edges from the first cycles, and after the preset load at about 99 ns ph8 settles 53 ps early within 8 ns (run L).

The reset synchroniser and the four writes took one logic cycle (16 ns) each, so the preset loaded about 99 ns after reset and the first update came at about 130 ns. The bench now gives the library a further input, c_boot, with five pulses of 1 ns from 4 to 13 ns, and the library clocks the logic and the writer from them until the CTRL write is in. It then moves the logic to clk_ctl on a falling edge of clk_ctl, where both clocks are low, and the preset loads on the next rising edge of clk_ctl, between about 15 and 35 ns, two logic cycles ahead of the first update as before. With ENABLE_CYCLE set the library runs on clk_ctl from reset.

d_cosim gives zeros at the operating point, and the model's registers stay zero until a clock edge applies the reset. The bias enable was therefore off in the operating point of every deck with the logic in d_cosim, and the bias took about 60 ns to start. The old preset load at 99 ns hid this. In run tt1 (below) the faster preset loaded at 34 ns while vctrl still sat at 1.17 V, and the settling run read its preset 3.9 ps from lock and a settling time of 4.8 ns, which were wrong. The library now holds its outputs at zero until the logic is first clocked and carries the outputs that reset high (mode, trim6, the bias enable and bank a of the interpolator) inverted, with the bridges of that group turned to match, so that zero is the reset state. The operating point then has the bias on and the line in band 8.

The code scan that sets the preset ran at the default trtol of 7, while the closed loop runs at trtol 1. At the 40 ps largest step the scan then reads the line about 4 ps longer, so the preset lands further than 50 ps from lock. The code scan now runs at trtol 1 as well. The band scan stays at trtol 7, because it only chooses the band.

The loop deck and the code scan still disagree at the preset. In run B at tt_025C_1v80 the scan put lock at fine 57.1 and the preset 50 ps early at fine 42, while the loop read the preset 56.2 ps early in the logic cycle before its first update and locked at fine 58. At ss_125C_1v71 the scan put the preset 50 ps late at fine 52 of band 4, and the loop read it 120.8 ps late. The scan drives vctrl from an ideal source at the levels of the DC table, and its phase nodes drive stand-in loads rather than the phase detector, sampler and sense. The bench prints the preset's error as the loop deck reads it (initial_error_ps), so the start is at least as far from lock as the specification asks.

In a CI run of commit 9f9c23c, stopped before its end, the band scan at trtol 7 proposed band 3 at ss_125C_1v71 (fine 63 +2.4 ps), while the code scan at trtol 1 read band 3 at fine 63 as 0.1 ps early, and the bench stopped there. The bench now goes on to the next band when the code scan finds the proposed one early at fine 63, as the band search would, and in run B it chose band 4.

## Dead settings in the band scan

A setting slower than 1.4 T may carry no edges, and the scan procedure reads it as dead (model notes, Dead settings). A dead band at fine 63 is neither early nor late. The bench prints it on a line of its own with their count (dead_bands_fine63) and proposes the first live band that is late at fine 63. Where the code scan finds that band still early at fine 63, the bench goes on to the next live band. Where no live band is late, it prints locked = 0 and stops. A dead band below the proposed one is reported, because the logic's band search ends in cal_fail on an invalid band after a valid early one, while the preset passes that search by. A dead code in the code scan, or a dead code in the transistor run, stops the bench with an error, since the lock band's codes lie below one period and must carry edges.

## Loop at ff_n40C_1v89 on the bottom-plate cell

With the cell of commit 5c2f573 (coarse MIMs switched at the bottom plate, coarse load added in mode 1) the line reaches one period at 500 MHz at ff_n40C_1v89, and the loop bench locks there. Run LF is `signoff sim signoff/zebel.toml loop --corner ff_n40C_1v89 --samples 0 --out build/loop_ff` at commit 84ae4d7, on the schematic.

| Figure | Run LF |
|---|---|
| band 14 / band 15 at fine 63, band scan (ps) | −4.98 / +72.46 |
| dead bands at fine 63 | 0 |
| lock band, lock point, preset | band 15, fine 41.56, fine 19 |
| step at the lock point (ps a code) | 2.602 |
| fit residual (ps) | 4.69 |
| settling run: error at the preset (ps) | −49.49 |
| settling run: lock flagged after the first update (ns) | 448.0 |
| settling run: settling time (ns) | 342.9 |
| settling run: held code | 42 |
| transistor run: error at fine 40, 41, 42, 43 (ps) | −4.66, −1.92, +0.71, +3.37 |
| decisions right / judged | 4 / 4 |
| locked | 1 |
| static phase error at fine 42 (ps) | 0.71 |
| power (mW) | 7.809 |
| model settling time (ns), settling_error_pct | 320.0, 6.7% |
| scan against hold, fine 32 (ps) | 0.12 |

The bench took 1,783 s of wall time beside two to four other ngspice processes. Its analysis CPU was 347 s for the band scan (two runs), 864 s for the code scan, 3 s for the fit, 1,004 s for the settling run (577.8 simulated ns) and 1,081 s for the transistor run, about 55 CPU minutes in all. signoff sim judged the power row at this corner too and found it met, 0.19 mW under the 8 mW of the specification. D(15,63) at 400 MHz is 2.075 ns on this cell, so the loop still cannot lock at 400 MHz at ff_n40C_1v89.

## Two-run form

The full transistor closed loop needed about 50 CPU minutes at tt_025C_1v80 and 41 at ss_125C_1v71 in an earlier CI run (first-cut line), and about 30 at tt on the present line (run K below), at the 30 minutes a corner past which the specification's two-run form serves. The loop bench therefore runs two runs in its place, and `make loop-full CORNER=...` runs the whole transistor loop outside signoff.

The bench first reads the line. The band scan holds fine 63 in each band on the line with its corrector, splitter, bias, string and follower, and only proposes the band. The code scan then reads seven codes of that band (fine 0, 16, 32, 40, 48, 56 and 63) on the whole top level at trtol 1 and the loop's largest step, with every logic output held by piecewise-linear sources, so it sees the same devices and time steps as the closed loop. It runs as two transients side by side, each outward from the middle of the band (fine 40, 32, 16 and 0, then fine 48, 56 and 63), and holds each code 12 periods, so that its window holds the ph0 edges eight to ten periods after the change (see Scan agreement). The band scan runs in three parts side by side: bands 0 to 5, then bands 6 to 10 led by band 5, then bands 11 to 15 led by band 10. A led part starts cold in the setting before its first and holds it six periods unread, so that every band but band 0 follows a step from the band below, as in one run. Both scans come from one procedure (benches/lib/scan.tcl), which the model bench uses too.

The settling run is the closed loop with the logic in d_cosim on the loop's own path: the transistor phase detector, sampler, bias, string and follower, and a line and divider fitted to the code scan. The fitted line is eight equal behavioural cells whose delay follows vctrl through the scanned codes, and the fitted divider has the transistor divider's delay. The fit is checked against the scan at every scanned code in a run of the fitted line alone and corrected twice, and the worst difference left is printed as fit_residual_ps. The corrector, splitter, sense, comparator, monitor, multiplexers and interpolator carry no signal into the loop from a preset and are left out of this run.

Beside it, the transistor run holds the top level at six codes of the lock band, ten reference cycles each after four to settle, in two decks side by side: a scanned code at least 12 ps early, the two codes about the scan's lock point and one on each side of them, and a code about 12 ps late (fine 63 where the band ends sooner). It shows the divider's count of eight reference cycles, the phase detector's decisions as the logic reads them, the pattern, and the error and supply power at each code. The bench prints locked = 1 only when the settling run holds lock, the count is right, every decision where the error lies beyond 4 ps (four times the detector's nominal offset) has the sign that corrects it, both signs are shown, and the pattern is valid at the code where the settling run holds lock. The first deck starts cold in the first code and runs the first three codes. The second starts cold in the third code, holds it for a lead of six periods (54 periods less six logic cycles), and runs the last three, so that every code starts at the same point of the logic cycle as in one deck and its decisions are read on the same edges. Both decks start the divider in the same state, and its first rising edge of clk_ctl falls at 2.88 ns in each (run N1 below). The static phase error and the power are the transistor run's, at that code. The first code's reading is compared with the code scan's reading of the same setting (scan_hold_difference_ps, project row scan_hold_agreement, at most 1 ps). That code is the largest scanned code at least 12 ps early that the scan stepped to, never the first code of a half, which the scan reads as if held from a cold start (fine 32 at the tt lock point).

## Full transistor closed loop

`make loop-full CORNER=tt_025C_1v80` was run once (commit c785a18, before the bench's faster preset and scans side by side, run K, outside signoff, the kit's tt models through benches/lib/corner.tcl). It runs the same band and code scans and then the whole top level on transistors, logic in Verilator, from the preset at band 10, fine 34.

| Figure | Run K, full transistor loop | Run F, two-run form |
|---|---|---|
| error at the preset (ps) | −45.3 | −51.7 (settling run, fitted line) |
| locked | 1 | 1 |
| lock flagged after the first update (ns) | 384 | 400 |
| settling time (ns) | 293.5 | 294.8 |
| held code | 53 | 54 |
| static phase error (ps) | 0.83 (mean of the final cycles) | 1.78 (transistor run at fine 54) |
| power (mW) | 5.689 | 5.689 |
| simulated (ns) | 579.1 | 593.9 |

The closed loop alone took 2,330 s of wall time at 75 to 83% of one core on a machine shared with other runs, about 30 CPU minutes, and the whole target 3,256 s with its scans. That is at the 30 CPU minutes a corner past which the two-run form serves, so CI keeps the two-run form at every corner, whose settling and transistor runs cost about 23 and 10 CPU minutes. The settling run of the two-run form agrees with the full loop within 1.3 ns of settling time. ss_125C_1v71 and ff_n40C_1v89 were not run in this form.

## Convergence against half the step

The loop bench was run once more at tt_025C_1v80 with half the largest time step in every deck (`ZEBEL_STEPS_PER_PERIOD=100 signoff sim signoff/zebel.toml loop --corner tt_025C_1v80 --samples 0`, commit c785a18, before the bench's faster preset, run H, 44 minutes of wall time on a loaded machine). Run F is the CI run of commit 7565d5e at the bench's normal step (50 steps a period, 40 ps). Both are schematic runs.

| Figure | Run F (40 ps) | Run H (20 ps) |
|---|---|---|
| code scan, band 10 at fine 48 (ps) | −16.52 | −16.51 |
| lock point (fine code) | 53.84 | 53.88 |
| step (ps a code) | 2.831 | 2.809 |
| transistor run, error at fine 53 / 54 (ps) | −1.17 / +1.78 | −1.24 / +1.68 |
| transistor run, error at fine 48 (ps) | −15.35 | −15.33 |
| decisions right / judged | 6 / 6 | 6 / 6 |
| settling run, lock flagged after the first update (ns) | 400 | 416 |
| settling run, settling time (ns) | 294.8 | 280.8 |
| settling run, held code | 54 | 53 |
| static phase error (ps) | 1.78 | 1.24 |
| power (mW) | 5.689 | 5.700 |
| scan against hold (ps) | 1.59 | 1.66 |

The transistor run's errors agree within 0.1 ps and the code scan within 0.05 ps, so the picosecond figures are converged at the normal step. The settling run differs by one logic cycle (16 ns) in its lock and settling times and holds the neighbouring code, which is the bang-bang dither of one step rather than a step-size error. The static phase error follows the held code, so it reads 1.24 or 1.78 ps depending on which side of the lock point the dither ends.

## Plant file for the model

The bench writes model_plant.txt in its run folder for the phase-domain model's comparison (row model_agreement), one key and value a line, with '#' starting a comment.

| Key | Value |
|---|---|
| period_ps | reference period |
| band | lock band chosen by the scans |
| preset_code | fine code of the preset, 50 ps from lock |
| lock_code | fine code where the code scan crosses one period |
| ps_per_code | slope of the code scan at the lock code |
| settle_settling_time_ns | settling time of the settling run |
| code CODE OFFSET_PS | one line for each scanned code of the lock band: ph0-to-ph8 delay less one period, negative when early, as printed in band_B_fineC_offset_ps |

After the settling run the bench runs `python3 -m model.settle` on the file and prints the model's settling time and settling_error_pct (row model_agreement), the model's settling from the same preset on the same scan against the settling run's.

## Failures met in the two-run form

The band scan read band 9 at fine 63 about 31 ps higher than a deck that holds the setting (design review DR26). Its reading window held the ph0 edges of the last two periods of each setting, and the ph8 edge of the last of them crossed the line after the next setting had been applied. The window now holds the ph0 edges two and three periods before the change. The band scan on the top level then read band 9 at fine 63 as +17.9 ps at trtol 7 (the deck of its own read +19.2 ps) and the code scan +13.8 ps at trtol 1.

The first settling run kept every block but the line and divider on transistors and had not finished after 40 CPU minutes at tt_025C_1v80 and was stopped. Behavioural stand-ins for the corrector, splitter, sense, comparator, monitor, multiplexers and interpolator did not help (341 s of analysis for the first 60 ns), because their sharp transitions, the comparator's above all, set small time steps. The fitted cell itself had a hard threshold on its input, which put up to a time step of noise on every cell: ph0 to ph8 moved by about ±12 ps from one period to the next at a fixed code. The cell now ramps towards a target that follows its input smoothly, which leaves about ±1.5 ps, and its softer output edges cost fewer time points. The run keeps only the loop's own path (about 2.5 CPU s a simulated ns at tt, loaded machine).

## Bench time

In the clean-clone CI run of commit 7565d5e (run F of the README) the loop bench took 46.6 minutes of wall time at tt_025C_1v80, and signoff starts it about 13 minutes in, so it set the length of CI. The bench then ran two ngspice processes side by side in every part (three in the band scan and the last part since Critical path), and the settling run's preset loads about 65 ns sooner.

| Part | Before | Run tt1 | Run tt2 |
|---|---|---|---|
| vctrl table (DC) | 16 s (tt0) | 16 s | 11 s |
| band scan, 16 bands at fine 63, trtol 7 | 291 s, one run (tt0); 5.6 min (F) | 132 s, two runs of 8 bands | 152 s (145 and 143 s CPU) |
| code scan, 7 codes, top level at trtol 1 | 600 s, one run of 9 periods a code (tt0); 12 min (F) | 496 s, two runs of 12 periods a code | 462 s (453 and 355 s CPU) |
| fit and the logic library | 4 and 13 s (tt0) | 4 and 14 s | 6 and 14 s |
| settling run | 28.5 min for 594 simulated ns (F) | 1366 s for 577.9 ns (1362 s CPU) | 1343 s for 545.9 ns (1339 s CPU) |
| transistor run, six codes of 18 periods | 20 min (F) | 967 s (960 s CPU) | 1009 s (1002 s CPU) |
| whole bench | 46.6 min (F) | 2024 s (33.7 min) | 1990 s (33.2 min) |

Wall times unless marked CPU, which is ngspice's analysis time from `rusage all`. Run tt0 is `signoff sim signoff/zebel.toml loop --corner tt_025C_1v80 --samples 0 --out build/loop/tt0` at commit ab60f00, stopped after its fit, so its settling and transistor runs are not measured here. Runs tt1 (commit ab98d9a, `--out build/loop/tt1`) and tt2 (commit 851ba4f, `--out build/loop/tt2`) are the same command on the schematic. All three ran beside five to seven other ngspice processes on the 8 cores (load average about 9). The bench prints each part's wall time and each deck's analysis CPU, time points and wall time in its log, on lines that are not figures ("time of the band scan: ...").

The changes, each judged by these runs:

- Both scans run in two halves side by side (scan::run_parts). The band scan's readings in run tt1 match run tt0's within 0.3 ps in every band but band 13 (3 ps), because the upper half starts in band 8 itself. Together the scans took 754 s in run tt1 against 891 s in run tt0, although the code scan now holds each code 12 periods rather than 9.
- The logic reaches the preset in about 34 ns rather than 99 ns (see the preset writer above), so the first update comes at 66 ns rather than about 130 ns. In run tt2 the settling run read its preset 50.9 ps early, locked 416 ns after its first update and stopped at 545.9 ns. In run tt1 the bias was still starting when the preset loaded, so that run's settling figures are not valid, though its times are.
- The settling deck saves only the vectors it writes (.save), and the kit inverters on logic outputs that reach nothing in it (mode, band, trim, edge and interpolator selects) are left out. Its cost was 2.45 CPU s a simulated ns in run tt2 against about 2.5 before, which is within the spread of a loaded machine.

The settling run is still the longest part, at about two thirds of the bench. The bench took 33 minutes on a machine loaded past its 8 cores, short of the 30 aimed at. The time steps and trtol of every run are unchanged, as were the settling run's stop on the lock flag plus 32 reference cycles and its limit of 800 ns.

## Critical path

The bench's parts run one after another: the vctrl table, the band scan, the code scan, the fit and the logic library, then the settling run beside the transistor run. Each part lasts as long as its longest deck, and the settling run is about two thirds of the whole. Its length is set by the loop itself (preset load at about 34 ns, first update 32 ns later, lock flagged about 416 ns after that), and its cost by its circuit, trtol 1 and the 40 ps step, none of which changed here. Three changes shorten the path without changing what is read:

- The band scan runs in three parts rather than two (bands 0 to 5, 6 to 10 and 11 to 15, the later two led by the band below). Its longest deck falls from 100 to 76 simulated ns. Its readings moved by at most 0.8 ps (band 12), and it chose band 10 as before.
- The settling run ends 16 reference cycles after the lock flag rises rather than 32. After the flag the locked gear holds the code, so the last 16 cycles repeated the first. Cut at 16 cycles, run B0's settling run gives the same settling time (314.8 ns), lock time and held code, and its static error over the hold moves from 2.81 to 3.12 ps. The settling run is 32 ns shorter.
- The transistor run is two decks side by side (Two-run form), 108 and 120 simulated ns rather than one of 216 ns. The lead adds 12 ns and one operating point. This part is shorter than the settling run at tt_025C_1v80 either way, so the split does not shorten the path there. It keeps the transistor run off the path where the settling run is the shorter of the two, as at ff_n40C_1v89 in run LF.

Run B0 is `signoff sim signoff/zebel.toml loop --corner tt_025C_1v80 --samples 0 --out build/base` in a worktree of commit 58d91cf, the bench before these changes. Run N2 is the same command at commit 07a27b4 (`--out build/new2`), started 34 minutes after run B0 had ended. Both are schematic runs. Other work held the load average at about 7 to 10 through run B0 and through run N2's scans, but it fell to 3 to 6 during run N2's settling and transistor runs, so run N2's times there are flattered. Time points and simulated time do not depend on the load, and on those the longest decks in a row fall from 54,943 to 51,635 points (6%) and the bench as a whole from 81,341 to 80,501 points, the fit left out.

| Part, longest deck | Run B0 | Run N2 |
|---|---|---|
| band scan | 100 ns, 3,403 points, 126 s (224 s CPU in two decks) | 76 ns, 2,522 points, 96 s (262 s CPU in three decks) |
| code scan | 100 ns, 8,199 points, 480 s (801 s CPU in two decks) | the same decks, 400 s (697 s CPU) |
| fit | 3 s | 3 s |
| settling run | 545.9 ns, 43,341 points, 1,173 s (1,169 s CPU) | 513.9 ns, 40,914 points, 914 s (912 s CPU) |
| transistor run | 216 ns, 17,077 points, 973 s (967 s CPU) | 108 and 120 ns, 8,624 and 9,361 points, 516 s (983 s CPU in two decks) |
| whole bench | 1,804 s, 52.7 CPU min | 1,436 s, 47.6 CPU min |

Wall times unless marked CPU, which is ngspice's analysis time, summed over every deck but the vctrl table for the whole bench. The same deck costs more CPU on a busier machine. bands_1 took 146 s of CPU in run N1 at a load of about 11 and 87 s in run N2 at about 7.5, so CPU minutes from loaded runs compare only at equal load, and time points are the better measure of the work.

The figures of the two runs, tt_025C_1v80:

| Figure | Run B0 | Run N2 |
|---|---|---|
| band, preset code, lock point, step (ps a code) | 10, 33, 53.74, 2.775 | 10, 33, 53.74, 2.775 |
| code scan at fine 0, 16, 32, 40, 48, 56, 63 (ps) | −121.67, −84.40, −52.90, −35.61, −15.93, 6.27, 28.64 | the same |
| fit residual | 2.70 ps | 2.70 ps |
| settling run: error at the preset, lock time, settling time, held code | −50.51 ps, 416.0 ns, 314.8 ns, 54 | −50.51 ps, 416.0 ns, 314.8 ns, 54 |
| settling run: static error over the hold | 2.81 ps (32 cycles) | 3.12 ps (16 cycles) |
| transistor run: error at fine 32, 52, 53, 54, 55, 59 (ps) | −53.87, −7.02, −2.59, 0.67, 3.79, 15.70 | −53.87, −7.02, −2.59, 0.83, 3.79, 15.67 |
| decisions at those codes | (0,0) (0) (0) (1) (1,1) (1) | the same |
| decisions right / judged, divider counts | 4 / 4, 13 counts of 8 | 4 / 4, 13 counts of 8 |
| locked, static phase error, power | 1, 0.67 ps, 6.028 mW | 1, 0.83 ps, 6.014 mW |
| model settling time, settling_error_pct | 288.0 ns, 8.5% | 288.0 ns, 8.5% |
| scan_hold_difference_ps (fine 32) | 0.39 | 0.39 |

Fine 54 is the first code of the second deck, which follows six periods at fine 53 from a cold start rather than 18 periods after a step from fine 52, and it reads 0.16 ps later, with 0.2% less power. Everything else read from the transistor run is within 0.03 ps.

Run N2S is the same command at ss_125C_1v71 at commit 07a27b4 (`--out build/new2_ss`), schematic, at a load average of 3 to 5. The old bench was not run at ss_125C_1v71 at this commit, so it has no before. The band scan read band 15 dead and chose band 4 (band 3 −46.04 ps, band 4 +29.56 ps at fine 63), and the code scan put lock at fine 51.58 and the preset at fine 24. The settling run read its preset 52.08 ps early, locked 512 ns after its first update, settled in 402.6 ns, held fine 51 and stopped at 610.1 ns. The bench printed locked = 1, a static phase error of 1.84 ps and 6.457 mW at fine 51, 4 of 4 decisions right, 13 divider counts of 8, scan_hold_difference_ps = 0.29 and settling_error_pct = 0.6. It took 1,168 s of wall time: 56 s for the band scan, 262 s for the code scan, 3 s for the fit and 828 s for the settling run (824 s CPU, 44,225 points) beside the transistor run (308 and 330 s CPU in two decks).

The code scan could not be split further. Run N1 (commit a5d9b80, `--out build/new1`) read the lower half in two parts, fine 40 and 32, then fine 16 and 0 led by fine 32, which took its longest deck from 100 to 76 simulated ns. Fine 16 then read 0.12 ps later, because it no longer followed what was left of the step from fine 40, and fine 0 0.03 ps later. Every other scan reading, the preset and the lock point were unchanged. The fit, which corrects the fitted line three times against its own time-stepped readings, turned those changes into fitted delays that differ by up to 0.4 ps a cell (3.2 ps over the line at fine 56). The settling run then read its preset 51.86 ps early rather than 50.51 ps, settled in 310.8 ns rather than 314.8 ns, and settling_error_pct moved from 8.5 to 7.3. The code scan therefore stays in two parts, and run N2 repeats run B0's scan readings exactly. A change to any code scan reading, however small, will move the settling figures by about this much.

## Scan agreement

In run tt0 the ascending code scan read fine 48 of band 10 at −16.5 ps, five to seven periods after the step from fine 40, and the reading was still rising by about 0.2 ps a period at the end of the hold. Two decks cut from that run's code scan deck (build/loop/probe, the same top level, models and options, tt_025C_1v80, schematic) show the cause. Held from a cold start, fine 48 reads −14.9 ps (±0.1 ps) from the second period on. After a step from fine 40 it reads −15.8 ps five periods later and −15.2 ps twenty periods later. vctrl follows vdac within about four periods, but vhi and vlo, the string's references from the bias, fall by 5.3 and 2.3 mV at the step and recover with a time constant of about 20 ns (ten periods), and vctrl is still 3 mV (0.35 code) low five periods after the step. Each step upward adds to what is left of the earlier ones, so the scan read fine 48 1.6 ps early where a single step leaves 0.8 ps. The closed loop moves one code an update, which leaves about 0.1 ps.

A longer hold alone would need about 20 periods a code. The code scan now reads each half of its codes outward from the middle of the band (scan::outward): fine 40, 32, 16 and 0 in one run and fine 48, 56 and 63 in the other. Each run starts on its first code, so fine 40 and 48 follow only the change from band 8, fine 32 and 56 follow a single step of eight codes, and no code follows a run of steps in one direction. Each code is held 12 periods, so the window holds the ph0 edges eight to ten periods after the change. The readings of run tt1 against those of run tt0 (ascending, 9 periods a code):

| Fine code | 0 | 16 | 32 | 40 | 48 | 56 | 63 |
|---|---|---|---|---|---|---|---|
| run tt0, ps | −120.48 | −85.68 | −53.70 | −36.04 | −16.52 | 6.13 | 28.81 |
| run tt1, ps | −120.18 | −83.37 | −51.55 | −34.51 | −14.91 | 7.24 | 29.72 |

The lock point moved from fine 53.84 to 53.39 and the preset from fine 34 to 33. At the end of their holds in run tt1 the readings still moved by about 0.15 ps a period at fine 16 and 0.05 ps a period at the other codes stepped to. With the references' recovery of about ten periods, that leaves about 0.5 ps at fine 32, 56 and 63 and about 1.5 ps at fine 16, while fine 40 and 48 are read as held.

In runs tt1 and tt2 the checked code was fine 48, the first code of the upper run, which the scan read at −14.91 ps and the transistor run within 0.02 ps of that (scan_hold_difference_ps = 0.02, tt_025C_1v80). At the tt lock point that code was a held reading in the scan, so the figure did not test the codes stepped to, and the check now takes a code that the scan stepped to. No loop bench had run with that choice when these notes were written. ss_125C_1v71 has not been run since the change to the reading order (1.86 ps before).

The slow recovery of vhi and vlo belongs to the bias and the string. The bench only works around it.

## Failures met in cutting the bench time

`make loop-full` stopped at once with "environment variable SIGNOFF_NETLIST is not set", because the test for a run outside signoff asked spice::env for the variable without a default, which raises. The bench now tests the environment directly, and run K (Full transistor closed loop) is the loop-full run made after the change.

Run tt2 wrote preset_code 59 in model_plant.txt (the hand-off file for the phase-domain model), because the transistor run's loop reuses the name of the preset code. The file now takes the preset saved before that loop (commit 34159a8), which no loop bench had run when these notes were written. Every other line of the file was right.

The two step decks first ran outside signoff without its .spiceinit (ngbehavior=hsa among others). They spent about 5 minutes on the operating point and were stopped. Decks cut from a run folder must be run with SPICE_USERINIT_DIR set to that run's spice folder.

## Duty loop polarity

The phase-domain model's first run at tt_025C_1v80 ended every lock case in dcc_fail with the trim at 0. sense8 is the auxiliary inverter's output, the inverse of ph8, and the top level took the comparator's output as cmp_high with the filtered sense8 on its positive input, so cmp_high was high when ph8's duty cycle was below 50%. The logic reads cmp_high as ph8 above 50% and lowered the trim. The comparator now takes vref on its positive input. The duty bench decided on its own comparator output with the sense understood correctly, so it did not show the fault.

## Enable cycle

With ZEBEL_ENABLE_CYCLE=1 (`make enable-cycle`) the loop bench also runs the top level with the fitted line and the transistor divider while the bench's writer clears CTRL and sets CTRL.enable again five logic cycles later. It prints whether clk_ctl keeps its count of eight reference cycles, clock_ok holds, the logic idles while disabled and restarts, and the line carries edges again 150 ns after the restart (enable_cycle_ok, row enable_cycle of the offline configuration). The run costs about 25 CPU minutes, so it is kept out of CI. Its first run, on the top level before the comparator's inputs were swapped, showed the count, clock_ok and the idle state right, and the line without edges after 300 ns, because the inverted duty loop drove the trim down.

A run with the mended comparator and the mended bias (`make enable-cycle` at commit 61a69f7, before the faster preset) stopped in the enable deck at 67.8 ns with "Timestep too small", while its settling and transistor runs ended normally. The bias notes met the same stop at the disable edge of a bias with a one-piece n-diffusion resistor, which the split resistor removed in the bias bench. The cause in the top level has not been found, so enable_cycle stays listed.

The bias now parks that node while off (bias notes, Disable edge). Run E, `make enable-cycle` at commit ba6d061 (schematic, 2,690 s of wall time beside a CI run), then passed the whole cycle: CTRL was cleared at 67.1 ns and set again at 147.1 ns, clk_ctl counted eight reference cycles throughout, clock_ok never dropped, the logic idled while disabled and restarted at once, tap8 carried 42 edges in the 40 periods after the restart, and enable_cycle_ok = 1. Its enable deck took 1,513 CPU s. The same run's settling run locked and printed settling_error_pct = 3.6 at tt_025C_1v80.
