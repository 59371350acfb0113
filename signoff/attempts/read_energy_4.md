# Read energy, attempt 4

Starting point: 2.38 to 2.52 pJ per read at tt, 1.8 V, 27 C on the extracted array (`signoff sim signoff/mekta.toml read --corner tt` on commit 9cf82b7, 2026-12-25), access 1.89 to 1.98 ns, differential 195.8 to 200.8 mV, no bit error. The budget's ranking on the same circuit summed to 2.523 pJ, the bench's figure for its first measured read (`make budget`, commit c660834): bl and blb 0.448, wl 0.218, dout 0.196, clk_int 0.136, rwl 0.126, rbl 0.124, the sense amplifiers' output headers 0.106, sae 0.102.

Reading of the ranking: after iso rose the cells kept discharging the bitlines until the wordline fell, about 0.3 ns later at tt, and that charge was restored without being sensed. Each sense amplifier spent about 30 fJ on its output gating (a local sae inverter and a header), which exists only to keep a write's bitline from reaching the output latch. The data latches followed din through every read's clock-low phase, so a read paid for the next write's data. rbl carried a 3.6 fF capacitor beyond its array and periphery share.

## The trade at every corner before the change

Each step was simulated with the budget's metered read deck (`mekta.energy.run`, the read bench's first measured read on the extracted array) on a copy of the tree, at every corner before it was kept. Energy is at tt; the differential and access are the deck's own figures.

| Step | Energy at tt (pJ) | dV tt | dV ss | dV sf | dV fs | dV ff | access ss (ns) |
|---|---|---|---|---|---|---|---|
| iso waits for wl_en to fall, done set by writes only, smaller clock, wl_en, iso and sae drivers, no equalizer, slower wordline rise and faster fall, data latches on a write clock, three replica cells, column capacitor halved | 2.090 | 259 to 262 | 232 to 234 | 207 to 210 | 268 to 270 | 279 to 282 | 4.82 |
| as above with four replica cells | 2.088 | 209 to 212 | 183 to 186 | 162 to 165 | | | 4.64 |
| as the first, without the rbl capacitor | 2.066 | 232 to 234 | | | | | |
| as the first, sense pair at 1.2/0.3 um | 1.969 | 262 to 265 | 236 to 238 | 210 to 213 | | | 4.72 |
| as the first, sense pair at 1.6/0.3 um | 2.008 | 260 to 263 | 234 to 237 | 209 to 211 | | | 4.76 |
| no rbl capacitor, outputs ungated, iso up through writes, clk_int route shortened | 2.028 | 232 to 235 | 199 to 201 | 178 to 180 | 245 to 248 | 258 to 260 | 4.45 |
| as above, the replica column's latch without the output stage | 1.931 | 228 to 230 | 196 to 198 | 175 to 178 | 241 to 243 | 253 to 255 | 4.44 |

The four-replica step saved 31 fJ on the bitlines and paid 29 fJ on rwl and rbl, so it was not taken. The 1.2/0.3 um pair gave an offset sigma of 14.0 mV over 60 samples (`signoff sim signoff/mekta.toml sa_offset --corner tt`), beyond the specification's 12 mV, so the pair stays at 2.4/0.3 um. The ungated outputs first cost 92.8 fJ on the replica column's idle amplifier, whose output inverter conducted through the slow rbl ramp; the replica column now carries the amplifier's latch alone. An earlier exploration that dropped the replica column's write driver and sense amplifier reached 2.03 pJ, and was not taken because rbl must stay loaded like a data bitline.

## Change

- On a read, iso rises only once wl_en has fallen (a third device in the iso_b stack, on wl_en_b), so the bitlines stop near the sensed differential. done is set only by a write; on a read the trip holds wl_en and iso until the precharge at the clock fall.
- iso also rises through every write, from clk_buf and write, and sae is gated by read. The sense amplifiers' outputs are plain inverters of the latch nodes, without the sae inverter and header, because no written bitline can reach a latch node.
- The sense amplifier is split into sense_latch (isolation devices, latch, tail) and its output stage. The replica column carries sense_latch only.
- The data latches are clocked by a new block, write_clock, which opens them in a short pulse after the clock edge of a write and keeps them shut through reads. Its first version took the pulse from clk_int and lost every write at ss (doc/failures.rst); the pulse now comes from the clock pin and the latches' input stack is wider. din must be held until the latches shut, at most 0.81 ns after the edge over the five corners.
- Three replica cells on rwl instead of five, no rbl capacitor, a 2.8 um column capacitor (about 17 fF) instead of 4.05 um, and the detector's pfet at 2.5 um.
- The row drivers' pfets at 2 um and nfets at 3 um, so the wordline rises after rwl and falls quickly; the predecoder outputs likewise. Smaller clk_int, read, wl_en, iso and sae drivers, a minimum tail, and no bitline equalizer.
- clk_int now reaches only the address and access latches (route 30 um, 6 fF); dclk runs 50 um along the data latches (10 fF).

## Result

Sign-off run of 2026-12-25 on commit ec26b22 (`.ci/run` in a clean clone with an empty HOME), read bench on the extracted array:

| Corner | Energy (pJ) | dV (mV) | Access (ns) |
|---|---|---|---|
| tt | 1.895 to 1.961 | 227.7 to 233.1 | 2.29 to 2.39 |
| ss | | 195.8 to 200.6 | 4.25 to 4.46 |
| ff | | 252.4 to 257.8 | 1.78 to 1.85 |
| sf | | 175.2 to 181.0 | 3.57 to 3.72 |
| fs | | 240.4 to 244.8 | 2.11 to 2.22 |

read_energy is met at tt. No bit error and no read event out of order at any corner; pattern 0 bits at all five corners; control_sequence 0 errors; the Monte Carlo rows met at ss and sf, 1.5 V, 0 and 85 C (smallest differential 146.8 mV, mean minus 3 sigma of the smallest 102.7 mV at sf, 0 C). The wider clocked stack of the input latches, needed by the write clock, cost about 0.03 pJ against the last step of the table. The offset sigma rose from 6.92 to 8.17 mV (60 samples at tt), because the ungated output inverters now load the latch nodes while they resolve, and the mean is -0.06 mV.

## Split after the change

From the metered read deck at tt (the last step of the table, before the wider input latches), in fJ: wl 215, dout 196, bl and blb 360, rbl 88, rwl 79, pre_b 72, iso 66, clk_int 66, wl_en 57, sae 56, output latches 85, latch nodes 83, sense outputs 76, decoder 116, and the control's internal nodes most of the rest.
