# Sensor read SNM at the hot corners

The sensor_snm bench takes the read SNM of sensor cell x0 with its wordline high, both bitlines held at VDD through 50 Ohm and VDD_S restored through the column's own header and restore resistor. The shift is added to P1's drawn DELVTO. On the schematic, the q0 state (q low, qb high) misses the specification's 60 mV at both 105 C corners. The table below comes from `signoff sim signoff/midlife_sram.toml sensor_snm --corner C --samples 0`.

| Corner | q1, 0 mV | q0, 0 mV | q1, 75 mV | q0, 75 mV | read_snm_mv | VDD_S sag |
|---|---|---|---|---|---|---|
| tt | 154.7 | 131.8 | 145.5 | 131.8 | 131.8 | 46.1 |
| ss_cold | 234.2 | 221.0 | 224.5 | 221.0 | 221.0 | 41.5 |
| ff_hot | 68.5 | 37.5 | 59.0 | 39.4 | 37.5 | 54.7 |
| sf_cold | 223.7 | 209.3 | 215.2 | 209.3 | 209.3 | 44.9 |
| fs_hot | 76.1 | 49.0 | 64.5 | 49.0 | 49.0 | 32.3 |

All values are in mV. ff_hot misses by 22.5 mV and fs_hot by 11.0 mV. The q1 lobe at 75 mV also falls to 59.0 mV at ff_hot. The aging of P1 costs the q1 state about 10 mV and leaves the q0 state unchanged, because in the q0 state P1 is off and the node under disturb is q, pulled up by xa1 from BLB against xn1.

## Cause

The read margin is set by the pull-down to access ratio. xn1 and xn2 are 3.0/1.0 and the access devices 0.50/0.26, and at 105 C the long pull-down loses strength against the short access device. In a one-off run of the two devices at the disturb bias (pull-down at VDS 0.15 V, access device from VDD into 0.15 V, both gates at VDD), the ratio of their currents was:

| Corner | tt | ff_hot | fs_hot | sf_cold | ss_cold |
|---|---|---|---|---|---|
| pull-down over access current | 1.23 | 0.72 | 1.13 | 2.29 | 2.57 |

The q0 state is the weaker one because qb is held high by the narrow P2 (0.30/0.5). With P2 drawn as wide as P1 in a copy of the netlist, the q0 lobe rose to the q1 lobe (76.1 mV at fs_hot, 68.1 mV at ff_hot). P2's width sets the trip shift, so that copy only locates the cause. The sag of VDD_S through the 2.2 kOhm restore resistor costs little.

## Fix

The pull-downs were redrawn as 6.0/0.5. This keeps their gate area at 3 um2, so the node capacitance and the NMOS threshold mismatch stay where they were, and quadruples their W/L against the access devices. P1 went from 0.55 to 0.53 um to bring the trip shift at tt back near 50 mV. Variants tried first, each once as an edited copy of the netlist with the bench's own deck:

| Variant | ff_hot worst | fs_hot worst |
|---|---|---|
| pull-downs 3.0/1.0 (first cut) | 37.5 | 49.0 |
| restore resistor shorted, header kept | 40.8 | 52.2 |
| access devices 0.50/0.35 | 62.5 | 64.8 |
| access devices 0.50/0.5 | 95.5 | 88.3 |
| pull-downs 3.0/0.5 | 88.6 | 91.2 |

A weaker access device would have made the write of a 0 against a fresh P1 harder, and a pull-down of half the area would have raised the reset residue, so the wider pull-down was taken.

With the fix, `signoff sim signoff/midlife_sram.toml sensor_snm --corner C --samples 0` gives a worst lobe of 193.7 mV at tt, 273.4 at ss_cold, 118.3 at ff_hot, 260.8 at sf_cold and 101.3 at fs_hot (q0 state at 0 mV in each case; the tt, ss_cold and sf_cold runs were made with P1 at 0.55 um, the hot ones with 0.53 um). The sensor_trip bench, schematic without mismatch, gives trip shifts of 53.5, 48.5, 61.5, 43.5 and 58.5 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, and a reset residue of at most 7.1 mV.

## Later change

The pull-downs were later drawn as 3.0/1.0 again, with the access devices at 0.50/0.50, to cut the standby leakage at ff_hot (see the note on standby leakage at ff_hot). The longer access device keeps the pull-down to access ratio at 3.3 at ff_hot (mos_ff_hot nmos VGS=1.32: 120 uA/um at L=1 against 218 uA/um at L=0.5). At commit b163264, `signoff sim signoff/midlife_sram.toml sensor_snm --corner C --samples 0` gives a worst lobe of 165.6 mV at tt, 236.2 at ss_cold, 95.6 at ff_hot, 226.3 at sf_cold and 88.3 at fs_hot, the q0 state at 0 mV in each case. This is the variant of the table above with access devices of 0.50/0.5, now with P1 at 0.53 um.
