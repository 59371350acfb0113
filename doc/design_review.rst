Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it. A second review of the plan added cases R9 and R10. The first complete macro was reviewed from its netlists and read waveforms (R11 to R14), and the plans for the drawn array and for the model against the sign-off tool (R15 to R19), and the self-test controller's bench against its fault (R20). The landed macro was then reviewed on its own technique and its concern, from its netlists, a clean sign-off run and operating points of single devices (R21 to R25, R31), and the plan of its repair was reviewed before the work (R32, R34 to R36), as was the plan for drawing the column periphery and the decoder (R33). The read waveforms of the drawn macro gave R37. Each finding below names the test or run that covers it. Runs named "sign-off" are rows of ``signoff run signoff/mekta.toml``; tests are in ``tests/``.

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
     - Project row sa_offset_mean on the mean of the same 60 samples, within plus or minus 30 mV, the share that the read budget's needed differential leaves inside its 110 mV aim with the offset sigma at its limit. The planted faults draw one device of the sense pair at L = 0.36 um and at L = 0.38 um. Since the offset bench also searches from rest and judges the worse of that and its ramp (R24), both move the mean beyond the row (+46.5 and +63.5 mV, 60 samples at tt, 2026-12-26, commit 048e7bd with the 2.0/0.3 um pair).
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
   * - R21
     - The specification's block list names PMOS precharge and equalize, but the fourth energy attempt had taken the equalizer out, so a written column's two bitlines were restored apart, each through its own 0.42/0.15 um device.
     - high
     - The equalizer is back in spice/precharge.spice (XM3 between bl and blb, on with the precharge devices), and its gates on pre_b are in the budget's metered read.
     - Project row restore_split (restore_split bench, every corner): the split left on every just-written column when the next read releases the precharge, with the clock low for the datasheet's 3.92 ns, at most 3 mV; ``tests/test_restore.py``.
   * - R22
     - rbl carried no column capacitor while every data bitline carried some 17.8 fF of MIM, so the replica bitline was not loaded like the real ones and the differential moved with the capacitor corner (196 to 201 mV at ss against 224 to 229 mV with low capacitors).
     - high
     - No MIM on any bitline. Both ways were priced at every corner before the change (the read energy record of the fifth attempt): the column capacitor on rbl too cost about 0.1 pJ more at the same replica count. The replica count went from 3 to 4 and the wordline drivers were resized so that the differential stays inside its window at every corner. The detector's gate load, which only rbl carried, is repeated on every data bitline by the leaf detector_dummy, and the replica column's output stage is the leaf sense_output_dummy, so rbl and a data bitline are built from the same leaves.
     - Project row replica_load (replica_load bench, every corner): rbl's whole load in the macro within 3 % of the mean data bitline; ``tests/test_loads.py``; the read bench at the capacitor crossings (doc/crossings.rst).
   * - R23
     - The yield at low supply rested on 4 whole-macro samples a point, and with 3 degrees of freedom the 95 % upper bound of a sigma is about 2.9 times its estimate.
     - high
     - ``make yield`` estimates the read margin of a bit from block decks with hundreds of mismatched instances at ss and sf, 1.5 V, 0 and 85 C: cells read onto a data column's load in the macro's own window, sense latches deciding from rest, replica columns with their detector, and decoders with a row of cells. Each mean and sigma is bounded at 95 % jointly (t and chi-square quantiles), and the macro's read yield follows from the bound.
     - ``make yield`` (figures in the README and the datasheet); ``tests/test_yieldest.py``; the whole-macro Monte Carlo rows mc_bit_errors, mc_differential, mc_differential_low and mc_differential_high.
   * - R24
     - The offset bench strobed the latch every 3 ns, so every strobe but the first started with the tail near 1.1 V left by the previous decision, while a read after idle starts from rest with the tail near 1.37 V at tt. The decision point of an unbalanced pair moved from about -42 mV to -59.7 mV between the two.
     - medium
     - The offset bench reports for each sample the worse of the recycled ramp and a search from rest, a bisection of single strobes that each start from the operating point, and both offset rows judge that figure. A pfet on iso that held the tail at vdd before every decision was tried and dropped: on the replica column, where iso and sae sit at vss, its current reached rbl through the pair and the isolation device, refilled rbl after rwl closed and fired a second access at fs, and it cost 62 fJ a read at tt (Design failures, Sense-amplifier offset bench). The latch itself still depends on its last decision by 2 to 8 mV at ss and sf, which the search from rest covers.
     - Rows sa_offset and sa_offset_mean (sa_offset bench); faults sense_pair_length and sense_pair_length_038; ``tests/test_offset.py``.
   * - R25
     - Standby leakage was 3.08 uA at ff, 1.95 V, 85 C, almost all from L = 0.15 um pfets wider than about 0.6 um that sit off in standby (a 2/0.15 um pfet leaks 91 nA there, 2/0.18 um 1.1 nA). The 16 wordline-driver pfets alone gave about 1.46 uA.
     - medium
     - Every pfet of the control, decoder, input and output latches and write clock that is off in standby, or can be for some address or data, is drawn at L = 0.18 um and 1.2 times its width (the clk_int driver 1.8/0.18 um). The detector pfet stays at 2.5/0.15 um, since at 0.18 um it tripped later on the rbl ramp.
     - Stretch row leakage (standby bench at ff); access at ss (read bench); project row control_sequence (control bench at ss).
   * - R31
     - With only the system's directories on PATH and an empty HOME, python3 was the distribution's, which refuses ``pip install`` (externally managed), so setup.sh stopped and ``make check`` failed at its first step.
     - medium
     - setup.sh makes a virtual environment under build/venv and installs NumPy and pytest there. The Makefile puts it first on PATH, so every make target and signoff's post scripts and command benches run in it.
     - ``.ci/run`` in a clean clone with an empty HOME and only the system's directories on PATH.
   * - R32
     - Loading rbl like a data bitline raises the tracked part of the differential by about half, so three replica cells would put tt near 350 mV. A column capacitor on rbl with more replica cells adds some 70 fJ to a read that had 40 fJ to spare, and a fixed 1.85 pJ ceiling could not be met either way.
     - high
     - The budget's decks priced both ways with each replica count, the equalizer and the standby lengths at every corner before the sizes were frozen, and the read bench confirmed the chosen point. The ceiling is the specification's 2 pJ, with 1.85 pJ an aim, and the budget printed the likely addition of the drawn periphery until the periphery was drawn.
     - Row read_energy (read bench at tt); ``make budget``; the read energy record of the fifth attempt.
   * - R33
     - Drawing the column periphery and the decoder adds configurations of kind analog, each about 40 s when run one after another, and extractions that slow every whole-macro deck, while CI already took 2222 s of its 30 minutes and the pattern bench, whose cycles the specification fixes, was the longest single run (863 s at tt on one thread).
     - high
     - ``make signoff`` runs the drawn blocks' configurations side by side, about three minutes, and the macro's after them, since beside it the array's bitline decks ran out of memory; the decoder is judged beside the array in signoff/array.toml, so the drawn blocks add two configurations, not three; the whole-macro decks are solved with KLU, which took the pattern bench on the drawn blocks from 19.5 to 9.5 minutes at tt on one thread. No corner, row or fault was dropped.
     - ``.ci/run`` in a clean clone with an empty HOME (2026-12-26, commit 3f070f4): 37.3 minutes on 8 cores, over the 30 aimed at, with every configuration passing or open only on its listed rows. The CI time stands in signoff/pending.
   * - R34
     - The residual-split row was to use the shortest clock low of timing/macro.toml at every corner, which holds only tt, ss and ff, and read as its 1.36 ns at ff the ss read returns the previous word because rbl is not yet restored, whatever the equalizer does.
     - medium
     - The row runs at all five corners with the longest of the minimum phases in timing/macro.toml, which the datasheet requires at every corner (clock high 3.72 ns and low 3.64 ns, both set at ss).
     - Project row restore_split.
   * - R35
     - The standby lengths of the detector pfet and the rwl and wordline drivers set the trip level and the wordline's timing, from which the replica count is derived, and the long Monte Carlo would run on estimated loads that the drawn periphery then replaces.
     - medium
     - The standby lengths changed together with the replica load, before the sizes were frozen. The whole-macro ``make montecarlo`` waited for the drawn periphery and ran on its extractions.
     - ``make budget``; the read bench at every corner; ``make montecarlo`` on the drawn macro (2026-12-26, commit 3f070f4: 50 samples at sf, 1.5 V, 0 C and 20 at each other point, every row met, the smallest differential's mean minus 3 sigma 91.7 mV at sf, 0 C).
   * - R36
     - The replica column carried the sense latch without its output stage, whose inverters drew 92.8 fJ of crowbar current on the slow rbl ramp; drawing the data column's blocks would bring it back, and leaving the stage out leaves rbl short of the output stage's gate load.
     - medium
     - The output stage is its own leaf, sense_output, and the replica column carries sense_output_dummy, the same devices with no path between the supplies, beside sense_latch, precharge and write_driver. These are the leaves that the drawn periphery draws.
     - Project row replica_load.
   * - R37
     - With rbl floating after the precharge lets go, the gates of the six replica access devices couple rwl's edges onto it: rbl rises up to 0.31 V above vdd as rwl rises and falls to -0.43 to -0.51 V as rwl falls, then stays below ground until pre_b falls, forward-biasing the n+ junctions on it at 85 C. A data bitline, with one access device on its wordline, moves by about 30 mV.
     - medium
     - None yet. A clamp to vss on rbl once the detector trips, or rbl's precharge released at the trip, would hold it at ground; either changes the trip's load or the read energy, and neither has been designed.
     - rbl in the read bench's tables at every corner (sign-off run on commit 3f070f4); listed in signoff/pending.
   * - R38
     - No document named the 10 fF on each dout pin behind the access, nor what a pin drives.
     - low
     - The pin tables name it; a heavier load takes a buffer beside the macro.
     - The whole-macro benches' dout loads.
