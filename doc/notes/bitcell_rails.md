# Data cell rails joined only through the wells

The data cell has a VDD rail on its top and bottom edges and a VSS line on its left and right edges, each shared with the mirrored neighbour. In a single tile the two VDD rails meet only through the n-well and its two taps, and the two VSS lines only through the substrate. Magic merged them anyway, but signoff's LVS failed with "the device reaches the rest of its net only through the well or substrate" for the qb-side load and pull-down.

The VDD rails cannot be joined inside the tile without widening it, because the centre column between the two bitlines holds the wordline contact stack on Metal2. The VSS lines could be joined by Metal3 lines across the cell, but the array has to join its rails at its edges in any case, so the tile carries none. Every rail piece is therefore labelled, and the configuration lists vdd and vss as joined by the level above. The array must join them: the VDD rails at the array's left and right ends and the VSS lines at its top and bottom.
