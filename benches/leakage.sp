Standby leakage of the data array and sensor column

.include spice/levels/array_column.spice
.include spice/precharge.spice

* The array, the precharge and the sensor column each have a supply of their own, and
* the leakage is the sum of the three. Every gate driver sits on vdrive, so the drivers'
* own leakage stays out.
varray varray 0 {vdd}
vprecharge vprecharge 0 {vdd}
vsensor vsensor 0 {vdd}
vdrive vdrive 0 {vdd}

* data array
xarray0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column
xarray15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varray 0 array_column

* sensor column, idle with VDD_S restored through its header; placed here as the cell
* itself, so that its inner nodes are named as in the schematic on the extracted column too
xsensor bl16 blb16 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rst hdr_n hold_n dis vdd_s vsensor 0 sensor_column

* bitline precharge, on
xprecharge0 bl0 blb0 pre_n vprecharge precharge
xprecharge1 bl1 blb1 pre_n vprecharge precharge
xprecharge2 bl2 blb2 pre_n vprecharge precharge
xprecharge3 bl3 blb3 pre_n vprecharge precharge
xprecharge4 bl4 blb4 pre_n vprecharge precharge
xprecharge5 bl5 blb5 pre_n vprecharge precharge
xprecharge6 bl6 blb6 pre_n vprecharge precharge
xprecharge7 bl7 blb7 pre_n vprecharge precharge
xprecharge8 bl8 blb8 pre_n vprecharge precharge
xprecharge9 bl9 blb9 pre_n vprecharge precharge
xprecharge10 bl10 blb10 pre_n vprecharge precharge
xprecharge11 bl11 blb11 pre_n vprecharge precharge
xprecharge12 bl12 blb12 pre_n vprecharge precharge
xprecharge13 bl13 blb13 pre_n vprecharge precharge
xprecharge14 bl14 blb14 pre_n vprecharge precharge
xprecharge15 bl15 blb15 pre_n vprecharge precharge
xprecharge16 bl16 blb16 pre_n vprecharge precharge

* wordline drivers, every wordline low
xdriver0 wl0 0 vdrive 0 sg13g2_buf_2
xdriver1 wl1 0 vdrive 0 sg13g2_buf_2
xdriver2 wl2 0 vdrive 0 sg13g2_buf_2
xdriver3 wl3 0 vdrive 0 sg13g2_buf_2
xdriver4 wl4 0 vdrive 0 sg13g2_buf_2
xdriver5 wl5 0 vdrive 0 sg13g2_buf_2
xdriver6 wl6 0 vdrive 0 sg13g2_buf_2
xdriver7 wl7 0 vdrive 0 sg13g2_buf_2
xdriver8 wl8 0 vdrive 0 sg13g2_buf_2
xdriver9 wl9 0 vdrive 0 sg13g2_buf_2
xdriver10 wl10 0 vdrive 0 sg13g2_buf_2
xdriver11 wl11 0 vdrive 0 sg13g2_buf_2
xdriver12 wl12 0 vdrive 0 sg13g2_buf_2
xdriver13 wl13 0 vdrive 0 sg13g2_buf_2
xdriver14 wl14 0 vdrive 0 sg13g2_buf_2
xdriver15 wl15 0 vdrive 0 sg13g2_buf_2

* precharge and sensor controls, all low
xdriver_pre pre_n 0 vdrive 0 sg13g2_buf_2
xdriver_hdr hdr_n 0 vdrive 0 sg13g2_buf_2
xdriver_hold hold_n 0 vdrive 0 sg13g2_buf_2
xdriver_dis dis 0 vdrive 0 sg13g2_buf_2
xdriver_rst rst 0 vdrive 0 sg13g2_buf_2

