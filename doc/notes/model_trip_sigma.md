# Model trip sigma above the sample sigma

The trip model gives a trip sigma of 9.231 mV at tt on the extracted column (the run in the note on the trip model, commit 178eb9f). The 200-sample sigma of the trip shift on the extracted column is 7.307 mV in the CI run of commit 86dc3ca, with tripped fractions of 0.00125, 0.36125 and 0.99375 at 30, 50 and 70 mV. The project's goal model_sigma_agreement holds the model within 20% of the sample sigma, and 9.231 mV is 26.3% above 7.307 mV. The model's fractions at 30, 50 and 70 mV (0.0073, 0.3917, 0.9707) are less sensitive to the sigma and are judged by the agreement goals in CI.

Three attempts at the goal are recorded below. Each change was chosen for a physical or numerical reason before its figures were compared with the samples, and the model is never fitted to the samples.

| Attempt | Change | V_dec (V) | Trip sigma (mV) | model_sigma_agreement |
|---|---|---|---|---|
| 1 | none, hold-SNM model as built | 0.8639 | 9.231 | 0.263 |
| 2 | V_dec searched down to 0.25 V | 0.8639, the only solution | 9.231 | 0.263 |
| 3 | sensitivity step of +-2 mV, sweep step of 0.5 mV | 0.8639 | 9.231 to 9.253 | 0.263 to 0.266 |

The goal is still missed after the three attempts. The best figure is 0.263 (9.231 mV against 7.307 mV), from the model as built, which is kept. The goal stays in the pending list, and it can only be marked out of reach in the locked limits by their owner.

## Attempt 1: the hold-SNM weights of the pull-downs

The model weighs each device's threshold mismatch by what it does to the hold SNM at the decision supply. In hold the pull-downs set the switching point of each inverter, so N1 and N2 move the margins as much as P1 and P2 do. In the poll the nodes start at ground and the race is decided while they are below the pull-downs' threshold, so the pull-downs matter far less.

To show it, the transient trip was found with one device's DELVTO raised by 10 mV. Each was a one-off run, `ngspice -b` on the bisection deck that the model bench wrote at commit 08f3a11 (trip_nominal.sp, 10 steps from 0 to 128 mV, 0.125 mV resolution), with one `alter` line added before the bisection. The nominal trip of that deck is 52.5625 mV.

| Device | sigma VT (mV) | Trip per mV, hold SNM model | Trip per mV, transient | Trip sigma share, model (mV) | Trip sigma share, transient (mV) |
|---|---|---|---|---|---|
| P1 | 4.274 | -1 | -1 | 4.27 | 4.27 |
| P2 | 5.680 | 0.858 | 0.950 | 4.88 | 5.40 |
| N1 | 2.252 | 2.001 | 0.263 | 4.51 | 0.59 |
| N2 | 2.252 | -2.122 | -0.263 | 4.78 | 0.59 |
| root sum square | | | | 9.23 | 6.93 |

The model's trip per mV of a device is -(dSNM0/dVT - dSNM1/dVT) / (v0 - v1), from the bench's own figures. P1's entry is -1 in both by definition, because the shift is P1's own DELVTO. The access and reset devices move neither margin in hold and were not run in the transient. The transient weights give 6.93 mV, 5% below the 7.307 mV of the samples. The hold-SNM weights put 8 times too much of each pull-down's mismatch into the trip, and P2 and P1 alone would give 6.5 mV.

No fix was applied. The architecture takes sigma_d from the hold-SNM sensitivities, and the model is never tuned to the samples. Weighing each device by its transient trip sensitivity, one bisection of about 20 s for each core device, would close the goal, but it changes the model that the architecture describes and needs its review first.

## Attempt 2: decision supply nearer the race

The race is decided near the PMOS threshold (about 0.37 V at tt, in the note on shifting a PMOS threshold with DELVTO), while the bench searches V_dec only from 0.6 V to VDD. If the SNM crossing also equalled the transient trip near threshold, the rule would be to take the lowest such V_dec, since the race is decided there. The crossing was therefore tabulated over the whole range down to 0.25 V.

