mekta control: input latches, decoder and control with a stand-in replica bitline

.include spice/input_latch.spice
.include spice/decoder.spice
.include spice/control.spice

* supplies, the stand-in replica on its own
vsupply vdd 0 {vdd}
vreplica vdd_replica 0 {vdd}

* clock at 50 MHz, first edge at 10 ns after a clearing low phase
vclk clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_source clk 1k

* inputs change 1 ns after each edge
* cycles: read 5, write 10, write 3, read 12, ce low at 15
vce ce_source 0 pwl(0 {vdd} 71n {vdd} 71.2n 0)
vwe we_source 0 pwl(0 0 11n 0 11.2n {vdd} 51n {vdd} 51.2n 0 71n 0 71.2n {vdd})
va0 a0_source 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 31n 0 31.2n {vdd} 51n {vdd} 51.2n 0 71n 0 71.2n {vdd})
va1 a1_source 0 pwl(0 0 11n 0 11.2n {vdd} 51n {vdd} 51.2n 0 71n 0 71.2n {vdd})
va2 a2_source 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 51n 0 51.2n {vdd})
va3 a3_source 0 pwl(0 0 11n 0 11.2n {vdd} 31n {vdd} 31.2n 0 51n 0 51.2n {vdd})
rce ce_source ce 1k
rwe we_source we 1k
ra0 a0_source a0 1k
ra1 a1_source a1 1k
ra2 a2_source a2 1k
ra3 a3_source a3 1k

* blocks under test
xce ce clk_int ce_q vdd 0 input_latch
xwe we clk_int we_q vdd 0 input_latch
xa0 a0 clk_int a0_q vdd 0 input_latch
xa1 a1 clk_int a1_q vdd 0 input_latch
xa2 a2 clk_int a2_q vdd 0 input_latch
xa3 a3 clk_int a3_q vdd 0 input_latch
xdec a0_q a1_q a2_q a3_q wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder
xctl clk ce_q we_q rbl clk_int pre_b wl_en wen iso sae vdd 0 control

* stand-in replica bitline: rbl's whole load in the macro (31 fF, replica_load bench at tt), precharge
* device, the six replica cells as one stack
crbl rbl 0 31f
xrpre rbl pre_b vdd_replica vdd_replica sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrax rbl rwl rmid 0 sky130_fd_pr__nfet_01v8 w=2.52 l=2 ad=0.731 as=0.353 pd=5.6 ps=5.3
xrpd rmid vdd_replica 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.7 ad=0.353 as=0.731 pd=5.3 ps=5.6

* loads of the control lines and wordlines; a wordline of the extracted array takes 51 to 56 fF over a
* full swing (budget/wordline.sp at ss and tt), and the decoder's own stub is in its extraction
cpre_b pre_b 0 70f
ciso iso 0 50f
csae sae 0 35f
cwen wen 0 50f
cclk_int clk_int 0 90f
cwl0 wl0 0 60f
cwl1 wl1 0 60f
cwl2 wl2 0 60f
cwl3 wl3 0 60f
cwl4 wl4 0 60f
cwl5 wl5 0 60f
cwl6 wl6 0 60f
cwl7 wl7 0 60f
cwl8 wl8 0 60f
cwl9 wl9 0 60f
cwl10 wl10 0 60f
cwl11 wl11 0 60f
cwl12 wl12 0 60f
cwl13 wl13 0 60f
cwl14 wl14 0 60f
cwl15 wl15 0 60f

* the stand-in stack already puts about 70 fF of gate on rwl, so only its wire is added
crwl rwl 0 20f

.control
save v(vdd) v(clk) v(clk_int) v(pre_b) v(wl_en) v(wen) v(iso) v(sae) v(rbl) v(rwl) v(xctl.trip)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ i(vsupply)
tran 10p 110n
let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10

* read of word 5
meas tran clk1 when v(clk)=$&half rise=1 from=9n to=12n
meas tran pre_b_rise1 when v(pre_b)=$&half rise=1 from=10n to=20n
meas tran wl_rise1 when v(wl5)=$&half rise=1 from=10n to=20n
meas tran rwl_rise1 when v(rwl)=$&half rise=1 from=10n to=20n
meas tran trip1 when v(xctl.trip)=$&half rise=1 from=10n to=20n
meas tran rbl_trip1 find v(rbl) at=trip1
meas tran iso_rise1 when v(iso)=$&half rise=1 from=10n to=20n
meas tran sae_rise1 when v(sae)=$&half rise=1 from=10n to=20n
meas tran pre_b_fall1 when v(pre_b)=$&half fall=1 from=10n to=29n
meas tran wl_fall1 when v(wl5)=$&half fall=1 from=10n to=20n
meas tran rbl_min1 min v(rbl) from=10n to=20n
meas tran q_read integ i(vsupply) from=9.5n to=29.5n

