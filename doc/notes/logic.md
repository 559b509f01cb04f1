# Loop logic and co-simulation notes

A single 112-bit output port of the d_cosim wrapper did not build. The shim that ngspice's vlnggen links reads each port through a 32-bit mask, so wider ports fail to compile and a 64-bit port would come out wrong. The wrapper now carries the outputs as four 28-bit ports of one C type, which Verilator keeps in declared order, and ngspice still lists them as one vector of 112 nodes.

A comment that began with the word Verilator was read as a pragma and stopped the build. The comment was reworded.

vlnggen exits with status 0 when the build fails, so the make rule checks that the library exists.

Icarus rejected a ternary between enum values, so the sequencer uses if and else there. A continuous assignment in the logic testbench that called a function without arguments was never re-evaluated in Icarus, so the plant uses $countones(th) directly.

In the closed-loop bench, the register writes are held for two logic cycles each, because the divider's phase after power-up is not known to the bench. The first version rounded the piecewise-linear times of those writes to four digits, which made some points coincide and ngspice warned of non-increasing time points. Six digits are used now.
