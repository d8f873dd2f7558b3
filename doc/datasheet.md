# midlife_sram datasheet

midlife_sram is a 16-word by 16-bit synchronous SRAM macro in IHP SG13G2 for the line buffer of an automotive image sensor. A 17th column holds 16 NBTI aging sensors, one per row. Each sensor is an asymmetric 8T cell whose widened load PMOS (P1) sits under NBTI stress while the macro is powered. When P1 has aged by about 50 mV of threshold shift, the sensor powers up the other way, and a poll reports it as tripped. A chip that carries several macros reads the fraction of tripped sensors as a measure of how far its PMOS devices have aged.

The macro runs from 1.08 to 1.32 V and from -40 to 105 C, on sg13_lv devices only. Each figure below says whether it comes from the model, from the schematic or from the extracted sensor column (the column's netlist extracted from its layout, with the other blocks of the testbench as schematics), and names its run. Only a last line of SIGNOFF PASS from the `signoff` command signs a figure off. The runs named here ended in SIGNOFF OPEN, with the open items listed in `signoff/pending`.

## Design

The data array holds 256 symmetric 6T cells. A 2+2 bit predecoder and 16 wordline drivers select a row, and each of the 17 columns has a precharge and equaliser, a write driver and a latch-type sense amplifier with an output latch. A timing block makes the wordline enable, sense enable, precharge and write enables from CLK, and waits for a replica of the decode path before it opens a wordline. The control logic (access registers and the poll sequencer) is synthesised from SystemVerilog with the kit's standard cells.

The sensor column shares the row decoder, precharge and sense amplifiers with the array. Its cells sit on a rail of their own, VDD_S, which a PMOS header with a p-poly resistor restores with a defined edge and an NMOS device discharges. Two minimum reset devices per cell pull both storage nodes to ground from the column reset line RST. P1 is 0.53/0.5 um against 0.30/0.5 um for the other load (P2), so a fresh sensor powers up with Q high, which keeps P1 under stress. As P1 ages its drive falls, until at the trip shift the cell powers up with Q low. The race is decided near threshold while VDD_S rises, so the trip shift depends on the width ratio, on the restore edge and on the balance of the two node loads. The drawn cell is mirrored about its centre line, so q and qb carry the same wiring.

![Sensor column layout](plots/sensor_column_layout.png)

The drawn sensor column is 1374.1 um². It holds the 16 sensor rows, and below them the header, the restore resistor, the VDD_S capacitor and the discharge device.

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

A write with SWE high also writes SDIN into the sensor of the row. A sensor that has tripped then works as an ordinary cell (spare bit). Note that a poll restores every sensor to its own power-up state, so data kept in the sensor column must be written again after each poll and after each reset.

## Access timing

The clock-to-DOUT time runs from the CLK pin crossing VDD/2 at the edge that samples a read's address to the moment every DOUT bit stays within 10% of VDD of its final rail. The DOUT hold time runs from the next rising edge to the first DOUT bit that leaves that band when the next cycle is a read. Both are the worst over the reads of the macro testbench (checkerboard and inverse, 5 fF on each pin), on the extracted sensor column.

ACCESS_TABLE

The input setup and hold times are those that the routed control logic needs at its pins, from the flow testbench's timing of the routed layout with a 5% derate, at the kit's three Liberty corners. The worst pin is named. A negative hold time means that the input may change before the edge.

INPUT_TABLE

The macro testbenches drive every input half a cycle before the edge that samples it, so they hold it for 5 ns on either side, far beyond these figures.

## Poll

A poll collapses the sensor rail VDD_S, resets both nodes of every sensor to ground, releases the reset, restores VDD_S with a defined edge and reads the 16 sensors through the normal precharge and sense amplifiers. The sequence is made in the control logic and ordered by transistors in the timing block, so the header and the discharge device never conduct together and the reset is released before VDD_S rises.

| Rising edge after POLL | Action |
|---|---|
| 0 | POLL sampled, BUSY high, wordlines blocked, VDD_S discharged, sensor nodes reset |
| 1 | reset released, then VDD_S restored |
| 2 to 17 | rows 0 to 15 read |
| 3 to 18 | the bit of row k enters TRIP at edge 3 + k |
| 19 | TRIP complete and BUSY low, so a register can sample TRIP here |

![A poll at tt](plots/poll.png)

The picture shows a requested poll from the macro testbench at tt, with the sensor column extracted (`signoff sim signoff/midlife_sram.toml macro --corner tt --samples 0 -j 1` at commit a461a39). Sensor 0 has P1 shifted by 100 mV and powers up with q low (tripped), and sensor 1 is fresh and powers up with q high. RST falls about 1 ns before VDD_S starts to rise.

POLL has priority over an access. An access presented at the same rising edge as POLL is ignored and must be repeated after BUSY has fallen, and so is every access presented while BUSY is high.

After RST_N is released, the logic runs the same poll without a request, and BUSY stays high until it has finished. At power-on VDD_S would otherwise follow VDD with no node reset and no defined edge, and a slow supply ramp can leave an aged sensor in its unstressed state, where it stops ageing. Keep accesses back until BUSY is low.

## Sensor trip and population

MODEL_SECTION

## Characteristics

Unless a row says otherwise, the figures come from the CI run of commit 86dc3ca (`.ci/run` on a clean clone, `signoff run signoff/midlife_sram.toml`), and each is the worst over the five corners of the specification: tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 105 C).

