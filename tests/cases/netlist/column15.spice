* Sensor column that lost row 7

.subckt cell bl blb wl rst vdd_s vdd vss
xp1 q qb vdd_s vdd sg13_lv_pmos w=0.55u l=0.5u
xp2 qb q vdd_s vdd sg13_lv_pmos w=0.30u l=0.5u
xn1 q qb vss vss sg13_lv_nmos w=3.0u l=1.0u
xn2 qb q vss vss sg13_lv_nmos w=3.0u l=1.0u
xa1 blb wl q vss sg13_lv_nmos w=0.50u l=0.26u
xa2 bl wl qb vss sg13_lv_nmos w=0.50u l=0.26u
xr1 q rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xr2 qb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends cell

.SUBCKT sensor_column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 rst hdr_n dis vdd_s vdd vss
x10 bl blb wl10 rst vdd_s vdd vss cell
x0 bl blb wl0 rst vdd_s vdd vss cell
x1 bl blb wl1 rst vdd_s vdd vss cell
x2 bl blb wl2 rst vdd_s vdd vss cell
x3 bl blb wl3 rst vdd_s vdd vss cell
x4 bl blb wl4 rst vdd_s vdd vss cell
x5 bl blb wl5 rst vdd_s vdd vss cell
x6 bl blb wl6 rst vdd_s vdd vss cell
x8 bl blb wl8 rst vdd_s vdd vss cell
x9 bl blb wl9 rst vdd_s vdd vss cell
x15 bl blb wl15 rst vdd_s vdd vss cell
x11 bl blb wl11 rst vdd_s vdd vss cell
x12 bl blb wl12 rst vdd_s vdd vss cell
x13 bl blb wl13 rst vdd_s vdd vss cell
x14 bl blb wl14 rst vdd_s
+ vdd vss cell
xhdr hdr_x hdr_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xres hdr_x vdd_s vss rppd w=0.5u l=4.0u
xcap0 vdd vdd_s vdd vdd sg13_lv_pmos w=5.0u l=3.0u ng=2
xdis vdd_s dis vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
.ENDS sensor_column
