.subckt write_driver bl blb din wen vdd vss
* data complement
XM1 dinb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, din settles in the low phase
XM2 dinb din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bl stack, on for din = 0
* wen sits on the bitline side, so din moving during a read never reaches the bitline
XM3 bl wen nbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=2.28 $ 65 fF below 0.1 V in 1 ns at ss, inside the long write pulse
XM4 nbl dinb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=2.28 ps=2.58 $ as xm3

* blb stack, on for din = 1
XM5 blb wen nblb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=2.28 $ as xm3
XM6 nblb din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=2.28 ps=2.58 $ as xm3
.ends
