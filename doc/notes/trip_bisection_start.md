# Start of the trip bisection

The sensor_trip testbench bisects every sensor's trip with one transient a step, each starting from an operating point. Until this change the sixteen sensor latches had no start value in that deck, unlike the macro deck (the note on the macro deck's start).

## Failure

Two extracted changes made the bisection stop at ss_cold with "Transient op failed, timestep too small" ("trouble with node clk"):

- the sensor loads centred in the n-well strip (the note on the sensor loads and the n-well edge), in the CI run of commit b3aa7e5, in sensor_trip and in data_headroom, which uses the same deck;
- the drawn precharge simulated as extracted, with the earlier sensor drawing (`signoff sim` on commit 076d937).

In the failing deck at ss_cold the direct operating point, true gmin stepping and source stepping all failed, and ngspice gave up on the transient's operating point. Only some steps failed: at ss_cold with no mismatch, step 2 (48 mV) failed while steps 0, 1 and 3 (64, 32 and 56 mV) ran. In a `signoff sim` run of the mismatch samples at ss_cold on the centred drawing, many samples stopped in the same way. The latches sit near their metastable point in the operating point, and small changes of the wiring capacitance or of the shift decide whether the iteration finds it.

## Fix

The deck now starts every sensor fresh (q at VDD, qb at 0) with `.ic`, as the macro deck does (`start.fresh_sensors`). The poll collapses VDD_S before the sensors are read, so the start state does not reach the trip. Two copies of the failing ss_cold deck were run by hand with ngspice: one with the `.ic` lines, and one with a 1 TOhm shunt on every node (`rshunt=1e12`, as in the macro deck). Both ran every step, each in about 22 s, and both gave 46 to 47 mV for every sensor, as the earlier drawing does at that corner (46.5 mV). The `.ic` lines were kept because they give the deck the macro's start state.
