# Sensor nodes left above ground after the reset

The first sensor cell had small pull-downs (0.30/0.13 um) like the data cell. With RST released before VDD_S started to rise, both nodes of every sensor kicked 20 to 40 mV away from ground at release, over the 10 mV that the specification allows at the start of the restore. The cause is the charge of the reset device's gate overlap (about 0.1 fF) dumped onto a node of only 2 to 3 fF when RST falls.

Two changes brought the residue under the limit:

- The pull-downs grew to 3.0/1.0 um. Their gate area puts about 11.5 fF on each node, so the same overlap charge moves the node by less than a quarter as much, and their NMOS sigma VT falls to about 2.3 mV, which also helps the trip sigma.
- RST now falls slowly (about 2 ns, through a weak 0.3/2.0 um NMOS in the timing block), so most of the coupled charge leaks back through the still-conducting reset device before it turns off.

The sensor_trip bench, schematic, prints the figures: reset_residual_mv 7.5 at tt and 8.9 at ss_cold, with the q and qb node capacitances 11.5 and 11.7 fF.

The pull-downs were later redrawn as 6.0/0.5 um for the read SNM at 105 C (see the note on the sensor read SNM at the hot corners), which keeps their gate area. In the CI run of commit 00c5aef the sensor_trip bench gave reset_residual_mv 6.09 at tt and 7.14 at ss_cold, the worst corner, and in the whole sign-off run of commit b754e9c q and qb node capacitances of 15.90 and 16.09 fF at tt.

The pull-downs are now 3.0/1.0 um again, with access devices of 0.50/0.50 um, to cut the standby leakage (see the note on standby leakage at ff_hot). Their narrower drains put less junction capacitance on each node. At commit b163264 the sensor_trip bench, schematic without mismatch, gives q and qb node capacitances of 11.48 and 11.68 fF at tt and a reset_residual_mv of 8.90 at ss_cold, the worst corner, 1.1 mV under the limit.
