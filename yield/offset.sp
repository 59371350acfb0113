mekta sense amplifier offset from rest, one mismatched amplifier an instance
* make yield puts the iso and sae waveforms of a nominal read and the amplifiers, each with its own bitline
* sources, below their headings
.include ../spice/sense_latch.spice
.include ../spice/sense_output.spice
.include ../spice/sense_amp.spice

* the extracted array's bitline and its route
.param c_bitline=21f
* klu about halves the run of many independent amplifiers
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0

.subckt offset_amplifier bl_drive blb_drive iso_drive sae_drive vdd vss
rbl bl_drive bl 1k
rblb blb_drive blb 1k
cbl bl vss {c_bitline}
cblb blb vss {c_bitline}
riso iso_drive iso 100
rsae sae_drive sae 100
xsa bl blb iso sae out outb vdd vss sense_amp
.ends

* control waveforms

* amplifiers

.end
