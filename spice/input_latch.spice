.subckt input_latch d clk q vdd vss

* local inverted clock
XM1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps clk load near 2 fF
XM2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps clk load near 2 fF

* input clocked inverter, open while clk is low
XM3 ip d vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.1414 as=0.2929 pd=2.3 ps=2.6 $ l 0.18 against standby leakage, stack of two, written within the write clock pulse at ss
XM4 x clk ip vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ as xm3, l 0.15 since it conducts whenever the clock is low
XM5 x clkb in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ as xm3
XM6 in d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ as xm3

* output and keeper
XM7 q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM8 q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ l 0.18 against standby leakage, twice n, even edges into 20 fF
XM9 fp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum keeper
XM10 x clkb fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum keeper
XM11 x clk fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum clock device
XM12 fn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum keeper

.ends
