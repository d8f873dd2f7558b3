* Latch sense amplifier with output hold

.subckt sense_amp bl blb sae dout vdd vss
* isolation, as wide as a precharge pull-up: the sense nodes follow the bitlines while SAE
* is low, and SAE turns them off so the latch does not have to move the 20 fF bitlines.
* A sense node left at ground is recharged from the precharged bitline when SAE falls.
* mos_ss_cold pmos L=0.13 VGS=1.08: 105 uA/um, 63 uA
* Each matched pair below is drawn as two fingers per device, interdigitated (ABAB) with
* dummies, so that sense_t and sense_c are wired as mirror images.
xiso_t sense_t sae bl  vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xiso_c sense_c sae blb vdd sg13_lv_pmos w=0.6u l=0.13u ng=2

* latch, L=0.26 for matching: NMOS sigma VT 3.9 mV um / sqrt(0.26 um2) = 7.6 mV, PMOS
* 2.2 mV um / sqrt(0.13 um2) = 6.1 mV, so both pairs together give an offset sigma of
* 14 mV against a bitline split of over 1 V when SAE fires
* The PMOS are a sixth as strong as the NMOS, so they do not hold up the falling node.
* mos_ss_cold nmos L=0.26 VGS=1.08: 209 uA/um; pmos L=0.26 VGS=1.08: 65 uA/um
xlatch_pt sense_t sense_c vdd  vdd sg13_lv_pmos w=0.5u l=0.26u ng=2
xlatch_pc sense_c sense_t vdd  vdd sg13_lv_pmos w=0.5u l=0.26u ng=2
xlatch_nt sense_t sense_c tail vss sg13_lv_nmos w=1.0u l=0.26u ng=2
xlatch_nc sense_c sense_t tail vss sg13_lv_nmos w=1.0u l=0.26u ng=2

* tail, as wide as one latch NMOS, two fingers about the centre line
* mos_ss_cold nmos L=0.13 VGS=1.08: 206 uA/um, 206 uA
xtail     tail    sae     vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=2

* SAE complement, unit inverter into the four gating inputs below (two unit loads)
* inverter_ss_cold x1 FO2: 70 ps rise, 73 ps fall
xsaeb_p sae_b sae vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsaeb_n sae_b sae vss vss sg13_lv_nmos w=0.3u l=0.13u

* set and reset, NOR2 gated by sae_b
* Each sense node sees 0.9 um of gate here, one unit inverter input, to keep the latch
* light. The stacked PMOS are therefore only 0.6 um and give the slow edge of the read
* path, which still reaches DOUT within the 1 ns allowed after SAE at ss_cold.
xset_p1 set_p sense_c vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xset_p2 set   sae_b   set_p vdd sg13_lv_pmos w=0.6u l=0.13u
xset_n1 set   sense_c vss   vss sg13_lv_nmos w=0.3u l=0.13u
xset_n2 set   sae_b   vss   vss sg13_lv_nmos w=0.3u l=0.13u

xreset_p1 reset_p sense_t vdd     vdd sg13_lv_pmos w=0.6u l=0.13u
xreset_p2 reset   sae_b   reset_p vdd sg13_lv_pmos w=0.6u l=0.13u
xreset_n1 reset   sense_t vss     vss sg13_lv_nmos w=0.3u l=0.13u
xreset_n2 reset   sae_b   vss     vss sg13_lv_nmos w=0.3u l=0.13u

* output hold, two cross-coupled NOR2 x1: stacked PMOS at twice the unit Wp, so each
* gate rises like a unit inverter. hold_b also drives the output inverter (3.7 unit loads).
* inverter_ss_cold x1 FO4: 127 ps rise, 129 ps fall
xhold_p1 hold_p reset  vdd    vdd sg13_lv_pmos w=1.2u l=0.13u
xhold_p2 hold   hold_b hold_p vdd sg13_lv_pmos w=1.2u l=0.13u
xhold_n1 hold   reset  vss    vss sg13_lv_nmos w=0.3u l=0.13u
xhold_n2 hold   hold_b vss    vss sg13_lv_nmos w=0.3u l=0.13u

xholdb_p1 holdb_p set    vdd     vdd sg13_lv_pmos w=1.2u l=0.13u
xholdb_p2 hold_b  hold   holdb_p vdd sg13_lv_pmos w=1.2u l=0.13u
xholdb_n1 hold_b  set    vss     vss sg13_lv_nmos w=0.3u l=0.13u
xholdb_n2 hold_b  hold   vss     vss sg13_lv_nmos w=0.3u l=0.13u

* output, x2 into the sg13g2_buf_2 at DOUT (1.6 um of gate, about one x2 input)
* inverter_ss_cold x2 FO1: 36 ps rise, 39 ps fall
xout_p dout hold_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xout_n dout hold_b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends
