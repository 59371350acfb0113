# Mekta

Mekta is a 16-word by 8-bit single-port SRAM macro in SKY130, built from nfet_01v8 and pfet_01v8 devices under ordinary logic rules. It holds the black-level offset codes of a group of 16 column ADCs in an image sensor. Reads are self-timed by a replica bitline: three replica cells, built like the data cells, discharge a replica bitline, and its trip ends the wordline and fires the sense amplifiers, so the bitline differential at sensing follows the cell current over process, supply and temperature. The supply range is 1.5 to 1.95 V and the temperature range 0 to 85 C, with a 50 MHz clock.

```
 clk ce we a0-a3 din0-din7
   |  |  |   |      |
 input_latch x14 (a, ce, we transparent while clk is low; din open in a pulse after a write's edge)
   |  |  |   |      |
 control --wl_en--> decoder --wl0-wl15--> array 16 x 8 --bl/blb x8--> sense_amp x8 --> output_latch x8 --> dout0-dout7
   ^  \                \------rwl------>  replica column --rbl--+        precharge x9, write_driver x9
   |   \--pre_b, wen, iso, sae                                   |
   +---------------------------- replica detector <--------------+
```

| Port | Direction | Function |
|---|---|---|
| clk | input | the rising edge starts an access |
| ce | input | chip enable, sampled at the rising edge |
| we | input | write enable, sampled at the rising edge |
| a0 to a3 | input | word address (a0 is the least significant bit) |
| din0 to din7 | input | write data, taken in a pulse that follows the rising edge of a write |
| dout0 to dout7 | output | read data, held until the next read |
| vdd, vss | supply | 1.5 to 1.95 V |

The address, ce and we pass input latches that are transparent while clk is low and shut at the rising edge. The data latches stay shut through reads and open only in a pulse from the rising edge of a write, so din must stay valid until they shut again, at most 0.81 ns after the edge over the five corners (write_clock bench). The benches change every input 1 ns after the edge. On a read, iso turns the sense latches off the bitlines once the wordline has fallen, and on a write iso stays up until the clock falls, so no latch node follows a written bitline and the output stage needs no gating.

## Results

The figures below come from spec/table.md and spec/values.csv of the sign-off run of 2026-12-25 on commit ec26b22, run by `.ci/run` in a clean clone with an empty HOME (signoff/mekta.toml SIGNOFF OPEN, signoff/array.toml SIGNOFF PASS). The whole-macro benches (pattern, read, read_mc, standby) simulate the extracted array (Magic, capacitance only) with the other blocks as schematics and the estimated loads of the routes outside the array; the block benches are schematics. signoff's status column reads "on the schematic" for every row of signoff/mekta.toml, a configuration of kind models, although the array in the whole-macro benches is the extraction (each run's cells.spice holds it). Corners: tt 1.8 V 27 C; ss 1.5 V 0 C; ff 1.95 V 85 C; sf 1.5 V 0 C; fs 1.95 V 85 C. Where a row has several values at a corner (one a read, bit or sample), the range is given.

| Row | Limit | Netlist | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|---|
| pattern_tt: checkerboard and inverse at 50 MHz (bits) | 0 | extracted array | 0 | | | | | met |
| pattern: all 16 words, read back at 50 MHz (bits) | 0 | extracted array | 0 | 0 | 0 | 0 | 0 | met |
| access: clock edge to dout at half rail (ns) | at most 6 | extracted array | 2.29 to 2.39 | 4.25 to 4.46 | 1.78 to 1.85 | 3.57 to 3.72 | 2.11 to 2.22 | met |
| differential at sense enable (mV) | 90 to 350 | extracted array | 227.7 to 233.1 | 195.8 to 200.6 | 252.4 to 257.8 | 175.2 to 181.0 | 240.4 to 244.8 | met |
| read_energy per access (pJ) | at most 2 | extracted array | 1.90 to 1.96 | | | | | met |
| sa_offset sigma, 60 samples (mV) | at most 12 | schematic | 8.17 | | | | | met |
| read_snm at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 50 | schematic | 341.8 to 364.0 | 357.4 to 375.3 | 327.0 to 352.7 | 303.8 to 325.9 | 375.5 to 396.5 | met |
| write_trip at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 150 | schematic | 389.7 to 405.5 | 353.7 to 372.4 | 421.2 to 436.2 | 434.9 to 452.1 | 341.1 to 356.7 | met |
| leakage, standby at 1.95 V, 85 C (uA) | at most 1 (stretch) | extracted array | | | 3.08 | | | missed (stretch, gates nothing) |
| write_at_speed: mismatched cells not written by a short pulse (cells) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| write_capture: data latches that miss a write's data or open on a read (errors) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| write_clock_close: data latches shut after the clock edge (ns) | at most 0.9 | schematic | 0.45 | 0.81 | 0.35 | 0.76 | 0.40 | met (project row) |
| control_sequence: control order errors (errors) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| read_order: read events out of order (events) | 0 | extracted array | 0 | 0 | 0 | 0 | 0 | met (project row) |
| sa_offset_mean, 60 samples (mV) | -30 to 30 | schematic | -0.06 | | | | | met (project row) |
| model_access, bist, bist_reset, flow_setup, flow_hold, flow_route | | | | | | | | not built yet, open |

