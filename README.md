# Mekta

Mekta is a 16-word by 8-bit single-port SRAM macro in SKY130, built from nfet_01v8 and pfet_01v8 devices under ordinary logic rules. It holds the black-level offset codes of a group of 16 column ADCs in an image sensor. Reads are self-timed by a replica bitline: six replica cells, built like the data cells, discharge a replica bitline that is loaded exactly as a data bitline is, and its trip ends the wordline and fires the sense amplifiers, so the bitline differential at sensing follows the cell current over process, supply and temperature. The supply range is 1.5 to 1.95 V and the temperature range 0 to 85 C, with a 50 MHz clock.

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
| dout0 to dout7 | output | read data, held until the next read; the access figures are with 10 fF on each pin, and a heavier load is to be buffered beside the macro |
| vdd, vss | supply | 1.5 to 1.95 V |

The address, ce and we pass input latches that are transparent while clk is low and shut at the rising edge. The data latches stay shut through reads and open only in a pulse from the rising edge of a write, so din must stay valid until they shut again, at most 0.81 ns after the edge over the five corners (write_clock bench). The benches change every input 1 ns after the edge. On a read, iso turns the sense latches off the bitlines once the wordline has fallen, and on a write iso stays up until the clock falls, so no latch node follows a written bitline and the output stage needs no gating.

## Results

The figures below come from spec/table.md and spec/values.csv of the sign-off run of 2026-12-26 on commit 3f070f4, run by `.ci/run` in a clean clone with an empty HOME and only the system's directories on PATH. signoff/array.toml, signoff/column_bitline.toml and signoff/column_sense.toml gave SIGNOFF PASS, and signoff/mekta.toml SIGNOFF OPEN, with read_energy its one failing row, listed in signoff/pending. The datasheet sets the same figures beside their budget bounds. The whole-macro benches (pattern, read, read_mc, standby, restore_split, replica_load and the model's transistor read) simulate the drawn blocks as extracted (Magic, capacitance only): the array, the decoder, and the precharge, write driver, detector dummy, sense latch, output stage, its dummy and output latch of every column. The control, the write clock and the input latches are schematics, and the routes between them and the drawn blocks carry the estimated loads of spice/mekta.spice. The sa_offset bench simulates the extracted precharge, sense latch, output stage and output latch. The other block benches are schematics. signoff's status column reads "on the schematic" for every row of signoff/mekta.toml, a configuration of kind models, although each run's cells.spice holds the extractions. Corners: tt 1.8 V 27 C; ss 1.5 V 0 C; ff 1.95 V 85 C; sf 1.5 V 0 C; fs 1.95 V 85 C. Where a row has several values at a corner (one a read, bit or sample), the range is given.

| Row | Limit | Netlist | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|---|
| pattern_tt: checkerboard and inverse at 50 MHz (bits) | 0 | extracted | 0 | | | | | met |
| pattern: all 16 words, read back at 50 MHz (bits) | 0 | extracted | 0 | 0 | 0 | 0 | 0 | met |
| access: clock edge to dout at half rail (ns) | at most 6 | extracted | 2.49 to 2.67 | 4.76 to 5.15 | 1.88 to 2.00 | 4.19 to 4.52 | 2.23 to 2.39 | met |
| differential at sense enable (mV) | 90 to 350 | extracted | 269.7 to 283.5 | 193.4 to 213.6 | 312.1 to 321.5 | 167.3 to 192.7 | 290.0 to 298.0 | met |
| read_energy per access (pJ) | at most 2 | extracted | 2.18 to 2.24 | | | | | not met, listed in signoff/pending |
| sa_offset sigma, 60 samples, worse of ramp and rest (mV) | at most 12 | extracted latch | 11.66 | | | | | met |
| read_snm at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 50 | schematic | 341.8 to 364.0 | 357.4 to 375.3 | 327.0 to 352.7 | 303.8 to 325.9 | 375.5 to 396.5 | met |
| write_trip at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 150 | schematic | 389.7 to 405.5 | 353.7 to 372.4 | 421.2 to 436.2 | 434.9 to 452.1 | 341.1 to 356.7 | met |
| leakage, standby at 1.95 V, 85 C (uA) | at most 1 (stretch) | extracted | | | 0.57 | | | met (stretch) |
| write_at_speed: mismatched cells not written by a short pulse (cells) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| write_capture: data latches that miss a write's data or open on a read (errors) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| write_clock_close: data latches shut after the clock edge (ns) | at most 0.9 | schematic | 0.45 | 0.83 | 0.35 | 0.76 | 0.40 | met (project row) |
| control_sequence: control order errors (errors) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| read_order: read events out of order (events) | 0 | extracted | 0 | 0 | 0 | 0 | 0 | met (project row) |
| sa_offset_mean, 60 samples (mV) | -30 to 30 | extracted latch | +4.23 | | | | | met (project row) |
| restore_split: split of a just-written column as the next read releases the precharge, shortest clock phases (mV) | at most 3 | extracted | 0.005 to 0.105 | 0.115 to 0.307 | 0.003 to 0.113 | 0.156 to 0.338 | 0.005 to 0.112 | met (project row) |
| replica_load: rbl's whole load against the mean data bitline (%) | -3 to 3 | extracted | +1.23 | +1.13 | +1.93 | +1.14 | +1.28 | met (project row) |
| model_access: model read access against transistors (%) | at most 15 | model, extracted | 5.6 | 6.7 | 8.0 | 11.2 | 8.8 | met |
| model_swing: model differential at sense enable (mV) | 90 to 350 | model | 271.7 | 239.2 | 277.7 | 243.2 | 255.2 | met (project row) |
| bist: wrong verdicts of the self-checking testbench (failures) | 0 | model, RTL | 0 | | | | | met |
| bist_reset: controller outputs unknown after reset | 0 | RTL | 0 | | | | | met |
| flow_setup: controller setup slack, slow and fast Liberty corners (ns) | at least 0 | routed controller | 2.09 | | | | | met |
| flow_hold: controller hold slack, slow and fast Liberty corners (ns) | at least 0 | routed controller | 0.19 | | | | | met |
| flow_route: controller routing and antenna violations | 0 | routed controller | 0 | | | | | met |