* writes of words 10 and 3
meas tran clk_fall2 when v(clk)=$&half fall=1 from=39n to=42n
meas tran wl_rise2 when v(wl10)=$&half rise=1 from=30n to=50n
meas tran wl_fall2 when v(wl10)=$&half fall=1 from=30n to=50n
meas tran clk_fall3 when v(clk)=$&half fall=1 from=59n to=62n
meas tran wl_rise3 when v(wl3)=$&half rise=1 from=50n to=70n
meas tran wl_fall3 when v(wl3)=$&half fall=1 from=50n to=70n
meas tran wen_rise3 when v(wen)=$&half rise=1 from=50n to=70n
meas tran wen_fall3 when v(wen)=$&half fall=1 from=50n to=70n
meas tran pre_b_fall3 when v(pre_b)=$&half fall=1 from=50n to=70n
meas tran wen_start2 when v(wen)=$&tenth rise=1 from=30n to=50n
meas tran wen_fall2 when v(wen)=$&half fall=1 from=30n to=50n
meas tran wen_start3 when v(wen)=$&tenth rise=1 from=50n to=70n
meas tran iso_write2 min v(iso) from=$&wen_start2 to=$&wen_fall2
meas tran iso_write3 min v(iso) from=$&wen_start3 to=$&wen_fall3
meas tran sae_peak max v(sae) from=30n to=70n

* read of word 12 right after a write
meas tran clk4 when v(clk)=$&half rise=1 from=69n to=72n
meas tran wl_rise4 when v(wl12)=$&half rise=1 from=70n to=80n
meas tran trip4 when v(xctl.trip)=$&half rise=1 from=70n to=80n
meas tran sae_rise4 when v(sae)=$&half rise=1 from=70n to=80n

* cycle with ce low
meas tran pre_b_idle max v(pre_b) from=90n to=110n
meas tran wl_idle max v(wl15) from=90n to=110n
meas tran rwl_idle max v(rwl) from=90n to=110n
meas tran sae_idle max v(sae) from=90n to=110n
meas tran iso_idle max v(iso) from=90n to=110n
meas tran wen_idle max v(wen) from=90n to=110n

* wordlines never selected
let unselected_peak_v = 0
foreach row 0 1 2 4 6 7 8 9 11 13 14
  meas tran peak max v(wl$row) from=0 to=110n
  let unselected_peak_v = unselected_peak_v lt peak ? peak : unselected_peak_v
end

let clk_to_wl_ns = (wl_rise1 - clk1) * 1e9
let clk_to_sae_ns = (sae_rise1 - clk1) * 1e9
let t_d_ns = (sae_rise1 - trip1) * 1e9
let v_trip_v = rbl_trip1
let clk_to_wl_after_write_ns = (wl_rise4 - clk4) * 1e9
let t_d_after_write_ns = (sae_rise4 - trip4) * 1e9
let write_pulse_ns = (wl_fall2 - wl_rise2) * 1e9
let write_pulse2_ns = (wl_fall3 - wl_rise3) * 1e9
let write_end_before_clk_fall_ns = (clk_fall2 - wl_fall2) * 1e9
let wen_pulse_ns = (wen_fall3 - wen_rise3) * 1e9
let pre_b_after_wl_ns = (pre_b_fall3 - wl_fall3) * 1e9
let iso_write_low_v = iso_write2 lt iso_write3 ? iso_write2 : iso_write3
let sae_write_peak_v = sae_peak
let rbl_min_v = rbl_min1
let read_energy_pj = -q_read * v(vdd)[0] * 1e12
let idle_peak_v = pre_b_idle
let idle_peak_v = idle_peak_v lt wl_idle ? wl_idle : idle_peak_v
let idle_peak_v = idle_peak_v lt rwl_idle ? rwl_idle : idle_peak_v
let idle_peak_v = idle_peak_v lt sae_idle ? sae_idle : idle_peak_v
let idle_peak_v = idle_peak_v lt iso_idle ? iso_idle : idle_peak_v
let idle_peak_v = idle_peak_v lt wen_idle ? wen_idle : idle_peak_v

