mekta read of one mismatched data cell onto a data column, one column a cell
* make yield puts the control waveforms of a nominal read and the columns below their headings
.include ../spice/bitcell_half.spice
.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/write_driver.spice
.include ../spice/sense_latch.spice
.include ../spice/sense_output.spice
.include ../spice/sense_amp.spice
.include ../spice/detector_dummy.spice

* c_share is the extracted array's bitline less the read cell's own share; the bitline's run through the
* periphery is in the leaves' extractions
.param c_share=17f
* klu about halves the run of many independent columns
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0

* the column periphery of spice/mekta.spice
* each line has its own 100 ohm from the replayed waveform, so a column sees it within a picosecond
.subckt data_column pre_drive wl_drive iso_drive sae_drive vdd vss
rpre pre_drive pre_b 100
rwl wl_drive wl 100
riso iso_drive iso 100
rsae sae_drive sae 100
xcell bl blb wl vdd vss bitcell
cshare_bl bl vss {c_share}
cshare_blb blb vss {c_share}
xpre bl blb pre_b vdd precharge
xwd bl blb vss vss vdd vss write_driver
xsa bl blb iso sae out outb vdd vss sense_amp
xdet_bl bl vdd vss detector_dummy
xdet_blb blb vdd vss detector_dummy
.ends

* control waveforms

* columns

.end
