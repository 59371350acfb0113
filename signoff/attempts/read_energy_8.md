# Read energy, attempt 8: the wordline's opening and the replica count

Starting point: attempt 7. On the drawn decoder the wordlines opened 0.2 ns later after rwl at the 1.5 V corners than on the schematic, since the predecoded lines q carry 9 to 13 fF of met2 and their pull-ups were 0.77 um wide. The differential at sf fell to 121 to 162 mV, and under mismatch at sf, 0 C its smallest sample's mean minus 3 sigma to 84.7 mV, under the 90 mV floor. So the differential had to come back at the slow corners without rising at tt, where the energy is judged.

| Step | Commit | Replicas | dV tt (mV) | dV ff (mV) | dV sf (mV) | Energy at tt (pJ) |
|---|---|---|---|---|---|---|
| q pull-ups 1.5 um | 6bce588 | 4 | 361 to 370 | | 272 to 289 | 2.157 to 2.224 |
| q pull-ups 1.5 um | 29522bb with six replica cells | 6 | 314 to 323 | 344 to 350 | 245 to 262 | 2.198 to 2.264 |
| q pull-ups 1.1 um | a889239 | 6 | 270 to 283 | 312 to 322 | 167 to 193 | 2.178 to 2.245 |

All from the read bench (`signoff sim signoff/mekta.toml read`). The faster wordline opening raised the differential at every corner, and more replica cells took back less than their share of it, because rwl with six cells rises later and the drawn decoder ends the wordline 0.39 ns after the trip at tt (0.30 ns on the schematic). Each replica cell adds about 7 fF of access gate to rwl, so the bitline energy saved by a smaller differential is paid on rwl.

## Result

Not met: 2.18 to 2.25 pJ at tt with the differential centred in its window (270 to 283 mV at tt, 312 to 322 mV at ff, 167 to 193 mV at sf). What remains is set by parts that other rows hold: the latch node's full swing in every column (the pair's area holds the offset under 12 mV), the wordline's 16 access gates at L = 2 um with rwl's six (about 0.32 pJ, the read margin), and the 10 fF on each output (about 0.2 pJ). No change inside the other rows of the specification was found that brings the read under 2 pJ.
