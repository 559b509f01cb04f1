# ZEBEL loop logic

The loop logic is synthesisable SystemVerilog in rtl/, clocked by clk_ctl (T·8, 62.5 MHz at 500 MHz). It holds the register block (zebel_regs), the sequencer (zebel_seq), the fine integrator with its two gears and the lock detector (zebel_loop), the interpolator control (zebel_pi_ctrl) and the output registers in the top (zebel_logic). Every cycle count, accumulator depth and state code is defined once, in zebel_pkg, where the model reads them. zebel_cosim.v wraps the top for ngspice's d_cosim.

## Sequence

After rst_n is released with CTRL.enable set, the sequencer sets the top trim bits at the start setting, finds the band whose range holds one period, trims the duty cycle again in that band, reads the band again with the new trim, finds the fine code inside it and then tracks. The bias is on in reset (bias_en resets to 1, as CTRL.enable does), so it settles while rst_n is held. The counts below are logic cycles, with B = TRIM_CYCLES_PER_BIT = 16. The code is STATUS.state[3:0].

| Code | State | Action | Cycles |
|---|---|---|---|
| 1 | START | band 0, fine 0 (minimum delay), trim 64 while the bias and vctrl settle | 16 |
| 5 | TRIM | band 0, fine 0; successive approximation of trim bits 6 to 4 on cmp_high with bits 3 to 0 held at 0 (first trial 64), B cycles a bit, the trial bit dropped when cmp_high reads 1 at the end of its cycles; the result S is the decided bits with bit 3 set (8, 24, ..., 120) | 3B = 48 |
| 6 | BAND_SEARCH | trim S, from band 0 upward at fine 63; 4 cycles to settle, then 4 decisions; stops at the first band where every pattern is valid and at least 3 decisions are late | 8 a band, at most 128 |
| 8 | LOCK_TRIM | the band found, fine 63; six-bit successive approximation of an offset o from 32, the line at trim clamp(S − 32 + o, 0, 127), so the first trial is at S | 6B = 96 |
| 11 | BAND_CHECK | the same band at fine 63 with the final trim; 4 cycles to settle, then 4 decisions | 8 |
| 7 | FINE_SEARCH | binary search of the fine code from 32, 4 cycles a bit; the first decision of each bit is skipped and a late majority of the other three drops the bit | 24 |
| 2 | ACQUIRE | fine code ±1 every cycle until the first reversal | at most 8 |
| 3 | LOCK_DETECT | fine code ±1 every cycle, lock set on the fourth reversal of a window of at most 16 updates with every pattern valid | at most 16 |
| 4 | LOCKED | locked gear, one code step per full accumulator | |
| 9 | HOP | fast gear after a band hop, lock kept, until the first reversal | |
| 10 | FAIL | line at band 0, fine 0; cal_fail or dcc_fail set | until a restart |
| 0 | IDLE | CTRL.enable low; the outputs show the BAND, FINE and TRIM registers and the bias is off | |

The worst case from the first START cycle to lock is 16 + 3B + 128 + 6B + 8 + 24 + 8 + 16 + 24 = 224 + 9B = 368 cycles (7.36 µs at 400 MHz), with one failed lock window of 24 cycles counted. Two cycles of reset synchroniser and one IDLE cycle come before START, so lock is at most 371 cycles after rst_n is released.

The line leaves reset at band 0, fine 0 and trim 64, its minimum delay, and stays there through START and TRIM. Every restart, loss of lock, clock return and enable cycle comes back to that setting. The line carries edges there from rest with the untrimmed input, while slower settings may carry none, so nothing slower is visited before the start trim. START rests on START_CYCLES being longer than the bias and line need to start, and the line monitor is read on its last cycle only.

The start trim only brings the duty close enough to keep the pattern valid through the band search. The line's duty changes with the band, so the trim is searched again in the lock band at fine 63, in the window S − 32 to S + 31, whose first trial is S itself rather than code 64. The trim moves the delay as well, so BAND_CHECK then reads the band once more as a band-search step. A late majority with every pattern valid keeps the band. A band that has turned early (every pattern valid, fewer than 3 decisions late) hands the fine search to the band above, without a read of that band at fine 63.

