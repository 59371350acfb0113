sense output stage: out rises as the latch node snb falls
.include spice/sense_output.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* the latch resolves in about 100 ps; out and outb carry the output latch's gate load
vsn sn 0 {vdd}
vsnb snb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
cout out vss 2f
coutb outb vss 2f
xstage sn snb out outb vdd vss sense_output

.control
save v(vdd) v(snb) v(out)
tran 2p 2n
let half = v(vdd)[0] / 2
meas tran fell when v(snb)=$&half fall=1
meas tran rose when v(out)=$&half rise=1
let delay_ps = (rose - fell) * 1e12
echo "delay_ps = $&delay_ps"
.endc
.end
