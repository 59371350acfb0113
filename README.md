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

All figures below are from the schematic with estimated wire loads; no layout is drawn yet. They come from spec/table.md and spec/values.csv of the sign-off run of 2026-12-25 on commit 50ff87b, run by `.ci/run` in a clean clone with an empty HOME (verdict SIGNOFF OPEN). Corners: tt 1.8 V 27 C; ss 1.5 V 0 C; ff 1.95 V 85 C; sf 1.5 V 0 C; fs 1.95 V 85 C. Where a row has several values at a corner (one a read, bit or sample), the range is given.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| pattern_tt: checkerboard and inverse at 50 MHz (bits) | 0 | 0 | | | | | met |
| pattern: all 16 words, read back at 50 MHz (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| access: clock edge to dout at half rail (ns) | at most 6 | 1.90 to 1.95 | 3.51 to 3.61 | 1.49 to 1.52 | 3.00 to 3.02 | 1.74 to 1.82 | met |
| differential at sense enable (mV) | 90 to 350 | 191.5 to 191.6 | 174.1 to 174.3 | 200.3 to 200.5 | 205.4 to 205.6 | 168.8 to 169.2 | met |
| read_energy per access (pJ) | at most 2 | 2.66 to 2.87 | | | | | missed, open |
| sa_offset sigma, 60 samples (mV) | at most 12 | 6.92 | | | | | met |
| read_snm at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 50 | 341.8 to 364.0 | 357.4 to 375.3 | 327.0 to 352.7 | 303.8 to 325.9 | 375.5 to 396.5 | met |
| write_trip at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 150 | 389.7 to 405.5 | 353.7 to 372.4 | 421.2 to 436.2 | 434.9 to 452.1 | 341.1 to 356.7 | met |
| leakage, standby at 1.95 V, 85 C (uA) | at most 1 (stretch) | | | 4.30 | | | missed (stretch, gates nothing) |
| write_at_speed: mismatched cells not written by a short pulse (cells) | 0 | 0 | 0 | 0 | 0 | 0 | met (project row) |
| control_sequence: control order errors (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met (project row) |
| read_order: read events out of order (events) | 0 | 0 | 0 | 0 | 0 | 0 | met (project row) |
| model_access, bist, bist_reset, flow_setup, flow_hold, flow_route | | | | | | | not built yet, open |

Every open row is listed with its reason in signoff/pending. The whole `make check` took 794 s of wall time on 8 cores (the sign-off spec check 792 s of it). An earlier run of the same circuits on commit 2961fef gave the same figures in 735 s.

The read budget (`make budget`, run on 2026-12-25 on commit e45342b, whose circuits are those of the sign-off run) beside the read bench at tt:

| Figure at tt | Budget | Read bench |
|---|---|---|
| bitline differential at sense enable | 225 mV (from I_CELL, C_BL, C_RBL, the trip voltage and t_D of block simulations) | 191.5 to 191.6 mV |
| read energy | 1.71 pJ (the node lines only; internal nodes of control, latches and decoder left out) | 2.66 to 2.87 pJ |
| needed differential | 40 mV (6 sigma of a 24-seed offset, mean offset, kT/C noise, weakest of 128 cells); with the sign-off run's 60-sample sigma of 6.92 mV it would be 52 mV | smallest differential 168.8 mV (fs) |

The budget's centred replica count is 8; the array has 5, on a smaller rbl capacitor, which keeps every corner inside the differential limit with less replica-bitline energy (budget 196 to 256 mV over the corners, bench 168.8 to 205.6 mV).

The tt read waveform (doc/read_tt.png, drawn by doc/plots.py from the read tables of the run on 2961fef) shows pre_b up, wl_en, wordline and rwl up, rbl falling, the trip, then wl_en down, iso, sae, rwl and the wordline down (the wordline falls through the decoder, about 0.17 ns after sae, with the sense amplifiers already isolated), dout, and pre_b down about 0.18 ns after the last dout:

![tt read](doc/read_tt.png)

## Use

The project needs ngspice, Python 3 with NumPy and pytest, a Python with KLayout's module (`$PYTHON_EXE`, or `python3` with the PyPI package klayout), GNU make, and `signoff`, the sign-off command installed on the design machines. Only a last line of SIGNOFF PASS from `signoff` means that the macro is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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

`CORNER=ss make sim` runs another corner.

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
| doc/ | design review, design failures and plots |
