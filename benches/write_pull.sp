write driver pulling a precharged bitline low, din = 0
.include spice/write_driver.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* a data bitline's load at tt in the replica_load bench, 30.8 fF, less the write driver's own share
cbl bl vss 30f
cblb blb vss 30f
.ic v(bl)={vdd} v(blb)={vdd}

vdin din 0 0
vwen wen 0 pwl(0 0 1n 0 1.1n {vdd})
xwd bl blb din wen vdd vss write_driver

.control
save v(vdd) v(bl) v(blb) v(wen)
tran 5p 4n uic
let half = v(vdd)[0] / 2
meas tran opened when v(wen)=$&half rise=1
let low = v(vdd)[0] / 10
meas tran pulled when v(bl)=$&low fall=1
meas tran blb_low min v(blb) from=1n to=4n
let pull_ns = (pulled - opened) * 1e9
let blb_droop_mv = (v(vdd)[0] - blb_low) * 1e3
echo "pull_ns = $&pull_ns"
echo "blb_droop_mv = $&blb_droop_mv"
.endc
.end
