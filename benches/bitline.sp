array bitline capacitance, precharged and idle
* every bitline and rbl sit at vdd, every wordline and rwl at vss; each line in turn gets 1 V of ac

vsupply vdd 0 {vdd}
vground vss 0 0
vbl0 bl0 0 {vdd} ac 0
vbl1 bl1 0 {vdd} ac 0
vbl2 bl2 0 {vdd} ac 0
vbl3 bl3 0 {vdd} ac 0
vbl4 bl4 0 {vdd} ac 0
vbl5 bl5 0 {vdd} ac 0
vbl6 bl6 0 {vdd} ac 0
vbl7 bl7 0 {vdd} ac 0
vblb0 blb0 0 {vdd} ac 0
vblb1 blb1 0 {vdd} ac 0
vblb2 blb2 0 {vdd} ac 0
vblb3 blb3 0 {vdd} ac 0
vblb4 blb4 0 {vdd} ac 0
vblb5 blb5 0 {vdd} ac 0
vblb6 blb6 0 {vdd} ac 0
vblb7 blb7 0 {vdd} ac 0
vrbl rbl 0 {vdd} ac 0

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rbl vdd vss array

* c = -im(i) / omega at 100 mhz; the mean of the 16 data bitlines is the reference for rbl
.control
set total = 0
foreach line bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
  alter v$line acmag = 1
  ac lin 1 1e8 1e8
  let c_bitline_ff = -imag(i(v$line)) / (2 * pi * 1e8) * 1e15
  print c_bitline_ff
  let sum = $total + c_bitline_ff
  set total = "$&sum"
  alter v$line acmag = 0
end
alter @vrbl[acmag] = 1
ac lin 1 1e8 1e8
let c_rbl_ff = -imag(i(vrbl)) / (2 * pi * 1e8) * 1e15
let c_mean_ff = $total / 16
let rbl_mismatch_pct = 100 * (c_rbl_ff / c_mean_ff - 1)
print c_rbl_ff c_mean_ff rbl_mismatch_pct
.endc
.end
