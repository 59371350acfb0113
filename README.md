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
| dout0 to dout7 | output | read data, held until the next read |
| vdd, vss | supply | 1.5 to 1.95 V |

The address, ce and we pass input latches that are transparent while clk is low and shut at the rising edge. The data latches stay shut through reads and open only in a pulse from the rising edge of a write, so din must stay valid until they shut again, at most 0.81 ns after the edge over the five corners (write_clock bench). The benches change every input 1 ns after the edge. On a read, iso turns the sense latches off the bitlines once the wordline has fallen, and on a write iso stays up until the clock falls, so no latch node follows a written bitline and the output stage needs no gating.

## Results

The figures below come from spec/table.md and spec/values.csv of the sign-off run of 2026-12-26 on commit 2fa4f73, run by `.ci/run` in a clean clone with an empty HOME and only the system's directories on PATH (signoff/array.toml SIGNOFF PASS, signoff/mekta.toml SIGNOFF PASS). The datasheet sets the same figures beside their budget bounds. The whole-macro benches (pattern, read, read_mc, standby, restore_split, replica_load) simulate the extracted array (Magic, capacitance only) with the other blocks as schematics and the estimated loads of the routes outside the array; the block benches are schematics. signoff's status column reads "on the schematic" for every row of signoff/mekta.toml, a configuration of kind models, although the array in the whole-macro benches is the extraction (each run's cells.spice holds it). Corners: tt 1.8 V 27 C; ss 1.5 V 0 C; ff 1.95 V 85 C; sf 1.5 V 0 C; fs 1.95 V 85 C. Where a row has several values at a corner (one a read, bit or sample), the range is given.

| Row | Limit | Netlist | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|---|
| pattern_tt: checkerboard and inverse at 50 MHz (bits) | 0 | extracted array | 0 | | | | | met |
| pattern: all 16 words, read back at 50 MHz (bits) | 0 | extracted array | 0 | 0 | 0 | 0 | 0 | met |
| access: clock edge to dout at half rail (ns) | at most 6 | extracted array | 2.32 to 2.42 | 4.39 to 4.60 | 1.78 to 1.85 | 3.83 to 3.96 | 2.11 to 2.22 | met |
| differential at sense enable (mV) | 90 to 350 | extracted array | 290.0 to 299.0 | 233.2 to 241.7 | 326.8 to 335.4 | 200.4 to 209.4 | 309.1 to 316.8 | met |
| read_energy per access (pJ) | at most 2 | extracted array | 1.91 to 1.97 | | | | | met |
| sa_offset sigma, 60 samples, worse of ramp and rest (mV) | at most 12 | schematic | 8.26 | | | | | met |
| read_snm at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 50 | schematic | 341.8 to 364.0 | 357.4 to 375.3 | 327.0 to 352.7 | 303.8 to 325.9 | 375.5 to 396.5 | met |
| write_trip at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV) | at least 150 | schematic | 389.7 to 405.5 | 353.7 to 372.4 | 421.2 to 436.2 | 434.9 to 452.1 | 341.1 to 356.7 | met |
| leakage, standby at 1.95 V, 85 C (uA) | at most 1 (stretch) | extracted array | | | 0.52 | | | met (stretch) |
| write_at_speed: mismatched cells not written by a short pulse (cells) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| write_capture: data latches that miss a write's data or open on a read (errors) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| write_clock_close: data latches shut after the clock edge (ns) | at most 0.9 | schematic | 0.45 | 0.83 | 0.35 | 0.76 | 0.40 | met (project row) |
| control_sequence: control order errors (errors) | 0 | schematic | 0 | 0 | 0 | 0 | 0 | met (project row) |
| read_order: read events out of order (events) | 0 | extracted array | 0 | 0 | 0 | 0 | 0 | met (project row) |
| sa_offset_mean, 60 samples (mV) | -30 to 30 | schematic | -0.83 | | | | | met (project row) |
| restore_split: split of a just-written column as the next read releases the precharge, clock low 3.92 ns (mV) | at most 3 | extracted array | 0.001 to 0.057 | 0.007 to 0.052 | 0.001 to 0.068 | 0.005 to 0.050 | 0.001 to 0.066 | met (project row) |
| replica_load: rbl's whole load against the mean data bitline (%) | -3 to 3 | extracted array | -0.85 | -0.87 | +0.21 | -0.90 | -0.58 | met (project row) |
| model_access: model read access against transistors (%) | at most 15 | model, extracted array | 8.4 | 0.2 | 10.9 | 3.9 | 11.9 | met |
| model_swing: model differential at sense enable (mV) | 90 to 350 | model | 277.2 | 261.4 | 280.4 | 246.5 | 264.9 | met (project row) |
| bist: wrong verdicts of the self-checking testbench (failures) | 0 | model, RTL | 0 | | | | | met |
| bist_reset: controller outputs unknown after reset | 0 | RTL | 0 | | | | | met |
| flow_setup: controller setup slack, slow and fast Liberty corners (ns) | at least 0 | routed controller | 2.09 | | | | | met |
| flow_hold: controller hold slack, slow and fast Liberty corners (ns) | at least 0 | routed controller | 0.19 | | | | | met |
| flow_route: controller routing and antenna violations | 0 | routed controller | 0 | | | | | met |

