# Read energy, attempt 5: the replica bitline loaded like a data bitline

Starting point: 1.895 to 1.961 pJ per read at tt on the extracted array (sign-off run of 2026-12-26 on commit 293b397), with about 17.8 fF of MIM on every data bitline and none on rbl, three replica cells, no equalizer and standby pfets at L = 0.15 um.

The repair had to load rbl exactly as a data bitline is loaded, bring the equalizer back and draw the standby pfets at L = 0.18 um, all inside the specification's 2 pJ. With the loads matched, the tracked part of the differential is V_SW / N, and V_SW stays near 1.1 to 1.2 V at every corner, so three replica cells would put every corner near 350 mV.

## The two ways, priced before the change

Both ways were simulated on copies of the tree of commit dd6e452 (equalizer, standby lengths, the detector's gate load on every data bitline, four replica cells, wordline drivers at 2/0.18 um, sense pair at 2.0/0.3 um), with the budget's block decks at every corner and its metered read at tt (mekta.budget's block_figures and detector, mekta.energy's run), and with the bitline loads from the replica_load deck. The differentials are the budget's.

| Way | C_BL tt (fF) | C_RBL tt (fF) | dV tt | dV ss | dV ff | dV sf | dV fs | Energy at tt (pJ) |
|---|---|---|---|---|---|---|---|---|
| column capacitor on every bitline and on rbl | 48.3 | 48.0 | 247 | 241 | 247 | 224 | 235 | 2.049 |
| no capacitor on any bitline | 30.2 | 31.0 | 251 | 235 | 258 | 204 | 250 | 1.944 |

The capacitor on rbl costs 105 fJ at the same replica count: the discharged bitlines and rbl each restore about half as much charge again. Under mismatch at sf, 1.5 V, 0 C (read_mc, 4 samples at the seeds of the sign-off rows, both ways on the circuits of commit 1abc199), the smallest differential of a sample was 202.3 to 218.0 mV with the capacitor and 169.4 to 189.4 mV without, and its mean minus 3 sigma 191.2 and 154.6 mV, against the 90 mV floor and 102.7 mV before the change. Earlier steps on the way to the chosen point, in the same decks and in the read bench:

| Step | Replicas | dV tt (mV) | dV sf (mV) | Energy at tt (pJ) | Source |
|---|---|---|---|---|---|
| no capacitor, detector 3/0.18 um, no dummy loads | 5 | 309 (budget) | | 2.054 | metered read |
| as above with the detector's dummy loads, detector 2.5/0.15 um | 5 | 264 (budget) | | 2.028 | metered read |
| as above, sense pair 2.4 um, four replica cells, drivers 2/0.18 um | 4 | 253 (budget) | 207 (budget) | 1.985 | metered read |
| sense pair 2.0/0.3 um (commit dd6e452) | 4 | 241 to 250 | 140 to 149 | 1.880 to 1.946 | read bench |
| drivers 2.4/0.18 um, five replica cells | 5 | 260 to 269 | 182 to 190 | 1.923 to 1.990 | read bench |
| drivers 2.4/0.18 um, four replica cells (commit 27cf4f0) | 4 | 290 to 299 | 201 to 208 | 1.906 to 1.972 | read bench |

sf figures of the read bench rows come from read_mc without mismatch where the read bench was not run there. The drivers at 2/0.18 um cut the differential at sf to 140 mV (Design failures, Differential at sf with slower wordline drivers), and five replica cells cost more on rwl than they saved on the bitlines, so four cells with the drivers at 2.4/0.18 um were kept.

## Change

- No MIM on any bitline: column_load is gone.
- detector_dummy, the detector's pfet and nfet with no path between the supplies, on each of the 16 data bitlines, so that a data bitline carries the gate load that the detector puts on rbl.
- sense_output_dummy on the replica column's latch, the output stage's gate load without its crowbar current.
- Four replica cells on rwl; rwl from a stack of three nfets like the predecoder's gate.
- The equalizer back in the precharge.
- Standby pfets at L = 0.18 um and 1.2 times the width; the clk_int driver at 1.8/0.18 um; the detector's pfet at 2.5/0.15 um.
- Sense pair at 2.0/0.3 um.

## Result

Recorded in the README from the final sign-off run.
