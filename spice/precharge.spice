* Bitline precharge and equaliser

.subckt precharge bl blb pre_n vdd
xpu_bl  bl  pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpu_blb blb pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xeq     bl  pre_n blb vdd sg13_lv_pmos w=0.4u l=0.13u
.ends
