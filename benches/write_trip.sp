* write trip voltage and at-speed write of 100 bitcells

.include ../spice/bitcell_half.spice
.include ../spice/bitcell.spice

vdd vdd 0 {vdd}

* set q high, ramp bl down slowly, ramp blb down slowly, then write q low at speed, set it low with a
* long pulse, so that the second write starts from the same state whether the first worked or not, and
* write it high at speed
vwl wl_drive 0 pwl(0 0 1n 0 1.2n {vdd} 112n {vdd} 112.2n 0
+ 116n 0 116.2n {vdd} 118.5n {vdd} 118.7n 0 122n 0 122.2n {vdd} 127n {vdd} 127.2n 0
+ 129n 0 129.2n {vdd} 131.5n {vdd} 131.7n 0)
vbl bl_drive 0 pwl(0 {vdd} 6n {vdd} 56n 0 57n 0 57.2n {vdd}
+ 116n {vdd} 116.2n 0 119.5n 0 119.7n {vdd} 122n {vdd} 122.2n 0 127.5n 0 127.7n {vdd})
vblb blb_drive 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 4n 0 4.2n {vdd} 60n {vdd} 110n 0 111n 0 111.2n {vdd}
+ 129n {vdd} 129.2n 0 132.5n 0 132.7n {vdd})

* each cell has its own drive resistors and a bitline load as in the array
.subckt trip_cell bl_drive blb_drive wl_drive vdd
rbl bl_drive bl 1k
rblb blb_drive blb 1k
rwl wl_drive wl 1k
cbl bl 0 65f
cblb blb 0 65f
xcell bl blb wl vdd 0 bitcell
.ends

.subckt trip_row bl_drive blb_drive wl_drive vdd
x0 bl_drive blb_drive wl_drive vdd trip_cell
x1 bl_drive blb_drive wl_drive vdd trip_cell
x2 bl_drive blb_drive wl_drive vdd trip_cell
x3 bl_drive blb_drive wl_drive vdd trip_cell
x4 bl_drive blb_drive wl_drive vdd trip_cell
x5 bl_drive blb_drive wl_drive vdd trip_cell
x6 bl_drive blb_drive wl_drive vdd trip_cell
x7 bl_drive blb_drive wl_drive vdd trip_cell
x8 bl_drive blb_drive wl_drive vdd trip_cell
x9 bl_drive blb_drive wl_drive vdd trip_cell
.ends

x0 bl_drive blb_drive wl_drive vdd trip_row
x1 bl_drive blb_drive wl_drive vdd trip_row
x2 bl_drive blb_drive wl_drive vdd trip_row
x3 bl_drive blb_drive wl_drive vdd trip_row
x4 bl_drive blb_drive wl_drive vdd trip_row
x5 bl_drive blb_drive wl_drive vdd trip_row
x6 bl_drive blb_drive wl_drive vdd trip_row
x7 bl_drive blb_drive wl_drive vdd trip_row
x8 bl_drive blb_drive wl_drive vdd trip_row
x9 bl_drive blb_drive wl_drive vdd trip_row

.control
set wr_singlescale
set wr_vecnames
set nodes = ( )
foreach row 0 1 2 3 4 5 6 7 8 9
  foreach column 0 1 2 3 4 5 6 7 8 9
    set cell = x{$row}.x{$column}
    set nodes = ( $nodes v({$cell}.bl) v({$cell}.blb) v({$cell}.xcell.q) v({$cell}.xcell.qb) )
  end
end
save $nodes
tran 0.1n 136n
wrdata write_trip.dat $nodes
.endc

.end
