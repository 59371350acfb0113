mekta input capacitance
.param vdd=1.8
* written by timing/search.py through mekta/usertiming.py

.include macro.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk_drive 0 dc 0
rclk clk_drive clk 1k
vce ce_drive 0 dc 0
rce ce_drive ce 1k
ice 0 ce dc 0 ac 0
vwe we_drive 0 dc 0
rwe we_drive we 1k
iwe 0 we dc 0 ac 0
va0 a0_drive 0 dc 0
ra0 a0_drive a0 1k
ia0 0 a0 dc 0 ac 0
va1 a1_drive 0 dc 0
ra1 a1_drive a1 1k
ia1 0 a1 dc 0 ac 0
va2 a2_drive 0 dc 0
ra2 a2_drive a2 1k
ia2 0 a2 dc 0 ac 0
va3 a3_drive 0 dc 0
ra3 a3_drive a3 1k
ia3 0 a3 dc 0 ac 0
vdin0 din0_drive 0 dc 0
rdin0 din0_drive din0 1k
idin0 0 din0 dc 0 ac 0
vdin1 din1_drive 0 dc 0
rdin1 din1_drive din1 1k
idin1 0 din1 dc 0 ac 0
vdin2 din2_drive 0 dc 0
rdin2 din2_drive din2 1k
idin2 0 din2 dc 0 ac 0
vdin3 din3_drive 0 dc 0
rdin3 din3_drive din3 1k
idin3 0 din3 dc 0 ac 0
vdin4 din4_drive 0 dc 0
rdin4 din4_drive din4 1k
idin4 0 din4 dc 0 ac 0
vdin5 din5_drive 0 dc 0
rdin5 din5_drive din5 1k
idin5 0 din5 dc 0 ac 0
vdin6 din6_drive 0 dc 0
rdin6 din6_drive din6 1k
idin6 0 din6 dc 0 ac 0
vdin7 din7_drive 0 dc 0
rdin7 din7_drive din7 1k
idin7 0 din7 dc 0 ac 0

xmacro clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss mekta
cload0 dout0 0 10f
cload1 dout1 0 10f
cload2 dout2 0 10f
cload3 dout3 0 10f
cload4 dout4 0 10f
cload5 dout5 0 10f
cload6 dout6 0 10f
cload7 dout7 0 10f

