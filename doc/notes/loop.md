# Closed-loop bench notes

The closed loop first ran on behavioural stand-ins of every block (benches/behavioural), with the logic in Verilator, before the transistor blocks existed. It locked at tt_025C_1v80 from a 44 ps start, 464 ns after acquisition began, which matches the cycle count of the logic (doc/plots/lock_behavioural.png).

The first transistor version of the bench searched the bands and the fine code with alterparam inside ngspice's control language. Every point restarted the transient from a new operating point, which costs about 25 s for the whole top level, so the search alone would have taken half an hour. The search now runs on the line with its corrector, splitter and bias in two transients whose band bits and vctrl step through a schedule, with vctrl for each code taken from a DC sweep of the bias, string and follower. Vectors that the control language creates after a run belong to that run's plot and vanish at the next run, which broke the first search loop; the schedule needs no such state.

Each point of the schedule is measured from the ph0 edges through ph4 to ph8, taking the next edge each time, because pairing ph8 with the nearest ph0 edge fails once the line is more than half a period off. The last window of a schedule first had no ph8 edge, because the transient ended less than one line delay after it. Two periods are now added at the end.

The band scan and the code scan disagree by up to about 30 ps at the same band and code (band 9, fine 63: +52 ps in the band scan, +18 ps in the code scan, tt_025C_1v80), which points to slow settling of the switched loads after a band change. The bench uses the band scan only to choose the band and takes the lock code and the preset from the code scan, where the band is held.

With the logic in d_cosim, the operating point first failed to converge, because every output of the logic was unknown at time zero and the bridges drove all logic inputs of the top level to mid-supply. Unknown outputs now take their reset values, and the operating point converges by gmin stepping.

The closed loop on transistors first ran at about 7.4 CPU seconds a simulated ns, because its decks set neither one thread nor KLU, and the 1.1 us run it was sized for did not finish in its time limit. Every deck of the loop bench now runs with `set num_threads=1` and `.options klu`, and the closed loop halts itself: a stop condition on the lock flag pauses the run, a second one ends it 32 reference cycles later, and a run that never locks ends at 800 ns. With the logic in d_cosim ngspice still lowers trtol to 1, and the deck of 2,004 MOSFETs (1,994 in zebel_top and the bench's clkbuf_4), 144 res_high_po and 113 cap_mim_m3_1 costs about 3.4 CPU s a simulated ns at tt_025C_1v80 run outside signoff on an idle machine (run L of the README), and about 5.3 under signoff's ngspice settings in CI (run B of the README). A pause shows in the log as "simulation interrupted", so the bench's run procedure accepts that message only as often as a stop condition was met.

The lock detector first waited for the whole 16-update window after the first reversal. It now passes at the window's fourth reversal, which at a dither of one code an update is four updates after the first reversal, and saves about 12 logic cycles of the closed loop.

The preset was first written through piecewise-linear sources that held each write for two logic cycles, because the divider's phase is not known when the deck is written, and the line carried no edge for the first 145 ns. The writes now come from a small clocked writer in the bench's Verilator library (benches/lib/zebel_loop_logic.v), which launches each write on a falling edge of clk_ctl once the logic's reset synchroniser has released. A second d_cosim instance in the same deck crashed ngspice, so the writer and the product's wrapper are built into one library in the run folder, with the preset band and code as parameters. The first writer cleared CTRL.enable so that the outputs would show the preset registers, but that also turned the bias off, and the line then carried no edge until the bias had restarted, about 30 ns after the preset load. The writer now sets CTRL to enable, preset, hold and restart, so the line takes the preset codes with the integrator held, and clears hold two cycles later.

The bias was off in reset (bias_en reset to 0), so every start began with the bias's start-up of about 100 ns. bias_en now resets to 1, as CTRL.enable does, and the bench gives rst_n a falling edge at 0.5 ns so that the asynchronous reset acts at once. The line then carries edges from the first cycles, and after the preset load at about 99 ns ph8 settles 53 ps early within 8 ns (run L).

The code scan that sets the preset ran at the default trtol of 7, while the closed loop runs at trtol 1. At the 40 ps largest step the scan then reads the line about 4 ps longer, so the preset lands further than 50 ps from lock. The code scan now runs at trtol 1 as well. The band scan stays at trtol 7, because it only chooses the band.

The loop deck and the code scan still disagree at the preset. In run B at tt_025C_1v80 the scan put lock at fine 57.1 and the preset 50 ps early at fine 42, while the loop read the preset 56.2 ps early in the logic cycle before its first update and locked at fine 58. At ss_125C_1v71 the scan put the preset 50 ps late at fine 52 of band 4, and the loop read it 120.8 ps late. The scan drives vctrl from an ideal source at the levels of the DC table, and its phase nodes drive stand-in loads rather than the phase detector, sampler and sense. The bench prints the preset's error as the loop deck reads it (initial_error_ps), so the start is at least as far from lock as the specification asks.

In a CI run of commit 9f9c23c, stopped before its end, the band scan at trtol 7 proposed band 3 at ss_125C_1v71 (fine 63 +2.4 ps), while the code scan at trtol 1 read band 3 at fine 63 as 0.1 ps early, and the bench stopped there. The bench now goes on to the next band when the code scan finds the proposed one early at fine 63, as the band search would, and in run B it chose band 4.

## Two-run form

The full transistor closed loop needs about 50 CPU minutes at tt_025C_1v80 and 41 at ss_125C_1v71 in CI, over the 30 minutes a corner past which the specification's two-run form serves. The loop bench therefore runs two runs in its place, and `make loop-full CORNER=...` runs the whole transistor loop outside signoff.

The bench first reads the line. The band scan holds fine 63 in each band on the line with its corrector, splitter, bias, string and follower, and only proposes the band. The code scan then reads seven codes of that band on the whole top level at trtol 1 and the loop's largest step, with every logic output held by piecewise-linear sources, so it sees the same devices and time steps as the closed loop. Both scans come from one procedure (benches/lib/scan.tcl), which the model bench uses too.

The settling run is the closed loop with the logic in d_cosim on the loop's own path: the transistor phase detector, sampler, bias, string and follower, and a line and divider fitted to the code scan. The fitted line is eight equal behavioural cells whose delay follows vctrl through the scanned codes, and the fitted divider has the transistor divider's delay. The fit is checked against the scan at every scanned code in a run of the fitted line alone and corrected twice, and the worst difference left is printed as fit_residual_ps. The corrector, splitter, sense, comparator, monitor, multiplexers and interpolator carry no signal into the loop from a preset and are left out of this run.

Beside it, the transistor run holds the top level at six codes of the lock band from a cold start, ten reference cycles each after four to settle: a scanned code at least 12 ps early, the two codes about the scan's lock point and one on each side of them, and a code about 12 ps late (fine 63 where the band ends sooner). It shows the divider's count of eight reference cycles, the phase detector's decisions as the logic reads them, the pattern, and the error and supply power at each code. The bench prints locked = 1 only when the settling run holds lock, the count is right, every decision where the error lies beyond 4 ps (four times the detector's nominal offset) has the sign that corrects it, both signs are shown, and the pattern is valid at the code where the settling run holds lock. The static phase error and the power are the transistor run's, at that code. The first code's reading is compared with the code scan's reading of the same setting (scan_hold_difference_ps, project row scan_hold_agreement, at most 1 ps).

