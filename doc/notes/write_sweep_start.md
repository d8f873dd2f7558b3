# Starting state of the write sweeps

The data_headroom bench finds the write trip voltage by sweeping the low-going bitline of one data cell down from VDD, with the wordline and the other bitline at VDD, and taking the first point at which the stored state is lost. A first try set the stored state with an operating point in which q was forced through the 1 mOhm arm, and then released the arm before the sweep. The sweep's own operating point does not start from that solution, so at tt both nodes sat at the metastable point (q and qb at 0.599 V) from the first point on, and the sweep said nothing about a write.

The bench now sets the state with a `.nodeset` whose value comes from the parameter state. The first pass keeps q = 1 and sweeps BL for the write of 0, and after `alterparam state=0` and `reset` the second pass sweeps BLB for the write of 1. The load's DELVTO is read again after the reset and must equal the value read before it, and every sweep must start in its stored state.

A start in the other state is still legal in one case. The first point of a write sweep is the read condition, so a cell whose read lobe for the stored state has closed flips there. At fs_hot this happens to the stored 1 at load shifts of 525 mV and more (the q = 1 read lobe is 4.5 mV at 500 mV and closed at 525 mV). The bench then takes the top of the sweep, VDD, as the trip voltage of the write of 0. It stops with an error when a sweep starts in the other state while the read lobe of the stored state is 2 mV or more, and when a cell never flips down to a bitline at ground.
