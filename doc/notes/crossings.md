# Crossings of the ranges

Every block is signed off at the five locked corners, where process, supply and temperature move together (slow with cold and low supply, fast with hot and high supply). The crossings are the combinations that the specification's ranges allow but the locked corners leave out: slow and cold at the high supply, fast and hot at the low supply, and the kit's resistor and capacitor corners set opposite to the MOS corner. The shortest bench of each block was run once at each crossing, outside CI, on the same netlists that sign-off simulates, with the sensor column extracted from its layout.

| Corner | MOS | VDD (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -40 | wcs |
| ff_hot_low | ff | 1.08 | 105 | bcs |
| ss_cold_fast_passives | ss | 1.08 | -40 | bcs |
| ff_hot_slow_passives | ff | 1.32 | 105 | wcs |

No block uses a bipolar device, so the hbt corner only follows res and cap.

| Block | Bench | Rows judged |
|---|---|---|
| bitcell | bitcell_snm, bitcell_read_snm | hold_snm, bitcell_read_snm |
| sensor_column | sensor_snm, sensor_trip without mismatch | sensor_read_snm, trip_shift, sensor_reset |
| precharge, write_driver, sense_amp | column, nominal | read_mismatch |
| row_decoder | the characterisation deck `benches/char/row_decoder.sp` | none |
| timing | powerup, with the logic in d_cosim | powerup_state |

No bench shorter than powerup runs the timing block together with the logic. The sensor_trip bench also runs the timing block, without the logic. The macro bench, at about 27 minutes of CPU per corner, was not run.

## Running the crossings

The crossing corners are defined in `studies/crossings.toml`, which includes `signoff/midlife_sram.toml` and adds nothing else. It lies outside `signoff/`, so CI does not run it. Because it includes the project's configuration, every bench sees the netlist that sign-off would give it, so the sensor column's extracted netlist is simulated as soon as the column has its layout key, with no change to the target.

```
make -j3 crossings
```

Each bench runs once per crossing through `signoff sim studies/crossings.toml BENCH --corner CORNER --samples 0 -j 1`, and the row decoder deck through `benches/char/run_char.py --config studies/crossings.toml CORNER benches/char/row_decoder.sp`. The -j option of make bounds the number of runs at a time. The logs and run folders are kept in `build/crossings/`, and `python3 -m midlife.crossings build/crossings` writes `build/crossings/table.md` from them. The target fails when a row is missed or a run fails.

A row is judged at a crossing when it holds at every corner. Rows with their own corners (trip_shift_tt, function_tt, read_power, leakage) do not reach a crossing, and a row with a statistic (trip_sigma, mc_fraction_*) judges a set of mismatch samples, not one run. read_mismatch must hold in every one of its samples, so its limit of 0 bits is applied to the nominal column run. Every limit is read from the configuration, so it is the number of the locked row or of the project's own row. The row decoder has no row of its own, and its figures are recorded only.

## Rows

All figures below come from one run of `make -j7 crossings` at commit a949411, with a clean tree. The sensor column is its extracted netlist (present cell, 3.0/1.0 um pull-downs and 0.50/0.50 um access devices), and every other block is its schematic, as the Netlist column says. The 28 runs took about 13 minutes on 7 cores.

| Corner | Block | Bench | Row | Limit | Figure | Status | Netlist |
|---|---|---|---|---|---|---|---|
| ss_cold_high | bitcell | bitcell_snm | hold_snm | at least 180 mV | 567.94 | met | schematic |
| ss_cold_high | bitcell | bitcell_read_snm | bitcell_read_snm | at least 60 mV | 259.32 | met | schematic |
| ss_cold_high | sensor_column | sensor_snm | sensor_read_snm | at least 60 mV | 255.57 | met | extracted |
| ss_cold_high | sensor_column | sensor_trip | trip_shift | 30 to 75 mV | 51.5 | met | extracted: sensor_column; schematic: precharge, timing |
| ss_cold_high | sensor_column | sensor_trip | sensor_reset | at most 10 mV | 8.856 | met | extracted: sensor_column; schematic: precharge, timing |
| ss_cold_high | precharge, write_driver, sense_amp | column | read_mismatch | at most 0 bits | 0 | met | schematic |
| ss_cold_high | row_decoder | row_decoder | | | | no row | schematic |
| ss_cold_high | timing | powerup | powerup_state | at most 0 errors | 0 | met | extracted: sensor_column; schematic: precharge, row_decoder, sense_amp, timing, write_driver |
| ff_hot_low | bitcell | bitcell_snm | hold_snm | at least 180 mV | 397.27 | met | schematic |
| ff_hot_low | bitcell | bitcell_read_snm | bitcell_read_snm | at least 60 mV | 161.32 | met | schematic |
| ff_hot_low | sensor_column | sensor_snm | sensor_read_snm | at least 60 mV | 84.61 | met | extracted |
| ff_hot_low | sensor_column | sensor_trip | trip_shift | 30 to 75 mV | 54.5 | met | extracted: sensor_column; schematic: precharge, timing |
| ff_hot_low | sensor_column | sensor_trip | sensor_reset | at most 10 mV | 1.239 | met | extracted: sensor_column; schematic: precharge, timing |
| ff_hot_low | precharge, write_driver, sense_amp | column | read_mismatch | at most 0 bits | 0 | met | schematic |
| ff_hot_low | row_decoder | row_decoder | | | | no row | schematic |
| ff_hot_low | timing | powerup | powerup_state | at most 0 errors | 0 | met | extracted: sensor_column; schematic: precharge, row_decoder, sense_amp, timing, write_driver |
| ss_cold_fast_passives | bitcell | bitcell_snm | hold_snm | at least 180 mV | 487.23 | met | schematic |
| ss_cold_fast_passives | bitcell | bitcell_read_snm | bitcell_read_snm | at least 60 mV | 229.94 | met | schematic |
| ss_cold_fast_passives | sensor_column | sensor_snm | sensor_read_snm | at least 60 mV | 236.42 | met | extracted |
| ss_cold_fast_passives | sensor_column | sensor_trip | trip_shift | 30 to 75 mV | 47.5 | met | extracted: sensor_column; schematic: precharge, timing |
| ss_cold_fast_passives | sensor_column | sensor_trip | sensor_reset | at most 10 mV | 8.628 | met | extracted: sensor_column; schematic: precharge, timing |
| ss_cold_fast_passives | precharge, write_driver, sense_amp | column | read_mismatch | at most 0 bits | 0 | met | schematic |
| ss_cold_fast_passives | row_decoder | row_decoder | | | | no row | schematic |
| ss_cold_fast_passives | timing | powerup | powerup_state | at most 0 errors | 0 | met | extracted: sensor_column; schematic: precharge, row_decoder, sense_amp, timing, write_driver |
| ff_hot_slow_passives | bitcell | bitcell_snm | hold_snm | at least 180 mV | 461.55 | met | schematic |
| ff_hot_slow_passives | bitcell | bitcell_read_snm | bitcell_read_snm | at least 60 mV | 162.94 | met | schematic |
| ff_hot_slow_passives | sensor_column | sensor_snm | sensor_read_snm | at least 60 mV | 94.83 | met | extracted |
| ff_hot_slow_passives | sensor_column | sensor_trip | trip_shift | 30 to 75 mV | 60.5 | met | extracted: sensor_column; schematic: precharge, timing |
| ff_hot_slow_passives | sensor_column | sensor_trip | sensor_reset | at most 10 mV | 1.676 | met | extracted: sensor_column; schematic: precharge, timing |
| ff_hot_slow_passives | precharge, write_driver, sense_amp | column | read_mismatch | at most 0 bits | 0 | met | schematic |
| ff_hot_slow_passives | row_decoder | row_decoder | | | | no row | schematic |
| ff_hot_slow_passives | timing | powerup | powerup_state | at most 0 errors | 0 | met | extracted: sensor_column; schematic: precharge, row_decoder, sense_amp, timing, write_driver |

Every row is met at every crossing, so no block needed a change and no row was added to the project's configuration. An earlier run at commit f04038a, on the schematic of the first sensor cell (6.0/0.5 um pull-downs), also met every row.

## Figures

Every figure that the benches printed in the same run. A figure printed more than once is given as its least and greatest value. The column bench's probe figures are the node voltages and times at which it samples its reads.

### bitcell_snm

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| hold_snm_q1_mv | 567.94 | 397.27 | 487.23 | 461.55 |
| hold_snm_q0_mv | 567.94 | 397.27 | 487.23 | 461.55 |
| hold_snm_mv | 567.94 | 397.27 | 487.23 | 461.55 |

### bitcell_read_snm

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| read_snm_q1_mv | 259.32 | 161.32 | 229.94 | 162.94 |
| read_snm_q0_mv | 259.32 | 161.32 | 229.94 | 162.94 |
| read_snm_mv | 259.32 | 161.32 | 229.94 | 162.94 |

### sensor_snm

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| read_snm_mv | 255.57 | 84.61 | 236.42 | 94.83 |
| read_snm_q1_0mv_mv | 273.19 | 111.27 | 249.03 | 124.61 |
| read_snm_q0_0mv_mv | 255.57 | 84.61 | 236.42 | 94.83 |
| read_snm_q1_75mv_mv | 265.17 | 100.29 | 239.14 | 115 |
| read_snm_q0_75mv_mv | 255.57 | 85.18 | 236.42 | 96.6 |
| vdd_s_sag_mv | 70.92 | 40.88 | 38.78 | 69.16 |
| bitline_droop_mv | 6.72 | 4.26 | 4.18 | 6.49 |

### sensor_trip

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| trip_shift_mv | 51.5 | 54.5 | 47.5 | 60.5 |
| tripped_30mv | 0 | 0 | 0 | 0 |
| tripped_50mv | 0 | 0 | 1 | 0 |
| tripped_70mv | 1 | 1 | 1 | 1 |
| reset_residual_mv | 8.856 | 1.239 | 8.628 | 1.676 |
| bracket_edge_cells | 0 | 0 | 0 | 0 |
| rst_to_restore_ns | 0.977 | 0.909 | 1.898 | 0.6 |
| restore_half_ns | 0.976 | 0.933 | 1.127 | 0.972 |
| q_cap_ff | 11.73 | 13 | 12.18 | 12.8 |
| qb_cap_ff | 11.86 | 13.14 | 12.32 | 12.94 |
| q_coupled_mv | -2.32 | 4.4 | -3.77 | 4.87 |
| qb_coupled_mv | -1.16 | 5.2 | -2.82 | 5.84 |

### column

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| probe_dout | -5.2605e-07 to 1.32 | 1.2479e-05 to 1.08 | 1.154e-06 to 1.08 | 1.2141e-05 to 1.32 |
| probe_row1 | 2.0865e-08 to 1.32 | 6.7207e-06 to 1.08 | -3.809e-07 to 1.08 | 6.263e-06 to 1.32 |
| probe_row14 | 2.0865e-08 to 1.32 | 6.7207e-06 to 1.08 | -3.809e-07 to 1.08 | 6.263e-06 to 1.32 |
| probe_sae | 2.5102e-08 to 7.5102e-08 | 2.5104e-08 to 7.5104e-08 | 2.515e-08 to 7.515e-08 | 2.508e-08 to 7.508e-08 |
| probe_bl | -0.0043674 to 1.3406 | -0.0035759 to 1.0961 | -0.0026151 to 1.0921 | -0.0058173 to 1.3409 |
| probe_blb | -0.0043674 to 1.3406 | -0.0035759 to 1.0961 | -0.002615 to 1.0921 | -0.0058172 to 1.3409 |
| probe_dout_edge | 2.5369e-08 to 7.5412e-08 | 2.5377e-08 to 7.5421e-08 | 2.56e-08 to 7.5677e-08 | 2.5278e-08 to 7.5312e-08 |
| probe_edge_bl | 1.3199 to 1.32 | 1.0796 to 1.08 | 1.0783 to 1.08 | 1.3198 to 1.32 |
| probe_edge_blb | 1.3199 to 1.32 | 1.0796 to 1.08 | 1.0783 to 1.08 | 1.3198 to 1.32 |
| probe_wl_bl | 1.3613 to 1.3623 | 1.112 to 1.1149 | 1.1124 to 1.1138 | 1.3599 to 1.3628 |
| probe_wl_blb | 1.3613 to 1.3623 | 1.112 to 1.1149 | 1.1124 to 1.1138 | 1.3599 to 1.3628 |
| bit_errors | 0 | 0 | 0 | 0 |
| bitline_split_mv | 1344.9 | 1099.3 | 1090.9 | 1346.4 |
| sa_delay_ps | 310.44 | 317.13 | 526.89 | 232.01 |
| precharge_residue_mv | 0.137 | 0.374 | 1.722 | 0.232 |
| precharge_imbalance_mv | 0.001 | 0.044 | 0.446 | 0.035 |
| read_start_offset_mv | 42.306 | 34.903 | 33.823 | 42.84 |
| read_start_imbalance_mv | 0.056 | 1.521 | 0.033 | 1.705 |

### row_decoder

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| t_wlen_rise | 9.81681e-11 | 1.07989e-10 | 1.72344e-10 | 7.5969e-11 |
| t_wlen_fall | 1.15803e-10 | 1.19687e-10 | 1.95313e-10 | 8.57444e-11 |
| t_addr_rise_15 | 2.05091e-10 | 2.29269e-10 | 3.52761e-10 | 1.62295e-10 |
| t_addr_rise_0 | 2.34113e-10 | 2.61642e-10 | 4.00021e-10 | 1.85761e-10 |
| t_addr_fall_0 | 2.05483e-10 | 2.1434e-10 | 3.40898e-10 | 1.5526e-10 |
| t_addr_fall_15 | 1.62989e-10 | 1.69137e-10 | 2.69132e-10 | 1.23119e-10 |
| s_rise_wlen | 5.08477e-11 | 6.07473e-11 | 7.80112e-11 | 4.6422e-11 |
| s_rise_addr | 5.05029e-11 | 6.07012e-11 | 7.76113e-11 | 4.63453e-11 |
| s_fall_wlen | 5.14993e-11 | 6.02194e-11 | 8.18734e-11 | 4.58868e-11 |
| s_fall_addr | 4.29855e-11 | 5.08008e-11 | 6.83469e-11 | 3.90082e-11 |
| s_rise_near | 5.04159e-11 | 6.03604e-11 | 7.76744e-11 | 4.5949e-11 |
| s_wlen | 8.3402e-11 | 9.14864e-11 | 1.26868e-10 | 6.97004e-11 |
| s_address | 3.42331e-11 | 4.12588e-11 | 5.07487e-11 | 3.19209e-11 |
| wl_high_min | 1.32 | 1.08 | 1.08 | 1.32 |
| wlen_to_wl_rise_ns | 0.0981681 | 0.107989 | 0.172344 | 0.075969 |
| wlen_to_wl_fall_ns | 0.115803 | 0.119687 | 0.195313 | 0.0857444 |
| addr_to_wl_rise_ns | 0.234113 | 0.261642 | 0.400021 | 0.185761 |
| addr_to_wl_fall_ns | 0.205483 | 0.21434 | 0.340898 | 0.15526 |
| wl_rise_slew_ns | 0.0508477 | 0.0607473 | 0.0780112 | 0.046422 |
| wl_fall_slew_ns | 0.0514993 | 0.0602194 | 0.0818734 | 0.0458868 |
| wl_near_rise_slew_ns | 0.0504159 | 0.0603604 | 0.0776744 | 0.045949 |
| wlen_slew_ns | 0.083402 | 0.0914864 | 0.126868 | 0.0697004 |
| address_slew_ns | 0.0342331 | 0.0412588 | 0.0507487 | 0.0319209 |
| wl_high_v | 1.32 | 1.08 | 1.08 | 1.32 |

### powerup

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| powerup_errors | 0 | 0 | 0 | 0 |
| powerup_busy_cycles | 19 | 19 | 19 | 19 |

## Against the locked corners

The locked corners' figures of the extracted column are those of the CI run of commit 86dc3ca (`.ci/run` on a clean clone, `signoff run signoff/midlife_sram.toml`): trip 52.5 mV at tt and 41.5 to 63.5 mV over the five corners, reset residue at most 8.628 mV (ss_cold), 50% restore time 0.858 to 1.191 ns, and read SNM of a sensor at least 88.26 mV (fs_hot). Single sensor_trip runs at commit 92e57c3 gave the same trip, residue and restore figures. The crossings stay within that spread, with these remarks:

- The read SNM of a sensor is 84.61 mV at ff_hot_low, the lowest figure of the extracted column so far and 25 mV above the specification's 60 mV. The q0 state at 0 mV shift is the weaker one.
- The hold SNM of a data cell is 397.27 mV at ff_hot_low, far above the 180 mV limit.
- The trip shift stays between 47.5 and 60.5 mV, inside the locked corners' spread, and so does the restore edge (restore_half_ns 0.933 to 1.127 ns).
- The sensor reset residue is 8.856 mV at ss_cold_high, the highest of any corner and 1.1 mV below the 10 mV limit. RST swings by 1.32 V there instead of 1.08 V, so more charge couples through the reset devices' overlap at release.
- The wordline rise of the row decoder is at most 0.078 ns (ss_cold_fast_passives), against the plan's budget of 0.3 ns. The decoder and its deck hold no resistor or capacitor of the kit, so ss_cold_fast_passives repeats the ss_cold figures of the row decoder document.

## Rerun after the clock gate of acc

After acc was formed by the kit's clock gate (commit cf440d6), `make -j3 crossings` was run again at commit 13d9979 with a clean tree. The 28 runs took 8 minutes 38 seconds on 3 cores. Every row was met, and every figure in the Rows table above came out the same, powerup_state included (0 errors and 19 busy cycles at every crossing). The macro bench was again not run at the crossings.

## Rerun after the early reset release and the hold header

After the timing block was changed to release RST at the falling edge after the poll edge and to turn on the hold header at the first rising edge after the restore (the note on the first poll read), `make -j3 crossings` was run again at commit 58705cf with a clean tree, with the first_read bench added to the timing block's benches. Every row was met, the new rows included. The trip shifts, the bitcell margins, the column's read_mismatch, the row decoder and powerup_state came out as in the Rows table above. These figures changed:

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| sensor read SNM, sensor_snm (mV) | 259.83 | 89.57 | 238.06 | 100.92 |
| sensor reset residue, sensor_trip (mV) | 8.798 | 1.99 | 8.372 | 2.333 |
| RST low to VDD_S rising, sensor_trip (ns) | 4.872 | 3.518 | 4.916 | 3.796 |
| first_read: VDD_S at the first read (mV) | 1310.8 | 1067.8 | 1066.0 | 1308.1 |
| first_read: read SNM at that VDD_S (mV) | 257.38 | 86.49 | 233.37 | 98.95 |
| first_read: trip with the read, without it (mV) | 51.5, 51.5 | 54.5, 54.5 | 47.5, 47.5 | 60.5, 60.5 |
| first_read: reads differing from the settled state | 0 | 0 | 0 | 0 |

The sensor read SNM rose at every crossing because the hold header now keeps VDD_S at VDD during the read (it was 84.61 mV at ff_hot_low). RST now reaches ground several ns before the restore, and the residue at ss_cold_high fell from 8.856 to 8.798 mV. The macro bench was again not run at the crossings.

## Rerun on the drawn data path

`make -j4 crossings` was run again at commit a54124a with a clean tree, with every drawn block simulated as its extracted netlist: the data cell, the precharge and the write driver at the data column's pitch, the sense amplifier wired as mirror images, and the sensor column with both loads centred in its n-well strip. The column bench gained the bitline_split row. The 36 runs took 13 minutes 32 seconds on 4 cores and 51.5 minutes of CPU. Every row was met at every crossing, with these figures where they changed:

| Figure | ss_cold_high | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| sensor reset residue, sensor_trip (mV) | 8.66 | 1.876 | 8.243 | 2.199 |
| RST low to VDD_S rising, sensor_trip (ns) | 4.815 | 3.417 | 4.843 | 3.712 |
| q and qb capacitance, sensor_trip (fF) | 12.04, 12.16 | 13.86, 14.00 | 12.37, 12.50 | 13.71, 13.85 |
| bitline split at SAE, column (mV) | 1289.6 | 1068.4 | 997.98 | 1321.5 |
| SAE to DOUT, column (ps) | 346 | 344.23 | 605.38 | 250.08 |
| bitline residue at the next rising edge, column (mV) | 4.935 | 5.114 | 30.67 | 1.579 |
| bitline imbalance at the next rising edge, column (mV) | 1.642 | 1.907 | 23.209 | 0.274 |
| bitline imbalance when the wordline rises, column (mV) | 8.844 | 7.513 | 7.192 | 9.192 |
| first_read: read SNM at the first read's VDD_S (mV) | 257.34 | 86.48 | 233.41 | 98.92 |

The trip shifts (51.5, 54.5, 47.5 and 60.5 mV), the data cell's hold and read SNMs, powerup_state and the row decoder came out as before, and the data cell's margins are now those of its extracted netlist. The sensor read SNM is 89.57 mV at ff_hot_low. The bitline residue and imbalance at the next rising edge grew because the drawn sense amplifier's sense nodes share their charge with the bitlines when SAE falls (the note on the sense amplifier's charge kick). The imbalance when the wordline rises comes mostly from the write driver's data inputs (the note on the write driver's data coupling). Both stay far below the bitline split at SAE. The macro bench was again not run at the crossings.