The band search relies on the bands overlapping, D(b,0) ≤ D(b−1,63) < T ≤ D(b,63), which puts the lock point inside the band where the search stops. The valid pattern is ph2 and ph3 low with ph5 and ph6 high, which holds for 0.8T < D < 4T/3 at 50% duty, so the first late band is accepted even when its fine-63 delay lies 13% above the period. Because the next band lies at most about 14% above an early band, it cannot read invalid unless the line has lost its edges there, so an invalid band after an early one ends the search with cal_fail instead of moving on to slower settings.

The lock-band search ends in dcc_fail when its final offset is 0 or 63 (the edge of the window) or its final code is 0 or 127, because the target then lies beyond what the search reaches. The line goes to band 0, fine 0 and the trim keeps the final code. The sequencer sets cal_fail and stops in FAIL, with the line at band 0, fine 0, in these cases:

- band 15 is still early at fine 63 in the band search, or an invalid band follows an early one,
- the band read again has an invalid pattern, or is early at band 15,
- acquisition before lock asks for a band beyond band 0 or band 15,
- the line monitor reads a dead line during the search (see Line monitor).

With CTRL.preset set, a start or restart skips the calibration and enters ACQUIRE directly at the BAND, FINE and TRIM register values, because vctrl is already preset. The closed-loop bench starts this way.

## Line monitor

A second clock monitor watches ph8 through its tap buffer's dummy sampler output and drives line_ok, which is high while ph8 carries edges. The logic retimes line_ok through LINE_SYNC_STAGES (2) flip-flops on clk_ctl. They are reset to 0 by rst_n, so a line is dead until its edges have been seen, and clock_ok does not reset them, so a preset start on the release of clock_ok reads a line already seen. A low synchronised line_ok acts by state as follows. A preset start enters ACQUIRE with no START to let the line start from rest, so there a low line_ok counts only after it has been seen high since the start. A line that never starts reads invalid patterns, which reject it, and the search that follows ends at START's last cycle.

| State | Action |
|---|---|
| IDLE, FAIL | none |
| START | FAIL with cal_fail on the last cycle only |
| TRIM, BAND_SEARCH, LOCK_TRIM, BAND_CHECK, FINE_SEARCH, and ACQUIRE and LOCK_DETECT before lock once the line's edges have been seen since the start | FAIL with cal_fail on the next edge, line at band 0, fine 0 |
| lock held (LOCKED, HOP, or the fast gear with lock) | lock cleared, loss_of_lock set, EVENTS counts one, CTRL.preset cleared and the sequence restarted at START, as after two invalid patterns |

