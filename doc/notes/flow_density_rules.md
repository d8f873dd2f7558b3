# Density rules on the logic block

The kit's KLayout deck `sg13g2_minimal.lydrc` on the first `6_final.gds` of the logic (the flow's `make drc`, before commit fd381bb) gave 15 errors, and each was a density rule: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. A block of standard cells with no fill is below the global and windowed minima of every layer.

These rules hold for the whole chip after its fill, not for a block placed inside the macro, so the flow testbench runs the deck itself with `densityRules=false` and counts every other rule. The check of the density rules is left to the chip that places the macro.
