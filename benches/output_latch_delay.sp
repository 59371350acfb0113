output latch: dout follows out, then holds through the next precharge
.include spice/output_latch.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* a read of 0, the precharge, then a read of 1; dout carries the read benches' 10 fF
vout out 0 pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0)
voutb outb 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
cdout dout vss 10f
xlatch out outb dout vdd vss output_latch

.control
save v(vdd) v(out) v(dout)
tran 2p 6n
let half = v(vdd)[0] / 2
meas tran set when v(out)=$&half rise=1
meas tran followed when v(dout)=$&half rise=1
meas tran held min v(dout) from=4.2n to=6n
let delay_ps = (followed - set) * 1e12
let hold_errors = held gt half ? 0 : 1
echo "delay_ps = $&delay_ps"
echo "hold_errors = $&hold_errors"
.endc
.end
