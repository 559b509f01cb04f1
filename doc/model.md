# ZEBEL phase-domain model

The model runs the loop logic cycle for cycle at the logic clock (one logic cycle is eight reference cycles) around a plant built from the corner's own block simulations. It predicts the lock time from reset, the rejection of false locks, the settling from a preset 50 ps from lock, the slew of both gears, the locked gear's limit cycle and dither, the recovery from a phase step, and an estimate of the added random jitter at the interpolator output. The code is in model/ (Python with NumPy and SciPy), and the bench that measures the plant and runs the model is benches/lib/model_bench.tcl, bench model of the offline configuration (offline/zebel_offline.toml).

## Plant

The plant is what the logic sees once a logic cycle: the phase detector's decision, the tap pattern sampled on ph0, and the comparator's decision on the duty cycle of ph8.

| Quantity | Source | Used as |
|---|---|---|
| D(b, f, F), tap0 to tap8 | line scans at F = 500 MHz (every band at fine 63) and at F = 400, 560 and 500 MHz (band 0 at fine 0 and 63, the bands about the lock band at fine 63, the lock band at fine 0 and its sampled codes, the band above at fine 0), vctrl at the DC level of each code, trim 64 | linear between sampled codes; the other bands at 400 and 560 MHz by the 500 MHz rule below |
| shift of D and ph8's duty by trim, clk_dcc's duty | the same scans: the start setting at the trims the start search tries, and the lock band at fine 63 across the lock-band search's window | trim points below |
| o, detector offset | detector deck, skew swept by 1 ps over ±12 ps and then by 0.1 ps over ±1 ps about the turn | added to D |
| a, detector aperture | the same deck, span of skews whose decision is not clean at the logic's read | decisions spread with σ = a/2 |
| c, comparator offset | comparator deck and the sense reference, with the skew of sense8 against tap8 | added to the duty |
| inversion of the sense | sense8 against tap8 in the scan | cmp_high turned when sense8 is not the inverse of tap8 |

The scans read only the settings that the sequence and the false-lock cases read. At 500 MHz the band search and the false-lock cases need every band at fine 63. At 400 and 560 MHz a band that the scan did not read takes its 500 MHz delay at the same fine code, shifted by the difference between the two frequencies measured on the bands read at both (band 0 and the bands about the lock band), linear in band between them and held beyond them. A band dead at 500 MHz is taken as dead. The sequence reads such bands only below the lock band, where they lie more than one band step early, and the false-lock cases read them scaled. A code that no scan read (for example fine 0 of a band read at fine 63 only) stops the model with a message, so that a sequence which wanders outside the scanned settings is seen.

