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

The figures below come from one `signoff run signoff/zebel.toml` of commit 96789f9 (the CI dry run of
2026-12-20), on the schematic, except where a row names another run. A row in bold is missed and listed in
`signoff/pending`.

| Row (limit) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| closed loop locks from a 50 ps preset error (1) | **run does not finish** | **run does not finish** | **no band reaches 2 ns** |
| static phase error (≤ 20 ps) | **not measured** | **not measured** | **not run** |
| power at 500 MHz (≤ 8 mW, tt only) | **not measured** | | |
| lowest lock frequency (≤ 400 MHz) | 373 MHz | 281 MHz | **505 MHz** |
| highest lock frequency (≥ 560 MHz) | 808 MHz | 614 MHz | 1021 MHz |
| least band overlap (≥ 10%) | **−44.7%** | 18.4% | **−73.6%** |
| worst tap error, nominal devices (≤ 20 ps) | 15.2 ps | **27.0 ps** | **32.7 ps** |
| worst tap error, 30 mismatch samples (≤ 20 ps) | **17 to 61 ps** | | |
| interpolator monotonic (1) | 1 | 1 | 1 |
| interpolator DNL (≤ 0.5 LSB) | 0.085 LSB | 0.229 LSB | 0.245 LSB |
| tap duty cycle after correction (48 to 52%) | **duty bench not built** | | |
| lock time, false lock, jitter (model) | **model not built** | | |
| logic reset, unknown outputs (0, Icarus) | 0 | | |

At the typical corner the loop bench chose band 9 with the lock point at fine code 56 (2.38 ps a code) and
started the closed loop at code 35, about 50 ps early, with every analog block as transistors and the logic
co-simulated through Verilator. That deck holds 1,871 MOSFETs (1,994 in the committed design, after 123 nfet
switches were added to the DAC), 144 res_high_po resistors and 113 MIM capacitors. It runs at about 7.4 CPU
seconds per simulated ns, so the 1.1 µs run needs over two hours: a rerun of the dry run's deck alone reached
454 ns in 56 CPU minutes and did not finish in the session. Lock on transistors is therefore not shown yet, and
the two-run form of the closed loop (a settling run on behavioural line and divider fitted at the corner, and
ten reference cycles on transistors) is the next step. The same loop on behavioural blocks locks, 464 ns after
acquisition starts (doc/plots/lock_behavioural.png).

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic library and runs the closed loop at tt_025C_1v80 through `signoff sim`, printing its figures (the closed loop does not finish within the bench's limit yet) |
| `make test` | unit tests of the measurements, the logic tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | the lock transient plot from the last `make` run (once a closed-loop run finishes) |

A fresh machine needs `bash .ci/run` once (it installs Tcl, NumPy, SciPy and Matplotlib), after which the two
commands above do the rest.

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
