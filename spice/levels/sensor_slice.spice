* Sensor column with its wire loads

* Wires run the height of the 16 rows, about 40 um of Metal2 at 0.2 fF/um, until the
* column is drawn and extracted.
.subckt sensor_slice bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 rst hdr_n dis vdd_s vdd vss
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rst hdr_n dis vdd_s vdd vss sensor_column

* column wires
cbl bl vss 8f
cblb blb vss 8f
crst rst vss 8f
cvdds vdd_s vss 8f

* header and discharge gates, from the timing block beside the column
chdr hdr_n vss 2f
cdis dis vss 2f
.ends