* read sequence, from the clock edge
let read_pre_b_rise_ns = (pre_b_rise1 - clk1) * 1e9
let read_rwl_rise_ns = (rwl_rise1 - clk1) * 1e9
let read_wl_rise_ns = (wl_rise1 - clk1) * 1e9
let read_trip_ns = (trip1 - clk1) * 1e9
let read_iso_rise_ns = (iso_rise1 - clk1) * 1e9
let read_sae_rise_ns = (sae_rise1 - clk1) * 1e9
let read_pre_b_fall_ns = (pre_b_fall1 - clk1) * 1e9
let read_wl_fall_ns = (wl_fall1 - clk1) * 1e9

* checks
let control_errors = 0
let control_errors = control_errors + (read_pre_b_rise_ns lt read_rwl_rise_ns ? 0 : 1)
let control_errors = control_errors + (read_pre_b_rise_ns lt read_wl_rise_ns ? 0 : 1)
let control_errors = control_errors + (read_wl_rise_ns lt read_trip_ns ? 0 : 1)
let control_errors = control_errors + (read_rwl_rise_ns lt read_trip_ns ? 0 : 1)
let control_errors = control_errors + (read_trip_ns lt read_iso_rise_ns ? 0 : 1)
let control_errors = control_errors + (read_iso_rise_ns lt read_sae_rise_ns ? 0 : 1)
let control_errors = control_errors + (read_sae_rise_ns lt read_pre_b_fall_ns ? 0 : 1)
let control_errors = control_errors + (read_wl_fall_ns lt read_pre_b_fall_ns ? 0 : 1)
let control_errors = control_errors + (write_pulse_ns gt 3 ? 0 : 1) + (write_pulse_ns lt 8 ? 0 : 1)
let control_errors = control_errors + (write_pulse2_ns gt 3 ? 0 : 1) + (write_pulse2_ns lt 8 ? 0 : 1)
let control_errors = control_errors + (write_end_before_clk_fall_ns gt 0 ? 0 : 1)
let control_errors = control_errors + (pre_b_after_wl_ns gt 0 ? 0 : 1)
let control_errors = control_errors + (iso_write_low_v gt 0.9 * v(vdd)[0] ? 0 : 1) + (sae_write_peak_v lt 0.1 ? 0 : 1)
let control_errors = control_errors + (idle_peak_v lt 0.1 ? 0 : 1) + (unselected_peak_v lt 0.1 ? 0 : 1)

echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "t_d_ns = $&t_d_ns"
echo "v_trip_v = $&v_trip_v"
echo "clk_to_wl_after_write_ns = $&clk_to_wl_after_write_ns"
echo "t_d_after_write_ns = $&t_d_after_write_ns"
echo "write_pulse_ns = $&write_pulse_ns"
echo "write_pulse2_ns = $&write_pulse2_ns"
echo "write_end_before_clk_fall_ns = $&write_end_before_clk_fall_ns"
echo "wen_pulse_ns = $&wen_pulse_ns"
echo "pre_b_after_wl_ns = $&pre_b_after_wl_ns"
echo "iso_write_low_v = $&iso_write_low_v"
echo "sae_write_peak_v = $&sae_write_peak_v"
echo "idle_peak_v = $&idle_peak_v"
echo "unselected_peak_v = $&unselected_peak_v"
echo "read_pre_b_rise_ns = $&read_pre_b_rise_ns"
echo "read_rwl_rise_ns = $&read_rwl_rise_ns"
echo "read_wl_rise_ns = $&read_wl_rise_ns"
echo "read_trip_ns = $&read_trip_ns"
echo "read_iso_rise_ns = $&read_iso_rise_ns"
echo "read_sae_rise_ns = $&read_sae_rise_ns"
echo "read_pre_b_fall_ns = $&read_pre_b_fall_ns"
echo "read_wl_fall_ns = $&read_wl_fall_ns"
echo "rbl_min_v = $&rbl_min_v"
echo "read_energy_pj = $&read_energy_pj"
echo "control_errors = $&control_errors"
.endc

.end
