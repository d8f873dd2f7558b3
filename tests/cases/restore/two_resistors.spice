* Two restore resistors in parallel
.subckt sensor_column bl blb rst hdr_n dis vdd_s vdd vss
xm64 hdr_x hdr_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xm66 hdr_x vdd_s vss rppd w=0.5u l=8u
xm67 vdd_s hdr_x vss rppd w=0.5u l=8u
.ends
