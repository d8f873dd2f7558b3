Design review findings
======================

The plan of midlife_sram was reviewed against the specification before any circuit was
drawn. The table keeps each finding, how it was fixed in the design, and the run that
shows it, or the part that will. Figures come from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sensor race is decided near threshold, not in weak inversion, so a trip from
       n UT ln(f) has no basis and the trip moves with the restore edge.
     - breaks the trip rows
     - The trip is found by transient bisection with the real restore edge. The edge is
       set by a p-poly resistor and 250 fF on VDD_S instead of a current-limited header,
       which holds the 50% restore time between 0.85 and 1.18 ns over the corners.
     - sensor_trip at all five corners on the extracted column (trip_shift_tt 52.5 mV,
       trip_shift 41.5 to 63.5 mV, 50% restore time 0.858 to 1.191 ns, CI run of commit
       86dc3ca). The restore-slew sweep (``make restore-sweep``, x0.5 and x2 at ss_cold
       and ff_hot, extracted column, commit a949411) moves the trip by 10 mV at ss_cold
       and 14 to 20 mV at ff_hot per halving or doubling, about 5 to 9 mV over the corner
       spread of the edge.
   * - R2
     - QB is the heavier node and takes more of the VDD_S edge.
     - breaks trip_shift_tt
     - Both nodes carry the same 3.0/1.0 um pull-down gate and the n-wells stay on VDD,
       so the node loads differ by about 1%. The drawn cell is mirrored about its centre
       line, so q and qb get the same wiring and neighbours.
     - sensor_trip prints the q and qb capacitances and coupled voltages at every corner
       on the extracted column (11.97 and 12.11 fF at tt, CI run of commit 86dc3ca).
       ``make node-balance`` gives 1.864 and 1.848 fF of wiring on q and qb, 0.016 fF
       apart.
   * - R3
     - Reset release leaves the nodes off ground at ss_cold.
     - at the sensor_reset limit
     - Minimum reset devices, 11 to 13 fF nodes from the large pull-downs, and a slow RST
       fall.
     - sensor_reset at every corner on the extracted column, at most 8.628 mV at ss_cold
       (CI run of commit 86dc3ca), and 8.856 mV at the ss_cold_high crossing
       (``make crossings``, commit a949411).
   * - R4
     - The poll takes 21 cycles by the user's count.
     - breaks poll_cycles
     - Collapse and reset at the edge that samples POLL, release at edge 1, rows read
       from edge 2, TRIP complete with BUSY low at edge 19.
     - poll_cycles in the macro bench at every corner, and the logic bench.
   * - R5
     - One co-simulation vector cannot order header, discharge and reset inside a cycle.
     - crowbar at ff_hot
     - The logic drives COLLAPSE and RESET only. A transistor stage in the timing block
       makes HDR_N, DIS and RST with break-before-make and release-before-restore.
     - The macro bench prints the header-discharge overlap current and whether RST fell
       before VDD_S rose. The planted fault poll_order is caught by the logic bench.
   * - R6
     - A column aggregate per sample hides the per-sensor sigma.
     - trip_sigma measures the wrong thing
     - All 16 cells are bisected in the same transients, each P1 with its own shift. The
       bench prints the trip of cell 0 and the tripped fractions over the 16 cells.
     - trip_sigma and mc_fraction_30mv, _50mv, _70mv with 200 samples at tt.
   * - R7
     - Planted faults in the schematic do not reach an extracted column.
     - breaks the faults check
     - Benches find P1 by its nets and stop unless exactly 16 are found. The layout
       script takes W, L and fingers from the schematic, so a schematic patch with
       ``build = "make layout"`` reaches the extraction.
     - netlist tests (15, 17, swapped widths). The P1 search finds 16 devices in the
       extracted netlist (sensor_trip log of every corner). The fault reset_contact is
       caught by lvs in ``signoff/sensor_column.toml`` and the fault p1_width by
       model_trip_shift (CI runs of commits 0a84ba5 and 89f8c15).
   * - R8
     - The model's agreement at 50 mV does not close, and its sigma has no source.
     - breaks agreement_50mv
     - Fractions over all 16 cells of each sample. V_dec is solved once so that the
       model's nominal crossing equals the nominal transient trip at tt (0.8639 V), and
       sigma_d comes from the DELVTO sensitivities of the eight devices times the kit's
       Pelgrom coefficients. The model is not fitted to the samples.
     - The model testbench and the 200-sample sensor_trip run in the CI runs of commits
       0a84ba5 and 89f8c15: agreement_30mv, _50mv and _70mv 0.006, 0.030 and 0.023, population
       confidence 100%. The project's goal on the model's sigma is missed (9.231 against
       7.307 mV, 0.263 against 0.2) after three recorded attempts, and stays in the
       pending list. In the CI run of commit cb1a115, after the timing change of S6, it
       is 9.261 against 7.037 mV (0.316), with agreement_50mv at 0.002. The planted fault p1_width is caught by model_trip_shift (0.82 mV).
   * - R9
     - A spare sensor loses its bit at each poll and may not take a 0 against a fresh P1.
     - breaks the spare function
     - The access devices are 0.50/0.50 um against P1 at 0.53/0.5 um. A poll clears the
       sensor column, which the datasheet states.
     - spare_write at every corner, 0 bit errors on the extracted column (CI run of commit
       86dc3ca, from the spare-cell bench of that commit). The macro bench now carries the
       check: every write puts SDIN into the sensor of its row, every read checks SOUT,
       and the final poll must clear the bits that the last pass left.
   * - S1
     - After power-on with a slow VDD ramp and no poll, an aged sensor below its trip can
       settle tripped and stop ageing.
     - defeats the sensor
     - RST_N puts the sequencer in its collapsed, reset state, and one full poll runs
       after release before accesses are taken.
     - The powerup bench (slow ramp, every P1 shifted by 30 mV) at every corner, and the
       logic bench.
   * - S2
     - The routed logic may settle after the wordline opens while the flow still shows
       positive slack against half a cycle.
     - row overwritten on silicon
     - The logic's array-facing outputs must settle within 1.0 ns of the CLK pin, clock
       tree and buffers included, and the flow must fail when the routed delay exceeds
       the co-simulation delay.
     - The flow testbench prints the routed delay to every array-facing output against
       the harness's 0.733 ns (row flow_output_margin). acc came from two toggle flops and
       an XOR and missed by 0.131 ns (CI run of commit 0a84ba5). It now comes from the
       kit's clock gate, and every output settles within 0.6859 ns, acc within 0.6486 ns
       (flow testbench at commit cf440d6), as the note on the routed output delay records.
   * - S3
     - The sensor column had no write data input, so a tripped sensor could not store an
       independent bit.
     - breaks the spare function
     - The SDIN pin is registered with DIN and drives the 17th write driver.
     - The macro bench writes both values into every sensor through the macro's pins,
       with SDIN opposite bit 15 of the word, and reads them back on SOUT (row
       spare_write).
   * - S4
     - An access presented at the same edge as POLL is lost while BUSY is still low.
     - silent loss of a write
     - POLL has priority, and an access sampled at the same edge is ignored and must be
       repeated. The port table of the datasheet says so.
     - The logic bench presents a write and a read at the poll edge.
   * - S5
     - The macro bench starts from an undefined sensor state. Its operating point needs
       gmin stepping, which drops nodesets, and only the data cells had them. At sf_cold
       with no sensor shifted the deck stopped with "Timestep too small" at 1.775 ns,
       while the CI pattern ran.
     - function at sf_cold passed for one shift pattern by chance
     - Every bistable node (data cells, sensors, both latches of every sense amplifier,
       the hold header's flop) is held by ``.ic`` through the operating point.
     - ``make -j4 macro-start``: ss_cold and sf_cold, no sensor and every sensor shifted
       by 100 mV, 0 bit and spare errors and an exact TRIP (commit 58705cf, the note on
       the defined start of the macro deck), and the macro bench at every corner in CI
       (CI run of commit cb1a115).
   * - S6
     - The first poll read came before the column had settled. RST, released at edge 1,
       falls slowly, so the restore began 4.3 to 6 ns after edge 1, and at fs_hot row 0
       was read with VDD_S at 791 mV and a read SNM at that supply of 38.94 mV.
     - first read under the sensor read-SNM limit at fs_hot
     - RST follows RESET only while CLK is high from about 2 ns after its edge, so it is
       released at the falling edge after the poll edge and the restore starts 1.6 to
       2.4 ns after edge 1. A hold header, turned on by a flop at edge 2, about 8 ns
       after the restore start, holds VDD_S at VDD for the reads.
     - first_read bench at every corner (rows first_read_snm, first_read_trip_move,
       first_read_errors): 85.24 mV at fs_hot, no trip moved (CI run of commit cb1a115), and at the
       crossings (commit 58705cf). The note on the first poll read has the figures
       before and after.
   * - S7
     - read_power sees only the core supply. The logic's kit buffers sit on a supply of
       their own, and the routed logic's power was added by hand in the README.
     - a growth of the logic fails nothing
     - The macro bench prints the buffers' power (stretch row buffer_power), the flow
       bench the routed logic's (stretch row logic_read_power), and a goal of the
       project's own bounds the sum with read_power at 1 mW.
     - Goal total_read_power: 0.7207 mW at tt (CI run of commit cb1a115).
   * - S8
     - The datasheet gave the population figure, a precision from mismatch alone, as if it
       were the accuracy of the read-back shift.
     - a user over-trusts the shift
     - The datasheet's error budget lists mismatch for N sensors (precision), and process,
       passives, poll temperature, poll supply and the model's sigma (accuracy), each with
       its source run, and says that DOUT changes during a poll.
     - ``make -j3 trip-budget`` (commit ff37034) and the model and sensor_trip figures of
       CI run of commit cb1a115.
   * - S9
     - The sensor loads sat at different distances from the n-well edge: P1's outer channel
       edge at the minimum enclosure of 0.31 um, P2 0.54 um in. The kit's models have no
       well-proximity or diffusion-stress terms, so a threshold offset between P1 and P2,
       which the trip follows almost one for one, would show in no simulation.
     - every sensor's silicon trip moved by an unmodelled offset
     - Both loads are centred in the well strip, which is as wide as P1 plus 1 um on each
       side: every channel edge of P1 is 1.000 um and of P2 1.115 um from the nearest well
       edge, with the same diffusion ends and poly neighbours (the note on the sensor loads
       and the n-well edge).
     - drc, lvs, the kit's KLayout LVS and ``make node-balance`` (0.027 fF); every sensor
       row at every corner in the CI run of commit a740438. The trip bisection first stopped at ss_cold with
       "timestep too small", which starting its sensor latches with ``.ic`` mended (the note
       on the start of the trip bisection).
   * - S10
     - The SDC times each array-facing output alone, so reimplemented logic may settle the
       row address after acc, where the decode replica starts.
     - old wordline reopens
     - Datasheet states the order.
     - Routed logic: 0.686 against 0.649 ns, CI run of commit a740438.