Each point is a one-off Python run of the bench's own hold deck (`hold_margins` and `shift_cases` of benches/model.py at commit 1aa09d7, sweep step 1 mV, shifts of 30 to 70 mV) on the header and extracted column of the model run of commit 178eb9f. The grid was 0.25 to 0.6 V in steps of 0.05 V and 0.6 to 1.2 V in steps of 0.1 V, then filled in at every 0.025 V from 0.375 to 0.575 V and at 0.65, 0.75, 0.85 and 0.95 V.

| V_dec (V) | Crossing (mV) | SNM1, SNM0 at 30 mV (mV) | SNM1, SNM0 at 70 mV (mV) | v0 | v1 |
|---|---|---|---|---|---|
| 0.400 | 16.163 | 30.1, 37.1 | 10.2, 37.4 | 0.0066 | -0.4989 |
| 0.425 | 16.536 | 44.0, 50.8 | 24.1, 51.1 | 0.0078 | -0.4988 |
| 0.450 | 16.937 | 57.8, 64.5 | 37.9, 64.8 | 0.0087 | -0.4976 |
| 0.475 | 17.394 | 71.6, 78.0 | 51.8, 78.4 | 0.0093 | -0.4957 |
| 0.500 | 17.983 | 85.3, 91.4 | 65.6, 91.8 | 0.0099 | -0.4932 |
| 0.525 | 18.716 | 98.9, 104.6 | 79.3, 105.0 | 0.0105 | -0.4893 |
| 0.550 | 19.637 | 112.4, 117.5 | 93.0, 117.9 | 0.0109 | -0.4839 |
| 0.575 | 20.799 | 125.6, 130.1 | 106.5, 130.5 | 0.0114 | -0.4763 |
| 0.600 | 22.238 | 138.5, 142.2 | 119.8, 142.7 | 0.0121 | -0.4662 |
| 0.650 | 25.941 | 163.1, 165.0 | 145.6, 165.5 | 0.0138 | -0.4379 |
| 0.700 | 30.693 | 185.8, 185.5 | 169.7, 186.2 | 0.0158 | -0.4026 |
| 0.750 | 36.415 | 206.4, 204.0 | 191.7, 204.7 | 0.0181 | -0.3679 |
| 0.800 | 43.000 | 225.4, 220.8 | 211.9, 221.6 | 0.0207 | -0.3385 |
| 0.850 | 50.368 | 243.0, 236.2 | 230.4, 237.1 | 0.0242 | -0.3151 |
| 0.900 | 58.450 | 259.6, 250.4 | 247.8, 251.6 | 0.0279 | -0.2959 |
| 0.950 | 67.266 | 275.4, 263.8 | 264.2, 265.1 | 0.0330 | -0.2795 |
| 1.000 | 76.648 | 290.4, 276.3 | 279.8, 277.8 | 0.0389 | -0.2653 |
| 1.100 | 97.519 | 318.8, 299.3 | 309.2, 301.3 | 0.0487 | -0.2402 |
| 1.200 | 120.917 | 345.4, 320.3 | 336.6, 322.6 | 0.0575 | -0.2183 |

Below 0.4 V the q = 1 lobe closes inside the fitted shifts, at 70 mV for 0.375 V, 40 mV for 0.35 V and 30 mV for 0.3 and 0.25 V, so no line can be fitted there. The same deck was run at those supplies at shifts of -20 to 60 mV. At 0.35 and 0.375 V both lobes are open up to the closure, and the margins are equal near 15.6 and 15.9 mV of shift, at about 10 and 23 mV of SNM. At 0.3 and 0.25 V the butterfly has one lobe at every shift, so the cell has no hold SNM of both states, and the open lobe changes from q = 1 to q = 0 between 10 and 15 mV.

The crossing rises strictly with V_dec from about 16 mV near threshold to 121 mV at VDD. Near threshold v1 is close to -0.5 and mu1 - mu0 falls to about 8 mV, so the built-in bias of the wider P1 is worth little margin there. The transient trip of 52.562 mV is therefore crossed exactly once, at 0.8639 V, which the bench already finds. No solution exists nearer the PMOS threshold, the rule of the lowest V_dec selects the same supply, and the bench is unchanged. Its figures are those of attempt 1.

## Attempt 3: numerics of the sensitivities

