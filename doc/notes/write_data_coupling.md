# Data lines beside the bitlines in the write driver

The first drawing of the write driver at the data cell's pitch ran DATA up the Metal2 track beside bl and DATA_B up the track beside blb, each 0.215 um from its bitline over most of the block's height. Its extraction (`signoff extract signoff/write_driver.toml write_driver` on that drawing, which was not committed) gave 2.11 fF from bl to DATA and 1.35 fF from blb to DATA_B. The logic registers DIN at every access, reads included, so DATA can change up to 1 ns after the rising edge. By then PRE_N has released the bitlines and the wordline is still low, so a full swing of DATA would have moved the two floating bitlines about 160 mV apart before the cell starts the split (1.2 V on about 24 fF a bitline).

DATA now runs up the centre line on Metal4 and DATA_B on Metal3, and each reaches its gate contact through a Metal2 stub of about 0.7 um on an inner track. Two Metal3 VSS lines 0.45 um either side of the centre join the block's two VSS rails. The extraction of commit fa7bb65 (signoff run of commit 2919d16) gives:

| Coupling | bl | blb |
|---|---|---|
| DATA | 0.473 fF | 0.196 fF |
| DATA_B | 0.129 fF | 0.209 fF |
| all wiring | 2.396 fF | 2.415 fF |

A swing of DATA now moves the bitlines apart by about 18 mV on 24 fF. Most of what is left comes from the two second inputs of the NOR2, which carry DATA beside bl and DATA_B beside blb, and from the data inverter on the bl side. The column bench shows it 1.9 ns after the edges where DATA changes (`signoff sim signoff/midlife_sram.toml column --corner tt,ss_cold --samples 0` at commit f3d2034):

| Drawing | read_start_imbalance_mv at tt | at ss_cold |
|---|---|---|
| 9.2 um write driver, commit 9dc50fd | 0.359 | not run |
| write driver at the data cell's pitch | 10.157 | 9.097 |

In the column bench DATA changes only in write cycles, where the imbalance does no harm. In the macro it can change before a read, and about 10 mV then stands against a bitline split of at least 1034 mV at SAE (column bench, ss_cold). The macro bench has not been run on this drawing.