.control
alter vce dc = 0
alter @ice[acmag] = 1
ac lin 1 1e+08 1e+08
let c_ce_low = imag(1 / v(ce)) / (2 * pi * 1e+08)
print c_ce_low
alter @ice[acmag] = 0
alter vce dc = 0
alter vce dc = 1.8
alter @ice[acmag] = 1
ac lin 1 1e+08 1e+08
let c_ce_high = imag(1 / v(ce)) / (2 * pi * 1e+08)
print c_ce_high
alter @ice[acmag] = 0
alter vce dc = 0
alter vwe dc = 0
alter @iwe[acmag] = 1
ac lin 1 1e+08 1e+08
let c_we_low = imag(1 / v(we)) / (2 * pi * 1e+08)
print c_we_low
alter @iwe[acmag] = 0
alter vwe dc = 0
alter vwe dc = 1.8
alter @iwe[acmag] = 1
ac lin 1 1e+08 1e+08
let c_we_high = imag(1 / v(we)) / (2 * pi * 1e+08)
print c_we_high
alter @iwe[acmag] = 0
alter vwe dc = 0
alter va0 dc = 0
alter @ia0[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a0_low = imag(1 / v(a0)) / (2 * pi * 1e+08)
print c_a0_low
alter @ia0[acmag] = 0
alter va0 dc = 0
alter va0 dc = 1.8
alter @ia0[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a0_high = imag(1 / v(a0)) / (2 * pi * 1e+08)
print c_a0_high
alter @ia0[acmag] = 0
alter va0 dc = 0
alter va1 dc = 0
alter @ia1[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a1_low = imag(1 / v(a1)) / (2 * pi * 1e+08)
print c_a1_low
alter @ia1[acmag] = 0
alter va1 dc = 0
alter va1 dc = 1.8
alter @ia1[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a1_high = imag(1 / v(a1)) / (2 * pi * 1e+08)
print c_a1_high
alter @ia1[acmag] = 0
alter va1 dc = 0
alter va2 dc = 0
alter @ia2[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a2_low = imag(1 / v(a2)) / (2 * pi * 1e+08)
print c_a2_low
alter @ia2[acmag] = 0
alter va2 dc = 0
alter va2 dc = 1.8
alter @ia2[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a2_high = imag(1 / v(a2)) / (2 * pi * 1e+08)
print c_a2_high
alter @ia2[acmag] = 0
alter va2 dc = 0
alter va3 dc = 0
alter @ia3[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a3_low = imag(1 / v(a3)) / (2 * pi * 1e+08)
print c_a3_low
alter @ia3[acmag] = 0
alter va3 dc = 0
alter va3 dc = 1.8
alter @ia3[acmag] = 1
ac lin 1 1e+08 1e+08
let c_a3_high = imag(1 / v(a3)) / (2 * pi * 1e+08)
print c_a3_high
alter @ia3[acmag] = 0
alter va3 dc = 0
alter vdin0 dc = 0
alter @idin0[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din0_low = imag(1 / v(din0)) / (2 * pi * 1e+08)
print c_din0_low
alter @idin0[acmag] = 0
alter vdin0 dc = 0
alter vdin0 dc = 1.8
alter @idin0[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din0_high = imag(1 / v(din0)) / (2 * pi * 1e+08)
print c_din0_high
alter @idin0[acmag] = 0
alter vdin0 dc = 0
alter vdin1 dc = 0
alter @idin1[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din1_low = imag(1 / v(din1)) / (2 * pi * 1e+08)
print c_din1_low
alter @idin1[acmag] = 0
alter vdin1 dc = 0
alter vdin1 dc = 1.8
alter @idin1[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din1_high = imag(1 / v(din1)) / (2 * pi * 1e+08)
print c_din1_high
alter @idin1[acmag] = 0
alter vdin1 dc = 0
alter vdin2 dc = 0
alter @idin2[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din2_low = imag(1 / v(din2)) / (2 * pi * 1e+08)
print c_din2_low
alter @idin2[acmag] = 0
alter vdin2 dc = 0
alter vdin2 dc = 1.8
alter @idin2[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din2_high = imag(1 / v(din2)) / (2 * pi * 1e+08)
print c_din2_high
alter @idin2[acmag] = 0
alter vdin2 dc = 0
alter vdin3 dc = 0
alter @idin3[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din3_low = imag(1 / v(din3)) / (2 * pi * 1e+08)
print c_din3_low
alter @idin3[acmag] = 0
alter vdin3 dc = 0
alter vdin3 dc = 1.8
alter @idin3[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din3_high = imag(1 / v(din3)) / (2 * pi * 1e+08)
print c_din3_high
alter @idin3[acmag] = 0
alter vdin3 dc = 0
alter vdin4 dc = 0
alter @idin4[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din4_low = imag(1 / v(din4)) / (2 * pi * 1e+08)
print c_din4_low
alter @idin4[acmag] = 0
alter vdin4 dc = 0
alter vdin4 dc = 1.8
alter @idin4[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din4_high = imag(1 / v(din4)) / (2 * pi * 1e+08)
print c_din4_high
alter @idin4[acmag] = 0
alter vdin4 dc = 0
alter vdin5 dc = 0
alter @idin5[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din5_low = imag(1 / v(din5)) / (2 * pi * 1e+08)
print c_din5_low
alter @idin5[acmag] = 0
alter vdin5 dc = 0
alter vdin5 dc = 1.8
alter @idin5[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din5_high = imag(1 / v(din5)) / (2 * pi * 1e+08)
print c_din5_high
alter @idin5[acmag] = 0
alter vdin5 dc = 0
alter vdin6 dc = 0
alter @idin6[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din6_low = imag(1 / v(din6)) / (2 * pi * 1e+08)
print c_din6_low
alter @idin6[acmag] = 0
alter vdin6 dc = 0
alter vdin6 dc = 1.8
alter @idin6[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din6_high = imag(1 / v(din6)) / (2 * pi * 1e+08)
print c_din6_high
alter @idin6[acmag] = 0
alter vdin6 dc = 0
alter vdin7 dc = 0
alter @idin7[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din7_low = imag(1 / v(din7)) / (2 * pi * 1e+08)
print c_din7_low
alter @idin7[acmag] = 0
alter vdin7 dc = 0
alter vdin7 dc = 1.8
alter @idin7[acmag] = 1
ac lin 1 1e+08 1e+08
let c_din7_high = imag(1 / v(din7)) / (2 * pi * 1e+08)
print c_din7_high
alter @idin7[acmag] = 0
alter vdin7 dc = 0
.endc
.end
