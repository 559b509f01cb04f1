# Tap multiplexers and phase interpolator

## Design

Each tap multiplexer (zebel_tap_mux) is a two-level transmission-gate tree followed by two inverters. s0 picks one input of each pair and s1 picks the pair, so every input passes through exactly two gates of the same size and one buffer, and the only difference between paths is which static select drives a gate. The select complements are made inside the block. The output inverter drives the eight unit inputs of one interpolator bank.

The interpolator (zebel_pi) has two banks of eight equal units whose outputs are shorted on the summing node. A unit is a stacked inverter. Its input devices are short and sit at the rails, and its enable devices sit on the summing node, so a disabled unit does not couple its input onto that node. The enable devices also set the unit current. The nfet is 2.7 um long and the pfet 0.6 um, which balances the pull-down against the pull-up while the early and late banks fight during the 250 ps between their edges. Weights are thermometer coded, so eight units are always on and the slope after both edges is the same for every code. The summing node carries no added capacitor. Its 20 to 80% rise is about 550 ps at the typical corner, more than twice the tap spacing. A small inverter follows the summing node to keep the crowbar current of the slow edge low, and a second inverter drives clk_pi.

| Block | MOSFETs | Wire loads |
|---|---|---|
| zebel_tap_mux | 20 | 5 |
| zebel_pi | 100 | 4 |

## Testbenches

benches/tap_mux.sp drives one multiplexer from ph1, ph3, ph5 and ph7 through kit inverters (sky130_fd_sc_hd__inv_1, standing in for the auxiliary tap outputs), loads it with bank a of zebel_pi, and steps the select through 0 to 3. It prints the spread of the input-to-output delay over the four paths, for rising and falling edges, as path_mismatch_ps.

benches/pi.tcl writes and runs one transient of the two multiplexers and the interpolator with a 50 fF load. Eight pulse sources at exactly T/8 spacing drive kit inverters (sky130_fd_sc_hd__inv_1), which feed the multiplexer inputs. The code runs from 0 to 63 in one transient, three periods per code. Every select and weight comes from benches/lib/pi_code.tcl through a kit inverter. Weights change just after a ph1 rising edge, and selects change half a period later, so a select only moves once its bank's weight is already zero. The clk_pi rising edge is measured against the ph1 rising edge in the last period of each code. benches/lib/pi_dnl.tcl turns the 64 edges into steps modulo T, the wrap from 63 to 0 included, and gives DNL as step/LSB - 1 with LSB = T/64. Both benches use a largest time step of T/200, because at T/50 the interpolated crossings moved by up to 3 ps.

## Results

Schematic, 500 MHz, figures as printed by the benches.

| Corner | monotonic | dnl_max_lsb | Step range (ps) | power_mw | path_mismatch_ps | Mux delay (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0.085 | 30.1 to 33.9 | 0.29 | 1.65 | 277 |
| ss_125C_1v71 | 1 | 0.229 | 28.3 to 38.4 | 0.24 | 2.56 | 380 |
| ff_n40C_1v89 | 1 | 0.245 | 23.6 to 38.8 | 0.33 | 1.30 | 206 |

The power covers both multiplexers and the interpolator. Within each group of eight codes the first step is the largest and the steps then shrink, the same way in every group. At the slow and fast corners this gives up to 7.6 ps of error, close to the 8 ps allowed for interpolation.

## Failures met

With the nfet enable device at 1 um the steps in one group fell from 45 to 20 ps. The late bank's pull-down was much stronger than the early bank's pull-up and held the summing node back. A 2.5 to 2.7 um nfet fixed this at the typical corner.

Enable devices of equal length on both sides (1.2 to 1.5 um) tracked better over temperature, but the summing node no longer swung fully within half a period at the typical and slow corners, and the output lost edges or went non-monotonic.

A long-channel first buffer stage, meant to track the units' switching threshold, made the tilt worse and shrank the span at the slow corner to 224 ps. The short stage was kept.

An 8 fF MIM capacitor on the summing node helped a little at the fast corner (0.21 LSB), but at the slow corner the node did not settle and DNL reached 0.34 LSB. It was removed.

The first exploratory runs used a largest step of T/50. They showed a 4.4 ps multiplexer mismatch that was 1.6 ps with finer steps, and they understated the slow-corner tilt. Both benches now use T/200.

Absolute edge times echoed from ngspice carry six significant digits, which rounded the steps to 1 ps late in the sweep. The bench now has ngspice subtract the ph1 edge before printing.

Two periods a code instead of three would cut the pi bench's transient by a third. In a copy of the bench run outside signoff at tt_025C_1v80, with the header and netlist of run pi_base_tt (commit 58d91cf), dnl_max_lsb rose from 0.0848 to 0.1232 and the steps spread over 29.6 to 35.1 ps against 30.1 to 33.9 ps, because the summing node has not settled one period after a code change. The bench keeps three periods a code.
