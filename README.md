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

The figures below come from run B, a `.ci/run` of commit 1514de1 in a clean clone on 2026-12-21, whose
`signoff run signoff/zebel.toml` simulates the schematic (transistors with estimated wire loads, no layout). A
row in bold is missed and listed in `signoff/pending`.

| Row (limit) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| closed loop locks from a 50 ps preset error (1) | 1 | 1 | **no band reaches one period** |
| static phase error (≤ 20 ps) | 5.46 ps | 2.22 ps | **not run** |
| power at 500 MHz (≤ 8 mW, tt only) | 4.91 mW | | |
| lowest lock frequency (≤ 400 MHz) | 373 MHz | 281 MHz | **505 MHz** |
| highest lock frequency (≥ 560 MHz) | 808 MHz | 614 MHz | 1021 MHz |
| least band overlap (≥ 10%) | **−44.7%** | 18.4% | **−73.5%** |
| worst tap error, nominal devices (≤ 20 ps) | 15.2 ps | **27.0 ps** | **32.7 ps** |
| worst tap error, 30 mismatch samples (≤ 20 ps) | **14.6 to 61.3 ps, 26 samples over** | | |
| interpolator monotonic (1) | 1 | 1 | 1 |
| interpolator DNL (≤ 0.5 LSB) | 0.085 LSB | 0.229 LSB | 0.245 LSB |
| tap duty cycle after correction (48 to 52%) | **duty bench not built** | | |
| lock time, false lock, jitter (model) | **model not built** | | |
| logic reset, unknown outputs (0, Icarus) | 0 | | |

At the typical corner the loop bench chose band 9, with the lock point at fine 57.1 in its code scan (2.6 ps a code
there), and wrote the preset at fine 42. The closed loop then ran with every analog block as transistors and the
logic co-simulated through Verilator: 2,004 MOSFETs (1,994 in `zebel_top` and 10 in the bench's clock driver), 144
res_high_po resistors and 113 MIM capacitors. It read the preset 56.2 ps from lock in the logic cycle before its
first update, locked 368 ns after that update, and was halted 32 reference cycles after lock, at 563 ns of
simulated time. The closed loop took about 50 CPU minutes in run B (61 minutes for the whole bench with its scans),
run under signoff's ngspice settings beside the slow corner's loop. The same deck run outside signoff on an idle
machine took 32 CPU minutes for 547 ns (run L, the loop bench at tt_025C_1v80 on the blocks and logic of commit
5fdc597, run with tclsh outside signoff and its band scan at trtol 1, about 3.4 CPU s a simulated ns). Either is
over the 30 minutes a corner past which the specification's two-run form serves, so that form is the next step at
this corner. At ss_125C_1v71 the bench chose band 4 and a preset 50 ps late by its scan at fine 52, which the loop
deck read as 120.8 ps late. The loop locked 384 ns after its first update, and its closed loop took about 41
minutes. At ff_n40C_1v89 no band of the line reaches one period at 500 MHz, so the bench stops before the closed
loop. Run B took 80 minutes of wall time on 8 cores, because `signoff run` starts the loop benches only after it
has started the 33 runs of the line bench. The lock transient is in doc/plots/lock_transient.png.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic library and runs the closed loop at tt_025C_1v80 through `signoff sim`, printing its figures (about an hour of one core) |
| `make test` | unit tests of the measurements, the logic tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | the lock transient plot from the last `make` run |

On a fresh machine `bash .ci/run` installs what the project uses (Tcl, patch, NumPy, SciPy and Matplotlib) and
runs `make test`, and `make` then runs the main job.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the
specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. The other tools are ngspice (with
d_cosim), Verilator, Icarus Verilog, Yosys with read_slang, Tcl 8.6 and Python 3 with NumPy, SciPy and
Matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the analog top `zebel_top` |
| `rtl/` | the loop logic in SystemVerilog and the one-vector wrapper for d_cosim |
| `benches/` | block testbenches (ngspice decks) and the Tcl command benches (`line.tcl`, `pi.tcl`, `zebel_bench.tcl`) |
| `benches/behavioural/` | behavioural stand-ins of every block, for the closed loop outside sign-off |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and of the logic; `tests/cases/` holds the inputs they use |
| `doc/` | the design review table, the logic reference, design notes and plots |
