.subckt write_clock clk ce we dclk vdd vss
* a write's data is taken in a short pulse from the clock edge, so the data latches stay shut through reads
* the pulse comes from the clock pin, not clk_int, so that it closes well before the inputs move

* write
XM1 write_b ce write_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum, settled before the edge
XM2 write_n we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum
XM3 write_b ce vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM4 write_b we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM5 write write_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM6 write write_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ l 0.18 against standby leakage, twice n

* pulse end, the edge delayed by three gates, two of them long
XM7 start_b clk start_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum, light clock load
XM8 start_n write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum
XM9 start_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM10 start_b write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM11 late start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse
XM12 late start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse
XM13 open late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse
XM14 open late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pulse

* data latch clock, low from the edge until open falls
XM15 dclk clk dclk_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=2.8 $ stack of three opens eight latches
XM16 dclk_n1 write dclk_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=2.8 ps=2.8 $ stack of three
XM17 dclk_n2 open vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of three
XM18 dclk clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
XM19 dclk write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM20 dclk open vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ shuts eight latches before the data moves
.ends
