# Standby leakage at ff_hot

The leakage bench holds the data array and the sensor column in standby: every wordline low from a kit buffer, the bitlines held at VDD by the column precharge, the sensor column idle with VDD_S restored through its header, and a checkerboard in every cell. The current is averaged over 50 to 100 ns of a transient. At ff_hot the total misses the specification's stretch limit of 1 uA.

| Supply | tt (uA) | ff_hot (uA) |
|---|---|---|
| data array, 256 cells | 0.004 | 0.661 |
| bitlines, through the 17 precharge circuits | 0.003 | 0.416 |
| sensor column, 16 cells with header, discharge and VDD_S capacitor | 0.041 | 1.479 |
| leakage_ua | 0.048 | 2.555 |

The figures come from `signoff sim signoff/midlife_sram.toml leakage --corner C --samples 0` at tt and ff_hot. The current did not change between the two halves of the averaging window.

## Cause

The sensor column carries 58% of the leakage at ff_hot, about 92 nA per cell. Runs on copies of the ff_hot netlist showed that the column without its 16 cells draws 8 nA, that the discharge device adds 7 nA and that the 32 reset devices add 18 nA, so nearly all of it flows in the cell cores. A one-off run of single devices at ff_hot gave the cause:

| Device at ff_hot | Current |
|---|---|
| sg13_lv_nmos 3.0/1.0, off, VDS 1.32 V | 75 nA |
| sg13_lv_nmos 3.0/0.5, off, VDS 1.32 V | 87 nA |
| sg13_lv_nmos 3.0/0.13, off, VDS 1.32 V | 14 nA |
| sg13_lv_nmos 3.0/1.0, on, gate current at 1.32 V | 15 nA |

The kit's long-channel lv NMOS leaks about five times more than a minimum-length one of the same width, so the off pull-down of each sensor (3.0/1.0) and the gate current of its on pull-down account for the 92 nA. The data array and its bitlines alone draw 1.08 uA, so the stretch limit cannot be met by a change to the sensor column alone.

## With the present sensor cell

The table and the device currents above were taken with the first sensor pull-downs of 3.0/1.0 um. They are now 6.0/0.5 um (see the note on the sensor read SNM at the hot corners), twice as wide at half the length, and in the single-device runs above a 3.0/0.5 device leaked a little more than a 3.0/1.0 one. In the CI run of commit 00c5aef the leakage bench gave 4.92 uA at ff_hot: 0.66 uA in the data array, 0.42 uA through the bitlines and 3.85 uA in the sensor column. No run splits the new column's share by device.

## What would help

None of the following has been tried. Narrower sensor pull-downs at a short length would cut the sensor share, but the pull-down gate area sets the reset residue and the NMOS mismatch. Letting the bitlines float in standby (precharge off) would remove most of the bitline share. The data cell is at the kit cell's sizes, and no change to it was tried.
