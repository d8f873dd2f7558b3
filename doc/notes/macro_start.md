# Defined start of the macro deck

The macro deck holds every bistable node of the core at a chosen value through the operating point and lets it go when the transient starts. It does this with `.ic` lines, which ngspice enforces in every step of the operating point, including gmin stepping, when the transient is run without `uic`. The nodes and their start values are listed below. VDD is the corner's supply.

| Nodes | Count | Start |
|---|---|---|
| q and qb of every data cell | 256 cells | q = 0, qb = VDD |
| q and qb of every sensor, named through the P1 search of the netlist | 16 sensors | q = VDD, qb = 0 (fresh) |
| sense_t and sense_c of every sense amplifier | 17 columns | VDD |
| hold and hold_b, the output latch of every sense amplifier | 17 columns | hold = 0, hold_b = VDD (DOUT low) |

Until the first clock edge the co-simulated logic holds every output at 0 (see the note on d_cosim and a reset held from time 0). COLLAPSE and RESET are therefore low at time 0, the header is on, VDD_S is at VDD and RST is low, so each sensor keeps whichever state it starts in until the first edge collapses the column. With SAE low the sense nodes follow the precharged bitlines through the isolation devices, so their start value is the one they would take anyway. The HDR_N and DIS loop of the timing block is bistable only while RST is high and COLLAPSE low, and at time 0 RST is low, so it needs no start value. No other block of `spice/` holds state.

## Failure

With no sensor shifted (the CI deck with its `alter` lines removed), the macro deck at sf_cold stopped with "Timestep too small" at 1.775 ns ("trouble with node clk"). With the even rows shifted by 100 mV, as in CI, the same deck ran.

The deck then had `.nodeset` lines on the 256 data cells only (the note on the cold start). At the cold corners the direct Newton iteration of the operating point does not converge, and ngspice falls back to dynamic gmin stepping. ngspice applies a nodeset only in the first iterations of the operating point, and gmin stepping left the nodesets behind. The waves at time 0 of one data cell (column 0, row 0), of the sensors of rows 0 and 1 and of the output latches of columns 0 and 16 show it:

| Corner | Data cell q, qb | Sensor q, qb | Output latch hold, hold_b | VDD_S |
|---|---|---|---|---|
| ss_cold | 0.518, 0.518 V | 0.333, 0.348 V | 1.080, 0 V | 0.952 V |
| sf_cold | 0.569, 0.569 V | 0.326, 0.341 V | 0.608, 0.608 V | 0.911 V |

The data cell started at its metastable point, and so did both sensors, whose crowbar current through the header and the restore resistor also pulled VDD_S down. The data cell and the output latches resolved within the first 3 ns, and at sf_cold with no sensor shifted that resolution stalled the time step. The sensors stayed at their metastable point up to the 4 ns of the cut deck, since nothing disturbs them before the first edge.

Nodesets added on the sensors and on both latches of every sense amplifier let the sf_cold deck without a shift run, but the waves at time 0 were the same as in the table, so that was luck rather than a fix. `.ic` holds the nodes through gmin stepping.

## Cut decks

Each deck is the macro deck of commit be3a5d1 (before the change) or of the change, written by the bench's own deck function and run alone by ngspice with the header and netlist that `signoff sim` writes for the macro bench at that corner (sensor column extracted). The transient is stopped at 4 ns, before the first clock edge. CPU is the ngspice time of one thread.

| Corner | Shift | Start | Result | CPU (s) |
|---|---|---|---|---|
| sf_cold | none | nodesets on the data cells | "Timestep too small" at 1.775 ns | 57 |
| sf_cold | even rows | nodesets on the data cells | 4 ns, cells metastable at 0 ns | 45 |
| ss_cold | none | nodesets on the data cells | 4 ns, cells metastable at 0 ns | 29 |
| sf_cold | none | nodesets on every bistable node | 4 ns, cells metastable at 0 ns | 32 |
| sf_cold | none | `.ic` on every bistable node | 4 ns, every node at its start value | 68 |
| sf_cold | even rows | `.ic` on every bistable node | 4 ns, every node at its start value | 70 |
| ss_cold | none | `.ic` on every bistable node | 4 ns, every node at its start value | 69 |

With `.ic` the operating point still needs gmin stepping, and takes about 63 s of CPU against about 25 s with nodesets. A larger iteration limit for the direct Newton step (`itl1=400`) did not let it converge and doubled that time. The first 4 ns of transient then took 1 s and 62 iterations, against 11 to 12 s and 687 iterations (even rows shifted) while the cells resolved.

## Runs

