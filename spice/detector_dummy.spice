.subckt detector_dummy bl vdd vss
* the replica detector's input devices with no path between the supplies, on every data bitline,
* so that a data bitline carries the gate load that the detector puts on rbl
XM1 vdd bl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xm74 of control
XM2 vss bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm73 of control
.ends
