mekta write clock: the data latches' pulse on two writes, din moving 1 ns after each edge

.include spice/input_latch.spice
.include spice/write_clock.spice

vsupply vdd 0 {vdd}
vss vss 0 0

* clock at 50 MHz as the macro benches drive it, first edge at 10 ns
vclk clk_source 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
rclk clk_source clk 1k

* writes at 10 and 30 ns, a read at 50 ns; din is 1 for the first write and 0 for the second
vce ce_q 0 {vdd}
vwe we_source 0 pwl(0 {vdd} 31n {vdd} 31.2n 0)
rwe we_source we_q 1k
vdin din_source 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 31n 0 31.2n {vdd})
rdin din_source din 1k

xclock clk ce_q we_q dclk vdd vss write_clock
xl0 din dclk q0 vdd vss input_latch
xl1 din dclk q1 vdd vss input_latch
xl2 din dclk q2 vdd vss input_latch
xl3 din dclk q3 vdd vss input_latch
xl4 din dclk q4 vdd vss input_latch
xl5 din dclk q5 vdd vss input_latch
xl6 din dclk q6 vdd vss input_latch
xl7 din dclk q7 vdd vss input_latch

* route along the data latches, and the write driver's inputs on one latch
cdclk dclk vss 10f
xload q0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* q0 starts opposite to the first write's data
.ic v(q0)=0 v(xl0.x)={vdd}

.control
save v(vdd) v(clk) v(dclk) v(q0) v(din)
tran 10p 70n
let half = v(vdd)[0] / 2
meas tran edge1 when v(clk)=$&half rise=1
meas tran edge2 when v(clk)=$&half rise=2
meas tran edge3 when v(clk)=$&half rise=3
meas tran close1 when v(dclk)=$&half rise=1 from=$&edge1
meas tran close2 when v(dclk)=$&half rise=1 from=$&edge2
meas tran q_first find v(q0) at=20n
meas tran q_second find v(q0) at=40n
meas tran dclk_read min v(dclk) from=$&edge3 to=70n
let close_ns = (close1 - edge1) * 1e9
let close2_ns = (close2 - edge2) * 1e9
let close_ns = close_ns lt close2_ns ? close2_ns : close_ns
let capture_errors = (q_first gt half ? 0 : 1) + (q_second lt half ? 0 : 1) + (dclk_read gt half ? 0 : 1)
echo "close_ns = $&close_ns"
echo "capture_errors = $&capture_errors"
.endc
.end
