# Systematic offset of the drawn sense amplifier

The sense amplifier is drawn with its three matched pairs in common centroid. Each latch row holds two islands of two fingers, in the order sense_t finger, sense_c finger, sense_c finger, sense_t finger (ABBA), with poly dummies at equal distance on both ends of every island. The isolation row holds four one-finger islands in the same order. The sense_t drains sit at the outer ends of every row and the sense_c drains beside the centre line, so the two sense nodes cannot be mirror images of each other. The sense_t strap joins the inner latch gates above the PMOS row, and the sense_c strap joins the outer gates below the NMOS row, each 3.9 um long.

The sense_amp_offset bench bisects the bitline split at SAE for the input that flips DOUT. Without mismatch, the schematic reads -0.1 mV at every corner, which is the last interval of the bisection around zero. The first extracted layout read -63 mV at tt. A negative offset means that DOUT reads 1 with BL below BLB, so sense_t was favoured.

Removing groups of wiring capacitors from the extracted netlist in a copy of the bench's deck showed the causes. SAE coupled more to sense_t than to sense_c, the tail more to sense_c than to sense_t, and sense_t carried more capacitance in all. SAE rises and the tail falls when the latch fires, so all three helped sense_t. The sense nodes without any wiring capacitance read -0.1 mV again, as in the schematic.

These changes of the layout script brought the offset to -25.1 mV at tt:

| Change | Offset at tt |
|---|---|
| first drawing: tail strap beside the sense_c strap, SAE on a Metal3 line through the centre over the sense_c drop | -63.0 mV |
| tail split into two fingers under a poly SAE bar that mirrors the isolation bar about the latch, SAE joined between the two bars by poly at the block's edges, no Metal3 over the centre | -34.5 mV |
| every latch gate run to both straps, with a poly pad under the strap that does not contact it | -25.1 mV |

The extraction now gives 4.641 fF of wiring on sense_t and 4.584 fF on sense_c. SAE couples 0.496 fF to sense_t and 0.422 fF to sense_c, and the tail 0.251 and 0.443 fF. The tail coupling did not move when the tail fingers were moved 1 um further from the sense_c strap or when the sense_c gate contacts were moved 0.15 um away from the tail's Metal2, so its source was not found.

Over the 30 mismatch samples at tt the offset has a mean of -23.2 mV and a sigma of 9.67 mV, so the systematic part is about two and a half sigma. It is small against the bitline split of at least 1090.9 mV at SAE. A latch whose sense nodes are true mirror images needs interdigitated pairs (ABAB) with the straps split at the centre line and crossed once, which the present floor plan has no room for.
