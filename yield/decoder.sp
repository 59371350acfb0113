mekta wordline and replica wordline edges from wl_en, one mismatched decoder an instance
* make yield puts the cells on the lines, the wl_en waveform of a nominal read and the decoders below their
* headings
.include ../spice/decoder.spice
.include ../spice/bitcell_half.spice
.include ../spice/bitcell.spice
.include ../spice/replica_cell.spice

* c_wl is the extracted array's wiring on wl0, c_rwl that on rwl with its route from the decoder
.param c_wl=17f c_rwl=7f
* klu about halves the run of many independent decoders
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0

* address 0, so wl0 opens; the other wordlines stay low and carry no load
.subckt decoder_rows wl_en_drive vdd vss
rwl_en wl_en_drive wl_en 100
xdecoder vss vss vss vss wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss decoder
cwl0 wl0 vss {c_wl}
crwl rwl vss {c_rwl}
* cells on the lines, bitlines precharged
.ends

* control waveforms

* decoders

.end
