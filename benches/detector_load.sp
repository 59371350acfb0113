detector dummy's load on a precharged bitline, against the detector's own devices
.include spice/detector_dummy.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* the control's detector inverter, as drawn into control.spice (xm73, xm74), output loaded by its next gate
vbl bl 0 {vdd} ac 0
vref ref 0 {vdd} ac 0
xdummy bl vdd vss detector_dummy
xm73 trip ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm74 trip ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
ctrip trip vss 3f

* c = -im(i) / omega at 100 mhz, each line in turn
.control
alter vbl acmag = 1
ac lin 1 1e8 1e8
let c_dummy_ff = -imag(i(vbl)) / (2 * pi * 1e8) * 1e15
print c_dummy_ff
set dummy = "$&c_dummy_ff"
alter vbl acmag = 0
alter vref acmag = 1
ac lin 1 1e8 1e8
let c_detector_ff = -imag(i(vref)) / (2 * pi * 1e8) * 1e15
let load_error_pct = 100 * ($dummy / c_detector_ff - 1)
print c_detector_ff load_error_pct
.endc
.end
