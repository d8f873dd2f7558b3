* Restore resistor inside a subcircuit of the column
.subckt restore a b vss
xr a b vss rppd w=0.5u l=4u
.ends
.subckt sensor_column bl blb rst hdr_n dis vdd_s vdd vss
xm64 hdr_x hdr_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xrestore hdr_x vdd_s vss restore
.ends
