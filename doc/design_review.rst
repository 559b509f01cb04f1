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
     - false-lock sampler bench (pattern at lock and for a line spanning two periods); model row
       ``false_lock`` and the logic bench cases (not built yet)
   * - DR3
     - Testing each band at fine 32 loses the periods between D(b,32) and D(b,63), so at ff_n40C_1v89 and
       400 MHz the search could end in cal_fail although the line reaches T.
     - high
     - Each band is tested at fine 63 and the search stops at the first valid and late band.
     - band search in the logic and model row ``lock_time`` at 400 MHz (not built yet)
   * - DR4
     - A 0.8 us closed-loop run ends before lock detection, so the static phase error has no locked cycles.
     - high
     - From a preset the logic updates every cycle and skips the start wait. The bias runs in reset, the lock
       detector passes at the fourth reversal of its window, and the closed loop halts 32 reference cycles
       after lock, so the typical run is about 550 ns.
     - loop bench rows ``lock_typical``, ``lock_corners`` and ``static_phase_error``; the loop bench's CPU
       time at each corner is given in the README
   * - DR5
     - A band hop after lock lands at fine 63, and in the locked gear the hop's delay step leads to loss of
       lock, so every hop restarts the search.
     - high
     - A hop lands at 63 or 0 less the overlap (register OVERLAP), runs acquisition until the first
       reversal, and is counted in EVENTS.
     - logic bench case with a temperature ramp (not built yet; the fine code is clamped at its ends for now)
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
     - model row ``lock_time`` (not built yet)
   * - DR9
     - The duty and model benches could not fit their CPU budgets.
     - high
     - Each duty trial starts the sense nodes at the last trial's settled value, and the model bench runs
       once a corner for all three frequencies.
     - duty and model benches (not built yet); CPU times of the built benches are recorded with their runs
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
     - duty rows ``tap_duty_low_mismatch`` and ``tap_duty_high_mismatch`` (duty bench not built yet)
   * - R1
     - Clearing CTRL.enable turns the bias off, the DCC stops, and a divider clocked from clk_dcc stops
       clk_ctl, so no register write can set enable again.
     - high
     - The divider is clocked from clk_in through a kit clock buffer that needs no bias, and CTRL.enable
       resets to 1.
     - closed-loop top level (clk_ctl from clk_in); a disable and re-enable case on the analog top (not
       built yet)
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
