mekta sense amplifier and output latch, one strobe for each polarity
.include ../spice/sense_latch.spice
.include ../spice/sense_output.spice
.include ../spice/sense_amp.spice
.include ../spice/output_latch.spice

.param dv=0.2

vsupply vdd 0 {vdd}
vground vss 0 0

* bitlines at the sensed differential, bl low for the first strobe and blb low for the second
vbl bl_drive 0 pwl(0 {vdd} 1n {vdd} 1.2n {vdd - dv} 6n {vdd - dv} 6.2n {vdd} 11n {vdd} 11.2n {vdd} 16n {vdd} 16.2n {vdd})
vblb blb_drive 0 pwl(0 {vdd} 1n {vdd} 1.2n {vdd} 6n {vdd} 6.2n {vdd} 11n {vdd} 11.2n {vdd - dv} 16n {vdd - dv} 16.2n {vdd})
rbl bl_drive bl 1k
rblb blb_drive blb 1k
cbl bl 0 20f
cblb blb 0 20f

* iso, then sae, through 1 kohm with 0.2 ns edges
viso iso_drive 0 pwl(0 0 3n 0 3.2n {vdd} 8n {vdd} 8.2n 0 13n 0 13.2n {vdd} 18n {vdd} 18.2n 0)
vsae sae_drive 0 pwl(0 0 3.5n 0 3.7n {vdd} 7.5n {vdd} 7.7n 0 13.5n 0 13.7n {vdd} 17.5n {vdd} 17.7n 0)
riso iso_drive iso 1k
rsae sae_drive sae 1k

xsa bl blb iso sae out outb vdd vss sense_amp
cout out 0 1f
coutb outb 0 1f
xlatch out outb dout vdd vss output_latch
* wire and the bench's 10 fF
cdout dout 0 14f
.ic v(xlatch.q)={vdd} v(xlatch.qb)=0

.tran 2p 20n
.meas tran t_sae1 when v(sae)='vdd / 2' rise=1
.meas tran t_sae2 when v(sae)='vdd / 2' rise=1 td=10n
.meas tran t_sn1 when v(xsa.sn)='vdd / 2' fall=1
.meas tran t_snb2 when v(xsa.snb)='vdd / 2' fall=1 td=10n
.meas tran t_outb1 when v(outb)='vdd / 2' rise=1
.meas tran t_out1 when v(out)='vdd / 2' rise=1 td=10n
.meas tran t_dout_fall when v(dout)='vdd / 2' fall=1
.meas tran t_dout_rise when v(dout)='vdd / 2' rise=1 td=10n
* sense time and output latch of each polarity
.meas tran t_sense_fall param='t_outb1 - t_sae1'
.meas tran t_sense_rise param='t_out1 - t_sae2'
.meas tran t_out_fall param='t_dout_fall - t_sn1'
.meas tran t_out_rise param='t_dout_rise - t_snb2'
.meas tran t_resolve_fall param='t_sn1 - t_sae1'
.meas tran t_resolve_rise param='t_snb2 - t_sae2'
.end
