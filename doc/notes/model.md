# Model and model bench notes

The first impulse-sensitivity transient stopped at 104 ns with "Timestep too small" on vctl#branch. Fifteen kick sources each put breakpoints on their own times, and kicks of different nodes landed within femtoseconds of each other, which ngspice cannot step between. Every kick now sits on a 1 ps grid, so breakpoints of different sources either coincide or lie a picosecond apart, and the transient runs through.

The first kick windows were two transition times either side of the node's own edge, with the slope read from the nearest sample of the waveform. At the transient's 10 ps steps the nearest samples either side of an edge were often the same point, so the slope read zero, and nodes that integrate a current (the interpolator's sum node, the corrector's ramp node na) still showed 7 to 8 ps/fC at the window's edge. The slope is now read between interpolated points, and each window runs from 100 ps before the edge of the node ahead to 50 ps after the edge of the node after, which is where a kick can move the edge that is read.

The bench first scanned the line with a schedule of its own, with vctrl from an ideal source at the DC levels of the string and follower. That scan read the duty cycle of tap8 only on the pulse right after the edge whose delay it used, and in bands whose delay is near 1.3 periods that pulse ended after the next setting began, so 11 of 16 bands had no duty figure at 500 MHz. It held every setting for five periods, and the line table took 11.8 minutes of wall time and about 15 CPU minutes at tt_025C_1v80. The line table now comes from the project's scan procedure, on the line with its string and follower, and the duty is read on the last tap8 pulse that rose after the window's first edge had crossed the line and fell before the next setting. The scan orders the fine-0 settings before the fine-63 ones and repeats the first fine-63 setting, because the follower slews across its range when the code steps from 0 to 63.

Away from lock the line's delay depends on the duty cycle of its input. At tt_025C_1v80, band 0, fine 0 and 500 MHz, ph0 to ph8 read 1345 ps at trim 64, 1446 ps at trim 0 and 1173 ps at trim 127. C1 takes its secondary inputs from ph7, and with the line spanning 0.67 T the falling edge of ph7 arrives while C1 switches, so the pulse width moves C1's delay. The model's line table is taken at trim 64, and the duty points at other trims come from the same scan.

The jitter integration first evaluated the transfer of each impulse sensitivity by a direct sum at every folded frequency, which took about 20 s a node. It now takes |H|² from one FFT of the sensitivity on a 1 ps grid and interpolates it, which takes milliseconds and agrees with the white-noise formula within 1%.

The comparator's output is high when vsense lies above vref. vsense filters sense8, which is ph8 through one more inverter, so a high output means that ph8's duty cycle lies below 50%. The plant's cmp_high is the inverse of the comparator's output, and the model bench converts the measured threshold with that sign.

