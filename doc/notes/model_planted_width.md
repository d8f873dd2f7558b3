# Model bench on a cell with P1 as wide as P2

The planted fault p1_width types P1 with P2's width (0.30 um) in the sensor schematic. The layout script takes P1's width from the schematic, so `make layout` draws the narrow P1 too, and the extracted column then has every P1 at w=0.3u. The fault must be caught by the row model_trip_shift, so the model bench has to give a figure on that column rather than stop. Two runs on a copy of the project with the patch applied stopped it.

## The P1 search stopped every bench

The P1 search failed unless P1 was wider than P2, to keep a cell with swapped loads from passing. A cell with equal loads failed as well, so every sensor bench stopped before it simulated anything.

Fix: the search now fails only when P1 is narrower than P2. Equal loads give a cell with no built-in bias, whose trip the trip rows and the model rows judge. A netlist test covers equal widths, and the swapped-width test still fails.

## The trip did not move with temperature

The model bench first bisected from 0 to 128 mV in 10 steps. With equal loads every cell trips at any shift, so the trip of cell x0 came out as 0.0625 mV, the first interval of the bracket, at every temperature and supply. The slope against temperature was zero and the bench stopped because it could not form the poll temperature tolerance.

Fix: the model's bisection runs from -64 to 192 mV in 11 steps, at the same 0.125 mV resolution, and the bench fails if the trip of cell x0 lies in an end interval of that bracket. A trip that does not move with temperature leaves the whole 145 K range as the tolerance, so the tolerance is capped at the temperature range.

## Run with the fault

One run of `signoff sim signoff/midlife_sram.toml model --corner tt --samples 0 -j 1 --out build/signoff/model-fault` in a clone of commit 178eb9f with tests/faults/p1_width.patch applied and `make layout` run:

| Figure | Value |
|---|---|
| transient trip of cell x0, every temperature and supply | 0.062 mV |
| transient trips of the 16 cells at 27 C | -0.06 to 0.06 mV |
| SNM crossing at 0.6 V and at 1.2 V | 1.250 mV and 0.820 mV |
| decision supply (the nearer end) | 1.2000 V |
| trip shift (model_trip_shift) | 0.820 mV, missed (40 to 60 mV) |
| model_calibration | 0.757 mV, missed (-0.5 to 0.5 mV) |
| trip sigma | 13.141 mV |

The fault is caught by model_trip_shift. The crossing at 1.2 V is not zero, although the cell is symmetric in DC, because the margins bend over the fitted shifts of 30 to 70 mV and the line is taken out to near zero.
