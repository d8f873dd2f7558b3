# Trip model

The trip model gives the probability that one sensor has tripped at a given P1 shift, and from it the precision of a population of sensors. It is the Python module `midlife/model.py`, fed by the command bench `model` (`benches/model.py`), which simulates the extracted sensor column at typical through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Every parameter comes from those simulations and from the PDK's mismatch library. None is fitted to the mismatch samples.

## How the model works

A fresh sensor powers up with q high because P1 is wider than P2. Aging weakens P1 until the cell powers up with q low. The model describes that decision by the hold static noise margins of the two states at a decision supply V_dec, taken as linear in the shift s:

| Margin | Fit |
|---|---|
| SNM1, q = 1 (fresh) | mu1 + v1 s |
| SNM0, q = 0 (tripped) | mu0 + v0 s |

The cell powers up in the state with the larger margin. Mismatch adds a normal error of sigma sigma_d to SNM0 - SNM1, so a sensor has tripped at shift s with the probability

P(s) = Phi(((mu0 - mu1) + s (v0 - v1)) / sigma_d)

The trip shift is -(mu0 - mu1) / (v0 - v1) and its sigma is sigma_d / |v0 - v1|. A population of N sensors reads the shift back from its tripped fraction with a sigma of 1.25 sigma_trip / sqrt(N), so the confidence that it lands within +-5 mV is 2 Phi(5 mV / (1.25 sigma_trip / sqrt(N))) - 1. The bench gives that confidence for 1024 sensors and the smallest N that reaches 98%.

## How the bench finds the parameters

1. The nominal transient trip of cell x0 is found with the circuit and bisection of the sensor_trip bench, 11 steps from -64 to 192 mV (0.125 mV resolution). The bracket reaches below zero so that a cell which trips fresh still gets a trip of its own.
2. The hold SNM of both states is taken from forced-node transfer curves of cell x0, every wordline low, bitlines at VDD, the header off and VDD_S driven to V_dec through 1 Ohm. P1 is shifted to 30, 40, 50, 60 and 70 mV with `alter` on its DELVTO, and both margins are fitted linearly. The shift where the fitted margins are equal is the SNM crossing.
3. V_dec is solved by regula falsi between 0.6 V and VDD until the crossing lies within 0.05 mV of the transient trip. The crossing rises strictly with V_dec (22 mV at 0.6 V, 121 mV at 1.2 V). It falls to about 16 mV near the PMOS threshold and does not reach the trip anywhere from 0.25 to 0.6 V, so the search range holds the only solution. When the trip lies outside the crossings at both ends, the nearer end is kept, and the row model_calibration fails on the error.
4. At V_dec and the trip shift, each of the eight devices of cell x0 is stepped by -10 and +10 mV of DELVTO. The central differences give dSNM0/dVT and dSNM1/dVT of each device. Each device's sigma VT is A_VT / sqrt(W L) with the PDK's coefficients, 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, and sigma_d is the root sum square of (dSNM0/dVT - dSNM1/dVT) sigma_VT. A device that moves both margins alike adds nothing, so the correlation of SNM0 and SNM1 is kept.

The coefficients are read from the PDK's ngspice mismatch library, and the bench checks that the model library draws each device's DELVTO as that coefficient over sqrt(W L). The SG13G2 Process Specification (Rev. 1.2, Attachment A, condition A.am, MOS Transistor Matching Coefficient) defines the coefficient, but its tables for the low-voltage NMOS and PMOS give no figure. Mobility, width and length mismatch are left out of the model.

The bench also finds the transient trip at -40 and 105 C and at 1.08 and 1.32 V (tt process) and prints the slopes. The poll temperature tolerance is the error in the poll temperature that the +-5 mV population figure can bear: the trip drift over that error, on the steeper of the two temperature segments, plus the population's 98% half-width (2.326 sigma_N for 1024 sensors) just fills 5 mV. It is capped at the 145 K of the temperature range.

## Running it

```
make layout
signoff sim signoff/midlife_sram.toml model --corner tt --samples 0 -j 1
```

The bench writes `model.json` into its run folder. It holds the probability against shift from 0 to 100 mV, the fitted margins, the V_dec search, the device sensitivities, and the trip against temperature and supply, for the datasheet's plots. The bench exits non-zero when a simulation fails, a device of the cell is not found exactly once, a DELVTO read-back or a sweep record is wrong, a curve is missing or garbled, or a figure cannot be formed.

## Results

One run of `signoff sim signoff/midlife_sram.toml model --corner tt --samples 0 -j 1 --out build/signoff/model-final` at commit 4c670bd with a clean tree, after `make layout`, on the extracted sensor column. The timing block and precharge of the bench are schematics. The run took 3 minutes 56 seconds of one thread on a shared 8-core machine. An earlier run of the same bench at commit 178eb9f printed the same figures.

| Figure | Value |
|---|---|
| transient trip at 27 C, 1.2 V (transient_trip_mv) | 52.562 mV |
| decision supply (decision_supply_v) | 0.8639 V |
| SNM crossing less the transient trip (decision_error_mv) | -0.025 mV |
| mu0, mu1 | 239.479 mV, 257.080 mV |
| v0, v1 | 0.02523, -0.30978 |
| worst fit residual | 0.038 mV |
| sigma_d | 3.0924 mV |
| trip shift (trip_shift_mv) | 52.538 mV |
| trip sigma (trip_sigma_mv) | 9.231 mV |
| P at 30, 50, 70 mV (fraction_30mv, _50mv, _70mv) | 0.0073, 0.3917, 0.9707 |
| read-back sigma, 1024 sensors | 0.361 mV |
| confidence, 1024 sensors, +-5 mV (confidence_pct) | 100.0000% |
| sensors for 98% (sensors_for_98pct) | 29 |

| Device | W/L (um) | sigma VT (mV) | dSNM0/dVT | dSNM1/dVT |
|---|---|---|---|---|
| P1 | 0.53/0.5 | 4.274 | 0.02513 | -0.31021 |
| P2 | 0.30/0.5 | 5.680 | -0.26581 | 0.02178 |
| N1 | 3.0/1.0 | 2.252 | -0.00922 | 0.66104 |
| N2 | 3.0/1.0 | 2.252 | 0.70234 | -0.00857 |
| A1, A2 | 0.50/0.50 | 7.800 | below 0.0001 | below 0.0001 |
| R1, R2 | 0.15/0.13 | 27.928 | below 0.0001 | below 0.0001 |

The P1 sensitivities match the fitted slopes v0 and v1 to 0.0004, which checks the sweeps against the fit.

| Poll condition | Trip (mV) |
|---|---|
| -40 C, 1.2 V | 46.688 |
| 27 C, 1.2 V | 52.562 |
| 105 C, 1.2 V | 61.188 |
| 27 C, 1.08 V | 49.438 |
| 27 C, 1.32 V | 55.438 |

The fitted slopes are 0.100 mV/K (trip_slope_mv_per_k) and 25.0 mV/V (trip_slope_mv_per_v). The steeper temperature segment is 0.111 mV/K, so the poll temperature must be known within 37.6 K (poll_temp_tolerance_k) for the +-5 mV population figure to hold.

The model's sigma is 26.3% above the 7.307 mV of the 200 mismatch samples on the extracted column (CI run of commit 86dc3ca), which misses the goal model_sigma_agreement of 20%. The note on the model's trip sigma gives the cause and three recorded attempts. The model's fractions at 30, 50 and 70 mV lie within 0.031 of the samples' 0.00125, 0.36125 and 0.99375 in that run. The model rows are compared with the 200-sample rows in the CI run, which forms the agreement goals. No 200-sample run was made for this note.
