mekta replica bitline trip, one mismatched replica column and detector an instance
* make yield puts the replica cells, the detector, the control waveforms and the columns below their headings
.include ../spice/bitcell_half.spice
.include ../spice/replica_cell.spice
.include ../spice/precharge.spice
.include ../spice/write_driver.spice
.include ../spice/sense_latch.spice
.include ../spice/sense_output_dummy.spice

* c_share is the extracted array's rbl less the replica cells on rwl, c_route rbl's route to the detector
.param c_share=15f c_route=4f
* klu about halves the run of many independent columns
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0

.subckt replica_column pre_drive rwl_drive vdd vss
rpre pre_drive pre_b 100
rrwl rwl_drive rwl 100
cshare rbl vss {c_share}
croute rbl vss {c_route}
* periphery, held inactive as in the macro
xpre rbl vdd pre_b vdd precharge
xwd rbl vdd vss vss vdd vss write_driver
xsa rbl vdd vss vss sn snb vdd vss sense_latch
xso sn snb vdd vss sense_output_dummy
* replica cells on rwl
* detector
.ends

* control waveforms

* columns

.end