The trim points are read at a 50% input duty. clk_dcc's duty at a trim comes from the set's own points, linear between them and along the end segments beyond, and an input duty d puts clk_dcc at that duty plus 100 (d − 0.5), as the logic bench's plant takes it. The line's delay (as a shift from trim 64, the line table's condition) and ph8's duty are linear in clk_dcc's duty between the live points about trim 64. Past a dead point the line is dead, and past the last point on a side without a dead one the reading follows the end segment for at most one step of the points and stops the model beyond that. A band between the start setting and the lock band takes both by linear interpolation in band, and a band beyond them the nearer (the band above after BAND_CHECK's move up takes the lock band's points).

| Set | Trims read | Why |
|---|---|---|
| start setting (band 0, fine 0) at 400, 500 and 560 MHz | 16, 32, 48, 64, 80, 96 and 112 | the codes the start search tries (bits 6 to 4, bits 3 to 0 at 0) |
| lock band at fine 63 at each frequency | 64; S − 32 to S + 31 (clamped to 0 to 127) every 8 codes and its ends; then every 16 codes outward until clk_dcc covers what the windows of a 40% and a 60% input reach | the lock-band search's window about the start result S, with S and the other inputs' windows from a replay of the start search on the start points (comparator offset taken as zero) |

With T the reference period, the decisions are

    late    = mod(-(D + o + n), T) >= d·T,       n ~ N(0, a/2)
    ph_k    = mod(-k·D/8, T) < d·T,              k = 1 .. 7
    valid   = !ph2 & !ph3 & ph5 & ph6
    high    = 100·d + c > 50

A setting where no edge passed the line in the scan, or where an edge was swallowed (the two halves of the line a period apart), is listed in the table as dead, with `dead` or `nan` in place of the delay. Any other word there stops the reader. A code whose nearest sampled code is dead reads as a line without edges: every tap and ph8 stay low, so the pattern is invalid, late reads 1 and the comparator sees no duty above 50%. The plant can also take a delay past which no edge passes, and a dead line that rests high (every tap high, late 0, the comparator high) or freezes the sampler, the detector and the comparator on their last live outputs, which the logic bench uses.

The detector reads ph8 on a rising edge of ph0, so late repeats every period of delay and a line two periods long gives the same decisions as one a period long. The pattern tells them apart: a line spanning no period reads every tap low, and one spanning two reads ph3 high or ph5 low.

The comparator's q is high when its positive input lies above its negative input. In the top level the positive input is vref and the negative input vsense, the filtered sense8, which is the inverse of ph8 through one more inverter, so cmp_high is high when ph8's duty cycle lies above 50%, as the logic reads it. The first top level had vsense on the positive input, which inverted the duty loop; the model's first run showed it (loop notes, Duty loop polarity). The bench still reads the sense from the scan and turns cmp_high where sense8 is not the inverse of tap8. With the comparator's threshold v_os and the duty skew s of sense8 (100 − d − d_sense, in percent),

    c = s + 100·v_os/vdd

vref comes from a replica of the aux_sense inverter, loaded through a copy of the filter's first resistor, so it lies where vsense settles for a 50% duty and not at mid-supply (77.6 mV below it at tt_025C_1v80). Its distance from mid-supply is printed as vref_error_mv and is not part of c. What is left between vref and vsense at 50% is judged by the sense bench, and the model does not carry it.

## Loop

The loop filter is a plain integrator of the detector's decisions, the first-order filter F(z) = 1/(1 − z⁻¹) of Olsson and Nilsson ("A Digitally Controlled PLL for SoC Applications", 2004, Section IV-D), with two differences. The detector gives only the sign of the error, and the line's delay follows the code directly rather than through an oscillator's phase, so the loop is a first-order bang-bang loop. In the fast gear every decision moves the code one step. In the locked gear an accumulator sums the decisions and moves the code one step each time it holds LOCKED_DEPTH net decisions of one sign, so the code never settles and cycles between the two codes either side of the lock point.

The two gears, the lock window, the band hop and the false-lock rejection follow the logic reference manual (ZEBEL loop logic, sections Loop, Band hop, and False lock and loss of lock), and the search runs as the table below gives it. A decision read on a rising edge of clk_ctl comes from the settings put out on the edge before, which gives the loop its one cycle of delay. Lock time is counted from the release of rst_n, with the two synchroniser cycles and the IDLE cycle ahead of START.

| State | Settings on the line | Logic cycles | Next |
|---|---|---|---|
| START | band 0, fine 0, trim 64 | 16 | TRIM, or FAIL with cal_fail where line_ok is low on the last cycle |
| TRIM | band 0, fine 0, trials of trim bits 6 to 4 with bits 3 to 0 at 0, the first at 64 | 3B | BAND_SEARCH at the start result S, the decided bits with bit 3 set (8, 24, ..., 120) |
| BAND_SEARCH | from band 0 upward at fine 63, trim S | 8 a band, 128 at most | LOCK_TRIM in the first band with every pattern valid and at least 3 of its 4 decisions late, or FAIL with cal_fail at band 15 still early or at an invalid band after a valid early one |
| LOCK_TRIM | the lock band at fine 63, trim clamp(S − 32 + o, 0, 127) for a 6-bit offset o whose first trial is 32 | 6B | BAND_CHECK, or FAIL with dcc_fail where o ends at 0 or 63 or the code at 0 or 127 |
| BAND_CHECK | the lock band at fine 63, the final trim | 8 | FINE_SEARCH in the same band when late and in the band above when early, or FAIL with cal_fail when early at band 15 or on any invalid pattern |
| FINE_SEARCH | binary search of the fine code from 32 | 24 | ACQUIRE |

B is TRIM_CYCLES_PER_BIT. A trial bit of either trim search is dropped when cmp_high reads 1 on the last of its B cycles. A band step takes 4 cycles to settle and then 4 decisions, as in the band search. A failure puts the line at band 0, fine 0 and leaves the trim where it was. From the first cycle of START a search that stops at band b locks after 16 + 3B + 8(b + 1) + 6B + 8 + 24 cycles plus those of acquisition and lock detection. With b = 15, 8 cycles of acquisition, 16 of lock detection and one failed lock window of 24, that is 224 + 9B, or 368 cycles (7.36 µs at 400 MHz) with B = 16.

The plant says for every cycle whether ph8 carries edges at that cycle's settings, and the model's line monitor follows it. Its line_ok falls once the line has carried no edges for ceil(185 ns / T_ctl) logic cycles and rises once edges have been back for ceil(32 ns / T_ctl) cycles, and the logic reads it LINE_SYNC_STAGES synchroniser cycles (2) later. With T_ctl eight reference periods, the fall takes 10, 12 and 13 cycles at 400, 500 and 560 MHz and the rise 2, 2 and 3. The monitor starts settled on the setting of the first cycle, which the line holds through reset. The synchronised line_ok acts as follows:

- START reads it on its last cycle only, so a restart can wait out a monitor that is still low.
- In TRIM, BAND_SEARCH, LOCK_TRIM, BAND_CHECK and FINE_SEARCH, and in acquisition and lock detection before lock (from a preset too, once the line has been seen carrying edges since the start, since a preset start has no START to wait in), a low line_ok ends the search in FAIL with cal_fail on the next cycle.
- While lock is held, a low line_ok clears lock, counts a loss of lock and restarts at START, as two invalid patterns do. The lock flag is gated by line_ok, so it falls in the cycle where the synchroniser's output falls, 16 cycles after the first cycle without edges at 560 MHz.
- FAIL ignores it.

A dead line that rests low or high reads an invalid pattern, so a locked loop loses lock on the second one before the monitor falls. A frozen line keeps a valid pattern and is left to the monitor.

The model reads every count and depth from rtl/zebel_pkg.sv and stops when one is missing or is not a plain number:

| Name | Used for |
|---|---|
| START_CYCLES, START_BAND | start |
| TRIM_BITS, TRIM_CYCLES_PER_BIT, TRIM_NEUTRAL, TRIM_MAX | both trim searches and the clamp of a lock-band trial |
| START_TRIM_BITS | trim bits searched at the start setting |
| LOCK_TRIM_BITS | offset bits of the lock-band trim |
| BAND_SETTLE_CYCLES, BAND_DECISIONS, BAND_LATE_VOTES, BAND_MAX | band search and the band read again |
| FINE_BITS, FINE_MAX, FINE_CYCLES_PER_BIT, FINE_SKIP_CYCLES | fine search |
| END_UPDATES | band hop from the fast gear |
| LOCK_WINDOW, LOCK_REVERSALS | lock detection |
| LOCKED_DEPTH, RELOCK_STEPS, STEADY_STEPS, WALK_UPDATES, LOSS_PATTERNS | locked gear, drift and its hand-over to the fast gear, the walk limit of a line that no longer answers, loss of lock and rejection |
| TRACK_CYCLES | duty tracking, off unless CTRL.dcc_track is set |
| LINE_SYNC_STAGES | the line monitor's synchroniser |

## Figures

| Figure | Definition |
|---|---|
| lock_time_us | worst lock time from reset over 400, 500 and 560 MHz, input duty cycles of 40, 50 and 60% and detector noise seeds 1 to 5 (45 cases), on the corner's line table and trim points; each case is printed with its band, fine code, trim and outcome (lock, cal_fail, dcc_fail or no lock), and the case that sets the figure is named; where a case does not lock within the run of 20 µs the figure is 20 and a line gives the count of such cases |
| false_lock_accepted | cases that ever set lock, summed over the three frequencies: the line's table scaled so that band 15 at fine 63 spans 0.3 T (no period), and scaled so that band 0 at fine 32 spans 2 T (two periods), each from reset and from a preset at band 0, fine 32, trim 64 (12 cases), with the trim points as in lock_time_us |
| reach_max_dt_F, reach_min_dt_F | D(15, 63)/T and D(0, 0)/T of the unscaled line at F MHz; where the first is below 2 the line cannot span two periods, which the bench prints |
| settling_time_ns | at 500 MHz from the preset code nearest 50 ps early in the lock band (50 ps late where the band cannot reach early): time from the first update until the error first comes within one fine step of its locked mean, the mean over the four logic cycles after lock, as the closed-loop bench measures it; not printed where no band reaches one period |
| dj_pp_ps, dj_rms_ps, dj_inband_rms_ps | the locked gear's code dither at 500 MHz over six limit cycles, peak to peak, rms, and rms from 10 kHz to 250 MHz; deterministic jitter, printed apart from the random jitter |
| code_change_interval_us, code_change_rate_khz | median time between code changes of the locked gear |
| limit_cycle_period_us, limit_cycle_pp_ps | from the same run, the median time between upward code changes of the locked gear, and the peak-to-peak error at ph8 over the whole limit cycles between the first and last of them |
| slew_fast_ps_per_us, slew_locked_ps_per_us | largest rate of each gear at 500 MHz, from the fine step Δ at the lock point of the lock band and the package's counts |
| recovery_10ps_us, recovery_20ps_us | at 500 MHz, the slowest recovery from a step of the line's delay of that size over both signs and four phases of the limit cycle |
| recovery_10ps_fast_gear, recovery_20ps_fast_gear | 1 where the slowest of those runs handed the loop to the fast gear |
| recovery_10ps_lock_held, recovery_20ps_lock_held | 1 where lock stayed set through every run of that size |
| rj_rms_ps, rj_GROUP_ps | added random jitter at the interpolator output at 500 MHz, 10 kHz to 250 MHz, at the worse of interpolator codes 56 and 52, and its share by source group (dcc, split, lead, line, vctrl, tap, mux, pi) |
| rj_rms_code56_ps, rj_rms_code52_ps | the same at each code |

The locked-gear figures start from a preset at the lock band's code nearest one period with trim 64, through acquisition and lock detection into the locked gear, as the loop bench's preset start does, and none is printed where no band reaches one period at 500 MHz. With f_ctl = f_ref/8 the logic clock and N = LOCKED_DEPTH, the slew of the two gears is

    S_fast = Δ·f_ctl,   S_locked = Δ·f_ctl/N

The model checks both on ramps of the line's delay that the gear cannot follow: the locked gear meets a ramp of 2Δ/N a cycle from its limit cycle, and the fast gear starts eight codes early with a ramp of Δ/2 a cycle running away. The change of the code's own delay between the gear's first and last code change, over the time between them, must come within 20% of S, or the model prints the reason in place of the slew and recovery.

Without noise the locked gear holds each of its two codes for N decisions, so the limit cycle has the period 2N/f_ctl (131.1 µs at 500 MHz, about 7.6 kHz) and the amplitude Δ peak to peak.

A step s of the line's delay makes the decisions one-sided until the code has moved about |s|/Δ steps. The locked gear moves one step every N decisions, and a run of one decision over STEADY_STEPS·N decisions, counted from the last reversal, hands the loop to the fast gear with lock held, which moves one code a cycle and returns to the locked gear at its first reversal. Eight locked steps of one sign (RELOCK_STEPS) do the same, but the run of one decision comes first while the decisions stay one-sided. The recovery is therefore about min(|s|/Δ, STEADY_STEPS)·N logic cycles, 196.6 µs at 500 MHz for a step of three codes or more, and depends on where in the limit cycle the step lands.

Each recovery run is a copy of one locked run, stepped by ±10 or ±20 ps at one of four phases of the limit cycle:

| Phase | Step at |
|---|---|
| upper_entry | the second upward code change of the locked gear, so that a whole limit cycle comes before it |
| lower_entry | the first downward change after it |
| lower_end, upper_end | the last cycle before upper_entry and before lower_entry |

The recovery time runs from the step until the error first comes within Δ of its mean over the limit cycle before upper_entry. A run ends once the locked gear has then stepped the code against its first move after the step, which is the limit cycle again, or after (STEADY_STEPS + 3)·N cycles, and a size with a run that never comes back prints that length and says so. For each size and sign the model prints the slowest run's phase, whether the fast gear took over and after how many locked steps, and whether lock held.

## Settling against the loop bench

`python3 -m model.settle RUN_FOLDER` runs the model's loop on the lock band that the loop bench scanned, for the project row model_agreement. It reads RUN_FOLDER/model_plant.txt, which the loop bench writes, with one `key value` pair a line and `#` starting a comment:

| Key | Meaning |
|---|---|
| period_ps | reference period |
| band | lock band of the loop bench |
| preset_code, lock_code | preset fine code and the scan's lock point |
| ps_per_code | delay change of one code at the lock point, the band of the settling measurement |
| settle_settling_time_ns | settling time of the loop bench's settling run |
| code CODE OFFSET_PS | one line for each scanned code, ph0 to ph8 less one period (negative when early) |
| pd_offset_ps, pd_aperture_ps | optional, 0 when absent |

The delay is linear between the scanned codes and follows the end segments beyond them. The loop starts in acquisition at the preset code with trim 64 and a duty of 50%, runs through lock detection into the locked gear with the counts of the logic's package, and stops four logic cycles after lock. The settling time is read as the closed-loop bench reads it (time from the first update until the error first comes within ps_per_code of its mean over those four cycles), and the module prints model_settling_time_ns and settling_error_pct = 100·|model − bench|/bench. A missing file or key, an unknown key, a line it cannot parse, fewer than two codes or a loop that leaves the band stop it with a message and a non-zero exit. tests/cases/model_settle holds a sample file.

## Random jitter

ngspice's devices are silent in a transient, so the jitter is an estimate from simulations at 500 MHz of the line in the lock band at the code nearest one period, both multiplexers and the interpolator, with vctrl from a source at that code's level in the vctrl table. The interpolator is taken in two configurations: code 56, where the odd multiplexer passes ph8 to all eight units of bank b, and code 52, where the even multiplexer passes ph7 to four units of bank a and the odd one ph8 to four units of bank b. The estimate rj_rms_ps is the worse of the two, and both are printed (rj_rms_code56_ps, rj_rms_code52_ps).

Two free runs of 16 ns, one at each code, give each node's edge for the last rising edge of clk_pi and the levels of every node through those edges. Each configuration has transients of its own, because the interpolator settles slowly after its weights change: in a first version that switched from code 56 to code 52 within one transient, the delay from xb8.mid to clk_pi still moved by 7 ps at tt_025C_1v80 and 75 ps at ss_125C_1v71 over the 25 edges after the switch.

The impulse sensitivity h(τ) of each noisy node comes from a transient at each code at T/200 with charge kicks of 1 fC, each a Gaussian pulse with a 7 ps time constant (a behavioural current source, so that a kick sets no breakpoint). Each node takes 20 kicks: thirteen evenly through its transition from 10% to 90% of the swing widened by 10 ps each side, where h is large, four before it from 20 ps after the node's own previous crossing, and three after it out to 50 ps beyond the edge of the node after it, past which h is zero. The early kicks are needed because a weakly held node keeps a kick's charge until its edge: a single kick on ph4 300 ps before its edge moves the span by −2.31 ps, and one 800 ps before it by −0.01 ps (a separate transient at tt_025C_1v80 with one kick an edge). A kick is read as the change of the delay from the node before it to the node after it, against that delay in the edges where nothing is kicked on it or at its ends, fitted with a straight line against the edge index. Nodes are kicked in sets whose spans do not overlap (they may share an end), so several nodes are kicked in every edge:

| Set | Nodes | Edges |
|---|---|---|
| F1 | xdcc.na, xdcc.nb, ck, ph0, ph4 | code 56, even kicked edges |
| F2 | clk_dcc, ph0b, ph4b | code 56, odd kicked edges |
| A | xb8.mid, mux8, pi_b, clk_pi | code 56, even kicked edges |
| B | tap8, xmuxo.sel, xpi.sum, clk_pi | code 56, odd kicked edges |
| M | xpi.sum, clk_pi | code 52, kicked edges |

| Node | Group | Count | Span read |
|---|---|---|---|
| xdcc.na, xdcc.nb | dcc | 1 each | clk_in to xdcc.xb, xdcc.xb to clk_dcc |
| clk_dcc | dcc | 1 | xdcc.y to ck |
| ck | split | 2 (ck and ckb) | xsplit.tb to l1p |
| ph0, ph0b | lead | 5 each (L1 to L5) | l4p to ph2 |
| ph4, ph4b | line | 8 each (C1 to C8) | ph3 to ph6 |
| xb8.mid, tap8, mux8 | tap | 1 each | ph8 to tap8, mid to mux8, tap8 to xmuxo.selb |
| xmuxo.sel, pi_b | mux | 1 each | mux8 to xmuxo.selb, xmuxo.selb to xpi.sumb |
| xpi.sum, clk_pi | pi | 1 each, in each configuration | pi_b to xpi.sumb, xpi.sumb to clk_pi |

The transient at code 56 runs five warm edges, one free edge, 40 kicked edges and two free edges (48 edges, about 99 ns), and the one at code 52 five warm edges, one free edge, 20 kicked edges, four edges that read the interpolator's gains and two free edges (32 edges, about 67 ns). Sixteen of the 80 edges carry no kick, twelve of them warm or free. A single kick on xpi.sum moves the span from xpi.sumb to clk_pi, which shares its end, by 0.22 ps against 12 ps on its own span (tt_025C_1v80), so spans that share an end are read apart to about 2%. At code 52 a kick on mux8 moves pi_b by δ_b and clk_pi by Δ, and the gain is g_b = ΣΔ/Σδ_b over its two edges; g_a comes from mux7 in the same way, and g_a + g_b is one to within the reading (printed as pi_gain_a and pi_gain_b).

Each node's noise comes from .noise (without KLU, which breaks .noise) at five forced points τ_p evenly through the same widened transition. At each point the node, its complement and the gates of the devices that drive it sit on voltage sources at the free run's levels at that time, reached by their flattened names, and the noise of the current in the node's own source, read through a current-controlled voltage source of 1 V/A, is the node's short-circuit noise current S_p(f). Nodes that share no held node are forced in one deck. The bench prints the node's level at each point (noise points NODE), which spans the swing. No DC sweep is needed, since every level is the free run's own.

The noise is cyclostationary: the root of the density, taken as linear in τ between the points and held beyond the first and last, scales each part of h (the noise-modulating function times the impulse sensitivity). With b_p(τ) the linear interpolation weight of point p,

    G(ν) = ∫ h(τ)·√S(|ν|, τ)·exp(−j2πντ) dτ = Σ_p √S_p(|ν|) · H_p(ν),   H_p = F{h(τ)·b_p(τ)}

The edge times form a sequence sampled once a reference period, so every band folds onto it. Its one-sided spectrum and the jitter of a node are

    J(f) = Σ_m |G(f − m·f_ref)|²,   0 ≤ f ≤ f_ref/2
    σ² = count · ∫ J(f) df   from 10 kHz to min(250 MHz, f_ref/2)

For a density that does not change through the edge, G = √S·H and the sum reduces for white noise to σ² = (S/2)·∫h²dτ, which a test checks, as it checks that a density present only where h is zero gives nothing.

vctrl's noise density S_v(f) comes from .noise of the vctrl deck's circuit (bias, string and follower, 40 fF on vctrl) at the lock code. The line's delay slope K in ps per volt is the change of the ph0-to-ph8 delay between the two scanned codes of the lock band either side of the lock code (the 500 MHz code scan), over the change of vctrl between them in the vctrl table. Every cell sees one vctrl, so the cells add in amplitude: the five lead cells and C1 to C8 each take K/8 at their own edge time τ_k before clk_pi, and at code 52 C8 takes g_b·K/8, since ph7 reaches clk_pi through both paths and ph8 through bank b alone.

    J_v(f) = Σ_m S_v(|ν|) · |Σ_k s_k·exp(−j2πντ_k)|²,   ν = f − m·f_ref, |ν| ≤ 100 GHz

At code 52 the tap buffer and multiplexer nodes of the odd path move clk_pi by g_b and their twins on the even path by g_a. The twins are taken as noisy as the odd path's nodes, so those groups count g_a² + g_b² times their power at code 56. The interpolator's own nodes are read at each code. Sources add in power.

The locked gear changes its code at most every few tens of µs (a limit cycle below 10 kHz), so the loop follows nothing between 10 kHz and 250 MHz and the line's own noise counts in full, with no high-pass. The bang-bang dither is deterministic jitter and is printed apart (dj_pp_ps, dj_rms_ps).

doc/plots/phase_noise_by_source.png (`python3 doc/plots/phase_noise.py RUN_FOLDER PNG TITLE`) shows the phase noise of each group, (2π·f_ref)²·J(f)/2 in dBc/Hz, at the worse code of a run.

## Model bench

The bench runs at its corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as `signoff sim signoff/zebel.toml model --corner CORNER` (`make model CORNER=...`). benches/zebel_bench.tcl hands the mode model to the proc model_bench::run. Its decks run as at most two processes at a time (ZEBEL_MODEL_SLOTS), each ngspice with one thread, trap integration, and KLU in the transients. A deck starts as soon as the decks it needs have ended, so every scan waits for the first 500 MHz scan, a lock band's scan follows the scan that names its lock band, the detector's fine sweep follows the coarse one, and the noise circuit's free run follows the 500 MHz lock band's scan.

| Deck | Contents | CPU s, run ST |
|---|---|---|
| vctrl.sp | DC sweep of bias, string and follower, vctrl for each of the 64 codes (wall time) | 15 |
| bands_500 | the start setting at trims 64, 80, 96, 112, 16, 32 and 48, then every band at fine 63 | 134 |
| bands_400, bands_560 | the start setting at the same trims, band 0 at fine 63, and at fine 63 the band whose fine 63 first reaches the period at 500 MHz and its neighbours | 65, 62 |
| near_F | bands at fine 63 that the lock band still needs below or above it, where the first scan at F did not read them (none in run ST) | |
| lock_400, lock_500, lock_560 | the lock band at fine 0 and its sampled codes (8 to 56 every 8 at 500 MHz, 16, 32 and 48 at the others), the band above at fine 0 (and 63 where not read), then the lock band at fine 63 through its trims | 72, 101, 62 |
| NAME_again | settings read again after twelve periods at the start setting (see below) | none at tt; 47 and 20 at ss_125C_1v71 (run SS) |
| bbpd_coarse, bbpd_fine | ph0 and ph8 through two tap buffers into the detector, the skew stepped each logic cycle, the decision read at each rising edge of clk_ctl | 25, 21 |
| cmp | the sense reference and the comparator, the differential input stepped by 0.25 mV each logic cycle through 10 kΩ and 250 fF | 6 |
| free_56, free_52 | the free runs at interpolator codes 56 and 52, 16 ns, T/200 largest step (run JT) | 35, 33 |
| kick_56, kick_52 | the impulse sensitivity transients, 48 and 32 edges, T/200 largest step (run JT) | 223, 150 |
| noise_bank_1_op, noise_bank_2_op, noise_mid_1_op | the operating point of each noise deck's first forced point (run CT) | 4, 4, 4 |
| noise_bank_1, noise_bank_2, noise_mid_1 | .noise at five forced points of every noisy node, without KLU (run JT) | 37, 19, 13 |
| vctrl_noise | .noise of bias, string and follower at the lock code (run JT) | 2 |

The bench prints the CPU of every deck, scan_cpu_s (the scans), blocks_cpu_s (vctrl, detector and comparator) and bench_cpu_s (all). Run ST took 496 CPU s in its scans and 67 in vctrl, detector and comparator at tt_025C_1v80, with six to nine ngspice processes on the 8 cores, against 855 CPU s of scans in the bench before. The scans read about 350 periods a corner at about 0.9 CPU s a period on a lightly loaded machine (run SB) and 1.3 to 1.4 beside other runs, so the aim of about 300 CPU s for scans, detector and comparator is not met (model notes, Scans of the sequence's settings).

Every noise command solves its operating point from the default start. Where a noise deck's first forced point needs gmin stepping to converge (at ff_n40C_1v89 every point does), the deck takes a .nodeset on every node it does not hold from that point's solution, which its op deck solves beforehand, and the bench says so. Elsewhere the deck runs as written, because the nodesets slow points that converge directly.

The line scans use the project's one scan procedure (benches/lib/scan.tcl), each in a tclsh of its own so that two run at once. Its decks differ from the loop bench's scans by two of the procedure's options that leave every reading as it was: only mode and the band bits are driven (-controls), since the thermometer inputs of this circuit drive nothing, and only the vectors written are saved (-save). Its circuit holds the corrector, splitter, bias and line, with the band bits and the trim entering through kit inverters and kit inverters standing in for the consumers of the auxiliary outputs, and runs at T/50 with device bypass. vctrl comes from a source at the level of each code in the DC table of vctrl.sp (bias, string and follower), as in the line bench and the loop bench's code scan, so the string's wiring reaches the plant through that table. Every scan starts with two periods at the start setting. Each setting is read on the one ph0 edge that enters the line two to three periods after its change, which is followed through ph4 to ph8 as the scan procedure does. Its hold is three periods where the next setting only steps the trim, four where the next setting changes band or code, five for a trim point followed by such a change, and two periods longer for the last setting of a scan. At the same edge the bench reads tap8's duty on the pulse that rises a line's delay after it, sense8 against that pulse, and clk_dcc's duty on its last pulse in the period before the window.

A setting is read again in a scan of its own, each after twelve periods at the start setting and read on two edges, where it follows a dead setting (a line that has died can take several periods to carry edges again) or where its ph8 edge arrives after the next change could reach it; the start setting must then read within 10 ps of its first reading. A trim that steps on outward from a dead trim of the same setting is not read again, because the trim points take every trim past a dead one as dead. A swallowed edge marks a setting dead instead of ending the run. The bench prints every dead setting and their count (dead_settings) and every dead trim.

The lock band at a frequency is the first band whose fine 63 reaches the period, once the band below it has been read and is not late (band 15 where no band up to 15 is late). At 400 and 560 MHz the first scan reads the bands about the band that the 500 MHz ladder predicts, and where the readings do not name the lock band the bench reads the missing bands (near_F) before the lock band's scan.

The bench writes line.txt (the settings read at trim 64), trim.txt (the trim points), duty.txt (the 500 MHz trim points as band, trim and duty, for the figures that take the duty by band and trim), blocks.txt, isf.txt, noise.txt, vctrl.txt and interpolator.txt into its run folder and then runs `python3 -m model.run` on them, which prints each 400 and 560 MHz setting it takes from 500 MHz by the rule of the Plant section. `make plant-tables` runs the scans alone at each corner (ZEBEL_MODEL_STAGE=scan: every band at fine 0 and 63 at every frequency at trim 64, then the seven codes of each lock band, with the same holds), copies line.txt to tests/cases/plant_CORNER.txt, and runs the trim bench (benches/plant_trim.tcl) for tests/cases/plant_trim_CORNER.txt. The plant notes (doc/notes/plant.md) describe both tables and their runs. The logic bench reads both.

## Results

The figures are the model's, on block parameters that the bench measures on the schematic (transistors with estimated wire loads, no layout) in the same run. Runs NT, NS and NF are `signoff sim signoff/zebel.toml model --corner CORNER --samples 0` at commit 5571213, the three corners side by side with two ngspice processes each and up to three more processes of other runs on the 8 cores.

| Figure | NT, tt_025C_1v80 | NS, ss_125C_1v71 | NF, ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| dead_settings | 0 | 1 (band 15 at fine 63, 500 MHz); trims 24, 103 and 119 of band 2 at fine 63, 560 MHz | 0 | |
| pd_offset_ps, pd_aperture_ps | 0.55, 0 (below the 0.1 ps step) | 0.55, 0 | 0.55, 0 | |
| vref_error_mv, sense_skew_pct, cmp_offset_pct | −77.6, 0.131, 0.138 | −34.7, −1.049, −1.041 | −103.7, 0.687, 0.694 | |
| reach_max_dt at 400, 500, 560 MHz | 1.034, 1.279, 1.430 | 1.322, 1.636, 1.824 | 0.770, 0.959, 1.071 | |
| lock band and code at 400, 500, 560 MHz (50% input) | 15 at 34, 10 at 52, 8 at 52 | 9 at 48, 4 at 55, 2 at 32 | cal_fail, cal_fail, 14 at 42 | |
| trim at lock, 40, 50, 60% input, 500 MHz | 113, 76, 38 | 119, 76, 31 | cal_fail | |
| lock_time_us | 20 (run length: the five seeds of the 40% input at 400 MHz end in dcc_fail at trim 127) | 20 (the same five cases) | 20 (30 of 45 cases end in cal_fail at 400 and 500 MHz) | at most 8 |
| longest lock of the cases that lock, 400, 500, 560 MHz | 6.58, 4.62, 3.90 µs | 5.62, 3.86, 3.21 µs | none, none, 4.59 µs | |
| false_lock_accepted | 0 of 12 | 0 of 12 | 0 of 12 | 0 |
| settling_time_ns (start, ps a code) | 304 (−49.47 ps, 3.003) | 384 (−50.64 ps, 2.227) | not printed (no band reaches one period) | |
| slew_fast_ps_per_us, slew_locked_ps_per_us | 187.67, 0.04582 | 139.17, 0.03398 | not printed | |
| limit_cycle_period_us, limit_cycle_pp_ps | 131.1, 3.003 | 131.1, 2.227 | not printed | |
| recovery_10ps_us, recovery_20ps_us (fast gear taken, lock held) | 196.6, 196.7 | 196.6, 196.7 | not printed | |
| dj_pp_ps, dj_rms_ps, dj_inband_rms_ps | 3.003, 1.501, 0.654 | 2.227, 1.113, 0.485 | not printed | |
| rj_rms_ps (estimate, interpolator code 56) | 1.504 | 1.576 | 1.485 | at most 4, stretch 2.5 |
| rj at code 52 | 1.484 | 1.573 | 1.467 | |
| rj by source: dcc, split, lead, line, vctrl, tap, mux, pi | 1.291, 0.029, 0.274, 0.361, 0.105, 0.383, 0.281, 0.388 | 1.116, 0.026, 0.286, 0.378, 0.100, 0.626, 0.693, 0.361 | 1.364, 0.025, 0.209, 0.294, 0.068, 0.313, 0.163, 0.294 | |
| vctrl_slope_ps_per_v, pi_gain_a, pi_gain_b | 347.2, 0.475, 0.585 | 274.9, 0.618, 0.362 | 294.8, 0.341, 0.686 | |
| scans, vctrl with detector and comparator, whole bench (CPU s) | 497, 56, 1,178 | 505, 54, 1,165 | 614, 60, 1,762 | |
| bench wall time | 682 s | 689 s | 1,000 s | |

Every corner misses lock_time. At tt_025C_1v80 and ss_125C_1v71 the corrector at 400 MHz cannot carry a 40% input to 50% at ph8 in the lock band, so the lock-band search ends at trim 127 in dcc_fail (the corrector's reach at 400 MHz, DR51 of the design review, and the logic bench's listed misses of the same cases). Every other case locks, within 6.58 µs at tt and 5.62 µs at ss. At ff_n40C_1v89 no band reaches one period at 400 and 500 MHz, so the band search ends in cal_fail there, and 560 MHz locks within 4.59 µs. The detector's aperture reads below the sweep's step, so the five noise seeds give the same runs. No false-lock case locks at any corner.

The jitter estimate meets its limit and its stretch at every corner. The corrector gives most of it (1.12 to 1.36 ps), because its ramp node holds a sensitivity of about 3.8 ps/fC for about 500 ps and the ramp current's flicker noise passes through it unfiltered, against the 1.0 ps that the plan gives the corrector and splitter together. The interpolator's gains at code 52 sum to 1.06, 0.98 and 1.03, which is the accuracy of two kicks each.

The bench of runs NT, NS and NF cost 19.6, 19.4 and 29.4 CPU minutes at tt, ss and ff, against about 8 in the plan. The present bench was run at tt_025C_1v80 (run CT, commit 4596a56) and ff_n40C_1v89 (run CF, commit f86ea9a), each beside the bench of commit 58d91cf (runs CB and FB). Both print the same figures as the runs beside them, which are this table's, and took 886 and 1,297 CPU s against 902 and 1,407 s (model notes, CPU of the decks). The scans take 8% less, and at ff_n40C_1v89 the noise decks 15% less. The scans (about 350 periods a corner) and the kick transients (about 80 edges at T/200) remain most of the cost, and the same bench's CPU moves by half with the machine's load (746 to 1,178 s at tt_025C_1v80). ss_125C_1v71 was not run again.

The planted fault tests/faults/dac_upside_down.patch swaps the string's ends in the DAC's port list, so vctrl falls from 1.25 V at fine 0 to 0.70 V at fine 63. It is a [[fault]] entry of the CI configuration aimed at the DAC bench's dac_monotonic, a short bench that the fault reruns at every corner; a patched copy's DAC bench at tt_025C_1v80 (`signoff sim signoff/zebel.toml dac --corner tt_025C_1v80` at commit 45d441f) printed monotonic = 0 with every code step −8.6 to −8.8 mV.

The tables in tests/cases were written again from the present line by `make plant-tables` (runs PL and PT of the plant notes).

## Tests

`make model-test` runs the model's tests (tests/model, Python) and the tests of the bench's measurements (tests/model/*_test.tcl), and `make unit-test` runs it too. The model's tests check the package reader (every name, sized and hex literals, a missing, commented-out or garbled name, a missing file), the lock cycle count of a known plant against the sequence (225 cycles from release with three bands searched and B = 16, each state's run of cycles), the band search at bands 0, 7 and 15, the worst count within 224 + 9B over ten detector noise seeds and four lock codes in band 15, the start result S and its trials on a known duty curve, the first lock-band trial at S, the trim at lock, dcc_fail at either edge of the lock-band window (and a lock one code inside each), at code 0 and at code 127, the move up one band when the trim leaves the band early (on a plant whose delay moves 2 ps a code and on a trim table), band 15 early and a band invalid after the trim (both cal_fail), an inverted comparator, which must never lock, cal_fail, a fine code that lowers the delay (the string wired upside down), which must never lock, the detector offset moving the lock code by the right sign, the locked gear's code interval, a drift that hops a band with lock held, the hand-over to the fast gear after three accumulators of one sign, a detector stuck on a line that keeps its edges, lost after one band's walk without a reversal, a loss of lock, a loss of lock at each range end, an invalid band after an early one (a line resting low, resting high and frozen, the last ended by the line monitor), the line monitor's fall and rise at 400, 500 and 560 MHz, a gap too short to lower line_ok, a sample without the edges flag (which must fail), a line dead from the start (cal_fail at the end of START), a lock-band trial that kills the line, a line that dies in acquisition from a preset, a line of each dead kind dying while locked (lock gone within 16 cycles, one loss, then cal_fail at the end of START), a line that stops for 18 cycles and locks again after the restart, the lock flag's fall with two and three synchroniser stages, the settling time and dither of a known plant, the slew of each gear from the step and the counts and on the ramps (where a step of twice or half the plant's fails the check), the limit cycle's period from the counts at two depths and as read from a trace, the recovery from a positive and a negative step, a larger step slower than a smaller one, the slowest run over signs and phases in both orders, the step response read from a trace, a missing, zero or garbled count, which must fail, the false-lock cases and a loop whose pattern check is removed (which must accept them), the folded jitter sum against the white-noise formula, a density present only where the impulse sensitivity is zero (nothing) and one that is the same at every forced point (the stationary answer), flicker below the transform's grid step, vctrl's term (a known slope and density, and twice the slope), the cells of vctrl added in amplitude against in power, the worse of codes 56 and 52 in both orders, the tap and multiplexer groups at code 52, dead settings of the line, the readers of every file with missing and garbled input, the printed figures of model.run on a locking plant (the slew, limit cycle and recovery among them, and no bandwidth), on a line short of one period and on a string upside down (each of which must print lock_time_us), and model.settle on a linear band from an early and from a late preset, with a detector offset, at another period, on the sample file and on nine kinds of bad file. The model's tests also check the 400/560 rule on a synthetic table (a shift linear in band between the bands read and held beyond them, a band dead at 500 MHz, a code no scan read, which must stop the model, and a table without 500 MHz or with garbled rows, which must fail), the trim points read between and one step beyond the trims read, dead past a dead trim and stopped further out, with garbled and missing rows failing, the committed tt_025C_1v80 tables cut down to the settings the bench scans against the whole tables (the same outcome, band and lock time in every case, the trim within 2 codes, no false lock), the worst lock case over seeds picked in both orders, a case without lock chosen over any number, every seed run, and the false-lock sum. The bench's tests check the readings of a window on synthetic edges (delay, tap8 and sense8 duty, clk_dcc's duty, swapped tap edges, a reading that the next change reaches, a tap8 pulse that ends after it, a dead window, missing edges and a clk_dcc without pulses, which must fail), the holds and reading windows of a schedule, the scan circuit's controls, vctrl levels and trim schedule, a window whose edges die, the lock band named from fine-63 readings (a band below not yet read, a dead band, no band late, band 15), the bands predicted at 400 and 560 MHz, the start search replayed on a known duty curve at 40, 50 and 60% input, the lock-band trims of two corrector slopes, the start points, the settings of each scan in both stages, the scan deck (the band controls alone, inverted once, the vectors saved and written, the largest step, the plan's windows and end), the settings read again and the check of the start setting, the line and trim rows and their files, the job queue with its follow-on steps and a failed job, the detector's two sweeps, the detector's offset and aperture in both signs, the comparator's threshold and the lock setting. The noise decks' tests (tests/model/model_noise_test.tcl) check the edge chain with the even path, a node's transition, the kicks bunched at the edge, the two transients' schedules, the kick plan of each code, the Gaussian kick of 1 fC and the interpolator's controls at code 52, the free edges of a span, a span's change against a drifting reference, the forced points and their levels, the grouping of the .noise decks, a missing or garbled spectrum (which must fail), the op deck of a noise deck (its first point only, no noise command), the nodesets it gives where it needed gmin stepping (free nodes only, included ahead of the control block) and none where it did not, an empty solution and a deck without a control block (which must fail), and the delay slope at the lock code.
