* Bitline write driver

.subckt write_driver bl blb data wden vdd vss
xwden_p wden_b wden vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xwden_n wden_b wden vss vss sg13_lv_nmos w=0.3u l=0.13u
xdata_p data_b data vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdata_n data_b data vss vss sg13_lv_nmos w=0.3u l=0.13u

xgate_bl_p1 gate_bl_p wden_b vdd       vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_bl_p2 gate_bl   data   gate_bl_p vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_bl_n1 gate_bl   wden_b vss       vss sg13_lv_nmos w=0.3u l=0.13u
xgate_bl_n2 gate_bl   data   vss       vss sg13_lv_nmos w=0.3u l=0.13u

xgate_blb_p1 gate_blb_p wden_b vdd        vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_blb_p2 gate_blb   data_b gate_blb_p vdd sg13_lv_pmos w=1.2u l=0.13u
xgate_blb_n1 gate_blb   wden_b vss        vss sg13_lv_nmos w=0.3u l=0.13u
xgate_blb_n2 gate_blb   data_b vss        vss sg13_lv_nmos w=0.3u l=0.13u

xpull_bl  bl  gate_bl  vss vss sg13_lv_nmos w=1.0u l=0.13u
xpull_blb blb gate_blb vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends
