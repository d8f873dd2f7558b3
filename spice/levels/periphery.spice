* Column periphery

.subckt periphery bl blb pre_n sae wden data dout vdd vss
xpre bl blb pre_n vdd precharge
xwd  bl blb data wden vdd vss write_driver
xsa  bl blb sae dout vdd vss sense_amp

* Metal2 from the array edge through the periphery, about 5 um
cwire_bl  bl  vss 1f
cwire_blb blb vss 1f
.ends
