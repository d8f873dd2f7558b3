* NBTI sensor column

* Asymmetric 8T sensor cell
* P1 is the widened load. Fresh, the cell powers up with q high, which holds P1 under
* NBTI stress. q faces blb, so a read of the column gives qb: 0 fresh, 1 tripped.
.subckt sensor_cell bl blb wl rst vdd_s vdd vss
* P1, 1.77 times P2: sets the trip at about 50 mV at tt through the restore race
* mos_tt pmos L=0.5 VGS=0.40: 0.45 uA/um, gm/ID 19.5 (the race runs near threshold)
xp1 q qb vdd_s vdd sg13_lv_pmos w=0.53u l=0.5u
* P2, long channel for matching: sigma VT 2.2 mV um / sqrt(0.15 um2) = 5.7 mV
xp2 qb q vdd_s vdd sg13_lv_pmos w=0.30u l=0.5u
* pull-downs, 3 um2 of gate each: the gate capacitance on each node keeps the reset
* residue under 10 mV, and the area brings NMOS sigma VT down to 2.3 mV. L=1 rather than
* 0.5 halves the standby leakage of the off pull-down at 105 C.
* mos_ff_hot nmos L=1 VGS=0: 16.9 nA/um, 51 nA (6.0/0.5 at 18.0 nA/um: 108 nA)
* mos_ff_hot nmos L=1 VGS=1.32: 120 uA/um, ratio 3.3 against the access device (218 uA/um)
xn1 q qb vss vss sg13_lv_nmos w=3.0u l=1.0u
xn2 qb q vss vss sg13_lv_nmos w=3.0u l=1.0u
* access, L=0.5 to keep the cell ratio against the long pull-downs for the read SNM at
* 105 C. It still writes a 0 against a fresh P1 at sf_cold.
* mos_sf_cold nmos L=0.5 VGS=1.08: 183 uA/um, 91 uA; pmos L=0.5 VGS=1.08: 49 uA/um, 26 uA in P1
xa1 blb wl q vss sg13_lv_nmos w=0.50u l=0.50u
xa2 bl wl qb vss sg13_lv_nmos w=0.50u l=0.50u
* node reset, minimum device for the least overlap charge at release
xr1 q rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xr2 qb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt sensor_column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 rst hdr_n hold_n dis vdd_s vdd vss

* sensor cells, one per row
x0 bl blb wl0 rst vdd_s vdd vss sensor_cell
x1 bl blb wl1 rst vdd_s vdd vss sensor_cell
x2 bl blb wl2 rst vdd_s vdd vss sensor_cell
x3 bl blb wl3 rst vdd_s vdd vss sensor_cell
x4 bl blb wl4 rst vdd_s vdd vss sensor_cell
x5 bl blb wl5 rst vdd_s vdd vss sensor_cell
x6 bl blb wl6 rst vdd_s vdd vss sensor_cell
x7 bl blb wl7 rst vdd_s vdd vss sensor_cell
x8 bl blb wl8 rst vdd_s vdd vss sensor_cell
x9 bl blb wl9 rst vdd_s vdd vss sensor_cell
x10 bl blb wl10 rst vdd_s vdd vss sensor_cell
x11 bl blb wl11 rst vdd_s vdd vss sensor_cell
x12 bl blb wl12 rst vdd_s vdd vss sensor_cell
x13 bl blb wl13 rst vdd_s vdd vss sensor_cell
x14 bl blb wl14 rst vdd_s vdd vss sensor_cell
x15 bl blb wl15 rst vdd_s vdd vss sensor_cell

* header, in series with the restore resistor below
* mos_tt pmos L=0.13 VGS=1.20: about 1 kOhm on. At ss_cold its drive sets most of the
* restore time, which still stays within 25% of typical over the corners, so the
* header is kept at this size rather than moving every trip by widening it.
xhdr hdr_x hdr_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2

* restore resistor, rppd 0.5 x 4 um: 8 squares of 260 Ohm plus heads, 2.2 kOhm
* With the VDD_S capacitance it gives a 50% restore time of about 1 ns. The p-poly
* resistor moves by 10% over the corners and 170 ppm/K, so the restore edge, which
* sets the trip shift, is held steadier than a MOS current limit would hold it.
xres hdr_x vdd_s vss rppd w=0.5u l=4.0u

* hold header, on from the first rising edge after the restore race is decided
* mos_tt pmos L=0.13 VGS=1.20: 173 uA/um, about 100 Ohm on. It holds VDD_S within
* 25 mV of VDD at fs_hot while the 16 cells finish resolving, so the first poll read
* sees a full cell supply (read SNM 93 mV at fs_hot with VDD_S at VDD, 57 mV at 0.95 V).
xhold vdd_s hold_n vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=8

* VDD_S capacitance, PMOS gate to VDD, inverted while VDD_S is low
* 2 x 15 um2 at about 8 fF/um2: 250 fF, larger than the 16 cells' load before they decide
xcap0 vdd vdd_s vdd vdd sg13_lv_pmos w=5.0u l=3.0u ng=2
xcap1 vdd vdd_s vdd vdd sg13_lv_pmos w=5.0u l=3.0u ng=2

* discharge
* mos_ss_cold nmos L=0.13 VGS=1.08: empties 0.5 pF from 1.08 V in about 1 ns
xdis vdd_s dis vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
.ends
