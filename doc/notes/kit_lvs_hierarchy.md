# The kit's KLayout LVS and the sensor column hierarchy

`make kit-lvs` runs the kit's own KLayout LVS (run_lvs.py, deep mode) on the drawn sensor column beside signoff's Magic and netgen LVS.

The first run, given spice/sensor_column.spice as it is, reported that the netlists do not match with an empty schematic. The kit's netlist reader takes MOS and resistors as M and R elements, and the schematic places the kit devices as subcircuits. The make target therefore writes a copy of the schematic with those lines as M and R elements, and changes nothing else.

The second run compared the layout cell of one sensor row, then named sensor_cell, against the schematic's sensor_cell, and failed on its pins. In the layout the two reset lines, the two VSS lines and the supply rails of a row are joined at the column level, so the layout cell has more pins than the schematic cell. The layout cell is now named sensor_row, so that the kit's LVS finds no schematic cell of that name and flattens it, and the third run reported "Comparison mode: PASS (netlists match)". run_lvs.py exits with 0 whether the netlists match or not, so the make target fails unless that line is in its log.

On the drawing of commit 86dc3ca (the present sensor cell, with 3.0/1.0 um pull-downs and 0.50/0.50 um access devices), `make kit-lvs` again reported "Comparison mode: PASS (netlists match)" in 7 s.
