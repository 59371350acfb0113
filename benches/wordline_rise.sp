wordline driver rising into its extracted wordline, word 0 selected
.include spice/decoder.spice
.include spice/bitcell_half.spice
.include spice/bitcell.spice
.include spice/replica_cell.spice
.include spice/array.spice

.options klu

vsupply vdd 0 {vdd}
vground vss 0 0

* address 0 settled, wl_en rises as the control's edge does; bitlines held precharged
va a 0 0
vwl_en wl_en 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
xdecoder a a a a wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss decoder
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vdd vss array

.control
save v(vdd) v(wl_en) v(wl0)
* 5 ps steps and KLU: the rise moved by 0.2 ps against 2 ps steps, at a quarter of the time
tran 5p 4n
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran started when v(wl0)=$&low rise=1
meas tran reached when v(wl0)=$&high rise=1
let rise_ps = (reached - started) * 1e12
echo "rise_ps = $&rise_ps"
.endc
.end
