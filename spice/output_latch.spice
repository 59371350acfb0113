.subckt output_latch out outb dout vdd vss
* nor set-reset latch, q follows out
XM1 pq outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum stacked pull-up, light out load
XM2 q qb pq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ as xm1
XM3 q outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM5 pqb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ as xm1
XM6 qb q pqb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ as xm1
XM7 qb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM8 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output buffer
XM9 dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.77 l=0.18 ad=0.2233 as=0.2233 pd=2.12 ps=2.12 $ l 0.18 against standby leakage, 14 fF of dout in 0.2 ns at tt
XM10 dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
.ends