* Checkerboard, q high where row plus column is even. Only q is set, and qb follows
* from the cell's own inverter.
.ic v(xarray0.xcell0.q)={vdd} v(xarray0.xcell1.q)=0 v(xarray0.xcell2.q)={vdd} v(xarray0.xcell3.q)=0 v(xarray0.xcell4.q)={vdd} v(xarray0.xcell5.q)=0 v(xarray0.xcell6.q)={vdd} v(xarray0.xcell7.q)=0
+ v(xarray0.xcell8.q)={vdd} v(xarray0.xcell9.q)=0 v(xarray0.xcell10.q)={vdd} v(xarray0.xcell11.q)=0 v(xarray0.xcell12.q)={vdd} v(xarray0.xcell13.q)=0 v(xarray0.xcell14.q)={vdd} v(xarray0.xcell15.q)=0
.ic v(xarray1.xcell0.q)=0 v(xarray1.xcell1.q)={vdd} v(xarray1.xcell2.q)=0 v(xarray1.xcell3.q)={vdd} v(xarray1.xcell4.q)=0 v(xarray1.xcell5.q)={vdd} v(xarray1.xcell6.q)=0 v(xarray1.xcell7.q)={vdd}
+ v(xarray1.xcell8.q)=0 v(xarray1.xcell9.q)={vdd} v(xarray1.xcell10.q)=0 v(xarray1.xcell11.q)={vdd} v(xarray1.xcell12.q)=0 v(xarray1.xcell13.q)={vdd} v(xarray1.xcell14.q)=0 v(xarray1.xcell15.q)={vdd}
.ic v(xarray2.xcell0.q)={vdd} v(xarray2.xcell1.q)=0 v(xarray2.xcell2.q)={vdd} v(xarray2.xcell3.q)=0 v(xarray2.xcell4.q)={vdd} v(xarray2.xcell5.q)=0 v(xarray2.xcell6.q)={vdd} v(xarray2.xcell7.q)=0
+ v(xarray2.xcell8.q)={vdd} v(xarray2.xcell9.q)=0 v(xarray2.xcell10.q)={vdd} v(xarray2.xcell11.q)=0 v(xarray2.xcell12.q)={vdd} v(xarray2.xcell13.q)=0 v(xarray2.xcell14.q)={vdd} v(xarray2.xcell15.q)=0
.ic v(xarray3.xcell0.q)=0 v(xarray3.xcell1.q)={vdd} v(xarray3.xcell2.q)=0 v(xarray3.xcell3.q)={vdd} v(xarray3.xcell4.q)=0 v(xarray3.xcell5.q)={vdd} v(xarray3.xcell6.q)=0 v(xarray3.xcell7.q)={vdd}
+ v(xarray3.xcell8.q)=0 v(xarray3.xcell9.q)={vdd} v(xarray3.xcell10.q)=0 v(xarray3.xcell11.q)={vdd} v(xarray3.xcell12.q)=0 v(xarray3.xcell13.q)={vdd} v(xarray3.xcell14.q)=0 v(xarray3.xcell15.q)={vdd}
.ic v(xarray4.xcell0.q)={vdd} v(xarray4.xcell1.q)=0 v(xarray4.xcell2.q)={vdd} v(xarray4.xcell3.q)=0 v(xarray4.xcell4.q)={vdd} v(xarray4.xcell5.q)=0 v(xarray4.xcell6.q)={vdd} v(xarray4.xcell7.q)=0
+ v(xarray4.xcell8.q)={vdd} v(xarray4.xcell9.q)=0 v(xarray4.xcell10.q)={vdd} v(xarray4.xcell11.q)=0 v(xarray4.xcell12.q)={vdd} v(xarray4.xcell13.q)=0 v(xarray4.xcell14.q)={vdd} v(xarray4.xcell15.q)=0
.ic v(xarray5.xcell0.q)=0 v(xarray5.xcell1.q)={vdd} v(xarray5.xcell2.q)=0 v(xarray5.xcell3.q)={vdd} v(xarray5.xcell4.q)=0 v(xarray5.xcell5.q)={vdd} v(xarray5.xcell6.q)=0 v(xarray5.xcell7.q)={vdd}
+ v(xarray5.xcell8.q)=0 v(xarray5.xcell9.q)={vdd} v(xarray5.xcell10.q)=0 v(xarray5.xcell11.q)={vdd} v(xarray5.xcell12.q)=0 v(xarray5.xcell13.q)={vdd} v(xarray5.xcell14.q)=0 v(xarray5.xcell15.q)={vdd}
.ic v(xarray6.xcell0.q)={vdd} v(xarray6.xcell1.q)=0 v(xarray6.xcell2.q)={vdd} v(xarray6.xcell3.q)=0 v(xarray6.xcell4.q)={vdd} v(xarray6.xcell5.q)=0 v(xarray6.xcell6.q)={vdd} v(xarray6.xcell7.q)=0
+ v(xarray6.xcell8.q)={vdd} v(xarray6.xcell9.q)=0 v(xarray6.xcell10.q)={vdd} v(xarray6.xcell11.q)=0 v(xarray6.xcell12.q)={vdd} v(xarray6.xcell13.q)=0 v(xarray6.xcell14.q)={vdd} v(xarray6.xcell15.q)=0
.ic v(xarray7.xcell0.q)=0 v(xarray7.xcell1.q)={vdd} v(xarray7.xcell2.q)=0 v(xarray7.xcell3.q)={vdd} v(xarray7.xcell4.q)=0 v(xarray7.xcell5.q)={vdd} v(xarray7.xcell6.q)=0 v(xarray7.xcell7.q)={vdd}
+ v(xarray7.xcell8.q)=0 v(xarray7.xcell9.q)={vdd} v(xarray7.xcell10.q)=0 v(xarray7.xcell11.q)={vdd} v(xarray7.xcell12.q)=0 v(xarray7.xcell13.q)={vdd} v(xarray7.xcell14.q)=0 v(xarray7.xcell15.q)={vdd}
.ic v(xarray8.xcell0.q)={vdd} v(xarray8.xcell1.q)=0 v(xarray8.xcell2.q)={vdd} v(xarray8.xcell3.q)=0 v(xarray8.xcell4.q)={vdd} v(xarray8.xcell5.q)=0 v(xarray8.xcell6.q)={vdd} v(xarray8.xcell7.q)=0
+ v(xarray8.xcell8.q)={vdd} v(xarray8.xcell9.q)=0 v(xarray8.xcell10.q)={vdd} v(xarray8.xcell11.q)=0 v(xarray8.xcell12.q)={vdd} v(xarray8.xcell13.q)=0 v(xarray8.xcell14.q)={vdd} v(xarray8.xcell15.q)=0
.ic v(xarray9.xcell0.q)=0 v(xarray9.xcell1.q)={vdd} v(xarray9.xcell2.q)=0 v(xarray9.xcell3.q)={vdd} v(xarray9.xcell4.q)=0 v(xarray9.xcell5.q)={vdd} v(xarray9.xcell6.q)=0 v(xarray9.xcell7.q)={vdd}
+ v(xarray9.xcell8.q)=0 v(xarray9.xcell9.q)={vdd} v(xarray9.xcell10.q)=0 v(xarray9.xcell11.q)={vdd} v(xarray9.xcell12.q)=0 v(xarray9.xcell13.q)={vdd} v(xarray9.xcell14.q)=0 v(xarray9.xcell15.q)={vdd}
.ic v(xarray10.xcell0.q)={vdd} v(xarray10.xcell1.q)=0 v(xarray10.xcell2.q)={vdd} v(xarray10.xcell3.q)=0 v(xarray10.xcell4.q)={vdd} v(xarray10.xcell5.q)=0 v(xarray10.xcell6.q)={vdd} v(xarray10.xcell7.q)=0
+ v(xarray10.xcell8.q)={vdd} v(xarray10.xcell9.q)=0 v(xarray10.xcell10.q)={vdd} v(xarray10.xcell11.q)=0 v(xarray10.xcell12.q)={vdd} v(xarray10.xcell13.q)=0 v(xarray10.xcell14.q)={vdd} v(xarray10.xcell15.q)=0
.ic v(xarray11.xcell0.q)=0 v(xarray11.xcell1.q)={vdd} v(xarray11.xcell2.q)=0 v(xarray11.xcell3.q)={vdd} v(xarray11.xcell4.q)=0 v(xarray11.xcell5.q)={vdd} v(xarray11.xcell6.q)=0 v(xarray11.xcell7.q)={vdd}
+ v(xarray11.xcell8.q)=0 v(xarray11.xcell9.q)={vdd} v(xarray11.xcell10.q)=0 v(xarray11.xcell11.q)={vdd} v(xarray11.xcell12.q)=0 v(xarray11.xcell13.q)={vdd} v(xarray11.xcell14.q)=0 v(xarray11.xcell15.q)={vdd}
.ic v(xarray12.xcell0.q)={vdd} v(xarray12.xcell1.q)=0 v(xarray12.xcell2.q)={vdd} v(xarray12.xcell3.q)=0 v(xarray12.xcell4.q)={vdd} v(xarray12.xcell5.q)=0 v(xarray12.xcell6.q)={vdd} v(xarray12.xcell7.q)=0
+ v(xarray12.xcell8.q)={vdd} v(xarray12.xcell9.q)=0 v(xarray12.xcell10.q)={vdd} v(xarray12.xcell11.q)=0 v(xarray12.xcell12.q)={vdd} v(xarray12.xcell13.q)=0 v(xarray12.xcell14.q)={vdd} v(xarray12.xcell15.q)=0
.ic v(xarray13.xcell0.q)=0 v(xarray13.xcell1.q)={vdd} v(xarray13.xcell2.q)=0 v(xarray13.xcell3.q)={vdd} v(xarray13.xcell4.q)=0 v(xarray13.xcell5.q)={vdd} v(xarray13.xcell6.q)=0 v(xarray13.xcell7.q)={vdd}
+ v(xarray13.xcell8.q)=0 v(xarray13.xcell9.q)={vdd} v(xarray13.xcell10.q)=0 v(xarray13.xcell11.q)={vdd} v(xarray13.xcell12.q)=0 v(xarray13.xcell13.q)={vdd} v(xarray13.xcell14.q)=0 v(xarray13.xcell15.q)={vdd}
.ic v(xarray14.xcell0.q)={vdd} v(xarray14.xcell1.q)=0 v(xarray14.xcell2.q)={vdd} v(xarray14.xcell3.q)=0 v(xarray14.xcell4.q)={vdd} v(xarray14.xcell5.q)=0 v(xarray14.xcell6.q)={vdd} v(xarray14.xcell7.q)=0
+ v(xarray14.xcell8.q)={vdd} v(xarray14.xcell9.q)=0 v(xarray14.xcell10.q)={vdd} v(xarray14.xcell11.q)=0 v(xarray14.xcell12.q)={vdd} v(xarray14.xcell13.q)=0 v(xarray14.xcell14.q)={vdd} v(xarray14.xcell15.q)=0
.ic v(xarray15.xcell0.q)=0 v(xarray15.xcell1.q)={vdd} v(xarray15.xcell2.q)=0 v(xarray15.xcell3.q)={vdd} v(xarray15.xcell4.q)=0 v(xarray15.xcell5.q)={vdd} v(xarray15.xcell6.q)=0 v(xarray15.xcell7.q)={vdd}
+ v(xarray15.xcell8.q)=0 v(xarray15.xcell9.q)={vdd} v(xarray15.xcell10.q)=0 v(xarray15.xcell11.q)={vdd} v(xarray15.xcell12.q)=0 v(xarray15.xcell13.q)={vdd} v(xarray15.xcell14.q)=0 v(xarray15.xcell15.q)={vdd}

