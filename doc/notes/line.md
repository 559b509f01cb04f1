# Delay line design notes

The delay cell is the hybrid pseudo-differential cell of the dissertation on digitally controlled oscillators (Section 5.1). Each output has a primary inverter from the opposite input, an nfet latch whose gate is fed from the other output through an nfet pass transistor gated by vctrl, a fixed pfet cross-coupled pair, a secondary inverter pair (a pfet and the extra nfet pair) fed from the cell two places earlier through transmission gates with known-state devices, three binary-weighted switched MIM loads and a fixed MIM load.

The line is a chain of five lead cells (L1 to L5), the eight line cells C1 to C8 and two trailing cells, all in the line's mode and coarse code. L1 and L2 take their secondary inputs from the line's input (ck, ckb), every later cell from the cell two places earlier, so the line has no loop. ph0 is the output of L5. The lead factor that sets the number of lead cells, and the choice against a wrap of C1's secondary input from ph7, are in the note on lead cells.

## Control voltage

vctrl comes from the string and follower. The string ends are set by the divider in zebel_bias (46 units above vhi, 68 below vlo, the 63-unit string between), so that fine 0 sits at about 0.70 V at tt_025C_1v80 and fine 63 at about 1.25 V. Below about 0.7 V the latch clamp does not act, and the delay fell with the code over the lowest 8 codes by up to 1.5 ps (line bench at tt_025C_1v80 with the earlier divider of 36 and 40 units, fine 0 at 0.55 V). Raising fine 0 gives up less than 2 ps of each band's span.

## Tap buffer

The input pair of each tap buffer sets its tap's timing, so it is sized by Pelgrom's law rather than at the minimum: nfet 1.0/0.3 um and pfet 2.0/0.3 um, about 25 and 18 mV of vt sigma against about 55 mV for the 0.42/0.15 um nfet of the first cut. The complement phases and the lead outputs carry dummy gates of the same size. The added gate load, about 6.5 fF a node, is taken out of the fixed MIM load of every cell output (2.5 by 2.5 um down to 1.8 by 1.8 um). The cell's own devices are not resized yet.

## Line bench

The line bench (benches/line.tcl) drives the line as the top level does. The clock enters through a kit buffer (sky130_fd_sc_hd__clkbuf_4) and the splitter, or through the corrector at trim 64 for the start from rest. vctrl comes from zebel_bias, zebel_dac and zebel_sf in every transient, and the band bits, the 63 thermometer bits, the trim bits and enable each pass a kit inverter (sky130_fd_sc_hd__inv_1) driven by a PWL source with 50 ps edges. pd0 and pd8 drive zebel_bbpd, clocked by clk_ctl from zebel_div8 through a kit buffer, and clk_ctl also drives the clock monitor, which takes ib_mon. The other auxiliary outputs are loaded by kit inverters and the taps by 30 fF. There is no source between the follower and the line.

Each transient steps through a list of settings. A setting starts 0.4 T before a rising edge of the clock source and is read on the last ph0 edge whose edge reaches ph8 through ph4 before the next switch. After a band change or the operating point the first edge is skipped, because it still carries the earlier setting's timing (up to 35 ps at ss_125C_1v71). A setting is dead when ph8 does not come within 10% of each rail in every period judged, or when a step from ph0 to ph4 or from ph4 to ph8 takes a period or more (a swallowed edge). Dead settings are recorded with their frequency and do not stop the run.

| Run | Frequency | Settings | Steps a period | Figures |
|---|---|---|---|---|
| range | 400, 500 and 560 MHz, one process each | fine 63 in bands 0 to 15, four periods each, judged over the last period, device bypass | 50 | dead settings at each frequency, band assignment for the fine curve |
| lock | 500 MHz | band bisection on late at fine 63 (4 runs, device bypass), code search on ph8's residual (at most 10 runs), then at a nominal corner a walk until late turns between two neighbouring codes (at most 12 runs) | 50, walk 200 | tap_error_max_ps |
| cold | 560 MHz | band 0 fine 0 from rest, 40% and 60% input through the corrector at trim 64, 20 periods, judged over the last five, device bypass | 50 | cold_start_ok |
| second | 400, 500 and 560 MHz, decks of at most four bands | fine curve of the bands given to that frequency, device bypass | 50 | fine_rise_min_ps, band_overlap_min_pct, lock_min_mhz, lock_max_mhz, lead_error_max_ps |
| third | 400, 500 and 560 MHz, one process each | the live holds, two transients from rest with a pwl clock | 50 | live_settings |

The fine curve is read at fine 0 to 16 and every eighth code above (24, 32, 40, 48, 56, 63) in every band, each band at one frequency where its slow end is live. The line has no wrap, so its delay depends little on the input frequency, and the bands are shared out among the three frequencies in runs of neighbouring bands to even out their simulated time. Band 0 is read at 560 MHz for lock_max_mhz. The codes run up in one band and down in the next, so that a band change never moves vctrl. A code is held for two or three periods, enough for the first ph0 edge after the switch to reach ph8. vctrl has not settled then, so each reading lags its code by about the same part of a step, which keeps the sign of a rise but shrinks it. The last code of each band is held for the string's 8 ns of settling as well, so both band ends are settled readings. `make line-sweep CORNER=...` runs the same bench with all 64 codes.

