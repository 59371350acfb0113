# Read energy, attempt 3

Starting point: 2.87 pJ per read at tt, 1.8 V, 27 C (`signoff sim signoff/mekta.toml read --corner tt` on commit 998186e, 2026-12-25), access 1.90 to 1.95 ns, differential 191.5 mV, no bit error.

Accounting: the budget now simulates the read bench's first measured read (50 to 70 ns) on the flattened macro with a 0 V meter between vdd and every device terminal on vdd, each meter named after the net that its device charges (the far end of a stack). The nets add up to the supply's 2.872 pJ exactly, which is the read bench's figure for the same read. Ranking before the change (`make budget` on commit 8a831fe, circuit of 998186e), in pJ:

| Net | Nets | Energy | Set by |
|---|---|---|---|
| bl, blb | 16 | 0.447 | cell current times the wordline's on-time, the sense node dumped back at the clock fall, wordline coupling |
| wl | 16 | 0.209 | sixteen L = 2 um access gates and 14 fF of wire |
| dout | 8 | 0.196 | four rising outputs into 10 fF of load and 4 fF of wire |
| clk_int | 1 | 0.192 | 30 fF of wire and 56 latch clock gates |
| sense amplifier outputs (out through head) | 8 | 0.143 | output gates and the output latch inputs |
| din_q | 8 | 0.142 | the next write's data latched at the clock fall |
| rwl | 1 | 0.132 | five L = 2 um replica gates and 12 fF of wire |
| sae | 1 | 0.131 | eight tails and local inverters, the long-L release delay, 14 fF of wire |
| rbl | 1 | 0.114 | restore from -0.27 V |
| pre_b | 1 | 0.107 | 27 precharge gates and 14 fF of wire |
| iso | 1 | 0.098 | 16 isolation gates and 14 fF of wire |
| others | 506 | 0.96 | control, decoder, latch and sense internal nodes |

Change:
- On a read, pre_b is released at the clock fall instead of 0.4 ns after sae, so the two long-L delay stages on sae and their stop gate are gone; on a write pre_b still waits for write_done.
- stall also takes clk_buf, because done now clears before pre_b falls (doc/failures.rst, Wordline enable open at the clock fall).
- Smaller iso and sae drivers and sae_b gate; minimum pull-ups wherever a rise has no deadline (pre, iso_b, sae_b, idle, done_b, write_done); minimum pre_b pull-down.
- Minimum sense-amplifier output header, output-latch pull-ups and precharge devices.
- Tried and withdrawn: a smaller clock buffer and pre_b pull-up delayed the access by 0.37 ns at ss.

Not taken, from the ranking: ending the wordline or rwl sooner saves about 3 fJ for each 10 ps of bitline current and at most 0.05 pJ on rbl, while a path from the trip to the row drivers loads a net that switches every read; a smaller bitline capacitor does not lower the restore, which is the cell current times the on-time.

Result (`signoff sim signoff/mekta.toml read --corner tt,ss,ff,sf,fs -j 3` on commit cb6abc6, 2026-12-25): energy 2.49 to 2.70 pJ at tt, no bit error and no read event out of order at any corner. The trade at each corner:

| Corner | dV before (mV) | dV after (mV) | access before (ns) | access after (ns) |
|---|---|---|---|---|
| tt | 191.5 to 191.6 | 212.4 to 212.6 | 1.90 to 1.95 | 1.96 to 2.05 |
| ss | 174.1 to 174.3 | 194.0 to 194.3 | 3.51 to 3.61 | 3.67 to 3.86 |
| ff | 200.3 to 200.5 | 220.7 to 221.7 | 1.49 to 1.52 | 1.52 to 1.58 |
| sf | 205.4 to 205.6 | 236.4 to 236.6 | 3.00 to 3.02 | 3.15 to 3.28 |
| fs | 168.8 to 169.2 | 181.2 to 181.3 | 1.74 to 1.82 | 1.78 to 1.88 |

The "before" figures are from the sign-off run on commit 50ff87b, whose circuits are those of 998186e. The smaller iso and sae drivers lengthen the trip-to-sae delay, which raises the differential by 12 to 31 mV. The budget saw the same trade before the runs (`make budget` on commits 8a831fe and cb6abc6):

| Corner | t_D before (ps) | t_D after (ps) | budget dV before (mV) | budget dV after (mV) |
|---|---|---|---|---|
| tt | 333 | 423 | 225 | 241 |
| ss | 604 | 789 | 213 | 233 |
| ff | 267 | 333 | 232 | 246 |
| sf | 545 | 716 | 256 | 283 |
| fs | 291 | 360 | 196 | 205 |

The other rows held on the same commit: pattern and pattern_tt 0 bits at all five corners, control_sequence 0 errors at all five corners (the write now ends 0.61 ns before the clock fall at ss), sa_offset sigma 6.92 mV over 60 samples.

Split after the change (`make budget` on commit cb6abc6), in pJ. The nets add up to 2.701 pJ, the read bench's figure for the same read.

| Net | Energy | Of which wire estimate |
|---|---|---|
| bl, blb | 0.439 | 0.092 |
| wl | 0.209 | 0.047 |
| dout | 0.196 | 0.053 |
| clk_int | 0.192 | 0.099 |
| din_q | 0.142 | 0.080 |
| rwl | 0.131 | 0.040 |
| sae | 0.115 | 0.047 |
| rbl | 0.113 | 0.050 |
| pre_b | 0.096 | 0.047 |
| iso | 0.089 | 0.047 |
| wl_en | 0.071 | 0.020 |
| control internal nodes | 0.298 | |
| sense amplifiers (outputs through head, latch nodes, saeb) | 0.294 | 0.055 |
| decoder internal nodes | 0.120 | |
| output latches | 0.084 | |
| input latches | 0.082 | |
| we_q, wen and the rest | 0.030 | 0.015 |

Analysis: of the 2.70 pJ, 0.69 pJ goes into the estimated wire loads, 0.25 pJ into the access gates on the wordline and rwl with their drivers, 0.14 pJ into the 10 fF dout loads that the specification's bench sets, and 0.41 pJ into the bitline and rbl restore beyond their wire share. The cell, the replica count, the sense pair and the wire estimates are held as they are while the array is drawn, so these 1.5 pJ stay. The other 1.2 pJ is the periphery's own devices, nearly all of them now at minimum size wherever an edge has no deadline. Even with no energy at all in the internal nodes of control, decoder and both latch types (0.58 pJ), the read would cost 2.12 pJ, so 1.8 pJ is out of reach with the frozen parts and 2 pJ is reached only if the drawn wiring comes in well under the estimates (about half of the 0.69 pJ) and the periphery loses another 0.35 pJ, for example a control block with fewer switching nodes. A cell with less gate charge on its access devices, or fewer replica cells, would help by at most 0.16 and 0.09 pJ.
