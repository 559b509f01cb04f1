# ZEBEL

ZEBEL is an eight-phase delay-locked loop on SKY130 (1.8 V ± 5%, −40 to 125 °C) that clocks an eight-way
time-interleaved ADC at 4 GS/s from the chip's 500 MHz clock (400 to 560 MHz). A duty-cycle corrector squares
the input clock, a line of hybrid pseudo-differential delay cells places eight edges T/8 apart, a bang-bang
phase detector and a digital integrator lock the last tap to the reference one period later, and a phase
interpolator sets the master sampling edge in 64 steps of T/64 (31.25 ps at 500 MHz).

```
 clk_in ─► DCC ─► clk_dcc ─► split ─► L1 ─► L2 ─ph0─► C1 ─ph1─► ... ─► C8 ─ph8─► T1 ─► T2
  │        ▲ trim[6:0]                  vctrl, mode, coarse ▲   (C1's secondary inputs from ph7)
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
filter follows the integrating bang-bang loop of Olsson and Nilsson, "A Digitally Controlled PLL for SoC
Applications" (2004, Sections II and IV).

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout) unless it says model,
and names the run that made it. A row in bold is missed and listed in `signoff/pending`, which CI prints.

| Run | What it is |
|---|---|
| F | the clean-clone `.ci/run` of commit 7565d5e |
| N | the line bench at each corner on the line of commit c3a2240 (`signoff sim`, nominal devices) |
| P | the loop bench at tt_025C_1v80 and ss_125C_1v71 of commit bc52b3a (`signoff sim`), before its transistor run took a code either side of the lock point |
| Q | the phase detector and sense benches of commit 5335f85 (`signoff sim`) |
| D | duty bench runs at 500 MHz (`make duty`, out of CI), listed in doc/notes/duty.md |
| M | the model bench at tt_025C_1v80 (`make model`, out of CI), described in doc/model.md |

| Row (limit) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| closed loop locks from a 50 ps preset (1), two-run form, run F | 1 | 1 | **no band reaches one period** |
| static phase error (≤ 20 ps), transistor cycles at the settled code, run F | 1.78 ps (fine 54) | 3.36 ps (fine 59) | **not run** |
| power at 500 MHz (≤ 8 mW, tt only), run F | 5.69 mW | | |
| lowest lock frequency (≤ 400 MHz), run N | 386.9 MHz | 293.8 MHz | **518.9 MHz** |
| highest lock frequency (≥ 560 MHz), run N | 845.6 MHz | 636.7 MHz | 1130.1 MHz |
| least band overlap (≥ 10%), run N | 26.3% | 23.6% | **9.75%** |
| worst tap error, nominal devices (≤ 20 ps), run N | 2.2 ps | 2.2 ps | **85.3 ps** |
| worst tap error, 30 mismatch samples (≤ 20 ps), run F | 2.98 to 14.26 ps | | |
| interpolator monotonic (1) and DNL (≤ 0.5 LSB), run B of the previous release | 1, 0.085 LSB | 1, 0.229 LSB | 1, 0.245 LSB |
| BBPD offset over 10 mismatch samples (±8 ps, project row), run Q | −0.47 to 7.99 ps | | |
| tap duty cycle after correction (48 to 52%), run D | **45.3 to 46.3%** | **49.4 to 53.9%** | **47.6 to 48.6%** |
| lock time from reset (≤ 8 µs), model, run M | **not printed: duty loop inverted in the top level run M read (since mended); 4.98 µs at 400 MHz with the sense turned** | **not run** | **not run** |
| false locks accepted (0), model, run M | 0 of 12 | **not run** | **not run** |
| added random jitter (≤ 4 ps rms), model estimate, run M | 1.15 ps (low by an unknown amount) | **not run** | **not run** |
| logic bench failures (0) | **7 (listed misses)** | | |
| logic reset, unknown outputs (0, Icarus) | 0 | | |

Run F took 60.6 minutes of wall time on 8 cores (exit 0, SIGNOFF OPEN, both planted faults caught), just over the
60 minutes the plan allows; the loop bench ran 46.6 (tt) and 44.4 (ss) minutes of it, from 13 minutes in.
The duty bench takes 8 to 11 CPU minutes a run and the model bench about 50 CPU minutes a corner, so both run
outside CI from `offline/zebel_offline.toml` (`make duty`, `make model`), and their rows stay pending in CI.
The OpenROAD flow is not built yet.

### Closed loop

The loop bench runs the two-run form of the architecture at every corner, because the whole transistor closed
loop needs about 50 CPU minutes at tt_025C_1v80 and 41 at ss_125C_1v71 (run B of the previous release), over the
30 minutes a corner past which the form serves. It reads the line's band with a scan at fine 63 and seven codes
of that band on the top level at trtol 1, then runs side by side a settling run (the logic in Verilator on the
loop's own path: transistor phase detector, sampler, bias, string and follower, with the line and divider fitted
to the scan) and a run on transistors alone that holds four codes about the lock point from a cold start, ten
reference cycles each. doc/notes/loop.md describes both. In run P at tt_025C_1v80 the scans chose band 10, with the
lock point at fine 53.8 (2.8 ps a code), and the preset at fine 34, 51.7 ps early as the settling run read it.
The fitted line matched the scan within 1.8 ps at every scanned code. The settling run locked 400 ns after its
first update, settled within one code in 295 ns, and held fine 54. On transistors, fine 54 was 1.76 ps late at
5.71 mW, fine 48 was 15.4 ps early and fine 59 16.8 ps late, and every decision there had the correcting sign;
the divider counted eight reference cycles throughout and the pattern was valid. At ss_125C_1v71 the scans chose
band 4 (band 3 is early at fine 63) with the lock point at fine 60.6, near the top of the band. The settling run
locked 480 ns after its first update and held fine 59, one code below the codes the transistor run held then
(fine 60 read −1.05 ps and fine 61 +2.41 ps), so the bench printed locked = 0; the transistor run now covers a
code either side of the lock point. In run F, with a code either side, the ss settling run again held fine 59, where the
transistor run read −3.36 ps, and the bench printed locked = 1 at both corners. The scan read a held code 1.6 ps (tt) and 1.9 ps (ss) early, against the
1 ps of the project row scan_hold_agreement. The settling runs took 23 (tt) and 24 (ss) minutes of one core, and the
bench 41 (ss) and 44 (tt) minutes of wall time without the enable cycle, beside other runs. The half-step convergence check of the loop bench
(`ZEBEL_STEPS_PER_PERIOD=100`) has not been run.

`make loop-full CORNER=...` runs the whole transistor closed loop from the same preset outside signoff. At
tt_025C_1v80 it last ran in run B of the previous release (same deck but the first-cut line): band 9, locked
368 ns after the first update, static phase error 5.46 ps, 4.91 mW, about 50 CPU minutes. It has not been run on
the present line.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic library and runs the loop bench at tt_025C_1v80 through `signoff sim` (about 40 minutes of two cores) |
| `make test` | unit tests of the measurements and the model, the logic tests, then `signoff run` on every configuration in `signoff/` |
| `make loop-full CORNER=...` | the whole transistor closed loop from the preset, outside signoff (about an hour of one core) |
| `make duty CORNER=...`, `make model CORNER=...` | the duty bench and the model bench at one corner, outside CI |
| `make crossings` | each block's shortest bench at ss −40 °C 1.71 V, ff 125 °C 1.71 V and tt with passives low and high |
| `make plant-tables` | the line tables of the model and the logic bench (tests/cases/plant_*.txt) |
| `make plots` | the lock transient plot from the last `make` run |

On a fresh machine `bash .ci/run` installs what the project uses (Tcl, patch, NumPy, SciPy, Matplotlib and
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
| `offline/` | the configuration of the runs kept out of CI (crossings, duty bench, model bench) |
| `model/` | the phase-domain model in Python |
| `tests/` | tests of the measurement code and of the logic; `tests/cases/` holds the inputs they use |
| `doc/` | the design review table, the logic reference, design notes and plots |
