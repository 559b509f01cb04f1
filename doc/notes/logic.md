# Loop logic and co-simulation notes

A single 112-bit output port of the d_cosim wrapper did not build. The shim that ngspice's vlnggen links reads each port through a 32-bit mask, so wider ports fail to compile and a 64-bit port would come out wrong. The wrapper now carries the outputs as four 28-bit ports of one C type, which Verilator keeps in declared order, and ngspice still lists them as one vector of 112 nodes.

A comment that began with the word Verilator was read as a pragma and stopped the build. The comment was reworded.

vlnggen exits with status 0 when the build fails, so the make rule checks that the library exists.

Icarus rejected a ternary between enum values, so the sequencer uses if and else there. A continuous assignment in the logic testbench that called a function without arguments was never re-evaluated in Icarus, so the plant uses $countones(th) directly.

In the closed-loop bench, the register writes are held for two logic cycles each, because the divider's phase after power-up is not known to the bench. The first version rounded the piecewise-linear times of those writes to four digits, which made some points coincide and ngspice warned of non-increasing time points. Six digits are used now.

## Sequencer

Icarus again rejected a ternary between enum values, this time in the choice between HOP and ACQUIRE after a band hop. The sequencer uses if and else there as well.

The first register write of the logic bench after reset was lost. The register block leaves reset on the second rising edge after rst_n is released, and the write came on the first. The bench now waits two cycles before its first write, as the closed-loop bench's preset writer already did, and the reference manual states the rule.

The shared plant's phase detector compares the line delay with one period and never wraps, so a line two periods long reads late and runs back towards one period instead of dithering at two. A sampled detector repeats every period, and that is the false lock the pattern must catch. The logic bench therefore uses a subclass of the plant whose detector wraps the error into ±T/2.

The touch-up searches eight trim codes centred on the band-0 result (result − 4 to result + 3), because a window of the last three bits alone cannot move below a result whose low bits are 000. The window still covers only −4 to +3 codes. With ph8's duty moving 0.12% a band in the synthetic plant, band 15 needs six codes more than band 0, and the lock_band15 case ends at 50.60% (limit of the check: one trim step, 0.3%). No logic fix fits the 3B cycles that the sequence allows for the touch-up. The architecture keeps a real line inside the window by its limit of 0.5 ps of systematic rise-minus-fall a cell, and the same case with 0.02% a band passes. lock_band15 stays in the bench as a listed miss.

The closed loop on transistors was run again at tt_025C_1v80 with the new sequencer (run C: `signoff sim signoff/zebel.toml loop --corner tt_025C_1v80` on the logic of commit 81e854b, schematic, 54 minutes of wall time on a shared machine). The start then held band 8 until the preset writer restarted the logic, and the preset path was otherwise unchanged. Run C gave the same figures as the last CI run: an initial error of −56.21 ps, lock 368.0 ns after the first update, a static phase error of 5.46 ps and 4.908 mW. Its log shows "Too many iterations without convergence" right after the stop on lock, before the run resumes for the held window, and the run completes.

## Start setting and range ends

The sequencer started in band 8, fine 0 with the secondary inputs out, because a cold line in a mode-0 band could stay without edges before the lead cells were added. At ss_125C_1v71 and 560 MHz that setting is 2.205 ns (1.235 T, DR35 in the design review) with the untrimmed input, and every restart, loss of lock, clock return and enable cycle came back to it, while band 7 at fine 0 had already lost its edges there. The start is now band 0, fine 0 (START_BAND = 0), the minimum delay, which the lead cells make safe from rest, and the trim is searched at the same setting. The mode output therefore resets low. The loop bench's logic library carries the outputs that reset high inverted, so mode left RESET_HIGH in benches/lib/zebel_loop_logic.v and the reset_high list of benches/lib/cosim.tcl. The reset test now checks both records against the outputs that reset leaves high, since a stale entry would only show as a wrong level in the operating point. The logic bench's plant no longer models a cold mode-0 line.

At band 15 and fine 63 still early, or at band 0 and fine 0 still late, a locked loop asked for a hop that was not made, and lock stayed set while the delay drifted anywhere from 0.8 T to T. Such a range end is now a loss of lock. Lock is cleared, loss_of_lock is set, EVENTS counts one and the sequence restarts at START. A loss there was preferred to a stop in FAIL, because a clock that has moved back into range is then found by the new search, and one that has not ends that search in cal_fail.

