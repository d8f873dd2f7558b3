# Leakage deck stopped on the extracted sensor column

With the sensor column simulated as extracted, `signoff sim signoff/midlife_sram.toml leakage --corner ff_hot --samples 0` stopped with an `.ic` syntax error. The deck set and read the sensor nodes as `xsensor.xcol.x0.q`, through the sensor_slice level. In the flat extracted netlist that node is `x0_q`, and signoff renames the inner nodes of a cell only where the deck places the cell itself.

The deck now places the sensor column directly and names its nodes `xsensor.x0.q`, which signoff turns into `xsensor.x0_q` on the extracted column. The sensor_slice level adds only the gate wires of the header and discharge devices, which carry no standby current. The same command then gave leakage_ua 4.92, of which 3.85 uA is the sensor column, as on the schematic, and the sensors held their states (1.307 V and 5.6 uV).
