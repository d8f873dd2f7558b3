# Stock OpenROAD flow of the control logic

The control logic `rtl/midlife_ctrl.sv` goes through the stock OpenROAD-flow-scripts of ihp-sg13g2 (`$FLOW_HOME`), synthesised with read_slang, on one thread with the fixed seed 20417. `flow/run.sh` runs every stage afresh into a work folder, and `flow/config.mk` holds the settings. Every file the flow writes stays in that folder under `build/`. The flow testbench `benches/flow.py` runs the flow and then times, checks, simulates and measures the routed layout. You run the same thing with either command:

```
make flow
signoff sim signoff/midlife_sram.toml flow --corner tt --samples 0 -j 1
```

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast, with the kit's own Liberty | repair at both ends of the range |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.3 ns | the setup margin pushes the array-facing outputs well inside their 1.0 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 55%, 0.75 | short clock and output wires |
| CTS_ARGS | clusters of 8, 100 um between buffers, sg13g2_buf_16, -no_insertion_delay | Liberty fanout limit of 8, a faster tree, and one tree for the flops and the clock gate of acc |
| BUFFER_PORTS_ARGS | -inputs | every output drives a kit buffer of the macro at the port |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | global routing on the tracks above |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

## Constraints

`flow/midlife_ctrl.sdc` sets a 10 ns clock and a 5% derate, early and late, on cells and nets. Every output is loaded with the input of an sg13g2_buf_4. The user inputs arrive at most 5.0 ns after the rising edge, as the macro testbenches drive them, and may change right at the edge. SOUT arrives within 2.0 ns of the falling edge.

| Outputs | Settled after the CLK pin |
|---|---|
| row, acc, rd, wr, swr, wdata, collapse, reset | 1.0 ns, acc also after the falling edge |
| busy, trip | 5.0 ns |

## Sign-off steps

The testbench times the routed `6_final.odb` with its `6_final.spef` in one OpenROAD session for each of the kit's slow, typical and fast Liberty (`flow/signoff_timing.tcl`, which loads the design through `flow/load_routed.tcl`), with the SDC above and every port loaded by the input of the buffer that the co-simulation harness puts on it (`spice/levels/logic.spice`). It counts the detailed router's last violations, the items of the kit's KLayout DRC deck on `6_final.gds` and the antenna violations. The density rules of that deck are left out, as the note on the density rules of the logic block explains.

The routed netlist `6_final.v` runs the self-checking logic testbench in Icarus with the kit's cell models. The cells' specify blocks are not used, so this simulation has no delays, and the timing rests on the STA.

The read power is taken at typical (1.20 V, 25 C) by OpenSTA from a VCD of 32 back-to-back reads (`flow/read_activity_tb.sv`, addresses counting up, DIN at 0, SOUT alternating), simulated on the routed netlist. Every pin took its activity from the VCD. The zero-delay simulation has no glitches, so the power holds no glitch power. The datasheet adds this power to the read power of the macro testbench, in which the logic is a d_cosim model.

## Comparison with the co-simulation harness

The harness models the logic as an adc_bridge, the cosim delay and a dac_bridge ramp, and then puts a kit buffer on every output. The routed logic is therefore compared at the buffer input. The harness's figures are read from its `.model` lines: 20 ps, 0.663 ns and a 100 ps ramp give 0.733 ns to the ramp's 50% point and a 20 to 80% edge of 60 ps, by the thresholds of the kit's slow Liberty. The routed figure is the delay from the CLK pin to the port at the slow corner, with the 5% derate, measured from the edge that launched the change. Both the delay (row flow_output_margin) and the edge are compared, because a slower edge delays the harness's buffer too. The edge row (flow_output_slew) is a stretch row.

## Record

Run `signoff sim signoff/midlife_sram.toml flow --corner tt --samples 0 -j 1 --out build/signoff/acc-rec` at commit cf440d6, with a clean tree, on 8 cores shared with other work. The stock flow took 197 s of wall time and 201 s of CPU, and the whole command 204 s of wall time. The flow testbench in the CI run of commit 89f8c15 printed the same figures, with 240 s of wall time for the stock flow while the other benches shared the cores.

| Figure | Value |
|---|---|
| worst setup slack, slow and fast (flow_setup_slack) | 0.3141 ns |
| worst hold slack, slow and fast (flow_hold_slack) | 0.1894 ns |
| routing, DRC and antenna violations (flow_violations) | 0, 0 and 0 |
| harness delay to a buffer input | 0.733 ns |
| latest array-facing output, slow (collapse and reset) | 0.6859 ns |
| margin (flow_output_margin) | 0.0471 ns, met |
| harness edge, 20 to 80% | 0.060 ns |
| slowest array-facing edge, slow (row[2]) | 0.0958 ns |
| margin (flow_output_slew, stretch) | -0.0358 ns, missed |
| logic testbench on the routed netlist (flow_netlist_bench, flow_netlist_reset) | 0 failures, 0 unknown outputs |
| logic power during back-to-back reads, typical | 0.4905 mW |

The input times that the routed logic needs at its pins, worst over CE, WE, ADDR, DIN, SWE, SDIN, POLL and RST_N (recovery and removal for RST_N), each against the CLK edge that captures it:

| Liberty | Setup (ns) | Hold (ns) |
|---|---|---|
| slow, 1.08 V 125 C | 2.4131 (POLL) | -0.5167 (DIN[0]) |
| typical, 1.20 V 25 C | 1.5015 (POLL) | -0.3109 (DIN[0]) |
| fast, 1.32 V -40 C | 1.0052 (POLL) | -0.2004 (DIN[0]) |

acc, formed by the kit's clock gate, settles 0.6486 ns after the rising edge, and every array-facing output settles inside the harness's 0.733 ns, but the flops' outputs have edges up to 0.0958 ns (row[2]). Before commit cf440d6 acc came from two toggle flops and an XOR and missed the row by 0.131 ns, as the note on the routed output delay records.

One attempt at the stretch row flow_output_slew is recorded. A `set_max_transition 0.060` on the array-facing ports in the SDC (working tree after commit 3b5407a, not committed) left every driver as it was, and the flow testbench printed the same figures, so the SDC was kept without it.
