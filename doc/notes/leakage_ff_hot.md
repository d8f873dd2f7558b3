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

## Pull-downs of 6.0/0.5 um

The table and the device currents above were taken with the first sensor pull-downs of 3.0/1.0 um. They were then redrawn as 6.0/0.5 um (see the note on the sensor read SNM at the hot corners), twice as wide at half the length, and in the single-device runs above a 3.0/0.5 device leaked a little more than a 3.0/1.0 one. In the CI run of commit 00c5aef the leakage bench gave 4.92 uA at ff_hot: 0.66 uA in the data array, 0.42 uA through the bitlines and 3.85 uA in the sensor column. No run split that column's share by device.

## Pull-downs of 3.0/1.0 um with longer access devices

The sensor cell was then tried once with pull-downs of 3.0/1.0 um, which keep the gate area of 3 um2 at twice the length, and with access devices lengthened from 0.50/0.26 to 0.50/0.50 um to hold the cell ratio for the read SNM at 105 C. P1, P2 and the reset devices kept their sizes, because the trip shift at tt stayed near 50 mV without a retune of P1.

| Device | 6.0/0.5 cell (um) | Cell tried (um) |
|---|---|---|
| P1 | 0.53/0.5 | 0.53/0.5 |
| P2 | 0.30/0.5 | 0.30/0.5 |
| pull-downs xn1, xn2 | 6.0/0.5 | 3.0/1.0 |
| access devices xa1, xa2 | 0.50/0.26 | 0.50/0.50 |
| reset devices | 0.15/0.13 | 0.15/0.13 |

The cell tried kept every sensor row at every corner on the schematic:

| Row | Limit | 6.0/0.5 cell, CI run of commit 00c5aef | Cell tried |
|---|---|---|---|
| sensor_read_snm | at least 60 mV | 101.3 mV at fs_hot | 88.3 mV at fs_hot |
| trip_shift_tt | 40 to 60 mV | 53.5 mV | 49.5 mV |
| trip_shift | 30 to 75 mV | 43.5 to 61.5 mV | 39.5 (sf_cold) to 61.5 mV (ff_hot) |
| sensor_reset | at most 10 mV | 7.14 mV at ss_cold | 8.90 mV at ss_cold |
| trip_sigma | at most 25 mV | 6.93 mV | 6.65 mV |
| spare_write | 0 bits | 0 at every corner | 0 at every corner |
| powerup_state | 0 errors | 0 at every corner | 0 at every corner |
| leakage (stretch) | at most 1 uA | 4.92 uA at ff_hot | 2.64 uA at ff_hot |

The figures of the cell tried at each corner:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read SNM of a sensor, worst lobe (mV) | 165.6 | 236.2 | 95.6 | 226.3 | 88.3 |
| trip shift (mV) | 49.5 | 44.5 | 61.5 | 39.5 | 56.5 |
| sensor node voltage at restore start (mV) | 7.45 | 8.90 | 1.99 | 8.60 | 2.88 |
| q node capacitance (fF) | 11.48 | 11.34 | 12.67 | 11.35 | 12.09 |
| qb node capacitance (fF) | 11.68 | 11.53 | 12.85 | 11.56 | 12.27 |
| spare-cell bit errors | 0 | 0 | 0 | 0 | 0 |
| power-up errors | 0 | 0 | 0 | 0 | 0 |

The worst read SNM lobe is the q0 state at 0 mV shift at every corner. With 200 mismatch samples at tt the trip sigma is 6.65 mV, and the tripped fractions at 30, 50 and 70 mV are 0.0047, 0.503 and 0.997. The reset residue of those samples lies between 7.64 and 8.75 mV.

The leakage bench gives 2.64 uA at ff_hot: 1.48 uA in the sensor column, 0.66 uA in the data array and 0.50 uA through the bitlines. At tt it gives 0.049 uA. The sensor column is back at the 1.48 uA of the first cut. The bitline share rose by 0.09 uA because the kit's lv NMOS leaks more at L=0.5 than at L=0.26 (mos_ff_hot nmos VGS=0: 18.0 nA/um against 11.3 nA/um), so the 16 off access devices of the sensor column pass more current from the precharged bitlines into the low nodes.

The write of a 0 against a fresh P1 at sf_cold was shown by the spare-cell bench of these runs, which wrote a 1 through the macro's pins into the two fresh sensors of rows 1 and 3. The macro bench now makes that check in every fresh sensor (row spare_write). The 3 sigma weak access device of the design review was checked once in a one-off deck that is not kept in the project: one sensor column with its periphery at sf_cold, row 0 written with WDEN for 3 ns, and the DELVTO of xa1 raised by 3 sigma, with the sensor cells of commits aa37337 and b163264. q fell through VDD/2 484 ps after the wordline with the cell tried (3 sigma is 23 mV at 0.50/0.50 um) and 464 ps after it with the 6.0/0.5 cell (32 mV at 0.50/0.26 um). In both, BLB was at 11 mV or less 1.5 ns into the write. The longer pull-down lets qb rise more easily, which makes up for the weaker access device.

The macro bench, which is not one of the sensor rows, was also run at commit b163264 at every corner. It gave 0 bit errors and a poll of 19 cycles at each corner, and read power of 0.209 mW at tt (0.164, 0.277, 0.168 and 0.171 mW at ss_cold, ff_hot, sf_cold and fs_hot).

These figures come from `signoff sim signoff/midlife_sram.toml BENCH --corner CORNER --samples 0 -j 1` on the schematic. The sensor_snm, sensor_trip and leakage runs were made at commit b163264. The sensor_spare and powerup runs, and the 200-sample run `signoff sim signoff/midlife_sram.toml sensor_trip --corner tt --samples 200 -j 3`, were made on a copy of commit aa37337 whose sensor cell carried the device lines of commit b163264. The sensor_snm, sensor_trip and leakage figures of that copy equal those of commit b163264. The spare-cell runs took 867 to 1178 s of wall time per corner (sf_cold the longest) and the power-up runs 188 to 241 s, on a machine shared with other simulations.

The cell tried is kept, because it meets every sensor row at every corner and cuts the leakage at ff_hot by 2.28 uA. It gives up margin in three places. The narrower pull-down drains put about 4 fF less on each node (11.34 fF on q at ss_cold, against 15.75 fF in the whole sign-off run of commit b754e9c), so the reset residue at ss_cold rose from 7.14 to 8.90 mV, 1.1 mV under the limit. The trip spreads over 22 mV of the corners instead of 18 mV. The worst read SNM fell from 101.3 to 88.3 mV. The stretch limit is still missed by 1.64 uA.

## What would help

The data array and its bitlines alone draw 1.16 uA at ff_hot, so the stretch limit cannot be met by a change to the sensor column alone. None of the following has been tried. Letting the bitlines float in standby (precharge off) would remove most of the bitline share. Shorter sensor pull-downs would cut the sensor share, since mos_ff_hot gives an off current of 2.4 nA/um at L=0.13 against 16.9 nA/um at L=1, but the pull-down gate area sets the reset residue and the NMOS mismatch. The data cell is at the kit cell's sizes, and no change to it was tried.