| Figure | Limit | Measured | Worst corner | Source |
|---|---|---|---|---|
| access rate, bit errors of the macro testbench | 100 MHz, 0 bits | 0 bits at every corner | all equal | extracted |
| poll length | at most 20 cycles | 19 cycles at every corner | all equal | extracted |
| hold SNM of a data cell | at least 180 mV | 410.63 mV | fs_hot | schematic |
| read SNM of a data cell | at least 60 mV (the project's own) | 150.24 mV | fs_hot | schematic |
| read SNM of a sensor, both states, 0 mV and 75 mV shift | at least 60 mV | 88.26 mV | fs_hot | extracted |
| trip shift at tt | 40 to 60 mV | 52.5 mV | tt | extracted |
| trip shift, every corner | 30 to 75 mV | 41.5 to 63.5 mV | sf_cold, ff_hot | extracted |
| sensor node voltage when VDD_S starts to restore | at most 10 mV | 8.628 mV | ss_cold | extracted |
| trip-shift sigma, mismatch only, tt, before any trim | at most 25 mV | 7.31 mV, 200 samples | tt | extracted |
| read power of the macro, back-to-back reads at 100 MHz | at most 1 mW with the logic | 0.2112 mW | tt | extracted |
| standby current of the array and sensor column | at most 1 uA (stretch) | 2.64 uA, not met | ff_hot | extracted |

The read power of the macro testbench is that of the array, periphery and timing on VDD, with the logic as a co-simulated model on a supply of its own. The flow testbench gives the routed logic's own power during back-to-back reads at typical, LOGIC_POWER, so the macro with its logic draws about TOTAL_POWER, inside the 1 mW of the specification.

The standby current misses the stretch limit. At ff_hot the data array draws 0.661 uA, the bitlines 0.503 uA through the precharge, and the sensor column 1.478 uA, so the array and bitlines alone are over 1 uA.

The clock-to-output delay of the routed logic is the one open item of the access path. Every array-facing output of the logic but one settles within 0.701 ns of the CLK pin at the slow Liberty corner with the 5% derate, inside the 0.733 ns that the macro testbenches give the logic. The access strobe acc settles at 0.864 ns, and the macro testbenches have not been run with that delay. The timing block waits for acc through its decode replica, so a late acc delays the wordline and shortens its pulse. It does not open a wordline on an unsettled address.

APPNOTES
