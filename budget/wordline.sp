mekta wordline and replica wordline charge over a full swing
* the drawn array as extracted (make extract); ngspice keeps the first definition of a subcircuit
.include ../build/extracted/array.spice
.include ../spice/bitcell_half.spice
.include ../spice/bitcell.spice
.include ../spice/replica_cell.spice
.include ../spice/array.spice

* the wordline runs from the drawn decoder across the drawn array; rwl's route from the decoder is not drawn
.param c_wire_rwl=4f

vsupply vdd 0 {vdd}
vground vss 0 0
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl vdd vdd vss array

* each line swings rail to rail on its own, with the bitlines held at vdd
vwl wl0 0 pwl(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0)
vrwl rwl 0 pwl(0 0 5n 0 5.2n {vdd} 7n {vdd} 7.2n 0)
cwire_rwl rwl 0 {c_wire_rwl}

.tran 20p 8n
.meas tran q_wl integ i(vwl) from=0.5n to=2.5n
.meas tran q_rwl integ i(vrwl) from=4.5n to=6.5n
.meas tran c_wl param='-q_wl / vdd'
.meas tran c_rwl param='-q_rwl / vdd'
.end
