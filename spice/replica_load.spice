.subckt replica_load rbl vss
* rbl carries about 6.5 fF per replica cell, as ten cells on a data bitline's load did, so the
* tracked term of the differential stays put with five cells; its fixed load is about 30 fF
XC1 rbl vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ 3.6 fF
.ends
