# The sense amplifier's hold-row tracks and the wide-line spacing

## What was wrong

In the sense amplifier's hold latch row, track A (hold_b) and track B (hold) are Metal1 lines 0.31 um wide, as tall as the via pads on them. They run side by side from x = -1.11 to +1.11 um. They were drawn at a 0.5 um pitch, so they were 0.19 um apart over 2.22 um. The kit's rule M1.e asks for 0.22 um between Metal1 lines where one is wider than 0.3 um and they run side by side for more than 1.0 um. The drawing broke it once, centred at (0, -13.63) um.

The kit's KLayout deck, as signoff runs it, reported no marker there: the sense amplifier's configuration in the CI run of commit e112e5b, with the same drawing, passed its drc check. The kit's own run_drc.py (default deep mode, density off), run by hand on the same drawing, also gave 0 markers for M1.e. Why its check misses this pair was not looked into. A KLayout space check of Metal1 measured the pair: 0.22 um, projections over 1.0 um, at least one edge on the part of Metal1 that survives a 0.15 um shrink and regrow. It found this one pair in the sense amplifier and none in the other drawn blocks. That check was a one-off script and is not in the project.

## Fix

The hold row's tracks are now 0.53 um apart centre to centre (`HOLD_TRACK_PITCH` in `layout/sense_amp.py`), which leaves 0.22 um between them. The set and reset row keeps its 0.5 um pitch, because its track B pieces stop short of track A's run. The block is 0.03 um taller, 5.40 x 15.925 um. The same space check finds no pair in the new drawing, and the kit's run_drc.py reports 0 markers of any rule on it.

The sense amplifier's configuration passes all its checks in its sign-off run on the drawing of commit 2a686e0 and in the CI run of commit 8c68412. Its offset sigma over 30 mismatch samples at tt is 11.77 mV, with a mean of -2.5 mV. With the drawing of commit c338861, the same 30 seeds gave 14.36 mV and 2.0 mV. The new pitch changes the order of the devices in the extracted netlist, the sense latch's among them. Because the samples take their draws in that order, the devices get different draws. The note on the sense amplifier's wiring offset shows the same effect at an earlier change of the drawing.
