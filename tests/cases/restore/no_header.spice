* Restore resistor with no header gated by hdr_n
.subckt sensor_column bl blb rst hdr_n dis vdd_s vdd vss
xm64 hdr_x dis vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xm67 vdd_s hdr_x vss rppd w=0.5u l=4u
.ends
