# Tap multiplexers and phase interpolator

## Design

Each tap multiplexer (zebel_tap_mux) is a two-level transmission-gate tree followed by two inverters. s0 picks one input of each pair and s1 picks the pair, so every input passes through exactly two gates of the same size and one buffer, and the only difference between paths is which static select drives a gate. The select complements are made inside the block. The output inverter drives the eight unit inputs of one interpolator bank.

The interpolator (zebel_pi) has two banks of eight equal units whose outputs are shorted on the summing node. A unit is a stacked inverter. Its input devices are short and sit at the rails, and its enable devices sit on the summing node, so a disabled unit does not couple its input onto that node. The enable devices also set the unit current. The nfet is 0.42/2.7 um and the pfet 0.55/0.6 um, and with the summing node at mid-supply their currents are equal at tt and 25 °C (18.0 and 17.8 uA a unit, run PU). The long nfet's current falls with temperature and the pfet's does not. The pull-up is therefore 0.70 to 0.74 of the pull-down at −40 °C and 1.44 to 1.55 times it at 125 °C (run PU at ss and ff). The widths put 25 °C at the middle of that spread, so the summing node swings fully at both ends. Weights are thermometer coded, so eight units are always on and the slope after both edges is the same for every code. The summing node carries no added capacitor. Its 20 to 80% rise is about 550 ps at the typical corner, more than twice the tap spacing. A small inverter follows the summing node to keep the crowbar current of the slow edge low, and a second inverter drives clk_pi.

| Block | MOSFETs | Wire loads |
|---|---|---|
| zebel_tap_mux | 20 | 5 |
| zebel_pi | 100 | 4 |

## Testbenches

benches/tap_mux.sp drives one multiplexer from ph1, ph3, ph5 and ph7 through kit inverters (sky130_fd_sc_hd__inv_1, standing in for the auxiliary tap outputs), loads it with bank a of zebel_pi, and steps the select through 0 to 3. It prints the spread of the input-to-output delay over the four paths, for rising and falling edges, as path_mismatch_ps.

benches/pi.tcl writes and runs one transient of the two multiplexers and the interpolator with a 50 fF load, with one of two drives:

- kit (bench pi, in CI at the three corners at 500 MHz): eight pulse sources at exactly T/8 spacing drive kit inverters (sky130_fd_sc_hd__inv_1), which feed the multiplexer inputs. The code runs from 0 to 63, three periods a code.
- taps (bench pi_taps, in the crossings configuration at every corner and crossing at 400, 500 and 560 MHz): the multiplexer inputs come from the aux_mux outputs of eight zebel_tap_buffer instances, as zebel_line gives them to zebel_top. Each buffer is fed a 50% phase with 60 ps edges, carries 30 fF on its tap and one kit inverter on each other auxiliary output, and has a supply of its own, so power_mw stays that of the multiplexers and the interpolator. The code runs from 0 to 63 and back to 0, four periods a code, so the wrap is read as a real change of code.

Every select and weight comes from benches/lib/pi_code.tcl through a kit inverter, as zebel_top's inverters take them. Weights change just after a ph1 rising edge, and selects change half a period later, so a select only moves once its bank's weight is already zero.

In the last period of each code the bench reads the first clk_pi rise and fall after the ph1 rising edge. An edge is missing when it comes later than 1.05 T or is not found (`pi_read_edges`). A pulse skipped in a code whose edge falls within 0.05 T after ph1 is not seen, because the next pulse then lands inside that allowance. The bench always prints edge_windows_missing. If any code window misses an edge it prints monotonic = 0 and no DNL. Otherwise benches/lib/pi_dnl.tcl turns the edges into steps modulo T, the wrap from 63 to 0 included, and gives DNL as step/LSB - 1 with LSB = T/64, for the rising edge (the rows) and the falling edge (dnl_fall_max_lsb, printed only). The tap_mux, pi and pi_taps benches use a largest time step of T/200, because at T/50 the interpolated crossings moved by up to 3 ps.

## Results

The figures are from the schematic, as the benches printed them in run PV (table of runs below). DNL is the rising edge's, which the rows judge, with the falling edge's in brackets.

Kit drive, 500 MHz:

| Corner | monotonic | dnl_max_lsb | Step range (ps) | power_mw |
|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0.085 (0.197) | 30.2 to 33.9 | 0.29 |
| ss_125C_1v71 | 1 | 0.328 (0.421) | 25.6 to 41.5 | 0.25 |
| ff_n40C_1v89 | 1 | 0.232 (0.122) | 24.0 to 38.5 | 0.34 |
| ss −40 °C 1.71 V | 1 | 0.063 (0.206) | 30.0 to 33.2 | 0.25 |
| ff 125 °C 1.71 V | 1 | 0.139 (0.216) | 29.4 to 35.6 | 0.27 |
| tt, passives low or high | 1 | 0.085 (0.197) | 30.2 to 33.9 | 0.29 |

Tap multiplexer bench, 500 MHz, from the clean-clone CI run C34 of commit 89edbe1:

| Corner | path_mismatch_ps | delay_max_ps |
|---|---|---|
| tt_025C_1v80 | 1.65 | 277 |
| ss_125C_1v71 | 2.56 | 380 |
| ff_n40C_1v89 | 1.30 | 206 |

Tap-buffer drive, dnl_max_lsb at 400, 500 and 560 MHz, every code window with both edges and every sweep monotonic:

