mekta bitline capacitance of a lone data cell and a lone replica cell, wordlines off
.include ../spice/bitcell_half.spice
.include ../spice/bitcell.spice
.include ../spice/replica_cell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vbl bl 0 {vdd} ac 0
vblb blb 0 {vdd} ac 0
vrbl rbl 0 {vdd} ac 0
xcell bl blb vss vdd vss bitcell
xreplica rbl vdd vss vdd vss replica_cell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* c = -im(i) / omega at 100 mhz, as in the array's bitline bench
.control
alter vbl acmag = 1
ac lin 1 1e8 1e8
let c_cell_bl_ff = -imag(i(vbl)) / (2 * pi * 1e8) * 1e15
print c_cell_bl_ff
alter vbl acmag = 0
alter vblb acmag = 1
ac lin 1 1e8 1e8
let c_cell_blb_ff = -imag(i(vblb)) / (2 * pi * 1e8) * 1e15
print c_cell_blb_ff
alter vblb acmag = 0
alter vrbl acmag = 1
ac lin 1 1e8 1e8
let c_replica_ff = -imag(i(vrbl)) / (2 * pi * 1e8) * 1e15
print c_replica_ff
.endc
.end
