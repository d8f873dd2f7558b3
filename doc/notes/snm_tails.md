# Noise-margin lobes taken past the stable points

The largest-square script indexed both transfer curves by their offset from the 45 degree line and took the largest gap of each sign over every offset the two curves share. Where a curve stops short of the rails, as in a read butterfly whose low node sits above ground, the curves part again beyond each stable crossing with the sign of the other lobe. That tail could be taken as a lobe. A cell that had lost one state could then be reported with a positive margin for it, and a weak lobe could be reported as large as the tail.

Step inverters with outputs from 0.2 to 1.0 V and thresholds of 0.6 and 0.9 V show it. The lobes are 100 and 400 mV, and the script returned 200 mV for the first, the size of the tail beyond the other stable point. With the second threshold at 1.05 V the cell keeps only q = 0, and the script still returned 200 mV for q = 1.

The script now finds the metastable crossing and searches each lobe only from there to the next crossing. With no metastable crossing the cell is monostable, the lost state's lobe is reported as zero, and the kept one is searched up to its stable crossing. Both cases, and the mirrored monostable one, are tests of the script.

On the transfer curves of the whole sign-off run of commit b754e9c, made before this change (every corner of bitcell_snm, bitcell_read_snm and sensor_snm), the new script gives the same figures as the old one to the last printed digit, so none of those curves had a tail larger than its lobe.
