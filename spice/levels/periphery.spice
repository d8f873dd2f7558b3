* Column periphery

.subckt periphery bl blb pre_n sae wden data dout vdd vss
xpre bl blb pre_n vdd precharge
xwd  bl blb data wden vdd vss write_driver
xsa  bl blb sae dout vdd vss sense_amp

* Estimated Metal2 that no drawn block holds: the jog from the array's bitline pitch
* (1.70 um) to the precharge's and write driver's (8.23 um), about 3.3 um, and back to
* the sense amplifier's (1.10 um), about 1.7 um; 5 um at 0.2 fF/um
cwire_bl  bl  vss 1f
cwire_blb blb vss 1f
.ends
