* Column periphery

.subckt periphery bl blb pre_n sae wden data dout vdd vss
xpre bl blb pre_n vdd precharge
xwd  bl blb data wden vdd vss write_driver
xsa  bl blb sae dout vdd vss sense_amp

* Estimated Metal2 that no drawn block holds. The precharge and write driver stack under the
* data column at its pitch. The sense amplifier is two columns wide, so the sense amplifiers
* sit in two staggered rows, and every other column's bitlines pass over a sense amplifier
* (15.9 um) and jog from 1.70 to 1.10 um apart; about 17 um at 0.2 fF/um, taken for every column
cwire_bl  bl  vss 3.4f
cwire_blb blb vss 3.4f
.ends