Each frequency's run is cut into decks of at most four bands, so that no single deck sets the wall time. A deck starts in its first band and code and runs for twice the string's settling time before its first reading, because a deck started from the operating point read fine 0 of its first band 5 ps long at ss_125C_1v71 after eight periods (band 6, which set the least overlap at 15.3%). The band at the boundary of two runs is read in full at the frequency where a code costs less time, and at its two ends alone at the other, which is all the overlap with its neighbour there needs. An ends-only read steps to its far end through every eighth code without reading them, because a single full-scale step of the string read the far end 3 ps short after twice its settling time.

The fine, range, cold-start and hold decks run with device bypass (`.options bypass=1`), which takes 20 to 31% off the CPU of a simulated ns. At T/50 its error lies inside that of the time step. The first 200 ns of the 560 MHz fine deck of run base_tt (band 0 up and band 1 down, tt_025C_1v80, commit d6260be, run BX in build/exp) was read at T/50 and at T/200, each with and without bypass, against the T/200 run without bypass:

| Run | CPU | ph0 to ph8, mean and σ of the error | code-to-code rise, rms and worst error |
|---|---|---|---|
| T/50, no bypass | 217 s | +3.21 ps, 0.54 ps | 0.53 ps, 1.86 ps |
| T/50, bypass | 148 s | +3.16 ps, 0.60 ps | 0.50 ps, 1.78 ps |
| T/200, bypass | 417 s | +0.09 ps, 1.02 ps | 0.31 ps, 1.64 ps |
| T/200, no bypass (reference) | 508 s | | |

At T/200 bypass moves single readings by about 1 ps, so the nominal walk of the lock deck, which reads the taps at T/200, and the code bisection run without it.

band_overlap_min_pct takes each pair of bands from the fine curves, at the lower of their two frequencies, where the range run must find both slow ends live. lock_min_mhz comes from the slowest live setting at 400 MHz and lock_max_mhz from band 0 at fine 0 at 560 MHz.

The live holds run after the fine curves, because mode 0 can die at a shorter delay than mode 1 and its slowest setting at or below 1.4 T usually lies inside a band rather than at a band's end. Besides the start setting, three settings are held at each frequency, all through the direct front:

| Setting | Input duty |
|---|---|
| band 0 at fine 0, from rest | 48% and 52% |
| slowest mode-0 setting at or below 1.4 T among the range runs and fine curves | 48% and 52% |
| slowest mode-1 setting at or below 1.4 T, found the same way | 48% and 52% |
| lock band at fine 63 | 44% and 56% |

The lock band is where the loop's band search stops, the first band counted up from band 0 whose fine-63 delay in the range run at that frequency reaches one period (or whose ph8 has no edge). The trim search in the lock band puts at most 16 codes (about 4% at clk_dcc) beyond a target within about 2% of 50%, which the holds at 44% and 56% cover. Where no band reaches one period, the search ends in cal_fail and no lock band is held.

Each frequency runs two transients, one holding band 0 at fine 0 from rest at 48% and one at 52%, each for 20 periods. The other settings are shared out between them, the setting with more duties first, each to the shorter transient. A setting is held for the string's settling time plus 20 periods at its first duty and then for 20 periods at each further duty, in the order 48%, 52%, 44%, 56%, so a setting that is both a slowest setting and the lock band is settled once and held at all four. The clock source is a pwl whose duty changes at the segment boundaries, because a duty change needs no settling. Every hold is judged over its last five periods. Note that a line that dies at 44% enters its 56% hold dead, as it would in the trim search, whose trials follow one another on the running line. ngspice's alter drops a vector of 1,000 numbers or more, so a transient can carry at most 124 periods of clock, and the bench stops with an error before that.

live_settings is the smallest ph0-to-ph8 delay, in periods of the frequency where it happened, of any dead setting in the range, fine, hold or cold runs. The delay that a dead setting reads itself is that of a line already losing its edges, so its delay is taken from a record where the same band and code is live (the smallest such reading at its own frequency, or else at another frequency). Without one, the slowest live setting no slower in band and code gives a lower bound, again from its own frequency first. A dead setting's own delay counts only where neither exists. The bench prints which of these sets the figure. Where no setting is dead, the figure is the largest live delay in periods, and at least 1.4.

The lock point is where the phase detector's decision turns, not where the measured delay equals a period, so the detector's offset, the tap buffers' aux_pd inverters and the follower's output impedance are all in tap_error. The decision is the detector's latch (xbbpd.hold) averaged over the last three periods of an eight-period run, which starts in band 0 and switches to the trial setting after two periods. The code search at T/50 reads ph8's residual as well as the decision. The residual is the time from tap0's edge to tap8's edge, less a period, on the edge that the taps are read from. Each run goes to the code where the residual would cross zero, interpolated between the highest early and the lowest late code so far, or extrapolated at 2.5 ps a code from whichever of them is known. Before the first code run, the lock band's residual at fine 63 from the band search stands in for a late code, where that run settled the band (with device bypass, which is close enough to aim by). After two runs decided the same way, the next code is moved one further in that direction, because the detector's offset puts the turn a little away from zero residual. Every run starts from the operating point, so its decision and taps do not depend on which runs came before, and the search finds the bisection's turn wherever the decision rises with the code. It needed three or four code runs against the bisection's six in the runs of the table under Cost of a corner and a sample.

