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

Each variant of the macro deck was run by `signoff sim signoff/midlife_sram.toml macro --corner C` on the extracted blocks, with two to five runs sharing the 8 cores, or in a CI run, as the Run column says. The CPU time is what the bench prints as ngspice's.

| macro deck | corner | run | ngspice CPU | rst_to_restore | clk_to_dout | dout_hold | read_power | buffer_power |
|---|---|---|---|---|---|---|---|---|
| Sparse, trtol 1 | tt | CI run of commit a740438 | 2151 s | 4.153 ns | 5.808 ns | 5.708 ns | 0.3072 mW | 0.0087 mW |
| KLU, trtol 1 | tt | signoff sim, commit bbc8469 with KLU | 1414 s | 4.153 ns | 5.808 ns | 5.708 ns | 0.3072 mW | 0.0087 mW |
| KLU, xtrtol 7 | tt | signoff sim, commit bbc8469 with KLU and xtrtol 7 | 1047 s | 4.204 ns | 5.836 ns | 5.709 ns | 0.3082 mW | 0.0096 mW |
| KLU, xtrtol 7 | tt | CI run of commit b511e13 | 934 s | 4.204 ns | 5.836 ns | 5.709 ns | 0.3082 mW | 0.0096 mW |
| KLU, noopiter, trtol 1 | tt | CI run of commit 65da3dc | 1494 s | 4.153 ns | 5.808 ns | 5.708 ns | 0.3072 mW | 0.0087 mW |
| Sparse, trtol 1 | ss_cold | CI run of commit a740438 | 2345 s | 4.668 ns | 6.424 ns | 6.259 ns | 0.2424 mW | 0.0068 mW |
| KLU, noopiter, trtol 1 | ss_cold | signoff sim, commit b511e13 with noopiter and trtol 1 | 1390 s | 4.668 ns | 6.420 ns | 6.262 ns | 0.2424 mW | 0.0068 mW |
| KLU, noopiter, xtrtol 3 | ss_cold | signoff sim, commit b511e13 with noopiter and xtrtol 3 | 1081 s | 4.801 ns | 6.434 ns | 6.275 ns | 0.2430 mW | 0.0067 mW |
| KLU, xtrtol 7 | ss_cold | CI run of commit b511e13 | 913 s | 4.853 ns | 6.521 ns | 6.261 ns | 0.2442 mW | 0.0065 mW |
| KLU, noopiter, trtol 1 | ss_cold | CI run of commit 65da3dc | 1457 s | 4.668 ns | 6.420 ns | 6.262 ns | 0.2424 mW | 0.0068 mW |
| Sparse, trtol 1 | fs_hot | CI run of commit a740438 | not kept | 3.369 ns | 6.038 ns | 5.909 ns | 0.2505 mW | 0.0072 mW |
| KLU, noopiter, trtol 1 | fs_hot | signoff sim, commit b511e13 with noopiter and trtol 1 | 1288 s | 3.369 ns | 6.038 ns | 5.909 ns | 0.2505 mW | 0.0072 mW |
| KLU, noopiter, xtrtol 3 | fs_hot | signoff sim, commit b511e13 with noopiter and xtrtol 3 | 1017 s | 3.399 ns | 6.061 ns | 5.904 ns | 0.2513 mW | 0.0070 mW |
| KLU, xtrtol 7 | fs_hot | CI run of commit b511e13 | 873 s | 3.567 ns | 6.114 ns | 5.895 ns | 0.2522 mW | 0.0074 mW |
| KLU, noopiter, trtol 1 | fs_hot | CI run of commit 65da3dc | 1348 s | 3.369 ns | 6.038 ns | 5.909 ns | 0.2505 mW | 0.0072 mW |
| Sparse, trtol 1 | ff_hot | CI run of commit a740438 | within 2074 to 2345 s | 3.516 ns | 5.569 ns | 5.491 ns | 0.3986 mW | 0.0140 mW |
| KLU, noopiter, xtrtol 7 | ff_hot | signoff sim, commit b511e13 with noopiter | 901 s | 3.484 ns | 5.627 ns | 5.481 ns | 0.4080 mW | 0.0148 mW |
| KLU, noopiter, trtol 1 | ff_hot | CI run of commit 65da3dc | 1497 s | 3.516 ns | 5.569 ns | 5.491 ns | 0.3986 mW | 0.0140 mW |

