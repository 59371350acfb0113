one column at the design point: write 0, read 0, write 1, read 1
.include spice/precharge.spice
.include spice/write_driver.spice
.include spice/sense_latch.spice
.include spice/sense_output.spice
.include spice/sense_amp.spice
.include spice/output_latch.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

Xpre bl blb pre_b vdd precharge
Xwrite bl blb din wen vdd vss write_driver
Xsense bl blb iso sae out outb vdd vss sense_amp
Xlatch out outb dout vdd vss output_latch

* array share, route and kit capacitor, about 39 fF a bitline before the periphery
XCbl bl vss sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
XCblb blb vss sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
XCdout dout vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* stand-in cell, about 23 uA at tt while wl is high; q and qb hold the written value
XMa0 bl wl cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0441 pd=1.42 ps=1.05
XMd0 cell0 qb cell vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.89 ps=2.26
XMa1 blb wl cell1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0441 pd=1.42 ps=1.05
XMd1 cell1 q cell vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.89 ps=2.26
Vcell cell vss 0

* controls, 8 ns cycles from 2 ns: write 0, read 0, write 1, read 1
* iso is up through each write, as the control block holds it
Vpre pre_drive 0 pwl(0 0 2n 0 2.2n {vdd} 5.6n {vdd} 5.8n 0 10n 0 10.2n {vdd} 12n {vdd} 12.2n 0
+ 18n 0 18.2n {vdd} 21.6n {vdd} 21.8n 0 26n 0 26.2n {vdd} 28n {vdd} 28.2n 0)
Vwl wl_drive 0 pwl(0 0 2.3n 0 2.5n {vdd} 5.3n {vdd} 5.5n 0 10.3n 0 10.5n {vdd} 10.75n {vdd} 10.95n 0
+ 18.3n 0 18.5n {vdd} 21.3n {vdd} 21.5n 0 26.3n 0 26.5n {vdd} 26.75n {vdd} 26.95n 0)
Vwen wen_drive 0 pwl(0 0 2.3n 0 2.5n {vdd} 5.3n {vdd} 5.5n 0 18.3n 0 18.5n {vdd} 21.3n {vdd} 21.5n 0)
Viso iso_drive 0 pwl(0 0 2n 0 2.2n {vdd} 5.8n {vdd} 6n 0 10.75n 0 10.95n {vdd} 14.2n {vdd} 14.4n 0
+ 18n 0 18.2n {vdd} 21.8n {vdd} 22n 0 26.75n 0 26.95n {vdd} 30.2n {vdd} 30.4n 0)
Vsae sae_drive 0 pwl(0 0 10.95n 0 11.15n {vdd} 14n {vdd} 14.2n 0 26.95n 0 27.15n {vdd} 30n {vdd} 30.2n 0)
Vdin din_drive 0 pwl(0 0 16n 0 16.2n {vdd})
Vq q_drive 0 pwl(0 0 20n 0 20.2n {vdd})
Vqb qb_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rpre pre_drive pre_b 1k
Rwl wl_drive wl 1k
Rwen wen_drive wen 1k
Riso iso_drive iso 1k
Rsae sae_drive sae 1k
Rdin din_drive din 1k
Rq q_drive q 1k
Rqb qb_drive qb 1k

* dout starts at 1, so that the read of 0 moves it
.ic v(xlatch.qb)=0

* latch node capacitance, charge over swing: a second amplifier on its own supply, isolated, with 8.8 fC taken from sn
Vprobe probe_vdd 0 {vdd}
Xprobe probe_vdd probe_vdd probe_iso vss probe_out probe_outb probe_vdd vss sense_amp
XCprobe_out probe_out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCprobe_outb probe_outb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Vprobe_iso probe_iso_drive 0 pwl(0 0 1n 0 1.2n {vdd})
Rprobe_iso probe_iso_drive probe_iso 1k
Iprobe xprobe.sn 0 pulse(0 8u 2n 0.1n 0.1n 1n 100n)

.tran 5p 34n

* writes
.meas tran t_wen0 when v(wen)='vdd/2' rise=1
.meas tran t_bl_low when v(bl)=0.1 fall=1
.meas tran write0_ns param='(t_bl_low-t_wen0)*1e9'
.meas tran t_wen1 when v(wen)='vdd/2' rise=2
.meas tran t_blb_low when v(blb)=0.1 fall=1 from=18n
.meas tran write1_ns param='(t_blb_low-t_wen1)*1e9'
.meas tran t_pre0 when v(pre_b)='vdd/2' fall=1
.meas tran t_bl_top when v(bl)='vdd-0.01' rise=1 from=5.5n
.meas tran restore_ns param='(t_bl_top-t_pre0)*1e9'

* read of 0
.meas tran t_sae0 when v(sae)='vdd/2' rise=1
.meas tran t_outb when v(outb)='vdd/2' rise=1
.meas tran t_dout0 when v(dout)='vdd/2' fall=1
.meas tran v_bl0 find v(bl) when v(sae)='vdd/2' rise=1
.meas tran v_blb0 find v(blb) when v(sae)='vdd/2' rise=1
.meas tran sense0_ns param='(t_outb-t_sae0)*1e9'
.meas tran latch0_ns param='(t_dout0-t_outb)*1e9'
.meas tran dv0_mv param='(v_blb0-v_bl0)*1e3'

* bitline capacitance from the cell current and the slope of bl
.meas tran i_cell find i(vcell) at=10.65n
.meas tran v_bl_a find v(bl) at=10.6n
.meas tran v_bl_b find v(bl) at=10.7n
.meas tran cell_ua param='i_cell*1e6'
.meas tran cbl_ff param='i_cell*0.1n/(v_bl_a-v_bl_b)*1e15'

* read of 1
.meas tran t_sae1 when v(sae)='vdd/2' rise=2
.meas tran t_out when v(out)='vdd/2' rise=1
.meas tran t_dout1 when v(dout)='vdd/2' rise=1 from=26n
.meas tran v_bl1 find v(bl) when v(sae)='vdd/2' rise=2
.meas tran v_blb1 find v(blb) when v(sae)='vdd/2' rise=2
.meas tran sense1_ns param='(t_out-t_sae1)*1e9'
.meas tran latch1_ns param='(t_dout1-t_out)*1e9'
.meas tran dv1_mv param='(v_bl1-v_blb1)*1e3'

* energy of the read of 1, restore of the bitline included
.meas tran q_read1 integ i(vdd) from=26n to=34n
.meas tran read_energy_fj param='-q_read1*vdd*1e15'

* dout after every cycle: 1 (preset), 0, 0, 1
.meas tran dout_write0 find v(dout) at=9.9n
.meas tran dout_read0 find v(dout) at=17.9n
.meas tran dout_write1 find v(dout) at=25.9n
.meas tran dout_read1 find v(dout) at=33.9n
.meas tran dout_errors param='(dout_write0 < vdd/2 ? 1 : 0) + (dout_read0 > vdd/2 ? 1 : 0) + (dout_write1 > vdd/2 ? 1 : 0) + (dout_read1 < vdd/2 ? 1 : 0)'

* latch node
.meas tran v_sn_a find v(xprobe.sn) at=1.9n
.meas tran v_sn_b find v(xprobe.sn) at=3.4n
.meas tran latch_swing_v param='v_sn_a-v_sn_b'
.meas tran latch_node_ff param='8u*1.1n/(v_sn_a-v_sn_b)*1e15'
.end
