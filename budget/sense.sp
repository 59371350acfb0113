mekta sense latch node capacitance and transconductance
.include ../spice/sense_latch.spice
.include ../spice/sense_output.spice
.include ../spice/sense_amp.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* isolated and idle: the latch node's own capacitance
xidle vdd vdd vdd 0 out_idle outb_idle vdd vss sense_amp
cout_idle out_idle 0 2f
coutb_idle outb_idle 0 2f
inode 0 xidle.sn dc 0 ac 1

* firing, with the two nodes held at the latch's balance point; 1 V of ac across them, half a volt on
* each node, draws the pair's regenerative conductance, so gm = gm_n + gm_p less the output conductances
* comes from the source's current, whatever the devices are named in an extraction
xfire vdd vdd vdd vdd out_fire outb_fire vdd vss sense_amp
cout_fire out_fire 0 2f
coutb_fire outb_fire 0 2f
vbalance xfire.sn xfire.snb dc 0 ac 1

.control
ac lin 1 1e8 1e8
let c_node = imag(1 / v(xidle.sn)) / (2 * pi * 1e8)
let gm = 2 * real(i(vbalance))
print c_node gm
.endc
.end