Every error count stayed 0 and the poll took 19 cycles in every run. The CI run of commit a740438 gave 2074 to 2345 s per corner; the time of each corner but tt and ss_cold was not kept. The macro deck now runs KLU with noopiter at trtol 1: in the CI run of commit 65da3dc it took 1348 to 1497 s per corner, with the figures of the Sparse deck at every corner but ss_cold, where clock to DOUT and DOUT hold moved by 4 and 3 ps.

KLU in place of Sparse moved no printed figure by more than 4 ps or its last digit and took 59% (ss_cold) and 66% (tt) of the CPU time in the signoff sim runs, and 62% (ss_cold) and 69% (tt) in the CI run of commit 65da3dc against that of commit a740438. Why KLU ran no faster on the cut schematic decks of the first table was not looked into. A copy of the ff_hot deck of the CI run of commit b511e13, cut to 2 ns, took 15 s of CPU with KLU and 62 s with Sparse.

Under KLU the macro bench failed at ff_hot in the CI run of commit b511e13, on a singular-matrix warning from the operating point's failed direct iteration; the deck now sets noopiter (the note on the macro bench failing at ff_hot under KLU).

ngspice cuts trtol, the factor on the truncation-error estimate that sets the time step, from its default 7 to 1 for the whole circuit when it holds XSPICE A devices, as the macro deck's logic does; `set xtrtol` sets it back. At 7 the bench took a quarter to a third less CPU time, but the timing figures moved by up to 0.2 ns (rst_to_restore at fs_hot) and clock to DOUT by up to 97 ps at ss_cold. At 3 they still moved by up to 133 ps. The macro deck keeps trtol at 1 and runs KLU with noopiter, so its figures are those of the Sparse deck.

The power-up bench also holds the logic, and its rows are counts. With xtrtol 7 it took 149 s of CPU at tt (signoff sim, commit bbc8469 with xtrtol 7) against 320 to 357 s per corner in the CI run of commit a740438 and 167 to 183 s per corner in the CI run of commit b511e13, with the same counts (0 errors, 19 busy cycles), so it runs at xtrtol 7. It now runs KLU with noopiter (below).

KLU alone failed in the sensor_trip and first_read benches (signoff sim at tt, commit bbc8469). Both printed "Warning: singular matrix" (at the timing block's collapse_n, at a decoder transistor's internal node), so 190 of 200 trip samples, the sensor_trip run at tt and the first_read run at tt failed. The trip samples that finished gave the same trips as with Sparse. With noopiter, as in the macro deck, the warnings are gone, and the trip bisection, the first_read bench and the power-up bench now run KLU with noopiter. The model and data_headroom benches build the trip bisection's circuit, so they run it too. Copies of the decks from the second CI run of commit 8536f6e, each run beside its Sparse copy with eight runs sharing the 8 cores and nothing else running, gave the same trips and printed figures, and power-up waveforms within 7.3 mV of each other on the same time points (CPU time of the ngspice run):

| Deck | Sparse | KLU, noopiter |
|---|---|---|
| first_read at tt, its two transient decks | 313 s | 198 s |
| four trip samples at tt, mean | 33.2 s | 24.1 s |
| power-up at tt | 267 s | 232 s |
| column at tt, sample 1 | 25.8 s | 21.2 s |
| column at ss_cold | 22.5 s | 20.2 s |

