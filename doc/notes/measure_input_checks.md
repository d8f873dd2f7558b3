# Macro and bisection figures on damaged inputs

Tests with damaged inputs showed these figures passing or crashing instead of failing with their own error:

| Function | Input | Was | Now |
|---|---|---|---|
| `word_errors` | fewer bits than the word | IndexError | MeasureError |
| `word_errors` | expected word wider than the bus, or a level other than 0, 1 or None | counted silently | MeasureError |
| `sample_bits` | a bus bit without a wave | KeyError | MeasureError |
| `poll_cycles` | a BUSY level other than 0, 1 or None | read as high | MeasureError |
| `mean_power_mw` | time that goes back or is NaN | a wrong power | MeasureError |
| `overlap_current_ua` | empty waves | IndexError | MeasureError |
| `first_crossing` | a NaN sample or unequal lengths | NaN time or IndexError | MeasureError |
| `trips_mv` | a cell index such as 1.5 | truncated to 1 | BisectError |
| `at_bracket_edge` | no cells, a reversed bracket, no steps or a NaN trip | 0 or a count | BisectError |

These inputs come from the unit tests, and the macro bench was not rerun after the change. The waveform reader already rejects time that goes back or is not finite, and the levels it hands on are 0, 1 or None, so a table that the macro bench accepted before gives the same figures now.
