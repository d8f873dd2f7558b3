# Metastable neighbours in the read SNM bench

The first version of the sensor_snm bench left the 15 unselected sensor cells to the operating point. With nothing to choose their state, ngspice settled every one of them at the metastable point (q and qb near 0.3 V at tt). Their crowbar current, about 130 uA in all, flowed through the header and the 2.2 kOhm restore resistor and held VDD_S at 0.95 V during every sweep.

The curves then stopped 250 mV below the top of the forced sweep, and midlife.snm.lobes measured the gap between the curves beyond the stable crossings as a lobe. It reported 139 mV in all four lobes, while the lobes between the crossings were 52 to 68 mV.

The bench now gives every unselected cell a `.nodeset` of q at VDD and qb at 0, its fresh state. It records the lowest q and highest qb of cell x15 in each sweep and stops with an error if that cell no longer holds its state. At tt, VDD_S now sags by at most 46 mV, which is the crowbar current of the cell under test at its switching point.