The column deck stays on Sparse, because KLU cannot factor the stand-ins of its tests (the note on the column deck's tests under KLU). 200 trip samples at tt on KLU (`signoff sim ... sensor_trip --corner tt --samples 200 -j 8`, commit e112e5b) gave a trip sigma of 7.815177 mV and the fractions 0.0015625, 0.3871875 and 0.99375, as on Sparse. The CI run of commit e112e5b printed the worst figure of every row as the README gives it from the CI run of commit 65da3dc, and the same figures at every corner for sensor_trip and first_read and the same counts for the power-up bench. The other benches' figures at each corner were not compared.

The 200 mismatch samples of sensor_trip printed the reset residue, a row judged at the corners only, and so ran their first bisection step at the fine step that the residue needs. They now run all seven steps at the 100 ps cap, and only the corners print the residue. Over 200 samples at tt (`signoff sim ... sensor_trip --corner tt --samples 200 -j 7`, commit bbc8469 with the change) the trip sigma was 7.8152 mV, as before, the fractions tripped at 30, 50 and 70 mV were 0.0016, 0.3872 and 0.9938, and a sample took about 26 s of wall time on 7 busy cores against about 29 s before.

The CI run of commit b511e13, with the macro deck at KLU and xtrtol 7, took 31 minutes 52 seconds and 11,907 s of CPU, and failed at ff_hot as above. Of the drop from 24,052 s in the CI run of commit a5ee6b2, about 6,500 s came from the macro bench and 800 s from the power-up bench; the rest, about 4,800 s, came from the other benches, whose run folders print no CPU time, and where it came from was not measured.

## CPU time of the whole CI job

CI runs on a machine with 8 cores, but a later one may have 2 for the same 120 minutes, so the job must stay within 200 minutes (12,000 s) of CPU. It does not. Three CI runs were timed with `/usr/bin/time -v .ci/run` on fresh clones with an empty HOME, on the same 8-core machine on one day:

| CI run | wall time | CPU, user and system | macro bench, one corner |
|---|---|---|---|
| commit 8536f6e, first | 55 min 38 s | 20,922 s | not kept |
| commit 8536f6e, second | 47 min 37 s | 17,779 s | 1511 to 1692 s |
| commit e112e5b | 51 min 45 s | 20,556 s | 1992 to 2135 s |

The macro deck is the same in all three and in the CI run of commit 65da3dc (1348 to 1497 s a corner, 15,245 s for the job), so the machine's speed moved the CPU time of one deck by up to 58% within a day. A difference of 10 or 20% between two CI runs says nothing about the benches.

In the second run of commit 8536f6e and in that of commit e112e5b, the CPU time of every process was sampled every 0.5 s and summed by run folder. The sums fall 310 and 333 s short of the job's CPU time, and they caught 199 and 195 of the 200 trip samples' ngspice runs, so they are lower bounds:

| Bench | commit 8536f6e, second run | commit e112e5b |
|---|---|---|
| macro, five corners | 8134 s | 10,501 s |
| sensor_trip, five corners and 200 samples | 4872 s | 5095 s |
| first_read | 1327 s | 964 s |
| power-up | 953 s | 1123 s |
| column, five corners and 30 samples | 634 s | 842 s |
| model, and the p1_width fault that reruns it | 594 s | 591 s |
| sense_amp_offset, sense amplifier configuration | 257 s | 268 s |
| data_headroom | 209 s | 213 s |
| flow | 179 s | 219 s |

Against the macro bench, which did not change and ran 29% slower in the later run, KLU with noopiter took about 44% off first_read, 19% off sensor_trip and 9% off the power-up bench, about 1,600 s at the speed of the earlier run. The macro bench and the 200 trip samples alone took 12,780 s and 15,294 s in the two runs, over the 12,000 s before any other bench runs.

A profile of the tt macro deck cut to 150 ns (`perf record`) put 53% of the time in the PSP model's evaluation and 11% in the maths library that it calls, and 33% in ngspice itself. Cut to 60 ns, the deck took 916 time points, 159 of them rejected, and 3,584 Newton iterations, about 3.9 a point, in 80 s; its operating point took a further 40 s of gmin stepping. With itl4 raised from 10 to 40 the counts were the same, so the rejected points come from the truncation-error check and not from Newton failures. No setting that leaves the tolerances and trtol as they are was found to shorten the macro deck further.