.ic v(xsensor.x0.q)={vdd} v(xsensor.x1.q)=0 v(xsensor.x2.q)={vdd} v(xsensor.x3.q)=0 v(xsensor.x4.q)={vdd} v(xsensor.x5.q)=0 v(xsensor.x6.q)={vdd} v(xsensor.x7.q)=0
+ v(xsensor.x8.q)={vdd} v(xsensor.x9.q)=0 v(xsensor.x10.q)={vdd} v(xsensor.x11.q)=0 v(xsensor.x12.q)={vdd} v(xsensor.x13.q)=0 v(xsensor.x14.q)={vdd} v(xsensor.x15.q)=0

.save i(varray) i(vprecharge) i(vsensor) v(xarray0.xcell0.q) v(xarray0.xcell1.q)
+ v(xsensor.x0.q) v(xsensor.x1.q)

.control
set num_threads=1
tran 0.1n 100n

* average over the second half, in two parts to show that it has settled
let total = -(i(varray) + i(vprecharge) + i(vsensor))
meas tran early avg total from=50n to=75n
meas tran late avg total from=75n to=100n
meas tran array avg i(varray) from=50n to=100n
meas tran precharge avg i(vprecharge) from=50n to=100n
meas tran sensor avg i(vsensor) from=50n to=100n

* a cell of each kind and value at the end
meas tran array_one find v(xarray0.xcell0.q) at=100n
meas tran array_zero find v(xarray0.xcell1.q) at=100n
meas tran sensor_one find v(xsensor.x0.q) at=100n
meas tran sensor_zero find v(xsensor.x1.q) at=100n

let leakage = (early + late) / 2 * 1e6
let array_ua = -array * 1e6
let bitline_ua = -precharge * 1e6
let sensor_ua = -sensor * 1e6
let drift = (late - early) / late * 100
echo leakage_ua = $&leakage
echo leakage_array_ua = $&array_ua
echo leakage_bitline_ua = $&bitline_ua
echo leakage_sensor_ua = $&sensor_ua
echo leakage_drift_pct = $&drift
.endc
.end
