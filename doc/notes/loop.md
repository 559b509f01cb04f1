# Closed-loop bench notes

The closed loop first ran on behavioural stand-ins of every block (benches/behavioural), with the logic in Verilator, before the transistor blocks existed. It locked at tt_025C_1v80 from a 44 ps start, 464 ns after acquisition began, which matches the cycle count of the logic (doc/plots/lock_behavioural.png).

The first transistor version of the bench searched the bands and the fine code with alterparam inside ngspice's control language. Every point restarted the transient from a new operating point, which costs about 25 s for the whole top level, so the search alone would have taken half an hour. The search now runs on the line with its corrector, splitter and bias in two transients whose band bits and vctrl step through a schedule, with vctrl for each code taken from a DC sweep of the bias, string and follower. Vectors that the control language creates after a run belong to that run's plot and vanish at the next run, which broke the first search loop; the schedule needs no such state.

Each point of the schedule is measured from the ph0 edges through ph4 to ph8, taking the next edge each time, because pairing ph8 with the nearest ph0 edge fails once the line is more than half a period off. The last window of a schedule first had no ph8 edge, because the transient ended less than one line delay after it. Two periods are now added at the end.

The band scan and the code scan disagree by up to about 30 ps at the same band and code (band 9, fine 63: +52 ps in the band scan, +18 ps in the code scan, tt_025C_1v80), which points to slow settling of the switched loads after a band change. The bench uses the band scan only to choose the band and takes the lock code and the preset from the code scan, where the band is held.

With the logic in d_cosim, the operating point first failed to converge, because every output of the logic was unknown at time zero and the bridges drove all logic inputs of the top level to mid-supply. Unknown outputs now take their reset values, and the operating point converges by gmin stepping.

At 1,871 MOSFETs the closed loop runs at about 2.8 CPU seconds per simulated ns here, so 1.1 us takes about 52 CPU minutes after 12 minutes of search. The first dry run of CI gave the loop bench 60 minutes and it was stopped before the closed loop ended. The limit is now 120 minutes.