At a nominal corner the search stops where the bisection stopped (two neighbouring codes, fine 62 early or fine 1 late), and the walk starts one code above the late code at T/200. Until it has seen both decisions it steps away from the decided side, doubling the step up to 16 codes while the decision repeats, and then it halves the gap between the highest early and the lowest late code. A mismatch sample reads its taps at T/50, where the search's neighbouring codes are the turn itself, so each of its code runs writes its taps and no walk follows. Its search runs fine 0 and fine 63 where it needs them, so a band early at every code ends at fine 63 and one late at every code at fine 0. The two codes around the turn give each tap's offset from tap0, averaged over the two, which places the lock point halfway between them. A band whose every code is early, as at ff_n40C_1v89 where no band reaches one period, keeps the residual of its end code in the tap error, and one whose every code is late keeps that of fine 0. A mismatch sample runs the lock deck alone. Device bypass is set for the four runs of the band search and cleared before the code bisection, because it moves the taps and the decisions near the turn.

Every run of the lock deck costs about the same CPU, so the deck's CPU follows its count of runs. At commit 9b32e7c a sample ran 10, or 11 where it needed fine 63, against 12 with the walk that repeated the bisection's two bracket codes, and device bypass takes about a third off each run of the band search. The code search on the residual (commit 718b1ec) brings a sample to seven or eight runs. The figures below are the analysis CPU that the bench prints for the lock deck, before (commit 5dc900f) and after (commit 9b32e7c), all from the schematic at tt_025C_1v80 unless named. Both decks gave the same lock band, turn and tap errors, to the printed 0.01 ps, in every run.

| Lock deck | Before (CPU s) | After (CPU s) | Lock band and turn | tap_error_max_ps |
|---|---|---|---|---|
| nominal | 248 | 205, 208 | band 10, fine 53 and 54 | 2.176 |
| ss_125C_1v71, nominal | 265 | 236 | band 4, fine 52 and 53 | 2.609 |
| sample 1 | 223, 199 | 155, 166 | band 10, fine 57 and 58 | 9.822 |
| sample 2 | 247 | 147 | band 10, fine 57 and 58 | 3.717 |
| sample 3 | 270, 251 | 161, 156 | band 10, fine 55 and 56 | 11.467 |
| sample 4 | 275 | 216 | band 10, fine 57 and 58 | 8.305 |
| sample 5 | 257 | 204 | band 10, fine 48 and 49 | 5.434 |
| sample 6 | 221 | 180 | band 10, fine 53 and 54 | 9.098 |

