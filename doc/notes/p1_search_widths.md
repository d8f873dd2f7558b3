# P1 search accepted a cell with swapped loads

The sensor benches find each P1 by its nets alone (source on VDD_S, drain on q, gate on qb). A test netlist in which P1 and P2 swap widths, so that the wider load sits on qb, was accepted and gave the same 16 devices as a correct column. In such a cell the fresh power-up state is reversed, so the trip shift bisection shifts the weaker load and never sees a trip, and the poll reads the fresh sensors as tripped.

The search also skipped a kit MOS with the wrong number of nodes and any line that is not SPICE, so a damaged netlist could still pass on the count of P1 devices.

Fix: `find_p1` now also finds each cell's P2 (drain on qb, gate on q) and fails if P1 is narrower, taking width as w times m. It first failed unless P1 was wider, which also stopped every bench on a cell with equal loads (see the note on the model bench on a cell with P1 as wide as P2). The netlist reader fails on a line that starts with neither a letter nor a dot, and on an sg13_lv MOS without exactly four nodes. It strips inline comments (`;` and ` $`) and reads parameters written with blanks around `=`. The project's sensor column and the schematic netlist that signoff writes for the macro bench give the same 16 P1 devices as before.

A parameter with blanks around `=` on a continuation line (`+ w = 0.53u`) was still split into separate words, so the device read the value as its model name. A test netlist of the restore-path search showed it. The reader now removes those blanks on continuation lines as well, and a test of the netlist reader covers it.