The lock output is the lock register gated by the synchronised line_ok. It therefore falls on the edge where the synchroniser's output falls, the second edge after line_ok falls, and the loss of lock is taken on the edge after. A monitor that falls at most 185 ns after ph8's last edge (the line monitor's row) takes up to 13 logic cycles at 70 MHz (560 MHz), so lock falls within 15 logic cycles of that edge, and loss_of_lock is set, or a search ends in FAIL with cal_fail, within 16. In a search, FAIL follows on the third edge after line_ok falls. A line still dead after a loss of lock ends the new START in cal_fail, so both flags are then set.

## Loop

The logic reads late on the rising edge of clk_ctl. late = 1 (ph8 lags ph0) lowers the fine code, late = 0 raises it. The th outputs are registered from the next value of the fine code, so a decision reaches the DAC in the same cycle as the integrator and the loop carries one cycle of delay.

In the fast gear (ACQUIRE, LOCK_DETECT and HOP) every cycle is one update of ±1 code. A reversal is an update whose direction differs from the previous one. The window opens after the first reversal and lasts at most 16 updates. Lock is set on the update that brings the window's fourth reversal, provided every pattern in the window was valid. An invalid pattern, or 16 updates with fewer than 4 reversals, closes the window, and the loop returns to ACQUIRE and waits for the next reversal. A loop that dithers by one code every update therefore locks 4 updates after its first reversal.

In the locked gear the decisions are summed in a signed accumulator. The code moves one step when the sum reaches +4096 or −4096, and the sum then restarts at 0. At 62.5 MHz a step therefore needs at least 65.5 µs of one-sided decisions, and far longer at lock, where the decisions alternate. Eight consecutive steps in one direction return the loop to ACQUIRE with lock kept, and the next reversal returns it to LOCKED without a new window. A run of one decision over STEADY_STEPS (3) full accumulators, 12,288 cycles, does the same. A standing lock makes runs of one accumulator, and a slow drift makes two at the cycle where it carries the lock point across a code, so a run of three means the line moves at the locked gear's top rate of one code an accumulator or faster. The loop ignores pat1, pat4 and pat7.

## Band hop

A fine code held at either end of its band hops one band. In the fast gear the code must ask past the end on END_UPDATES (2) consecutive updates, and in the locked gear one full accumulator past the end is enough. A hop down lands at 63 − OVERLAP in the band below, and a hop up lands at OVERLAP in the band above, so the delay stays close to where it was when OVERLAP holds the overlap of the two bands in codes. After a hop from lock the loop runs the fast gear in HOP until the first reversal and returns to LOCKED with lock kept. Every hop adds one to EVENTS.

With no band left to hop to (band 0 at fine 0 still late, or band 15 at fine 63 still early), a loop that holds lock has lost it. Lock is cleared, loss_of_lock is set, EVENTS counts one and the sequence restarts at START, as after two invalid patterns. When the period has really left the line's range, that search ends in cal_fail, so both flags are then set. Before lock the same request sets cal_fail at once, because a new search would only repeat the one just made.

While lock is held, the fast gear must reverse within WALK_UPDATES (64) updates, a band's codes, counted from the update where it took over and across any hop. A hop lands the delay within a few codes of where it was, and the lag that a drift builds in the locked gear is a few codes, so a real lock point is met well inside that walk. The 64th update without a reversal clears lock as a loss of lock. A delay step larger than a band's span while locked is treated the same way, and the new search finds the line again.

Note that one OVERLAP value serves both directions. On a fine curve that is not straight the landing is exact in one direction only, so the other direction lands a few codes off and the fast gear takes up the difference.

## False lock and loss of lock

Two invalid patterns on consecutive updates of the fast gear, before lock, reject the line. A line that spans no period reads every tap low, and one that spans two periods reads ph3 high or ph5 low, so neither can pass a lock window or survive acquisition. While lock is set, two invalid patterns on consecutive cycles clear lock, set STATUS.loss_of_lock and add one to EVENTS. A rejection, a loss of lock and a range end while locked all restart the whole sequence at START and clear CTRL.preset, so the search begins again from band 0 rather than returning to the codes that failed.

A line that has died is seen by the line monitor whether it rests low, rests high or freezes the sampler and phase detector on their last outputs. A resting line also reads invalid patterns, which clear lock within two cycles. A phase detector that freezes while the line still runs reads a valid pattern and a constant decision, as a locked loop lagging a fast drift does, and the locked gear cannot tell the two apart, because its own steps leave both decisions unchanged. The run of one decision hands the loop to the fast gear after STEADY_STEPS accumulators, or sooner at a band end, and a walk of WALK_UPDATES updates without a reversal then clears lock. Lock therefore falls at most STEADY_STEPS · LOCKED_DEPTH + WALK_UPDATES + 2 cycles after the decisions freeze, the two extra cycles being the decision's retiming and the lock register. Most of that bound is the accumulator depth, which keeps the locked limit cycle out of the jitter band.

CTRL.hold stops the integrator, the window, the accumulator and the calibration counters. A restart, a loss of lock or a missing clock still reloads the line controls. The line monitor acts under hold as well, except in START, whose last cycle does not come while its counter is held.

With CTRL.dcc_track set, in ACQUIRE, LOCK_DETECT, LOCKED and HOP, the trim moves one step every 64 cycles, down while cmp_high = 1 (duty above 50%) and up otherwise. A step asked beyond 0 or 127 is dropped and sets STATUS.dcc_fail.

## Resets and missing clock

rst_n is asserted asynchronously and released through two flops. It resets every register. The register block is still in reset on the first two rising edges after the release, so a write there is lost. clock_ok low resets the sequencer and the loop asynchronously, which clears lock at once, and its release is synchronised by two flops. The register block is not reset by clock_ok, so CTRL, BAND, FINE, TRIM, PI, OVERLAP, EVENTS and the sticky flags survive a clock stop. On the first clk_ctl edge after the clock returns, CTRL.preset is cleared, and when lock was set before the stop, loss_of_lock is set and EVENTS counts one. The sequence then starts again at START.

CTRL.restart restarts the sequence and clears loss_of_lock, cal_fail and dcc_fail. EVENTS is cleared only by rst_n.

## Registers

The port (cfg_we, cfg_addr[2:0], cfg_wdata[7:0], cfg_rdata[7:0]) is synchronous to clk_ctl. A write takes effect on the rising edge where cfg_we is high. cfg_rdata is registered and shows the register addressed at the previous rising edge.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] enable, [1] preset (cleared by a rejection, a loss of lock, a range end while locked or a clock stop), [2] dcc_track, [3] hold, [4] restart (pulse, reads 0) | 0x01 |
| 1 | STATUS | ro | [0] lock, [1] loss_of_lock, [2] cal_fail, [3] dcc_fail (all three sticky until a restart), [7:4] state | 0x00 |
| 2 | BAND | rw | [3:0] band; reads the live band while enabled | 0 |
| 3 | FINE | rw | [5:0] fine code; reads the live code while enabled | 0 |
| 4 | TRIM | rw | [6:0] trim, 64 neutral; reads the live trim while enabled | 64 |
| 5 | PI | rw | [5:0] interpolator code | 0 |
| 6 | EVENTS | ro | [7:0] band hops and losses of lock (range ends, dead lines and clock stops while locked included), saturating at 255 | 0 |
| 7 | OVERLAP | rw | [5:0] landing offset of a band hop, in fine codes | 0 |

