* Bitline precharge and equaliser

.subckt precharge bl blb pre_n vdd
* pull-ups, a bitline of about 20 fF back from ground to within 20 mV of VDD in about
* 0.5 ns at ss_cold, a tenth of the low half
* mos_ss_cold pmos L=0.13 VGS=1.08: 105 uA/um, 63 uA
xpu_bl  bl  pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpu_blb blb pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* equaliser, two thirds of a pull-up: shares the charge of the high bitline with the low
* one and holds the pair within 10 mV of each other at the next rising edge
* mos_ss_cold pmos L=0.13 VGS=1.08: 105 uA/um, 42 uA
xeq     bl  pre_n blb vdd sg13_lv_pmos w=0.4u l=0.13u
.ends
