# ZEBEL loop logic

The loop logic is synthesisable SystemVerilog in rtl/, clocked by clk_ctl (62.5 MHz at 500 MHz). It holds the register block (zebel_regs), the sequencer state register (zebel_seq), the fine integrator with its two gears and the lock detector (zebel_loop), the interpolator control (zebel_pi_ctrl) and the output registers in the top (zebel_logic). Every cycle count, accumulator depth and state code is defined once, in zebel_pkg. zebel_cosim.v wraps the top for ngspice's d_cosim.

## Sequence

The bias is on in reset (bias_en resets to 1, as CTRL.enable does), so it settles while rst_n is held. After rst_n is released with CTRL.enable set, the sequencer waits START_CYCLES (16) at band 0, fine 0 and trim 64 while the bias and vctrl settle, then enters acquisition at band 0, fine 0. With CTRL.preset set it skips the wait and enters acquisition directly at the BAND, FINE and TRIM register values, because vctrl is already preset.

| Code | State | Action | Leaves for |
|---|---|---|---|
| 0 | IDLE | CTRL.enable low; outputs show the BAND, FINE and TRIM registers, bias off | START, or ACQUIRE with preset, once enabled |
| 1 | START | band 0, fine 0, trim 64 for 16 cycles | ACQUIRE |
| 2 | ACQUIRE | fine code ±1 every cycle | LOCK_DETECT at the first reversal, or LOCKED if lock is still set |
| 3 | LOCK_DETECT | fine code ±1 every cycle, 16-update window | LOCKED with lock set, or ACQUIRE if the window fails |
| 4 | LOCKED | locked gear, one code step per full accumulator | ACQUIRE after 8 steps in one direction |

The duty-cycle trim search, the band search, the fine search, the FAIL state and the band hop of the design review (DR5) are not built. STATUS.cal_fail therefore always reads 0, the OVERLAP register is stored and read back but has no effect, and the fine code simply stops at 0 and 63.

## Loop

The logic reads late on the rising edge of clk_ctl. late = 1 (ph8 lags ph0) lowers the fine code, late = 0 raises it. The th outputs are registered from the next value of the fine code, so a decision reaches the DAC in the same cycle as the integrator and the loop carries one cycle of delay.

In the fast gear (ACQUIRE and LOCK_DETECT) every cycle is one update of ±1 code. A reversal is an update whose direction differs from the previous one. The window opens after the first reversal and lasts at most 16 updates. Lock is set on the update that brings the window's fourth reversal, provided every pattern in the window was valid (pat2 = 0, pat3 = 0, pat5 = 1, pat6 = 1). An invalid pattern, or 16 updates with fewer than 4 reversals, closes the window, and the loop returns to ACQUIRE and waits for the next reversal. A loop that dithers by one code every update therefore locks 4 updates after its first reversal.

In the locked gear the decisions are summed in a signed accumulator. The code moves one step when the sum reaches +4096 or −4096, and the sum then restarts at 0. At 62.5 MHz a step therefore needs at least 65.5 µs of one-sided decisions, and far longer at lock, where the decisions alternate. Eight consecutive steps in one direction return the loop to ACQUIRE with lock kept, and the next reversal returns it to LOCKED without a new window. The loop ignores pat1, pat4 and pat7.

While lock is set, two invalid patterns on consecutive cycles clear lock, set STATUS.loss_of_lock and add one to EVENTS, and the sequence restarts (at START, or at the preset registers with CTRL.preset). CTRL.hold stops the integrator, the window and the accumulator. A restart, a loss of lock or a missing clock still reloads the fine code.

With CTRL.dcc_track set, in ACQUIRE, LOCK_DETECT and LOCKED, the trim moves one step every 64 cycles, down while cmp_high = 1 (duty above 50%) and up otherwise. A step asked beyond 0 or 127 is dropped and sets STATUS.dcc_fail.

## Resets and missing clock

rst_n is asserted asynchronously and released through two flops. It resets every register. clock_ok low resets the sequencer and the loop asynchronously, which clears lock at once, and its release is synchronised by two flops. The register block is not reset by clock_ok, so CTRL, BAND, FINE, TRIM, PI, OVERLAP, EVENTS and the sticky flags survive a clock stop. When the clock stopped while lock was set, loss_of_lock is set and EVENTS counts one on the first clk_ctl edge after the clock returns, because no flop can change while the clock is stopped.

CTRL.restart restarts the sequence and clears loss_of_lock and dcc_fail. EVENTS is cleared only by rst_n.

