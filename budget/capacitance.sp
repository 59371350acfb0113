mekta node capacitances in the precharge state
* the bitlines and rbl are measured with the precharge off, by benches/replica_load.sp
* klu halves the run, since each of the ten ac analyses solves the whole macro's operating point again,
* though the run then holds about 2.7 GB; each analysis's plot holds the whole macro's vectors, so it is
* destroyed once its figure is printed
.options klu
* the drawn array as extracted (make extract); ngspice keeps the first definition of a subcircuit
.include ../build/extracted/array.spice
.include ../spice/mekta.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 0
xmacro clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss mekta
cload0 dout0 0 10f
cload1 dout1 0 10f
cload2 dout2 0 10f
cload3 dout3 0 10f
cload4 dout4 0 10f
cload5 dout5 0 10f
cload6 dout6 0 10f
cload7 dout7 0 10f

* test currents, one switched on at a time

iwl 0 xmacro.wl0 dc 0 ac 0
irwl 0 xmacro.rwl dc 0 ac 0
ipre_b 0 xmacro.pre_b dc 0 ac 0
iiso 0 xmacro.iso dc 0 ac 0
isae 0 xmacro.sae dc 0 ac 0
iwen 0 xmacro.wen dc 0 ac 0
iclk_int 0 xmacro.clk_int dc 0 ac 0
iwl_en 0 xmacro.wl_en dc 0 ac 0
idout 0 dout0 dc 0 ac 0
isense 0 xmacro.xsa0.sn dc 0 ac 0

* c = im(y) / omega, at 100 mhz where every device resistance is small beside 1 / (omega c)
.control
alter @iwl[acmag] = 1
ac lin 1 1e8 1e8
let c_wl = imag(1 / v(xmacro.wl0)) / (2 * pi * 1e8)
print c_wl
destroy all
alter @iwl[acmag] = 0
alter @irwl[acmag] = 1
ac lin 1 1e8 1e8
let c_rwl = imag(1 / v(xmacro.rwl)) / (2 * pi * 1e8)
print c_rwl
destroy all
alter @irwl[acmag] = 0
alter @ipre_b[acmag] = 1
ac lin 1 1e8 1e8
let c_pre_b = imag(1 / v(xmacro.pre_b)) / (2 * pi * 1e8)
print c_pre_b
destroy all
alter @ipre_b[acmag] = 0
alter @iiso[acmag] = 1
ac lin 1 1e8 1e8
let c_iso = imag(1 / v(xmacro.iso)) / (2 * pi * 1e8)
print c_iso
destroy all
alter @iiso[acmag] = 0
alter @isae[acmag] = 1
ac lin 1 1e8 1e8
let c_sae = imag(1 / v(xmacro.sae)) / (2 * pi * 1e8)
print c_sae
destroy all
alter @isae[acmag] = 0
alter @iwen[acmag] = 1
ac lin 1 1e8 1e8
let c_wen = imag(1 / v(xmacro.wen)) / (2 * pi * 1e8)
print c_wen
destroy all
alter @iwen[acmag] = 0
alter @iclk_int[acmag] = 1
ac lin 1 1e8 1e8
let c_clk_int = imag(1 / v(xmacro.clk_int)) / (2 * pi * 1e8)
print c_clk_int
destroy all
alter @iclk_int[acmag] = 0
alter @iwl_en[acmag] = 1
ac lin 1 1e8 1e8
let c_wl_en = imag(1 / v(xmacro.wl_en)) / (2 * pi * 1e8)
print c_wl_en
destroy all
alter @iwl_en[acmag] = 0
alter @idout[acmag] = 1
ac lin 1 1e8 1e8
let c_dout = imag(1 / v(dout0)) / (2 * pi * 1e8)
print c_dout
destroy all
alter @idout[acmag] = 0
alter @isense[acmag] = 1
ac lin 1 1e8 1e8
let c_sense = imag(1 / v(xmacro.xsa0.sn)) / (2 * pi * 1e8)
print c_sense
destroy all
alter @isense[acmag] = 0
.endc
.end
