Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range, stability
and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Each fault below
was shown with a failing case and fixed in the plan or the design. No limit of the specification was eased.
The last column names the bench, run or test that covers the case, or the part that will cover it where that
part is not built yet (those parts are listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the secondary inputs in, a cell's delay depends on how far its secondary input leads its primary
       input. L1's secondary input has no lead, and with two lead cells the error reaches C1 and C2, so ph1
       lands about 28 ps off at 500 MHz.
     - high
     - C1 takes its secondary inputs from ph7, which leads ph0 by T/8 at lock. T1 has no secondary input and
       L1 carries a dummy secondary load. The secondary pair alone never flips a cell.
     - line bench ``tap_error_corners``; cell bench (``secondary_flips`` with the primary input held)
   * - DR2
     - The valid pattern used ph7, whose window closes at D = 8T/7, so a correct band 13.5% from its
       neighbour could be rejected and the search would end in cal_fail at an in-range frequency.
     - high
     - The pattern tests ph2 and ph3 low and ph5 and ph6 high (valid for 0.8T < D < 4T/3 at 50% duty). A
       line spanning no period reads every tap low.
     - false-lock sampler bench (pattern at lock and for a line spanning two periods); logic bench cases
       ``band_step_135``, ``pd_offset_plus8`` and ``pd_offset_minus8``; model row ``false_lock`` (model
       bench, outside CI until the model bench moves into it)
   * - DR3
     - Testing each band at fine 32 loses the periods between D(b,32) and D(b,63), so at ff_n40C_1v89 and
       400 MHz the search could end in cal_fail although the line reaches T.
     - high
     - Each band is tested at fine 63 and the search stops at the first valid and late band.
     - logic bench cases ``lock_band15`` (D(15,63) = 1.02 T) and ``cal_fail`` (0.98 T); model row
       ``lock_time`` at 400 MHz (model bench, outside CI until the model bench moves into it)
   * - DR4
     - A 0.8 us closed-loop run ends before lock detection, so the static phase error has no locked cycles.
     - high
     - From a preset the logic updates every cycle and skips the start wait. The bias runs in reset, the lock
       detector passes at the fourth reversal of its window, and the closed loop halts 16 reference cycles
       after lock (32 at first), so the typical run is about 510 ns.
     - loop bench rows ``lock_typical``, ``lock_corners`` and ``static_phase_error``; the loop bench's CPU
       time at each corner is given in the README
   * - DR5
     - A band hop after lock lands at fine 63, and in the locked gear the hop's delay step leads to loss of
       lock, so every hop restarts the search.
     - high
     - A hop lands at 63 or 0 less the overlap (register OVERLAP), runs acquisition until the first
       reversal, and is counted in EVENTS.
     - logic bench cases ``drift_hops_down`` and ``drift_hops_up`` (a temperature ramp in the plant, hops
       without loss of lock)
   * - DR6
     - If clk_in stops while locked, lock stays asserted and STATUS cannot be read.
     - medium
     - zebel_clk_monitor clears lock and holds the loop in reset until the clock returns.
     - monitor bench (clock stopped and restarted); logic test case with clock_ok dropped while locked
   * - DR7
     - ph8 alone feeds the PD, a multiplexer and the DCC sense, which slows its tap buffer by about 3 ps.
     - medium
     - Every tap buffer drives four auxiliary inverters, real or dummy.
     - line bench ``tap_error_corners``
   * - DR8
     - The lock-time count left out a path and counted at 500 MHz, giving 7.0 us at 400 MHz.
     - medium
     - Search at fine 63, then a six-step binary search, acquisition and lock detection: 240 cycles, 4.8 us
       at 400 MHz.
     - model row ``lock_time`` (model bench outside CI: 6.54 us at tt_025C_1v80 and 5.58 us at
       ss_125C_1v71, no lock at ff_n40C_1v89 where the line reaches no period; runs MT and MS of the
       model reference)
   * - DR9
     - The duty and model benches could not fit their CPU budgets.
     - high
     - Each duty trial starts the sense nodes at the last trial's settled value, and the model bench runs
       once a corner for all three frequencies.
     - duty and model benches, built; a duty run takes 8 to 11 CPU minutes and the model bench about
       32 CPU minutes a corner, so both still run outside CI (offline configuration), with their rows pending
   * - DR10
     - The bang-bang dither at 16 to 31 MHz adds 2.4 to 3.0 ps rms inside the jitter band.
     - medium
     - The locked gear moves the code once per about 4,096 net decisions, which puts the dither below
       10 kHz.
     - logic test (locked gear); model row ``jitter`` (not built yet)
   * - DR11
     - Sensing only ph8 leaves tap k off by the rise-minus-fall differences of cells k+1 to 8.
     - medium
     - Rise-minus-fall sigma of a cell budgeted at 1.2 ps, trim LSB counted in full.
     - duty rows ``tap_duty_low_mismatch`` and ``tap_duty_high_mismatch`` of the duty bench
       (benches/duty.tcl), which runs outside CI until the duty loop work moves it in; no mismatch run yet
   * - R1
     - Clearing CTRL.enable turns the bias off, the DCC stops, and a divider clocked from clk_dcc stops
       clk_ctl, so no register write can set enable again.
     - high
     - The divider is clocked from clk_in through a kit clock buffer that needs no bias, and CTRL.enable
       resets to 1.
     - closed-loop top level (clk_ctl from clk_in); the enable cycle of the loop bench (``make enable-cycle``,
       out of CI, pending)
   * - R2
     - A 6-bit trim of 7 ps steps reaches about 224 ps of pulse width, short of the 250 ps that a 40% or 60%
       input needs at 400 MHz, so the trim saturates and dcc_fail is set.
     - high
     - The trim has 7 bits (code 64 neutral) and covers at least 250 ps with margin at every corner.
     - DCC bench (codes that correct 40% and 60% at 400 and 560 MHz); duty bench at 400 and 560 MHz (not
       built yet)
   * - R3
     - A stopped clock held the register block in reset, which erased the sticky loss-of-lock flag, EVENTS
       and every preset and PI setting.
     - medium
     - clock_ok resets the sequencer and loop only. The registers are reset by rst_n alone, and a clock
       failure while locked sets loss_of_lock and counts an event.
     - logic test case with clock_ok dropped while locked
   * - R4
     - The tap-error budget leaves out the phase detector's offset, and the nominal-device loop row cannot see
       a BBPD mismatch offset, so the phase spacing can be missed while every row passes.
     - medium
     - The line bench's mismatch samples must find the lock code from the decisions of the transistor BBPD
       and measure the taps there, with the offset and mismatch budgets tightened to 20 ps in all.
     - not built yet: the line bench locks each sample by bisection on ph0 to ph8, without the BBPD
   * - DR12
     - C1's secondary inputs from ph7 made the line's delay depend on D − T away from lock, collapsed the
       fine span of the mode-0 bands at ff_n40C_1v89, and could hold a cold line dead in a slow band.
     - high
     - Five lead cells in place of the wrap (the lead factor was measured first, DR22); the lead cells make
       band 0 safe from rest, so the sequencer starts there (DR35).
     - line bench rows ``lead_error`` (missed in the mode-1 bands, pending) and ``line_cold_start``; cell bench
       lead factor
   * - DR13
     - The line's reach of 2.2 to 2.3 leaves the lowest lock frequency at ff_n40C_1v89 at 505 MHz.
     - high
     - D(0,0) ≤ 1.70 ns at ss_125C_1v71 and D(15,63) ≥ 2.63 ns at ff_n40C_1v89, a reach of 2.7.
     - line bench ``lock_low`` and ``lock_high`` (519 MHz at ff, pending; three cuts for the reach are
       recorded in the line notes, each of which lost the slow bands at ss_125C_1v71); crossings
   * - DR14
     - The fixed mode step left band 8 above band 7's top at tt_025C_1v80, and nfet coarse switches loaded
       rising and falling edges differently.
     - high
     - Delay rises with the band at every corner and every edge sees the same switched load.
     - line bench ``band_overlap`` (met at every corner, 23.5% to 27.3%); the coarse switches are still
       single nfets, and transmission gates were tried and dropped (line notes); cell bench
       ``cell_rise_fall`` (pending)
   * - DR15
     - Minimum-size devices set the tap timing, and the mismatch run gave 17 to 61 ps against 20.
     - high
     - Devices that set a phase sized by Pelgrom's law.
     - line bench ``tap_error`` over 30 samples; the tap buffer inputs are sized, the cells are not yet
   * - DR16
     - The BBPD's offset reached 10.4 ps in a mismatch sample, and the line bench never saw it.
     - high
     - Larger BBPD devices and stronger drivers; the line bench sets vctrl where the BBPD's decision turns.
     - ``bbpd_offset_mismatch`` and ``pd_path_offset`` (met: a 4/0.3 aux_pd nfet in every tap buffer, skewed
       input stages and an 8/0.3 input pair); the line bench locks each sample where the BBPD's decision
       turns (row ``tap_error`` over its 30 samples)
   * - DR17
     - The line and cell benches drove vctrl from an ideal source with a fixed level.
     - medium
     - vctrl through zebel_dac and zebel_sf, the cell bench's levels taken at each corner.
     - cell bench (string and follower in every transient); line bench (string, follower and kit inverters
       in every transient); the loop bench's code scan runs on the top level
   * - DR18
     - The sense filter settles in 156 to 264 ns while a trim bit had 8 logic cycles.
     - medium
     - B set by settling to a quarter LSB at 560 MHz, within 7.2 µs at 400 MHz.
     - sense bench ``cycles_per_bit`` (15); the logic takes 15 cycles a bit; ``dcc_sense_settling`` (pending)
   * - DR19
     - A cell's rise minus fall reaches −5 to −8 ps with the secondary pair out.
     - medium
     - Rise and fall balanced, at most 0.5 ps systematic a cell.
     - cell bench row ``cell_rise_fall`` (20.7 to 24.9 ps, pending); duty rows
   * - DR20
     - The closed loop on transistors ran at 7.4 to 9 CPU s a simulated ns and did not finish.
     - high
     - One thread, KLU, trtol 1 kept, a start at the preset in a few logic cycles, and the two-run form
       where the closed loop needs over 30 minutes a corner.
     - loop bench in the two-run form (settling run and transistor cycles), ``make loop-full``; rows
       ``lock_typical``, ``lock_corners``, ``static_phase_error``
   * - DR21
     - The cell bench paired edges by position, so a swallowed edge read as a long delay.
     - medium
     - Edges paired by time; a missing edge fails the run.
     - tests of the line and scan measurements with a swallowed edge (tests/line_measure_test.tcl,
       tests/scan_test.tcl)
   * - DR22
     - Lead cells cannot meet the 2 ps lead rule with three or four cells at a factor of −0.5 a cell.
     - high
     - The cell bench measures the factor first and the choice is recorded.
     - cell bench lead factor (−0.40 at ss_125C_1v71, −0.37 at tt_025C_1v80 on the final cell); five lead
       cells chosen (doc/notes/line_lead.md)
   * - DR23
     - With shared coarse bits the reach stays under 2.52, and the fine span shrinks with the load.
     - high
     - Extra coarse load in mode 1 only and a fine span of 11 to 13% in every band.
     - line bench ``lock_low`` and ``band_overlap``; not built yet (the span is 5.4 to 9.5%)
   * - DR24
     - The trim found at band 0 does not hold in the lock band.
     - medium
     - The trim is searched again in the lock band; rise minus fall at most 0.5 ps a cell.
     - logic bench (touch-up case ``lock_band15``, a listed miss); duty bench (out of CI)
   * - DR25
     - At band 9 the delay fell from fine 0 to fine 12, reversing the loop's gain.
     - high
     - The DAC's lowest level sits where the latch clamp acts; the delay rises over all codes.
     - line bench row ``fine_monotonic`` (fine 0 raised to about 0.70 V at tt)
   * - DR26
     - The loop bench's band scan read band 9 at fine 63 31 ps high.
     - medium
     - One scan procedure for the line bench, the loop bench and the model, checked against a held setting.
     - benches/lib/scan.tcl (reading window moved before the next change), loop bench row
       ``scan_hold_agreement``; the line bench keeps its own reading, because the scan puts the string and
       its drivers in every transient
   * - DR27
     - The line was held to carrying edges in every band at ss_125C_1v71 and 500 MHz, so its slow end stayed
       at 1.92 ns at ff_n40C_1v89 (lock_low 519 MHz) and the row was called out of reach. The sequence never
       puts more than about 1.1 T on the line, and edges are lost only past about 1.65 T.
     - high
     - Every setting up to 1.4 T at the frequency in use carries full-swing edges for 20 periods with a ±2%
       duty error at the line's input, at every corner; slower settings may be dead and are recorded as
       dead. The slow end is set for D(15,63) ≥ 2.63 ns at ff_n40C_1v89 and 400 MHz with coarse load.
     - line bench rows ``lock_low`` and ``live_settings`` at every corner; loop bench ``lock_corners`` at
       ff_n40C_1v89 (not met: a bottom-plate cell built under this rule reached 2.075 ns at ff and locked
       the loop there, but was not committed, slow-bands note; ``live_settings`` missed at ss_125C_1v71, pending)
   * - DR28
     - The line bench held vctrl with an ideal source between the follower and the line, read the fine curve
       at three codes, and loaded pd0 and pd8 with kit inverters.
     - high
     - Every line bench transient takes vctrl from zebel_dac and zebel_sf, the code through kit inverters;
       codes 0 to 16 and every eighth code above in every live band; pd0 and pd8 drive the BBPD, and each
       sample's lock point is where its decision turns.
     - line bench at every corner and over its 30 samples (row ``tap_error`` met; ``fine_monotonic``
       missed by the lowest codes, pending)
   * - DR29
     - model_agreement compared the model with a settling run whose line is fitted to the table the model
       reads, so it could not fail on a plant error.
     - high
     - The comparison runs against a closed loop whose line, detector, sampler, string and follower are
       transistors; the settling run's figure is printed apart as logic equivalence.
     - loop bench ``model_agreement`` against the transistor loop (part of the model and duty loop work,
       not built yet; pending)
   * - DR30
     - The trim found at band 0 ends at the top of the touch-up's window in the lock band, and the nfet
       coarse switches split rise from fall by 59 to 156 ps.
     - high
     - The coarse switches load both edges alike (switch from the MIM's bottom plate to vssa); the trim is
       searched again in the lock band (DR36).
     - slow-bands note (skew per band before and after, on the bottom-plate cells vF and vH2, neither
       committed); duty rows at every corner (duty loop work, pending)
   * - DR31
     - The model and duty benches ran outside CI, so their rows and the string fault were never judged there.
     - high
     - Both benches run in CI within about 8 and 30 CPU minutes, the string fault with them.
     - model and duty benches in ``signoff/zebel.toml`` (model and duty loop work, pending)
   * - DR32
     - The jitter estimate took the latch nodes' noise on a rail, left out vctrl noise and took the
       interpolator at one bank.
     - medium
     - Forced-bias .noise through the swing, vctrl noise coherent over the cells, interpolator at mid-code,
       kicks at each node's edge, every corner.
     - model row ``jitter`` at every corner (model and duty loop work, pending)
   * - DR33
     - At a range end while locked the logic did nothing, and the band search moved up past an invalid band.
     - medium
     - At a range end while locked, lock is cleared and loss_of_lock set; an invalid band after a valid early
       one ends the search in cal_fail; the plant models a dead line resting low, resting high and frozen.
     - logic bench cases drifting past band 15 and below band 0, and a dead line of each kind
   * - DR34
     - The model printed a linear bandwidth for a first-order bang-bang loop with a pure integrator.
     - low
     - Slew rate, limit cycle and recovery from 10 and 20 ps steps, checked against the RTL.
     - model bench figures (slew, limit cycle, recovery) and the logic bench's case step_tt_025C_1v80_500
   * - DR35
     - The logic started at band 8, fine 0 (1.235 T at ss_125C_1v71 and 560 MHz) with the untrimmed input.
     - high
     - The sequence starts at band 0, fine 0, and every restart, loss of lock, clock return and enable cycle
       comes back there.
     - logic bench (start state, every case starts at band 0, fine 0); line bench row ``line_cold_start``
       (band 0, fine 0 from rest through the corrector at 40% and 60%, 560 MHz)
   * - DR36
     - A five-bit touch-up cannot carry the trim from the start setting to the lock band.
     - high
     - The full 7-bit search runs again in the lock band at fine 63, dcc_fail at code 0 or 127.
     - duty rows and model row ``lock_time`` (model and duty loop work, pending)
   * - DR37
     - A closed loop started in lock and stepped cannot serve model_agreement in a bearable run.
     - high
     - The comparison runs from the 50 ps preset, cycle by cycle and by the lock flag's time.
     - loop bench ``model_agreement`` (model and duty loop work, pending)
   * - DR38
     - The line bench held each setting five periods at a clean 50% input, so it could not see the recorded
       ways the line dies.
     - high
     - Two transients a frequency hold the slowest setting of each mode at or below 1.4 T and the start
       setting for 20 periods at 48% and 52% input duty, and the lock band at fine 63 at 44% and 56%
       (DR41), and judge ph8's swing over the last five.
     - line bench ``live_settings`` at every corner; the hold takes the slowest mode-0 and the slowest
       mode-1 setting at or below 1.4 T, because mode-0 settings die at ss_125C_1v71 and 560 MHz at a
       shorter delay than mode-1 settings (slow-bands note, mode-0 loss; row missed at ss, pending)
   * - DR39
     - With every binding row in CI the CPU budget did not fit 60 minutes on 8 cores.
     - high
     - The 64-code sweep is a make target, the line bench runs one process a frequency, and each bench's
       CPU is recorded.
     - CI wall time and each bench's CPU in the README; the line bench runs decks of at most four bands,
       two at a time, and takes 58 to 85 CPU minutes a corner (run R) against the plan's 15, and 147 to
       216 CPU s a sample (run S) against its 3 minutes (line notes, pending ``line_bench_cost``)
   * - DR40
     - The committed cell cannot give the range: with 16 bands, a least fine span f and 10% overlap the reach
       D(15,63)/D(0,0) is at most (1 + 0.9f)^15 (1 + f), 2.15 at ss against the 2.45 that the specification
       needs, and the drawn line will be slower than the schematic at the fast end.
     - high
     - The range gets a new cell once the specification is built (hybrid stage lightly starved from the
       bias, then a restoring inverter pair); until then the present cell is drawn and its fast end kept on
       the extracted line.
     - line bench ``lock_low``, ``lock_high`` and ``band_overlap`` on the extracted line at every corner
       (layout and new cell not built yet; ``lock_low`` pending)
   * - DR41
     - The sequence puts duty errors on the line that no check held: at ss_125C_1v71 and 560 MHz band 2 at
       fine 63 dies through the corrector at trim 64 with a 40% or 60% input, and live_settings reported the
       delay of a line already losing swing.
     - high
     - The line bench holds the lock band of each corner and frequency at fine 63 at 44% and 56% input duty,
       and live_settings takes a dead setting's delay from a reading where it is live. The model's plant
       reads delay and duty by trim code in the lock band.
     - line bench ``live_settings`` (the lock-band holds); the trim tables of ``make plant-tables`` with dead
       trims, and the logic bench's check that no case tries one; logic bench case
       ``lock_band_early_after_trim``; the model bench's own plant reads no trim table yet (pending
       ``lock_time``)
   * - DR42
     - A frozen line keeps lock for 12,251 logic cycles, with every tap dead and flagged valid.
     - high
     - A second clock monitor watches ph8 through its tap buffer's dummy sampler output and clears lock
       within 16 logic cycles; in the search a dead line ends in cal_fail at once.
     - monitor bench rows ``line_monitor_time_to_low`` (185 ns), ``line_monitor_time_to_high`` and
       ``line_monitor_no_false_alarm`` at every corner; logic bench cases ``dead_locked_frozen`` and
       ``dead_locked_partial`` (lock within 15 cycles, loss_of_lock within 16) and the dead-line cases of each
       search state; ``loop_tb.sv``
   * - DR43
     - The lock time had about one failed lock window of slack, and the model ran one noise seed.
     - medium
     - The sequence is counted with one failed lock window, and lock_time is the worst over several seeds.
     - the sequence counts 224 + 9B = 368 cycles with B = 16 and one failed window (logic bench budget,
       model tests); model row ``lock_time`` over several seeds at every corner (model bench in CI, not built
       yet; pending)
   * - DR44
     - The logic bench's list of misses could not fail, and its corner cases ran with a flat duty table.
     - medium
     - A listed case that passes fails the bench until it leaves the list; the corner cases take each
       corner's duty table.
     - logic bench: a listed miss that passes fails it; the corner cases run on each corner's measured line
       and trim tables with 40%, 50% and 60% inputs
   * - DR45
     - The cell bench loaded only the true outputs of its chain, and lead_error compared C1 with C5 while
       the duty was still settling along the chain.
     - medium
     - The cell bench copies the line's loads on both outputs and reads rise minus fall at C1's and C8's
       places; lead_error compares the mean of each cell's rising and falling delays.
     - cell bench ``cell_rise_fall``; line bench ``lead_error`` (extracted-line work, not built yet; both
       rows pending)
   * - DR46
     - The records understated what the dropped cells did, and the line notes' table of open rows was stale.
     - low
     - Each pending reason gives every failure that the records hold, and the notes' tables follow the last
       run.
     - ``signoff/pending`` and the notes, read at each review
   * - DR47
     - CI had no room for the rows still outside it: the line bench took 46 to 69 CPU minutes a corner and 4
       to 5 a mismatch sample against the plan's 15 and 3.
     - high
     - The line bench comes to its budget before anything is added, with the time won in the fine curves and
       the samples' walks; the string fault is aimed at the DAC bench.
     - the line bench's CPU a corner and a sample in the line notes and the README (budget not met; pending
       ``line_bench_cost``)
   * - DR48
     - The layout as planned is days of work: about 690 MOSFETs and 120 MIMs wired by coordinates in one
       script, with end dummies that LVS would see.
     - medium
     - The delay cell and the tap buffer are drawn once each and the line places their instances; end
       dummies are tied so that they are dropped.
     - signoff of the drawn line (layout not drawn yet; pending)
   * - DR49
     - model_agreement has no figure at ff, and "cycle by cycle" had no stated measure.
     - medium
     - The row is the settling time, with the slew and the lock flag's cycle printed beside it; where the
       loop cannot lock at 500 MHz it also runs at 560 MHz.
     - loop bench ``model_agreement`` at every corner (pending)
   * - DR50
     - A full 7-bit trim search in the lock band starts at code 64, which kills the line at ss, and a dead
       line leaves ph8 stuck while ph0 still runs, so a monitor on ph0 cannot see it.
     - high
     - The lock-band search is 6 bits centred on the start result; the line bench holds the lock band at 44%
       and 56% input duty; the plant tables record a trim that kills the line; the second monitor watches
       ph8.
     - line bench ``live_settings`` (the lock-band holds); the centred lock-band search (logic bench, model
       tests, ``loop_tb.sv``); the plant tables' dead trims; the monitor bench's line monitor rows; the logic
       bench's dead-line cases
   * - DR51
     - The line about doubles a duty error in the lock band at ss, so one trim code moves tap8 by about
       0.61% against the budget's 0.35%, and a 40% input at ss and 400 MHz may need more reach than the trim
       has.
     - high
     - The duty bench reads the trim's step and reach at tap8 in the lock band; an eighth trim bit where
       they miss.
     - duty rows and the duty bench's step and reach (duty work, not built yet; pending)
   * - DR52
     - The trim moves the delay by about 2 ps a code, so a lock-band re-trim can leave the band early, and
       the count 192 + 10B held only with a failed lock window added.
     - high
     - The band is read again at fine 63 after its trim and moved up one band if early; the sequence is
       224 + 9B cycles with one failed window counted.
     - logic bench case ``lock_band_early_after_trim`` and the model's test of the move up one band; model
       row ``lock_time`` (pending)
   * - DR53
     - The plan's 500 CPU minutes could not fit 60 minutes on 8 cores, and several speed-ups were bundled
       into one item.
     - high
     - CI's total CPU stays under about 300 minutes with the longest runs started first, and each bench's
       CPU is recorded.
     - CI wall time and total CPU in the README
   * - DR54
     - The present cell's fast end at ss has 12.5% of margin, which the drawn line will eat, and the layout
       draws a cell that DR40 replaces.
     - high
     - The fast end is re-sized on the extracted line to keep lock_high with 5% of margin; the layout
       scripts keep their devices in tables beside the netlist's sizes.
     - line bench ``lock_high`` on the extracted line (layout not drawn yet; pending)
   * - DR55
     - At ss −40 °C 1.71 V the interpolator lost clk_pi from the tap buffers, because the cold long-nfet
       pull-down outran the pull-up.
     - high
     - Unit pull-up widened to equal the pull-down at 25 °C.
     - ``pi_taps`` rows, every corner and crossing
   * - DR56
     - Undocumented: tap0, the detector's reference, needs the taps' 30 fF, and zebel_top's logic inputs
       are inverted. Open, tap0 skews the taps; uninverted inputs leave the bias off.
     - medium
     - Datasheet and logic reference state both.
     - datasheet Pins; logic reference Outputs
