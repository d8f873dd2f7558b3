# Macro bench over its CPU budget

The first macro deck ran gear integration at a relative tolerance of 1e-4 with a 50 ps step cap, the settings that cured "timestep too small" in the block benches. At tt it had not finished after 30 minutes of one thread, and signoff stopped it at the bench's time-out. A profile of the running ngspice put about 70% of the time in the PSP model's evaluation, so the cost is the number of Newton iterations times about 3,000 kit transistors, and KLU ran at the same speed as Sparse on the cut decks of the table below. On the whole extracted deck it does not (the last section).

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

## Run-time tuning on the extracted netlists

Each change was run by `signoff sim signoff/midlife_sram.toml BENCH --corner tt` on the extracted blocks at commit bbc8469 with the change applied, with other runs sharing the 8 cores. The CPU time is what the bench prints as ngspice's.

| macro bench at tt | ngspice CPU | read_power | buffer_power | rst_to_restore | clk_to_dout | dout_hold |
|---|---|---|---|---|---|---|
| Sparse, trtol 1 (CI run of commit a740438) | 2151 s | 0.3072 mW | 0.0087 mW | 4.153 ns | 5.808 ns | 5.708 ns |
| KLU, trtol 1 | 1414 s | 0.3072 mW | 0.0087 mW | 4.153 ns | 5.808 ns | 5.708 ns |
| KLU, xtrtol 7 | 1047 s | 0.3082 mW | 0.0096 mW | 4.204 ns | 5.836 ns | 5.709 ns |

Every error count stayed 0 and the poll took 19 cycles in all three. KLU alone changes no printed figure. The macro deck holds about 3,000 kit transistors and every node of the drawn blocks' wiring, and most of its steps re-factor the matrix, which KLU does faster than Sparse on a matrix of this size; the cut schematic decks above were too small to show it.

ngspice cuts trtol, the factor on the truncation-error estimate that sets the time step, from its default 7 to 1 for the whole circuit when it holds XSPICE A devices, as the macro deck's logic does. `set xtrtol=7` keeps the default that every bench without the logic runs at. It cut another quarter of the CPU time. The timing figures moved by 1 to 51 ps, each to the slower side, the read power by 0.3% and the buffer power, a row with no limit, from 0.0087 to 0.0096 mW. The macro deck now runs KLU with xtrtol 7.

The power-up bench also holds the logic. With xtrtol 7 it took 149 s of CPU at tt against 320 to 357 s per corner in the CI run of commit a740438, with the same figures (0 errors, 19 busy cycles); it runs Sparse. KLU in the power-up bench gave the same figures in 339 s of wall time against 353 s, too little to keep.

KLU was tried in the sensor_trip and first_read benches and dropped. Both print "Warning: singular matrix" (at the timing block's collapse_n, at a decoder transistor's internal node) during the operating point's gmin stepping under KLU, and the benches' runner takes a singular matrix as a failed run, so 190 of 200 trip samples, the sensor_trip run at tt and the first_read run at tt failed. The trip samples that finished gave the same trips as with Sparse.

The 200 mismatch samples of sensor_trip printed the reset residue, a row judged at the corners only, and so ran their first bisection step at the fine step that the residue needs. They now run all seven steps at the 100 ps cap, and only the corners print the residue. Over 200 samples at tt (`signoff sim ... sensor_trip --corner tt --samples 200 -j 7`) the trip sigma was 7.8152 mV, as before, the fractions tripped at 30, 50 and 70 mV were 0.0016, 0.3872 and 0.9938, and a sample took about 26 s of wall time on 7 busy cores against about 29 s before.
