# ZEBEL

ZEBEL is an eight-phase delay-locked loop on SKY130 (1.8 V ± 5%, −40 to 125 °C) that clocks an eight-way
time-interleaved ADC at 4 GS/s from the chip's 500 MHz clock (400 to 560 MHz). A duty-cycle corrector squares
the input clock, a line of hybrid pseudo-differential delay cells places eight edges T/8 apart, a bang-bang
phase detector and a digital integrator lock the last tap to the reference one period later, and a phase
interpolator sets the master sampling edge in 64 steps of T/64 (31.25 ps at 500 MHz).

```
 clk_in ─► DCC ─► clk_dcc ─► split ─► L1 ... L5 ─ph0─► C1 ─ph1─► ... ─► C8 ─ph8─► T1 ─► T2
  │        ▲ trim[6:0]                  vctrl, mode, coarse ▲   (lead cells L1 to L5 feed C1's secondary inputs)
  │        │                               ph0..ph8 ─► 9 tap buffers ─► tap1..tap8 to the ADC
  ├─► clkbuf ─► div8 (TSPC) ─► clk_ctl 62.5 MHz ─► logic, clock monitor
  │                                         pd0, pd8 ─► BBPD (SAFF) ─► late
  │                                         smp0..smp7 ─► false-lock sampler ─► pat[7:1]
  │      sense8 ─► RC sense on MIM ─► StrongARM ─► cmp_high
  │ logic ─► th[63:1] ─► res_high_po string ─► source follower ─► vctrl
  └ mux1..mux8 ─► even and odd 4:1 multiplexers ─► interpolator (8 + 8 units) ─► clk_pi
```

The delay cell is the hybrid cell of the dissertation on digitally controlled oscillators (J. Cruz, 2015,
Section 5.1): a pseudo-differential stage whose cross-coupled latch is limited by vctrl, with secondary inputs fed
forward from two cells earlier that are switched in or out by mode, and three coarse bits of switched load. The
band index is 8·mode + coarse, and the fine code (0 to 63) raises vctrl and the delay within a band. The loop
filter is the plain integrator of Olsson and Nilsson, "A Digitally Controlled PLL for SoC Applications" (2004,
Section IV), driven by the sign of the phase error alone, so the loop is a first-order bang-bang loop with two
gears and no linear bandwidth.

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout) unless it says model,
and names the run that made it. A row in bold is missed and listed in `signoff/pending`, which CI prints.

