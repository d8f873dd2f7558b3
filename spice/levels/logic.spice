* midlife_ctrl co-simulation harness

* The logic runs in Icarus through d_cosim. The run folder must hold
* midlife_ctrl.vvp, compiled from the RTL by midlife/cosim.py, because
* d_cosim looks for it in the current directory of ngspice.
*
* Vector bit order
* The Icarus shim takes the module's input ports in declaration order and
* lays each bus MSB first, and does the same for the output ports. Both
* vectors below follow that order:
*
*   input   0 clk        1 rst_n      2 ce        3 we        4 swe
*           5 poll       6 addr[3]    9 addr[0]  10 din[15]  25 din[0]
*          26 sdin      27 sout
*   output  0 row[3]     3 row[0]     4 acc       5 rd        6 wr
*           7 swr        8 wdata[16] 24 wdata[0] 25 collapse 26 reset
*          27 busy      28 trip[15]  43 trip[0]
*
* Delays
* The chain from the clock pin to a settled output is adc_bridge (20 ps),
* d_cosim (delay, standing for the clock-to-output time of the synthesised
* flops), dac_bridge (100 ps ramp) and a kit buffer. A cosim delay of
* 0.663 ns puts the last output within 10% of VDD of its rail 0.945 ns after
* the clock crosses VDD/2 at ss_cold, and 0.886 ns after it at tt, with the
* loads of the logic_cosim testbench. The timing block is designed for
* 1.0 ns.
*
* Keep the cosim delay off round values. Together with the 20 ps of the
* adc_bridge, a round delay can land an output event on a time point the
* solver reaches anyway, and with kit MOS in the circuit ngspice then stops
* with "timestep too small" at that event.
*
* The adc_bridge thresholds are equal. A band between them would pass the
* clock through an unknown state, and Verilog counts both 0->x and x->1 as
* rising edges, so every flop would be clocked twice.

.subckt logic_cosim clk rst_n ce we swe poll a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sdin sout
+ row0 row1 row2 row3 acc rd wr swr
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16
+ collapse reset busy
+ trip0 trip1 trip2 trip3 trip4 trip5 trip6 trip7
+ trip8 trip9 trip10 trip11 trip12 trip13 trip14 trip15 vdd vss

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.model logic_core d_cosim simulation="ivlng" sim_args=["midlife_ctrl.vvp"]
+ delay=0.663n

* sense amplifier output into the logic
xsout sout_buffered sout vdd vss sg13g2_buf_2

* input bridges
ainputs [clk rst_n ce we swe poll a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sdin sout_buffered]
+ [dclk drst_n dce dwe dswe dpoll da3 da2 da1 da0
+ dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dsdin dsout]
+ logic_in

* logic
acore [dclk drst_n dce dwe dswe dpoll da3 da2 da1 da0
+ dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dsdin dsout]
+ [drow3 drow2 drow1 drow0 dacc drd dwr dswr
+ dwd16 dwd15 dwd14 dwd13 dwd12 dwd11 dwd10 dwd9 dwd8
+ dwd7 dwd6 dwd5 dwd4 dwd3 dwd2 dwd1 dwd0
+ dcollapse dreset dbusy
+ dtrip15 dtrip14 dtrip13 dtrip12 dtrip11 dtrip10 dtrip9 dtrip8
+ dtrip7 dtrip6 dtrip5 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0]
+ logic_core

