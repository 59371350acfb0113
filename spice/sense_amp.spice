.subckt sense_amp bl blb iso sae out outb vdd vss
xlatch bl blb iso sae sn snb vdd vss sense_latch
xout sn snb out outb vdd vss sense_output
.ends
