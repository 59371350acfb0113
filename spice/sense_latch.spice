.subckt sense_latch bl blb iso sae sn snb vdd vss
* isolation
XM1 sn iso bl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch node follows the bitline within 50 ps
XM2 snb iso blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm1

* latch
XM3 sn snb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off until a node falls by vtp
XM4 snb sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm3
XM5 sn snb tail vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pair area sets the offset, about 10 mV sigma at 0.39 um2, and each 0.1 um of width costs about 10 fJ a read
XM6 snb sn tail vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as xm5
XM7 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small tail keeps the nodes light
.ends
