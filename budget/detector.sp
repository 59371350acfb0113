mekta replica detector trip, and the wordline's opening and closing against rwl and the trip
* budget.py puts one replica cell on rwl for each of the array's, below their heading
.include ../spice/control.spice
.include ../spice/decoder.spice
.include ../spice/precharge.spice
.include ../spice/bitcell_half.spice
.include ../spice/replica_cell.spice

.param c_pre_b=70f c_iso=50f c_sae=35f c_wen=50f c_clk_int=90f c_wl=60f c_rwl=25f c_rbl=30f

vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk_drive 0 pwl(0 0 5n 0 5.2n {vdd})
rclk clk_drive clk 1k
vce ce_q 0 {vdd}
vwe we_q 0 0

* replica bitline, precharged while pre_b is low, with its load and the replica cells on rwl
xpre rbl vdd pre_b vdd precharge
crbl rbl 0 {c_rbl}
* replica cells on rwl

xcontrol clk ce_q we_q rbl clk_int pre_b wl_en wen iso sae vdd vss control
cpre_b pre_b 0 {c_pre_b}
ciso iso 0 {c_iso}
csae sae 0 {c_sae}
cwen wen 0 {c_wen}
cclk_int clk_int 0 {c_clk_int}
* wl_en's route alone, since the decoder's gates are in the deck
cwl_en wl_en 0 3f

* address 0, so wl0 opens
xdecoder vss vss vss vss wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss decoder
cwl0 wl0 0 {c_wl}
crwl rwl 0 {c_rwl}

.tran 5p 14n
.meas tran t_clk when v(clk)='vdd / 2' rise=1
.meas tran t_pre_b when v(pre_b)='vdd / 2' rise=1
.meas tran t_rwl when v(rwl)='vdd / 2' rise=1
.meas tran t_trip when v(xcontrol.trip)='vdd / 2' rise=1
.meas tran t_sae_on when v(sae)='vdd / 2' rise=1
.meas tran v_trip find v(rbl) when v(xcontrol.trip)='vdd / 2' rise=1
* the access device's current is about half its full value with its wordline near 0.65 vdd
.meas tran t_rwl_on when v(rwl)='0.65 * vdd' rise=1
.meas tran t_wl_on when v(wl0)='0.65 * vdd' rise=1
.meas tran t_wl_close when v(wl0)='0.65 * vdd' fall=1
.meas tran t_w param='(t_wl_close - t_trip) - (t_wl_on - t_rwl_on)'
* read chain terms of the model
.meas tran t_pre param='t_pre_b - t_clk'
.meas tran t_wl param='t_rwl - t_pre_b'
.meas tran t_replica param='t_trip - t_rwl'
.meas tran t_sae param='t_sae_on - t_trip'
.end
