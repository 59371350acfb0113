Crossings
=========

The five corners of the specification pair slow devices with low supply and cold, and fast devices with high supply and heat. The supply range (1.5 to 1.95 V) and the temperature range (0 to 85 C) also allow the crossings below, and the kit's capacitors can sit at the other end from the transistors. Each block's shortest bench runs once at every crossing, outside CI, through the crossings configuration, which holds every row of the sign-off configuration and one of its own on the column bench. The whole-macro read runs at every crossing and the pattern at ss_1v95_0c and ff_1v5_85c. The capacitor corners reach the MIM capacitors of the bitline loads (column_load) in the read and pattern benches, and the bench capacitors of the column and offset benches.

Every row is held to its limit at each crossing. Some rows bind only at one point of the ranges (read_snm, write_trip and write_at_speed at 1.5 V, read_energy and pattern_tt at tt), and a figure outside such a limit at a crossing is listed apart, as a finding. The whole-macro benches simulate the extracted array, and the blocks are schematics with estimated wire loads.

This file is written by crossings/run.py (``make crossings``). The run started on 2026-12-25 22:03 on commit 26e2baf, with 6 ngspice runs at a time, and took 14 minutes of wall time.

Crossing points
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 20 30

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_1v95_0c
     - ss
     - 1.95
     - 0
     - high
   * - ff_1v5_85c
     - ff
     - 1.5
     - 85
     - low
   * - ss_1v5_85c
     - ss
     - 1.5
     - 85
     - high
   * - sf_1v95_85c
     - sf
     - 1.95
     - 85
     - typical
   * - fs_1v5_0c
     - fs
     - 1.5
     - 0
     - typical
   * - ff_cap_high
     - ff
     - 1.95
     - 85
     - high
   * - ss_cap_low
     - ss
     - 1.5
     - 0
     - low

Runs
----

