.subckt sense_output_dummy sn snb vdd vss
* the output stage's devices with no path between the supplies, so that the replica column's latch node
* carries a data column's gate load and draws nothing while rbl ramps through the inverters' threshold
XM1 vdd snb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense_output
XM2 vss snb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense_output
XM3 vdd sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense_output
XM4 vss sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense_output
.ends
