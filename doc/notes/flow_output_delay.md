# Routed output delay against the co-simulation

The first runs of the stock flow, from the working tree before commit fd381bb with CORE_UTILIZATION at 35%, the default clock buffers and buffered outputs, gave acc 1.157 ns after the CLK pin at the slow corner with the 5% derate, over the 1.0 ns of the SDC (setup slack -0.157 ns), and every other array-facing output 0.87 to 0.92 ns, over the harness's 0.733 ns to a buffer input. The clock tree of two sg13g2_buf_4 levels took 0.44 ns, and the output buffer that the flow puts on every port took 0.12 to 0.18 ns.

The flow now builds the tree from sg13g2_buf_16, places at 55% utilisation, buffers no output and repairs to a setup margin of 0.3 ns. The tree takes 0.34 ns and the outputs other than acc settle within 0.70 ns. A margin of 0.5 ns and a tree of sg13g2_buf_8 gave the same acc to within 5 ps.

acc still takes 0.864 ns from the falling edge and 0.829 ns from the rising edge (`report_checks -rise_from [get_clocks clk] -to [get_ports acc]` in the sign-off session at slow). acc is the XOR of acc_rise and acc_fall, and acc_fall is clocked through one more inverter. Its path is the tree (0.34 ns), the inverter (0.05 ns), the flop (0.29 ns) and the sg13g2_xor2_1 (0.19 ns), which is the only XOR of the kit, so sizing can do no more. The XOR's edge at the port is 0.118 ns against the harness's 0.060 ns.

This is a miss of the row flow_output_margin by 0.131 ns, and it stays in the pending list. Note that acc is the decode replica of the timing block, so a late rising acc delays WLEN and shortens the wordline pulse rather than opening a wordline on an unsettled address, and its fall at the falling edge comes after WLEN has already fallen with CLK. The flow can't close the gap. The harness can be brought up to the routed logic, with a cosim delay of at least 0.794 ns for the present 100 ps ramp, or a 200 ps ramp with a delay of at least 0.744 ns to cover the edge too, and the macro testbenches rerun at every corner. Otherwise acc must be made without the XOR after its flops.

The harness is kept as it is. In the logic_cosim testbench the last output settles 0.886 ns after the clock at tt with the present cosim delay, so a delay raised by the 0.131 ns of the miss would put it at about 1.02 ns, over the 1.0 ns settle budget that the timing block is designed for and that the logic_cosim test holds. That figure is an estimate from the two delays and was not simulated. The three flow settings above are the recorded attempts, the best figure is -0.1307 ns, and the row stays open until acc is formed without a gate after its flops.

## Fourth attempt, a clock gate

A fourth attempt formed acc as the AND of CLK with a latch that is open while CLK is low and takes the access request (an always_latch with an asynchronous clear on RST_N, and `assign acc = clk && acc_enable`), with RST_N to acc and the latch to acc false in the SDC. The self-checking logic testbench passed on the RTL (0 failures, 0 unknown outputs). The flow testbench on that working tree, not committed, routed it and then stopped on the acc path, because a path from the clock source lists the clock network as one line and gives no slew at the port. An OpenROAD session on that routed result, with the testbench's SDC, loads and parasitics at the slow Liberty, gave acc 0.5596 ns after the rising edge and 0.5406 ns after the falling edge, 0.173 ns inside the harness's 0.733 ns, and a 0.078 ns edge at the port.

The design was not taken, for three reasons found in that run. The platform's latch map has no latch with a clear, and the platform's configuration overrides a map of the design's own, so synthesis built the clear from a plain sg13g2_dlhq_1 whose enable is CLK gated with RST_N. OpenSTA infers no clock-gating check at an AND that drives a port, so nothing in the sign-off would time the latch against CLK at the gate, and the absence of glitches on acc would rest on the structure alone. The latch borrows time from the input paths, which pins the worst setup slack at 0.0000 ns and hides the real margin of every other path. Making it sound needs a check of the gate's enable against CLK written into the timing script, and setup and hold figures of the inputs that leave out the latch, with tests of both. The row stays open with the best figure of the present logic.

