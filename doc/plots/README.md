# Datasheet plots

The pictures in this folder are generated from the output of runs, and none is drawn by hand. You redraw the layout picture with `make layout-plot` and the others with `make plots`, which takes the run folders as variables:

```
make plots MACRO_RUN=build/signoff/midlife_sram/spec/macro/tt
make plots MODEL_RUN=build/signoff/midlife_sram/spec/model/tt REPORT=build/signoff/midlife_sram/report.json
make plots HEADROOM_RUN=build/signoff/midlife_sram/spec/data_headroom
```

`MACRO_RUN` is the folder in which the macro testbench wrote `macro.txt`, and `MODEL_RUN` the folder in which the model bench wrote `model.json`. `REPORT` is the `report.json` of a whole sign-off run, from which the 200-sample fractions mc_fraction_30mv, 50mv and 70mv are taken. It defaults to `build/signoff/midlife_sram/report.json`. The script `make_plots.py` stops with an error on a missing or damaged input, and it draws nothing until every input given has been read.

| Picture | Content | Made by |
|---|---|---|
| `sensor_column_layout.png` | the drawn sensor column, hold header included | `make layout-plot` at commit cb1a115 |
| `poll.png` | a requested poll: CLK, BUSY, RST with VDD_S, and q with qb of sensor 0 (P1 shifted by 100 mV, trips) and sensor 1 (unshifted) | the macro testbench at tt in the CI run of commit cb1a115, then `make plots` |
| `poll_restore.png` | the same poll from the reset release to the end of the race | the same run |
| `trip_probability.png` | trip probability against the P1 shift from the model, with the 200-sample fractions | the model testbench and report.json of the same run |
| `trip_conditions.png` | trip shift against poll temperature and poll supply from the model | the model testbench of the same run |
| `sensors_needed.png` | sensors needed against the precision wanted, at 98% confidence | the model testbench of the same run |
| `headroom.png` | read SNM of a data cell against the shift of its stressed load at every corner, with the sensor's trip window and the trip shift of each corner | the data_headroom testbench in the same CI run, then `make plots HEADROOM_RUN=` with that run's `spec/data_headroom` folder |

## Model table

The model bench must write `model.json` as one JSON object with these keys. Every number must be finite.

| Key | Content |
|---|---|
| `shift_mv` | P1 threshold shifts in mV, increasing, at least 2 |
| `probability` | trip probability at each shift, from 0 to 1, as many as `shift_mv` |
| `trip_vs_temperature` | points `{"temperature_c": T, "trip_shift_mv": S}`, at least 2 |
| `trip_vs_supply` | points `{"vdd_v": V, "trip_shift_mv": S}`, at least 2 |
| `sensors_needed` | points `{"precision_mv": P, "sensors": N}`, at least 2, both positive |

The points of a list can be given in any order, but no two may share their first value. The sensor counts are plotted as the model gives them, so they follow its own formula. An example is in `tests/cases/plots/model.json`.

## Headroom table

`HEADROOM_RUN` is the folder of the data_headroom bench in a run, which holds a folder for each of the five corners (tt, ss_cold, ff_hot, sf_cold and fs_hot), each with the `headroom.json` that the bench wrote there. A corner that is missing stops the script. The plot reads these keys, and the bench writes more. Every number must be finite.

| Key | Content |
|---|---|
| `corner` | the corner's name, equal to the name of its folder |
| `shift_mv` | shifts of the stressed load in mV, increasing, at least 2 |
| `read_snm_mv` | read SNM at each shift in mV, the worse of both lobes, none negative, as many as `shift_mv` |
| `trip_shift_mv` | the sensor's nominal trip shift at the corner, inside the range of `shift_mv` |
| `limits_mv` | an object whose `read_snm` is the read SNM limit in mV, the same at every corner |

An example run is in `tests/cases/plots/headroom`.