The sequencer's constants reached the logic's package on its own branch while the model was written (START_BAND, TOUCH_UP_BITS, BAND_LATE_VOTES, FINE_SKIP_CYCLES, END_UPDATES and BAND_MAX are not in this tree's rtl/zebel_pkg.sv). The model stops with the names it lacks, so the model bench fails at its last step until the package carries them; the plant files in its run folder are complete by then.

A scan that put band 0 at fine 0 and trim 0 right after the start in band 8 (500 MHz, tt_025C_1v80) lost its pulses: ph0 to ph4 read 851 ps and ph4 to ph8 6.6 ns, so the scan procedure stopped on a swallowed edge. At trim 0 the corrector gives pulses of about 18% of the period, and in band 0, with the secondary inputs in, they died in the line. The trim points of the scan now follow the fine-0 sweep, while the line runs, and stay clear of the range ends (16, 40, 88 and 112). The sequence's own trim search starts at 64 and moves towards 0 only for an input duty far above 50%, but a line that dies during the search leaves the comparator without a sensed pulse, which the model does not cover.

The model finds that the duty-cycle loop, as the top level wires it, runs its trim to an end. sense8 is the auxiliary inverter's output of ph8's tap buffer, the inverse of ph8, so vsense settles at about (1 − d)·vdd. The comparator's output is high when vsense lies above vref, and zebel_top passes it to the logic as cmp_high, which the logic reads as a duty of ph8 above 50%. At tt_025C_1v80 (run M) every one of the nine lock cases then ends in dcc_fail with trim 0. With the comparator's sense turned, the same plant locks in at most 4.98 µs. The fix lies in the top level or the logic: vref on the comparator's positive input and vsense on its negative one, or cmp_high inverted where the logic reads it. The bench reads the sense of the chain from the scan (cmp_high_for_low_duty, 1 when sense8 is the inverse of tap8) and gives it to the plant, and the model prints the lock time with the turned sense beside it (lock_time_logic_sense_us).

At ss_125C_1v71 the line loses its pulses in some settings. A first scan at 500 MHz found no edge in band 15 at fine 63, and at 560 MHz the scan procedure stopped on a swallowed edge in band 7 at fine 0 (ph0 to ph4 6.57 ns, ph4 to ph8 1.18 ns), so `make plant-tables` wrote no table at that corner. Dead settings are now part of the table (below).

## Bench time

Run M took about 50 CPU minutes, and the bench was kept out of CI. A repeat of its scans at tt_025C_1v80 measured 628 CPU s for the 400 MHz band scan and 624 s for the 500 MHz one (1.3 and 1.4 CPU s a simulated ns). The scan circuit then held the string and follower with their 63 thermometer inverters, about 690 MOSFETs beside the 835 of the line, corrector, splitter, bias and loads, although the string only sets a DC level in each setting. The scans now drive vctrl from a source at the level of each code in the vctrl deck's DC table, as the line bench and the loop bench's code scan do. A setting is held for six periods, so vctrl reaches its level well inside the hold, and the repeated band-0 setting after the full step of the follower is no longer needed. The DAC's own wiring still reaches the plant through the DC table.

The detector deck stepped 115 skews, one a logic cycle (1.84 µs of simulated time). It now steps 25 whole picoseconds over ±12 ps, and then 21 steps of 0.1 ps over ±1 ps about the turn of the first sweep, beside the code scans.

## Dead settings

Every setting up to 1.4 T at the frequency in use must carry edges, and slower settings may be dead. The scan procedure (benches/lib/scan.tcl) serves the loop bench and the model bench alike, and it returns `dead` for a setting in any of these cases:

- its window holds no ph0 edge;
- a ph0 edge in the window finds no ph4 edge, or no ph8 edge, after it;
- the two halves of the line (ph0 to ph4, ph4 to ph8) differ by half a period or more, which is a swallowed edge;
- two readings of the window differ by half a period or more.

The line table writes `dead` in the delay column, and the plant reads such a setting as a line without edges. The bench prints each dead setting and their count (dead_settings). A scan table that ends before its schedule fails the scan, because its last settings would otherwise read as dead. Each scan now spends its first two periods in band 0, the sequence's start setting, which the line carries from rest at every corner; band 8, used before, lies at about 1.24 T at ss_125C_1v71 and 560 MHz.

`make plant-tables` runs each corner in a run folder of its own (build/plant/CORNER), so `make -j3 plant-tables` runs the three corners side by side, one ngspice process each (PLANT_SLOTS=2 gives a corner two). On the line of commit 7f28df7 the target at ss_125C_1v71 alone (run PS0, PLANT_SLOTS=2, schematic) wrote the table in 7.5 minutes of wall time and 10 CPU minutes (band scans 163, 171 and 153 CPU s at 400, 500 and 560 MHz, code scans 38 to 39 s each). Five settings were dead, and the live setting next to each lies past 1.6 T:

| Frequency | Dead settings | Longest live setting |
|---|---|---|
| 400 MHz | none | band 15, fine 63, 1.366 T |
| 500 MHz | band 15 at fine 63 | band 14, fine 63, 1.633 T |
| 560 MHz | band 15 at fine 0, bands 13 to 15 at fine 63 | band 14, fine 0, 1.700 T |

Band 7 at fine 0, which swallowed an edge at 560 MHz in the earlier scan, carried edges in run PS0.

A line that has died can take several periods to carry edges again. On the cell of commit 5c2f573 (ss_125C_1v71, 560 MHz, run PS1 in build/tables_order1) the scan read band 0 at fine 63 as dead, right after band 15 at fine 0, which was dead. ph0 rose again 3.06 ns after the change and ph8 only 8.24 ns after it, past the reading window. The bench therefore reads a setting that is dead right after a dead setting once more in a scan of its own, each time after twelve periods at the start setting (band 0, fine 0), and it fails if the line carries no edges there. The trim points at 500 MHz now follow band 0 at fine 0 directly, ahead of the slow bands.

## Settling time

The model first counted the settling time from the start of the preset cycle and took the locked mean over every cycle after lock. The closed-loop bench counts from the first update of the integrator, one logic cycle after the preset, and averages the error over the reference cycles that it holds after the lock flag rises (16 since the loop bench's hold was cut from 32). The model now reads its trace in the same way, which shortens its settling times by one logic cycle (16 ns at 500 MHz).

## Replica reference

The first run of the faster bench at tt_025C_1v80 ended the three cases with a 40% input in dcc_fail at trim 127. The bench added the reference's distance from mid-supply (vref_error_mv, −77.6 mV) to the comparator's offset, which gave −4.08% of duty, and the trim could not make up the 10% of the input and the 4% more. The sense reference has since become a replica of the aux_sense inverter loaded as the filter loads sense8, so vref follows the level where vsense settles for a 50% duty and lies away from mid-supply by design. The bench now prints that distance but leaves it out of the offset, and the same run's decks give lock in every case (6.54 µs at worst).

## Kick transient at ss_125C_1v71

The kick transient of run MS stopped at 98.1 ns with "Timestep too small" on vctl#branch, at a rising edge of the clock source and between two kicks 150 ps apart, so the 1 ps grid of the kicks was not the cause. A kick transient that stops in this way now runs once more at half the largest step (T/400), which changes every step of the run and costs about twice the CPU. Run MS was finished in its own folder in that way.

## Trim range

At ss_125C_1v71 the three cases with a 40% input first ended in dcc_fail at trim 127, because the duty table held the duty of trim 112, the last trim the scan reads, up to 127. The scan stays clear of the range ends because pulses die in band 0 at a low trim. The model now follows the end segments of the trim curve beyond the sampled trims, and the same cases lock at trim 116 and 117.

## Locked gear

The model first printed a bandwidth from the detector linearised by its timing spread, which does not describe a first-order bang-bang loop with a pure integrator. It now prints each gear's slew, the locked gear's limit cycle and its recovery from steps of 10 and 20 ps (doc/model.md, Figures). Run LG is those figures on the committed line tables (tests/cases/plant_CORNER.txt, runs PL of the plant notes, schematic) at 500 MHz, with no detector offset or aperture and a 50% duty, at commit 68676c0:

    python3 -c "from model import figures, package; from model.plant import LineTable, DutyTable; \
      line = LineTable.load('tests/cases/plant_CORNER.txt'); k = package.read(); \
      b = {'pd_offset_ps': 0.0, 'pd_sigma_ps': 0.0, 'cmp_offset_pct': 0.0}; \
      print(figures.locked_dither(line, DutyTable(), b, k)); print(figures.locked_gear(line, DutyTable(), b, k)['figures'])"

| Figure (model, run LG) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock band, fine step at lock | 10, 2.804 ps | 4, 2.220 ps | no band reaches one period |
| slew_fast_ps_per_us (ramp) | 175.24 (175.88) | 138.74 (138.42) | |
| slew_locked_ps_per_us (ramp) | 0.04278 (0.04278) | 0.03387 (0.03387) | |
| limit_cycle_period_us, limit_cycle_pp_ps | 131.1, 2.804 | 131.1, 2.220 | |
| recovery_10ps_us, recovery_20ps_us | 196.6, 196.7 | 196.6, 196.7 | |
| gear and lock after the slowest step | fast gear after 3 locked steps, lock held | the same | |
| CPU | 12.9 s | 13.2 s | 0.9 s |

Every step of both sizes and signs ends in the fast gear with lock held. The design review's 411 to 441 µs for a 20 ps step is about what the locked gear alone would take at one step every 65.5 µs. The run of one decision over STEADY_STEPS accumulators hands the loop to the fast gear after three steps, so both step sizes come back in 196.6 to 196.7 µs, and the steps that land later in a hold come back in two accumulators (131.1 µs). The locked-gear figures add about 10 CPU s to the model step, most of it in the sixteen recovery runs of about 16,000 to 20,000 logic cycles each. The table lookups of these runs are cached, which makes the dither's own run about four times faster than before (1.2 against 5.4 s at tt). The model bench itself was not run.

## Jitter at every corner

The noise decks were run outside the bench by a driver that sources the bench, sets the lock setting by hand and calls model_bench::noise_start and model_bench::noise_finish, one ngspice process at a time, with the sign-off's ngspice settings and the corner's kit models. The lock settings are those of the 500 MHz scans in tests/cases: band 10 at fine 51 at tt_025C_1v80, band 4 at fine 58 at ss_125C_1v71, and at ff_n40C_1v89, where no band reaches one period at 500 MHz, the longest setting, band 15 at fine 63. The delay slope comes from the same tables. The figures are the model's, on the schematic (transistors with estimated wire loads), at commit b05d2d0, and the model step was run on each folder with `python3 -m model.run`'s jitter code.

| Run | Corner | rj at code 56, code 52 (ps rms) | dcc | split | lead | line | vctrl | tap | mux | pi | pi_gain_a, pi_gain_b | CPU s (free, kick, noise) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| JT | tt_025C_1v80 | 1.506, 1.488 | 1.293 | 0.030 | 0.270 | 0.371 | 0.097 | 0.384 | 0.289 | 0.384 | 0.480, 0.591 | 68, 373, 71: 512 |
| JS | ss_125C_1v71 | 1.571, 1.571 | 1.114 | 0.027 | 0.293 | 0.392 | 0.104 | 0.632 | 0.659 | 0.376 | 0.618, 0.366 | 58, 356, 66: 480 |
| JF | ff_n40C_1v89 | 1.485, 1.466 | 1.364 | 0.025 | 0.209 | 0.294 | 0.065 | 0.313 | 0.163 | 0.294 | 0.341, 0.686 | 67, 394, 460: 921 |

The groups are those of code 56, the worse code at every corner (at ss_125C_1v71 the two agree to 0.1 fs). rj_rms_ps is therefore 1.51, 1.57 and 1.49 ps, within the 4 ps limit and the 2.5 ps stretch. The corrector dominates: its ramp node xdcc.na integrates the ramp current for about 500 ps, so its sensitivity is flat at 3.8 ps/fC (tt_025C_1v80), and the flicker noise of the ramp current, 2.3 nA/√Hz at 1 kHz at that node, enters it whole. vctrl adds 0.1 ps: the line moves 324, 298 and 280 ps per volt at the three lock points. At ff_n40C_1v89 the forced operating points needed gmin stepping, so the two bank decks took 187 and 246 CPU s.

All three transients ended. The kick transient of run MS stopped at 98.1 ns on a rising corner of the clock source, with kicks on the whole picosecond: a copy of an earlier deck of this work with its kicks on the whole picosecond stopped in the same way at 39.1 ns (tt_025C_1v80), again on a corner of the clock source (1.1 ns plus whole periods), where a kick's corner fell within a few units of the last place of the clock's own corner. Kicks on the half picosecond stopped at 40.47 ns on a kick's own corner, and a 10 Ω resistor between the vctrl source and the line did not help. The kicks are now Gaussian pulses from behavioural sources, which set no breakpoint, and the transients run through at every corner.

A first version of these decks switched the interpolator from code 56 to code 52 inside one transient. The delay from xb8.mid to clk_pi then kept moving for many edges after the switch (about 7 ps at tt_025C_1v80 and 75 ps at ss_125C_1v71 over 25 edges), and the gains read in that run summed to 0.85 at tt_025C_1v80 and came out negative at ss_125C_1v71, so each code now has transients of its own. The gains of runs JT, JS and JF sum to 1.07, 0.98 and 1.03 where they should sum to one, which is the reading's accuracy at two kicks each.

The three runs cost 512, 480 and 921 CPU s for the free runs, kick transients and noise decks together, against 1,011 s at tt_025C_1v80 before (run MT) and about 200 s aimed at. The kick transients are most of it: 80 edges at T/200 are 166 ns of simulated time, at about 2.2 CPU s a simulated ns with the Gaussian kicks. With 20 kicks a node and sets that keep the tail of the path apart (pi_b and the sum node cannot share an edge, and the code-52 nodes need a transient of their own), 60 kicked edges are the least this reading allows.

Two limits of the reading were measured in a separate transient at tt_025C_1v80 with one kick an edge: a kick on ph4 300 ps before its edge moves its span by −2.31 ps, as the packed transient read it (so that part of h is the node's own, a weakly held node keeping the charge, and the kicks now start at the node's previous crossing), and a kick on xpi.sum moves the next span, which shares its end, by 0.22 ps against 12 ps on its own. The line's delay also depends on the timing of the edge before, so a kick upstream in the same edge can move a downstream span a little; that part is not separated from h.

## Scans of the sequence's settings

The scans read only the settings that the sequence and the false-lock cases read, one ph0 edge a setting, with device bypass, and the plant takes its trim points from the same scans. Every figure here is from the schematic (transistors with estimated wire loads) or from the model on it, as each line says.

| Run | What it is | CPU |
|---|---|---|
| SR | the bench of commit 17a14d4 in its scan stage at tt_025C_1v80 (`ZEBEL_MODEL_STAGE=scan ZEBEL_MODEL_SLOTS=2 signoff sim signoff/zebel.toml model --corner tt_025C_1v80 --samples 0 --out build/ref_tt`), the full scan: every band at fine 0 and 63 and seven codes of each lock band at 400, 500 and 560 MHz, hold 6, two edges a setting, no bypass | bands 289, 273, 239 s, codes 70, 66, 41 s, beside two to four other ngspice processes |
| SB | SR's 500 MHz band deck again with `bypass=1`, alone beside SR's last decks (build/exp_bypass) | 196 s against 273 s |
| SD | the working copy before commit 46558ba at tt_025C_1v80 (build/dev1_tt), a first run of the new scans | scans 531 s |
| ST | commit 25d008b at tt_025C_1v80 (`ZEBEL_MODEL_SLOTS=2 signoff sim signoff/zebel.toml model --corner tt_025C_1v80 --samples 0 --out build/st`) | scans 496 s, blocks 67 s, all 1,984 s |
| SS | commit 7f678f5 at ss_125C_1v71 (the same command, `ZEBEL_MODEL_SLOTS=1`, build/ss) | scans 433 s, blocks 50 s, all 1,660 s |
| SF | commit 7f678f5 at ff_n40C_1v89 (`ZEBEL_MODEL_SLOTS=3`, build/sf) | scans 364 s, detector and comparator 40 s; stopped after its noise decks had run 26 minutes, so the model step did not run and ff has no figures from these scans |

Runs ST, SS and SF ran beside the runs of other work on the machine (six to nine ngspice processes on 8 cores), which raises the CPU of a simulated period by about half against run SB.

Read edge by edge, run SR's 500 MHz band scan shows the second ph0 edge after a change up to 7.5 ps (2.3 ps rms) from the mean of the fourth and fifth, and the third edge within 2.0 ps (0.8 ps rms). Each setting is therefore read on the third edge alone, two to three periods after its change. The tap8 pulse of that edge read within 0.3% of the later ones after trim steps of up to 48 codes. In run SB bypass moved single edges by 1.0 ps rms (3.0 ps at most) and ph8's duty by 0.3% at most, and took 28% off the CPU. Run ST's 500 MHz readings lie within 3.2 ps of run SR's at every setting both read.

Run SD found three faults, mended before run ST: clk_dcc read on a pulse that ended after the next trim step (69.4% against 66.0% in run PT at trim 112 and 560 MHz), band 0 at fine 63 read 8 ps long after a step from trim 16 (a pulse was lost), so the start trims now end at 48, and tap8 pulses that ended after the next change flagged bands 13 and 14 for a recheck of 52 CPU s. In run ST band 0 at fine 63 at 400 MHz still reads 6.4 ps below run SR after the step from trim 48.

The 400/560 rule against run SR's full scan at tt_025C_1v80, run ST's 500 MHz ladder and 400 and 560 MHz bands shifting the bands not read (ps, taken less full scan; m is a band read):

| Frequency, code | Bands below the lock band | Bands above |
|---|---|---|
| 400 MHz, fine 63 (lock band 15) | −7.2 to +4.9 (bands 1 to 13) | none |
| 400 MHz, fine 0 | −2.1 and −10.9 (bands 10 and 11) | |
| 560 MHz, fine 63 (lock band 8) | −0.4 to +5.3 (bands 1 to 6) | +3.8 to +22.3 (bands 10 to 15, the error growing with the distance) |
| 560 MHz, fine 0 | | +1.7 and +3.5 (bands 10 and 11) |

On the measured tables of tests/cases (runs PL and PT) the same rule is off by 14 ps at most below the lock band at every corner and by up to 148 ps above it at ss_125C_1v71 and 560 MHz (band 7, a setting losing swing). The sequence reads the bands below the lock band, which lie more than a band step early, and the false-lock cases read them scaled, so these errors change no outcome there.

What the sparser readings cost, measured on the committed tables: the lock band's codes at 400 and 560 MHz at 16, 32 and 48 instead of every 8 move the curve by 6.0 ps at most; the band above read at fine 0 and 63 only by 13 ps; the start setting's trims every 16 codes by 2.7 ps and 0.5% of tap8 duty (5.2 ps and 0.9% at ss_125C_1v71 and 560 MHz); the lock band's trims every 16 codes by 8.9 ps and 1.4% (every 8: 13 ps and 1.0%, both including run PT's own spread). Cut down to the scanned settings, the committed tables give every lock case the same outcome, band and lock time and the trim within 2 codes (tests/model/test_scan_plant.py at tt, and the same check at ss_125C_1v71 and ff_n40C_1v89 outside the tests).

At ss_125C_1v71 bands 11 to 14 at fine 63 (1.41 to 1.64 T at 500 MHz) were read again because their ph8 edge came after the next change could reach it (47 CPU s), and the lock band's trims at 560 MHz are dead at 24, 103 and 119 (run PT: live from 44 to 92). Band 15 at fine 63 is dead at 500 MHz.

| Corner | lock_time_us, worst case | false_lock_accepted | dead settings |
|---|---|---|---|
| tt_025C_1v80, run ST | 20 (run length): the five 400 MHz cases with a 40% input end in dcc_fail at trim 127; the other 40 cases lock within 6.58 µs (400 MHz, band 15) | 0 of 12 | none |
| ss_125C_1v71, run SS | 20 (run length): the same five cases in dcc_fail at trim 127; the others within 5.62 µs (400 MHz, band 9) | 0 of 12 | band 15 at fine 63, 500 MHz; lock-band trims 24, 103, 119 at 560 MHz |

The dcc_fail at 400 MHz with a 40% input is the logic bench's listed miss (the corrector's reach ends the lock-band search at code 127), now seen by the model on its own trim points. The detector's aperture reads 0 (below the sweep's 0.1 ps step) at both corners, so the five seeds give the same sequence.