The whole-macro read under mismatch (project rows, read_mc bench on the extracted array, 4 samples a point at 1.5 V, fixed seeds) in the same run:

| Point | Bit errors | Smallest differential (mV) | Smallest, mean minus 3 sigma (mV) | Largest differential (mV) | Largest, mean plus 3 sigma (mV) |
|---|---|---|---|---|---|
| ss, 0 C | 0 | 204.5 | 191.9 | 262.8 | 277.0 |
| ss, 85 C | 0 | 234.5 | 227.6 | 275.3 | 285.4 |
| sf, 0 C | 0 | 169.4 | 154.6 | 233.5 | 249.7 |
| sf, 85 C | 0 | 226.8 | 218.3 | 266.1 | 275.9 |

The limits are 0 bits and 90 to 350 mV. The whole-macro `make montecarlo` (50 samples a point) has not been run on the present circuits; it is left for the drawn column periphery and decoder, whose extractions it will simulate.

### Read yield at low supply

`make yield` (2026-12-26, commit 958b9f0, 21.3 minutes with 3 simulations at once) estimates the read margin of one bit from block decks with mismatch at ss and sf, 1.5 V, 0 and 85 C: 260 cells read onto a data column's load in the macro's own window, 300 sense amplifiers each deciding from rest, 160 replica columns with their detector, and 48 decoders with a row of cells on wl0. The window is replayed from a nominal whole-macro read on the extracted array at the same point. The margin is the mean differential less the magnitude of the mean offset, over the root sum of squares of the cells', offsets', timing (replica trip and wordline opening, turned into differential by the discharge rate) and kT/C sigmas. Its 95 % lower bound takes every mean and sigma at its own bound at once (t and chi-square quantiles, Bonferroni over the eight). The read yield of the macro is 1 - (1 - p)^128 over its 128 bits.

| Point | dV mean (mV) | sigma | Offset mean (mV) | sigma | Trip sigma (ps) | Wordline opening sigma (ps) | Timing as dV (mV) | Margin (sigma) | 95 % lower bound (sigma) | Bit failure at the bound | Read yield at the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.5 V, 0 C | 238.6 | 4.40 | -0.53 | 9.50 | 8.3 | 31.0 | 12.6 | 14.6 | 11.4 | 2.4e-30 | 1 - 3.1e-28 |
| ss, 1.5 V, 85 C | 259.6 | 4.10 | -0.51 | 9.55 | 8.8 | 25.2 | 8.5 | 19.3 | 15.7 | 4.9e-56 | 1 - 6.2e-54 |
| sf, 1.5 V, 0 C | 204.7 | 3.99 | -0.48 | 9.34 | 6.5 | 30.7 | 14.7 | 11.5 | 8.8 | 8.1e-19 | 1 - 1.0e-16 |
| sf, 1.5 V, 85 C | 249.3 | 3.94 | -0.45 | 9.41 | 7.8 | 22.5 | 9.8 | 17.6 | 14.1 | 1.4e-45 | 1 - 1.8e-43 |

The lower bound is 8.8 sigma a bit at sf, 1.5 V, 0 C, the worst point, above the 6-sigma aim at every point. Past about 7 sigma the probabilities are Gaussian extrapolations, and the margin and its bound are the result. No cell flipped in any read. The decks' nominal figures sit within 2 % of the whole-macro read they replay (trip 0.752 against 0.762 ns after rwl at sf, 0 C, and 204.3 against 201.0 to 205.3 mV). The wordline's opening after rwl, which passes four stages of the decoder against rwl's two, spreads 22 to 31 ps and gives most of the timing term, where the replica's trip spreads 6.5 to 8.8 ps; tighter row gates would buy more margin than more replica cells.

