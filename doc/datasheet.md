# midlife_sram datasheet

midlife_sram is a 16-word by 16-bit synchronous SRAM macro in IHP SG13G2 for the line buffer of an automotive image sensor. A 17th column holds 16 NBTI aging sensors, one per row. Each sensor is an asymmetric 8T cell whose widened load PMOS (P1) sits under NBTI stress while the macro is powered. When P1 has aged by about 50 mV of threshold shift, the sensor powers up the other way, and a poll reports it as tripped. A chip that carries several macros can read the fraction of tripped sensors as a measure of how far its PMOS devices have aged.

The macro runs from 1.08 to 1.32 V and from -40 to 105 C, on sg13_lv devices only. The figures in this datasheet are from transistor simulation, with the sensor column extracted from its layout; the README names the run behind each one.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, 100 MHz, 50% duty |
| RST_N | input | asynchronous reset, active low; a full poll runs after its release |
| CE | input | access enable, sampled at the rising edge |
| WE | input | write (1) or read (0), sampled with CE |
| ADDR[3:0] | input | word address |
| DIN[15:0] | input | write data |
| SWE | input | lets a write reach the sensor column |
| SDIN | input | write data of the sensor column, registered with DIN |
| DOUT[15:0] | output | read data |
| SOUT | output | sensor bit of the row read |
| POLL | input | requests a poll at the rising edge |
| BUSY | output | high while a poll runs |
| TRIP[15:0] | output | result of the last poll, 1 for a tripped sensor |
| VDD, VSS | supply | 1.08 to 1.32 V and ground |

## Access cycle

A rising edge samples CE, WE, ADDR, DIN, SWE and SDIN. In a write cycle the wordline of the addressed row is on during the high half of the clock and the write drivers force the bitlines. In a read cycle the cell discharges one bitline during the high half, the sense amplifiers latch at the falling edge, and DOUT and SOUT are valid at the next rising edge, where you sample them. Every access also opens the sensor of its row, so a read returns that sensor's bit on SOUT.

DOUT holds the word of a read until the sense amplifiers fire for the next read, so it changes only after the falling edge that follows your sampling edge. If the next cycle is no read, DOUT keeps the word.

| Access timing at tt | Figure |
|---|---|
| CLK rise that samples the address to every DOUT bit within 10% of VDD of its rail | 5.73 ns |
| next CLK rise to the first DOUT bit leaving that band, next cycle a read | 5.63 ns |

A write with SWE high also writes SDIN into the sensor of the row. A sensor that has tripped then works as an ordinary cell (spare bit). Note that a poll restores every sensor to its own power-up state, so data kept in the sensor column must be written again after each poll and after each reset.

## Poll

A poll collapses the sensor rail VDD_S, resets both nodes of every sensor to ground, releases the reset, restores VDD_S with a defined edge and reads the 16 sensors through the normal precharge and sense amplifiers. The sequence is made in the control logic and ordered by transistors in the timing block, so the header and the discharge device never conduct together and the reset is released before VDD_S rises.

| Rising edge after POLL | Action |
|---|---|
| 0 | POLL sampled, BUSY high, wordlines blocked, VDD_S discharged, sensor nodes reset |
| 1 | reset released, then VDD_S restored |
| 2 to 17 | rows 0 to 15 read |
| 3 to 18 | the bit of row k enters TRIP at edge 3 + k |
| 19 | TRIP complete and BUSY low, so a register can sample TRIP here |

POLL has priority over an access. An access presented at the same rising edge as POLL is ignored and must be repeated after BUSY has fallen, and so is every access presented while BUSY is high.

After RST_N is released, the logic runs the same poll without a request, and BUSY stays high until it has finished. At power-on VDD_S would otherwise follow VDD with no node reset and no defined edge, and a slow supply ramp can leave an aged sensor in its unstressed state, where it stops ageing. Keep accesses back until BUSY is low.

## Characteristics

| Figure | Limit | Condition |
|---|---|---|
| access rate | 100 MHz | every corner |
| poll length | at most 20 cycles | from the edge that samples POLL to the edge that can sample TRIP |
| hold SNM of a data cell | at least 180 mV | every corner |
| read SNM of a sensor | at least 60 mV | both states, 0 mV and 75 mV shift, every corner |
| trip shift | 50 +- 10 mV at tt, 30 to 75 mV at every corner | P1 threshold shift at which the sensor powers up the other way |
| trip-shift sigma | at most 25 mV | mismatch only, tt, before any trim |
| read power | at most 1 mW | back-to-back reads at 100 MHz, tt, 1.2 V, 27 C |
| standby current | at most 1 uA (stretch) | array and sensor column, ff_hot, 105 C |

The measured figures, with the corner where each is worst, are in the table of results in the README.