`make -j4 macro-start` runs the whole macro bench at ss_cold and sf_cold with no sensor shifted and with every sensor shifted by 100 mV. It runs `signoff sim studies/macro_start.toml macro --corner CORNER --at shift_mask=MASK --samples 0 -j 1` for each, and `python3 -m midlife.macro_start build/macro_start` writes the table to `build/macro_start/table.md`. The target fails when a run fails or reports a bit or spare error. `studies/macro_start.toml` includes the project's configuration, so the runs simulate the extracted sensor column, and CI does not run it.

The mask is the set of rows whose P1 is shifted, bit k for row k, as a whole number. It reaches the bench as `SIGNOFF_SHIFT_MASK`. Without it the bench shifts the even rows (21845), as in CI. Note that signoff also writes `--at` values into the deck header as `.param` lines, so a value must be a number.

## Results

One run of `make -j4 macro-start` at commit e250530, with a clean tree, on the extracted sensor column. The other blocks are schematics. CPU is the ngspice time of one thread, with the four runs and other simulations sharing 8 cores, and the target took 29 minutes of wall time.

| Corner | Shifted | bit_errors | data_errors | poll_errors | spare_errors | poll_cycles | read_power_mw | buffer_power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | no sensor | 0 | 0 | 0 | 0 | 19 | 0.1651 | 0.0067 | 1567 |
| ss_cold | every sensor | 0 | 0 | 0 | 0 | 19 | 0.1651 | 0.0067 | 1562 |
| sf_cold | no sensor | 0 | 0 | 0 | 0 | 19 | 0.1691 | 0.0070 | 1625 |
| sf_cold | every sensor | 0 | 0 | 0 | 0 | 19 | 0.1691 | 0.0070 | 1642 |

Every run finished, and TRIP read exactly 0x0000 (no sensor shifted) or 0xFFFF (every sensor shifted) after the poll that follows reset and after the final poll. Every sensor was written with both values and read back on SOUT, and the final poll cleared the 8 rows whose sensors held the opposite of TRIP, the most that a checkerboard can leave when every row has the same TRIP bit. Read power and clock to DOUT (6.227 ns at ss_cold, 5.902 ns at sf_cold) equal those of the CI run of commit 89f8c15 at the same corners, and RST fell 1.987 and 1.298 ns before VDD_S rose, against 1.988 and 1.298 ns in that run. The CPU times lie below or at the low end of the 1614 to 2158 s that the macro bench took over the corners in that run, which still had the nodesets and no spare checks.

## The CI pattern at every corner

The macro bench with its default pattern (the even rows shifted, TRIP 0x5555), as CI runs it, was run once at each corner with `signoff sim signoff/midlife_sram.toml macro --corner CORNER --samples 0 -j 1` at commit 7d1db9d. The runs at tt, ss_cold, sf_cold and ff_hot shared the machine as above, and fs_hot ran after them. The final poll had to change the sensors of all 16 rows.

| Corner | bit_errors | spare_errors | poll_cycles | read_power_mw | buffer_power_mw | clk_to_dout_ns | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 19 | 0.2109 | 0.0087 | 5.734 | 1582 |
| ss_cold | 0 | 0 | 19 | 0.1651 | 0.0067 | 6.228 | 1536 |
| ff_hot | 0 | 0 | 19 | 0.2771 | 0.0141 | 5.520 | 1587 |
| sf_cold | 0 | 0 | 19 | 0.1691 | 0.0070 | 5.902 | 1541 |
| fs_hot | 0 | 0 | 19 | 0.1722 | 0.0073 | 5.928 | 1294 |

Every run met function, poll_cycles and spare_write. The read power at tt is 0.2109 mW, against 0.2112 mW in the CI run of commit 89f8c15. The logic's buffers draw 0.0087 mW over the same reads at tt, about 4% of the core's read power.

## Rerun after the early reset release and the hold header

The timing block now releases RST at the falling edge after the poll edge and turns on a hold header at the first rising edge after the restore, through a kit flop that the deck also starts with `.ic` (Q high, as in normal operation). `make -j4 macro-start` was run again at commit 58705cf with a clean tree, on the extracted sensor column, with four other simulations sharing the 8 cores.

| Corner | Shifted | bit_errors | data_errors | poll_errors | spare_errors | poll_cycles | read_power_mw | buffer_power_mw | clk_to_dout_ns | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | no sensor | 0 | 0 | 0 | 0 | 19 | 0.1735 | 0.0068 | 6.225 | 1817 |
| ss_cold | every sensor | 0 | 0 | 0 | 0 | 19 | 0.1735 | 0.0068 | 6.226 | 1882 |
| sf_cold | no sensor | 0 | 0 | 0 | 0 | 19 | 0.1778 | 0.0070 | 5.905 | 1598 |
| sf_cold | every sensor | 0 | 0 | 0 | 0 | 19 | 0.1778 | 0.0070 | 5.905 | 1636 |

Every run finished with an exact TRIP and no bit or spare error. The read power rose by about 8 uW at both corners, from the reset window's delay chain and the hold flop, which the clock now toggles every cycle.
