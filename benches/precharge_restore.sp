precharge restore of a written column: bl from 0 V and blb from vdd, released by pre_b
.include spice/precharge.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* a data bitline's load at tt in the replica_load bench, 30.8 fF, less the precharge's own share
cbl bl vss 29f
cblb blb vss 29f

* the write leaves bl at 0 V; pre_b falls at 1 ns with the control's edge
vpre pre_b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.ic v(bl)=0 v(blb)={vdd}
xpre bl blb pre_b vdd precharge

.control
save v(vdd) v(bl) v(blb) v(pre_b)
tran 5p 12n uic
let half = v(vdd)[0] / 2
meas tran released when v(pre_b)=$&half fall=1
let near = v(vdd)[0] - 0.03
meas tran restored when v(bl)=$&near rise=1
let split = abs(v(bl) - v(blb))
meas tran equal when split=0.003 fall=1
let restore_ns = (restored - released) * 1e9
let split_ns = (equal - released) * 1e9
echo "restore_ns = $&restore_ns"
echo "split_ns = $&split_ns"
.endc
.end
