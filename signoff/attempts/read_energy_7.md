# Read energy, attempt 7: a narrower sense pair and lighter latch nodes

Starting point: attempt 6, 2.12 to 2.19 pJ at tt on the drawn blocks.

Every read pulls one latch node of each column to 0 V and the precharge restores it through the isolation device, so the latch node's capacitance costs its C vdd^2 once a read in each column. The pair's gate is the largest part of it; each 0.1 um of pair width costs about 10 fJ a read.

## Change

- Sense pair XM5 and XM6 from 2.0/0.3 um to 1.3/0.3 um, which would have saved about 70 fJ; the sense latch 0.7 um shorter (branch commit 35a9e22).
- sn and snb without their balancing runs, the output stage's input crossing mirrored instead, so that the data column's two nodes are within 1.7 % of each other: 0.22 to 0.26 fF less on each node (commit 17b9380).

## Result

The 1.3 um pair gave an offset sigma of 12.3 mV over the 60 samples at tt (`signoff sim signoff/mekta.toml sa_offset --corner tt` on 35a9e22), beyond the specification's 12 mV, so the pair went back to 2.0/0.3 um with the lighter routing kept. The saving left is about 8 fJ. Not met.
