* Clock phases and sensor controls

* Gates of this block. Widths are set at each instance, with the reason there.
.subckt timing_inv a y vdd vss wn=0.3u wp=0.6u ng=1 l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng={ng}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng={ng}
.ends

.subckt timing_nand2 a b y vdd vss wn=0.6u wp=0.6u ng=1
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends

.subckt timing_nor2 a b y vdd vss wn=0.3u wp=1.2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt timing clk acc rd wr swr collapse reset wlen sae pre_n wden wden_s hdr_n hold_n dis rst
+ vdd vss

* clock buffer
* inverter_tt x2 FO2: 38 ps; x2 then x4 so the pin sees one x2 input
xclk1 clk clk_n vdd vss timing_inv wn=0.6u wp=1.2u ng=2
* inverter_tt x4 FO4: 66 ps; clk_b feeds the WLEN gate and the precharge chain
xclk2 clk_n clk_b vdd vss timing_inv wn=1.2u wp=2.4u ng=4

* decode replica
* acc leaves the logic through the same sg13g2_buf_4 as the row address, then passes
* copies of the decoder's complement inverter, predecode NAND2 and x4 line driver with
* the line's 8 fF, so acc_line settles no earlier than the predecoded lines.
xrep1 acc acc_c vdd vss timing_inv wn=0.6u wp=1.2u ng=2
xrep2 acc_c vdd acc_p vdd vss timing_nand2 wn=1.2u wp=1.2u ng=2
xrep3 acc_p acc_line vdd vss timing_inv wn=1.2u wp=2.4u ng=4
crep acc_line vss 8f

* setup margin
* Four x1 stages, about 0.3 ns at tt (inverter_tt x1 FO4: 80 ps), keep WLEN off the
* wordline NAND3 until the address has settled there.
xmar1 acc_line acc_m1 vdd vss timing_inv
xmar2 acc_m1 acc_m2 vdd vss timing_inv
xmar3 acc_m2 acc_m3 vdd vss timing_inv
xmar4 acc_m3 acc_ready_n vdd vss timing_inv
xmar5 acc_ready_n acc_ready vdd vss timing_inv wn=0.6u wp=1.2u ng=2

* wordline enable, high while CLK is high and the decode has settled
xwl1 acc_ready clk_b wlen_n vdd vss timing_nand2 wn=1.2u wp=1.2u ng=2
* inverter_ss_cold x8 FO4: 103 ps; WLEN carries 16 NAND3 inputs and 50 um of wire, about 90 fF
xwl2 wlen_n wlen vdd vss timing_inv wn=2.4u wp=4.8u ng=8

* write enables
xwd1 wlen wr wden_n vdd vss timing_nand2 wn=0.6u wp=0.6u
* inverter_tt x4 FO4: 66 ps; 16 write drivers, about 25 fF
xwd2 wden_n wden vdd vss timing_inv wn=1.2u wp=2.4u ng=4
xws1 wlen swr wden_s_n vdd vss timing_nand2 wn=0.6u wp=0.6u
* inverter_tt x1 FO2: 43 ps; one write driver
xws2 wden_s_n wden_s vdd vss timing_inv

* sense enable, from the falling clock edge of a read cycle
* Four stages on clk_n keep the phase of CLK_N and let the wordline start to fall before
* SAE isolates the sense amplifiers.
xsa1 clk_n clk_d1 vdd vss timing_inv
xsa2 clk_d1 clk_d2 vdd vss timing_inv
xsa3 clk_d2 clk_d3 vdd vss timing_inv
xsa3b clk_d3 clk_d4 vdd vss timing_inv
xsa4 clk_d4 rd sae_n vdd vss timing_nand2 wn=1.2u wp=1.2u ng=2
* inverter_ss_cold x8 FO4: 103 ps; 17 sense amplifiers, about 80 fF
xsa5 sae_n sae vdd vss timing_inv wn=2.4u wp=4.8u ng=8

* precharge, low while CLK is low, delayed past SAE and the wordline fall
xpc1 clk_b pre_d1 vdd vss timing_inv
xpc2 pre_d1 pre_d2 vdd vss timing_inv
xpc3 pre_d2 pre_d3 vdd vss timing_inv
xpc4 pre_d3 pre_d4 vdd vss timing_inv
xpc5 pre_d4 pre_d5 vdd vss timing_inv wn=0.6u wp=1.2u ng=2
* inverter_ss_cold x8 FO4: 103 ps; 17 precharge units, about 50 fF
xpc6 pre_d5 pre_n vdd vss timing_inv wn=2.4u wp=4.8u ng=8