## Registers

The port (cfg_we, cfg_addr[2:0], cfg_wdata[7:0], cfg_rdata[7:0]) is synchronous to clk_ctl. A write takes effect on the rising edge where cfg_we is high. cfg_rdata is registered and shows the register addressed at the previous rising edge.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] enable, [1] preset, [2] dcc_track, [3] hold, [4] restart (pulse, reads 0) | 0x01 |
| 1 | STATUS | ro | [0] lock, [1] loss_of_lock, [2] cal_fail, [3] dcc_fail, [7:4] state | 0x00 |
| 2 | BAND | rw | [3:0] band; reads the live band while enabled | 0 |
| 3 | FINE | rw | [5:0] fine code; reads the live code while enabled | 0 |
| 4 | TRIM | rw | [6:0] trim, 64 neutral; reads the live trim while enabled | 64 |
| 5 | PI | rw | [5:0] interpolator code | 0 |
| 6 | EVENTS | ro | [7:0] losses of lock, saturating at 255 | 0 |
| 7 | OVERLAP | rw | [5:0] landing offset of a band hop, in fine codes | 0 |

Writes to BAND, FINE and TRIM while enabled change the stored preset only. They reach the line when the logic is disabled, or at the next start with CTRL.preset set.

## Outputs

All outputs are flip-flop outputs.

| Output | Meaning |
|---|---|
| th[63:1] | thermometer of the fine code, th[k] = 1 for k ≤ fine |
| mode, coarse[2:0] | band = 8·mode + coarse |
| trim[6:0] | duty-cycle trim, trim[0] the LSB |
| bias_en | CTRL.enable, 1 in reset |
| es[1:0], os[1:0] | even and odd multiplexer selects |
| wa[8:1], wb[8:1] | interpolator weights, n units set wa1..wan |
| lock | lock flag, cleared at once by clock_ok low |
| status[7:0] | STATUS |
| cfg_rdata[7:0] | register readback |

The interpolator code follows the PI register one step a cycle along the shorter way round the 64 codes (a distance of exactly 32 goes up). A select changes only on a cycle where its bank's weight is zero, and a bank's weight rises only once its select is right. Crossing a segment boundary therefore takes two cycles, and the total weight stays 8 throughout.

## Co-simulation

`make logic-build` builds build/logic/zebel_cosim.so with `ngspice vlnggen`. The model carries one input vector, din[23:0], and one output vector, dout[111:0]. The shim that vlnggen links reads each port through a 32-bit mask, so dout leaves the model as four 28-bit ports (dout3 holds bits 111:84, dout0 bits 27:0). They keep their declared order and are listed in the instance as one vector of 112 nodes. In the instance the nodes of each vector are listed most significant bit first.

| din bits | Signal |
|---|---|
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

An instance therefore reads `[cfg_wdata7 ... cfg_wdata0 cfg_addr2 cfg_addr1 cfg_addr0 cfg_we clock_ok cmp_high pat7 ... pat1 late rst_n clk_ctl] [cfg_rdata7 ... cfg_rdata0 status7 ... status0 lock wb8 ... wb1 wa8 ... wa1 os1 os0 es1 es0 bias_en trim6 ... trim0 coarse2 coarse1 coarse0 mode th63 ... th1]`, with the model `d_cosim(simulation="./zebel_cosim.so" delay=100p)` and its bridge delays set explicitly, since XSPICE defaults to 1 ns. tests/logic/cosim.cir is a working example.

## Tests

`make logic-test` builds the library if needed and runs tests/logic/run.py, which exits non-zero on any failure.

| Test | Tool | Passes when |
|---|---|---|
| reset_tb.sv | Icarus | reset_unknown_outputs = 0 (output bits x or z during or after reset) |
| loop_tb.sv | Icarus | failures = 0 |
| synthesis | Yosys with read_slang, synth -top zebel_logic | no latch |
| cosim.cir | ngspice with d_cosim | trim 64 and bias on after reset, the preset shown while disabled, lock near 440 ns, STATUS 0x41 |

The loop bench closes the loop around a plant that reports late while the code is above a target. It covers the start wait, preset and readback, acquisition over 13 codes in 13 cycles, lock detection (a pass at the fourth reversal, a window with too few reversals, an invalid pattern inside the window, and plants one and two cycles late), the locked gear, a drift of 10 codes returning to acquisition with lock held, loss of lock on two invalid patterns, restart, hold, a clock stop while locked, the interpolator path and its select rule, and duty tracking.
