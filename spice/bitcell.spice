* 6T data cell

.subckt bitcell bl blb wl vdd vss
* pull-down, the kit cell's 0.30/0.13; equal to the access device, read SNM 150 mV at fs_hot
* mos_ss_cold nmos L=0.13 VGS=1.08: 206 uA/um
xpd_q  q  qb vss vss sg13_lv_nmos w=0.30u l=0.13u
xpd_qb qb q  vss vss sg13_lv_nmos w=0.30u l=0.13u

* access, the kit cell's 0.30/0.13; 33 uA read current at ss_cold, bitlines split by more than 1 V at SAE
* mos_ss_cold nmos L=0.13 VGS=1.08: 206 uA/um
xpa_q  bl  wl q  vss sg13_lv_nmos w=0.30u l=0.13u
xpa_qb blb wl qb vss sg13_lv_nmos w=0.30u l=0.13u

* load, minimum width so the access device wins a write at every corner
* mos_ff_hot pmos L=0.13 VGS=1.32: 268 uA/um
xpl_q  q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpl_qb qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends
