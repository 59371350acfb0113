.subckt output_latch out outb dout vdd vss
* nor set-reset latch, q follows out
XM1 pq outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=2.73 ps=3.1 $ stacked pull-up, qb rise sets the 1 to 0 delay
XM2 q qb pq vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=2.73 $ as xm1
XM3 q outb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pull-up
XM4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm3
XM5 pqb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=2.73 ps=3.1 $ as xm1
XM6 qb q pqb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=2.73 $ as xm1
XM7 qb out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm3
XM8 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm3

* output buffer
XM9 dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 10 fF load in under 0.1 ns at ss
XM10 dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet
.ends
