.subckt control clk ce_q we_q rbl clk_int pre_b wl_en wen iso sae vdd vss
* pfets that sit off in standby are drawn at l = 0.18 um and 1.2 times the width, since at 0.15 um
* they leak about eighty times more at ff, 1.95 V, 85 C

* clock buffer
XM1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clock drivers
XM2 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the clock drivers
XM3 clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ local clock, opens the access
XM4 clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.51 l=0.18 ad=0.4379 as=0.4379 pd=3.6 ps=3.6 $ local clock, opens the access
XM5 clk_int clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 30 fF of clk_int in 0.2 ns
XM6 clk_int clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 30 fF of clk_int in 0.2 ns; 1.5 times the width at l 0.18 keeps the address latches' hold at ss

* access latch
* hold the access type until done, sae, iso and the trip have cleared, because the input latches
* reopen at the clock fall and a write followed by a read could otherwise pulse iso and sae
XM7 idle1 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM8 idle1 done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM9 idle1 sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM10 idle1 clk_buf idle1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum, off the access path
XM11 idle1_p1 done idle1_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=1.12 ps=1.12 $ minimum, off the access path
XM12 idle1_p2 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum, off the access path
XM13 idle2 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM14 idle2 trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM15 idle2 iso idle2_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum, off the access path
XM16 idle2_p trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum, off the access path
XM17 open_b idle1 open_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum, off the access path
XM18 open_b_n idle2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum, off the access path
XM19 open_b idle1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM20 open_b idle2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM21 open open_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two latches
XM22 open open_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ minimum, drives two latches
XM23 ce_p1 ce_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM24 ce_held_b open_b ce_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM25 ce_held_b open ce_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM26 ce_n1 ce_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM27 ce_held ce_held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum latch
XM28 ce_held ce_held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n
XM29 ce_p2 ce_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM30 ce_held_b open ce_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM31 ce_held_b open_b ce_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM32 ce_n2 ce_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM33 we_p1 we_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM34 we_held_b open_b we_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM35 we_held_b open we_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM36 we_n1 we_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM37 we_held we_held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum latch
XM38 we_held we_held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n
XM39 we_p2 we_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM40 we_held_b open we_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM41 we_held_b open_b we_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum latch
XM42 we_n2 we_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum latch
XM43 read_b ce_held read_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ static during the cycle
XM44 read_b_n we_held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ static during the cycle
XM45 read_b ce_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during the cycle
XM46 read_b we_held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during the cycle
XM47 read read_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during the cycle
XM48 read read_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ static during the cycle
XM49 write_b ce_held write_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ static during the cycle
XM50 write_b_n we_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ static during the cycle
XM51 write_b ce_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during the cycle
XM52 write_b we_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during the cycle
XM53 write write_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during the cycle
XM54 write write_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ static during the cycle

* precharge release and its end
* on a read pre_b falls at the clock fall, long after the outputs have settled; on a write it waits for write_done
XM55 pre clk_buf pre_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of three, drives the pre_b driver
XM56 pre_n1 ce_held pre_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three, drives the pre_b driver
XM57 pre_n2 stop_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three, drives the pre_b driver
XM58 pre clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pre_b fall has no deadline
XM59 pre ce_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pre_b fall has no deadline
XM60 pre stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pre_b fall has no deadline
XM61 pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pre_b fall has no deadline
XM62 pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ pre_b rise into 35 fF opens the access
XM63 stop_b write_done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pre_b fall has no deadline
XM66 stop_b write_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM67 write_done wl_en_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, write end has no deadline
XM68 write_done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, write end has no deadline
XM69 write_done write_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, write end has no deadline
XM70 write_done wl_en_late write_done_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum, write end has no deadline
XM71 write_done_p1 done_b write_done_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=1.12 ps=1.12 $ minimum, write end has no deadline
XM72 write_done_p2 write_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum, write end has no deadline

* replica detector
XM73 trip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on rbl
XM74 trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wide against the nfet, raises the threshold on the slow rbl ramp; l 0.15, since l 0.18 trips later