The whole-macro read under mismatch (project rows, read_mc bench on the extracted array, 4 samples a point at 1.5 V, fixed seeds) in the same run:

| Point | Bit errors | Smallest differential (mV) | Smallest, mean minus 3 sigma (mV) | Largest, mean plus 3 sigma (mV) |
|---|---|---|---|---|
| ss, 0 C | 0 | 170.4 | 135.6 | 253.0 |
| ss, 85 C | 0 | 179.7 | 157.9 | 228.5 |
| sf, 0 C | 0 | 146.8 | 102.7 | 248.3 |
| sf, 85 C | 0 | 177.3 | 152.7 | 226.6 |

The limits are 0 bits and 90 to 350 mV. `make montecarlo` (50 samples a point) was last run on the schematic of commit cb6abc6, before the array was drawn and before the fourth energy attempt: 0 bit errors, every differential 139.5 to 258.6 mV, mean minus 3 sigma of the smallest 175.6, 139.5, 213.2 and 166.1 mV and mean plus 3 sigma of the largest 214.2, 166.2, 261.8 and 198.3 mV (ss 0 C, ss 85 C, sf 0 C, sf 85 C), in 115 minutes. It has not been rerun on the present circuits.

The planted faults were run in the same sign-off: the layout fault of signoff/array.toml (the via from the blb-side access gate to the wordline left out of the bitcell) fails LVS, and the sense-pair slip at L = 0.38 um fails sa_offset_mean. The slip at L = 0.36 um moves the mean offset to +28.7 mV, inside the row, and stays in signoff/pending as a listed miss (doc/failures.rst). Every other open row is listed with its reason in signoff/pending. The whole `make check` took 1305 s of wall time on 8 cores (the sign-off spec check of signoff/mekta.toml 1224 s of it, its faults 53 s).

The read budget (`make budget`, 2026-12-25, with BUDGET_SAMPLES=0, on the circuits of commit ec26b22 and the budget decks committed with this README) beside the read bench of the same sign-off run:

| Figure | Budget | Read bench | Budget against bench |
|---|---|---|---|
| differential at tt (mV) | 220 | 227.7 to 233.1 | -3 to -6 % |
| differential at ss (mV) | 206 | 195.8 to 200.6 | +3 to +5 % |
| differential at ff (mV) | 228 | 252.4 to 257.8 | -10 to -12 % |
| differential at sf (mV) | 196 | 175.2 to 181.0 | +8 to +12 % |
| differential at fs (mV) | 213 | 240.4 to 244.8 | -11 to -13 % |
| read energy at tt (pJ) | 1.959 (every net of the metered read) | 1.895 to 1.961 | -0.1 % of the worst read |
| needed differential at tt (mV) | 58.1 (6 sigma of a 24-seed offset of 7.93 mV, mean offset, kT/C noise, weakest of 128 cells) | smallest 175.2 (sf) | |

The budget's differential is V_SW C_RBL / (N C_BL) plus I_CELL t_W / C_BL, where t_W is the wordline's close after the trip less its opening after rwl, both taken where the wordline passes 0.65 vdd. Its centred replica count is 4; the array has 3. The read margin under mismatch, from the full `make budget` run of 2026-12-25 on the same circuits (its Monte Carlo part, 4 samples a point, the same seeds as the sign-off rows):

| Point | dV mean (mV) | sigma | Offset mean (mV) | sigma | Needed (mV) | Margin (sigma) | Bit errors |
|---|---|---|---|---|---|---|---|
| ss, 1.5 V, 0 C | 182.9 | 15.8 | +1.49 | 4.29 | 30.9 | 11.1 | 0 |
| ss, 1.5 V, 85 C | 186.0 | 9.4 | -1.05 | 4.19 | 30.4 | 18.0 | 0 |
| sf, 1.5 V, 0 C | 161.6 | 19.6 | +4.81 | 8.18 | 57.6 | 7.4 | 0 |
| sf, 1.5 V, 85 C | 183.1 | 10.1 | -1.02 | 4.19 | 30.3 | 16.6 | 0 |

