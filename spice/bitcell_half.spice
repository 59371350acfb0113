.subckt bitcell_half bl wl q qb vdd vss
XM1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l holds i_cell near 23 uA
XM2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ beta 6, read margin near 380 mV
XM3 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gamma 2 against the long access device
.ends
