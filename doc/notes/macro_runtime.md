# Macro bench over its CPU budget

The first macro deck ran gear integration at a relative tolerance of 1e-4 with a 50 ps step cap, the settings that cured "timestep too small" in the block benches. At tt it had not finished after 30 minutes of one thread, and signoff stopped it at the bench's time-out. A profile of the running ngspice put about 70% of the time in the PSP model's evaluation, so the cost is the number of Newton iterations times about 3,000 kit transistors, and a faster matrix solver cannot help (KLU ran at the same speed).

Copies of the deck cut to the first 30 to 120 ns were timed to find the cost per cycle:

| Integration | reltol | step cap | time points in 30 ns | CPU for 30 ns |
|---|---|---|---|---|
| gear | 1e-4 | 50 ps | 1050 | 78 s |
| gear | 1e-3 | none | 3050 | 139 s |
| gear | 1e-3 | 100 ps | 506 | 44 s |
| gear | 1e-3 | 200 ps | 373 | 37 s |
| trapezoidal | 1e-3 | 100 ps | 456 | 45 s |

Without a step cap the step control rejects steps after each long quiet stretch and ends up with more points than with one. Over cycles with accesses, trapezoidal integration at reltol 2e-3 with a 200 ps cap took about 165 time points and 14 s of CPU a cycle (a run of 120 ns against one of 60 ns), and at reltol 1e-3 about 16 s. The macro bench uses trapezoidal integration at 2e-3 with the 200 ps cap. The digital function and the supply charge over a read window need no tighter tolerance.

The whole bench writes and reads 64 words, waits out the power-up poll and polls once more, 105 cycles in all. In the CI run of commit 00c5aef, with 8 simulations sharing 8 cores, it took 1611 to 1892 s of CPU per corner, over the 15 minutes that the architecture's CPU budget allows, so the budget stays in the pending list. The cold corners had first needed far longer, for the reason in the note on the cold start.

## With the drawn data path extracted

With every drawn block simulated as its extracted netlist (the data cell, the precharge, the write driver, the sense amplifier and the sensor column), the macro bench took 2074 to 2345 s of CPU per corner in the CI run of commit a740438, against 1497 to 1887 s with schematic blocks in the CI run of commit cb1a115, about 30% more. The device count did not change, and the extraction adds the wiring capacitance of every node. Where the extra time goes was not profiled. At ss_cold alone, run by `signoff sim` on a machine with other runs, the bench took 2307 s.

The whole CI run took 59 minutes 21 seconds on 8 cores and 23,035 s of CPU, of which the macro bench took 11,020 s and the 200 samples of sensor_trip about 6,200 s. That is inside the 70 minutes of wall time set for the drawn data path and over its 300 minutes of CPU. Nothing was dropped and no tolerance was eased to shorten it, because the figures of both benches are judged rows. The run time of the macro deck was last tuned with schematic blocks (the tables above), and no new tuning was tried on the extracted netlists, so the CPU limit stays in the pending list.
