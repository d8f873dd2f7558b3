# A schematic slip that write_margin catches

The write driver's configuration plants a slip in its schematic, which the layout script follows, so LVS still matches and the spec row has to catch it. The first candidate, both pull-downs drawn with l=1.3u in place of 0.13u, does not fail write_margin: the cell still flips 689 ps after the wordline rises at ss_cold. The slips below were tried with `signoff sim signoff/write_driver.toml write_driver --corner ss_cold --schematic` on a copy of commit 9dc50fd.

| Slip | write_margin at ss_cold |
|---|---|
| pull-downs l=1.3u | 2310.8 ps |
| pull-downs w=0.1u | 2078.2 ps |
| NOR2 PMOS P1 of both halves w=0.12u | 2416.9 ps |
| WDEN inverter NMOS l=1.3u | 2476.4 ps |
| WDEN inverter PMOS w=0.06u | 2674.8 ps |
| pull-downs l=13u | no value, the cell is not written |

The wordline stays high for 3 ns, and a driver ten times weaker still writes the cell within a nanosecond. With the pull-downs at l=13u the bitline being written rises above VDD as the pull-down's large gate is charged (1.73 V at 3 ns, schematic) and is still at 1.55 V at 4.9 ns (extracted), while the cell reads the other bitline low, so the cell keeps its value. The fault therefore types the pull-downs' length as 13u.

With the cell unwritten, the bench's crossing measurement found nothing and signoff reported the row as not measured. The bench now takes the crossing at the end of the run when the cell ends the run with its old value, so an unwritten cell gives a negative margin. In the faulted copy the layout script draws pull-down diffusions 13.68 um long, the block grows past its column, and LVS still matches. The `signoff run` of commit 2919d16 reports the fault pull_length caught by write_margin, with -1000 ps at all five corners.
