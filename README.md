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

Every figure below is from the schematic (no block is drawn yet) and names the run that printed it. The
closed loop runs every analog block as transistors with the logic co-simulated through Verilator.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic library and runs the closed loop at tt_025C_1v80 through `signoff sim`, printing its figures |
| `make test` | unit tests of the measurements, the logic tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | the lock transient plot from the last `make` run |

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
