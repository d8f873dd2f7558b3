# Sensor state after power-on

At power-on VDD_S follows VDD through the header, with no node reset and no defined restore edge. A slow ramp lets each sensor decide while VDD_S is below the threshold of its core devices, where P1's extra width outweighs a far smaller shift than the 50 mV that the poll's restore edge gives. A sensor aged by 30 mV, still below its trip, can therefore power up tripped. A tripped sensor holds P1 unstressed, so it stops ageing until the column is polled again.

## Fix in the logic

While RST_N is low the sequencer is held at edge 0 of a poll, with COLLAPSE, RESET and BUSY high, so the header is off, the column is discharged and both nodes of every sensor are reset. After RST_N rises, the first rising edge acts as the edge that samples POLL, and the sequence continues exactly as for a requested poll. TRIP holds the result of that poll, and BUSY is first sampled low at edge 19, counted from the first edge after the release. Accesses presented in those 19 edges are ignored. The logic takes this state from RST_N alone and has no initial block.

Every testbench that releases the reset must wait 19 edges before its first access. The macro testbench holds RST_N low for one cycle and then wait these edges before their first write.

## Testbench

The power-up testbench (`benches/powerup.py`) ramps VDD, the supply of the blocks and of the logic, from 0 V to the corner's value in 10 us with RST_N low. RST_N rises 1 us after the ramp, and the 100 MHz clock runs 24 edges from 5 ns after the release. The logic runs in d_cosim. Every P1 is shifted by +30 mV, so every sensor must end in its fresh state (Q high) and TRIP must read 0. The bench prints `powerup_errors` (sensors not fresh at the end of the run plus TRIP bits that are 1) and `powerup_busy_cycles` (rising edges after the release that sample BUSY high).

A run on the full core was stopped unfinished after 5 minutes of CPU at tt, so the testbench uses a reduced deck. It contains the timing block, the row decoder, the sensor slice with its periphery and the sense amplifier output buffer, connected as in the core. The gate loads of the 16 data columns on the wordlines, PRE_N, SAE, WDEN and the write data are kit devices of the same total width. The co-simulation needs one clock pulse at 10 ns, while RST_N is low and VDD is 1.2 mV, to show the reset state during the ramp (see the note on d_cosim and a reset held from time 0).

## Results

Each figure comes from one run of `signoff sim CONFIG powerup --corner CORNER --samples 0` on the schematic, where CONFIG is a configuration that includes `signoff/midlife_sram.toml` and adds the powerup bench. The run with the previous logic used a copy of the project in which only the RTL was replaced by its earlier version, which clears COLLAPSE, RESET and BUSY in reset and starts no poll. CPU is the ngspice time of one thread.

| Corner | Logic | Sensors tripped | TRIP bits set | powerup_errors | powerup_busy_cycles | CPU (s) |
|---|---|---|---|---|---|---|
| tt | previous | 16 | 0 | 16 | 0 | 109 |
| tt | poll after reset | 0 | 0 | 0 | 19 | 191 |
| ss_cold | poll after reset | 0 | 16 | 16 | 19 | 199 |
| ff_hot | poll after reset | 0 | 0 | 0 | 19 | 180 |
| sf_cold | poll after reset | 0 | 16 | 16 | 19 | 199 |
| fs_hot | poll after reset | 0 | 0 | 0 | 19 | 190 |

With the previous logic at tt, VDD_S followed VDD to about 0.2 V by 2.5 us, fell back to 0.09 V at 3 us and then followed VDD again. All 16 sensors settled with Q low at about 3.2 us, when VDD_S was near 0.36 V, and stayed tripped to the end of the run, while TRIP kept its reset value of 0.

With the poll after reset, every sensor ends fresh at every corner. At ss_cold and sf_cold the poll nevertheless reads all 16 fresh sensors as tripped. The cause was the sense enable in the timing block, described in the note on the sense enable phase, and not the power-up sequence.

The same bench was run at every corner on a copy of the project whose timing block has the sense enable corrected, the timing block that the project now uses. Each run gave `powerup_errors = 0` and `powerup_busy_cycles = 19`.

| Corner | powerup_errors | powerup_busy_cycles | CPU (s) |
|---|---|---|---|
| tt | 0 | 19 | not kept |
| ss_cold | 0 | 19 | 189 |
| ff_hot | 0 | 19 | 174 |
| sf_cold | 0 | 19 | 192 |
| fs_hot | 0 | 19 | 172 |
