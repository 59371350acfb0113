.subckt mekta clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss
cce ce vss 20f
cwe we vss 0.5f
ca0 a0 vss 0.5f
ca1 a1 vss 0.5f
ca2 a2 vss 0.5f
ca3 a3 vss 0.5f
cdin0 din0 vss 0.5f
cdin1 din1 vss 0.5f
cdin2 din2 vss 0.5f
cdin3 din3 vss 0.5f
cdin4 din4 vss 0.5f
cdin5 din5 vss 7f
cdin6 din6 vss 0.5f
cdin7 din7 vss 0.5f
r0 dout0 vss 1meg
r1 dout1 vss 1meg
r2 dout2 vss 1meg
r3 dout3 vss 1meg
r4 dout4 vss 1meg
r5 dout5 vss 1meg
r6 dout6 vss 1meg
r7 dout7 vss 1meg
.ends
