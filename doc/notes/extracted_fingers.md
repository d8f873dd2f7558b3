# Header and discharge fingers in the extracted column

The macro testbench prints the largest current that the VDD_S header and the discharge device carry at the same instant during a poll. It found each device by its gate net and stopped unless exactly one device was gated by hdr_n and one by dis. Magic writes each finger of the two-finger header and discharge devices as a device of its own, with the diffusions of one finger the other way round, so on the extracted column the search found two of each and the macro bench could not start.

The search now returns every device on the gate net and fails unless they all join the same two diffusion nets, so a second device on hdr_n between other nets still fails. The macro bench adds the magnitudes of the finger currents of each device before it takes the overlap. The netlist tests cover two fingers written either way round and a second header on other nets, and the measurement tests cover fingers of opposite sign and an empty or uneven set.