The read energy is 2.18 to 2.24 pJ a read at tt, over the specification's 2 pJ. Drawing the periphery added about 0.27 pJ to the 1.91 to 1.97 pJ of the estimated loads, and three attempts on the drawn blocks (Read energy 6 to 8, in signoff/attempts) found no change inside the other rows that takes it back under, so the row stays printed as unmet. Access at ss moved from 4.39 to 4.60 ns on the estimated loads (sign-off run on commit 2fa4f73) to 4.76 to 5.15 ns on the drawn blocks, 0.37 to 0.55 ns later, still inside the specification's 6 ns. The move comes with the drawn decoder, whose wordline opens later after wl_en than the schematic's did, and with the drawn sense latch, whose nodes carry 7.3 fF where the schematic's carried 4.5 fF (budget/sense.sp at tt). The two shares were not separated.

The drawn blocks' own rows, from the same run, each judged on the block's extraction alone:

| Configuration | Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| array.toml | bitline_capacitance: each data bitline of the array, precharged, every wordline off (fF) | 8.1 to 21.7 | 17.78 to 17.83 | 18.12 to 18.18 | 17.50 to 17.55 | 17.42 to 17.47 | 18.14 to 18.19 |
| array.toml | replica_bitline_match: rbl against the mean data bitline (%) | -3 to 3 | +2.05 | +2.05 | +2.06 | +2.13 | +1.99 |
| array.toml | wordline_rise: word 0's wordline, 10 to 90 %, into the array (ps) | at most 900 | 370.1 | 586.6 | 314.7 | 647.9 | 309.5 |
| column_bitline.toml | precharge_restore: a written bitline back within 30 mV of vdd (ns) | at most 2.6 | 1.14 | 1.82 | 0.89 | 1.98 | 0.93 |
| column_bitline.toml | write_pull: a precharged bitline below 0.1 vdd after wen (ns) | at most 1 | 0.24 | 0.36 | 0.22 | 0.27 | 0.27 |
| column_bitline.toml | detector_dummy_load: its load on a bitline with its track (fF) | 1.8 to 4 | 3.27 | 3.23 | 3.38 | 3.31 | 3.32 |
| column_sense.toml | sense_resolve: latch nodes 90 % apart from a 50 mV split (ps) | at most 800 | 431.2 | 684.7 | 352.1 | 653.1 | 414.2 |
| column_sense.toml | sense_output_delay: snb at half rail to out at half rail (ps) | at most 250 | 70.6 | 123.7 | 51.7 | 132.8 | 52.7 |
| column_sense.toml | sense_output_dummy_load: against the output stage's load (%) | -10 to 10 | -3.23 | -3.26 | -3.38 | -3.21 | -3.13 |
| column_sense.toml | output_latch_delay: out at half rail to dout at half rail (ps) | at most 450 | 184.7 | 339.5 | 136.5 | 304.5 | 163.0 |

The three configurations of the drawn blocks passed DRC in both rule decks and LVS on every block.

The whole-macro read under mismatch (project rows, read_mc bench on the extracted blocks, 4 samples a point at 1.5 V, fixed seeds) in the same run:

| Point | Bit errors | Smallest differential (mV) | Smallest, mean minus 3 sigma (mV) | Largest differential (mV) | Largest, mean plus 3 sigma (mV) |
|---|---|---|---|---|---|
| ss, 0 C | 0 | 177.5 | 165.2 | 222.5 | 236.6 |
| ss, 85 C | 0 | 209.4 | 199.5 | 240.7 | 251.0 |
| sf, 0 C | 0 | 150.3 | 134.3 | 201.2 | 218.5 |
| sf, 85 C | 0 | 204.8 | 190.6 | 240.0 | 255.1 |

The limits are 0 bits and 90 to 350 mV.

