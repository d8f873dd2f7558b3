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

One run of `make -j3 restore-sweep` at commit f04038a, with a clean tree, on the schematic. The six runs took 1.3 minutes on 3 cores.

| Corner | Edge | Path resistance | restore_half_ns | Restore time against x1 | trip_shift_mv | Trip against x1 (mV) | reset_residual_mv |
|---|---|---|---|---|---|---|---|
| ss_cold | x0.5 | x0.461 | 0.589 | 0.501 | 57.5 | +9.0 | 7.155 |
| ss_cold | x1 | x1.000 | 1.176 | 1.000 | 48.5 | +0.0 | 7.142 |
| ss_cold | x2 | x2.055 | 2.350 | 1.998 | 39.5 | -9.0 | 7.138 |
| ff_hot | x0.5 | x0.476 | 0.430 | 0.504 | 77.5 | +16.0 | 2.176 |
| ff_hot | x1 | x1.000 | 0.853 | 1.000 | 61.5 | +0.0 | 2.221 |
| ff_hot | x2 | x2.000 | 1.697 | 1.989 | 49.5 | -12.0 | 2.251 |

The scaled paths were a resistor of 1.84 um and a header of 4.34 um (ss_cold, x0.5), 8.22 um and 0.97 um (ss_cold, x2), 1.91 um and 4.20 um (ff_hot, x0.5), and 8.00 um and 1.00 um (ff_hot, x2). The x1 runs repeat the trip and reset figures of the CI run of commit 00c5aef at both corners.

The trip moves by 9 mV for each halving or doubling of the restore time at ss_cold, and by 12 to 16 mV at ff_hot. A faster edge raises the trip. At ff_hot an edge twice as fast puts the trip at 77.5 mV, above the 75 mV of the specification's trip_shift row. An edge twice as slow leaves it at 39.5 mV (ss_cold) and 49.5 mV (ff_hot), inside the row. The reset residue does not move with the edge, because it is taken when the restore starts.

## Against the budget

The architecture budgets the trip change over the corner spread of the restore slew at under 10 mV. No run varies the edge by that spread alone. In run W of the README the 50% restore time ranges from 0.853 ns (ff_hot) to 1.176 ns (ss_cold), a ratio of 1.38, or 0.46 of a doubling. At the sweep's 9 to 16 mV per doubling that is 4 to 7 mV of trip change, under the budget. This is an estimate from two corners, assuming that the trip moves with the logarithm of the restore time, as the three points at each corner do.

The budget leaves little room for an extracted column whose edge moves further. Wiring capacitance on VDD_S and the sensor nodes slows the edge and lowers the trip. A restore time about 1.8 times the schematic's at ff_hot (12 mV per doubling of a slower edge), or 2.2 times at ss_cold, would move the trip by the whole 10 mV.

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

With the drawn header, shorting the resistor gains only 0.26 ns of the 1.18 ns, while doubling the header width gains 0.32 ns. At ss_cold the header does not act as a switch small against the resistor, and the restore edge at that corner follows the header's drive current. In the same runs VDD_S took 6.1 to 8.4 ns from 10% to 90% of VDD, far longer than the resistor and 250 fF account for, so VDD_S probably carries the sensor nodes, charging through P1 and P2, as load while the header is still in saturation. The spread of the restore time over the corners still lies within the 25% of its typical value that the architecture asks for (+22% at ss_cold in run W). Whether the header should be widened so that the resistor sets the edge is left to the design of the drawn column, because a change moves the trip at every corner and every trip row must then be run again.
