# midlife_sram datasheet

midlife_sram is a 16-word by 16-bit synchronous SRAM macro in IHP SG13G2 for the line buffer of an automotive image sensor. A 17th column holds 16 NBTI aging sensors, one per row. Each sensor is an asymmetric 8T cell whose widened load PMOS (P1) sits under NBTI stress while the macro is powered. When P1 has aged by about 50 mV of threshold shift, the sensor powers up the other way, and a poll reports it as tripped. A chip that carries several macros reads the fraction of tripped sensors as a measure of how far its PMOS devices have aged.

The macro runs from 1.08 to 1.32 V and from -40 to 105 C, on sg13_lv devices only. Each figure below says whether it comes from the model, from the schematic or from extracted netlists, and names its run. Extracted means that every drawn block in the testbench (the sensor column, the data cell, the precharge, the write driver and the sense amplifier) is simulated as the netlist extracted from its layout, with the row decoder and the timing block as schematics. Only a last line of SIGNOFF PASS from the `signoff` command signs a figure off. The runs named here ended in SIGNOFF OPEN, with the open items listed in `signoff/pending`.

## Design

The data array holds 256 symmetric 6T cells. A 2+2 bit predecoder and 16 wordline drivers select a row, and each of the 17 columns has a precharge and equaliser, a write driver and a latch-type sense amplifier with an output latch. A timing block makes the wordline enable, sense enable, precharge and write enables from CLK, and waits for a replica of the decode path before it opens a wordline. The control logic (access registers and the poll sequencer) is synthesised from SystemVerilog with the kit's standard cells.

The sensor column shares the row decoder, precharge and sense amplifiers with the array. Its cells sit on a rail of their own, VDD_S, which a PMOS header with a p-poly resistor restores with a defined edge and an NMOS device discharges. Once the restore race is decided, a second, strong PMOS (the hold header) holds VDD_S at VDD, so the reads of a poll and every access in normal operation see a stiff cell supply. Two minimum reset devices per cell pull both storage nodes to ground from the column reset line RST. P1 is 0.53/0.5 um against 0.30/0.5 um for the other load (P2), so a fresh sensor powers up with Q high, which keeps P1 under stress. As P1 ages its drive falls, until at the trip shift the cell powers up with Q low. The race is decided near threshold while VDD_S rises, so the trip shift depends on the width ratio, on the restore edge and on the balance of the two node loads. The drawn cell is mirrored about its centre line, so q and qb carry the same wiring.

![Sensor column layout](plots/sensor_column_layout.png)

The drawn sensor column is 1374.1 um². It holds the 16 sensor rows, and below them the header, the restore resistor, the VDD_S capacitor and the discharge device. Both loads of each sensor sit on the centre line of their n-well strip, every channel edge at least 1 um from the well's edge.

![Data-path layout](plots/data_path_layout.png)

The data path is drawn too: from the left, the data cell, the precharge, the write driver and the sense amplifier, at one scale. The data cell is mirrored about its centre line and tiles by abutment at the sensor row's pitch. The precharge and the write driver are one data column wide and stack under it. The sense amplifier's pairs are interdigitated with dummies, and its sense nodes are wired as mirror images. It is two data columns wide, so its 17 copies sit in two staggered rows.

| Block | Area (um²) | Size (um) |
|---|---|---|
| data cell | 13.52 a tile (19.894 with the rails past its edge) | 2.72 x 4.97 |
| precharge | 7.997 | 2.72 x 2.94 |
| write driver | 35.251 | 2.72 x 12.96 |
| sense amplifier | 85.995 | 5.40 x 15.925 |
| sensor column | 1374.1 | 15.22 wide |

The 16 x 17 array with its sensor column takes 17.78 um² a bit, and the periphery of the 17 columns adds 8.08 um² a bit. The kit's own SRAM bitcell takes about 3.5 um² a bit. The areas are signoff's, from the blocks' own configurations: the sense amplifier's from the CI run of commit 8c68412, the others from the CI run of commit a740438.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, 100 MHz, 50% duty |
| RST_N | input | asynchronous reset, active low, held for at least one cycle of a running CLK; a full poll runs after its release |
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

