# DRC and LVS findings of the first sensor column drawing

The first drawings of the sensor column, up to commit ad05df6, were checked with `signoff run signoff/sensor_column.toml --only drc,lvs`. Each finding below needed a change of the layout script.

| Check | Finding | Cause | Fix |
|---|---|---|---|
| LVS | port vdd also reached the periphery devices, but only through the n-well | the Metal1 bar on the sources of the VDD_S capacitors had no via to the vdd lines | Via1 from the bar to both vdd lines |
| LVS | one more PMOS in the layout, its gate on a net of its own | the gate bar of the right VDD_S capacitor stopped short of its finger contacts | the bar runs from the VDD_S line to the far finger on each side |
| LVS | the header drain and one resistor head on nets of their own | the resistor was placed from the wrong head | the resistor is placed from the head that meets the header drain |
| DRC | Cnt.f, Gat.d at the capacitor gates | the poly bar joining the fingers started at the active edge, over the middle diffusion | the bar starts beyond the poly end cap |
| DRC | pSD.b between the two capacitors | their pSD came within 0.12 um | one pSD over both |
| DRC | NW.d at the discharge device | placed within 0.31 um of the n-well | placed below the well with a margin |
| DRC | Sal.d at the resistor | its salicide block came within 0.2 um of the header gate bar | the resistor sits lower |
| DRC | M1.b at the discharge sources and the reset source | Metal1 pads and wires of one net left notches under 0.18 um | source wires start at the active edge, and the reset source wire is as wide as the device's pad |
| DRC | M3.b at the joins of the reset and VSS lines | the Metal3 via pads stood across the two straps | the pads lie along the straps |
| DRC | M2.c1 at the top VDD via | the vdd lines ended at the via centre | the column lines run 0.5 um past the top rail |

The kit's PMOS cell with W = 0.53 um has a Metal1 strip of 0.085 um2 on each diffusion, under the 0.09 um2 of M1.d. The drain and source straps of the layout cover it, so the rule holds on the drawn column.
