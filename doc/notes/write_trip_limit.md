# The write trip limit below the driver's bitline level

The write margin of the data cell is its bitline write trip voltage, and its limit must lie above the bitline level that the write driver really gives. A first estimate came from a deck in which the driver pulled the bitline against an access device fed from VDD while the data cell on the same bitline was free to flip. The cell flipped, its current went, and the deck gave 93 mV at ff_hot. The limit was first set at 100 mV from it.

`benches/char/write_level.sp` holds q of the written cell at VDD, the instant before it starts to flip, when its access device sinks the most current into the bitline. Run at each corner with `python3 benches/char/run_char.py CORNER benches/char/write_level.sp` at commit 8e2d30a, it gives:

| Corner | Bitline level (mV) | Cell current (uA) |
|---|---|---|
| tt | 71.6 | 95.2 |
| ss_cold | 48.6 | 52.8 |
| ff_hot | 104.7 | 135.9 |
| sf_cold | 52.9 | 59.9 |
| fs_hot | 72.7 | 73.0 |

The 100 mV limit was below the ff_hot level, so a cell could have met it and still not flipped under the driver. The limit is now 110 mV, the ff_hot level rounded up. It holds no allowance for mismatch.
