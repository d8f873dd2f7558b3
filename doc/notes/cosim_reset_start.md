# d_cosim and a reset held from time 0

With RST_N low from the start of a run, the logic in d_cosim shows its reset state only at the first rising clock edge. Before that edge every output of the harness is 0, so COLLAPSE, RESET and BUSY are low although the RTL sets them while RST_N is low. In the logic_cosim testbench (tt, RST_N released at 8 ns) BUSY stayed at 0 V until 0.9 ns after the first clock edge at 5 ns.

The cause is in the Icarus shim of ngspice. It writes 0 to every input of the module at the start of the simulation, before the module's processes wait on their events, and it passes an input on later only when its value changes. An input that stays at 0 therefore never raises `negedge rst_n`, and the asynchronous branch runs only when a clock edge finds RST_N low. The outputs stay at 0 in ngspice until the module first drives them.

A bench that needs the reset state before its clock starts gives the logic one clock pulse while RST_N is low. The power-up testbench puts that pulse at 10 ns, when VDD is 1.2 mV, so the logic holds its reset state through the whole ramp. No initial block is added to the RTL, because the synthesised logic takes its reset state from RST_N alone.

A bench that checks BUSY at the first clock edge must not count the low level before that edge as the start of a poll. The logic_cosim testbench times the requested poll only from edge 20, after the poll that follows reset.