`make montecarlo` ran the same rows with 50 samples at sf, 1.5 V, 0 C, the worst point of the CI rows, and 20 at each of the other three points (2026-12-26, commit 3f070f4, 57.7 minutes with 6 simulations at once beside `make yield`), on the drawn blocks as extracted:

| Point | Samples | Bit errors | Smallest differential (mV) | Smallest, mean minus 3 sigma (mV) | Largest differential (mV) | Largest, mean plus 3 sigma (mV) |
|---|---|---|---|---|---|---|
| sf, 0 C | 50 | 0 | 108.9 | 91.7 | 254.1 | 261.3 |
| sf, 85 C | 20 | 0 | 185.3 | 178.9 | 253.8 | 267.3 |
| ss, 0 C | 20 | 0 | 149.0 | 142.7 | 236.6 | 255.4 |
| ss, 85 C | 20 | 0 | 195.6 | 190.5 | 253.3 | 264.0 |

Every row is met at every point, and no bit read wrong in any of the 110 samples. At sf, 0 C the smallest differential's mean minus 3 sigma is 91.7 mV, 1.7 mV over the specification's 90 mV, where the four CI samples put it at 134.3 mV. The spread is the read window's: in the sample with the smallest differential (sample 27) all eight columns of one read sat between 108.9 and 115.0 mV, and those of its other read between 148.9 and 155.4 mV, so the row's path to one wordline, not a cell, set it. The smallest differential of a sample has a sigma of 21.7 mV over the 50 samples there, against 13.7 mV at ss, 0 C.

### Planted faults and CI time

The planted faults were run in the same sign-off. The layout fault of signoff/array.toml (the via from the blb-side access gate to the wordline left out of the bitcell) fails LVS. The two sense-pair faults draw XM6's gate 0.36 and 0.38 um long in the drawn latch, which moves the mean offset to 40.8 and 55.2 mV and fails sa_offset_mean. The stack that ends wl_en at the trip drawn at L = 1.5 um (wordline_end_length) takes the model's swing to 539 to 666 mV and fails model_swing at every corner. The March elements that run up where two must run down (march_direction) give 2 wrong verdicts and fail bist, and ce left out of the controller's reset (reset_ce) fails bist_reset. signoff/pending holds the unmet read_energy row, the user timing, whose pins have not been searched again on the present circuits, and the CI time.

`.ci/run` took 37.3 minutes of wall time on 8 cores, over the 30 minutes that CI aims at. Of `make check`'s 2236 s, the unit tests, the layout and the three drawn blocks' configurations side by side took 88 s, the spec check of signoff/mekta.toml 1741 s and its faults 407 s. The spec check is bound by the cores: its benches ran 13,470 core-seconds of simulation, the five pattern runs 887 to 963 s each with eight simulations at once. Before this run the wordline_rise bench went from about 100 to 25 s a corner and the model's bitline deck from 49 to 16 s (Design failures, CI over 30 minutes on the drawn blocks), yet the run took about as long as the one before those changes (37.4 minutes, commit 38a1214), whose pattern runs took 740 to 805 s each on the same machine. No corner, row or fault was dropped. The lever left is the step of the read and read_mc decks: at 0.05 ns in place of 0.02 ns the read bench at tt ran in 195 s beside two other simulations, but its differential moved up by 4.4 to 8.3 mV and its access by 10 to 13 ps, so both decks keep their step and the CI time stays listed as unmet.

### Read yield at low supply

`make yield` (2026-12-26, commit 3f070f4, 58.0 minutes with 2 simulations at once beside `make montecarlo`) estimates the read margin of one bit from block decks with mismatch at ss and sf, 1.5 V, 0 and 85 C: 260 cells read onto a data column's load in the macro's own window, 300 sense amplifiers each deciding from rest, 160 replica columns with their detector, and 48 decoders with a row of cells on wl0. Every deck simulates the drawn blocks as extracted, and the window is replayed from a nominal whole-macro read at the same point. The margin is the mean differential less the magnitude of the mean offset, over the root sum of squares of the cells', offsets', timing (replica trip and wordline opening, turned into differential by the discharge rate) and kT/C sigmas. Its 95 % lower bound takes every mean and sigma at its own bound at once (t and chi-square quantiles, Bonferroni over the eight). The read yield of the macro is 1 - (1 - p)^128 over its 128 bits.

| Point | dV mean (mV) | sigma | Offset mean (mV) | sigma | Trip sigma (ps) | Wordline opening sigma (ps) | Timing as dV (mV) | Margin (sigma) | 95 % lower bound (sigma) | Bit failure at the bound | Read yield at the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.5 V, 0 C | 214.2 | 3.64 | +4.23 | 9.58 | 6.6 | 47.1 | 17.2 | 10.5 | 7.8 | 2.5e-15 | 1 - 3.1e-13 |
| ss, 1.5 V, 85 C | 234.6 | 3.35 | +5.17 | 9.44 | 6.6 | 36.6 | 11.0 | 15.4 | 12.1 | 7.3e-34 | 1 - 9.3e-32 |
| sf, 1.5 V, 0 C | 192.9 | 3.54 | +4.31 | 9.58 | 5.3 | 48.0 | 21.1 | 8.0 | 5.9 | 2.4e-9 | 1 - 3.1e-7 |
| sf, 1.5 V, 85 C | 233.6 | 3.40 | +4.93 | 9.32 | 5.5 | 33.4 | 13.0 | 14.0 | 10.8 | 1.8e-27 | 1 - 2.4e-25 |

