# Vectors of a bisection in an ngspice control loop

The first sense_amp_offset deck stopped after the first transient with "&step: no such variable". Two things caused it. `step` is the name of an ngspice command, so a vector of that name cannot be read back with `$&step`. A vector made with `let` after a transient also belongs to that transient's plot, and the next `reset` and `tran` make a new plot in which it is gone.

The deck now makes every vector that the loop keeps (the bracket ends, the middle and the step number, named `number`) before the first transient. Those vectors belong to the constant plot and stay readable after each reset, as in the column bench.