The clock-to-DOUT time runs from the CLK pin crossing VDD/2 at the edge that samples a read's address to the moment every DOUT bit stays within 10% of VDD of its final rail. The DOUT hold time runs from the next rising edge to the first DOUT bit that leaves that band when the next cycle is a read. Both are the worst over the reads of the macro testbench (checkerboard and inverse, 5 fF on each pin), with every drawn block extracted.

| Corner | Clock to DOUT (ns) | DOUT hold (ns) |
|---|---|---|
| tt | 5.806 | 5.708 |
| ss_cold | 6.418 | 6.262 |
| ff_hot | 5.568 | 5.491 |
| sf_cold | 6.009 | 5.896 |
| fs_hot | 6.035 | 5.909 |

The figures are from the macro testbench in the CI run of commit 8c68412 (`.ci/run` on a clean clone, `signoff run signoff/midlife_sram.toml`). DOUT is valid 6.418 ns after the edge at the slowest corner, so a register that samples it at the next rising edge has 3.5 ns of margin at 100 MHz.

The input setup and hold times are those that the routed control logic needs at its pins, from the flow testbench's timing of the routed layout with a 5% derate, at the kit's three Liberty corners. The worst pin is named. A negative hold time means that the input may change before the edge.

| Liberty corner | Setup (ns) | Hold (ns) |
|---|---|---|
| slow, 1.08 V, 125 C | 2.413 (POLL) | -0.517 (DIN[0]) |
| typical, 1.20 V, 25 C | 1.502 (POLL) | -0.311 (DIN[0]) |
| fast, 1.32 V, -40 C | 1.005 (POLL) | -0.200 (DIN[0]) |

The figures are from the flow testbench in the same run.

The macro testbenches drive every input half a cycle before the edge that samples it, so they hold it for 5 ns on either side, far beyond these figures.

## Poll

A poll collapses the sensor rail VDD_S, resets both nodes of every sensor to ground, releases the reset, restores VDD_S with a defined edge and reads the 16 sensors through the normal precharge and sense amplifiers. The sequence is made in the control logic and ordered by transistors in the timing block, so the header and the discharge device never conduct together and the reset is released before VDD_S rises.

| Clock edge after POLL | Action |
|---|---|
| rising edge 0 | POLL sampled, BUSY high, wordlines blocked, both headers off, VDD_S discharged; about 2 ns later the reset line rises and pulls both nodes of every sensor to ground |
| falling edge after 0 | reset released; the reset line falls slowly and is at ground before edge 1 |
| rising edge 1 | discharge off, restore header on, VDD_S rises with its defined edge and the race is decided |
| rising edge 2 | hold header on, row 0 read |
| rising edges 2 to 17 | rows 0 to 15 read |
| rising edges 3 to 18 | the bit of row k enters TRIP at edge 3 + k |
| rising edge 19 | TRIP complete and BUSY low, so a register can sample TRIP here |

The race is decided within about 5 ns of the restore start at every corner, and the hold header turns on about 8 ns after it. A strong header switched on earlier would move the trip (by up to 5 mV 3 ns after the restore start), so the restore header alone, with its defined edge, shapes the race.

![A poll at tt](plots/poll.png)

The picture shows a requested poll from the macro testbench at tt, with every drawn block extracted, in the CI run of commit a740438. Sensor 0 has P1 shifted by 100 mV and powers up with q low (tripped), and sensor 1 is fresh and powers up with q high. Before the poll both held a spare bit written through SWE, the opposite of the state they power up in. RST rises after the poll edge, falls from the falling edge that follows it, and is at ground about 4 ns before VDD_S starts to rise. At edge 2 the hold header lifts VDD_S to VDD.

The poll reads every row, and each of these reads also reaches the data columns, so DOUT shows the words of rows 0 to 15 in turn while BUSY is high. Sample DOUT only for the reads you issued.

