Crossings
=========

The five corners of the specification pair slow devices with low supply and cold, and fast devices with high supply and heat. The supply range (1.5 to 1.95 V) and the temperature range (0 to 85 C) also allow the crossings below, and the kit's capacitors can sit at the other end from the transistors. Each block's shortest bench runs once at every crossing, outside CI, through the crossings configuration, which holds every row of the sign-off configuration and one of its own on the column bench. The whole-macro read runs at every crossing and the pattern at ss_1v95_0c and ff_1v5_85c. The capacitor corners reach the MIM capacitors of the bitline and rbl loads (column_load and replica_load) in the read and pattern benches, and the bench capacitors of the column and offset benches.

Every row is held to its limit at each crossing. Some rows bind only at one point of the ranges (read_snm, write_trip and write_at_speed at 1.5 V, read_energy and pattern_tt at tt), and a figure outside such a limit at a crossing is listed apart, as a finding. Figures are from the schematic with estimated wire loads.

This file is written by crossings/run.py (``make crossings``). The run started on 2026-12-25 16:16 on commit a2782a6, with 2 ngspice runs at a time, and took 32 minutes of wall time.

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
     - 2026-12-25 16:46
     - 34
     - 0
   * - ss_1v95_0c
     - pattern
     - 2026-12-25 16:16
     - 381
     - 1
   * - ss_1v95_0c
     - column control
     - 2026-12-25 16:39
     - 45
     - 0
   * - ss_1v95_0c
     - read
     - 2026-12-25 16:21
     - 333
     - 1
   * - ss_1v95_0c
     - sa_offset
     - 2026-12-25 16:44
     - 37
     - 0
   * - ff_1v5_85c
     - snm write_trip
     - 2026-12-25 16:47
     - 36
     - 0
   * - ff_1v5_85c
     - pattern
     - 2026-12-25 16:16
     - 315
     - 0
   * - ff_1v5_85c
     - column control
     - 2026-12-25 16:40
     - 37
     - 0
   * - ff_1v5_85c
     - read
     - 2026-12-25 16:23
     - 326
     - 1
   * - ff_1v5_85c
     - sa_offset
     - 2026-12-25 16:44
     - 37
     - 0
   * - ss_1v5_85c
     - snm write_trip
     - 2026-12-25 16:47
     - 33
     - 0
   * - ss_1v5_85c
     - column control
     - 2026-12-25 16:40
     - 39
     - 0
   * - ss_1v5_85c
     - read
     - 2026-12-25 16:27
     - 351
     - 0
   * - ss_1v5_85c
     - sa_offset
     - 2026-12-25 16:45
     - 37
     - 0
   * - sf_1v95_85c
     - snm write_trip
     - 2026-12-25 16:47
     - 34
     - 0
   * - sf_1v95_85c
     - column control
     - 2026-12-25 16:41
     - 50
     - 0
   * - sf_1v95_85c
     - read
     - 2026-12-25 16:28
     - 314
     - 1
   * - sf_1v95_85c
     - sa_offset
     - 2026-12-25 16:45
     - 36
     - 0
   * - fs_1v5_0c
     - snm write_trip
     - 2026-12-25 16:47
     - 30
     - 0
   * - fs_1v5_0c
     - column control
     - 2026-12-25 16:42
     - 39
     - 0
   * - fs_1v5_0c
     - read
     - 2026-12-25 16:33
     - 354
     - 0
   * - fs_1v5_0c
     - sa_offset
     - 2026-12-25 16:45
     - 40
     - 0
   * - ff_cap_high
     - snm write_trip
     - 2026-12-25 16:48
     - 40
     - 0
   * - ff_cap_high
     - column control
     - 2026-12-25 16:42
     - 39
     - 0
   * - ff_cap_high
     - read
     - 2026-12-25 16:33
     - 319
     - 1
   * - ff_cap_high
     - sa_offset
     - 2026-12-25 16:46
     - 38
     - 0
   * - ss_cap_low
     - snm write_trip
     - 2026-12-25 16:48
     - 33
     - 0
   * - ss_cap_low
     - column control
     - 2026-12-25 16:43
     - 36
     - 0
   * - ss_cap_low
     - read
     - 2026-12-25 16:39
     - 382
     - 0
   * - ss_cap_low
     - sa_offset
     - 2026-12-25 16:46
     - 40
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
     - 8 bits
     - missed on the schematic
   * - ss_1v95_0c
     - pattern
     - pattern
     - at most 0
     - 8 bits
     - missed on the schematic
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
     - 2.0038 (1.9482 to 2.0038) ns
     - met on the schematic
   * - ss_1v95_0c
     - differential
     - read
     - at least 90, at most 350
     - 200.01 (200.01 to 200.25) mV
     - met on the schematic
   * - ss_1v95_0c
     - read_energy
     - read
     - at most 2
     - 3.3867 (3.1383 to 3.3867) pJ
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
     - 4.021 mV
     - met on the schematic
   * - ss_1v95_0c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.53141 mV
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
     - 2.3171 (2.2569 to 2.3171) ns
     - met on the schematic
   * - ff_1v5_85c
     - differential
     - read
     - at least 90, at most 350
     - 157.88 (157.88 to 158.1) mV
     - met on the schematic
   * - ff_1v5_85c
     - read_energy
     - read
     - at most 2
     - 2.0394 (1.8896 to 2.0394) pJ
     - missed on the schematic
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
     - 4.0409 mV
     - met on the schematic
   * - ff_1v5_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.36385 mV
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
     - 3.4958 (3.3724 to 3.4958) ns
     - met on the schematic
   * - ss_1v5_85c
     - differential
     - read
     - at least 90, at most 350
     - 141.51 (141.51 to 141.76) mV
     - met on the schematic
   * - ss_1v5_85c
     - read_energy
     - read
     - at most 2
     - 1.9877 (1.8434 to 1.9877) pJ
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
     - 4.1689 mV
     - met on the schematic
   * - ss_1v5_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 2.4671 mV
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
     - 1.7762 (1.7476 to 1.7762) ns
     - met on the schematic
   * - sf_1v95_85c
     - differential
     - read
     - at least 90, at most 350
     - 197.87 (197.87 to 198.13) mV
     - met on the schematic
   * - sf_1v95_85c
     - read_energy
     - read
     - at most 2
     - 3.4277 (3.1697 to 3.4277) pJ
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
     - 4.1758 mV
     - met on the schematic
   * - sf_1v95_85c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.53946 mV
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
     - 2.8563 (2.7366 to 2.8563) ns
     - met on the schematic
   * - fs_1v5_0c
     - differential
     - read
     - at least 90, at most 350
     - 165.75 (165.75 to 166.07) mV
     - met on the schematic
   * - fs_1v5_0c
     - read_energy
     - read
     - at most 2
     - 1.9692 (1.8246 to 1.9692) pJ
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
     - 3.9277 mV
     - met on the schematic
   * - fs_1v5_0c
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.54119 mV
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
     - 1.5393 (1.5013 to 1.5393) ns
     - met on the schematic
   * - ff_cap_high
     - differential
     - read
     - at least 90, at most 350
     - 171.05 (171.05 to 171.34) mV
     - met on the schematic
   * - ff_cap_high
     - read_energy
     - read
     - at most 2
     - 3.69 (3.425 to 3.69) pJ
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
     - 4.1049 mV
     - met on the schematic
   * - ff_cap_high
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 0.36185 mV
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
     - 3.5749 (3.4724 to 3.5749) ns
     - met on the schematic
   * - ss_cap_low
     - differential
     - read
     - at least 90, at most 350
     - 202.88 (202.88 to 203.07) mV
     - met on the schematic
   * - ss_cap_low
     - read_energy
     - read
     - at most 2
     - 1.9508 (1.8086 to 1.9508) pJ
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
     - 3.8111 mV
     - met on the schematic
   * - ss_cap_low
     - sa_offset_mean
     - sa_offset
     - at least -30, at most 30
     - 4.3634 mV
     - met on the schematic