The tt read waveform (doc/read_tt.png, drawn by doc/plots.py from the read tables of the same sign-off run) shows pre_b up, wl_en, rwl and then the wordline up, rbl falling to the trip, wl_en, rwl and the wordline down, then iso and sae, and dout. pre_b falls at the clock fall. The wordline rises about 0.3 ns after rwl, so the data bitlines stop near the sensed differential.

![tt read](doc/read_tt.png)

## Layout

The array is drawn by layout/array.py (`make layout`): 16 x 8 data cells, the replica column of 16 replica cells with three on rwl, and a ring of dummy cells, 11 x 18 cells of 4.96 x 4.54 um, 54.56 x 81.72 um in all. The replica column sits beside the data columns with the same cells, orientation, neighbours and bitline wiring. signoff/array.toml passes both rule decks, LVS and its two rows in the same run: each extracted data bitline holds 17.11 to 17.87 fF (limit 8.1 to 21.7 fF) and rbl sits 1.68 to 1.79 % below their mean (limit 3 %).

![array](doc/array.png)

## Use

The project needs ngspice, Python 3 with NumPy and pytest, a Python with KLayout's module (`$PYTHON_EXE`, or `python3` with the PyPI package klayout), GNU make, and `signoff`, the sign-off command installed on the design machines. doc/plots.py also needs matplotlib. Only a last line of SIGNOFF PASS from `signoff` means that the macro is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | the whole macro at tt: the pattern and read benches, with their figures printed |
| `make check` | the unit tests, then the layout, then `signoff run` on every configuration in signoff/ (this is the test command, and CI runs it through .ci/run) |
| `make layout` | draws the array into build/layout/array.gds |
| `make extract` | the drawn array's netlist as signoff extracts it, in build/extracted/array.spice |
| `make budget` | the read budget from short simulations at every corner, with the energy of every net at tt and the read margin under mismatch |
| `make decks` | types out spice/array.spice and the whole-macro benches from their generators |
| `make montecarlo` | the whole-macro mismatch rows with 50 samples (`SAMPLES`, `JOBS`), outside CI |
| `make crossings` | block benches, and the whole-macro read and pattern, at the crossings of the supply and temperature ranges, outside CI; writes doc/crossings.rst |
| `make timing` | setup and hold of every input, minimum clock high and low times and input capacitance at tt, ss and ff, outside CI; writes timing/macro.toml (`TIMING_JOBS` runs at once, 3 by default) |

`CORNER=ss make sim` runs another corner.

The datasheet plots are drawn from a sign-off output folder, whose run the label names, for example `python3 doc/plots.py build/signoff/mekta --run "sign-off run of DATE on commit HASH"`. The script needs matplotlib, which CI does not install, and draws what the folder holds: the tt read waveform (doc/read_tt.png) and access and differential against corner and supply (doc/access_corners.png) from the read bench, a butterfly at 1.5 V (doc/butterfly_1v5.png) from the snm bench, and the offset histogram (doc/sa_offset.png) from the sa_offset samples. doc/array_png.py draws the layout.

`make timing` judges every figure by what the macro does in short whole-macro runs on the extracted array: the word read, the word written and read back, and dout at the end of each cycle. Each figure is searched to 20 ps, and a search that never brackets its figure, or a run that fails to simulate, fails the target. Times are taken between the midpoints of the 0.2 ns source edges, ahead of the 1 kOhm source resistance. The eight data pins are searched together, each at its own offset in every run, because their latches are one subcircuit on one clock net with the same loads. Input capacitance is the imaginary part of each pin's admittance at 100 MHz with the macro idle and the clock low, the larger of the pin low and high.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level spice/mekta.spice with the estimated loads of the routes outside the array; spice/array.spice is generated by spice/array.py |
| layout/ | layout/array.py, the klayout.db script that draws the array |
| benches/ | ngspice testbenches; read.sp, read_mc.sp, pattern.sp and standby.sp are generated by benches/decks.py from mekta/sequence.py |
| budget/ | the short block simulations that the budget runs |
| mekta/ | measurement code used by the benches, the cycle sequences and the budget |
| tests/ | unit tests of the measurement code; the inputs they write are in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the macro in mekta.toml, the drawn array in array.toml), the specification's limits and the list of open items |
| crossings/ | the configuration and script of `make crossings` |
| timing/ | timing/search.py, the search of `make timing`, and the timing/macro.toml that it writes |
| doc/ | design review, design failures and plots |
