.subckt column_load bl blb vss
* Each bitline totals about 65 fF with about 12 fF of wire, 12 fF of periphery (precharge, write
* driver, sense node) and 5 fF of access drains from the 18 cells on it. The capacitors sit in the
* column periphery, not in the array, so the drawn array holds cells only.
XC1 bl vss sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05 $ 35.3 fF, sets i_cell / c_bl near 0.35 mV/ps at tt
XC2 blb vss sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05 $ as xc1
.ends