### First poll read

Row 0 is read at edge 2, about 9 ns after the restore started. The first_read testbench runs the poll path of the core (timing block, row decoder, sensor column with its periphery, and row 0 of the data array) with the logic's outputs as the co-simulation gives them, and measures the read of row 0 as the macro makes it: VDD_S and both nodes of row 0 when WL0 rises, for a fresh sensor and for one with P1 shifted by 100 mV, the read SNM of a sensor with VDD_S held at the level that the read finds, and the trip of row 0 by bisection with its read and without it.

| Corner | Restore start after edge 1 (ns) | Hold header on after edge 2 (ns) | WL0 up after edge 2 (ns) | VDD_S at the read (mV) | Fresh row 0: q, qb (mV) | Tripped row 0: q, qb (mV) | Read SNM at that VDD_S (mV) | Trip with read, without (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.84 | 0.39 | 1.33 | 1188.3 | 1164.2, 23.1 | 24.6, 1113.9 | 166.61 | 52.5, 52.5 |
| ss_cold | 2.37 | 0.63 | 1.69 | 1063.0 | 1025.6, 10.8 | 12.8, 941.1 | 232.33 | 46.5, 46.5 |
| ff_hot | 1.61 | 0.28 | 1.17 | 1311.1 | 1294.8, 37.6 | 39.4, 1250.2 | 99.50 | 63.5, 63.5 |
| sf_cold | 2.01 | 0.51 | 1.50 | 1072.0 | 1057.7, 15.7 | 16.6, 1025.5 | 226.36 | 41.5, 41.5 |
| fs_hot | 2.26 | 0.49 | 1.49 | 1054.9 | 976.4, 28.8 | 34.4, 821.1 | 85.24 | 58.5, 58.5 |

The figures are from the first_read testbench in the CI run of commit a740438, with every drawn block extracted. The read moves no trip by a bisection step (1 mV) at any corner, and every read returns the state the sensor settles in. Before the hold header was added and the reset was released early, the same testbench found VDD_S at 791 mV at fs_hot and a read SNM of 38.94 mV at that supply (the note on the first poll read).

POLL has priority over an access. An access presented at the same rising edge as POLL is ignored and must be repeated after BUSY has fallen, and so is every access presented while BUSY is high.

After RST_N is released, the logic runs the same poll without a request, and BUSY stays high until it has finished. At power-on VDD_S would otherwise follow VDD with no node reset and no defined edge, and a slow supply ramp can leave an aged sensor in its unstressed state, where it stops ageing. Keep accesses back until BUSY is low.

## Sensor trip and population

A sensor powers up in the state whose hold noise margin is the larger at the supply where the race is decided. The trip model takes the hold SNM of both states of one sensor (SNM1 with q high, fresh, and SNM0 with q low, tripped) at a decision supply V_dec, fitted linearly against the P1 shift s:

SNM1(s) = mu1 + v1 s and SNM0(s) = mu0 + v0 s

Device mismatch adds a normal error of sigma sigma_d to SNM0 - SNM1, so one sensor has tripped at shift s with the probability

P(s) = Phi(((mu0 - mu1) + s (v0 - v1)) / sigma_d)

The trip shift, where P is one half, is -(mu0 - mu1) / (v0 - v1), and its sigma is sigma_d / (v0 - v1). V_dec is the supply at which the model's nominal crossing equals the nominal trip of a transient poll at tt, which the model testbench finds itself. sigma_d comes from the sensitivity of both margins to the threshold of each of the eight devices of the cell, times the PDK's threshold mismatch (3.9 mV um over sqrt(WL) for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos), so the correlation of the two margins is kept. The model is never fitted to the mismatch samples.

| Model figure | Value |
|---|---|
| decision supply V_dec | 0.8639 V |
| mu0, mu1 | 239.48 mV, 257.08 mV |
| v0, v1 (mV of SNM per mV of shift) | 0.02523, -0.30978 |
| sigma_d | 3.092 mV |
| trip shift | 52.54 mV (40 to 60 mV, the project's own row) |
| trip sigma | 9.231 mV |

The figures are from the model testbench on the extracted sensor column at tt in the CI run of commit a740438.

![Trip probability against shift](plots/trip_probability.png)

The curve is the model's. The points are the tripped fractions of the 200 mismatch samples of the sensor_trip testbench (3,200 sensors) in the same run.

| Shift | Model | 200 samples | Difference (goal at most 0.1) |
|---|---|---|---|
| 30 mV | 0.0073 | 0.00156 | 0.006 |
| 50 mV | 0.3917 | 0.38719 | 0.005 |
| 70 mV | 0.9707 | 0.99375 | 0.023 |

The model's trip sigma is 9.231 mV, 18% above the sigma of the 200 samples (7.815 mV), inside the project's goal of 20%. With the earlier sensor drawing the samples gave 7.037 mV and the gap was 32%. In hold the margins weigh the mismatch of each pull-down about 8 times more than the transient race does, so the model overstates the spread and the population figures below are conservative. The model also leaves out mobility, width and length mismatch, which the mismatch samples include. By the PDK's coefficients (0.33% um of mobility for the PMOS, 4 nm of width and 2 nm of length) they move the drive of P2 by about 1.6% (one sigma), which is worth under 1 mV of threshold at the gm/ID of about 19.5 /V at which the race runs. That is an estimate from the coefficients and was not simulated alone.

### Population

A population of N sensors reads the shift back from its tripped fraction with a sigma of 1.25 sigma_trip / sqrt(N). For 1,024 sensors that is 0.361 mV by the model's sigma, so the population locates the trip shift within +-5 mV with a confidence of 100.0% (the specification asks for 98%). 98% needs only 29 sensors. These are precisions: see Precision and accuracy below for what else moves the shift that you read back.

![Sensors needed against precision](plots/sensors_needed.png)

### Poll temperature and supply

The trip shift moves with the temperature and supply of the poll. The model testbench finds the nominal trip by transient polls at tt:

| Poll condition | Trip shift (mV) |
|---|---|
| -40 C, 1.20 V | 46.69 |
| 27 C, 1.20 V | 52.56 |
| 105 C, 1.20 V | 61.19 |
| 27 C, 1.08 V | 49.44 |
| 27 C, 1.32 V | 55.56 |

![Trip shift against poll temperature and supply](plots/trip_conditions.png)

The slopes are 0.100 mV/K and 25.5 mV/V. For the +-5 mV population figure to hold, the poll temperature must be known within 37.6 K, on the steeper of the two temperature segments. Over the 145 K of the temperature range the trip moves by about 14.5 mV, so a poll at an unknown temperature does not hold +-5 mV.

### Precision and accuracy

The population figure above is a precision. It counts device mismatch alone, which is random from sensor to sensor and averages down as 1/sqrt(N). At a fixed poll temperature and supply the trip of every sensor on a chip still moves together with the process and passive corners, and it moves with the temperature and supply of the poll. These terms do not average down, and they set the accuracy of the shift that you read back.

| Term | Kind | Size | Source |
|---|---|---|---|
| device mismatch, N sensors | precision | 1.25 x 7.82 mV / sqrt(N): 0.305 mV for 1,024 sensors, 1.73 mV for 32 | trip_sigma, 200 samples at tt, the CI run of commit a740438 |
| MOS process corner, 1.20 V, 27 C | accuracy | -5.0 to +3.0 mV (ff to ss) | `make -j3 trip-budget` at commit ff37034 |
| resistor and capacitor corner, 1.20 V, 27 C | accuracy | -1.0 to +1.0 mV | the same run |
| poll temperature | accuracy | 0.100 mV/K, +-1.0 mV for a poll known to +-10 K | model testbench, the CI run of commit a740438 |
| poll supply | accuracy | 25.5 mV/V, +-1.5 mV for a supply known to +-5% | the same |
| the model's trip sigma | accuracy of a read-back away from a fraction of 0.5 | (9.23 - 7.82) mV x z, where z is the normal quantile of the fraction: 0 at 0.5, +-2.3 mV at 0.05 and 0.95 | model testbench and trip_sigma, the CI run of commit a740438 |
| the model against the samples at 50 mV | accuracy | about 0.09 mV (a fraction difference of 0.0045 over the slope of the trip probability there) | agreement_50mv, the CI run of commit a740438 |

The process and passive terms come from the sensor_trip testbench on the extracted column at 1.20 V and 27 C with one kind of corner moved at a time (the study configuration `studies/trip_budget.toml`). The kit gives no distribution across its corners, so treat the spread as a bound and not as a sigma.

Summed worst case, a population of 1,024 sensors polled at 27 C +-10 K and 1.20 V +-5% reads a fraction near 0.5 back to within about 9 mV of the true shift, of which only 0.305 mV is the precision that the population figure describes. A chip can remove the process term only by a reference of its own, for example sensors that are kept unstressed (the macro has none), and the temperature and supply terms by polling under controlled conditions.

## Characteristics

Unless a row says otherwise, the figures come from the CI run of commit a740438 (`.ci/run` on a clean clone, `signoff run signoff/midlife_sram.toml`), and each is the worst over the five corners of the specification: tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 105 C).

| Figure | Limit | Measured | Worst corner | Source |
|---|---|---|---|---|
| access rate, bit errors of the macro testbench | 100 MHz, 0 bits | 0 bits at every corner | all equal | extracted |
| poll length | at most 20 cycles | 19 cycles at every corner | all equal | extracted |
| hold SNM of a data cell | at least 180 mV | 410.63 mV | fs_hot | extracted |
| read SNM of a data cell | at least 60 mV (the project's own) | 150.24 mV | fs_hot | extracted |
| bitline split at SAE, column testbench | at least 89 mV (the project's own, the sense amplifier's offset mean and six sigma) | 997.98 mV | ss_cold | extracted |
| read SNM of a sensor, both states, 0 mV and 75 mV shift | at least 60 mV | 92.81 mV | fs_hot | extracted |
| read SNM of a sensor at the VDD_S of the first poll read | at least 60 mV (the project's own) | 85.24 mV | fs_hot | extracted |
| move of row 0's trip by the first poll read | at most 1 mV (the project's own) | 0 mV at every corner | all equal | extracted |
| trip shift at tt | 40 to 60 mV | 52.5 mV | tt | extracted |
| trip shift, every corner | 30 to 75 mV | 41.5 to 63.5 mV | sf_cold, ff_hot | extracted |
| sensor node voltage when VDD_S starts to restore | at most 10 mV | 8.243 mV | ss_cold | extracted |
| trip-shift sigma, mismatch only, tt, before any trim | at most 25 mV | 7.82 mV, 200 samples | tt | extracted |
| read power, back-to-back reads at 100 MHz | at most 1 mW | 0.3069 mW for the macro, 0.8062 mW with the logic's buffers and the routed logic (the project's goal; CI run of commit 8c68412) | tt | extracted, and routed logic |
| standby current of the array and sensor column | at most 1 uA (stretch) | 2.64 uA, not met | ff_hot | extracted |

The read power of the macro testbench is that of the array, periphery and timing on VDD (0.3069 mW). The logic runs as a co-simulated model, and its kit buffers, which drive the array-facing outputs and carry SOUT in, draw 0.0088 mW from a supply of their own in the same window. The flow testbench gives the routed logic's own power during back-to-back reads at typical, 0.4905 mW. The three add up to 0.8062 mW, inside the 1 mW of the specification, and a goal of the project's own fails CI if the sum exceeds 1 mW.

The standby current misses the stretch limit. At ff_hot the data array draws 0.659 uA, the bitlines 0.502 uA through the precharge, and the sensor column 1.484 uA, so the array and bitlines alone are over 1 uA.

Every array-facing output of the routed logic settles within 0.686 ns of the CLK pin at the slow Liberty corner with the 5% derate (collapse and reset), inside the 0.733 ns that the macro testbenches give the logic. The access strobe acc is CLK through the kit's clock gate and settles at 0.649 ns. The edges of the outputs at their ports, up to 0.096 ns (20 to 80%), are slower than the 0.060 ns ramp of the macro testbenches, which the flow testbench reports as a missed stretch row. The decode replica of the timing block starts from acc, so the row address must reach the core no later than acc. The routed logic keeps every array-facing output within 0.037 ns of acc at the slow Liberty. The SDC does not time this order, so keep it if you implement the logic again.

## Aging headroom of the data cells

A data cell that holds a 1 keeps its q-side load (xpl_q in `spice/bitcell.spice`) on with its gate at ground, which is the same NBTI stress that ages a sensor's P1. The sensor column is there to report this drift while the data cells still have margin. The data_headroom testbench shows how much margin is left. It shifts the threshold of the stressed load of one data cell, finds the shift at which the first of the cell's margins reaches its limit, and divides that shift by the sensor's trip shift at the same corner. You can read the quotient, the headroom, as the number of trip shifts that the data cells' loads can drift before a margin runs out.

The shift is added to the load's drawn DELVTO in 25 mV steps from 0 to 600 mV. A positive DELVTO raises the threshold magnitude of a PMOS and lowers its current (see the note on shifting a PMOS threshold with DELVTO), and the testbench checks at every step that the load's current at |VGS| = VDD and |VDS| = VDD/2 falls. The margins come from DC sweeps of one data cell (its extracted netlist) with ideal bitlines, and the trip shift from the nominal bisection of the sensor_trip testbench on the extracted sensor column.

| Margin | Definition | Limit |
|---|---|---|
| hold SNM | largest square in the hold butterfly, worse of both lobes | at least 180 mV (specification) |
| read SNM | the same with the wordline and both bitlines at VDD | at least 60 mV (the project's own) |
| write trip voltage | highest voltage of the low-going bitline at which a write flips the cell, with the wordline and the other bitline at VDD, worse of the write of 0 over the stored 1 and the write of 1 over a stored 0 | at least 110 mV (the project's own) |

The shift shrinks only the lobe of the stored 1 in both butterflies, so that lobe is the worse one at every shift above zero. It makes the write of 0 easier, because the load that this write fights grows weaker, and it moves the write of 1 by at most 2 mV. The write of 1 is therefore the worse write at every shift above zero.

The write limit comes from the write driver. When a write starts, the cell's q is still at VDD and its access device sinks the most current into the bitline, and the driver's pull-down then holds the bitline at up to 104.7 mV (ff_hot, `benches/char/write_level.sp`, see the note on the write trip limit). A cell whose trip voltage lay below that level would not flip in a static write, so the limit is that level rounded up. It holds no allowance for mismatch.

| Corner | Trip shift (mV) | Read SNM, fresh (mV) | Read SNM at 75 mV (mV) | Hold SNM at 75 mV (mV) | Write trip at 75 mV (mV) | First margin at its limit | Shift there (mV) | Headroom |
|---|---|---|---|---|---|---|---|---|
| tt | 52.5 | 213.23 | 198.97 | 471.54 | 421 | read SNM | 560.6 | 10.68 |
| ss_cold | 46.5 | 229.94 | 210.68 | 459.59 | 312 | read SNM | 534.4 | 11.49 |
| ff_hot | 63.5 | 162.94 | 150.49 | 450.60 | 550 | read SNM | 485.2 | 7.64 |
| sf_cold | 41.5 | 246.16 | 231.24 | 453.56 | 274 | none up to 600 mV | at least 600 | at least 14.46 |
| fs_hot | 58.5 | 150.24 | 134.14 | 390.31 | 442 | read SNM | 346.2 | 5.92 |

The hold SNM reaches 180 mV only at fs_hot, at a shift of 574.8 mV, and the write trip voltage stays above its limit up to 600 mV at every corner. The figures are from the data_headroom testbench in the CI run of commit a740438, and equal those of the CI run of commit cb1a115 on the data cell's schematic, since the drawn cell has the same devices and a DC sweep sees no wiring capacitance. At 0 mV the margins equal those of the bitcell_snm and bitcell_read_snm testbenches, and the trip shifts equal those of sensor_trip, in the same CI run.

![Read SNM of a data cell against the shift of its stressed load](plots/headroom.png)

The curves are the worse read lobe at each shift, from the same run. The grey band is the trip window of the specification (30 to 75 mV), and each dot is the nominal trip shift of its corner.

At the top of the trip window the read SNM is still 134.14 mV at fs_hot, more than twice its limit, and the project's own row bitcell_aged_read_snm (at least 60 mV at 75 mV, every corner) is met. Wherever a margin reaches its limit within the range, the read SNM is the first, at 5.92 trip shifts at fs_hot and more at the other corners. At sf_cold no margin reaches its limit up to 600 mV, so its headroom is known only to be at least 14.46. Shifts of several hundred mV lie far beyond the NBTI drift of a PMOS over a product's life. The figures therefore tell you that the static margins of the data cells do not end the macro's life before the sensors trip, and not that a cell would still work at such a shift.

The headroom compares equal shifts of the two devices. The data cell's load (0.15/0.13 um) is narrower and shorter than P1 (0.53/0.5 um) and may drift further under the same stress, which the kit's models do not describe. If your aging data show the short device drifting k times as far as P1, divide the headroom by k. The margins are nominal and include no device mismatch.

## Application notes

### Reading a population of sensors

One sensor tells you little, because its own trip shift scatters with device mismatch by about 7.8 mV (one sigma) around 52.5 mV. The shift of a chip is read from the fraction of its sensors that have tripped. A macro holds 16 sensors. The specification states the population figure for 1,024 sensors (64 macros), and by the model 29 sensors (two macros) already locate the trip shift within +-5 mV with 98% confidence. That is the precision of the read-back, and the error budget under Precision and accuracy gives what else it carries.

Poll every macro of the population under the same conditions, count the TRIP bits that are set, and divide by the number of sensors. The median sensor trips when the fraction reaches 0.5, and at that point the average P1 shift of the chip equals the model's trip shift. As the chip ages, the fraction follows the trip probability curve, so a fraction f reads back as the shift at which the model's probability equals f. Read the shift only where f lies well inside 0 and 1 (about 0.05 to 0.95), since the curve is flat outside. The read-back shift has a sigma of 1.25 sigma/sqrt(N) for N sensors, so you can trade sensor count against precision with the curve of sensors needed.

### Polling at a known temperature

The race between the two storage nodes is decided near threshold while VDD_S rises, so the trip shift moves with the temperature and supply of the poll (see Poll temperature and supply above). Run every poll at a known temperature, ideally the same one each time, and at the nominal supply. Keep the poll temperature known within the tolerance given there, or correct the read-back shift with the slope.

### A poll clears the sensor column

A poll sets every sensor to its own power-up state. If you use tripped sensors as spare cells (SWE with SDIN), their data is lost at every poll and after every reset, because the logic polls after RST_N. Write the spare data again after BUSY has fallen. Data in the 16 x 16 array is not touched by a poll.

### Recovery

NBTI recovers in part when the stress is removed. P1 is stressed while VDD_S is up and the sensor holds Q high. While VDD_S is collapsed during a poll (about two clock cycles) P1 is not stressed, which is negligible at any reasonable poll rate. A sensor that has tripped holds Q low after each poll, so its P1 is no longer stressed and starts to recover, and the sensor may power up untripped again at a later poll. Treat a sensor as tripped from the first poll that reports it, and keep a record outside the macro if you need a monotonic count. A tripped sensor whose bit you overwrite through SWE is stressed again while it holds Q high.

### PBTI

The column tracks NBTI of the PMOS loads. The same cell with one pull-down NMOS widened instead of P1 would trip on a PBTI shift of the pull-down side, and a chip where both matter could carry both columns. No such column is built.

