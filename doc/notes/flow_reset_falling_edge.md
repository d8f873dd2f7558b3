# Reset release at the falling edge

The macro testbenches change every input, RST_N too, half a cycle before the rising edge that samples it, which is at the falling edge. acc_fall is the only flop on the falling edge, and in the first runs of the flow its recovery check against RST_N passed by 0.01 ns (fast) to 0.02 ns (slow), so a small change of placement would have made it fail.

acc_fall copies acc_rise, which the same reset holds at 0 and which can change only at a rising edge after the release. Whichever falling edge acc_fall sees first after the release, it samples 0, which is the value the reset left in it. The SDC therefore sets a false path from rst_n to the falling edge of clk, with this reason beside it, and the recovery and removal of every rising-edge flop are still timed.

Since commit cf440d6 acc comes from the kit's clock gate, so no flop is clocked on the falling edge and the false path was removed. RST_N reaches acc through the AND that forces it low in reset, and that path is false instead, because a release can't raise acc while the gate holds a request of 0.