At sf, 1.5 V, 0 C the lower bound is 5.9 sigma a bit, short of the 6-sigma aim, and the macro's read yield at the bound is 1 - 3.1e-7; the other three points clear the aim. On the estimated loads the same point gave 8.8 sigma (commit 958b9f0). On the drawn blocks the wordline opens with a sigma of 47 to 48 ps after rwl at 0 C, against 31 ps on the schematic decoder, and this timing term, 21.1 mV at sf, 0 C, now outweighs the cells' spread; the whole-macro Monte Carlo above shows the same row path in its smallest sample. Wider row gates in the decoder would buy the margin back, and the shortfall stands in signoff/pending. No cell flipped in any read. The decks' nominal figures sit within 3 % of the whole-macro read they replay (trip 0.644 against 0.655 ns after rwl at sf, 0 C, and 192.3 against 193.2 to 193.4 mV).

### The replica bitline and the budget

rbl carries exactly what a data bitline carries: its array share, a precharge with its equalizer, a write driver and a sense latch held inactive, the sense output stage's gate load (sense_output_dummy), each drawn at the data column's pitch with the same neighbours, and the 1 fF route from the replica column's foot to the detector. The detector inverter's gate sits on rbl alone, so every data bitline carries its twin, detector_dummy. No bitline carries a kit capacitor. The differential therefore does not move with the kit's capacitor corner: the read bench on the drawn blocks gives 193.4 to 213.6 mV at ss and 312.1 to 321.5 mV at ff in the sign-off run above, and the same figures at ss with low capacitors and at ff with high capacitors (`signoff sim crossings/crossings.toml read` at ss_cap_low and ff_cap_high, 2026-12-26, commit 3f070f4). doc/crossings.rst stays the record of `make crossings` on commit b1674b0, before the periphery was drawn. Six replica cells on rwl discharge it. The column capacitor on every bitline and on rbl was priced beside this at every corner and cost 0.105 pJ more a read (Read energy, attempt 5, in signoff/attempts).

The read budget (`make budget`, 2026-12-26, with BUDGET_SAMPLES=0, on commit 3f070f4, 5.8 minutes) beside the read bench of the sign-off run:

| Figure | Budget | Read bench | Budget against bench |
|---|---|---|---|
| differential at tt (mV) | 272 | 269.7 to 283.5 | -4 to +1 % |
| differential at ss (mV) | 239 | 193.4 to 213.6 | +12 to +24 % |
| differential at ff (mV) | 278 | 312.1 to 321.5 | -11 to -14 % |
| differential at sf (mV) | 243 | 167.3 to 192.7 | +26 to +45 % |
| differential at fs (mV) | 255 | 290.0 to 298.0 | -12 to -14 % |
| read energy at tt (pJ) | 2.232 (every net of the metered read, 0.074 of it the estimated wire loads) | 2.18 to 2.24 | within 0.6 % of the worst read |
| needed differential at tt (mV) | 92.7 (6 sigma of a 24-seed offset of 12.78 mV, the mean offset of +5.04 mV, kT/C noise on 7.3 fF, weakest of 128 cells) | smallest 167.3 (sf) | |

The budget's differential is V_SW C_RBL / (N C_BL) plus I_CELL t_W / C_BL, where t_W is the wordline's close after the trip less its opening after rwl, both taken where the wordline passes 0.65 vdd, and C_BL and C_RBL come from the replica_load deck. Its error follows the supply (high at 1.5 V, low at 1.95 V), and on the drawn blocks it reads 26 to 45 % high at sf, so the replica count is set from the read bench (Design failures, Budget differential at the supply extremes). The 24 seeds of the budget's offset give a sigma of 12.78 mV, over the 11.66 mV of the sign-off row's 60 samples and over the specification's 12 mV, so the offset row holds with little room. The largest shares of the metered read energy are the wordlines (0.213 pJ), the bitline pairs (0.368 pJ), the outputs (0.166 pJ) and rwl with rbl (0.276 pJ).

The tt read waveform (doc/read_tt.png, drawn by doc/plots.py from the read tables of the same sign-off run) shows pre_b up, wl_en, rwl and then the wordline up, rbl falling to the trip, wl_en, rwl and the wordline down, then iso and sae, and dout. pre_b falls at the clock fall. The wordline passes half rail 0.31 to 0.34 ns after rwl and falls with it, so the data bitlines stop near the sensed differential. rbl is lifted from 1.83 to 2.06 V as rwl rises and pushed from 0.29 to -0.32 V as it falls, through the gates of the six replica access devices, where a data bitline, with one access device on its wordline, moves by about 30 mV. The detector has tripped before rwl falls, and rbl is back at vdd once pre_b falls, but until then rbl sits below ground, down to -0.51 V at fs and -0.43 V at sf over the five corners of the same run, which forward-biases the n+ junctions on it. No row bounds this yet, and it stands in signoff/pending. The wordline's opening and rbl's lift at tt were read again from the read bench's tt tables of `.ci/run` on commit 2af18b1 (2026-12-27), on the same circuits.