The planted faults were run in the same sign-off: the layout fault of signoff/array.toml (the via from the blb-side access gate to the wordline left out of the bitcell) fails LVS, the sense-pair slips at L = 0.36 um and 0.38 um fail sa_offset_mean, the stack that ends wl_en at the trip drawn at L = 1.5 um (wordline_end_length) takes the model's swing out of its window and fails model_swing, the March elements that run up where two must run down (march_direction) fail bist, and ce left out of the controller's reset (reset_ce) fails bist_reset. signoff/pending holds one open item, the user timing, which has not been searched again on the present circuits. The whole `make check` took 2222 s of wall time on 8 cores (the sign-off spec check of signoff/mekta.toml 1815 s of it, its faults 364 s), over the 30 minutes that CI aims at and 487 s more than the run before this work. The new restore_split and replica_load benches add about 600 core-seconds over the five corners, the model benches now run the replica_load deck for their bitline loads, and the offset bench, with its wider ramp and its search from rest, costs about 1.5 times as much a sample in the two sense-pair faults. The drawn periphery therefore starts with no room in CI's time, and will need the configurations side by side or shorter decks before it adds any.

### The replica bitline and the budget

rbl carries exactly what a data bitline carries: its array share, a precharge with its equalizer, a write driver and a sense latch held inactive, the sense output stage's gate load (sense_output_dummy) and the 4 fF route. The detector inverter's gate sits on rbl alone, so every data bitline carries its twin, detector_dummy. No bitline carries a capacitor. The differential therefore does not move with the kit's capacitor corner: the read bench on the extracted array gives 233.2 to 241.7 mV at ss and 326.8 to 335.4 mV at ff in the sign-off run above, and 233.2 to 241.7 mV at ss with low capacitors and 326.8 to 335.4 mV at ff with high capacitors in `make crossings` of 2026-12-26 on commit b1674b0, whose circuits are the same (doc/crossings.rst). Loading rbl like a data bitline raised the tracked term, so four replica cells now discharge it where three did. The column capacitor on every bitline and on rbl was priced beside this at every corner and cost 0.105 pJ more a read (Read energy, attempt 5, in signoff/attempts).

The read budget (`make budget`, 2026-12-26, with BUDGET_SAMPLES=0, on commit f3e9ba0, whose circuits are those of the sign-off run) beside the read bench of the sign-off run:

| Figure | Budget | Read bench | Budget against bench |
|---|---|---|---|
| differential at tt (mV) | 277 | 290.0 to 299.0 | -4 to -7 % |
| differential at ss (mV) | 261 | 233.2 to 241.7 | +8 to +12 % |
| differential at ff (mV) | 280 | 326.8 to 335.4 | -14 to -17 % |
| differential at sf (mV) | 247 | 200.4 to 209.4 | +18 to +23 % |
| differential at fs (mV) | 265 | 309.1 to 316.8 | -14 to -16 % |
| read energy at tt (pJ) | 1.972 (every net of the metered read) | 1.91 to 1.97 | within 0.1 % of the worst read |
| likely addition of the drawn periphery (pJ) | 0.130 (40 nets of the column slices and the decoder switch in a read, each about 1 fF of local metal1 at the pitch) | | |
| needed differential at tt (mV) | 49.1 (6 sigma of a 24-seed offset of 6.18 mV, mean offset, kT/C noise, weakest of 128 cells) | smallest 200.4 (sf) | |

The budget's differential is V_SW C_RBL / (N C_BL) plus I_CELL t_W / C_BL, where t_W is the wordline's close after the trip less its opening after rwl, both taken where the wordline passes 0.65 vdd, and C_BL and C_RBL come from the replica_load deck. Its error follows the supply (high at 1.5 V, low at 1.95 V), so the replica count was set from the read bench (Design failures, Budget differential at the supply extremes). The read energy is 28 fJ under the specification's 2 pJ at tt, not at the 1.85 pJ aimed at, and the drawn periphery is likely to add about 0.13 pJ, so the drawing will need that much taken from the read first.

The tt read waveform (doc/read_tt.png, drawn by doc/plots.py from the read tables of the same sign-off run) shows pre_b up, wl_en, rwl and then the wordline up, rbl falling to the trip, wl_en, rwl and the wordline down, then iso and sae, and dout. pre_b falls at the clock fall. The wordline rises about 0.2 ns after rwl and falls with it, so the data bitlines stop near the sensed differential.

![tt read](doc/read_tt.png)

## Model

model/mekta.sv is a real-number SystemVerilog model of the macro with the ports above (timescale 1 ns / 1 ps). Word w, bit b is held in `store[w][b]`, written a whole word at a time, so a testbench can force a single bit. ce, we and the address are taken at the rising edge. On a read, dout takes the addressed word at the access time after the edge and holds it until the next read. On a write, din is stored when the data latches shut, t_capture after the edge, which the model takes from the write_clock bench at its corner.

The access time is the sum of the read chain's terms, each taken from a block simulation at the model's corner:

