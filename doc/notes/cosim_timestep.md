# d_cosim and "timestep too small"

With the logic in d_cosim and any kit MOS in the circuit, ngspice 45 stopped with "Timestep too small" at the first output event of the logic. The event list (`eprint`) showed the d_cosim input at 15.071 ns, the output due 0.5 ns later at 15.571 ns, and the solver stuck at exactly that time with a step of 2.5e-24 s, which is the rounding error of a time near 15 ns. The same deck ran without the kit MOS, and a d_buffer in place of d_cosim ran with them. The cause inside ngspice was not found.

The failure follows from the output event falling on a time point that the solver reaches by its own regular steps. The adc_bridge delay (20 ps) and a round cosim delay (0.5 ns) added up to a whole number of steps, so every setting whose regular step divides 520 ps could hit it. With a one-flop module and one kit buffer (tran step 2 ps) it failed for cosim delays of 0.50 and 0.49 ns and passed for 0.4937, 0.5005 and 0.4903 ns. A maximum step of 20 ps or more hid it for the round delays too. A one-flop deck with a 5 ps maximum step also stopped at the falling clock edge (20.0 ns) for some adc_bridge delays (21.3 and 23.7 ps), which this explanation does not cover, so treat the fix below as tested settings and not as a proof.

The harness uses a cosim delay of 0.663 ns, off round values, and the testbench ran `tran 10p 255n 0 20p` when these settings were chosen (it now runs to 455 ns, to cover the poll after reset). The full logic_cosim deck of that time completed at tt with these transient settings:

| tran | cosim delay | result | CPU |
|---|---|---|---|
| 10p 255n 0 20p | 0.663 ns | completed, all checks pass | 47 s |
| 2p 255n | 0.663 ns | completed | 349 s |
| 5p 255n | 0.663 ns | completed | 144 s |
| 10p 255n | 0.663 ns | completed | 81 s |
| 20p 255n | 0.663 ns | completed | 51 s |
| 2p 255n | 0.5 ns | stopped at 15.521 ns | |
| 10p 255n 0 20p | 0.5 ns | completed | 63 s |

The testbench also passed at ss_cold, ff_hot, sf_cold and fs_hot with the chosen settings. A new bench that includes the harness must check its ngspice log for "Timestep too small" and fail on it, and a change of the cosim or bridge delays must be rerun at every corner.