| Run | What it is |
|---|---|
| P | the line bench at each corner through `signoff sim` with nominal devices, commit 7ff7b29 (vctrl through the string and follower, lock on the phase detector, live holds) |
| V | the line bench's 30 mismatch samples at tt_025C_1v80 through `signoff sim`, commit 6dca6c1 (the resized phase detector path) |
| B | the phase detector and PD path benches of commit 9a8cab5 (`signoff sim`) |
| N | the clean-clone `.ci/run` of commit 3cb2d8d (the cell bench's settled chain) |
| L | the clean-clone `.ci/run` of commit 6471385 (logic that starts at band 0, fine 0; scans that record dead settings) |
| G | the clean-clone `.ci/run` of commit ca0e946 |
| J | the clean-clone `.ci/run` of commit ba6d061, which parks the bias's resistor node while it is off |
| K | `make loop-full CORNER=tt_025C_1v80`, the whole transistor closed loop, commit c785a18 |
| KS, KF | `make loop-full` at ss_125C_1v71 and ff_n40C_1v89, commit 2afcac8 |
| H | the loop bench at tt_025C_1v80 at half the time step (`ZEBEL_STEPS_PER_PERIOD=100`), commit c785a18 |
| E | `make enable-cycle` (the loop bench with CTRL cleared and set again), commit ba6d061 |
| Q | the phase detector and sense benches of commit 5335f85 (`signoff sim`) |
| R | the line bench at each corner through `signoff sim` with nominal devices, commit 64410bb (fine curves in decks of four bands, lock band held at 44% and 56%, device bypass at T/50) |
| S | four mismatch samples of the line bench at tt_025C_1v80, commit 9b32e7c (a sample's lock point from its bisection runs) |
| W | the line bench of commit d6260be at tt_025C_1v80 on the machine of run R, the reference for its CPU |
| D | duty bench runs at 500 MHz (`make duty`, out of CI), listed in doc/notes/duty.md |
| LT | the loop bench at tt_025C_1v80 through `signoff sim`, commit 625e8eb (the sequence with the lock-band trim search, the band read again and the line monitor on ph8) |
| LB | `python3 tests/logic/run.py logic_bench`, commit 59bac84, on the measured tables of runs PL and PT of the plant notes (doc/notes/plant.md) |
| MN | the monitor bench at each corner through `signoff sim`, commit a28d8a1 (the line monitor's four copies), in doc/notes/monitor.md |
| C34, C34b | the clean-clone `.ci/run` of commits 89edbe1 and 68c836b |
| PV | the interpolator benches pi and pi_taps at every corner and crossing through `signoff sim offline/zebel_offline.toml`, commit da1370a (Tap multiplexers and phase interpolator, Results) |
| NT, NS, NF | the model bench at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 through `signoff sim`, commit 5571213, as CI runs it (doc/model.md, Results) |

| Row (limit) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| closed loop locks from a 50 ps preset (1), two-run form, run L | 1 | 1 | **0: no band reaches one period** |
| static phase error (≤ 20 ps), transistor cycles at the settled code, run L | 6.58 ps | 1.94 ps | **no lock** |
| power at 500 MHz (≤ 8 mW, tt only), run L | 5.66 mW | | |
| closed loop at tt with the line monitor, run LT: lock (1), static phase error, power, model settling | 1, 0.67 ps, 6.03 mW, 8.5% | | |
| line monitor on ph8, fall after the last edge (≤ 185 ns, project row), run MN | 83.15 ns | 94.70 ns | 73.35 ns |
| line monitor on ph8, rise after the first edge (≤ 32 ns, project row), run MN | 1.92 ns | 3.45 ns | 1.17 ns |
| model settling against the settling run (≤ 20%), run L | 5.6% | 3.5% | **no lock** |
| lowest lock frequency (≤ 400 MHz), run R | 387.05 MHz | 293.77 MHz | **519.21 MHz** |
| highest lock frequency (≥ 560 MHz), run R | 840.19 MHz | 633.81 MHz | 1114.24 MHz |
| least band overlap (≥ 10%), run R | 21.40% | 20.80% | 29.60% |
| live settings, smallest delay of a dead setting (≥ 1.4 T), run R | 1.415 T (none dead) | **1.316 T** | 1.4 T (none dead, slowest 1.07 T) |
| fine curve, least rise between sampled codes (> 0), run R | **−0.541 ps** | **−1.496 ps** | **−1.525 ps** |
| lead cell C1 against C5 (≤ 2 ps), run R | **3.223 ps** | **4.099 ps** | **4.822 ps** |
| worst tap error, nominal devices (≤ 20 ps), run R | 2.18 ps | 2.61 ps | **85.52 ps** |
| worst tap error, 30 mismatch samples (≤ 20 ps), lock on the phase detector, run V | 3.21 to 12.42 ps | | |
| interpolator monotonic (1) and DNL (≤ 0.5 LSB), kit-inverter drive, 500 MHz, run PV | 1, 0.085 LSB | 1, 0.328 LSB | 1, 0.232 LSB |
| the same with the multiplexers driven from the tap buffers, worst of 400, 500 and 560 MHz, run PV | 1, 0.155 LSB | 1, 0.301 LSB | 1, 0.334 LSB |
| BBPD offset over 10 mismatch samples (±8 ps, project row), run B | −1.15 to 1.96 ps | | |
| PD path offset over 30 mismatch samples (±4 ps, project row), run B | −2.24 to 2.72 ps | | |
| tap duty cycle after correction (48 to 52%), run D | **45.3 to 46.3%** | **49.4 to 53.9%** | **47.6 to 48.6%** |
| lock time from reset (≤ 8 µs), model, 400 to 560 MHz, 40 to 60% input, five seeds, runs NT, NS, NF | **20 µs run length: dcc_fail at 400 MHz with a 40% input; the other cases within 6.58 µs** | **20 µs: the same cases; the others within 5.62 µs** | **20 µs: no band reaches one period at 400 and 500 MHz; 4.59 µs at 560 MHz** |
| false locks accepted (0), model, runs NT, NS, NF | 0 of 12 | 0 of 12 | 0 of 12 |
| added random jitter (≤ 4 ps rms, stretch 2.5), model estimate, runs NT, NS, NF | 1.504 ps | 1.576 ps | 1.485 ps |
| logic bench failures (0), RTL around the model plant on schematic tables, run LB | **8 (listed misses: ff at 400 and 500 MHz, a 40% input at 400 MHz at tt and ss)** | | |
| logic reset, unknown outputs (0, Icarus), run L | 0 | | |
| CTRL cleared and set again (project row enable_cycle, 1), run E | 1 | | |

The line bench of run R drives the line as the top level does: vctrl through the bias, string and follower in
every transient, every logic input through a kit inverter, pd0 and pd8 into the phase detector. It locks at
500 MHz where the detector's decision turns, reads the fine curve at codes 0 to 16 and every eighth code above in
every band, holds the start setting and the slowest mode-0 and mode-1 settings at or below 1.4 T for 20 periods
at 48% and 52% input duty and the lock band at fine 63 at 44% and 56% at 400, 500 and 560 MHz, and starts the
line from rest through the corrector. Every lock-band hold is live at every corner (band 2 at fine 63 at
ss_125C_1v71 and 560 MHz reads 1.065 T at 44% and 1.014 T at 56%). At ss_125C_1v71 band 7 at fine 63 loses its
edges at 560 MHz in its holds at 48% and 52%, so live_settings is missed there at 1.316 T, the delay of that
setting read where it is live. The bench took 3,821, 3,453 and 5,113 CPU s at tt, ss and ff, three decks at a
time with nine to eleven ngspice processes on the 8 cores, against 3,673 s at tt for the bench of commit d6260be
(run W) and the plan's 15 minutes, so its cost stays pending. A mismatch sample now takes 147 to 216 CPU s
(run S, 2.5 to 3.6 minutes with other runs beside it, about the plan's 3), against 3.9 to 5.1 minutes before (run V). The line notes give the CPU of
each part and why the rows need about 3.9 us of line simulation a corner. The bench now shares seven processes a
corner among its parts and steers the lock deck's code search by ph8's residual, three or four code runs against
six, with every printed figure unchanged (runs new_tt and new_s3 of the line notes, schematic: 3,925 CPU s at tt beside
other runs, and 126 CPU s for a sample against 157 s for the deck before it). With the earlier bench the detector
path turned out to spread the lock point by about 16 ps σ over mismatch,
because the tap output's slow edge (137 ps from 20 to 80%) turned the minimum-size aux_pd inverter's threshold
mismatch into timing. A 4/0.3 aux_pd nfet in every tap buffer and a resized detector bring the PD path bench to
−2.24 to 2.72 ps over 30 samples (run B, doc/notes/bbpd.md), and the tap error over the 30 samples of run V to
3.21 to 12.42 ps (σ 2.26 ps), inside its 20 ps.

The clean-clone `.ci/run` of commit 70e93ab (run C22, empty HOME, every figure from the schematic) took 73.6 minutes of wall time on 8 cores
(exit 0, SIGNOFF OPEN, 34 of 54 spec items met, the three planted faults caught), and the machine's CPU counters
gave 515 busy CPU minutes over the whole run, set-up and tests included. The line bench took 4,119, 3,780 and
5,361 CPU s at tt, ss and ff and 130 to 239 CPU s a mismatch sample (91 CPU minutes for the 30), so the loop bench
started 36 minutes in and ended 61 (tt) and 67 (ss) minutes in. The model bench took 717, 595 and 1,180 CPU s
(11 to 15 minutes of wall time), and the cell bench ran last, from 60 to 71 minutes. That is inside CI's limit of
120 minutes, but over the 30 minutes that CI aims at, the 60 it should stay under and the 300 CPU minutes of the
design review (DR53), so the cost stays pending (`ci_cost`). Run C22b, the same check on commit 897d2fb
(the model bench's scan deck written by the one scan procedure, byte for byte as before), took 68.4 minutes and
487.5 busy CPU minutes with the same verdict, the same open items and the same model figures.

The clean-clone `.ci/run` of commit 89edbe1 (run C34, the widened interpolator pull-up, schematic) ended with exit 0,
SIGNOFF OPEN, 34 of 54 spec items met with the open items of run C22 and the three planted faults caught. It took
87.3 minutes of wall time and 633 busy CPU minutes, with about ten interpolator runs and a review beside it. The
jitter estimate read 1.489, 1.579 and 1.480 ps at tt, ss and ff and the power 6.045 mW. Run C34b, of commit
68c836b, took 71.6 minutes and 490.5 busy CPU minutes and failed, because its interpolator bench read a falling
edge that crossed the ph1 reference between two periods as a skipped pulse (pi_monotonic 0 at ss_125C_1v71), and
the planted interpolator fault no longer applied to that commit's netlist comments. The bench and netlist of
commit 89edbe1 were restored.
Run C35, the same check on commit a6ae54e (schematic; since 89edbe1 only documents, comments and signoff/pending
reasons changed), ended with exit 0, SIGNOFF OPEN, the same 34 of 54 spec items, the same figures and the three
planted faults caught. It took 87.3 minutes of wall time and 600 busy CPU minutes with no other simulation beside
it. Run C35b, the same check on commit af59d56 (the README and one signoff/pending reason changed since a6ae54e),
gave the same verdict and every value of C35, in 74.3 minutes and 525 busy CPU minutes, also with nothing beside
it. The wall time of one run of the same code therefore varies by about 13 minutes on this machine, and a single
run does not show what the runs beside C34 cost it.

Run N took 52.9 minutes of wall time on 8 cores (exit 0, SIGNOFF OPEN, 29 of 49 items met, both planted faults
caught), with every row figure as in run L except the cell's rise and fall. The cell bench now reads the tenth cell
of a chain whose true outputs carry the line's tap load, which gives 7.38, 8.21 and 6.59 ps at tt, ss and ff
against 0.5 ps, and takes 14.5, 13.2 and 18.5 minutes a corner. The line bench took 16.8, 16.0 and 20.5 minutes
a corner and 1.4 to 5.5 minutes a mismatch sample, and the loop bench 32.8, 31.3 and 5.4 minutes.

Run L took 45.7 minutes of wall time on 8 cores (exit 0, SIGNOFF OPEN, 29 of 49 items met, both planted faults
caught). Its loop bench spent 59 (tt) and 52 (ss) CPU minutes in its scans, settling run and transistor run,
and stopped after its band scan at ff_n40C_1v89 (9 CPU minutes). The static phase error at tt rose from 2.19 ps in run G to 6.58 ps
with the new logic and scans, which is inside the row but not yet explained. A cell with its coarse MIMs switched
at the bottom plate, built under the live rule of the plan, locked the loop at ff_n40C_1v89 (run LF of the loop
notes) but is not the committed cell, because the line bench that the plan asks for cost about 500 CPU minutes
over its 30 mismatch samples on it (slow-bands note, bottom-plate cell).

Run G took 46.1 minutes of wall time on 8 cores (exit 0, SIGNOFF OPEN, both planted faults of its configuration
caught). The line bench ran 10.3, 9.7 and 14.0 minutes at tt, ss and ff and 1.5 to 2.6 minutes a mismatch
sample, the cell bench 7.9 to 9.3 minutes a corner, and the loop bench 32.3 (tt), 31.6 (ss) and 5.0 (ff)
minutes, from 12 minutes in; every other bench took under 3 minutes a run. The duty bench takes 8 to 11 CPU
minutes a run, so it runs outside CI from `offline/zebel_offline.toml` (`make duty`), and its rows stay pending in
CI. The model bench of that run also ran outside CI; it now runs in CI at every corner (see Model). Run J, after the bias change, took 56.6 minutes of wall time with run E's three ngspice processes
beside it for its first 45 minutes (exit 0, SIGNOFF OPEN). Its loop bench locked at tt (2.16 ps at fine 53, model
3.6% from the settling run, scan against hold 0.44 ps) and ss (5.28 ps, 9.7%, 0.26 ps). The
OpenROAD flow is not built yet.

### Closed loop

The loop bench runs the two-run form of the architecture at every corner. It reads the line's band with a scan at
fine 63, and seven codes of that band on the top level at trtol 1, each half of the band outward from its middle,
then runs side by side a settling run (the logic in Verilator on the loop's own path: transistor phase detector,
sampler, bias, string and follower, with the line and divider fitted to the scan) and a run on transistors alone
that holds six codes about the lock point from a cold start, ten reference cycles each. doc/notes/loop.md
describes both. In run G at tt_025C_1v80 the scans chose band 10, with the lock point at fine 53.6 (2.76 ps a
code), and the preset at fine 33, 50.2 ps early as the settling run read it. The settling run locked 432 ns after
its first update, settled in 276.8 ns and held fine 53. On transistors fine 53 read −2.19 ps at 5.69 mW, six of
six judged decisions had the correcting sign, the divider counted eight reference cycles throughout and the
pattern was valid. At ss_125C_1v71 the scans chose band 4 with the lock point at fine 51.6 (2.17 ps a code); the
settling run locked 528 ns after its first update, settled in 386.6 ns and held fine 51, which read −1.98 ps on
transistors. The code scan agreed with a run holding a stepped-to code within 0.44 ps (tt) and 0.51 ps (ss), and
the model, run from the same preset on the same scan, settled within 9.8% (tt) and 3.5% (ss) of the settling run.
At ff_n40C_1v89 band 15 at fine 63 is 79 ps early, so the bench prints locked = 0 after its band scan. The
settling runs took 20 (tt) and 21 (ss) CPU minutes and the transistor runs 16 and 13, and the bench as a whole
about 57 and 51 CPU minutes.

`make loop-full CORNER=...` runs the whole transistor closed loop from the same preset outside signoff. In run K at
tt_025C_1v80 it locked 384 ns after its first update, settled in 293.5 ns, held fine 53 with a static phase error
of 0.83 ps and drew 5.69 mW; the closed loop took 2,330 s of wall time at 75 to 83% of one core, about 30 CPU
minutes, at the limit past which the two-run form serves. In run KS at ss_125C_1v71 the scans chose band 4 (band 15
at fine 63 is dead there, 1.7 T at 500 MHz) and the preset at fine 24, 52.4 ps early. The loop locked 576 ns after
its first update, settled in 417.5 ns and held fine 51 with a static phase error of 0.68 ps at 6.12 mW. The closed
loop took 2,035 CPU s (34 minutes) and the whole target 3,194 CPU s in 45.5 minutes of wall time. In run KF at
ff_n40C_1v89 band 15 at fine 63 reads 84.7 ps early at 500 MHz, so the target printed locked = 0 after its band scan
(4.4 minutes of wall time, about 6 CPU minutes). Run H, the loop
bench at half the largest time step, agreed with the normal step within 0.1 ps on every transistor error and
within one logic cycle (16 ns) on the settling run's times (doc/notes/loop.md, Convergence against half the step).

### Model

The model bench runs in CI at every corner. It measures its plant on the schematic in the same run: the line's
delay at every band at fine 63 and the start setting at 500 MHz, the bands about the lock point at 400 and
560 MHz, the lock band's fine curve and the band above it, the duty and delay per trim code at the start setting
and in the lock band at each frequency, the detector's offset and aperture and the comparator's offset. The model
then runs the sequence from reset over 400, 500 and 560 MHz, 40, 50 and 60% input duty and five detector noise
seeds. In runs NT, NS and NF every corner misses lock_time: at tt and ss the five seeds of a 40% input at 400 MHz end in
dcc_fail at trim 127, because the corrector's reach at 400 MHz leaves ph8 short of 50% in the lock band (the
logic bench lists the same cases), and at ff no band reaches one period at 400 and 500 MHz. No false-lock case
locks. The locked gear has a limit cycle of 131.1 µs, 3.00 ps peak to peak at tt, and recovers from a 20 ps step
in 196.7 µs through the fast gear with lock held; the logic bench's step case gives the same cycles on the RTL.

The random jitter is an estimate, because ngspice's devices are silent in a transient. Each noisy node's impulse
sensitivity comes from 20 charge kicks bunched through its own edge at T/200, and its noise from .noise at five
forced points through its swing, weighted by that sensitivity. vctrl's noise from the bias, string and follower
acts on every cell through the line's delay slope, the interpolator is taken at codes 56 and 52 and the worse is
printed, and the bang-bang dither is deterministic jitter printed apart. The corrector gives most of the 1.5 to
1.6 ps (doc/plots/phase_noise_by_source.png, tt). The bench cost 886 and 1,297 CPU s at tt and ff in runs CT and CF of the
model notes, with every figure as in the bench before them (902 and 1,407 s beside it), against the plan's 8 CPU
minutes a corner, which stays pending (model_bench_cost); doc/model.md gives its decks, method and figures.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic library and runs the loop bench at tt_025C_1v80 through `signoff sim` (about 32 minutes, two cores at a time) |
| `make test` | unit tests of the measurements and the model, the logic tests, then `signoff run` on every configuration in `signoff/` |
| `make loop-full CORNER=...` | the whole transistor closed loop from the preset, outside signoff (about 55 minutes at tt) |
| `make duty CORNER=...` | the duty bench at one corner, outside CI |
| `make model CORNER=...` | the model bench at one corner, as CI runs it |
| `make enable-cycle` | the loop bench at tt_025C_1v80 with the enable cycle, outside CI |
| `make line-sweep CORNER=...` | the line bench with all 64 fine codes in every band, outside CI |
| `make crossings` | each block's shortest bench at ss −40 °C 1.71 V, ff 125 °C 1.71 V and tt with passives low and high |
| `make plant-tables` | the line and trim tables of the model and the logic bench (tests/cases/plant_CORNER.txt and plant_trim_CORNER.txt), about 55 to 85 CPU minutes a corner |
| `make plots` | the lock transient plot from the last `make` run |

Every ngspice process that a command bench (line, loop, model, duty) starts waits for one of the machine's core
slots, a lock file a core in `$TMPDIR/zebel-slots` (`ZEBEL_SLOTS` sets another count). `signoff run` starts six
benches side by side and hands each one core, while the command benches run two or three processes each. Up
to twelve simulator processes then shared the 8 cores, and the first CI run with the model bench passed CI's limit
of 120 minutes (in a clean-clone run of commit 69fa864, which differs from it only in documents and
signoff/pending, the line bench at ff_n40C_1v89 was still running after 84 minutes). The plain decks that `signoff` runs itself take no slot.

On a fresh machine `bash .ci/run` installs what the project uses (Tcl, patch, flock, NumPy, SciPy, Matplotlib and
cocotb) and runs `make test`, and `make` then runs the main job.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the
specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. The other tools are ngspice (with
d_cosim), Verilator, Icarus Verilog, Yosys with read_slang, Tcl 8.6 and Python 3 with NumPy, SciPy,
Matplotlib and cocotb, and the SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the analog top `zebel_top` |
| `rtl/` | the loop logic in SystemVerilog and the one-vector wrapper for d_cosim |
| `benches/` | block testbenches (ngspice decks) and the Tcl command benches (`line.tcl`, `pi.tcl`, `duty.tcl`, `zebel_bench.tcl`, `lib/model_bench.tcl`) |
| `benches/behavioural/` | behavioural stand-ins of every block, for the closed loop outside sign-off |
| `signoff/` | the configuration, the locked limits and the pending list |
| `offline/` | the configuration of the runs kept out of CI (crossings, duty bench, enable cycle, trim points of the plant tables) |
| `model/` | the phase-domain model in Python |
| `tests/` | tests of the measurement code and of the logic; `tests/cases/` holds the inputs they use |
| `doc/` | the design review table, the logic reference, design notes and plots |