* wordline enable, ended by the trip on a read and by done on a write
* stall also takes clk_buf, so that wl_en stays off when done clears at the clock fall before pre_b has fallen
XM75 stall pre_b stall_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of three, drives one wl_en device pair
XM76 stall_n1 done_b stall_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three
XM147 stall_n2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three
XM77 stall pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stall rise ends a write
XM78 stall done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stall rise ends a write
XM148 stall clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM79 wl_en trip wl_en_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2352 pd=3.94 ps=3.64 $ ends wl_en one gate after the trip
XM80 wl_en_n read vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4872 pd=3.64 ps=3.94 $ ends wl_en one gate after the trip
XM81 wl_en stall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds wl_en off
XM82 wl_en_p stall vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.168 as=0.348 pd=2.68 ps=2.98 $ stack of two into 20 fF
XM83 wl_en trip wl_en_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.168 pd=2.98 ps=2.68 $ stack of two into 20 fF
XM84 wl_en read wl_en_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.168 pd=2.98 ps=2.68 $ stack of two into 20 fF
XM85 wl_en_b wl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, wen has no deadline
XM86 wl_en_b wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, wen has no deadline
XM87 wen wl_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wen into 30 fF
XM88 wen write_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wen into 30 fF
XM89 wen wl_en_b wen_p vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.21 pd=3.58 ps=3.28 $ wen rise near 0.3 ns into 30 fF
XM90 wen_p write_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.21 as=0.435 pd=3.28 ps=3.58 $ wen rise near 0.3 ns into 30 fF

* precharge waits for the wordline to fall on a write
* the chain starts with a nor on write_b, so it stays idle on reads
XM91 wl_en_late1 wl_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum delay stage
XM141 wl_en_late1 write_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM92 wl_en_late1 wl_en_b late1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ minimum delay stage
XM142 late1_p write_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ minimum
XM93 wl_en_late2 wl_en_late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum delay stage
XM94 wl_en_late2 wl_en_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum delay stage
XM95 wl_en_late wl_en_late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum delay stage
XM96 wl_en_late wl_en_late2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ minimum delay stage

* isolation and sense enable
* on a read iso waits for wl_en to fall, so that the bitlines stop near the sensed differential;
* on a write it stays up until the clock falls, so that the written bitline never reaches a latch node
XM97 iso_b trip iso_b_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ fast fall at the trip
XM98 iso_b done iso_b_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ holds iso after the trip
XM153 iso_b_n2 wl_en_b iso_b_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three
XM154 iso_b wl_en_b iso_b_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum stack
XM155 iso_b write iso_b_w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ iso up before wen rises
XM156 iso_b_w clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of two
XM99 iso_b_n read vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stacked with the trip device
XM100 iso_b read iso_b_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rise has no deadline
XM101 iso_b trip iso_b_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum, rise has no deadline
XM102 iso_b_p done iso_b_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum, rise has no deadline
XM157 iso_b_up write vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ iso_b rise at the clock fall
XM158 iso_b_up clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ iso_b rise at the clock fall
XM103 iso iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ iso into 30 fF
XM104 iso iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.51 l=0.18 ad=0.4379 as=0.4379 pd=3.6 ps=3.6 $ iso into 30 fF
XM105 sae_b iso sae_b_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ fall after iso
XM106 sae_b_n clk_buf sae_b_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ fall after iso
XM159 sae_b_r read vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three, no sae on a write
XM160 sae_b read vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM107 sae_b iso vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rise clears sae at the clock fall
XM108 sae_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rise clears sae at the clock fall
XM109 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sae into 40 fF
XM110 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sae into 40 fF

* done latch, cleared while clk is low
* only a write sets it; on a read the trip holds wl_en and iso, because rbl stays low until the precharge
XM111 done_b clk_buf done_b_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ done_b fall ends a write
XM113 done_b_n ext vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ done_b fall ends a write
XM114 done_b_n done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ done_b fall ends a write
XM115 done_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears done
XM117 done_b ext done_b_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum stack
XM118 done_b_p2 done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum stack
XM119 done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, five gates
XM120 done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ done rise ends a write

* write extension
* nand and nor stages clear at once when ext_in falls, so the chain is idle long before the next edge
XM121 ext_in_b trip ext_in_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ minimum
XM122 ext_in_b_n write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ minimum
XM123 ext_in_b trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM124 ext_in_b write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM125 ext_in ext_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM126 ext_in ext_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ minimum
XM127 ext1 ext_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the write pulse
XM128 ext1 ext_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the write pulse
XM129 ext2 ext1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the write pulse
XM130 ext2 ext_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset input
XM131 ext2 ext1 ext2_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ long l sets the write pulse
XM132 ext2_p ext_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ reset input
XM133 ext3 ext2 ext3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ long l sets the write pulse
XM134 ext3_n ext_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ reset input
XM135 ext3 ext2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the write pulse
XM136 ext3 ext_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset input
XM137 ext ext3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l sets the write pulse
XM138 ext ext_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset input
XM139 ext ext3 ext4_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.21 ad=0.1218 as=0.0588 pd=1.42 ps=1.12 $ long l sets the write pulse
XM140 ext4_p ext_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=1.12 ps=1.42 $ reset input

.ends