* sensor controls
* HDR_N = COLLAPSE or DIS on; DIS = (COLLAPSE or RST on) and HDR_N off; RST = RESET.
* Each condition is sensed from the driven line itself, so the header is off before
* the discharge starts, RST is low before the discharge stops, and the discharge is
* off before the header turns on, whatever the corner.
xcol1 collapse collapse_n vdd vss timing_inv

* reset window, CLK high from about 2 ns after its rising edge
* RST follows RESET only inside this window, so it falls at the falling edge after the
* poll edge and has settled long before COLLAPSE falls at the next rising edge. The
* 2 ns wait keeps RST low at that edge, while RESET is still high for the logic's
* 1.0 ns settling time.
* L=1 inverters, about 0.5 ns a stage into the next stage's 7 fF gate at tt
xrw1 clk_b late1_n vdd vss timing_inv l=1.0u
xrw2 late1_n late2 vdd vss timing_inv l=1.0u
xrw3 late2 late3_n vdd vss timing_inv l=1.0u
xrw4 late3_n clk_late vdd vss timing_inv l=1.0u
xrw5 clk_b clk_late window_n vdd vss timing_nand2
xrw6 window_n window vdd vss timing_inv

* reset line driver
* The pull-down is a long, narrow NMOS, so RST falls in about 2 ns. A slow release lets
* the reset devices carry away most of the charge their gate overlap couples onto
* the storage nodes, which keeps both nodes near ground for the restore.
xrs1 reset window reset_n vdd vss timing_nand2
* mos_ss_cold pmos L=0.13 VGS=1.08: strong pull-up, RST rises within 0.3 ns into 25 fF
xrs2 rst reset_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
* mos_tt nmos L=2.0 VGS=1.20: about 12 uA into 25 fF, a 2 ns fall
xrs3 rst reset_n vss vss sg13_lv_nmos w=0.3u l=2.0u

* RST sense, low threshold: rst_low goes high once RST is under about 0.3 V
* Strong NMOS against a weak long PMOS puts the switching point low.
xrl1 rst_low rst vss vss sg13_lv_nmos w=1.0u l=0.13u
xrl2 rst_low rst vdd vdd sg13_lv_pmos w=0.15u l=1.0u

* header sense, high threshold: hdr_low goes low only once HDR_N and HOLD_N are both
* above about 0.9 V. Strong PMOS against weak long NMOS in series put the switching point high.
xhs1 hdr_low hdr_n hs_mid vss sg13_lv_nmos w=0.15u l=1.0u
xhs2 hs_mid hold_n vss vss sg13_lv_nmos w=0.15u l=1.0u
xhs3 hdr_low hdr_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xhs4 hdr_low hold_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* DIS sense, low threshold: dis_low goes high once DIS is under about 0.3 V
xds1 dis_low dis vss vss sg13_lv_nmos w=1.0u l=0.13u
xds2 dis_low dis vdd vdd sg13_lv_pmos w=0.15u l=1.0u

* discharge gate
* dis_keep = COLLAPSE_N and RST low, the condition for no discharge
xdg1 collapse_n rst_low dis_keep_n vdd vss timing_nand2
xdg2 dis_keep_n dis_keep vdd vss timing_inv
xdg3 dis_keep hdr_low dis_pre vdd vss timing_nor2
xdg4 dis_pre dis_b vdd vss timing_inv
xdg5 dis_b dis vdd vss timing_inv wn=0.6u wp=1.2u ng=2

* header gate
* HDR_N = NAND(COLLAPSE_N, DIS low). The driver is strong both ways because the
* restore edge is set by the resistor and capacitor on VDD_S, not by this gate.
xhg1 collapse_n dis_low hdr_on_n vdd vss timing_nand2
xhg2 hdr_on_n hdr_on vdd vss timing_inv
* inverter_tt x4 FO4: 66 ps; the header gate and its sense inverter, about 6 fF
xhg3 hdr_on hdr_n vdd vss timing_inv wn=1.2u wp=2.4u ng=4

* hold header gate, on from the first rising edge after the restore
* The race on VDD_S is decided within about 5 ns of the restore start at every corner,
* and the rising edge that starts the first poll read comes about 8 ns after it. From
* then on the hold header keeps VDD_S at VDD, so the first read sees a full cell supply.
* COLLAPSE clears the flop at once, and HOLD_N follows the restore header off.
xhf hold_q clk_b vdd collapse_n vdd vss sg13g2_dfrbpq_1
xhh1 hold_q hdr_on hold_on_n vdd vss timing_nand2
xhh2 hold_on_n hold_on vdd vss timing_inv wn=0.6u wp=1.2u ng=2
* inverter_tt x4 FO4: 66 ps; the hold header gate and its sense inverter, about 12 fF
xhh3 hold_on hold_n vdd vss timing_inv wn=1.2u wp=2.4u ng=4
.ends