The first after figure of the nominal corner and of samples 1 to 4 is from run lock_mc4 (`ZEBEL_LINE_JOBS=1 signoff sim signoff/zebel.toml line --corner tt_025C_1v80 --samples 4 -j 2 --out build/lock_mc4`, the whole bench at tt beside the four samples). The other runs used the lock deck alone, run by hand with the netlist and sample headers that signoff writes (seed N for sample N) and an ss header built as signoff builds it (the kit's ss section with both passives high). They are nom_old_tt, nom_old_ss, nom_new2_tt and nom_new2_ss for the corners, old_s1 to old_s4 for the first before figure of samples 1 to 4, and pair_old_sN beside pair_new_sN for samples 1, 3, 5 and 6. The analysis CPU of an ngspice process moved by up to a third with the other work on the machine (up to six other ngspice processes), so the pairs give the fairer ratio, 0.76 over the four.

Two more cuts were left out, because they moved decisions. Runs that start in the lock band instead of band 0 were read in plain decks of the bench's circuit with each code held for 12 periods (runs exp/e50, exp/e200, exp/ss200 and exp/s1_nb to exp/s4_nb). At tt such a run reads the taps at T/200 within 0.01 ps of the band-0 run after three periods. At ss_125C_1v71 the detector's latch comes out of the operating point late and stays late for four periods (fine 45 of band 4), so a lock deck with six-period walk runs from the lock band read fines 52, 51, 49 and 45 as late, against a turn between 52 and 53 (run nom_new_ss). At T/50 a sample's decision near its turn can alternate from one period to the next and settle late in the run. Started in the lock band, sample 2 decided fine 57 late at eight periods and sample 4 decided fine 58 early at six, both against the bisection from band 0. Device bypass in every run of a sample's deck moved the turn of sample 3 from fine 55 and 56 to 54 and 55 and its tap error from 11.467 to 14.747 ps (run new_bp/s3), and moved the taps of sample 4 by up to 1.2 ps at the same turn (run new_bp/s4). The band search with bypass gave the same band in every run of the table, but a band whose fine 63 lies within about a picosecond of the turn can be decided the other way.

The parts of a stage that use one circuit share at most two ngspice processes (ZEBEL_LINE_JOBS sets the count), each running its parts' transients in turn, heaviest part first to the least loaded process, and at most that many processes run at once. Each process holds 1.2 to 1.6 GB, most of it the expanded netlist, and expands the netlist before its first analysis (3 to 8 s with nominal devices, 32 to 85 s with mismatch). The first stage puts the lock deck and the three range runs in two processes and the cold start in a third, and the fine curves and the holds take two processes each, so a corner starts seven processes against 14 before. The lock deck comes first in its process, because its vectors must be made before any tran, and every part frees its plots when done. The bench prints each process's analysis CPU, its CPU in all (user and system time from the shell, which includes the netlist's expansion) and its wall time, and the analysis CPU of each part of a shared process.

### Runs of the line bench

Schematic (transistors with estimated wire loads), nominal devices, through `signoff sim signoff/zebel.toml line --corner CORNER --samples 0 --out build/q_CORNER` with ZEBEL_LINE_JOBS=3 at commit 64410bb (run R), the three corners side by side, so that nine to eleven ngspice processes shared the 8 cores. Run W is the bench of commit d6260be at tt_025C_1v80 on the same machine beside six to eight processes (build/base_tt). Run S is four mismatch samples at tt_025C_1v80 on the lock deck of commit 9b32e7c, which run R's lock deck equals.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| live_settings (at least 1.4) | 1.415, no dead setting | 1.316, band 7 at fine 63 dead at 560 MHz in its holds at 48% and 52%, its delay read live in the range run | 1.400, no dead setting (slowest live 1.072 T) |
| lock bands at 400, 500 and 560 MHz, held at 44% and 56% | 15, 10, 8, all live | 9, 4, 2, all live | none at 400 and 500 MHz, where no band reaches one period; 14 at 560 MHz, live |
| cold_start_ok | 1 | 1 | 1 |
| lock_min_mhz (at most 400) | 387.05 | 293.77 | 519.21 |
| lock_max_mhz (at least 560) | 840.19 | 633.81 | 1114.24 |
| band_overlap_min_pct (at least 10) | 21.40 | 20.80 | 29.60 |
| fine_rise_min_ps (above 0) | −0.541 | −1.496 | −1.525 |
| lead_error_max_ps (at most 2) | 3.223 | 4.099 | 4.822 |
| tap_error_max_ps (at most 20) | 2.176, band 10, turn between fine 53 and 54 | 2.609, band 4, turn between fine 52 and 53 | 85.518, band 15 early at every code |
| CPU, whole bench | 3,821 s | 3,453 s | 5,113 s |
| line simulated | 3.92 us | 3.94 us | 3.69 us |

The CPU of each part against run W, with the simulated time of its decks:

| Part | Run W, tt | Run R, tt | Run R, ss |
|---|---|---|---|
| range, three decks | 419 s, 412 ns | 447 s, 412 ns | 370 s, 412 ns |
| cold start | 89 s, 70 ns | 90 s, 70 ns | 81 s, 70 ns |
| lock | 251 s | 270 s | 273 s |
| fine curves | 2,088 s, 2,083 ns | 2,033 s, 2,030 ns | 1,754 s, 2,034 ns |
| holds | 826 s, 858 ns | 981 s, 1,072 ns | 975 s, 1,082 ns |
| whole bench | 3,673 s (61 min) | 3,821 s (64 min) | 3,453 s (58 min) |

CPU time on this machine grows with the number of processes beside a run, so the two columns of tt are not a like-for-like comparison of the bench. Device bypass took 20 to 31% off the CPU of a simulated ns in paired runs under the same load (run BX, and the range and cold decks of run F1, the bench at commit 25dbe5c at tt beside up to seven other processes in build/f1_tt: range 334 s against 419 s in run W, cold 65 s against 89 s). The fine curves simulate about as long as before: the ends-only boundary bands save about 100 ns and each deck's start in its own band adds about as much back. The lock-band holds add 214 ns a corner. The bench therefore takes 58 to 85 CPU minutes a corner against the plan's 15 (pending `line_bench_cost`).

The rows need about 3.9 us of line simulation a corner. A fine-curve reading needs one ph0 edge through the line with vctrl settled for about a period, so two or three periods a code, and the rows read 368 codes. The holds are 24 of 20 periods each with their settling, and the range, lock and cold runs add 0.8 us. At 0.7 to 1.0 CPU s a simulated ns that is 45 to 65 CPU minutes. The string's decoder and its 63 kit drivers take 58% of that CPU: a 20 ns transient of the bench's deck at tt took 22.0 CPU s with them and 9.3 s with vdac driven from a source instead (outside the bench, build/exp). About 15 CPU minutes a corner therefore needs a string that is cheaper to simulate, or a reading of the fine curve cheaper than two periods a code that still settles vctrl.

### Cost of a corner and a sample

Where the time goes, from ngspice's own report in the bench's logs and from decks of the bench's circuit run by hand at tt_025C_1v80 beside seven to nine other ngspice processes (build/exp):

| Step | Time | Runs |
|---|---|---|
| netlist expansion, nominal devices | 3 to 8 s a process | old_tt, new_tt |
| netlist expansion, a mismatch sample | 32 to 85 s | new_s1 to new_s3 |
| operating point of a lock run | 1.9 to 2.4 s | t2 |
| a lock run of eight periods at T/50 (16.2 ns, about 580 time points) | 12.6 to 16.8 s | t3 |
| the same run saving five vectors instead of all | 12.8 and 13.8 s | t3 |

At a corner the expansion is small, so sharing processes saves only about 40 s a corner. The rest of a corner's CPU is transient analysis of the readings that the rows need. In a sample the expansion of the mismatch parameters costs a quarter to a third of the sample, once, and only fewer or shorter runs cut the rest. On a loaded machine the analysis time that ngspice prints follows the wall clock more than the CPU. Sample 2's process used 216 s of user and system time in all, expansion included, and printed 223 s of analysis, so the bench now also prints each process's CPU from the shell.

A lock run keeps its eight periods. Band runs cut to six periods and read over their last three decided bands 11, 13 and 14 early and chose band 15, against band 10 at eight periods (sample 1, first try of run new_s1). The fine curve keeps its holds, because a settled code's edges already scatter by about ±0.5 ps from one period to the next (band 8 at fine 0 at 500 MHz read 1670.4 to 1672.3 ps over six edges in run old_tt). A shorter end hold would read another edge and move a band end by about as much, more than the 0.3 ps that lead_error and fine_rise allow.

The first try of the residual search ran fine 63 as its first code in sample 1, because the vector that held the lock band's residual was named ge, which ngspice's control language reads as its greater-or-equal operator. The vector was renamed, and the search then ran fines 48, 50, 51 and 52.

Lock decks and samples from the schematic, with the old deck (commit 58d91cf) and the new one (commit 718b1ec), at tt_025C_1v80 unless named:

| Run | Code runs, old and new | Turn | tap_error_max_ps, old and new | Analysis CPU, old and new | CPU in all, new |
|---|---|---|---|---|---|
| nominal (old2_tt beside new_tt) | 6 and 4, then 2 walk runs | fine 53 and 54 | 2.176, 2.176 | 352 s, 247 s | 255 s |
| ss_125C_1v71, nominal (old_ss_lock beside new_ss_lock) | 6 and 3, then 2 walk runs | fine 52 and 53, band 4 | 2.276, 2.276 | 211 s, 165 s | 206 s (244 s old) |
| sample 1 (old_s1, new_s1) | 6 and 4 | fine 51 and 52 | 8.079, 8.079 | 313 s, 153 s | 217 s |
| sample 2 (old_s2 beside new_s2) | 6 and 4 | fine 55 and 56 | 10.518, 10.518 | 261 s, 223 s | 216 s |
| sample 3 (old_s3 beside new_s3) | 6 and 3 | fine 46 and 47 | 9.514, 9.514 | 125 s, 91 s | 126 s (157 s old) |

Each deck gave the same lock band, the same turn and the same tap errors to the printed 0.01 ps. Samples 2 and 3 ran as pairs side by side, sample 3 after the load had fallen to about four processes. Sample 1's old run went beside the old bench and its new run 30 minutes later, so its CPU ratio includes the load. The ss_125C_1v71 pair ran the lock deck alone with the header that signoff writes for that corner. The old CPU in all of sample 3 and of the ss pair was read from each process's own accounting while it ran. A sample now runs four band runs and three or four code runs of eight periods. Sample 3 took 91 s of analysis (under the 100 s aimed at) and 126 s in all with 32 s of expansion, and samples 1 and 2 under the heavier load took 153 and 223 s of analysis.

The whole bench at tt_025C_1v80 through `signoff sim signoff/zebel.toml line --corner tt_025C_1v80 --samples 0 --out build/NAME`, schematic with nominal devices: run old_tt is commit 58d91cf from a plain worktree of the same commit, run new_tt is commit 718b1ec with two processes at a time, and run old2_tt is the old bench again with ZEBEL_LINE_JOBS=1, started a minute after new_tt. Seven to nine other ngspice processes shared the 8 cores through runs old_tt and new_tt. Run old2_tt ran one process at a time, so only its range, lock, cold and first two fine-curve processes ran beside new_tt, and its other fine curves and its holds ran after new_tt had ended, beside three or four other processes. The figures are the analysis CPU that each bench prints:

| Part | old_tt | old2_tt, beside new_tt | new_tt |
|---|---|---|---|
| range, three runs | 569 s, three processes | 505 s, three processes | 446 s, one process |
| cold start | 117 s | 83 s | 126 s |
| lock | 460 s | 352 s | 247 s, one process |
| fine curves | 2,345 s, five processes | 1,616 s, five processes | 2,165 s, two processes |
| holds | 1,262 s, three processes | 825 s, three processes | 1,012 s, two processes |
| whole bench | 4,753 s (79 min), 13 processes | 3,381 s (56 min), 13 processes | 3,996 s (67 min), seven processes |

The processes of run new_tt used 3,925 s of user and system time in all (65 min), and those of run old2_tt 3,459 s (58 min, read from each process's own accounting while it ran). Every line that the benches print, other than the CPU, is the same in runs old_tt, old2_tt and new_tt: the lock band, walk, turn and tap errors, the range table, the fine curves and their rises, the holds and every figure (tap_error_max_ps 2.176, lock_min_mhz 387.07, lock_max_mhz 840.20, band_overlap_min_pct 21.40, fine_rise_min_ps −0.552, lead_error_max_ps 3.658, live_settings 1.415, cold_start_ok 1). The lock deck's two fewer code runs and the six fewer expansions take about 70 s off a corner (about 2%), which lies well inside the spread that the load gives the same part from one run to the next (the cold start took 83 to 126 s and the fine curves 1,616 to 2,345 s across the three runs). The corner therefore still takes 56 to 67 CPU minutes at tt, with the load, against the 40 aimed at and the plan's 15, and the new bench was not run at ss_125C_1v71 or ff_n40C_1v89.


Schematic (transistors with estimated wire loads), nominal devices, through `signoff sim signoff/zebel.toml line --corner CORNER --samples 0 --out build/lb_CORNER` at commit 7ff7b29 (tt with two mismatch samples as well), the three corners side by side with up to four other ngspice processes.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| live_settings (at least 1.4) | 1.416, no dead setting | 1.184, band 7 at fine 63 dead at 560 MHz | 1.4, no dead setting (slowest 1.07 T) |
| cold_start_ok | 1 | 1 | 1 |
| lock_min_mhz (at most 400) | 387.06 | 293.71 | 519.24 |
| lock_max_mhz (at least 560) | 840.4 | 633.09 | 1119.4 |
| band_overlap_min_pct (at least 10) | 22.3 | 21.7 | 24.4 |
| fine_rise_min_ps (above 0) | −2.164 | −1.634 | −1.765 |
| lead_error_max_ps (at most 2) | 4.193 | 4.226 | 4.602 |
| tap_error_max_ps (at most 20) | 2.413, band 10, turn between fine 53 and 54 | 2.928, band 4, turn between fine 52 and 53 | 85.484, band 15 early at every code |
| fine curves at 560, 500 and 400 MHz | bands 0 to 7, 7 to 12, 12 to 15 | 0 to 6, 6 to 10, 10 to 15 | 0 to 6, 6 to 11, 11 to 15 |
| CPU (whole bench, user time) | 46 min | 48 min | 69 min |
| wall time | 40 min | 35 min | 54 min |

At ss the holds at 560 MHz found band 7 at fine 63 dead with a 48% input (no edge at ph8) and with a 52% input (ph8 short of full swing, 2.115 ns), though the fine curve at a 50% input read it live at 2.348 ns (1.31 T). Band 10 at fine 9 (1.39 T) held at both duties. Every other hold and both starts from rest were live at every corner. The fine curves' falls are all between codes 0 and 3, where the delay rises by a few tenths of a picosecond a code, and most are on the first code read after a band change or the start, which still reads up to 1.6 ps long after six periods. Reading each pair of bands at one frequency brought the least overlap at ss from −5.4% (bands 4 and 5 read at 560 and 400 MHz) to 21.7%.

The fine curves take about two thirds of a corner's CPU, about 1.1 to 1.4 CPU s a simulated ns. The two mismatch samples of this run took 193 and 224 CPU s and gave 16.16 and 5.95 ps. Run lb_mc30, the 30 samples at tt on the resized detector path (commit 6dca6c1, `signoff sim` of a copy of the configuration with only the line bench and tap_error, six samples at a time), gave 3.21 to 12.42 ps (σ 2.26 ps, four samples over the stretch target of 10 ps), inside the 20 ps of tap_error, at 231 to 307 CPU s a sample with six side by side.

### Live holds

Run holds_ss (`signoff sim signoff/zebel.toml line --corner ss_125C_1v71 --samples 0 --out build/holds_ss`, commit be2dbb1, schematic with nominal devices, two decks at a time beside up to five other ngspice processes) gives live_settings = 1.316. Band 7 at fine 63 dies at 560 MHz in both of its holds (no edge at ph8 at 48%, ph8 short of full swing at 52% with 2.124 ns), and its delay is taken from the range run at 560 MHz, where it is live at 2.349 ns. Every other hold and both starts from rest are live. The slowest mode-1 settings held are band 15 at fine 63 (1.37 T) at 400 MHz, band 12 at fine 10 (1.39 T) at 500 MHz and band 9 at fine 48 (1.38 T) at 560 MHz. The lock bands at ss_125C_1v71 are:

| Frequency | Lock band | Fine 63 in the range run | Hold at 44% | Hold at 56% |
|---|---|---|---|---|
| 400 MHz | 9 | 2.5596 ns, 1.024 T | live, 2.5679 ns, 1.027 T | live, 2.5471 ns, 1.019 T |
| 500 MHz | 4 | 2.0282 ns, 1.014 T | live, 2.0670 ns, 1.033 T | live, 1.9861 ns, 0.993 T |
| 560 MHz | 2 | 1.8548 ns, 1.039 T | live, 1.9023 ns, 1.065 T | live, 1.8108 ns, 1.014 T |

The input duty moves the lock band's delay by about 4% between 44% and 56%, so band 4 at 500 MHz falls just short of one period at 56% although it reaches one period at 50%.

At tt_025C_1v80 the hold decks of commit be2dbb1 were run by a copy of the bench on the range and fine-curve tables of run base_tt (commit d6260be), outside signoff (build/holds_cut). The lock bands are 15, 10 and 8 at 400, 500 and 560 MHz, band 15 at fine 63 is also the slowest mode-1 setting at 400 MHz and is held at all four duties, and every hold is live.

| Run | Device bypass | Periods simulated at 400, 500 and 560 MHz | CPU at 400, 500 and 560 MHz | CPU of the holds |
|---|---|---|---|---|
| base_tt, tt_025C_1v80, commit d6260be (48% and 52% holds only) | no | 136, 136, 140 | 300, 260, 266 s | 826 s |
| holds_cut, tt_025C_1v80, commit be2dbb1 | yes | 168, 172, 175 | 287, 239, 221 s | 747 s |
| holds_ss, ss_125C_1v71, commit be2dbb1 | yes | 172, 172, 175 | 261, 238, 246 s | 745 s |

The lock band adds 40 periods a frequency, and settling each setting once gives back 4 or 5, so the holds simulate about a quarter longer than before. Device bypass in the hold decks (commit 5dc900f) takes about 28% off the CPU of each simulated ns, so the holds cost about 12.4 CPU minutes a corner, about a fifth of the whole bench (60.6 CPU minutes and 39 minutes of wall time in run holds_ss).

## Results of the earlier line bench

Schematic (transistors with estimated wire loads), line bench through signoff sim with nominal devices, at commit 7f28df7 (`signoff sim signoff/zebel.toml line --corner CORNER --samples 0 --out build/line/l1_CORNER`). The runs are named by their output folder.

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock_min_mhz (at most 400) | 387.07 | 293.85 | 519.21 |
| lock_max_mhz (at least 560) | 840.03 | 631.72 | 1119 |
| band_overlap_min_pct (at least 10) | 26.80 | 23.51 | 27.34 (bands 7 and 8) |
| fine_rise_min_ps (above 0) | 6.882 | 2.301 | 9.813 |
| lead_error_max_ps (at most 2) | 3.684 | 9.765 | 5.194 |
| cold_start_ok (1) | 1 | 1 | 1 |
| tap_error_max_ps (at most 20) | 2.223 | 2.224 | 86.14 (no band reaches one period, so the residual counts) |
| lock band and codes at 500 MHz | band 10, codes 51 to 55 | band 4, codes 51 to 55 | band 15, codes 59 to 63 (1.914 ns at fine 63) |
| run | l1_tt_025C_1v80 | l1_ss_125C_1v71 | l1_ff_n40C_1v89 |

The band tables of these runs, ph0 to ph8 at 500 MHz:

| Corner | D(0,0) (ns) | D(7,63) (ns) | D(8,0) (ns) | D(15,63) (ns) | fine span, mode 0 | fine span, mode 1 |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.192 | 1.726 | 1.671 | 2.553 | 5.5 to 7.2% | 6.1 to 8.8% |
| ss_125C_1v71 | 1.588 | 2.288 | 2.205 | 3.346 | 5.4 to 6.9% | 6.1 to 8.7% |
| ff_n40C_1v89 | 0.895 | 1.281 | 1.261 | 1.919 | 6.1 to 7.5% | 7.0 to 9.4% |

The reach D(15,63)/D(0,0) is 2.14 at tt, 2.11 at ss and 2.14 at ff, against the 2.7 of the plan. The limit that holds it there is in the note on slow bands.

Bench time on this machine, with two other line runs and other workers' runs beside it (one process each), as the ngspice time the bench prints:

| Run | First cut | Before the 3% cut | This bench |
|---|---|---|---|
| tt_025C_1v80, nominal | 14.7 min | 8.8 min wall | 6.8 min |
| ss_125C_1v71, nominal | 13.5 min | 8.0 min wall | 6.2 min |
| ff_n40C_1v89, nominal | 21.1 min | 11.6 min wall | 9.1 min |
| one mismatch sample, tt | 3.1 to 3.4 min | 1.2 to 2.2 min | |

The same bench with only fine 0 and 63 in the range, before the lead cells and the cold start were added, took 4.4, 4.5 and 6.0 minutes at tt, ss and ff. The fine curve at fine 8, the cold start, the settling period before each reading and the three lead cells make up the rest, so a nominal corner is still about twice the plan's 4 CPU minutes and a sample about four times its 0.5.

## Earlier cuts

The first cut had only the vctrl-limited nfet latch for coupling. The two single-ended halves then drifted apart along the chain, so the rise and fall delays of a cell alternated by 10 to 25 ps from cell to cell and the fine span was 1 to 3%. A fixed pfet cross-coupled pair was added, which cut the alternation to a few ps.

A short, wide latch (3 um, L 0.6 um) gave enough fine span but made the heavy bands at ss_125C_1v71 and fine 63 collapse (cell delay above 800 ps, pulses lost), because a strong latch against slow edges regenerates too late. The latch now has a long gate (L 1.5 um) and a wide pass transistor, so its gate load carries much of the fine span.

Longer channels or narrower devices, tried to reach the 2.5 ns line delay at ff_n40C_1v89, made bands above about 350 ps a cell collapse at ss_125C_1v71 in the same way, even with vctrl limited to 1.05 V. The delay scale was set instead by a fixed MIM load on each output.

With the secondary pair as strong as the primary the mode step (band 7 to band 8) left a gap of about 17% at ss_125C_1v71. The secondary devices were cut to about half of the primary (pfet 1.4 um, nfet 0.7 um), which slowed the mode-0 bands and closed the step at ss. With the lead cells the step still left 8.9% at tt_025C_1v80 and a gap of 16.4% at ff_n40C_1v89. A further cut of 17% (pfet 1.15 um) overshot: band 7 at fine 0 came out 24 ps slower than band 8 at tt, so the delay no longer rose with the band, and band 0 at fine 0 slowed by 5%. A cut of 5% (pfet 1.33 um, nfet 0.665 um) left 9.75% at ff (runs signoff7_tt, signoff7_ss and signoff7_ff). A further 3% (pfet 1.29 um, nfet 0.645 um) gives the figures above: bands 7 and 8 now overlap by 27.3% at ff, 61.3% at tt and 70.1% at ss, band 8 still starts above band 7 at every corner, and D(0,0) at ss rose from 1.573 to 1.588 ns.

Three cuts aimed at the reach of the plan were dropped, because each lost the slow bands at ss_125C_1v71. Extra coarse load switched in mode 1 only (a MIM behind an nfet gated by mode, in series with each coarse switch) and a MIM on each latch gate for a larger fine span raised D(15,63) at ff to 2.34 ns, with spans of 8.1 to 13.0%, but bands 14 and 15 carried no edge at ss. Transmission-gate coarse switches with local inverters load both edges alike, but they made each MIM act about 2.5 times as strongly, so the mode-0 reach passed the mode step (1.48 against 1.43 at ff) unless the unit MIM went below the 1 um minimum, and the line lost band 7 and every mode-1 band past about 3.0 ns at ss. The lightest of the three (mode-1 load on bits 1 and 2 only, a quarter of their MIM, and a 1.5 um latch-gate MIM) reached 2.13 ns at ff, enough for one period at 500 MHz, and lost band 14 at ss in steady state. A stronger fixed pfet pair or an added fixed nfet pair moved the loss by about one band only. The figures and the cause are in the note on slow bands.

The first cut wrapped C1's secondary input from ph7 and had two lead cells. From a cold start in a slow mode-0 band the first pulses shrank and died, and once ph7 stopped toggling C1's secondary pair held the line dead. ph1 ran 15 to 27 ps slow, so the tap error was 15.2 ps at tt_025C_1v80 and 27.0 ps at ss_125C_1v71. The wrap also collapsed the mode-0 fine span at ff_n40C_1v89, where band 2's delay fell with the code. Five lead cells replaced the wrap, and the same tt run gives 2.1 ps of tap error with nominal devices.

## Open

The schematic still misses these rows with nominal devices (runs l1_tt_025C_1v80, l1_ss_125C_1v71 and l1_ff_n40C_1v89 above, and the cell bench runs cell8_tt_025C_1v80, cell8_ss_125C_1v71 and cell8_ff_n40C_1v89 at commit 7f28df7):

| Row | Best figure | Cause |
|---|---|---|
| lock_low at ff_n40C_1v89 | 519.21 MHz | the slowest band reaches 1.926 ns at 400 MHz against 2.5 ns, and the slow end cannot move while the line must carry edges in every band at ss (note on slow bands) |
| tap_error_corners at ff_n40C_1v89 | 86.1 ps | no band reaches one period at 500 MHz (band 15 at fine 63 gives 1.914 ns), so the residual counts |
| lead_error | 3.7, 9.8 and 5.2 ps at tt, ss and ff | the mode-1 bands (see the note on lead cells) |
| cell_rise_fall | 25.0 ps at tt, 20.8 ps at ss, 20.1 ps at ff | a cell's rise and fall delays differ against the 0.5 ps planned |

Attempts at lock_low, each recorded under Earlier cuts and in the note on slow bands:

| Attempt | D(15,63) at ff, 500 MHz | Result at ss_125C_1v71 |
|---|---|---|
| mode-1 coarse load behind nfet switches and 2 um latch-gate MIM | 2.34 ns | bands 14 and 15 carry no edge |
| transmission-gate coarse switches with mode-1 load | 2.80 ns | band 7 and bands 10 to 15 carry no edge |
| mode-1 load on bits 1 and 2 only and 1.5 um latch-gate MIM | 2.13 ns | bands 14 and 15 carry no edge |

These were run in a deck of the bench's circuit and schedule outside signoff, not through the line bench. The row stands as out of reach of this cell. The fine span is 5.4 to 9.4% against the 11 to 13% planned, and every MIM on the latch gates that widened it also moved the slow end at ss toward the loss of edges.

The cell's own phase-setting devices are not yet sized by Pelgrom's law. The mismatch run has been tried outside signoff on a few samples at tt_025C_1v80 with the sample headers that signoff writes (seeds 1 to 4 before the 5% cut of the secondary pair: 6.27, 8.01, 8.13 and 3.94 ps; seeds 1 to 4 after it: 6.31, 7.97, 8.17 and 3.99 ps), not on the 30 of the row. Through signoff with the committed cell (`signoff sim signoff/zebel.toml line -j 1 --corner tt_025C_1v80 --samples 4 --out build/line/l1mc_tt`, commit 7f28df7) four samples gave 9.99, 8.13, 7.45 and 11.78 ps, all locking in band 10, so the stretch target of 10 ps is missed by sample 4. Note that `--samples` runs every sample at once unless -j is given.

## Falling step at a sample's turn

The clean-clone run of commit 66eef19 stopped mismatch sample 2 at tt_025C_1v80 with no tap error: its phase detector turned between fine 50 (early) and 51 (late), but ph8 read 0.12 ps earlier at fine 51 than at fine 50, and the measure refused a late code whose ph8 was not later. The sample was a new draw, because the line monitor's bias leg and the kit inverter on mon8 add devices to the mismatch run. A falling step of a tenth of a picosecond lies inside the fine curve's known falls (fine_monotonic) and the time step's error, and the loop dithers between the two codes either way, so the measure now reads the turn halfway whichever code is slower and the bench prints the falling step. Replaying that sample's recorded runs through the mended bench gives 5.04 ps of worst tap error.
