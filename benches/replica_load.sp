mekta replica bitline load against the data bitlines, whole macro
* klu: seventeen ac analyses each solve the whole macro's operating point again
.options klu
.include ../spice/mekta.spice

* every_line = 0 measures only the middle column's pair and rbl, all that the budget and the model take
.param every_line=1
.csparam every_line={every_line}

vsupply vdd 0 {vdd}
vground vss 0 0

* inputs low through 1 kohm: clock low, macro deselected
vlow low 0 0
rclk low clk 1k
rce low ce 1k
rwe low we 1k
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
rdin0 low din0 1k
rdin1 low din1 1k
rdin2 low din2 1k
rdin3 low din3 1k
rdin4 low din4 1k
rdin5 low din5 1k
rdin6 low din6 1k
rdin7 low din7 1k

xmacro clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss mekta

cload0 dout0 0 10f
cload1 dout1 0 10f
cload2 dout2 0 10f
cload3 dout3 0 10f
cload4 dout4 0 10f
cload5 dout5 0 10f
cload6 dout6 0 10f
cload7 dout7 0 10f

* precharge held off
* With the clock low the control's driver holds pre_b low, and no idle state has pre_b high with every
* wordline off, so this source overrides the driver for the small-signal analysis. pre_b is one net on all
* nine precharge units, and at 100 MHz it is an ac ground under its driver in a read as under this source,
* so the data bitlines and rbl see the same gate and overlap load from it.
vpre xmacro.pre_b 0 {vdd}

* every line at vdd as a read starts; each in turn gets 1 V of ac, the others stay ac grounds
vbl0 xmacro.bl0 0 {vdd} ac 0
vbl1 xmacro.bl1 0 {vdd} ac 0
vbl2 xmacro.bl2 0 {vdd} ac 0
vbl3 xmacro.bl3 0 {vdd} ac 0
vbl4 xmacro.bl4 0 {vdd} ac 0
vbl5 xmacro.bl5 0 {vdd} ac 0
vbl6 xmacro.bl6 0 {vdd} ac 0
vbl7 xmacro.bl7 0 {vdd} ac 0
vblb0 xmacro.blb0 0 {vdd} ac 0
vblb1 xmacro.blb1 0 {vdd} ac 0
vblb2 xmacro.blb2 0 {vdd} ac 0
vblb3 xmacro.blb3 0 {vdd} ac 0
vblb4 xmacro.blb4 0 {vdd} ac 0
vblb5 xmacro.blb5 0 {vdd} ac 0
vblb6 xmacro.blb6 0 {vdd} ac 0
vblb7 xmacro.blb7 0 {vdd} ac 0
vrbl xmacro.rbl 0 {vdd} ac 0

* c = -im(i) / omega at 100 mhz
* a let that fails keeps the vector's old value, so each level is unset once printed, and a net that
* the macro lacks prints no number
* each analysis's plot is destroyed once read, since every plot holds the whole macro's vectors (about
* 100 MB) and seventeen of them doubled the run's memory
.control
op
let level = v(vdd)
echo state vdd $&level
unlet level
foreach net pre_b iso sae wen wl_en rwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let level = v(xmacro.$net)
  echo state $net $&level
  unlet level
end
destroy all
if every_line > 0
  set lines = ( bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 rbl )
else
  set lines = ( bl3 blb3 rbl )
end
foreach line $lines
  alter v$line acmag = 1
  ac lin 1 1e8 1e8
  let c_ff = -imag(i(v$line)) / (2 * pi * 1e8) * 1e15
  echo capacitance $line $&c_ff
  alter v$line acmag = 0
  destroy all
end
.endc
.end