## CPU of the decks

The bench counts the CPU of every deck, and these runs split it at tt_025C_1v80 and ff_n40C_1v89. Each is `signoff sim signoff/zebel.toml model --corner CORNER --samples 0` on the schematic, with ZEBEL_MODEL_SLOTS as given. The old bench ran from a worktree of commit 58d91cf, the new one at commit 4596a56 (run CT) and f86ea9a (run CF), which differ only in how the noise decks' operating point is written. Runs CB and CT ran side by side, and so did the scans and transients of runs FB and CF, beside eight to ten ngspice processes of other work on the 8 cores. Run FB's noise decks ran about ten minutes after run CF's.

| Run | Bench, corner, slots | Scans | vctrl, detector, comparator | Free runs | Kick transients | Noise decks | Whole bench | Wall |
|---|---|---|---|---|---|---|---|---|
| CB0 | old, tt_025C_1v80, 2 | 270 | 45 | 49 | 285 | 95 | 746 | 465 s |
| CB | old, tt_025C_1v80, 1 | 342 | 54 | 44 | 376 | 88 | 902 | 1,142 s |
| CT | new, tt_025C_1v80, 1 | 315 | 55 | 50 | 361 | 104 | 886 | 1,134 s |
| FB | old, ff_n40C_1v89, 1 | 376 | 42 | 65 | 327 | 597 | 1,407 | 1,660 s |
| CF | new, ff_n40C_1v89, 2 | 392 | 49 | 71 | 278 | 507 | 1,297 | 877 s |

