* Bitline write driver

.subckt write_driver bl blb data wden vdd vss
* WDEN complement, unit inverter into both gating NOR2 (3.3 unit loads)
* inverter_ss_cold x1 FO4: 127 ps rise, 129 ps fall
xwden_p wden_b wden vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xwden_n wden_b wden vss vss sg13_lv_nmos w=0.3u l=0.13u

* data complement, unit inverter into one gating NOR2 (1.7 unit loads)
* inverter_ss_cold x1 FO2: 70 ps rise, 73 ps fall
xdata_p data_b data vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdata_n data_b data vss vss sg13_lv_nmos w=0.3u l=0.13u

* pull-down gates, NOR2 x1: stacked PMOS at twice the unit Wp, so a pull-down turns on
* as fast as from a unit inverter into about one unit load
* inverter_ss_cold x1 FO1: 42 ps rise
xgate_bl_p1 gate_bl_p wden_b vdd       vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_bl_p2 gate_bl   data   gate_bl_p vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_bl_n1 gate_bl   wden_b vss       vss sg13_lv_nmos w=0.3u l=0.13u
xgate_bl_n2 gate_bl   data   vss       vss sg13_lv_nmos w=0.3u l=0.13u

xgate_blb_p1 gate_blb_p wden_b vdd        vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_blb_p2 gate_blb   data_b gate_blb_p vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_blb_n1 gate_blb   wden_b vss        vss sg13_lv_nmos w=0.3u l=0.13u
xgate_blb_n2 gate_blb   data_b vss        vss sg13_lv_nmos w=0.3u l=0.13u

* bitline pull-downs, nine times the current of a sensor's P1 at sf_cold, so the bitline
* stays near ground while the access device overpowers P1
* mos_sf_cold nmos L=0.13 VGS=1.08: 230 uA/um; pmos L=0.5 VGS=1.08: 49 uA/um, 26 uA in P1
* mos_ss_cold nmos L=0.13 VGS=1.08: 206 uA/um, a 20 fF bitline from VDD to ground in about 0.1 ns
xpull_bl  bl  gate_bl  vss vss sg13_lv_nmos w=1.0u l=0.13u
xpull_blb blb gate_blb vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends
