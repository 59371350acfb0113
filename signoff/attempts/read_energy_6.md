# Read energy, attempt 6: the column periphery and the decoder drawn

Starting point: 1.91 to 1.97 pJ per read at tt with only the array drawn (sign-off run of 2026-12-26 on commit 2fa4f73), the other blocks simulated from their schematics with estimated route loads, and a metered read of 1.974 pJ (`make budget`, commit f3e9ba0), which put the drawn periphery's addition near 0.13 pJ.

The precharge, write driver, detector dummy, sense latch, output stage and its dummy, output latch and decoder were drawn at the array's pitch and their extractions put into every whole-macro bench. The first floorplan stood the control, the write clock and the ce and we latches right of the replica column, which was then the array's last column, so wl_en ran 55 um to the decoder and rwl 50 um back to the replica column.

| Step | Commit | dV tt (mV) | dV sf (mV) | Access ss (ns) | Energy at tt (pJ) | Source |
|---|---|---|---|---|---|---|
| drawn blocks, first floorplan | 8582c7a | 287 to 317 | | 5.27 to 5.65 | 2.236 to 2.302 | read bench |
| the same, every net metered | 8582c7a | | | | 2.293 | metered read |
| replica column beside the decoder, routes estimated again | 21063e4 | 260 to 286 | 121 to 162 | 4.93 to 5.31 | 2.164 to 2.230 | read bench |
| the same, dout routes 5 um to the lower edge | 21063e4 with the routes of 138318a | | | | 2.124 to 2.191 | sign-off spec check, `--only spec` |

The metered read of the first step (mekta.energy's run on the run's cells.spice at tt) put the increase on the latch nodes sn and snb, whose 3.5 fF of wire each is charged once a read directly and again through the isolation devices and the precharge (bl and blb rose from 0.153 to 0.19 pJ a side), on wl_en, rwl and clk_int (their long routes, 0.09 pJ more together), on the output latches' inner nodes (0.046 pJ more) and on the predecoded lines q, 9 to 13 fF of met2 each (0.03 pJ more). Moving the replica column beside the decoder took the routes back to 2 to 4 fF, and put rbl's detector 5 um from the column.

## Result

Not met: 2.12 to 2.23 pJ at tt, where the limit is 2 pJ.
