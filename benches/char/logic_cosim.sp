logic co-simulation: write, read and one poll through the harness

* Run through benches/char/logic_cosim.py, which compiles the RTL into the
* run folder, sets the corner and checks the waveforms that this deck writes.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include spice/levels/logic.spice

.param vdd=1.20
.temp 27
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* 100 MHz clock, rising edges at 5 ns + k * 10 ns
vclk clks 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clks clk 300

* Access and poll requests
* Inputs change 2 ns after each falling edge. Reset is released after edge 0,
* so edges 1 to 19 run the poll that follows reset. Edge 21 writes 0xA5C3 to
* word 5 with the sensor bit, edge 22 reads word 10, edge 24 starts a poll
* while a write to word 3 is requested, edge 30 requests a poll again while it
* runs, and edge 43 reads word 12 once the poll has ended.
vrst rst_ns 0 PWL(0 0 8n 0 8.1n {vdd})
vce ces 0 PWL(0 0 212n 0 212.1n {vdd} 232n {vdd} 232.1n 0 242n 0 242.1n {vdd} 442n {vdd} 442.1n 0)
vwe wes 0 PWL(0 0 212n 0 212.1n {vdd} 222n {vdd} 222.1n 0 242n 0 242.1n {vdd} 432n {vdd} 432.1n 0)
vswe swes 0 PWL(0 0 212n 0 212.1n {vdd} 222n {vdd} 222.1n 0)
vpoll polls 0 PWL(0 0 242n 0 242.1n {vdd} 252n {vdd} 252.1n 0 302n 0 302.1n {vdd} 312n {vdd} 312.1n 0)
va0 a0s 0 PWL(0 0 212n 0 212.1n {vdd} 222n {vdd} 222.1n 0 242n 0 242.1n {vdd} 432n {vdd} 432.1n 0)
va1 a1s 0 PWL(0 0 222n 0 222.1n {vdd} 432n {vdd} 432.1n 0)
va2 a2s 0 PWL(0 0 212n 0 212.1n {vdd} 222n {vdd} 222.1n 0 432n 0 432.1n {vdd})
va3 a3s 0 PWL(0 0 222n 0 222.1n {vdd} 242n {vdd} 242.1n 0 432n 0 432.1n {vdd})
vsdin sdins 0 PWL(0 0 212n 0 212.1n {vdd} 222n {vdd} 222.1n 0 432n 0 432.1n {vdd})

* Write data 0xA5C3 from edge 21, then 0x5A3C from 252 ns
vd0 d0s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)
vd1 d1s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)
vd2 d2s 0 PWL(0 0 252n 0 252.1n {vdd})
vd3 d3s 0 PWL(0 0 252n 0 252.1n {vdd})
vd4 d4s 0 PWL(0 0 252n 0 252.1n {vdd})
vd5 d5s 0 PWL(0 0 252n 0 252.1n {vdd})
vd6 d6s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)
vd7 d7s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)
vd8 d8s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)
vd9 d9s 0 PWL(0 0 252n 0 252.1n {vdd})
vd10 d10s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)
vd11 d11s 0 PWL(0 0 252n 0 252.1n {vdd})
vd12 d12s 0 PWL(0 0 252n 0 252.1n {vdd})
vd13 d13s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)
vd14 d14s 0 PWL(0 0 252n 0 252.1n {vdd})
vd15 d15s 0 PWL(0 0 212n 0 212.1n {vdd} 252n {vdd} 252.1n 0)

* Sensor column stand-in
* Row k is read at edge 3 + k in the poll after reset, with the pattern 0x4D2B,
* and at edge 26 + k in the requested poll, with 0xB2D4. Its bit appears 1 ns
* after the falling edge of that cycle and holds until the next one.
vsout souts 0 PWL(0 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0 71n 0
+ 71.1n {vdd} 81n {vdd} 81.1n 0 91n 0 91.1n {vdd} 101n {vdd}
+ 101.1n 0 121n 0 121.1n {vdd} 131n {vdd} 131.1n 0 141n 0
+ 141.1n {vdd} 161n {vdd} 161.1n 0 181n 0 181.1n {vdd} 191n {vdd}
+ 191.1n 0 291n 0 291.1n {vdd} 301n {vdd} 301.1n 0 311n 0
+ 311.1n {vdd} 321n {vdd} 321.1n 0 331n 0 331.1n {vdd} 351n {vdd}
+ 351.1n 0 361n 0 361.1n {vdd} 371n {vdd} 371.1n 0 391n 0
+ 391.1n {vdd} 411n {vdd} 411.1n 0 421n 0 421.1n {vdd})

