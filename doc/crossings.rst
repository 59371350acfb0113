Crossings
=========

The five corners of the specification pair slow devices with low supply and cold, and fast devices with high supply and heat. The supply range (1.5 to 1.95 V) and the temperature range (0 to 85 C) also allow the crossings below, and the kit's capacitors can sit at the other end from the transistors. Each block's shortest bench runs once at every crossing, outside CI, through the crossings configuration, which holds every row of the sign-off configuration and one of its own on the column bench. The whole-macro read runs at every crossing and the pattern at ss_1v95_0c and ff_1v5_85c. The capacitor corners reach the MIM capacitors of the bitline loads (column_load) in the read and pattern benches, and the bench capacitors of the column and offset benches.

Every row is held to its limit at each crossing. Some rows bind only at one point of the ranges (read_snm, write_trip and write_at_speed at 1.5 V, read_energy and pattern_tt at tt), and a figure outside such a limit at a crossing is listed apart, as a finding. The whole-macro benches simulate the extracted array, and the blocks are schematics with estimated wire loads.

This file is written by crossings/run.py (``make crossings``). The run started on 2026-12-26 10:36 on commit b1674b0, with 3 ngspice runs at a time, and took 43 minutes of wall time.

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
     - 2026-12-26 11:17
     - 32
     - 0
   * - ss_1v95_0c
     - pattern
     - 2026-12-26 10:36
     - 1323
     - 0
   * - ss_1v95_0c
     - column control write_clock
     - 2026-12-26 11:09
     - 41
     - 0
   * - ss_1v95_0c
     - read
     - 2026-12-26 10:36
     - 766
     - 1
   * - ss_1v95_0c
     - sa_offset
     - 2026-12-26 11:13
     - 45
     - 0
   * - ff_1v5_85c
     - snm write_trip
     - 2026-12-26 11:18
     - 29
     - 0
   * - ff_1v5_85c
     - pattern
     - 2026-12-26 10:36
     - 1281
     - 0
   * - ff_1v5_85c
     - column control write_clock
     - 2026-12-26 11:09
     - 37
     - 0
   * - ff_1v5_85c
     - read
     - 2026-12-26 10:49
     - 635
     - 0
   * - ff_1v5_85c
     - sa_offset
     - 2026-12-26 11:14
     - 50
     - 0
   * - ss_1v5_85c
     - snm write_trip
     - 2026-12-26 11:18
     - 29
     - 0
   * - ss_1v5_85c
     - column control write_clock
     - 2026-12-26 11:10
     - 37
     - 0
   * - ss_1v5_85c
     - read
     - 2026-12-26 10:58
     - 623
     - 0
   * - ss_1v5_85c
     - sa_offset
     - 2026-12-26 11:15
     - 52
     - 0
   * - sf_1v95_85c
     - snm write_trip
     - 2026-12-26 11:18
     - 32
     - 0
   * - sf_1v95_85c
     - column control write_clock
     - 2026-12-26 11:11
     - 35
     - 0
   * - sf_1v95_85c
     - read
     - 2026-12-26 10:58
     - 572
     - 1
   * - sf_1v95_85c
     - sa_offset
     - 2026-12-26 11:15
     - 49
     - 0
   * - fs_1v5_0c
     - snm write_trip
     - 2026-12-26 11:18
     - 29
     - 0
   * - fs_1v5_0c
     - column control write_clock
     - 2026-12-26 11:11
     - 35
     - 0
   * - fs_1v5_0c
     - read
     - 2026-12-26 11:00
     - 540
     - 0
   * - fs_1v5_0c
     - sa_offset
     - 2026-12-26 11:16
     - 48
     - 0
   * - ff_cap_high
     - snm write_trip
     - 2026-12-26 11:18
     - 31
     - 0
   * - ff_cap_high
     - column control write_clock
     - 2026-12-26 11:12
     - 38
     - 0
   * - ff_cap_high
     - read
     - 2026-12-26 11:08
     - 571
     - 1
   * - ff_cap_high
     - sa_offset
     - 2026-12-26 11:17
     - 40
     - 0
   * - ss_cap_low
     - snm write_trip
     - 2026-12-26 11:19
     - 30
     - 0
   * - ss_cap_low
     - column control write_clock
     - 2026-12-26 11:12
     - 40
     - 0
   * - ss_cap_low
     - read
     - 2026-12-26 11:08
     - 560
     - 0
   * - ss_cap_low
     - sa_offset
     - 2026-12-26 11:17
     - 41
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
     - 0.4486 ns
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
     - 2.4755 (2.3569 to 2.4755) ns
     - met on the schematic
   * - ss_1v95_0c
     - differential
     - read
     - at least 90, at most 350
     - 324.46 (314.62 to 324.46) mV
     - met on the schematic
   * - ss_1v95_0c
     - read_energy
     - read
     - at most 2
     - 2.3173 (2.2406 to 2.3173) pJ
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
     - 5.2916 mV
     - met on the schematic
   * - ss_1v95_0c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.5859 mV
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
     - 0.53276 ns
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
     - 2.881 (2.7792 to 2.881) ns
     - met on the schematic
   * - ff_1v5_85c
     - differential
     - read
     - at least 90, at most 350
     - 247.62 (240.58 to 247.62) mV
     - met on the schematic
   * - ff_1v5_85c
     - read_energy
     - read
     - at most 2
     - 1.3803 (1.3352 to 1.3803) pJ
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
     - 4.6834 mV
     - met on the schematic
   * - ff_1v5_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.45139 mV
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
     - 0.76695 ns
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
     - 4.4023 (4.1778 to 4.4023) ns
     - met on the schematic
   * - ss_1v5_85c
     - differential
     - read
     - at least 90, at most 350
     - 261.45 (254.28 to 261.45) mV
     - met on the schematic
   * - ss_1v5_85c
     - read_energy
     - read
     - at most 2
     - 1.3746 (1.335 to 1.3746) pJ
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
     - 4.5368 mV
     - met on the schematic
   * - ss_1v5_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.62532 mV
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
     - 0.4132 ns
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
     - 2.2196 (2.1358 to 2.2196) ns
     - met on the schematic
   * - sf_1v95_85c
     - differential
     - read
     - at least 90, at most 350
     - 342.27 (332.84 to 342.27) mV
     - met on the schematic
   * - sf_1v95_85c
     - read_energy
     - read
     - at most 2
     - 2.361 (2.279 to 2.361) pJ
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
     - 5.2224 mV
     - met on the schematic
   * - sf_1v95_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.13138 mV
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
     - 0.63846 ns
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
     - 3.5876 (3.4189 to 3.5876) ns
     - met on the schematic
   * - fs_1v5_0c
     - differential
     - read
     - at least 90, at most 350
     - 247.74 (240.3 to 247.74) mV
     - met on the schematic
   * - fs_1v5_0c
     - read_energy
     - read
     - at most 2
     - 1.3577 (1.3142 to 1.3577) pJ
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
     - 5.0904 mV
     - met on the schematic
   * - fs_1v5_0c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.15935 mV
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
     - 0.35067 ns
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
     - 1.8461 (1.7751 to 1.8461) ns
     - met on the schematic
   * - ff_cap_high
     - differential
     - read
     - at least 90, at most 350
     - 335.37 (326.81 to 335.37) mV
     - met on the schematic
   * - ff_cap_high
     - read_energy
     - read
     - at most 2
     - 2.4435 (2.3613 to 2.4435) pJ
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
     - 4.8974 mV
     - met on the schematic
   * - ff_cap_high
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.33853 mV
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
     - 0.82564 ns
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
     - 4.5976 (4.3905 to 4.5976) ns
     - met on the schematic
   * - ss_cap_low
     - differential
     - read
     - at least 90, at most 350
     - 241.67 (233.17 to 241.67) mV
     - met on the schematic
   * - ss_cap_low
     - read_energy
     - read
     - at most 2
     - 1.3348 (1.2955 to 1.3348) pJ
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
     - 5.0661 mV
     - met on the schematic
   * - ss_cap_low
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 1.6485 mV
     - met on the schematic

Failures
--------

Every row was met at every crossing where it binds.

Figures outside the limit of a row that binds elsewhere:

- ss_1v95_0c (binds at tt only): ``row read_energy, missed on the schematic: 2.31733 pJ (at most 2) at ss_1v95_0c temp=0.0 vdd=1.95; 3 values from 2.2406 to 2.3173, 3 outside``
- sf_1v95_85c (binds at tt only): ``row read_energy, missed on the schematic: 2.361 pJ (at most 2) at sf_1v95_85c temp=85.0 vdd=1.95; 3 values from 2.279 to 2.361, 3 outside``
- ff_cap_high (binds at tt only): ``row read_energy, missed on the schematic: 2.4435 pJ (at most 2) at ff_cap_high temp=85.0 vdd=1.95; 3 values from 2.3613 to 2.4435, 3 outside``