The band search treated an invalid band as too fast and moved on toward slower settings, so a line that died past a band sent the search into settings where it carried no edges. An invalid band after a valid early one now ends the search in cal_fail. A line whose sampler and phase detector freeze on their last outputs still passes through the search, because every dead band reads the early pattern of the last live one, and the search ends in cal_fail at band 15.

A frozen line kept lock until the code reached a range end. In the logic bench case dead_locked_frozen (run folder build/logic, model plant) that took 25,255 cycles, 404 µs at 500 MHz, through 12 band hops. A line that rests low or high clears lock in 2 cycles.

## Frozen line

The model's sequence around the same plant gives the same total, and 24,476 of those cycles were spent in the locked gear, which walked the code from 58 to 63 at one step an accumulator before the first hop. The hops took only 65 cycles each. A rule on the hops alone (a second hop without a reversal) would therefore have cleared lock after about 24,540 cycles. The locked gear cannot tell a frozen detector from a drift that outruns it, since in both the decision stays the same while the code steps, so the time to the fast gear sets the detection time.

Two rules were added, with their counts in zebel_pkg. A run of one decision over STEADY_STEPS (3) full accumulators returns the loop to the fast gear with lock kept, as eight steps in one direction already did. A standing lock makes runs of one accumulator and a slow drift at most two, so neither reaches it. While lock is held, the fast gear must then reverse within WALK_UPDATES (64) updates, counted across hops, or lock is lost and the search restarts. The model's sequence follows both rules. dead_locked_frozen now clears lock 12,251 cycles (196 µs) after the line dies, after one hop, against a bound of 12,354 cycles. The drift cases still hop twice without loss of lock, and their excursion fell from 46.8 to 20.6 ps and from 44.5 to 30.9 ps, because the fast gear takes over after three accumulators instead of eight steps.

The loop test's drift of 10 codes now returns to acquisition after 2 or 3 steps instead of 8, because its plant is noiseless. A second drift with one decision in 1000 reversed keeps every run short and still returns after eight steps. A delay step of more than a band's span while locked is now a loss of lock.

The closed loop on transistors was not run with the new start. Its decks now have the line in band 0 at the operating point and through reset, rather than band 8.

## Lock-band trim and line monitor

The touch-up described above is gone. The start setting now searches trim bits 6 to 4 only, and the lock band searches six bits over the 64 codes centred on that result, with its first trial at the result, because a full search there starting at code 64 killed the line at ss_125C_1v71 and 560 MHz with a 40% or 60% input (DR41 and DR50 of the design review). The measured trim tables (plant notes) show why the window is needed: the trim that gives 50% at tap8 lies at 67.8 to 71.4 at the start setting and at 69.6 to 82.9 in the lock bands, and at ss_125C_1v71 and 560 MHz the lock band carries edges only from trim 44 to 92. The lock band is read again after its trim and moved up one band when it has turned early, since the trim moves the delay by up to 1.3 ps a code at ss. The logic bench case lock_band_early_after_trim covers that move.

A second clock monitor watches ph8. The first cut judged a low line_ok as a dead line in acquisition from a preset as well, but in the loop bench the preset loads about 20 ns after reset, before the line has carried an edge and while the monitor still reads low from the operating point, so every preset start would have ended in cal_fail. Acquisition before lock now judges the line only once line_ok has been seen high since the start. The logic testbench holds a case of a preset start that waits for the line's first edges (loop_tb.sv), and the model follows the same rule.

The bound of 16 logic cycles from ph8's last edge first took the monitor at the clock monitor row's 200 ns, 14 cycles at 70 MHz. With the two synchroniser cycles the lock flag, gated by the synchronised line_ok, fell within 16, but loss_of_lock and a search's cal_fail are registered one cycle later and came at 17 (five logic bench cases at 560 MHz). The line monitor has its own rows now, with the fall bounded at 185 ns (13 cycles at 70 MHz), which the monitor meets with 94.7 ns at worst (ss_125C_1v71, run MN of the README), so all three follow within 16 cycles.

