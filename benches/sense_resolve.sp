sense latch resolving a 50 mV bitline split, bitlines 50 mV below vdd as at sense enable
.include spice/sense_latch.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* bl above blb by 50 mV; each latch node carries the output stage's gate load
vbl bl 0 {vdd - 0.025}
vblb blb 0 {vdd - 0.075}
csn sn vss 1.5f
csnb snb vss 1.5f

* iso shuts the latch off the bitlines, then sae fires, as in a read
viso iso 0 pwl(0 0 1n 0 1.1n {vdd})
vsae sae 0 pwl(0 0 1.2n 0 1.3n {vdd})
xsense bl blb iso sae sn snb vdd vss sense_latch

.control
save v(vdd) v(sn) v(snb) v(sae)
tran 2p 3n
let half = v(vdd)[0] / 2
meas tran fired when v(sae)=$&half rise=1
let apart = v(sn) - v(snb)
let full = 0.9 * v(vdd)[0]
meas tran resolved when apart=$&full rise=1
let resolve_ps = (resolved - fired) * 1e12
echo "resolve_ps = $&resolve_ps"
.endc
.end
