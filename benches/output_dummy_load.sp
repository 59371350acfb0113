sense output dummy's load on the replica latch node, against the data column's output stage
.include spice/sense_output.spice
.include spice/sense_output_dummy.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* latch nodes at vdd, as while rbl ramps; the data stage's outputs carry the output latch's gate load
vsn sn 0 {vdd} ac 0
vref ref 0 {vdd} ac 0
vhold hold 0 {vdd}
xdummy sn hold vdd vss sense_output_dummy
xstage ref hold out outb vdd vss sense_output
cout out vss 2f
coutb outb vss 2f

* c = -im(i) / omega at 100 mhz, each node in turn
.control
alter vsn acmag = 1
ac lin 1 1e8 1e8
let c_dummy_ff = -imag(i(vsn)) / (2 * pi * 1e8) * 1e15
print c_dummy_ff
set dummy = "$&c_dummy_ff"
alter vsn acmag = 0
alter vref acmag = 1
ac lin 1 1e8 1e8
let c_stage_ff = -imag(i(vref)) / (2 * pi * 1e8) * 1e15
let load_error_pct = 100 * ($dummy / c_stage_ff - 1)
print c_stage_ff load_error_pct
.endc
.end
