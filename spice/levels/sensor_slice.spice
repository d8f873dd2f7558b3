* Sensor column with its wire loads

* The column's own wires (bitlines, reset line, VDD_S) are drawn and come with its
* extracted netlist. Only the gate wires from the timing block are estimated here.
.subckt sensor_slice bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 rst hdr_n hold_n dis vdd_s vdd vss
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rst hdr_n hold_n dis vdd_s vdd vss sensor_column

* header and discharge gates, from the timing block beside the column
chdr hdr_n vss 2f
chold hold_n vss 2f
cdis dis vss 2f
.ends
