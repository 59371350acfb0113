.subckt column_load bl blb vss
* A bitline holds about 17 fF in the drawn array, 4 fF of route to the periphery and about 12 fF
* of precharge, write driver and sense node. The capacitors sit in the column periphery, not in
* the array, so the drawn array holds cells only.
XC1 bl vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ about 17 fF, sets i_cell / c_bl near 0.45 mV/ps at tt
XC2 blb vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ as xc1
.ends
