# Charge kick of the sense amplifier at the fall of SAE

The sense amplifier's sense nodes follow the bitlines through its isolation devices while SAE is low. When SAE rises the isolation opens and the latch drives one sense node to ground. When SAE falls the isolation closes again, and the low sense node shares its charge with its precharged bitline.

## Failure

With every block of the column extracted, the column bench printed a bitline residue of 30.67 mV and an imbalance of 23.2 mV at the next rising edge at ss_cold (`signoff sim` of the column bench at commit af711a7, and ss_cold_fast_passives in the crossings), against 1.7 mV and 0.45 mV with the schematics. The precharge's own row, judged on its own bench with a 24 fF bitline and no sense amplifier, still reads 0 mV.

A copy of the bench's deck with the bitlines saved shows the cause. After the read of cycle 2, SAE falls at 29.3 ns, 0.7 ns before the edge. BLB, at 1.080 V under the precharge, fell to 0.994 V at 29.6 ns and was back to only 1.053 V at the edge. The drawn sense amplifier carries 5.74 fF of wiring on each sense node, which the schematic has not, so the kick grew with the drawing.

## Effect and open item

The kick leaves 7.2 mV of imbalance when the next wordline rises at ss_cold, which is small against the split of at least 998 mV at SAE over the corners. Reads are not at risk. In the macro the timing block drops SAE and ends the precharge within a few gate delays of each other after the rising edge, so there the kick can land while the precharge is ending. The column bench drops SAE at 9.3 ns and does not show that case, and the macro bench prints no bitline imbalance. The precharge's bench does not see the kick at all. Sense nodes with their own precharge devices, or an SAE that falls well before the precharge ends, would remove it. Neither is built, so the item stays in the pending list.
