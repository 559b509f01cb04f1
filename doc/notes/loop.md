# Closed-loop bench notes

The closed loop first ran on behavioural stand-ins of every block (benches/behavioural), with the logic in Verilator, before the transistor blocks existed. It locked at tt_025C_1v80 from a 44 ps start, 464 ns after acquisition began, which matches the cycle count of the logic (doc/plots/lock_behavioural.png).

The first transistor version of the bench searched the bands and the fine code with alterparam inside ngspice's control language. Every point restarted the transient from a new operating point, which costs about 25 s for the whole top level, so the search alone would have taken half an hour. The search now runs on the line with its corrector, splitter and bias in two transients whose band bits and vctrl step through a schedule, with vctrl for each code taken from a DC sweep of the bias, string and follower. Vectors that the control language creates after a run belong to that run's plot and vanish at the next run, which broke the first search loop; the schedule needs no such state.

Each point of the schedule is measured from the ph0 edges through ph4 to ph8, taking the next edge each time, because pairing ph8 with the nearest ph0 edge fails once the line is more than half a period off. The last window of a schedule first had no ph8 edge, because the transient ended less than one line delay after it. Two periods are now added at the end.

The band scan and the code scan disagree by up to about 30 ps at the same band and code (band 9, fine 63: +52 ps in the band scan, +18 ps in the code scan, tt_025C_1v80), which points to slow settling of the switched loads after a band change. The bench uses the band scan only to choose the band and takes the lock code and the preset from the code scan, where the band is held.

With the logic in d_cosim, the operating point first failed to converge, because every output of the logic was unknown at time zero and the bridges drove all logic inputs of the top level to mid-supply. Unknown outputs now take their reset values, and the operating point converges by gmin stepping.

At 1,871 MOSFETs with the logic in d_cosim the closed loop runs at about 7.4 CPU seconds per simulated ns: a rerun of the dry run's deck at tt_025C_1v80 reached 454 ns in 56 CPU minutes. A short test of the top level with a behavioural line and no logic ran at about 1.6 CPU seconds per ns, and the behavioural loop ran about six times slower with the logic than its line scans without it, so the co-simulation adds much of the cost. The 1.1 us run therefore needs over two hours, far beyond the 30 minutes a corner that CI allows, and the loop bench is stopped by its 40-minute limit. The two-run form of the closed loop (settling on a behavioural line and divider fitted at the corner, and ten reference cycles on transistors) is the next step.