Writes to BAND, FINE and TRIM while enabled change the stored preset only. They reach the line when the logic is disabled, or at the next start with CTRL.preset set.

## Outputs

Every output except lock is a flip-flop output. lock is the AND of the lock register and the line synchroniser's last flip-flop.

zebel_top takes each logic output NAME at its input l_NAME through a kit inverter, so l_NAME carries the complement of NAME. Two inputs are named shorter than their outputs: bias_en enters at l_en, and coarse[k] at l_ck. lock, status and cfg_rdata do not enter zebel_top.

| Output | Meaning | Reset |
|---|---|---|
| th[63:1] | thermometer of the fine code, th[k] = 1 for k ≤ fine | 0 |
| mode, coarse[2:0] | band = 8·mode + coarse; mode = 1 takes the secondary inputs out | band 0 |
| trim[6:0] | duty-cycle trim, trim[0] the LSB | 64 |
| bias_en | CTRL.enable | 1 |
| es[1:0], os[1:0] | even and odd multiplexer selects | 0 |
| wa[8:1], wb[8:1] | interpolator weights, n units set wa1..wan | wa = 0xff |
| lock | lock flag gated by the synchronised line_ok, cleared at once by clock_ok low | 0 |
| status[7:0] | STATUS | 0 |
| cfg_rdata[7:0] | register readback | 0 |

The interpolator code follows the PI register one step a cycle along the shorter way round the 64 codes (a distance of exactly 32 goes up). A select changes only on a cycle where its bank's weight is zero, and a bank's weight rises only once its select is right. Crossing a segment boundary therefore takes two cycles, and the total weight stays 8 throughout.

## Co-simulation

`make logic-build` builds build/logic/zebel_cosim.so with `ngspice vlnggen`. The model carries one input vector, din[24:0], and one output vector, dout[111:0]. The shim that vlnggen links reads each port through a 32-bit mask, so dout leaves the model as four 28-bit ports (dout3 holds bits 111:84, dout0 bits 27:0). They keep their declared order and are listed in the instance as one vector of 112 nodes. In the instance the nodes of each vector are listed most significant bit first.

| din bits | Signal |
|---|---|
| 24 | line_ok |
| 23:16 | cfg_wdata[7:0] |
| 15:13 | cfg_addr[2:0] |
| 12 | cfg_we |
| 11 | clock_ok |
| 10 | cmp_high |
| 9:3 | pat[7:1] |
| 2 | late |
| 1 | rst_n |
| 0 | clk_ctl |

