# First poll read before the column had settled

The poll reads row 0 at edge 2, with WL0 rising about 1.3 ns after the edge. In the first design the reset line RST was released with COLLAPSE at edge 1, and since RST falls slowly on purpose (2 ns at tt, about 5 ns at fs_hot, to keep the reset residue down), the restore header turned on only 4.3 ns (tt) to 6 ns (fs_hot) after edge 1. VDD_S then rose through its 2.2 kOhm restore resistor while all 16 cells resolved at once and drew crowbar current through it, so VDD_S hung near 0.8 V at fs_hot when row 0 was read, and the winning node of a tripped sensor had reached only about 0.4 V. A read SNM taken at the VDD_S that the read really finds was below the 60 mV limit at fs_hot, while the sensor_snm testbench judges a settled cell at VDD_S = VDD and the sensor_trip testbench keeps every wordline low.

## Testbench

The first_read testbench (`benches/first_read.py`) runs the poll path of the core as it is connected there: the timing block, the row decoder, the sensor slice with its periphery, the output buffer, row 0 of the data array with its precharge, and kit gate loads of the data columns on the other wordlines, SAE and WDEN. The logic's outputs are sources with the co-simulation harness's timing (20 ps plus 0.663 ns after the clock, 100 ps ramps) through the harness's kit buffers. The row address changes from 15 to 0 at edge 2, as after the last read of the macro testbench. It prints VDD_S, q and qb of row 0 when WL0 crosses VDD/2, for row 0 fresh and with P1 shifted by 100 mV, the read SNM of a sensor with VDD_S held at the lowest level found during the read (worst of both states at 0 and 75 mV), the trip of row 0 by bisection with its read and in the same poll without it (1 mV steps, all 16 cells bisected together), and the reads whose SOUT differs from the state the cell settles in.

## Fix

Two changes in the timing block and one device in the sensor column:

- RST follows RESET only while CLK is high from about 2 ns after its rising edge. RST therefore rises 2 ns after the poll edge, falls at the falling edge that follows it, and has reached ground before edge 1, where the header now turns on as soon as COLLAPSE falls. The 2 ns wait keeps RST low at edge 1, where RESET is still high for the logic's 1.0 ns settling budget. The restore starts 1.6 to 2.4 ns after edge 1 instead of 4.3 to 6 ns.
- A hold header (8/0.13 um PMOS from VDD to VDD_S) turns on at the first rising edge after the restore, through a kit flop that COLLAPSE clears. In the first bench with the early release, a strong header switched on 3 ns after the restore start moved the trip by up to 5 mV (fs_hot), 4 ns after it by at most 1 mV, and 5 ns after it by nothing at any corner. Edge 2 comes about 8 ns after the restore start. The header sense that lets the discharge device on now waits for both header gates.

The first version of the delay chain named its second stage clk_d2, a node that the sense-enable chain already drives. The two inverters fought, the chain's output followed the inverted clock, and RST pulsed high for 1 ns at edge 1 instead of edge 0. The stages now have names of their own (late1_n to clk_late).

## Results

Each row is one `signoff sim signoff/midlife_sram.toml first_read --corner CORNER --samples 0 -j 1` on the extracted sensor column. Before is the same testbench on a copy of commit be3a5d1 with its hold header lines removed, outside the project. After is commit ff37034, whose circuit is that of commit ba360e8.

| Corner | Design | VDD_S at the read (mV) | Tripped row 0: q, qb (mV) | Read SNM at that VDD_S (mV) | Trip with read / without (mV) |
|---|---|---|---|---|---|
| tt | before | 994.5 | 34.2, 836.0 | 103.35 | 52.5 / 52.5 |
| ss_cold | before | 836.0 | 30.9, 593.8 | 128.08 | 46.5 / 46.5 |
| ff_hot | before | 1110.6 | 46.7, 974.4 | 71.36 | 63.5 / 63.5 |
| sf_cold | before | 918.7 | 22.8, 822.2 | 170.41 | 41.5 / 41.5 |
| fs_hot | before | 790.7 | 54.5, 407.2 | 38.94 | 58.5 / 58.5 |
| tt | after | 1188.3 | 28.2, 1115.9 | 166.61 | 52.5 / 52.5 |
| ss_cold | after | 1062.8 | 15.6, 942.4 | 232.28 | 46.5 / 46.5 |
| ff_hot | after | 1311.2 | 40.7, 1251.8 | 99.53 | 63.5 / 63.5 |
| sf_cold | after | 1072.1 | 18.3, 1026.8 | 226.37 | 41.5 / 41.5 |
| fs_hot | after | 1054.9 | 36.9, 823.0 | 85.24 | 58.5 / 58.5 |

The read did not move the trip by a bisection step at any corner in either design, and every read gave the bit that the cell settled in. The fault was the read margin: at fs_hot the cell was read at 38.94 mV of read SNM, below the 60 mV limit. The nominal trip of the sensor_trip testbench is unchanged by the fix at every corner (52.5, 46.5, 63.5, 41.5 and 58.5 mV), and the largest reset residue fell from 8.628 to 8.372 mV (ss_cold).

The first version of the testbench started its sensors, data cells, hold flop and output latch with `.nodeset`. Its operating point falls back to gmin stepping at every corner (the logs of the CI run of commit cb1a115 show it), which drops nodesets, as the note on the defined start of the macro deck found for the macro deck. The testbench now starts them with `.ic` through the same functions as the macro deck (`midlife/start.py`). Run alone at sf_cold, the read deck gave the same STATE records and trip with both, and took 142 s of CPU with `.ic` against 136 s with nodesets. All five corners gave the figures of the table above to 0.1 mV (`signoff sim` of the working tree after commit 6f60106).

The project's own rows first_read_snm (at least 60 mV), first_read_trip_move (at most one bisection step, 1 mV) and first_read_errors (none) keep the figures at every corner.
