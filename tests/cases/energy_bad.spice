* two-level netlist with a stack
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt nor a b y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ stack, top
XM4 mid b top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XM5 y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt top a b out vdd vss
x1 a b n vdd vss nor
x2 n out vdd vss inv
lwire n vss 1n
.ends
