Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it. A second review of the plan added cases R9 and R10. Each finding below names the test or run that covers it. Runs named "sign-off" are rows of ``signoff run signoff/mekta.toml``; tests are in ``tests/``.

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
     - out and outb gated by sae; the pattern bench compares dout at the end of every cycle, writes included.
     - Sign-off rows pattern_tt and pattern.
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
