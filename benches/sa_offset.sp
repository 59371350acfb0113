sense amplifier input offset, one strobed differential ramp
.include spice/precharge.spice
.include spice/sense_latch.spice
.include spice/sense_output.spice
.include spice/sense_amp.spice
.include spice/output_latch.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

Xpre bl blb pre_b vdd precharge
Xsa bl blb iso sae out outb vdd vss sense_amp
Xlatch out outb dout vdd vss output_latch
XCbl bl vss sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
XCblb blb vss sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
XCdout dout vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* bitlines 50 mV below vdd, differential ramped from -60 to +60 mV over 81 strobes
Vbl bl_drive 0 pwl(0 {vdd-0.05-0.03} 243n {vdd-0.05+0.03})
Vblb blb_drive 0 pwl(0 {vdd-0.05+0.03} 243n {vdd-0.05-0.03})
Rbl bl_drive bl 1k
Rblb blb_drive blb 1k

* strobe every 3 ns: precharge, release, iso, sae held 1 ns for slow decisions near balance
Vpre pre_drive 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 2n 3n)
Viso iso_drive 0 pulse(0 {vdd} 1.1n 0.2n 0.2n 1.4n 3n)
Vsae sae_drive 0 pulse(0 {vdd} 1.3n 0.2n 0.2n 1n 3n)
Rpre pre_drive pre_b 1k
Riso iso_drive iso 1k
Rsae sae_drive sae 1k

.save v(bl) v(blb) v(iso) v(sae) v(dout)
.control
tran 10p 243n
linearize
set wr_singlescale
set wr_vecnames
wrdata strobes.dat v(bl) v(blb) v(iso) v(sae) v(dout)
.endc
.end
