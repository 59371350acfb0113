mekta replica detector trip and the delay from trip to sense enable
.include ../spice/control.spice

.param c_pre_b=70f c_iso=50f c_sae=35f c_wen=50f c_clk_int=90f c_wl_en=25f t_fall=0.5n

vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk_drive 0 pwl(0 0 5n 0 5.2n {vdd})
rclk clk_drive clk 1k
vce ce_q 0 {vdd}
vwe we_q 0 0

* replica bitline falling at the rate that the replica cells give at this corner
vrbl rbl 0 pwl(0 {vdd} 7n {vdd} {7n + t_fall} 0)

xcontrol clk ce_q we_q rbl clk_int pre_b wl_en wen iso sae vdd vss control
cpre_b pre_b 0 {c_pre_b}
ciso iso 0 {c_iso}
csae sae 0 {c_sae}
cwen wen 0 {c_wen}
cclk_int clk_int 0 {c_clk_int}
cwl_en wl_en 0 {c_wl_en}

.tran 2p 12n
.meas tran t_trip when v(xcontrol.trip)='vdd / 2' rise=1
.meas tran v_trip find v(rbl) when v(xcontrol.trip)='vdd / 2' rise=1
.meas tran t_sae when v(sae)='vdd / 2' rise=1
.meas tran t_wl_off when v(wl_en)='vdd / 2' fall=1
.meas tran t_d param='t_sae - t_trip'
.meas tran t_off param='t_wl_off - t_trip'
.end