| Term | Model | Block deck |
|---|---|---|
| clock edge to the pre_b rise | t_pre | budget/detector.sp |
| pre_b to rwl at half rail | t_wl | budget/detector.sp |
| replica discharge to the trip | rbl (vdd - v_trip) / (replicas i_cell) | budget/capacitance.sp (rbl), budget/detector.sp (v_trip), budget/cell.sp (i_cell) |
| trip to sae | t_sae | budget/detector.sp |
| sense time | sense_time, c_node / gm ln(vdd / dv) | budget/sense.sp (c_node, gm) |
| falling latch node to dout at half rail, the slower polarity | t_out | budget/output.sp |

The swing is the budget's differential, dv = V_SW C_RBL / (N C_BL) + I_CELL t_W / C_BL. The read energy is vdd (8 bl dv + rbl (vdd - v_trip)) + vdd^2 (wl + rwl + pre_b + iso + sae + wl_en + clk_int + 8 sense + dout for each rising output), with the capacitances of budget/capacitance.sp and budget/wordline.sp. It leaves out the clock buffers, the input latches, the decoder's inner nodes and crowbar current, so it reads 37 to 45 % below the transistors. No term is fitted to the whole-macro read.

`python3 -m mekta.model` runs the block decks through signoff's header and netlist, computes dv and the sense time with the budget's own functions, and writes every parameter as a `name = value` line in SI units. The model reads that file from `+parameters=FILE` and stops with an error on a missing parameter, an unknown name or a line it cannot parse. Without the plusarg it runs with typical values, for example `iverilog -g2012 model/mekta.sv tb/model_tb.sv && vvp a.out`. tb/model_tb.sv writes words 0 and 15 and reads them back in turn, so every bit of dout changes, and prints the access, swing and energy of each read.

| Bench | Runs | Row |
|---|---|---|
| model | the block decks, the model, and benches/model_read.sp (two reads of unlike words on the extracted array, about 2 minutes at tt) | model_access: the model's access within 15 % of the transistors' slowest dout |
| model_blocks | the block decks and the model | model_swing (project row): the model's swing inside the specification's 90 to 350 mV |

The model_blocks bench carries the swing row and its planted fault, so that the fault's reruns at every corner hold no transistor read. The fault (tests/faults/wordline_end_length.patch) draws the stack that ends wl_en at the trip at L = 1.5 um.

Figures of the model and model_blocks benches in the sign-off run above (commit 2fa4f73). Model figures come from the model with block-deck parameters, transistor figures from benches/model_read.sp with the extracted array:

| Corner | Model access (ns) | Transistor access (ns) | Error | Model swing (mV) | Transistor differential (mV) | Model energy (pJ) | Transistor energy (pJ) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.238 | 2.442 | 8.4 % | 277.2 | 295.5 to 302.9 | 1.247 | 2.117 |
| ss, 1.5 V, 0 C | 4.636 | 4.626 | 0.2 % | 261.4 | 234.0 to 241.6 | 0.880 | 1.425 |
| ff, 1.95 V, 85 C | 1.669 | 1.873 | 10.9 % | 280.4 | 325.7 to 334.5 | 1.457 | 2.655 |
| sf, 1.5 V, 0 C | 4.136 | 3.982 | 3.9 % | 246.5 | 199.2 to 208.5 | 0.867 | 1.377 |
| fs, 1.95 V, 85 C | 1.987 | 2.256 | 11.9 % | 264.9 | 315.3 to 320.0 | 1.449 | 2.631 |

The transistor access is the slowest dout of the two reads, the differential that of every column at sae, and the energy that of the costlier read's cycle. The two-read deck runs at the pattern bench's 0.05 ns step, where the read bench takes 0.02 ns, which moved its access by 14 ps at tt and 18 ps at fs and its differential by about 3 % (2026-12-26, `signoff sim signoff/mekta.toml model` at both steps). Both benches run one simulation at a time, and model_blocks takes 33 to 46 s a corner. With the fault applied (sign-off's fault run of the same commit), model_blocks gives a model swing of 511.9 to 606.6 mV over the five corners (606.6 mV at ff), so model_swing fails at every corner. The differential grows because the wordline now closes 0.3 to 0.5 ns later after the trip, and because the tenfold gate of XM79 on the trip node lets rbl fall further before the trip.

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

The floorplan (layout/floorplan.py) places the array, the decoder and the nine column stacks as they stand in the macro, into build/layout/floorplan.gds. It is not a sign-off view: the routes between the blocks, the control, the write clock and the latches are not drawn, and spice/mekta.spice estimates their loads from the floorplan's distances at 0.2 fF/um (rwl 20 um from the decoder's foot, wl_en 10 um, clk_int 15 um, the column controls 5 to 10 um, each dout 5 um to its pin). The floorplan passes both rule decks when it is run through a scratch configuration (Design failures, Implant gap between stacked leaves).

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
