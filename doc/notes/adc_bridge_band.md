# adc_bridge thresholds and double clocking

An adc_bridge with in_low below in_high reports an unknown state while its input lies between the two. When that bridge carries the clock into d_cosim, Icarus sees 0 to x and then x to 1, and Verilog takes each of them as a rising edge. A four-bit counter in Icarus, clocked through a bridge with thresholds of 0.4 V and 0.8 V and 1 ns clock edges, counted two steps on every clock edge (ngspice 45, Icarus 13). With both thresholds at 0.6 V it counted one.

The harness therefore sets in_low and in_high both to VDD/2 on every input. No input of the logic passes through an unknown state, so the band has no use there.