| Corner | 400 MHz | 500 MHz | 560 MHz |
|---|---|---|---|
| tt_025C_1v80 | 0.155 (0.104) | 0.085 (0.187) | 0.068 (0.215) |
| ss_125C_1v71 | 0.160 (0.317) | 0.229 (0.363) | 0.301 (0.405) |
| ff_n40C_1v89 | 0.334 (0.308) | 0.235 (0.123) | 0.183 (0.118) |
| ss −40 °C 1.71 V | 0.114 (0.137) | 0.075 (0.194) | 0.190 (0.201) |
| ff 125 °C 1.71 V | 0.167 (0.204) | 0.126 (0.210) | 0.133 (0.247) |
| tt, passives low or high | 0.155 (0.104) | 0.085 (0.187) | 0.068 (0.215) |

The power covers both multiplexers and the interpolator (0.21 to 0.37 mW with the tap-buffer drive). Within each group of eight codes the first step is the largest and the steps then shrink, the same way in every group. The worst rising-edge DNL, 0.334 LSB at ff_n40C_1v89 and 400 MHz, is a 52.1 ps step against the 39.1 ps LSB, where the summing node is fastest against the widest tap spacing. At 500 MHz the largest step error is 10.3 ps (kit drive, ss_125C_1v71), over the 8 ps that the DNL budget of the ZEBEL architecture (Budgets at 500 MHz) gives to interpolation, while the row's 0.5 LSB holds. The passives do not reach these blocks, so the two tt crossings read as tt_025C_1v80. A bench that also read each edge's interval from the same edge one period earlier (commit 68c836b) printed the ss −40 °C 1.71 V figures of both drives unchanged (run PV2), but in the clean-clone CI run C34b it read code window 48 of the kit drive at ss_125C_1v71 as a skipped pulse. That window's falling edge lay 3 ps after the ph1 reference in one period and 16 ps before it in the next, so the interval spanned two periods with no pulse missing. The bench went back to the reading of commit 89edbe1.

## Failures met

With the nfet enable device at 1 um the steps in one group fell from 45 to 20 ps. The late bank's pull-down was much stronger than the early bank's pull-up and held the summing node back. A 2.5 to 2.7 um nfet fixed this at the typical corner.

Enable devices of equal length on both sides (1.2 to 1.5 um) tracked better over temperature, but the summing node no longer swung fully within half a period at the typical and slow corners, and the output lost edges or went non-monotonic.

A long-channel first buffer stage, meant to track the units' switching threshold, made the tilt worse and shrank the span at the slow corner to 224 ps. The short stage was kept.

An 8 fF MIM capacitor on the summing node helped a little at the fast corner (0.21 LSB), but at the slow corner the node did not settle and DNL reached 0.34 LSB. It was removed.

The first exploratory runs used a largest step of T/50. They showed a 4.4 ps multiplexer mismatch that was 1.6 ps with finer steps, and they understated the slow-corner tilt. Both benches now use T/200.

Absolute edge times echoed from ngspice carry six significant digits, which rounded the steps to 1 ps late in the sweep. The bench now has ngspice subtract the ph1 edge before printing.

Two periods a code instead of three would cut the pi bench's transient by a third. In a copy of the bench run outside signoff at tt_025C_1v80, with the header and netlist of run pi_base_tt (commit 58d91cf), dnl_max_lsb rose from 0.0848 to 0.1232 and the steps spread over 29.6 to 35.1 ps against 30.1 to 33.9 ps, because the summing node has not settled one period after a code change. The bench keeps three periods a code.

At ss −40 °C 1.71 V the interpolator lost clk_pi when the multiplexers were driven from the tap buffers, as in zebel_top. Run PF found no edge at any code at 560 MHz and 32 of the 65 code windows without an edge at 500 MHz, while 400 MHz still met the rows (DNL 0.129 LSB, 0.229 on the falling edge). With the pfet enable device at 0.42/0.6 um the pull-up was 0.59 of the pull-down there, against 0.86 at 25 °C (run PU), because the long nfet gains about 70% from 125 to −40 °C while the pfet loses a little. From the tap buffers the multiplexer outputs are high 45% of the period. At code 11 and 500 MHz the summing node therefore rose only from 0.03 to 1.27 V in the 55% left to it, and clk_pi's pulse never reached mid-supply (run PT). The kit drive gives 40% and still toggled, which is why the pi bench passed, and the crossings had run that bench alone and at 500 MHz alone.

The fix widens the pfet enable device to 0.55 um, which makes the two currents equal at 25 °C. Two other pull-ups were tried in run PT. A 0.64 um pfet gave 0.09 LSB at ss −40 °C and 560 MHz but 0.35 LSB (0.78 on the falling edge) at ss_125C_1v71 and 560 MHz. A long lvt pfet (0.84/2.0 um), whose current follows the nfet's over temperature more closely, lost every edge at ss_125C_1v71 and 560 MHz and 15 windows at ff 125 °C 1.71 V and 500 MHz. The 0.55 um pfet meets both rows with the tap-buffer drive at every corner and crossing at 400, 500 and 560 MHz (run PV). The kit drive's DNL at ss_125C_1v71 rose from 0.229 LSB (run C22 of the README) to 0.328 LSB.

| Run | What it is |
|---|---|
| PU | DC operating points of one unit with its summing node held at mid-supply, a deck outside the project's benches on the kit's models at each corner's process, temperature and supply, schematic sizes |
| PT | the tap-buffer drive in a copy of the bench run outside signoff on the netlists of commit 3a746b1, the pull-up alone changed, schematic; its ngspice set-up placed every edge about 12 ps from signoff's, so its figures were compared with each other only |
| PF | `signoff sim offline/zebel_offline.toml pi_taps --corner ss_n40C_1v71` with the bench of commit 89edbe1 on the interpolator before the fix (commit 3a746b1), schematic; the bench of commit 68c836b gave the same figures |
| PV | `signoff sim offline/zebel_offline.toml pi` and `pi_taps` at each corner and crossing, commit da1370a, schematic |
| PV2 | run PV's benches at ss_n40C_1v71 with the bench of commit 68c836b, schematic |
