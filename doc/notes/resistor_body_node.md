# Macro bench crawling on the extracted restore resistor

In the first whole CI run with the sensor column extracted (`.ci/run` on a clean clone of commit 89eb71a), the macro bench did not finish within its 60-minute time-out at ss_cold and fs_hot, and the spare-cell bench did not finish at ss_cold. On the schematic the same benches had taken 1594 to 2032 s of CPU at every corner. The run took 1 h 29 min and failed on the rows function, poll_cycles and spare_write.

## Cause

Magic extracts the body of the p-poly restore resistor (rppd, xres) as a node of its own, which no device terminal reaches. It carries only the body's capacitance (0.50 fF to vss and 0.11 fF to vdd, vdd_s, hdr_x, hdr_n and rst), and the extracted netlist ties it to ground through 1e15 Ohm (Rfloat0). At the cold corners the transient then advances in very small steps.

The ss_cold macro deck of that run, cut to 40 ns, was timed with the extracted netlist changed by hand (copies in a scratch folder, not kept):

| Variant | CPU for 40 ns |
|---|---|
| extracted netlist as written | not finished after 4 minutes (at 6.7 ns) |
| the same, gear integration | not finished after 4 minutes (at 6.3 ns) |
| the same, two smallest couplings to the body removed | not finished after 3 minutes (at 2.2 ns) |
| body node and its capacitors removed | 120 s |
| body node tied to vss through 1 Ohm | 138 s |
| body node to ground through 1e12 Ohm in place of 1e15 Ohm | 108 s |
| body node to ground through 1e9 Ohm | 103 s |
| netlist as written, `.options rshunt=1e12` | 111 s |

## Fix

The macro deck sets `rshunt=1e12`, a 1 TOhm shunt from every node to ground. It draws 1 pA at 1 V, about 1 nA over the whole macro, against the microamperes that decide the sensor race and the 0.2 mW of read power. The extracted netlist itself is not changed. The body's capacitance stays on its own node instead of being spread along the resistor, which leaves about 0.6 fF off the restore path against its 250 fF.