The sensitivities were checked for linearity and for an artefact of the steps at the bench's V_dec of 0.8639 V and trip shift of 52.538 mV. With P1 held at the trip shift, each of the eight devices was stepped by -2 and +2 mV and by -10 and +10 mV of DELVTO, with the sweep step of the transfer curves at 1 mV (STEP_MV of the bench) and halved to 0.5 mV. The fit over 30 to 70 mV was repeated at 0.5 mV too. Each was a one-off Python run of `hold_margins` of benches/model.py at commit 1aa09d7, with STEP_MV and the steps overridden, on the same header and extracted column as attempt 2. The hold decks took 38 to 42 s at 1 mV and 77 to 81 s at 0.5 mV of one ngspice thread.

| Sweep step, DELVTO step | dSNM0/dVT, dSNM1/dVT of P1 | of P2 | of N1 | of N2 | sigma_d (mV) | v0, v1 | Trip sigma (mV) |
|---|---|---|---|---|---|---|---|
| 1 mV, +-10 mV (bench) | 0.02513, -0.31021 | -0.26581, 0.02178 | -0.00922, 0.66104 | 0.70234, -0.00857 | 3.0924 | 0.02523, -0.30978 | 9.231 |
| 1 mV, +-2 mV | 0.02569, -0.31040 | -0.26582, 0.02131 | -0.00934, 0.66081 | 0.70281, -0.00837 | 3.0927 | 0.02523, -0.30978 | 9.231 |
| 0.5 mV, +-10 mV | 0.02480, -0.31030 | -0.26625, 0.02190 | -0.00898, 0.66103 | 0.70225, -0.00869 | 3.0933 | 0.02486, -0.30946 | 9.252 |
| 0.5 mV, +-2 mV | 0.02526, -0.30993 | -0.26682, 0.02158 | -0.00914, 0.66135 | 0.70141, -0.00855 | 3.0936 | 0.02486, -0.30946 | 9.253 |

The access and reset devices stay below 0.0001 in every case. For the four large sensitivities (dSNM1 of P1 and N1, dSNM0 of P2 and N2) the one-sided differences lie within 1.1% of the central ones at +-10 mV, or 0.8% with the 0.5 mV sweep, so the margins are linear in each threshold over the steps. At +-2 mV with the 1 mV sweep they scatter by up to 2.8%, and by 0.34% with the 0.5 mV sweep, because a 2 mV step moves a margin by only 0.5 to 1.4 mV, about one point of the 1 mV sweep. The scatter cancels in the central difference. At 0.5 mV the fit gives mu0 = 239.505 mV, mu1 = 257.068 mV and a crossing of 52.534 mV, against 239.479 mV, 257.080 mV and 52.538 mV at 1 mV.

The four cases agree to 0.03% in sigma_d and 0.24% in trip sigma, so the step of the sensitivities and the sweep step are not the cause of the excess. The bench keeps its steps of 10 mV and 1 mV, and its figures are those of attempt 1. The finer cases give fractions of 0.0074, 0.3921 and 0.9705 at 30, 50 and 70 mV, a confidence of 100.0000% for 1024 sensors and 29 sensors for 98%.

## After the early reset release and the hold header

The timing block now releases RST at the falling edge after the poll edge and holds VDD_S at VDD with a second header from edge 2 (the note on the first poll read). In the CI run of commit cb1a115 the 200 samples on the extracted column gave a trip sigma of 7.037 mV, against 7.307 mV before, and the model 9.261 mV, against 9.231 mV, so the goal's figure rose from 0.263 to 0.316. The model's inputs barely moved, because the hold SNMs at the decision supply do not see the timing block. Why the samples' sigma fell by 4% was not isolated by a run of its own; the sensor_trip bench now decides each cell 4 ns after the hold header has lifted VDD_S to VDD. The model was not changed and no fourth attempt was made.

## With the centred sensor loads

With the sensor loads centred in the n-well strip, the extracted precharge and the trip bisection's sensors started by `.ic` (the notes on the sensor loads and the n-well edge and on the start of the trip bisection), `signoff sim signoff/midlife_sram.toml sensor_trip model --corner tt` on commit 60de616 gave a trip sigma of 7.815 mV over the 200 samples and 9.231 mV from the model, so the goal's figure is 0.181, inside its 0.2. The model was not changed. The samples' sigma rose by 11% with the new drawing and the start by `.ic`, and the reset residue at tt fell from 6.792 to 6.698 mV. Which change moved the sigma was not isolated by a run of its own. The figures of the CI run are in the README.