* Source resistance of every input
rrst rst_ns rst_n 300
rce ces ce 300
rwe wes we 300
rswe swes swe 300
rpoll polls poll 300
ra0 a0s a0 300
ra1 a1s a1 300
ra2 a2s a2 300
ra3 a3s a3 300
rsdin sdins sdin 300
rsout souts sout 300
rd0 d0s d0 300
rd1 d1s d1 300
rd2 d2s d2 300
rd3 d3s d3 300
rd4 d4s d4 300
rd5 d5s d5 300
rd6 d6s d6 300
rd7 d7s d7 300
rd8 d8s d8 300
rd9 d9s d9 300
rd10 d10s d10 300
rd11 d11s d11 300
rd12 d12s d12 300
rd13 d13s d13 300
rd14 d14s d14 300
rd15 d15s d15 300

xlogic clk rst_n ce we swe poll a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sdin sout
+ row0 row1 row2 row3 acc rd wr swr
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16
+ collapse reset busy
+ trip0 trip1 trip2 trip3 trip4 trip5 trip6 trip7
+ trip8 trip9 trip10 trip11 trip12 trip13 trip14 trip15 vdd 0 logic_cosim

* Loads
* Each row bit feeds a true and a complement predecoder input, acc the timing
* block, each wdata bit one write driver, and the rest a single gate. Every
* output also carries an estimated 10 fF of wire.
xlrow0a lrow0a row0 vdd 0 sg13g2_inv_2
xlrow0b lrow0b row0 vdd 0 sg13g2_inv_2
xlrow1a lrow1a row1 vdd 0 sg13g2_inv_2
xlrow1b lrow1b row1 vdd 0 sg13g2_inv_2
xlrow2a lrow2a row2 vdd 0 sg13g2_inv_2
xlrow2b lrow2b row2 vdd 0 sg13g2_inv_2
xlrow3a lrow3a row3 vdd 0 sg13g2_inv_2
xlrow3b lrow3b row3 vdd 0 sg13g2_inv_2
xlacc lacc acc vdd 0 sg13g2_inv_4
xlrd lrd rd vdd 0 sg13g2_inv_1
xlwr lwr wr vdd 0 sg13g2_inv_1
xlswr lswr swr vdd 0 sg13g2_inv_1
xlcollapse lcollapse collapse vdd 0 sg13g2_inv_1
xlreset lreset reset vdd 0 sg13g2_inv_1
xlbusy lbusy busy vdd 0 sg13g2_inv_1
xlwd0 lwd0 wd0 vdd 0 sg13g2_inv_2
xlwd1 lwd1 wd1 vdd 0 sg13g2_inv_2
xlwd2 lwd2 wd2 vdd 0 sg13g2_inv_2
xlwd3 lwd3 wd3 vdd 0 sg13g2_inv_2
xlwd4 lwd4 wd4 vdd 0 sg13g2_inv_2
xlwd5 lwd5 wd5 vdd 0 sg13g2_inv_2
xlwd6 lwd6 wd6 vdd 0 sg13g2_inv_2
xlwd7 lwd7 wd7 vdd 0 sg13g2_inv_2
xlwd8 lwd8 wd8 vdd 0 sg13g2_inv_2
xlwd9 lwd9 wd9 vdd 0 sg13g2_inv_2
xlwd10 lwd10 wd10 vdd 0 sg13g2_inv_2
xlwd11 lwd11 wd11 vdd 0 sg13g2_inv_2
xlwd12 lwd12 wd12 vdd 0 sg13g2_inv_2
xlwd13 lwd13 wd13 vdd 0 sg13g2_inv_2
xlwd14 lwd14 wd14 vdd 0 sg13g2_inv_2
xlwd15 lwd15 wd15 vdd 0 sg13g2_inv_2
xlwd16 lwd16 wd16 vdd 0 sg13g2_inv_2
xltrip0 ltrip0 trip0 vdd 0 sg13g2_inv_1
xltrip1 ltrip1 trip1 vdd 0 sg13g2_inv_1
xltrip2 ltrip2 trip2 vdd 0 sg13g2_inv_1
xltrip3 ltrip3 trip3 vdd 0 sg13g2_inv_1
xltrip4 ltrip4 trip4 vdd 0 sg13g2_inv_1
xltrip5 ltrip5 trip5 vdd 0 sg13g2_inv_1
xltrip6 ltrip6 trip6 vdd 0 sg13g2_inv_1
xltrip7 ltrip7 trip7 vdd 0 sg13g2_inv_1
xltrip8 ltrip8 trip8 vdd 0 sg13g2_inv_1
xltrip9 ltrip9 trip9 vdd 0 sg13g2_inv_1
xltrip10 ltrip10 trip10 vdd 0 sg13g2_inv_1
xltrip11 ltrip11 trip11 vdd 0 sg13g2_inv_1
xltrip12 ltrip12 trip12 vdd 0 sg13g2_inv_1
xltrip13 ltrip13 trip13 vdd 0 sg13g2_inv_1
xltrip14 ltrip14 trip14 vdd 0 sg13g2_inv_1
xltrip15 ltrip15 trip15 vdd 0 sg13g2_inv_1

