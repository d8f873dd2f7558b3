DELVTO alter on a PSP instance inside sg13_lv_pmos
* One PMOS at |VGS| = 0.6 V, |VDS| = 0.6 V. The deck reads the mismatch draw of the
* instance, adds +50 mV and -50 mV to it with alter, and prints the drain current and
* the threshold reported by PSP for each, in an operating point and in a transient.

vs s 0 1.2
vg g 0 0.6
vd d 0 0.6
xp1 d g s s sg13_lv_pmos w=1u l=0.5u

.control
set num_threads=1

* read the drawn value first
let drawn = @n.xp1.nsg13_lv_pmos[delvto]
let plus = drawn + 0.05
let minus = drawn - 0.05
set plus_v = $&plus
set minus_v = $&minus
let drawn_mv = drawn * 1000
echo "drawn_delvto_mv = $&drawn_mv"

* nominal
op
let id0 = 1e6 * i(vd)
echo "id_drawn_ua = $&id0"
print @n.xp1.nsg13_lv_pmos[vth]

* raised by 50 mV
alter @n.xp1.nsg13_lv_pmos[delvto] = $plus_v
op
let idp = 1e6 * i(vd)
echo "id_plus50_ua = $&idp"
print @n.xp1.nsg13_lv_pmos[vth] @n.xp1.nsg13_lv_pmos[delvto]
tran 10p 1n
let idpt = 1e6 * i(vd)[length(i(vd)) - 1]
echo "id_plus50_tran_ua = $&idpt"

* lowered by 50 mV
alter @n.xp1.nsg13_lv_pmos[delvto] = $minus_v
op
let idm = 1e6 * i(vd)
echo "id_minus50_ua = $&idm"
print @n.xp1.nsg13_lv_pmos[vth] @n.xp1.nsg13_lv_pmos[delvto]
.endc
.end