CPU is in seconds, and the noise decks include the op decks and vctrl_noise. The same bench took 746 s in run CB0, 902 s in run CB 20 minutes later and 1,178 s in run NT, so the load on the machine moves a deck's CPU by half, and only runs made side by side compare. Every figure that runs CT and CF print equals that of runs CB and FB, and so do line.txt, trim.txt, duty.txt, blocks.txt, isf.txt, vctrl.txt and interpolator.txt. noise.txt is identical at tt_025C_1v80, and at ff_n40C_1v89 every density lies within 0.02% of run FB's up to 1 GHz (xpi.sum within 0.85% up to 100 GHz).

Setting a deck up (the kit's models, the instances and the first operating point) takes about 4 CPU s, measured on the scan circuit with a transient of 20 ps. The bench runs 18 decks (21 with the op decks below), so set-up is about 80 s a corner. Paying it once would need decks that follow each other in one ngspice process, but each scan's settings come from the readings of the scan before, and the noise stage's decks hold different circuits (two interpolator codes, different held nodes), so no deck was merged.

The scan decks now drive only mode and the band bits, because in the model's scan circuit the thermometer inputs drive nothing (vctrl comes from a source), and they save only the five vectors they write. Every reading stays exactly as it was: run CT's line, trim and duty tables are identical to run CB's. Over the six scans of those runs the change took 8% off (342 to 315 s). Every period of a scan is either read or carries a reading's edge through the line, so no period was dropped.

In the kick transients 90% of the time steps sit at the largest step, T/200 (10 ps), in run CB0. Its free run at code 52, repeated outside the bench at T/100, took 904 steps instead of 1,705 and 18 CPU s instead of about 25, but the largest step cannot grow. The kicks are Gaussian pulses with a 7 ps time constant and set no breakpoint, and the trapezoidal sum of such a pulse misses its charge by up to 1.6% at 10 ps steps and up to 60% at 20 ps. The schedule holds the fewest edges the kick sets allow: 40 kicked edges at code 56, because pi_b and xpi.sum cannot share an edge, 20 at code 52 and 4 gain edges. Run CB0's free run at code 56 shows clk_pi still moving by 2.2, 4.1, 1.2 and 0.3 ps a period up to its sixth edge, so the five warm edges stay. Saving only the written vectors leaves the transients exactly as they were (run CT's isf.txt is identical to run CB's) and saves memory, not CPU.

Every noise command solves its operating point afresh, 85 times over the three noise decks. At ff_n40C_1v89 Newton fails from the default start at every one of them. Gmin stepping then converges at most points, and at the two middle points of noise_bank_2 it fails and source stepping follows, and itl1=400 changed none of this. Outside the bench, noise_mid_1 at ff_n40C_1v89 with a .nodeset on every node not held, from the solution of its first forced point, ran without gmin stepping in 21.8 CPU s against 42.9 s, with every density within 1e-5 up to 1 GHz and within 0.85% up to 100 GHz. At tt_025C_1v80 the same nodesets raised that deck's CPU from 12.5 to 22.9 s, because its points converge directly. The bench therefore solves each noise deck's first point in a deck of its own (noise_*_op, about 4 CPU s each) and gives the noise deck the nodesets only where that solution needed gmin stepping. At tt_025C_1v80 none did, so run CT's noise.txt is identical to run CB's and the three op decks are 12 s of overhead. At ff_n40C_1v89 the nodesets took noise_bank_2 from 310 to 184 CPU s (20 gmin steppings and 8 source steppings down to 8 and 4) and noise_mid_1 from 41 to 26 s, but raised noise_bank_1 from 244 to 277 s. Nodesets on only the 495 nodes that move by less than 10 mV over noise_bank_2's five points were worse (625 CPU s against 328 s without nodesets, both outside the bench).

The first run of the op decks at ff_n40C_1v89 failed at its end: wrnodev lowercases its file name, and the run folder (ff_n40C_1v89) holds a capital, so the solution was never written. The op decks now write it with `print all >`, which keeps the name's case.

The plan's 8 CPU minutes a corner is not met. What is left at tt_025C_1v80 is close to this method's floor: the scans read or carry an edge in every period, the kick transients run at the largest step that the kicks allow and hold the fewest edges, and the noise decks' operating points converge directly there. Nodesets for each forced point, which would need a noise deck a point, were not tried.
