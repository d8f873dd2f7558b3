# Sensor column drawn with other sizes

The layout script reads every size from the schematic, and the pull-down and access lengths and the P1 width may still change. To check that the script draws such a change, a scratch copy of the project at commit 6110b05 had its schematic changed to pull-downs of 6.0/1.0 um, access devices of 0.50/0.50 um and P1 of 0.62/0.5 um, and was drawn with `make layout` and checked with `signoff run signoff/sensor_column.toml --only drc,lvs`.

The sensor rows came out clean, but the devices below row 0 did not. The discharge device stood at a fixed place, and the VSS line, which moves out with the length of the access device, ran over its gate contact, so LVS found dis shorted to vss and DRC found a Via1 spacing error.

The discharge device is now placed from the VDD_S line with its gate contact on that side, its sources run out to the VSS line, and the script stops with an error if the device would reach the line. The header is placed from the length of the restore resistor, whose far head stands beside the VDD_S line. With this change (commit a6fd23c) both the project's sizes and the changed ones pass DRC and LVS, and the extraction of the changed copy gives q and qb wiring capacitances of 2.674 and 2.651 fF in an inner row, 0.023 fF apart.
