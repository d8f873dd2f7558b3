* Flat sensor column named as an extracted netlist, restore path only, header in two pieces
.subckt sensor_column bl blb rst hdr_n dis vdd_s vdd vss
xm7 x0_q x0_qb vdd_s vdd sg13_lv_pmos w=0.53u l=0.5u
xm8 x0_qb x0_q vdd_s vdd sg13_lv_pmos w=0.3u l=0.5u
xm63 hdr_x hdr_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm64 hdr_x hdr_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xm65 vdd_s dis vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* a resistor of the same model elsewhere in the column
xm66 bl x0_q vss rppd w=0.5u l=4u
xm67 vdd_s hdr_x vss rppd w = 0.5u
+ l = 4u b=0
xm68 vdd vdd_s vdd vdd sg13_lv_pmos w=5u l=3u ng=2
.ends