cwrow0 row0 0 10f
cwrow1 row1 0 10f
cwrow2 row2 0 10f
cwrow3 row3 0 10f
cwacc acc 0 10f
cwrd rd 0 10f
cwwr wr 0 10f
cwswr swr 0 10f
cwcollapse collapse 0 10f
cwreset reset 0 10f
cwbusy busy 0 10f
cwwd0 wd0 0 10f
cwwd1 wd1 0 10f
cwwd2 wd2 0 10f
cwwd3 wd3 0 10f
cwwd4 wd4 0 10f
cwwd5 wd5 0 10f
cwwd6 wd6 0 10f
cwwd7 wd7 0 10f
cwwd8 wd8 0 10f
cwwd9 wd9 0 10f
cwwd10 wd10 0 10f
cwwd11 wd11 0 10f
cwwd12 wd12 0 10f
cwwd13 wd13 0 10f
cwwd14 wd14 0 10f
cwwd15 wd15 0 10f
cwwd16 wd16 0 10f
cwtrip0 trip0 0 10f
cwtrip1 trip1 0 10f
cwtrip2 trip2 0 10f
cwtrip3 trip3 0 10f
cwtrip4 trip4 0 10f
cwtrip5 trip5 0 10f
cwtrip6 trip6 0 10f
cwtrip7 trip7 0 10f
cwtrip8 trip8 0 10f
cwtrip9 trip9 0 10f
cwtrip10 trip10 0 10f
cwtrip11 trip11 0 10f
cwtrip12 trip12 0 10f
cwtrip13 trip13 0 10f
cwtrip14 trip14 0 10f
cwtrip15 trip15 0 10f

.control
set num_threads=1
save clk row0 row1 row2 row3 acc rd wr swr
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16
+ collapse reset busy
+ trip0 trip1 trip2 trip3 trip4 trip5 trip6 trip7
+ trip8 trip9 trip10 trip11 trip12 trip13 trip14 trip15
tran 10p 455n 0 20p

* Write the waveforms on a 10 ps grid for the checker
linearize
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata logic_cosim.txt clk row0 row1 row2 row3 acc rd wr swr
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16
+ collapse reset busy
+ trip0 trip1 trip2 trip3 trip4 trip5 trip6 trip7
+ trip8 trip9 trip10 trip11 trip12 trip13 trip14 trip15
echo "logic_cosim: waveforms written"
.endc

.end
