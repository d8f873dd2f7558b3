# Sensor loads and the n-well edge

The n-well strip of the sensor column was sized from the widest load. P1 (0.53/0.5 um) grew from a fixed inner edge towards its own riser, so its outer channel edge sat at the minimum enclosure of 0.31 um from the strip's edge, and P2 (0.30/0.5 um) sat 0.54 um in on both sides. The kit's PSP models have no well-proximity or diffusion-stress parameters, and the extraction gives W, L, AD, AS, PD and PS only. A threshold offset between P1 and P2 from the nearer well edge would therefore move every sensor's trip in silicon, since the trip follows the P1-to-P2 threshold difference almost one for one, and it would show in no figure of the project.

## Fix

Both loads are now centred on the column's centre line, and the strip is as wide as the wider load plus 1 um on each side (`LOAD_WELL` in `layout/sensor_column.py`). Each load has equal distances to the strip's two edges. The nearest well edge is 1.000 um from every channel edge of P1 and 1.115 um from every channel edge of P2, measured on the flattened GDS. The remaining 0.115 um comes from the different widths, which are the design. A notched strip that gave both loads exactly 1 um would put the two pull-downs, and the two access devices, at distances that differ by the same amount, and the trip follows the pull-down difference as well, so the straight strip was kept. Along the strip the nearest well end is 1.66 um from row 15's P2 (the strip's end) and more than 3 um from row 0's P1 (where the strip joins the wider well of the foot).

Both loads come from the same PCell with one finger and L = 0.5 um, so their diffusion ends are the same and no dummy gate is needed. Within a cell each load has the other load's gate 1.48 um away along its length and the next cell's load 2.49 um away on the other side. Row 0's P1 and row 15's P2 have no poly within 2.49 um on their outer side.

The risers that join each node to the other row's gate moved from 0.50 to 0.55 um off the centre line to keep the Metal1 space to P1's wider drain strip. The cell's pitch (4.97 um) and the column's width (set by the foot) did not change, and the area is still 1374.1 um².

## Checks

| Check | Before | After |
|---|---|---|
| signoff drc and lvs (sensor_column) | pass | pass |
| kit KLayout LVS (`make kit-lvs`) | pass (commit cb1a115) | pass |
| q and qb wiring, row 1 (fF), `make node-balance` | 1.864 and 1.848 | 2.064 and 2.037 |
| worst q-to-qb wiring difference (fF) | 0.016 | 0.027 |
| trip shift at tt (mV) | 52.5 | 52.5 |
| sensor reset residue at tt (mV) | 6.792 | 6.66 |
| q and qb capacitance with devices at tt (fF) | 11.96 and 12.10 | 12.15 and 12.28 |
| sensor read SNM at tt (mV) | 169.90 | 169.90 |

The "before" simulation figures are those of the CI run of commit cb1a115, and the wiring figures before come from the drawing of commit 12ca4d8, extracted and read by `make node-balance`. The "after" figures at tt come from `signoff sim signoff/midlife_sram.toml sensor_trip --corner tt` and `sensor_snm` on the drawing of this change. The wiring difference grew because P1's wider source strip now lies closer to the VDD and VDD_S lines, and it stays well under the 0.2 fF that `make node-balance` allows. The figures at every corner are in the README's results, from the CI run that includes this change.

## First failure at ss_cold

With the centred loads the sensor_trip and data_headroom testbenches first stopped at ss_cold with "Transient op failed, timestep too small" in their trip bisection (CI run of commit b3aa7e5), and sensor_trip did the same at ss_cold_high in `make crossings` (commit 76c293a). The cause was the bisection deck, whose sensor latches had no start value (the note on the start of the trip bisection). With every sensor started fresh by `.ic`, `signoff sim signoff/midlife_sram.toml sensor_trip data_headroom --corner ss_cold` on the centred drawing with the extracted precharge ran without error: trip shift 46.5 mV (46.5 mV before), reset residue 8.234 mV (8.372 mV before), trip sigma 7.73 mV over 200 samples, and the data cell's aged read SNM 210.68 mV.
