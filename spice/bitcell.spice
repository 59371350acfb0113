.subckt bitcell bl blb wl vdd vss
x1 bl wl q qb vdd vss bitcell_half
x2 blb wl qb q vdd vss bitcell_half
.ends