| dout bits | Signal |
|---|---|
| 111:104 | cfg_rdata[7:0] |
| 103:96 | status[7:0] |
| 95 | lock |
| 94:87 | wb[8:1] |
| 86:79 | wa[8:1] |
| 78:77 | os[1:0] |
| 76:75 | es[1:0] |
| 74 | bias_en |
| 73:67 | trim[6:0] |
| 66:64 | coarse[2:0] |
| 63 | mode |
| 62:0 | th[63:1] |

An instance therefore reads `[line_ok cfg_wdata7 ... cfg_wdata0 cfg_addr2 cfg_addr1 cfg_addr0 cfg_we clock_ok cmp_high pat7 ... pat1 late rst_n clk_ctl] [cfg_rdata7 ... cfg_rdata0 status7 ... status0 lock wb8 ... wb1 wa8 ... wa1 os1 os0 es1 es0 bias_en trim6 ... trim0 coarse2 coarse1 coarse0 mode th63 ... th1]`, with the model `d_cosim(simulation="./zebel_cosim.so" delay=100p)` and its bridge delays set explicitly, since XSPICE defaults to 1 ns. tests/logic/cosim.cir is a working example. The loop bench's library (benches/lib/zebel_loop_logic.v) takes din[13:0] in zebel_top's input order, with line_ok at bit 12 after clock_ok and the boot pulses of its preset writer at bit 13.

## Tests

`make logic-test` builds the library if needed and runs tests/logic/run.py, which exits non-zero on any failure that is not a listed miss. The sign-off bench `logic` runs the reset test and the logic bench and prints reset_unknown_outputs and failures.

| Test | Tool | Passes when |
|---|---|---|
| reset_tb.sv | Icarus | reset_unknown_outputs = 0 (output bits x or z during or after reset), and the line-side outputs that reset high are exactly those of RESET_HIGH in benches/lib/zebel_loop_logic.v and of reset_high in benches/lib/cosim.tcl |
| loop_tb.sv | Icarus | loop_failures = 0 |
| writer_tb.sv | Icarus | writer_failures = 0: the closed-loop bench's preset writer still loads band 9, fine 42 with the start held in band 0 until then, and lock falls on the second edge after the library's line_ok falls |
| synthesis | Yosys with read_slang, synth -top zebel_logic | no latch |
| cosim.cir | ngspice with d_cosim | mode 0 in reset, trim 64 and bias on after reset, the preset shown while disabled, lock near 440 ns, STATUS 0x41, then with line_ok low from 800 ns lock falling between 820 and 830 ns and STATUS 0x12 |
| test_bench_helpers.py | Python | the logic bench's plant, band and overlap helpers on a table with known answers, the three kinds of dead line, dead settings marked `dead` and `nan`, and a missing and a garbled table, which must fail |
| logic_bench.py | cocotb on Verilator | failures = 0, counting every failed case, listed misses included |

The loop test closes the loop around a plant that reports late while the code is above a target, and a comparator that reads high above a trim target (70 unless a case says otherwise). The plant is the same in every band unless a case makes the bands below a given band early, and that band early too while the trim is at or below a given code. The test covers:

- the start to lock with every state's length to the cycle, the start trials (64, 96, 80, giving S = 72), the lock-band trials from S (72, 56, 64, 68, 70, 71, ending at 70) and the band read again,
- the lock-band window: its edge at offset 63 and at offset 0 (comparator forced low and high) and code 0 at offset 24 (S = 8) each give dcc_fail, and the clamp at 127 from S = 120 ends at 126 and locks,
- a band that turns early with its trim, read again and handed to the band above, with 224 cycles from START to ACQUIRE, and the same at band 15 and with an invalid pattern, each ending in cal_fail,
- a dead line at START's end (cal_fail after 16 cycles, trim 64) and one that starts within START, a dead line in TRIM, BAND_SEARCH, LOCK_TRIM, BAND_CHECK, FINE_SEARCH, and in ACQUIRE and LOCK_DETECT from a preset start, each in FAIL with cal_fail on the third edge, a preset start that waits in ACQUIRE for the line's first edges, and FAIL and IDLE left alone by line_ok,
- a dead line while locked in the locked gear and in the fast gear with lock, with lock falling on the second edge after line_ok falls, the restart at START on the third with loss_of_lock and EVENTS counting one, and cal_fail at the end of the new START,
- preset and readback, acquisition over 13 codes in 13 cycles, lock detection (a pass at the fourth reversal, a window with too few reversals, an invalid pattern inside the window, and plants one and two cycles late) and the locked gear,
- a drift of 10 codes returning to acquisition after a run of one decision over three accumulators with lock held, the same drift with one decision in 1000 reversed returning after eight steps, and a detector frozen early while locked that hops once and loses lock on the 64th update of its walk,
- loss of lock on two invalid patterns and the new search after it, restart, hold, a clock stop while locked, the interpolator path and its select rule, duty tracking, and both range ends while locked, each followed by a search that ends in cal_fail.