![tt read](doc/read_tt.png)

## Model

model/mekta.sv is a real-number SystemVerilog model of the macro with the ports above (timescale 1 ns / 1 ps). Word w, bit b is held in `store[w][b]`, written a whole word at a time, so a testbench can force a single bit. ce, we and the address are taken at the rising edge. On a read, dout takes the addressed word at the access time after the edge and holds it until the next read. On a write, din is stored when the data latches shut, t_capture after the edge, which the model takes from the write_clock bench at its corner.

The access time is the sum of the read chain's terms, each taken from a block simulation at the model's corner:

| Term | Model | Block deck |
|---|---|---|
| clock edge to the pre_b rise | t_pre | budget/detector.sp |
| pre_b to rwl at half rail | t_wl | budget/detector.sp |
| replica discharge to the trip | rbl (vdd - v_trip) / (replicas i_cell) | benches/replica_load.sp (rbl), budget/detector.sp (v_trip), budget/cell.sp (i_cell) |
| trip to sae | t_sae | budget/detector.sp |
| sense time | sense_time, c_node / gm ln(vdd / dv) | budget/sense.sp (c_node, and gm as the latch's regenerative conductance at balance) |
| falling latch node to dout at half rail, the slower polarity | t_out | budget/output.sp |

The swing is the budget's differential, dv = V_SW C_RBL / (N C_BL) + I_CELL t_W / C_BL. The read energy is vdd (8 bl dv + rbl (vdd - v_trip)) + vdd^2 (wl + rwl + pre_b + iso + sae + wl_en + clk_int + 8 sense + dout for each rising output), with the capacitances of budget/capacitance.sp, benches/replica_load.sp and budget/wordline.sp. It leaves out the clock buffers, the input latches, the decoder's inner nodes and crowbar current, so it reads 45 to 51 % below the transistors' costlier read. No term is fitted to the whole-macro read.

`python3 -m mekta.model` runs the block decks through signoff's header and netlist, computes dv and the sense time with the budget's own functions, and writes every parameter as a `name = value` line in SI units. The model reads that file from `+parameters=FILE` and stops with an error on a missing parameter, an unknown name or a line it cannot parse. Without the plusarg it runs with typical values, for example `iverilog -g2012 model/mekta.sv tb/model_tb.sv && vvp a.out`. tb/model_tb.sv writes words 0 and 15 and reads them back in turn, so every bit of dout changes, and prints the access, swing and energy of each read.

| Bench | Runs | Row |
|---|---|---|
| model | the block decks, the model, and benches/model_read.sp (two reads of unlike words on the extracted array, about 2 minutes at tt) | model_access: the model's access within 15 % of the transistors' slowest dout |
| model_blocks | the block decks and the model | model_swing (project row): the model's swing inside the specification's 90 to 350 mV |

The model_blocks bench carries the swing row and its planted fault, so that the fault's reruns at every corner hold no transistor read. The fault (tests/faults/wordline_end_length.patch) draws the stack that ends wl_en at the trip at L = 1.5 um.

Figures of the model and model_blocks benches in the sign-off run above (commit 3f070f4). Model figures come from the model with block-deck parameters, transistor figures from benches/model_read.sp with the drawn blocks extracted:

| Corner | Model access (ns) | Transistor access (ns) | Error | Model swing (mV) | Transistor differential (mV) | Model energy (pJ) | Transistor energy (pJ) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.541 | 2.691 | 5.6 % | 271.7 | 273.8 to 292.8 | 1.362 | 2.633 |
| ss, 1.5 V, 0 C | 5.511 | 5.164 | 6.7 % | 239.2 | 192.1 to 213.0 | 0.949 | 1.774 |
| ff, 1.95 V, 85 C | 1.864 | 2.027 | 8.0 % | 277.7 | 307.7 to 320.4 | 1.586 | 3.256 |
| sf, 1.5 V, 0 C | 5.042 | 4.536 | 11.2 % | 243.2 | 168.1 to 194.7 | 0.943 | 1.721 |
| fs, 1.95 V, 85 C | 2.212 | 2.425 | 8.8 % | 255.2 | 294.8 to 310.1 | 1.583 | 3.263 |

The transistor access is the slowest dout of the two reads, the differential that of every column at sae, and the energy that of the costlier read's cycle. The two-read deck runs at the pattern bench's 0.05 ns step, where the read bench takes 0.02 ns, which moved its access by 14 ps at tt and 18 ps at fs and its differential by about 3 % (2026-12-26, `signoff sim signoff/mekta.toml model` at both steps). Both benches run one simulation at a time, and model_blocks took 73 to 99 s a corner in the sign-off run. With the fault applied (sign-off's fault run of the same commit), model_blocks gives a model swing of 539.2 to 666.1 mV over the five corners (666.1 mV at ff), so model_swing fails at every corner. On the drawn blocks the model runs slow at ss and sf (0.35 and 0.51 ns over the transistors) and fast at the other corners. The differential grows because the wordline now closes 0.3 to 0.5 ns later after the trip, and because the tenfold gate of XM79 on the trip node lets rbl fall further before the trip.

## Layout

Every block that a read passes through after the clock's control is drawn, each by a short klayout.db script in layout/ (`make layout`, GDS into build/layout), and judged on its own GDS:

| Block | Script | Size (um) | Configuration | Row on the block alone |
|---|---|---|---|---|
| array | layout/bitcell_array.py | 54.56 x 81.72 | signoff/array.toml | bitline_capacitance, replica_bitline_match |
| decoder | layout/decoder.py | 19.7 x 82.3, beside the array | signoff/array.toml | wordline_rise: word 0's wordline, 10 to 90 %, into the extracted array, at most 900 ps |
| precharge | layout/precharge.py | 4.96 x 1.51 | signoff/column_bitline.toml | precharge_restore: a written bitline back within 30 mV of vdd, at most 2.6 ns |
| write_driver | layout/write_driver.py | 4.96 x 2.45 | signoff/column_bitline.toml | write_pull: a precharged bitline below 0.1 vdd after wen, at most 1 ns |
| detector_dummy | layout/detector_dummy.py | 2.48 x 2.73 | signoff/column_bitline.toml | detector_dummy_load: its load on a bitline with its stretch of track, 1.8 to 4 fF |
| sense_latch | layout/sense_latch.py | 4.96 x 5.02 | signoff/column_sense.toml | sense_resolve: latch nodes 90 % apart from a 50 mV split, at most 800 ps |
| sense_output | layout/sense_output.py | 4.96 x 2.02 | signoff/column_sense.toml | sense_output_delay, at most 250 ps |
| sense_output_dummy | layout/sense_output_dummy.py | 4.96 x 2.02 | signoff/column_sense.toml | sense_output_dummy_load: within 10 % of the output stage's load |
| output_latch | layout/output_latch.py | 4.96 x 2.445 | signoff/column_sense.toml | output_latch_delay, at most 450 ps |

The array holds 16 x 8 data cells, the replica column of 16 replica cells with six on rwl, and a ring of dummy cells, 11 x 18 cells of 4.96 x 4.54 um. The replica column stands next to the left dummy column, beside the decoder, and the wordlines cross it on their way to the data columns; rwl comes up over its centre in met3. Under each data column and the replica column stands the column periphery, a stack of leaves at the 4.96 um pitch that abut the array's bitlines at its foot: precharge, write driver, detector row (a detector_dummy on bl and one mirrored on blb), sense latch, output stage and output latch, 16.18 um in all. Every leaf carries vdd and vss as met1 rails on its edges, shared with its neighbour, the bitlines in met2 down to the sense latch, and the column controls in met3 across its width. The replica column uses the same leaves with sense_output_dummy in place of the output stage and no output latch; its detector is the control's, so its place on rbl holds only the detector dummy's wells and implants, and wen, iso and sae stop short of the slice edges, so that the data columns' lines are bridged past it. The sense pair stands side by side in one orientation with shorted dummies at both ends, its gates at one pitch about the column's centre line, and the latch and isolation pfets mirror about that line. The decoder stands left of the array: the predecoders and address inverters below the rows, the predecoded lines in met2 along the rows, and each row's NAND2 and driver at the 4.54 um row pitch, mirrored as the array's rows are, meeting its wordline track at the array's edge.

The floorplan (layout/floorplan.py) places the array, the decoder and the nine column stacks as they stand in the macro, into build/layout/floorplan.gds. It is not a sign-off view: the routes between the blocks, the control, the write clock and the latches are not drawn, and spice/mekta.spice estimates their loads from the floorplan's distances at 0.2 fF/um (rwl 20 um from the decoder's foot, wl_en 10 um, clk_int 15 um, the column controls 5 to 10 um, each dout 5 um to its pin). The floorplan passes both rule decks with no error when it is run through a scratch configuration that lists it as its one cell (`signoff run ... --only drc`, 2026-12-26, commit 3f070f4; Design failures, Implant gap between stacked leaves).

The layout fault of signoff/array.toml (the via from the blb-side access gate to the wordline left out of the bitcell) stays. The new leaves got no planted fault of their own: they are judged by the same rule decks and LVS, and a fault there would guard nothing that the array's does not.

![periphery](doc/periphery.png)

![decoder](doc/decoder.png)

![array](doc/array.png)

The plots are drawn from the GDS by doc/layout_png.py: the left end of the column periphery, with the replica column between the dummy column and the first data columns, and the decoder's predecoders and lower rows beside the array.

## Self-test controller

rtl/mbist.sv is a March C- self-test controller that drives the macro's ports directly. A run writes and reads every word under four data backgrounds, and every March element of a background runs over all 16 words: up (w0), up (r0, w1), up (r1, w0), down (r0, w1), down (r1, w0), up (r0). Here 0 is the background and 1 its complement. The backgrounds are 0x00, a checkerboard (0x55 in even words and 0xaa in odd ones), 0x33 and 0x0f, so every pair of bits in a word holds equal values in one background and unlike values in another, which lets coupling between bits of one word show. A run takes 640 access cycles, 642 clock cycles from start to done. The first miscompare ends the run with fail asserted and the failing word and lowest failing bit held.

| Port | Direction | Function |
|---|---|---|
| clk | input | the macro's 50 MHz clock |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a run when high while the controller is idle (held high, the test repeats) |
| done | output | set at the end of a run, held until the next start |
| fail | output | set with done when a read differed from what was written |
| fail_address | output | word of the first miscompare |
| fail_bit | output | lowest failing bit of that word |
| ce, we, a0 to a3, din0 to din7 | output | to the macro |
| dout0 to dout7 | input | from the macro |

Every output that goes to the macro changes on the falling edge of clk, half a period from the macro's rising edge on both sides, since din must be held 1 ns past that edge. dout is taken at the rising edge after the read's edge and compared on the falling edge that follows.

tb/mbist_tb.sv runs the controller against the model (model/mekta.sv) in Icarus. It forces the model's storage to plant each fault in turn: stuck-at 0 and 1, transition faults in both directions, and inversion and idempotent coupling of all kinds between neighbouring cells in the same bit of the next word, the next bit of the same word and the diagonal, each with its aggressor below and above the victim. Each fault must give fail with its victim's word and bit, the good model must pass with 320 reads and 320 writes, and done must come within 700 cycles. The bench prints the number of wrong verdicts as `failures`. tb/mbist_reset_tb.sv starts the clock only after reset is asserted, holds start and dout unknown through reset, runs a whole test and resets again in the middle of a run, and prints the number of output bits that were ever unknown as `unknown_outputs`.

flow/run.py takes the controller through the stock OpenROAD flow for sky130hd at 50 MHz, with CORNERS set to slow (ss, 1.40 V, -40 C) and fast (ff, 1.95 V, 100 C), which bound the supply and temperature ranges, a 5 % derate on early and late delays and a hold margin of 0.1 ns. The output delays and loads of the ports to the macro are the worst setup time, hold time and input capacitance of each pin over the corners of timing/macro.toml, which `make timing` writes. dout arrives by the 6 ns access limit of the specification, and is taken to change as early as the read's edge. The script also checks that the clock's half period covers the macro's shortest high and low times.

The bist bench takes under a second and the flow about 100 s on two cores. Their rows are in the results table above. The routed controller's figures below come from the flow bench of the same sign-off run, constrained by the timing/macro.toml that `make timing` wrote.

The routed controller holds 431 cells with 3621 um2 of cell area, of which 105 are tap cells, 68 flip-flops and 45 timing repair buffers, on a die of 8742 um2 (44 % utilization). Its shortest clock period is 12.9 ns at the slow corner. Both benches also passed on the routed netlist with the kit's cell models (`make gates`, 2026-12-26, commit 7fdee7d, with the provisional pin timing).

Two logic faults are planted. march_direction joins the two terms that select the descending elements with && instead of ||, so every element runs up, and two of the diagonal coupling faults with the aggressor in the word below go undetected (failures = 2). reset_ce leaves ce out of the reset branch (unknown_outputs = 1). Both are caught in the sign-off run above.

## Timing for the user

`make timing` (outside CI) searches the setup and hold time of every input, the minimum clock high and low times and the input capacitance at tt, ss and ff, and writes timing/macro.toml, which the controller's flow reads for its port constraints. The pins' figures come from `make timing` of 2026-12-26 on commit 4e20731 (55 minutes on 3 cores), whose circuits predate the replica load, the equalizer, the standby lengths and the drawn periphery; they have not been searched again and stand in signoff/pending. Over the three corners the address needs 0.14 ns of setup and 0.22 ns of hold, ce 0.40 and 0.12 ns, and we 0.86 and 0.12 ns. din may settle up to 0.21 ns after the edge and must be held 0.79 ns after it, and every input but clk loads its driver with at most 5.96 fF. The clock's phases were searched again on the drawn blocks (`python3 timing/search.py --clock`, 2026-12-26, commit 7e9f30d, 480 s on 6 cores), since a write in the old 3.32 ns clock high at ss left its cell short of its new state before the next read: clk must stay high for 3.72 ns and low for 3.64 ns at ss (1.96 and 1.80 ns at tt, 1.72 and 1.24 ns at ff). The restore_split row runs at these phases. The datasheet gives the table of every corner.

## Use

The project runs on a design machine with ngspice, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow by default), KLayout, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `./setup.sh` installs what a fresh machine lacks of the rest (ngspice, make, git, Icarus Verilog, python3 and its venv module from the system's packages, NumPy and pytest from PyPI into a virtual environment under build/venv, and KLayout's Python module there too where `$PYTHON_EXE` has none), and fails plainly on a tool that it cannot install. The Makefile puts build/venv first on PATH, so every target and signoff's post scripts run in it, also where the system's python3 refuses pip installs. `make sim` and `make check` run it first, so these two commands need nothing else:

```
make sim      # the whole macro at tt: the pattern and read benches, with their figures printed
make check    # the unit tests, then every configuration in signoff/; CI runs it through .ci/run
```

Only a last line of SIGNOFF PASS from `signoff` means that the macro is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make setup` | ./setup.sh alone |
| `make layout` | draws every drawn block, then the floorplan, into build/layout |
| `make extract` | every drawn block's netlist as signoff extracts it, in build/extracted; the project's own decks include these |
| `make budget` | the read budget from short simulations at every corner, with the energy of every net at tt and the read margin under mismatch |
| `make decks` | types out spice/array.spice and the whole-macro benches from their generators |
| `make montecarlo` | the whole-macro mismatch rows with 50 samples at sf, 1.5 V, 0 C (`SAMPLES`) and 20 at the other three points (`OTHER_SAMPLES`), `JOBS` at once, outside CI |
| `make bist` | the self-test bench and the reset test of the controller against the model, in Icarus |
| `make flow` | the controller through the OpenROAD flow under build/flow, with its slack and routing figures |
| `make gates` | both controller benches on the routed netlist, outside CI |
| `make model` | the model bench at one corner (`CORNER`), the model beside its transistor read |
| `make crossings` | block benches, and the whole-macro read and pattern, at the crossings of the supply and temperature ranges, outside CI; writes doc/crossings.rst |
| `make yield` | the per-bit read margin at ss and sf, 1.5 V, 0 and 85 C from mismatched block decks, with its 95 % lower bound and the macro's read yield, outside CI; writes build/yield (`YIELD_JOBS` simulations at once, 2 by default) |
| `make timing` | setup and hold of every input, minimum clock high and low times and input capacitance at tt, ss and ff, outside CI; writes timing/macro.toml (`TIMING_JOBS` runs at once, 3 by default); `python3 timing/search.py --clock` searches and rewrites the clock's phases alone |

`CORNER=ss make sim` runs another corner.

The datasheet plots are drawn from a sign-off output folder, whose run the label names, for example `python3 doc/plots.py build/signoff/mekta --run "sign-off run of DATE on commit HASH"`. The script needs matplotlib, which CI does not install, and draws what the folder holds: the tt read waveform (doc/read_tt.png) and access and differential against corner and supply (doc/access_corners.png) from the read bench, with the model's curves where `--model` names a model_blocks sweep over corners and supplies, a butterfly at 1.5 V (doc/butterfly_1v5.png) from the snm bench, and the offset histogram (doc/sa_offset.png) from the sa_offset samples. doc/layout_png.py draws the layout plots.

`make timing` judges every figure by what the macro does in short whole-macro runs on the extracted array: the word read, the word written and read back, and dout at the end of each cycle. Each figure is searched to 20 ps, and a search that never brackets its figure, or a run that fails to simulate, fails the target. Times are taken between the midpoints of the 0.2 ns source edges, ahead of the 1 kOhm source resistance. The eight data pins are searched together, each at its own offset in every run, because their latches are one subcircuit on one clock net with the same loads. Input capacitance is the imaginary part of each pin's admittance at 100 MHz with the macro idle and the clock low, the larger of the pin low and high.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level spice/mekta.spice with the estimated loads of the routes between blocks that are not drawn; spice/array.spice is generated by spice/array.py |
| layout/ | one klayout.db script a drawn block, their shared drawing helpers (drawing.py), and the floorplan that places them |
| benches/ | ngspice testbenches; read.sp, read_mc.sp, model_read.sp, pattern.sp, standby.sp and restore_split.sp are generated by benches/decks.py from mekta/sequence.py |
| budget/ | the short block simulations that the budget and the model's benches run |
| yield/ | the mismatched block decks of `make yield` |
| model/ | the real-number SystemVerilog model of the macro |
| mekta/ | measurement code used by the benches, the cycle sequences, the budget and the model's parameter writer |
| tests/ | unit tests of the measurement code; the inputs they write are in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the macro in mekta.toml; the drawn array and decoder in array.toml; the column periphery's leaves in column_bitline.toml and column_sense.toml), the specification's limits, the list of open items and the records of attempts on unmet rows |
| rtl/ | the March C- self-test controller |
| tb/ | the model's testbench, the controller's testbenches in Icarus and tb/run.sh, which runs them |
| flow/ | the OpenROAD flow's design configuration and flow/run.py |
| crossings/ | the configuration and script of `make crossings` |
| timing/ | timing/search.py, the search of `make timing`, and the timing/macro.toml that it writes |
| doc/ | the datasheet, design review, design failures, crossings and plots |
| setup.sh | installs what the make targets use where the machine lacks it |
