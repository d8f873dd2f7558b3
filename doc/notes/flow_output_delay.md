# Routed output delay against the co-simulation

The first runs of the stock flow, from the working tree before commit fd381bb with CORE_UTILIZATION at 35%, the default clock buffers and buffered outputs, gave acc 1.157 ns after the CLK pin at the slow corner with the 5% derate, over the 1.0 ns of the SDC (setup slack -0.157 ns), and every other array-facing output 0.87 to 0.92 ns, over the harness's 0.733 ns to a buffer input. The clock tree of two sg13g2_buf_4 levels took 0.44 ns, and the output buffer that the flow puts on every port took 0.12 to 0.18 ns.

The flow then built the tree from sg13g2_buf_16, placed at 55% utilisation, buffered no output and repaired to a setup margin of 0.3 ns. The tree took 0.34 ns and the outputs other than acc settled within 0.70 ns. A margin of 0.5 ns and a tree of sg13g2_buf_8 gave the same acc to within 5 ps.

acc still took 0.864 ns from the falling edge and 0.829 ns from the rising edge (`report_checks -rise_from [get_clocks clk] -to [get_ports acc]` in the sign-off session at slow). acc was the XOR of two toggle flops, acc_rise and acc_fall, and acc_fall was clocked through one more inverter. Its path was the tree (0.34 ns), the inverter (0.05 ns), the flop (0.29 ns) and the sg13g2_xor2_1 (0.19 ns), which is the only XOR of the kit, so sizing could do no more. The XOR's edge at the port was 0.118 ns against the harness's 0.060 ns.

These three flow settings missed the row flow_output_margin by 0.131 ns (best figure -0.1307 ns, CI run of commit 0a84ba5). A late rising acc would have delayed WLEN and shortened the wordline pulse rather than opened a wordline on an unsettled address, because acc is the decode replica of the timing block. Raising the harness's cosim delay to the routed figure was ruled out, because the last output of the logic_cosim testbench settles 0.886 ns after the clock at tt, and 0.131 ns more would put it at about 1.02 ns, over the 1.0 ns settle budget of the timing block (an estimate from the two delays, not simulated).

## Fourth attempt, a latch and an AND

A fourth attempt formed acc as the AND of CLK with a latch that is open while CLK is low and takes the access request (an always_latch with an asynchronous clear on RST_N). The flow testbench on that working tree, not committed, routed it and then stopped on the acc path, because a path from the clock source lists the clock network as one line and gives no slew at the port. An OpenROAD session on that routed result, with the testbench's SDC, loads and parasitics at the slow Liberty, gave acc 0.5596 ns after the rising edge. It was not taken, for three reasons. The platform's latch map has no latch with a clear, so synthesis built the clear from a plain sg13g2_dlhq_1 whose enable is CLK gated with RST_N. OpenSTA infers no clock-gating check at an AND that drives a port, so nothing would have timed the latch against CLK at the gate. The latch borrowed time from the input paths, which pinned the worst setup slack at 0.0000 ns.

## Fix, the kit's clock gate

acc is now CLK through the kit's integrated clock gate sg13g2_lgcp_1, whose latch holds the access request while CLK is high, and an AND with RST_N, so that reset still forces acc low at once. The Liberty of the gate gives its request pin a setup and hold check against the rising CLK, so OpenSTA times the gate like a flop and nothing borrows. The RTL instantiates the cell when it is synthesised (SYNTHESIS is defined by the flow's read_slang) and uses the same latch and AND in plain SystemVerilog in the Icarus testbenches. The routed netlist with the cell's own model passes the logic testbench (flow_netlist_bench). The gate has no clear of its own, so a reset pulse that ends inside one CLK high phase, or a reset with CLK stopped high, could leave a request of 1 latched and let acc rise again at the release. The datasheet therefore asks for RST_N low through at least one cycle of a running CLK, and the SDC's false path from RST_N to acc rests on that.

Two more changes came with it. By default the clock tree synthesis gives a clock gate a tree of its own and puts a buffer level in front of the flops, which moved collapse and reset to 0.838 ns (working tree before commit cf440d6). `-no_insertion_delay` among the CTS arguments keeps one tree for the gate and the flops. The timing script lists the clock tree cell by cell in the array-output section, so the path from the clock source to acc shows the edge at the port.

Run `signoff sim signoff/midlife_sram.toml flow --corner tt --samples 0 -j 1` at commit cf440d6 with a clean tree gave at the slow Liberty with the 5% derate:

| Figure | Value |
|---|---|
| acc after the rising edge | 0.6486 ns, edge 0.0706 ns |
| latest array-facing output (collapse and reset) | 0.6859 ns |
| margin to the harness's 0.733 ns (flow_output_margin) | 0.0471 ns, met |
| slowest array-facing edge (row[2]) | 0.0958 ns |
| margin to the harness's 0.060 ns edge (flow_output_slew, stretch) | -0.0358 ns, missed |
| hold slack of the clock gate's request pin, from CE | 0.7773 ns |

The flow testbench in the CI run of commit 89f8c15 printed the same figures. The stretch row flow_output_slew stays missed, now by the edges of the flops' outputs and no longer by acc.