* output bridges
aoutputs [drow3 drow2 drow1 drow0 dacc drd dwr dswr
+ dwd16 dwd15 dwd14 dwd13 dwd12 dwd11 dwd10 dwd9 dwd8
+ dwd7 dwd6 dwd5 dwd4 dwd3 dwd2 dwd1 dwd0
+ dcollapse dreset dbusy
+ dtrip15 dtrip14 dtrip13 dtrip12 dtrip11 dtrip10 dtrip9 dtrip8
+ dtrip7 dtrip6 dtrip5 dtrip4 dtrip3 dtrip2 dtrip1 dtrip0]
+ [arow3 arow2 arow1 arow0 aacc ard awr aswr
+ awd16 awd15 awd14 awd13 awd12 awd11 awd10 awd9 awd8
+ awd7 awd6 awd5 awd4 awd3 awd2 awd1 awd0
+ acollapse areset abusy
+ atrip15 atrip14 atrip13 atrip12 atrip11 atrip10 atrip9 atrip8
+ atrip7 atrip6 atrip5 atrip4 atrip3 atrip2 atrip1 atrip0]
+ logic_out

* output buffers, x4 where the decoder, the strobe or 17 write drivers load them
xrow0 row0 arow0 vdd vss sg13g2_buf_4
xrow1 row1 arow1 vdd vss sg13g2_buf_4
xrow2 row2 arow2 vdd vss sg13g2_buf_4
xrow3 row3 arow3 vdd vss sg13g2_buf_4
xacc acc aacc vdd vss sg13g2_buf_4
xrd rd ard vdd vss sg13g2_buf_2
xwr wr awr vdd vss sg13g2_buf_2
xswr swr aswr vdd vss sg13g2_buf_2
xwd0 wd0 awd0 vdd vss sg13g2_buf_4
xwd1 wd1 awd1 vdd vss sg13g2_buf_4
xwd2 wd2 awd2 vdd vss sg13g2_buf_4
xwd3 wd3 awd3 vdd vss sg13g2_buf_4
xwd4 wd4 awd4 vdd vss sg13g2_buf_4
xwd5 wd5 awd5 vdd vss sg13g2_buf_4
xwd6 wd6 awd6 vdd vss sg13g2_buf_4
xwd7 wd7 awd7 vdd vss sg13g2_buf_4
xwd8 wd8 awd8 vdd vss sg13g2_buf_4
xwd9 wd9 awd9 vdd vss sg13g2_buf_4
xwd10 wd10 awd10 vdd vss sg13g2_buf_4
xwd11 wd11 awd11 vdd vss sg13g2_buf_4
xwd12 wd12 awd12 vdd vss sg13g2_buf_4
xwd13 wd13 awd13 vdd vss sg13g2_buf_4
xwd14 wd14 awd14 vdd vss sg13g2_buf_4
xwd15 wd15 awd15 vdd vss sg13g2_buf_4
xwd16 wd16 awd16 vdd vss sg13g2_buf_4
xcollapse collapse acollapse vdd vss sg13g2_buf_2
xreset reset areset vdd vss sg13g2_buf_2
xbusy busy abusy vdd vss sg13g2_buf_2
xtrip0 trip0 atrip0 vdd vss sg13g2_buf_2
xtrip1 trip1 atrip1 vdd vss sg13g2_buf_2
xtrip2 trip2 atrip2 vdd vss sg13g2_buf_2
xtrip3 trip3 atrip3 vdd vss sg13g2_buf_2
xtrip4 trip4 atrip4 vdd vss sg13g2_buf_2
xtrip5 trip5 atrip5 vdd vss sg13g2_buf_2
xtrip6 trip6 atrip6 vdd vss sg13g2_buf_2
xtrip7 trip7 atrip7 vdd vss sg13g2_buf_2
xtrip8 trip8 atrip8 vdd vss sg13g2_buf_2
xtrip9 trip9 atrip9 vdd vss sg13g2_buf_2
xtrip10 trip10 atrip10 vdd vss sg13g2_buf_2
xtrip11 trip11 atrip11 vdd vss sg13g2_buf_2
xtrip12 trip12 atrip12 vdd vss sg13g2_buf_2
xtrip13 trip13 atrip13 vdd vss sg13g2_buf_2
xtrip14 trip14 atrip14 vdd vss sg13g2_buf_2
xtrip15 trip15 atrip15 vdd vss sg13g2_buf_2

.ends logic_cosim