## Failures met in the two-run form

The band scan read band 9 at fine 63 about 31 ps higher than a deck that holds the setting (design review DR26). Its reading window held the ph0 edges of the last two periods of each setting, and the ph8 edge of the last of them crossed the line after the next setting had been applied. The window now holds the ph0 edges two and three periods before the change. The band scan on the top level then read band 9 at fine 63 as +17.9 ps at trtol 7 (the deck of its own read +19.2 ps) and the code scan +13.8 ps at trtol 1.

The first settling run kept every block but the line and divider on transistors and had not finished after 40 CPU minutes at tt_025C_1v80 and was stopped. Behavioural stand-ins for the corrector, splitter, sense, comparator, monitor, multiplexers and interpolator did not help (341 s of analysis for the first 60 ns), because their sharp transitions, the comparator's above all, set small time steps. The fitted cell itself had a hard threshold on its input, which put up to a time step of noise on every cell: ph0 to ph8 moved by about ±12 ps from one period to the next at a fixed code. The cell now ramps towards a target that follows its input smoothly, which leaves about ±1.5 ps, and its softer output edges cost fewer time points. The run keeps only the loop's own path (about 2.5 CPU s a simulated ns at tt, loaded machine).

## Duty loop polarity

The phase-domain model's first run at tt_025C_1v80 ended every lock case in dcc_fail with the trim at 0. sense8 is the auxiliary inverter's output, the inverse of ph8, and the top level took the comparator's output as cmp_high with the filtered sense8 on its positive input, so cmp_high was high when ph8's duty cycle was below 50%. The logic reads cmp_high as ph8 above 50% and lowered the trim. The comparator now takes vref on its positive input. The duty bench decided on its own comparator output with the sense understood correctly, so it did not show the fault.

## Enable cycle

With ZEBEL_ENABLE_CYCLE=1 (`make enable-cycle`) the loop bench also runs the top level with the fitted line and the transistor divider while the bench's writer clears CTRL and sets CTRL.enable again five logic cycles later. It prints whether clk_ctl keeps its count of eight reference cycles, clock_ok holds, the logic idles while disabled and restarts, and the line carries edges again 150 ns after the restart (enable_cycle_ok, row enable_cycle of the offline configuration). The run costs about 25 CPU minutes, so it is kept out of CI. Its first run, on the top level before the comparator's inputs were swapped, showed the count, clock_ok and the idle state right, and the line without edges after 300 ns, because the inverted duty loop drove the trim down.
