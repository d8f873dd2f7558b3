# Restore-slew sweep

The trip shift is decided while VDD_S rises, so it moves with the restore edge (see the note on the trip shift moving with the restore edge). The edge is set by the header PMOS (xhdr, 2.0/0.13 um, two fingers), the p-poly restore resistor (xres, rppd 0.5 x 4 um, about 2.2 kOhm) and the load on VDD_S. The sweep runs the sensor_trip bench with the restore time halved and doubled at ss_cold and ff_hot, and shows how far the trip moves.

## How the edge is scaled

The sweep bench (`studies/restore_sweep.py`, bench restore_sweep of `studies/restore_sweep.toml`) copies the netlist that signoff hands it and scales the series resistance of the restore path by a factor k. The resistor's length is multiplied by k and the header's width is divided by k. No capacitance on VDD_S or on the sensor nodes is changed, apart from the header's own junction and gate. The resistor is found by its nets (one end on vdd_s, the other on the drain of a PMOS gated by hdr_n) and the header as every such PMOS, so the bench works on an extracted column, where devices are renumbered but nets keep their names. It stops unless it finds exactly one resistor, placed directly in the sensor column.

The bench first measures the 50% restore time with k = 1, with the same poll transient as sensor_trip. It then searches k with the secant method, at most 6 steps, until the restore time is within 2% of the factor asked for. With that k it runs the unchanged sensor_trip bench on the scaled copy and prints all of its figures, together with path_scale, resistor_length_um and header_width_um. The search polls with fresh P1s, while sensor_trip takes restore_half_ns from its first bisection step at 64 mV, so the two differ by up to 3%. The table uses the figure of sensor_trip.

```
make -j3 restore-sweep
```

The target runs `signoff sim studies/restore_sweep.toml restore_sweep --corner CORNER --at restore_factor=F --samples 0 -j 1` for F = 0.5, 1 and 2 at ss_cold and ff_hot, and `python3 -m midlife.restore build/restore_sweep` writes the table to `build/restore_sweep/table.md`. `studies/restore_sweep.toml` includes the project's configuration and lies outside `signoff/`, so CI does not run it, and the sweep simulates the extracted column once the column has its layout key.

## Results

One run of `make -j3 restore-sweep` at commit 765ff7a, with a clean tree, on the extracted sensor column (3.0/1.0 um pull-downs, 0.50/0.50 um access devices, hold header), with the timing block that releases RST at the falling edge after the poll edge and turns on the hold header at edge 2. The timing block and precharge of the bench are schematics. The first run, at commit a949411 before that change, gave the same trip shifts, restore times within 2% and reset residues within 0.7 mV.

| Corner | Edge | Path resistance | restore_half_ns | Restore time against x1 | trip_shift_mv | Trip against x1 (mV) | reset_residual_mv | Netlist |
|---|---|---|---|---|---|---|---|---|
| ss_cold | x0.5 | x0.351 | 0.608 | 0.503 | 56.5 | +10.0 | 8.392 | extracted: sensor_column; schematic: precharge, timing |
| ss_cold | x1 | x1.000 | 1.208 | 1.000 | 46.5 | +0.0 | 8.372 | extracted: sensor_column; schematic: precharge, timing |
| ss_cold | x2 | x2.906 | 2.413 | 1.998 | 36.5 | -10.0 | 8.364 | extracted: sensor_column; schematic: precharge, timing |
| ff_hot | x0.5 | x0.393 | 0.428 | 0.494 | 83.5 | +20.0 | 2.393 | extracted: sensor_column; schematic: precharge, timing |
| ff_hot | x1 | x1.000 | 0.867 | 1.000 | 63.5 | +0.0 | 2.337 | extracted: sensor_column; schematic: precharge, timing |
| ff_hot | x2 | x2.317 | 1.711 | 1.973 | 49.5 | -14.0 | 2.307 | extracted: sensor_column; schematic: precharge, timing |

In the first run the scaled paths were a resistor of 1.41 um with header fingers of 2.84 um (ss_cold, x0.5), 11.61 um and 0.34 um (ss_cold, x2), 1.58 um and 2.53 um (ff_hot, x0.5), and 9.25 um and 0.43 um (ff_hot, x2). The drawn header extracts as two fingers of 1 um, and each finger is scaled.

The trip moves by 10 mV for each halving or doubling of the restore time at ss_cold, and by 14 to 20 mV at ff_hot. A faster edge raises the trip. At ff_hot an edge twice as fast puts the trip at 83.5 mV, above the 75 mV of the specification's trip_shift row. An edge twice as slow leaves it at 36.5 mV (ss_cold) and 49.5 mV (ff_hot), inside the row. The reset residue does not move with the edge, because it is taken when the restore starts.

An earlier run at commit f04038a, on the schematic of the first sensor cell (6.0/0.5 um pull-downs), gave 9 mV per halving or doubling at ss_cold and 12 to 16 mV at ff_hot.

## Against the budget

The architecture budgets the trip change over the corner spread of the restore slew at under 10 mV. No run varies the edge by that spread alone. On the extracted column the 50% restore time ranges from 0.867 ns (ff_hot) to 1.208 ns (ss_cold) over the locked corners (the x1 runs above), a ratio of 1.39, or 0.47 of a doubling. At the sweep's 10 to 20 mV per doubling that is 5 to 9 mV of trip change, under the budget but with little room. This is an estimate from two corners, assuming that the trip moves with the logarithm of the restore time, as the three points at each corner do.

## The header sets most of the restore time at ss_cold

A first version of the sweep scaled the resistor alone and could not halve the restore time at either corner. One-off runs of the sweep's restore-time transient at ss_cold, on copies of the schematic netlist with the header and resistor edited by hand, with a script that was not kept (design files as at commit f04038a), gave:

| Header width (um) | Resistor length | restore_half_ns |
|---|---|---|
| 2.0 | x1 | 1.178 |
| 2.0 | x0.5 | 1.022 |
| 2.0 | x0.25 | 0.965 |
| 2.0 | x0.02 | 0.923 |
| 4.0 | x1 | 0.862 |
| 4.0 | x0.5 | 0.632 |
| 4.0 | x0.02 | 0.497 |
| 8.0 | x1 | 0.753 |
| 8.0 | x0.02 | 0.296 |

With the drawn header, shorting the resistor gains only 0.26 ns of the 1.18 ns, while doubling the header width gains 0.32 ns. At ss_cold the header does not act as a switch small against the resistor, and the restore edge at that corner follows the header's drive current. In the same runs VDD_S took 6.1 to 8.4 ns from 10% to 90% of VDD, far longer than the resistor and 250 fF account for, so VDD_S probably carries the sensor nodes, charging through P1 and P2, as load while the header is still in saturation. The spread of the restore time over the corners still lies within the 25% of its typical value that the architecture asks for (+22% at ss_cold in run W). The drawn column keeps the header at 2.0/0.13 um. On the extracted column the restore time still lies within 25% of its typical value at every locked corner (0.976 ns at tt, -12% at ff_hot and +22% at ss_cold), which is what the architecture asks of the edge, and every trip row is met. Widening the header would move the trip at every corner for no row that is missed.
