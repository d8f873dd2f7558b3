# Model trip sigma above the sample sigma

The trip model gives a trip sigma of 9.231 mV at tt on the extracted column (the run in the note on the trip model, commit 178eb9f). The 200-sample sigma of the trip shift was 6.93 mV in the CI run of commit 00c5aef, on the schematic of the earlier cell. The project's goal model_sigma_agreement holds the model within 20% of the sample sigma, and 9.231 mV is 33% above 6.93 mV. The model's fractions at 30, 50 and 70 mV (0.0073, 0.3917, 0.9707) are less sensitive to the sigma and are judged by the agreement goals in CI.

## Cause

The model weighs each device's threshold mismatch by what it does to the hold SNM at the decision supply. In hold the pull-downs set the switching point of each inverter, so N1 and N2 move the margins as much as P1 and P2 do. In the poll the nodes start at ground and the race is decided while they are below the pull-downs' threshold, so the pull-downs matter far less.

To show it, the transient trip was found with one device's DELVTO raised by 10 mV. Each was a one-off run, `ngspice -b` on the bisection deck that the model bench wrote at commit 08f3a11 (trip_nominal.sp, 10 steps from 0 to 128 mV, 0.125 mV resolution), with one `alter` line added before the bisection. The nominal trip of that deck is 52.5625 mV.

| Device | sigma VT (mV) | Trip per mV, hold SNM model | Trip per mV, transient | Trip sigma share, model (mV) | Trip sigma share, transient (mV) |
|---|---|---|---|---|---|
| P1 | 4.274 | -1 | -1 | 4.27 | 4.27 |
| P2 | 5.680 | 0.858 | 0.950 | 4.88 | 5.40 |
| N1 | 2.252 | 2.001 | 0.263 | 4.51 | 0.59 |
| N2 | 2.252 | -2.122 | -0.263 | 4.78 | 0.59 |
| root sum square | | | | 9.23 | 6.93 |

The model's trip per mV of a device is -(dSNM0/dVT - dSNM1/dVT) / (v0 - v1), from the bench's own figures. P1's entry is -1 in both by definition, because the shift is P1's own DELVTO. The access and reset devices move neither margin in hold and were not run in the transient. The transient weights give 6.93 mV, the sample sigma. The hold-SNM weights put 8 times too much of each pull-down's mismatch into the trip, and P2 and P1 alone would give 6.5 mV.

## Fix

None is applied. The architecture takes sigma_d from the hold-SNM sensitivities, and the model is never tuned to the samples, so the goal model_sigma_agreement stays in the pending list. Weighing each device by its transient trip sensitivity, one bisection of about 20 s for each core device, would close the goal, but it changes the model that the architecture describes and needs its review first.
