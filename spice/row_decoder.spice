* row_decoder

* address complement, x2 inverter
.subckt row_decoder_complement a a_n vdd vss
* inverter_ss_cold x2 FO2: 63 ps; drives two NAND2 x2 inputs (2.7 copies of x2)
xn a_n a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
* inverter_ss_cold x2 FO2: 60 ps rise, Wp twice Wn as in the unit inverter
xp a_n a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
.ends

* predecode gate, NAND2 x2 into an x4 inverter
.subckt row_decoder_predecode a b line vdd vss
* NAND2 x2: series pair at twice the unit Wn each, stage effort 2 into the x4 inverter
xna mid a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
xnb line_n b mid vss sg13_lv_nmos w=1.2u l=0.13u ng=2
* NAND2 x2 pull-up: one PMOS alone pulls up, so each has the x2 inverter's Wp
xpa line_n a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xpb line_n b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2

* inverter_ss_cold x4 FO4: 106 ps; the line carries four NAND3 x2 inputs plus its wire (about 4.3 copies of x4)
xn line line_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
* inverter_ss_cold x4 FO4: 106 ps rise
xp line line_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=4

* Estimate the predecode line as 40 um of Metal2 along the 16 rows at 0.2 fF/um until the layout exists.
cwire line vss 8f
.ends

* wordline gate, NAND3 x2 into an x8 driver
.subckt row_decoder_driver p q wlen wl vdd vss
* NAND3 x2: three in series at three unit Wn each, WLEN on top since it arrives last
xnq mid_q q vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2
xnp mid_p p mid_q vss sg13_lv_nmos w=1.8u l=0.13u ng=2
xnw wl_n wlen mid_p vss sg13_lv_nmos w=1.8u l=0.13u ng=2
* NAND3 x2 pull-up: stage effort 4 into the x8 driver (inverter_ss_cold x8 FO2: 57 ps)
xpq wl_n q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xpp wl_n p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xpw wl_n wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2

* inverter_ss_cold x8 FO2: 57 ps fall, 76 ps slew; the wordline is about 17 unit loads (2.1 copies of x8)
xn wl wl_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8
* inverter_ss_cold x8 FO2: 55 ps rise, 76 ps slew, against a 0.3 ns limit on the wordline rise
xp wl wl_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=8
.ends

.subckt row_decoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vdd vss

* address complements
xc0 a0 a0_n vdd vss row_decoder_complement
xc1 a1 a1_n vdd vss row_decoder_complement
xc2 a2 a2_n vdd vss row_decoder_complement
xc3 a3 a3_n vdd vss row_decoder_complement

* predecode a1:a0
xp0 a0_n a1_n p0 vdd vss row_decoder_predecode
xp1 a0 a1_n p1 vdd vss row_decoder_predecode
xp2 a0_n a1 p2 vdd vss row_decoder_predecode
xp3 a0 a1 p3 vdd vss row_decoder_predecode

* predecode a3:a2
xq0 a2_n a3_n q0 vdd vss row_decoder_predecode
xq1 a2 a3_n q1 vdd vss row_decoder_predecode
xq2 a2_n a3 q2 vdd vss row_decoder_predecode
xq3 a2 a3 q3 vdd vss row_decoder_predecode

* wordline drivers, row 4j+i from p_i and q_j
xw0 p0 q0 wlen wl0 vdd vss row_decoder_driver
xw1 p1 q0 wlen wl1 vdd vss row_decoder_driver
xw2 p2 q0 wlen wl2 vdd vss row_decoder_driver
xw3 p3 q0 wlen wl3 vdd vss row_decoder_driver
xw4 p0 q1 wlen wl4 vdd vss row_decoder_driver
xw5 p1 q1 wlen wl5 vdd vss row_decoder_driver
xw6 p2 q1 wlen wl6 vdd vss row_decoder_driver
xw7 p3 q1 wlen wl7 vdd vss row_decoder_driver
xw8 p0 q2 wlen wl8 vdd vss row_decoder_driver
xw9 p1 q2 wlen wl9 vdd vss row_decoder_driver
xw10 p2 q2 wlen wl10 vdd vss row_decoder_driver
xw11 p3 q2 wlen wl11 vdd vss row_decoder_driver
xw12 p0 q3 wlen wl12 vdd vss row_decoder_driver
xw13 p1 q3 wlen wl13 vdd vss row_decoder_driver
xw14 p2 q3 wlen wl14 vdd vss row_decoder_driver
xw15 p3 q3 wlen wl15 vdd vss row_decoder_driver
.ends
