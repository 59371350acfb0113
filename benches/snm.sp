* read static noise margin of 100 bitcells, as pairs of open-loop bitcell halves

.include ../spice/bitcell_half.spice

.csparam vdd = {vdd}

vdd vdd 0 {vdd}
vin drive 0 0
rin drive in 1k

* read condition: bitline precharged and wordline on
.subckt snm_pair in vdd
xa vdd vdd qa in vdd 0 bitcell_half
xb vdd vdd qb in vdd 0 bitcell_half
.ends

.subckt snm_row in vdd
x0 in vdd snm_pair
x1 in vdd snm_pair
x2 in vdd snm_pair
x3 in vdd snm_pair
x4 in vdd snm_pair
x5 in vdd snm_pair
x6 in vdd snm_pair
x7 in vdd snm_pair
x8 in vdd snm_pair
x9 in vdd snm_pair
.ends

x0 in vdd snm_row
x1 in vdd snm_row
x2 in vdd snm_row
x3 in vdd snm_row
x4 in vdd snm_row
x5 in vdd snm_row
x6 in vdd snm_row
x7 in vdd snm_row
x8 in vdd snm_row
x9 in vdd snm_row

.control
set wr_singlescale
set wr_vecnames
set curves = ( v(in) )
foreach row 0 1 2 3 4 5 6 7 8 9
  foreach column 0 1 2 3 4 5 6 7 8 9
    set curves = ( $curves v(x{$row}.x{$column}.qa) v(x{$row}.x{$column}.qb) )
  end
end
save $curves
dc vin 0 $&vdd 5m
wrdata snm.dat $curves
.endc

.end
