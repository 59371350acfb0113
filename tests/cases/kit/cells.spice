.subckt control clk vdd vss
.ends
