.subckt replica_cell bl blb wl vdd vss
x1 bl wl q vdd vdd vss bitcell_half
x2 blb vss vdd q vdd vss bitcell_half
.ends
