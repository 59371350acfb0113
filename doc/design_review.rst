Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it. A second review of the plan added cases R9 and R10. The first complete macro was reviewed from its netlists and read waveforms (R11 to R14), and the plans for the drawn array and for the model against the sign-off tool (R15 to R19), and the self-test controller's bench against its fault (R20). Each finding below names the test or run that covers it. Runs named "sign-off" are rows of ``signoff run signoff/mekta.toml``; tests are in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the detector-to-sae delay taken from the access budget (0.22 ns) and a cell current of 0.7 mV/ps on the bitline, the untracked part of the differential alone is 154 mV at tt, and the fs corner exceeds 350 mV. The plan's bitline capacitance also left out the sense node.
     - high
     - I_CELL/C_BL near 0.35 mV/ps counting the sense node (long access device, a MIM capacitor on every bitline and on rbl), the detector driving iso and sae directly, and the replica count checked by the budget from simulated figures at every corner. The budget's count nearest the centre of its aim is 8; the array has 5 on a smaller rbl capacitor, which the budget also puts inside the aim at every corner (196 to 256 mV, ``make budget`` of 2026-12-25 on commit e45342b), for less replica-bitline energy.
     - Sign-off row differential (read bench, every corner); ``make budget`` prints its predicted differential beside the read bench's at tt.
   * - R2
     - Sense latches with large devices, clocked input latches, output loads and a replica bitline discharged to ground put read energy at 1.9 to 2.4 pJ against the 2 pJ limit.
     - high
     - Energy computed line by line from node capacitances by the budget; the offset put into a 1 um2 NMOS pair with a small PMOS pair and tail; rwl ended at the trip; minimum clocked latches.
     - Sign-off row read_energy (read bench at tt); ``make budget`` energy lines.
   * - R3
     - One sae line on both the tail and the isolation gates lets the tail conduct through the isolation devices, whose mismatch then enters the offset.
     - medium
     - Separate iso and sae. sae is taken from iso, and pre_b falls only after sae.
     - Sign-off row sa_offset (isolation devices in the bench, iso before sae); project row read_order (read bench, every corner: iso before sae, pre_b falling after sae, the wordline and every dout).
   * - R4
     - During a write the isolation devices conduct, a latch node follows its bitline to 0 V, and ungated output buffers set the output latch to the written data.
     - high
     - First out and outb gated by sae. Since the fourth energy attempt iso is held up through every write instead, so no latch node follows a written bitline, and the output gates are plain inverters. The pattern bench compares dout at the end of every cycle, writes included.
     - Sign-off rows pattern_tt and pattern; the control bench holds iso above 0.9 of vdd through both of its writes (project row control_sequence).
   * - R5
     - A symmetric dummy cell with static wordline and bitlines can settle at mid-rail and draw about 14 uA.
     - high
     - Every dummy is a replica_cell with wl at vss. Every bench writes or sets each data cell first, and whole-macro benches fail when a storage node sits between 20 and 80 % of vdd at a time they measure.
     - Storage-node check in the read, pattern and standby benches; sign-off rows read_energy and leakage.
   * - R6
     - A cell's two lobes move against each other, so mean minus 4 sigma of the per-cell minimum overstates the tail and passes a failing cell.
     - medium
     - Both lobes of every cell are samples of the statistic; each cell's smaller lobe is still reported. Both sides of every cell for the write trip.
     - ``tests/test_margins.py`` (anticorrelated lobes); sign-off rows read_snm and write_trip.
   * - R7
     - A stuck sense amplifier ends every search at its bound, or never changes decision, and a bench could print that bound as an offset.
     - medium
     - A ramp with no change of decision, or a change at its bound, fails the sample. The offset bench prints the mean offset, and the budget adds its magnitude to the needed differential.
     - ``tests/test_offset.py``; sign-off row sa_offset.
   * - R8
     - Counted row by row, the benches needed several hundred runs, and bisection of the offset alone would take about an hour.
     - medium
     - The offset from one short transient a sample; the read bench at most 8 cycles.
     - CI wall time of the whole run, recorded in the README.
   * - R9
     - A write followed by a read: the input latches reopen when clk falls while done is still set, and if control followed we_q directly, iso and sae could pulse at the end of the write and change dout.
     - high
     - Control holds the access type captured at the rising edge until done, sae and iso have cleared. The whole-macro benches change inputs 1 ns after the rising edge and include cycles with ce low.
     - Sign-off rows pattern_tt and pattern; control bench (iso and sae peaks during writes).
   * - R10
     - A mismatched cell with a weak access device and strong pull-up passes the slow write-trip ramp but does not flip within a short write pulse.
     - high
     - The write wordline pulse is several nanoseconds long. The write_trip bench also writes every mismatched cell with a pulse shorter than the macro's shortest, and every cell must flip.
     - Project row write_at_speed (write_trip bench, every corner, 1.5 V, 0 and 85 C).
   * - R11
     - Read energy 2.87 pJ at tt against 2 pJ. The wordline fell 0.34 ns after wl_en into sixteen L = 2 um access gates, so the bitlines reached about 265 mV where 191 mV was sensed, rbl swung from 0.25 V above vdd to 0.27 V below ground, and the budget's energy lines covered only 1.71 pJ.
     - high
     - The budget simulates the read bench's measured read with a meter on the supply of every net, so its nets add up to the bench's figure, and prints the ranking. The periphery was cut from the top of it, and the fourth attempt changed the read's sequence: iso waits for the wordline to fall, iso holds through writes so the output gating went, the data latches open only on a write, and rbl lost its capacitor and two replica cells (the recorded energy attempts, and Design failures).
     - Sign-off row read_energy (read bench at tt, extracted array); ``make budget`` ranking beside it; ``tests/test_energy.py`` and ``tests/test_budget.py``.
   * - R12
     - No whole-macro read had drawn mismatch, so the replica's spread, the weakest cell and the sense amplifiers' offsets never met in one read at low supply.
     - high
     - A short whole-macro read deck (``benches/read_mc.sp``, cells set by ``.ic``, two reads of unlike words) with project rows with samples at ss and sf, 1.5 V, 0 and 85 C: no bit error and every differential inside 90 to 350 mV in every sample, and the smallest and largest differential of each sample held as mean minus and plus 3 sigma. The budget prints the read margin in sigma at those points from the offset bench run there with the same seeds.
     - Project rows mc_bit_errors, mc_differential, mc_differential_low, mc_differential_high; ``make budget``; ``make montecarlo`` (50 samples, recorded in the README); ``tests/test_read_mc.py``.
   * - R13
     - An ``.ic`` on a node that does not exist is only a warning in ngspice, and the extracted array names a cell's storage node xr0c0_q where the schematic has xr0c0.q, so a bench could start from unset cells without failing.
     - high
     - Every whole-macro bench reads its run log and fails on an initial condition or a saved vector that landed on no node, and on a missing log. The decks name the storage nodes as the extracted array does, since the array is simulated as extracted.
     - ``tests/test_runlog.py``; read, pattern, standby and read_mc benches on the extracted array.
   * - R14
     - The blocks had not been run at the crossings of the supply and temperature ranges, nor with the passives against the transistors.
     - medium
     - Each block's shortest bench and the whole-macro read and pattern at seven crossings, outside CI. The pattern bench's step cap was lowered from 0.1 to 0.05 ns after its sense latches resolved wrongly in the simulation at ss, 1.95 V, 0 C.
     - ``make crossings``; doc/crossings.rst.
   * - R15
     - The sa_offset row is the sigma of 60 samples about their mean, so a slip that adds a fixed offset leaves it near 6.9 mV and a fault aimed at it is never caught.
     - high
     - Project row sa_offset_mean on the mean of the same 60 samples, within plus or minus 30 mV, the share that the read budget's needed differential leaves inside its 110 mV aim with the offset sigma at its limit. The planted faults draw one device of the sense pair at L = 0.36 um and at L = 0.38 um. Since the output stage lost its gating, the first moves the mean by only +28.7 mV and is listed as a miss in signoff/pending.
     - Project row sa_offset_mean and its faults sense_pair_length and sense_pair_length_038 in the sign-off run.
   * - R16
     - The array's schematic held the 17 bitline and rbl MIM capacitors, so a drawn array of cells alone would fail LVS.
     - high
     - The capacitors moved into the column periphery as the blocks column_load and replica_load, so the array holds cells only. The fourth energy attempt dropped the rbl capacitor and with it replica_load.
     - LVS of ``signoff run signoff/array.toml``.
   * - R17
     - ``make check`` ran only the models configuration, which has no LVS, so the drawn array and a layout fault would never be judged in CI.
     - high
     - ``make check`` builds the layout and runs ``signoff run`` on every configuration in signoff/. The layout fault lives in signoff/array.toml, and its build step remakes the GDS from the patched script.
     - ``signoff run signoff/array.toml`` in CI, with its fault wordline_via_missing.
   * - R18
     - With the array drawn, every bench simulates its extraction, so a replica count changed in spice/array.py reaches no simulation and leaves the model's swing as it was. Even where such a change acts, going from 5 replica cells to 3 or to 8 keeps the swing inside 90 to 350 mV, so a model fault planted there is never caught.
     - high
     - The model's fault is planted in a block that stays a schematic, with a slip that leaves the window: the two devices of the stack that ends wl_en at the replica trip (XM79 and XM80 of the control block) drawn at L = 1.5 um instead of 0.15 um. The wordline then stays open after the trip, and the model's swing leaves the window (figures in the README).
     - Project row model_swing (model_blocks bench, every corner) and its fault wordline_end_length.
   * - R19
     - A fault reruns its row at every corner after the spec phase, on a share of the cores. Aimed at a bench that holds a whole-macro read, the model's fault would add about 10 minutes to CI.
     - medium
     - The model has two command benches. model runs the block decks, the model and a two-read transistor deck, and carries model_access. model_blocks runs the block decks and the model alone, in about 100 s a corner, and carries the swing row and the fault.
     - CI wall time of the whole run, recorded in the README beside the results table.
   * - R20
     - A March element run in the wrong direction was held to be caught by an idempotent coupling fault whose aggressor lies below its victim. With the controller's four data backgrounds and their complements, one reversed descending element, or two other elements reversed together, passed every case of the self-checking bench, since each bit is 0 in some backgrounds and 1 in others and the other descending element sensitises what the reversed one misses.
     - medium
     - The bench adds coupling faults between diagonal neighbours (the next word and the next bit), whose values are equal in every background. The planted logic fault runs both descending elements up, which two of those faults with the aggressor in the word below then expose. A single reversed element costs none of the bench's fault coverage and is not planted (Design failures, section Self-test controller).
     - Row bist (bist bench) and its fault march_direction.