The bitcell rows draw 2 samples of 100 cells each and the offset rows 8 samples, so their sigma is a rough figure. The other benches run without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 20 35 20 12 8

   * - Crossing
     - Benches
     - Started
     - Wall time (s)
     - Exit
   * - ss_1v95_0c
     - snm write_trip
     - 2026-12-25 22:16
     - 30
     - 0
   * - ss_1v95_0c
     - pattern
     - 2026-12-25 22:03
     - 771
     - 0
   * - ss_1v95_0c
     - column control write_clock
     - 2026-12-25 22:10
     - 33
     - 0
   * - ss_1v95_0c
     - read
     - 2026-12-25 22:03
     - 406
     - 1
   * - ss_1v95_0c
     - sa_offset
     - 2026-12-25 22:13
     - 27
     - 0
   * - ff_1v5_85c
     - snm write_trip
     - 2026-12-25 22:16
     - 28
     - 0
   * - ff_1v5_85c
     - pattern
     - 2026-12-25 22:03
     - 758
     - 0
   * - ff_1v5_85c
     - column control write_clock
     - 2026-12-25 22:10
     - 31
     - 0
   * - ff_1v5_85c
     - read
     - 2026-12-25 22:03
     - 392
     - 0
   * - ff_1v5_85c
     - sa_offset
     - 2026-12-25 22:14
     - 27
     - 0
   * - ss_1v5_85c
     - snm write_trip
     - 2026-12-25 22:16
     - 27
     - 0
   * - ss_1v5_85c
     - column control write_clock
     - 2026-12-25 22:11
     - 31
     - 0
   * - ss_1v5_85c
     - read
     - 2026-12-25 22:03
     - 413
     - 0
   * - ss_1v5_85c
     - sa_offset
     - 2026-12-25 22:14
     - 28
     - 0
   * - sf_1v95_85c
     - snm write_trip
     - 2026-12-25 22:16
     - 30
     - 0
   * - sf_1v95_85c
     - column control write_clock
     - 2026-12-25 22:11
     - 31
     - 0
   * - sf_1v95_85c
     - read
     - 2026-12-25 22:03
     - 386
     - 1
   * - sf_1v95_85c
     - sa_offset
     - 2026-12-25 22:15
     - 27
     - 0
   * - fs_1v5_0c
     - snm write_trip
     - 2026-12-25 22:16
     - 27
     - 0
   * - fs_1v5_0c
     - column control write_clock
     - 2026-12-25 22:12
     - 31
     - 0
   * - fs_1v5_0c
     - read
     - 2026-12-25 22:09
     - 388
     - 0
   * - fs_1v5_0c
     - sa_offset
     - 2026-12-25 22:15
     - 27
     - 0
   * - ff_cap_high
     - snm write_trip
     - 2026-12-25 22:16
     - 30
     - 0
   * - ff_cap_high
     - column control write_clock
     - 2026-12-25 22:12
     - 31
     - 0
   * - ff_cap_high
     - read
     - 2026-12-25 22:09
     - 392
     - 1
   * - ff_cap_high
     - sa_offset
     - 2026-12-25 22:15
     - 27
     - 0
   * - ss_cap_low
     - snm write_trip
     - 2026-12-25 22:16
     - 28
     - 0
   * - ss_cap_low
     - column control write_clock
     - 2026-12-25 22:13
     - 32
     - 0
   * - ss_cap_low
     - read
     - 2026-12-25 22:09
     - 378
     - 0
   * - ss_cap_low
     - sa_offset
     - 2026-12-25 22:15
     - 28
     - 0

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 14 26 14

   * - Crossing
     - Row
     - Bench
     - Limit
     - Figure, worst (range)
     - Status
   * - ss_1v95_0c
     - read_snm
     - snm
     - at least 50
     - 463.92 (463.92 to 466.65) mV
     - met on the schematic
   * - ss_1v95_0c
     - write_trip
     - write_trip
     - at least 150
     - 592.24 (592.24 to 594.05) mV
     - met on the schematic
   * - ss_1v95_0c
     - write_at_speed
     - write_trip
     - at most 0
     - 0 cells
     - met on the schematic
   * - ss_1v95_0c
     - pattern_tt
     - pattern
     - at most 0
     - 0 bits
     - met on the schematic
   * - ss_1v95_0c
     - pattern
     - pattern
     - at most 0
     - 0 bits
     - met on the schematic
   * - ss_1v95_0c
     - write_capture
     - write_clock
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_1v95_0c
     - write_clock_close
     - write_clock
     - at most 0.9
     - 0.45883 ns
     - met on the schematic
   * - ss_1v95_0c
     - control_sequence
     - control
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_1v95_0c
     - column_function
     - column
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_1v95_0c
     - access
     - read
     - at most 6
     - 2.4693 (2.3613 to 2.4693) ns
     - met on the schematic
   * - ss_1v95_0c
     - differential
     - read
     - at least 90, at most 350
     - 239.66 (234.03 to 239.66) mV
     - met on the schematic
   * - ss_1v95_0c
     - read_energy
     - read
     - at most 2
     - 2.3046 (2.2281 to 2.3046) pJ
     - missed on the schematic
   * - ss_1v95_0c
     - read_order
     - read
     - at most 0
     - 0 events
     - met on the schematic
   * - ss_1v95_0c
     - sa_offset
     - sa_offset
     - at most 12
     - 7.094 mV
     - met on the schematic
   * - ss_1v95_0c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - -0.5677 mV
     - met on the schematic
   * - ff_1v5_85c
     - read_snm
     - snm
     - at least 50
     - 327.02 (327.02 to 329.59) mV
     - met on the schematic
   * - ff_1v5_85c
     - write_trip
     - write_trip
     - at least 150
     - 421.23 (421.23 to 422.49) mV
     - met on the schematic
   * - ff_1v5_85c
     - write_at_speed
     - write_trip
     - at most 0
     - 0 cells
     - met on the schematic
   * - ff_1v5_85c
     - pattern_tt
     - pattern
     - at most 0
     - 0 bits
     - met on the schematic
   * - ff_1v5_85c
     - pattern
     - pattern
     - at most 0
     - 0 bits
     - met on the schematic
   * - ff_1v5_85c
     - write_capture
     - write_clock
     - at most 0
     - 0 errors
     - met on the schematic
   * - ff_1v5_85c
     - write_clock_close
     - write_clock
     - at most 0.9
     - 0.53239 ns
     - met on the schematic
   * - ff_1v5_85c
     - control_sequence
     - control
     - at most 0
     - 0 errors
     - met on the schematic
   * - ff_1v5_85c
     - column_function
     - column
     - at most 0
     - 0 errors
     - met on the schematic
   * - ff_1v5_85c
     - access
     - read
     - at most 6
     - 2.809 (2.7013 to 2.809) ns
     - met on the schematic
   * - ff_1v5_85c
     - differential
     - read
     - at least 90, at most 350
     - 195.96 (195.96 to 200.44) mV
     - met on the schematic
   * - ff_1v5_85c
     - read_energy
     - read
     - at most 2
     - 1.3988 (1.3543 to 1.3988) pJ
     - met on the schematic
   * - ff_1v5_85c
     - read_order
     - read
     - at most 0
     - 0 events
     - met on the schematic
   * - ff_1v5_85c
     - sa_offset
     - sa_offset
     - at most 12
     - 6.5196 mV
     - met on the schematic
   * - ff_1v5_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - -0.73737 mV
     - met on the schematic
   * - ss_1v5_85c
     - read_snm
     - snm
     - at least 50
     - 357.39 (357.39 to 360.19) mV
     - met on the schematic
   * - ss_1v5_85c
     - write_trip
     - write_trip
     - at least 150
     - 353.67 (353.67 to 354.59) mV
     - met on the schematic
   * - ss_1v5_85c
     - write_at_speed
     - write_trip
     - at most 0
     - 0 cells
     - met on the schematic
   * - ss_1v5_85c
     - write_capture
     - write_clock
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_1v5_85c
     - write_clock_close
     - write_clock
     - at most 0.9
     - 0.76659 ns
     - met on the schematic
   * - ss_1v5_85c
     - control_sequence
     - control
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_1v5_85c
     - column_function
     - column
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_1v5_85c
     - access
     - read
     - at most 6
     - 4.3323 (4.1122 to 4.3323) ns
     - met on the schematic
   * - ss_1v5_85c
     - differential
     - read
     - at least 90, at most 350
     - 196.33 (196.33 to 200.32) mV
     - met on the schematic
   * - ss_1v5_85c
     - read_energy
     - read
     - at most 2
     - 1.3723 (1.3323 to 1.3723) pJ
     - met on the schematic
   * - ss_1v5_85c
     - read_order
     - read
     - at most 0
     - 0 events
     - met on the schematic
   * - ss_1v5_85c
     - sa_offset
     - sa_offset
     - at most 12
     - 7.1355 mV
     - met on the schematic
   * - ss_1v5_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.81596 mV
     - met on the schematic
   * - sf_1v95_85c
     - read_snm
     - snm
     - at least 50
     - 366.21 (366.21 to 368.57) mV
     - met on the schematic
   * - sf_1v95_85c
     - write_trip
     - write_trip
     - at least 150
     - 606.4 (606.4 to 609.73) mV
     - met on the schematic
   * - sf_1v95_85c
     - write_at_speed
     - write_trip
     - at most 0
     - 0 cells
     - met on the schematic
   * - sf_1v95_85c
     - write_capture
     - write_clock
     - at most 0
     - 0 errors
     - met on the schematic
   * - sf_1v95_85c
     - write_clock_close
     - write_clock
     - at most 0.9
     - 0.41284 ns
     - met on the schematic
   * - sf_1v95_85c
     - control_sequence
     - control
     - at most 0
     - 0 errors
     - met on the schematic
   * - sf_1v95_85c
     - column_function
     - column
     - at most 0
     - 0 errors
     - met on the schematic
   * - sf_1v95_85c
     - access
     - read
     - at most 6
     - 2.182 (2.1035 to 2.182) ns
     - met on the schematic
   * - sf_1v95_85c
     - differential
     - read
     - at least 90, at most 350
     - 253.58 (247.88 to 253.58) mV
     - met on the schematic
   * - sf_1v95_85c
     - read_energy
     - read
     - at most 2
     - 2.3523 (2.2706 to 2.3523) pJ
     - missed on the schematic
   * - sf_1v95_85c
     - read_order
     - read
     - at most 0
     - 0 events
     - met on the schematic
   * - sf_1v95_85c
     - sa_offset
     - sa_offset
     - at most 12
     - 6.7642 mV
     - met on the schematic
   * - sf_1v95_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - -1.1158 mV
     - met on the schematic
   * - fs_1v5_0c
     - read_snm
     - snm
     - at least 50
     - 393.11 (393.11 to 396.45) mV
     - met on the schematic
   * - fs_1v5_0c
     - write_trip
     - write_trip
     - at least 150
     - 356.15 (356.15 to 356.71) mV
     - met on the schematic
   * - fs_1v5_0c
     - write_at_speed
     - write_trip
     - at most 0
     - 0 cells
     - met on the schematic
   * - fs_1v5_0c
     - write_capture
     - write_clock
     - at most 0
     - 0 errors
     - met on the schematic
   * - fs_1v5_0c
     - write_clock_close
     - write_clock
     - at most 0.9
     - 0.62584 ns
     - met on the schematic
   * - fs_1v5_0c
     - control_sequence
     - control
     - at most 0
     - 0 errors
     - met on the schematic
   * - fs_1v5_0c
     - column_function
     - column
     - at most 0
     - 0 errors
     - met on the schematic
   * - fs_1v5_0c
     - access
     - read
     - at most 6
     - 3.5078 (3.3297 to 3.5078) ns
     - met on the schematic
   * - fs_1v5_0c
     - differential
     - read
     - at least 90, at most 350
     - 209.29 (209.29 to 213.55) mV
     - met on the schematic
   * - fs_1v5_0c
     - read_energy
     - read
     - at most 2
     - 1.3576 (1.3148 to 1.3576) pJ
     - met on the schematic
   * - fs_1v5_0c
     - read_order
     - read
     - at most 0
     - 0 events
     - met on the schematic
   * - fs_1v5_0c
     - sa_offset
     - sa_offset
     - at most 12
     - 7.121 mV
     - met on the schematic
   * - fs_1v5_0c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - -0.74586 mV
     - met on the schematic
   * - ff_cap_high
     - read_snm
     - snm
     - at least 50
     - 385.92 (385.92 to 388.49) mV
     - met on the schematic
   * - ff_cap_high
     - write_trip
     - write_trip
     - at least 150
     - 602.33 (602.33 to 605.36) mV
     - met on the schematic
   * - ff_cap_high
     - write_at_speed
     - write_trip
     - at most 0
     - 0 cells
     - met on the schematic
   * - ff_cap_high
     - write_capture
     - write_clock
     - at most 0
     - 0 errors
     - met on the schematic
   * - ff_cap_high
     - write_clock_close
     - write_clock
     - at most 0.9
     - 0.35037 ns
     - met on the schematic
   * - ff_cap_high
     - control_sequence
     - control
     - at most 0
     - 0 errors
     - met on the schematic
   * - ff_cap_high
     - column_function
     - column
     - at most 0
     - 0 errors
     - met on the schematic
   * - ff_cap_high
     - access
     - read
     - at most 6
     - 1.8539 (1.7849 to 1.8539) ns
     - met on the schematic
   * - ff_cap_high
     - differential
     - read
     - at least 90, at most 350
     - 225 (220.21 to 225) mV
     - met on the schematic
   * - ff_cap_high
     - read_energy
     - read
     - at most 2
     - 2.5473 (2.4665 to 2.5473) pJ
     - missed on the schematic
   * - ff_cap_high
     - read_order
     - read
     - at most 0
     - 0 events
     - met on the schematic
   * - ff_cap_high
     - sa_offset
     - sa_offset
     - at most 12
     - 7.0409 mV
     - met on the schematic
   * - ff_cap_high
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - -1.2992 mV
     - met on the schematic
   * - ss_cap_low
     - read_snm
     - snm
     - at least 50
     - 372.53 (372.53 to 375.31) mV
     - met on the schematic
   * - ss_cap_low
     - write_trip
     - write_trip
     - at least 150
     - 371.84 (371.84 to 372.4) mV
     - met on the schematic
   * - ss_cap_low
     - write_at_speed
     - write_trip
     - at most 0
     - 0 cells
     - met on the schematic
   * - ss_cap_low
     - write_capture
     - write_clock
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_cap_low
     - write_clock_close
     - write_clock
     - at most 0.9
     - 0.81288 ns
     - met on the schematic
   * - ss_cap_low
     - control_sequence
     - control
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_cap_low
     - column_function
     - column
     - at most 0
     - 0 errors
     - met on the schematic
   * - ss_cap_low
     - access
     - read
     - at most 6
     - 4.454 (4.2437 to 4.454) ns
     - met on the schematic
   * - ss_cap_low
     - differential
     - read
     - at least 90, at most 350
     - 229.08 (223.63 to 229.08) mV
     - met on the schematic
   * - ss_cap_low
     - read_energy
     - read
     - at most 2
     - 1.3387 (1.2993 to 1.3387) pJ
     - met on the schematic
   * - ss_cap_low
     - read_order
     - read
     - at most 0
     - 0 events
     - met on the schematic
   * - ss_cap_low
     - sa_offset
     - sa_offset
     - at most 12
     - 7.018 mV
     - met on the schematic
   * - ss_cap_low
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 3.0666 mV
     - met on the schematic

Failures
--------

Every row was met at every crossing where it binds.

Figures outside the limit of a row that binds elsewhere:

- ss_1v95_0c (binds at tt only): ``row read_energy, missed on the schematic: 2.30458 pJ (at most 2) at ss_1v95_0c temp=0.0 vdd=1.95; 3 values from 2.2281 to 2.3046, 3 outside``
- sf_1v95_85c (binds at tt only): ``row read_energy, missed on the schematic: 2.35234 pJ (at most 2) at sf_1v95_85c temp=85.0 vdd=1.95; 3 values from 2.2706 to 2.3523, 3 outside``
- ff_cap_high (binds at tt only): ``row read_energy, missed on the schematic: 2.54731 pJ (at most 2) at ff_cap_high temp=85.0 vdd=1.95; 3 values from 2.4665 to 2.5473, 3 outside``