Failures
--------

Rows missed, or giving no value, where they bind (signoff's own account):

- ss_1v95_0c: ``row pattern, missed on the schematic: 8 bits (at most 0) at ss_1v95_0c temp=0.0 vdd=1.95``

Figures outside the limit of a row that binds elsewhere:

- ss_1v95_0c (binds at tt only): ``row pattern_tt, missed on the schematic: 8 bits (at most 0) at ss_1v95_0c temp=0.0 vdd=1.95``
- ss_1v95_0c (binds at tt only): ``row read_energy, missed on the schematic: 3.38667 pJ (at most 2) at ss_1v95_0c temp=0.0 vdd=1.95; 3 values from 3.1383 to 3.3867, 3 outside``
- ff_1v5_85c (binds at tt only): ``row read_energy, missed on the schematic: 2.03935 pJ (at most 2) at ff_1v5_85c temp=85.0 vdd=1.5; 3 values from 1.8896 to 2.0394, 2 outside``
- sf_1v95_85c (binds at tt only): ``row read_energy, missed on the schematic: 3.42772 pJ (at most 2) at sf_1v95_85c temp=85.0 vdd=1.95; 3 values from 3.1697 to 3.4277, 3 outside``
- ff_cap_high (binds at tt only): ``row read_energy, missed on the schematic: 3.68997 pJ (at most 2) at ff_cap_high temp=85.0 vdd=1.95; 3 values from 3.425 to 3.69, 3 outside``
