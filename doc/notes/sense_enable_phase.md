# Sense enable on the wrong clock phase

The power-up testbench read all 16 fresh sensors as tripped at ss_cold and sf_cold, although every sensor held Q high after the poll. A run at ss_cold with a 200 ns ramp and a 50 ps step limit, saving the read path, showed SAE rising 1 ns after the rising clock edge of each read cycle, before the wordline, and falling at the falling edge. The sense amplifier is isolated from the bitlines while SAE is high, so its latch decided on equal bitlines. The bitline split that followed (BL near 0 V, BLB at VDD) was never seen, and the latch resolved to 1. At tt, ff_hot and fs_hot the same latch happened to resolve to 0, which is the right value for a fresh sensor, so those corners hid the fault.

The cause is the delay chain of the sense enable in the timing block. CLK_N passes three inverters (xsa1 to xsa3) before the NAND with RD, so the NAND sees CLK and not CLK_N, and SAE is CLK and RD where the access cycle needs not CLK and RD.

The fix is a fourth inverter in that chain (clk_d3 to clk_d4, the NAND then taking clk_d4), which makes SAE rise at the falling clock edge as intended. In a copy of the project with that one change, the same short run at ss_cold showed SAE rising 0.5 ns after the falling edge, with BL already at 0 V, and gave `powerup_errors = 0`. The timing block now has this fourth inverter (xsa3b).
