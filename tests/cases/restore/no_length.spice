* Restore resistor left at the model's default length
.subckt sensor_column bl blb rst hdr_n dis vdd_s vdd vss
xm64 hdr_x hdr_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xm67 vdd_s hdr_x vss rppd w=0.5u
.ends
