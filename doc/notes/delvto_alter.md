# Shifting a PMOS threshold with DELVTO

The sensor benches age P1 by raising the DELVTO instance parameter of the PSP model inside the kit's sg13_lv_pmos subcircuit. Before any sensor work this was checked with the deck benches/char/delvto_sign.sp, one PMOS of 1.0/0.5 um at |VGS| = |VDS| = 0.6 V, run in ngspice 45 with the kit's mos_tt_mismatch section and `.option seed=1`.

| Step | DELVTO (mV) | vth reported by PSP (mV) | drain current (uA) |
|---|---|---|---|
| drawn mismatch value, read back | 3.43 | 367.0 | 4.99 |
| alter to drawn + 50 mV | 53.43 | 417.0 | 3.24 (same in a following transient) |
| alter to drawn - 50 mV | -46.57 | 317.0 | 7.16 |

What the run shows:

- `let drawn = @n.xp1.nsg13_lv_pmos[delvto]` reads the mismatch draw before any analysis, so a bench can add its shift to the drawn value instead of overwriting it. With the typical section (mos_tt) the value read is 0.
- `alter @n.xp1.nsg13_lv_pmos[delvto] = VALUE` takes effect in the next operating point and in transients that follow.
- A positive DELVTO raises the PMOS threshold magnitude by the same amount and lowers its drain current. NBTI aging of P1 is therefore applied as a positive shift added to the drawn value.

The inner instance name is `n.<path to the kit subcircuit>.nsg13_lv_pmos`. Extracted netlists renumber the kit subcircuits, so the benches find each P1 by its nets and build this path from the instance they find.
