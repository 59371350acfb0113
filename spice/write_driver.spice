.subckt write_driver bl blb din wen vdd vss
* data complement
XM1 dinb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off the write path, din settles first
XM2 dinb din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bl stack, on for din = 0
* wen sits on the bitline side, so din moving during a read never reaches the bitline
XM3 bl wen nbl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=4.21 $ 65 fF below 0.1 V in 0.5 ns at ss
XM4 nbl dinb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.58 pd=4.21 ps=4.58 $ as xm3

* blb stack, on for din = 1
XM5 blb wen nblb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=4.21 $ as xm3
XM6 nblb din vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.21 as=0.58 pd=4.21 ps=4.58 $ as xm3
.ends
