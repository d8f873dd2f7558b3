* Latch sense amplifier with output hold

.subckt sense_amp bl blb sae dout vdd vss
xiso_t sense_t sae bl  vdd sg13_lv_pmos w=0.6u l=0.13u
xiso_c sense_c sae blb vdd sg13_lv_pmos w=0.6u l=0.13u

xlatch_pt sense_t sense_c vdd  vdd sg13_lv_pmos w=0.5u l=0.26u
xlatch_pc sense_c sense_t vdd  vdd sg13_lv_pmos w=0.5u l=0.26u
xlatch_nt sense_t sense_c tail vss sg13_lv_nmos w=1.0u l=0.26u
xlatch_nc sense_c sense_t tail vss sg13_lv_nmos w=1.0u l=0.26u
xtail     tail    sae     vss  vss sg13_lv_nmos w=1.0u l=0.13u

xsaeb_p sae_b sae vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsaeb_n sae_b sae vss vss sg13_lv_nmos w=0.3u l=0.13u

xset_p1 set_p sense_c vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xset_p2 set   sae_b   set_p vdd sg13_lv_pmos w=0.6u l=0.13u
xset_n1 set   sense_c vss   vss sg13_lv_nmos w=0.3u l=0.13u
xset_n2 set   sae_b   vss   vss sg13_lv_nmos w=0.3u l=0.13u

xreset_p1 reset_p sense_t vdd     vdd sg13_lv_pmos w=0.6u l=0.13u
xreset_p2 reset   sae_b   reset_p vdd sg13_lv_pmos w=0.6u l=0.13u
xreset_n1 reset   sense_t vss     vss sg13_lv_nmos w=0.3u l=0.13u
xreset_n2 reset   sae_b   vss     vss sg13_lv_nmos w=0.3u l=0.13u

xhold_p1 hold_p reset  vdd    vdd sg13_lv_pmos w=1.2u l=0.13u
xhold_p2 hold   hold_b hold_p vdd sg13_lv_pmos w=1.2u l=0.13u
xhold_n1 hold   reset  vss    vss sg13_lv_nmos w=0.3u l=0.13u
xhold_n2 hold   hold_b vss    vss sg13_lv_nmos w=0.3u l=0.13u

xholdb_p1 holdb_p set    vdd     vdd sg13_lv_pmos w=1.2u l=0.13u
xholdb_p2 hold_b  hold   holdb_p vdd sg13_lv_pmos w=1.2u l=0.13u
xholdb_n1 hold_b  set    vss     vss sg13_lv_nmos w=0.3u l=0.13u
xholdb_n2 hold_b  hold   vss     vss sg13_lv_nmos w=0.3u l=0.13u

xout_p dout hold_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xout_n dout hold_b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends
