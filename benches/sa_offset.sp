sense amplifier input offset, a strobed differential ramp and a search from rest
.include spice/precharge.spice
.include spice/sense_latch.spice
.include spice/sense_output.spice
.include spice/sense_amp.spice
.include spice/output_latch.spice

.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

Xpre bl blb pre_b vdd precharge
Xsa bl blb iso sae out outb vdd vss sense_amp
Xlatch out outb dout vdd vss output_latch

* a data bitline's array share (17.5 fF), route (4 fF) and idle write driver (0.64 fF at tt):
* 22.2 fF, 2 fF/um2 over (w + 0.15 um)^2 in the kit's model
XCbl bl vss sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
XCblb blb vss sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18
XCdout dout vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* bitlines 50 mV below vdd, differential ramped from -100 to +100 mV over 101 strobes
Vbl bl_drive 0 pwl(0 {vdd-0.05-0.05} 303n {vdd-0.05+0.05})
Vblb blb_drive 0 pwl(0 {vdd-0.05+0.05} 303n {vdd-0.05-0.05})
Rbl bl_drive bl 1k
Rblb blb_drive blb 1k

* strobe every 3 ns: precharge, release, iso, sae held 1 ns for slow decisions near balance
Vpre pre_drive 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 2n 3n)
Viso iso_drive 0 pulse(0 {vdd} 1.1n 0.2n 0.2n 1.4n 3n)
Vsae sae_drive 0 pulse(0 {vdd} 1.3n 0.2n 0.2n 1n 3n)
Rpre pre_drive pre_b 1k
Riso iso_drive iso 1k
Rsae sae_drive sae 1k

.save v(bl) v(blb) v(iso) v(sae) v(dout) v(out) v(outb)
.control
* 30 ps steps: each strobe decides as at 10 ps, in under half the time
tran 30p 303n
linearize
set wr_singlescale
set wr_vecnames
wrdata strobes.dat v(bl) v(blb) v(iso) v(sae) v(dout)

* from rest: one strobe from the operating point at a fixed differential, first at the ramp's bounds,
* then bisected between them to 0.39 mV. every trial is written for the post script to judge.
* iso and sae stay up to the end of each trial, and the decision is read from out and outb there:
* within a fraction of a millivolt of the switching point the latch can take more than the ramp's
* 1 ns of sae to resolve at ss and sf, and while it does the output latch can sit between its states.
alter @viso[pulse] = [ 0 $&supply 1.1n 0.2n 0.2n 10n 20n ]
alter @vsae[pulse] = [ 0 $&supply 1.3n 0.2n 0.2n 10n 20n ]
echo differential out outb > rest.dat
set low = -0.1
set high = 0.1
foreach differential $low $high
  let level = supply - 0.05 + $differential / 2
  let level_b = supply - 0.05 - $differential / 2
  alter @vbl[pwl] = [ 0 $&level 1u $&level ]
  alter @vblb[pwl] = [ 0 $&level_b 1u $&level_b ]
  tran 10p 5n
  let last = length(v(out)) - 1
  let out_end = v(out)[last]
  let outb_end = v(outb)[last]
  echo $differential $&out_end $&outb_end >> rest.dat
end
repeat 9
  let middle = ($low + $high) / 2
  set differential = $&middle
  let level = supply - 0.05 + $differential / 2
  let level_b = supply - 0.05 - $differential / 2
  alter @vbl[pwl] = [ 0 $&level 1u $&level ]
  alter @vblb[pwl] = [ 0 $&level_b 1u $&level_b ]
  tran 10p 5n
  let last = length(v(out)) - 1
  let out_end = v(out)[last]
  let outb_end = v(outb)[last]
  echo $differential $&out_end $&outb_end >> rest.dat
  if out_end > outb_end
    set high = $differential
  else
    set low = $differential
  end
end
.endc
.end
