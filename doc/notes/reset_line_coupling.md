# Reset line coupled onto the sensor nodes in the first drawing

In the first drawing of the sensor column (commit cdccb35) the reset device sat between the access device and the well, with its gate contact on a Metal1 jog that ran 0.2 um above the node's short Metal1 line, and the two reset lines on Metal2 crossed both Metal1 wires of every node. The extraction gave 0.226 fF between each storage node and rst. With that column extracted in place of the schematic (the layout key as in commit 381353e), `signoff sim signoff/midlife_sram.toml sensor_trip --corner tt --samples 0` gave reset_residual_mv 10.99, over the 10 mV of the sensor_reset row, where the schematic gives 6.09 mV. The falling reset line couples through the wiring as well as through the reset device's own overlap, and the wiring had more than doubled it.

The reset device now stands at the far end of the pull-down row, in line with the drain strap, and its gate runs outward to a contact directly under the reset line. The reset lines run at the outer edges of the column, where they cross no node wire. The access device took the reset device's place beside the well, so the node's short Metal1 line now ends at the access drain and the wordline jog no longer runs beside it.

At commit 9c20a39 the extraction (`make node-balance`) gives 0.041 fF between each node and rst in the inner rows and 0.047 and 0.050 fF in row 0, and the same sensor_trip command gives reset_residual_mv 5.52 at tt.
