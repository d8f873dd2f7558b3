# Trip shift moving with the restore edge

The trip shift is decided in the race between P1 and P2 while VDD_S rises. With VDD_S restored through the header alone, the edge was a few hundred picoseconds at ff_hot and over a nanosecond at ss_cold. Runs with an ideal ramp showed that the trip falls by about 15 mV for each doubling of the restore time, and it also rises with temperature, so the header-only restore gave trips far apart over the corners.

The restore edge is now set by a p-poly resistor (rppd, about 2.2 kOhm) in series with the header and by 250 fF of MOS capacitance on VDD_S, which give a 50% restore time of about 1 ns that the resistor holds within about 10% over the corners. The header is a plain switch, small against the resistor.

A second try, with the n-well of P1 and P2 on VDD_S instead of VDD, made the spread worse, because the body effect then changes during the restore. The n-wells stay on VDD.

Measured with the sensor_trip bench, schematic, without mismatch: trip shift 52.5 mV at tt, 46.5 mV at ss_cold and 59.5 mV at fs_hot.

The restore-slew sweep (see the note on the restore-slew sweep) later found that at ss_cold the header is not small against the resistor. Shorting the resistor there shortens the 50% restore time only from 1.18 to 0.92 ns, and the header's drive current sets most of it. With the real edge the trip moves by 9 mV (ss_cold) to 16 mV (ff_hot) for each halving or doubling of the restore time on the schematic, and by 10 to 20 mV on the extracted column. The header is kept, because the restore time stays within 25% of typical over the corners and every trip row is met.