## Logic bench

The logic bench (tests/logic/logic_bench.py) closes the loop around the plant of model/plant.py, cycle for cycle at the logic clock. On every falling edge of clk_ctl it reads the band, fine code and trim from the outputs and drives late, the pattern and cmp_high for the next rising edge, which is how the analog side retimes them. The bench's phase detector samples ph8 on ph0, so the decision repeats every period of delay and a line two periods long reads like one period long.

A setting of the plant is dead when its table gives `dead` or `nan` in place of the delay, or when a case sets a delay past which no edge passes. The case chooses how a dead line reads:

| Kind | Taps | late | cmp_high |
|---|---|---|---|
| low | every tap low | 1 | 0 |
| high | every tap high | 0 | 1 |
| frozen | the last live pattern | the last live decision | the last live decision |

Each case checks its outcome and its timing against the sequence table. In every case, lock set while a live line is more than T/8 from one period counts as a false lock, and the dead-line cases count the cycles of lock on a dead line apart. The synthetic tables are written by tests/logic/synthetic_plant.py and say so in their first line: plant_synthetic.txt (16 bands 7.5% apart with a 12% span, so about 37% overlap), plant_step135.txt (bands 13.5% apart with a 20% span) and plant_dead.txt (plant_synthetic.txt at 500 MHz with every setting above 2000 ps dead, so band 3, the first late band, is dead at fine 63). The synthetic trim tables (every plant_trim_*.txt but the three corners', from the same script) go with them, so every case runs with a duty and a delay that depend on the trim.

The 27 cases lock_<corner>_<freq>_duty<d> run on the measured schematic tables of make plant-tables, tests/cases/plant_<corner>.txt (the line's delay by band and fine code) and plant_trim_<corner>.txt (delay and ph8's duty by trim in the start setting and the lock band, with the trims that kill the line marked dead), at 400, 500 and 560 MHz with 40%, 50% and 60% inputs. The plant maps an input duty and a trim to clk_dcc's duty and reads the line's delay shift and ph8's duty there, so the trim moves the delay as well as the duty. Every case fails when the sequence puts a dead trim on the line. The line monitor is modelled at its rows' limits: line_ok falls ceil(185 ns / T_ctl) cycles after the first cycle without edges and rises ceil(32 ns / T_ctl) cycles after they return.

The case step_tt_025C_1v80_500 steps the line's delay while the RTL is in the locked gear, on the tt_025C_1v80 tables at 500 MHz. Each run starts from the preset at the lock band's code nearest one period with trim 64 and reaches the locked gear through acquisition and lock detection, as any preset start does. The bench follows the locked gear's code changes and adds the step to the plant's delay on the cycle where the code enters the code whose decisions agree with the step: +10 and +20 ps at the second upward change (upper_entry), −10 and −20 ps at the first downward change after it (lower_entry). These are the phases where the model gives the slowest recovery, since the run of one decision that hands the loop to the fast gear then counts from the code's entry. The model (model/figures.py) runs the same four steps from the same preset on the same plant, and each RTL run is read with the model's own measurements: the limit cycle between the first two upward changes, and the recovery until the error first comes within one fine step of that cycle's mean. The run must meet the model's figures as follows:

| Quantity | Tolerance | Reason |
|---|---|---|
| limit cycle period | 2 logic cycles | both hold each code for LOCKED_DEPTH decisions, so a wrong depth or an extra code is thousands of cycles off |
| limit cycle peak to peak | 5% | a cycle over three codes reads about twice the model's |
| recovery time | 5% or 4 logic cycles, whichever is larger | the recovery at the other phases is two thirds of the slowest, so a wrong phase, depth or STEADY_STEPS fails as well as a factor of 2 |
| first code move | the sign against the step, in both | a loop that moves the wrong way never recovers |
| gear after the step, lock | the fast gear where the model takes it, lock held throughout | |

Each run ends once the limit cycle has come back, so the case takes about nine accumulators of 4,096 cycles a run (two to reach a whole limit cycle, up to three before the fast gear takes over and one to see the code reverse again), about 150,000 logic cycles and 31 s of the bench's wall time over its four runs.

A case on the list of misses (LISTED_MISSES in tests/logic/logic_bench.py) does not fail the bench while it fails, with its reason printed. A listed case that passes, or a listed name that is no case, fails the bench until the list is mended.

## Bench results

Run LB is `python3 tests/logic/run.py logic_bench` on commit 59bac84 (model plant on the measured schematic tables, or on synthetic tables). Of 75 cases, 67 pass and 8 are listed misses, and none fails outside the list. Lock cycles are counted from START's first cycle against the budget of 224 + 9B = 368.

| Case | Result |
|---|---|
| lock at tt_025C_1v80, 400, 500, 560 MHz | 326, 286, 270 cycles (6.52, 4.58, 3.86 µs), bands 15, 10, 8; 40% at 400 MHz a listed miss |
| lock at ss_125C_1v71, 400, 500, 560 MHz | 278, 238, 222 cycles (5.56, 3.81, 3.17 µs), bands 9, 4, 2; 40% at 400 MHz a listed miss |
| lock at ff_n40C_1v89, 560 MHz | 318 cycles (4.54 µs), band 14; 400 and 500 MHz listed misses (band 15 at fine 63 is 1.92 ns, short of the period) |
| ph8's duty after the lock-band search, corner cases | 49.49 to 50.00% |
| lock_band_early_after_trim | band 14 found with S = 40, early after the trim to 48, locked in band 15 after 318 cycles |
| dcc_fail_window_up, dcc_fail_window_down | dcc_fail at the window's edge (codes 103 and 40) after 192 cycles |
| dead_locked_frozen, dead_locked_partial (560 MHz) | lock falls 15 cycles and loss_of_lock is set 16 cycles after ph8's last edge |
| dead line in each search state (560 MHz) | FAIL with cal_fail 16 cycles after ph8's last edge |

The two 40% misses at 400 MHz come from the corrector's reach there: at trim 127 it gives 61.75% (tt) and 60.04% (ss) at clk_dcc with a 50% input, so a 40% input leaves tap8 at 48.04% and 47.39% in the lock band, and the lock-band search ends at code 127 in dcc_fail.

Run LS is the same command on commit 730a5f7, which adds the step case. Of 76 cases, 68 pass and 8 are the same listed misses. The bench took 72.5 s of wall time, 70.8 s of it in the simulator, against 48.7 s and 39.7 s for the 75 cases of commit cfbbdcb. In the step case the RTL and the model agree to the cycle:

| Step (phase) | Recovery, RTL and model | After the step, in both (locked steps from the model) |
|---|---|---|
| +10 ps (upper_entry) | 12,289 cycles, 196.6 µs | fast gear after 3 locked steps, lock held |
| −10 ps (lower_entry) | 12,289 cycles, 196.6 µs | fast gear after 3 locked steps, lock held |
| +20 ps (upper_entry) | 12,293 cycles, 196.7 µs | fast gear after 3 locked steps, lock held |
| −20 ps (lower_entry) | 12,292 cycles, 196.7 µs | fast gear after 3 locked steps, lock held |

The limit cycle reads 131.072 µs and 2.804 ps peak to peak (one fine step of band 10) in both. Both step sizes recover in STEADY_STEPS accumulators and a few cycles of the fast gear, because the run of one decision hands the loop over before the locked gear has stepped 10 ps.
