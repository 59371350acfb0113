.subckt decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss
* pfets that sit off in standby are drawn at l = 0.18 um and 1.2 times the width, since at 0.15 um
* they leak about eighty times more at ff, 1.95 V, 85 C

* address inverters
XM1 a0b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM2 a0b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n
XM3 a1b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM4 a1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n
XM5 a2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM6 a2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n
XM7 a3b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM8 a3b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n

* predecode a0 a1, settled before wl_en rises
XM9 pb0 a1b ps0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM10 ps0 a0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM11 pb0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM12 pb0 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM13 p0 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM14 p0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n, drives four row gates
XM15 pb1 a1b ps1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM16 ps1 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM17 pb1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM18 pb1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM19 p1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM20 p1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n, drives four row gates
XM21 pb2 a1 ps2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM22 ps2 a0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM23 pb2 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM24 pb2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM25 p2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM26 p2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n, drives four row gates
XM27 pb3 a1 ps3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM28 ps3 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM29 pb3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM30 pb3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM31 p3 pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM32 p3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ twice n, drives four row gates

* predecode a2 a3 gated by wl_en
XM33 qb0 wl_en q0s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of three, wl_en nearest the output
XM34 q0s1 a3b q0s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three
XM35 q0s2 a2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three
XM36 qb0 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the wordline after wl_en falls
XM37 qb0 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM38 qb0 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM39 q0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the wordline
XM40 q0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sets when the wordline opens after rwl, so the differential stays inside its window at ff and above it at sf; long l, off in standby
XM41 qb1 wl_en q1s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of three, wl_en nearest the output
XM42 q1s1 a3b q1s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three
XM43 q1s2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three
XM44 qb1 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the wordline after wl_en falls
XM45 qb1 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM46 qb1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM47 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the wordline
XM48 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sets when the wordline opens after rwl, so the differential stays inside its window at ff and above it at sf; long l, off in standby
XM49 qb2 wl_en q2s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of three, wl_en nearest the output
XM50 q2s1 a3 q2s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three
XM51 q2s2 a2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three
XM52 qb2 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the wordline after wl_en falls
XM53 qb2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM54 qb2 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM55 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the wordline
XM56 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sets when the wordline opens after rwl, so the differential stays inside its window at ff and above it at sf; long l, off in standby
XM57 qb3 wl_en q3s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of three, wl_en nearest the output
XM58 q3s1 a3 q3s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three
XM59 q3s2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three
XM60 qb3 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the wordline after wl_en falls
XM61 qb3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM62 qb3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, address settles in the low phase
XM63 q3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall ends the wordline
XM64 q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sets when the wordline opens after rwl, so the differential stays inside its window at ff and above it at sf; long l, off in standby

* replica wordline
* two stages from wl_en rather than a row's four, so that rwl ends soon after the trip
* rwl then leads the wordlines by about 0.3 ns at tt, which the replica count and the detector threshold absorb
XM65 rb wl_en rs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of three as the predecoder gate, so rwl rises with the rows' slow nfet stacks
XM169 rs1 vdd rs2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.1176 pd=1.96 ps=1.96 $ stack of three
XM170 rs2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ stack of three
XM66 rb wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast rise ends rwl
XM67 rwl rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a wordline driver
XM68 rwl rb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as a wordline driver

* row gates and wordline drivers
XM69 w0b q0 w0s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM70 w0s p0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM71 w0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM72 w0b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM73 wl0 w0b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM74 wl0 w0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM75 w1b q0 w1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM76 w1s p1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM77 w1b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM78 w1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM79 wl1 w1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM80 wl1 w1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM81 w2b q0 w2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM82 w2s p2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM83 w2b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM84 w2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM85 wl2 w2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM86 wl2 w2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM87 w3b q0 w3s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM88 w3s p3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM89 w3b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM90 w3b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM91 wl3 w3b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM92 wl3 w3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM93 w4b q1 w4s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM94 w4s p0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM95 w4b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM96 w4b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM97 wl4 w4b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM98 wl4 w4b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM99 w5b q1 w5s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM100 w5s p1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM101 w5b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM102 w5b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM103 wl5 w5b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM104 wl5 w5b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM105 w6b q1 w6s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM106 w6s p2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM107 w6b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM108 w6b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM109 wl6 w6b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM110 wl6 w6b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM111 w7b q1 w7s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM112 w7s p3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM113 w7b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM114 w7b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM115 wl7 w7b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM116 wl7 w7b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM117 w8b q2 w8s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM118 w8s p0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM119 w8b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM120 w8b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM121 wl8 w8b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM122 wl8 w8b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM123 w9b q2 w9s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM124 w9s p1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM125 w9b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM126 w9b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM127 wl9 w9b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM128 wl9 w9b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM129 w10b q2 w10s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM130 w10s p2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM131 w10b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM132 w10b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM133 wl10 w10b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM134 wl10 w10b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM135 w11b q2 w11s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM136 w11s p3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM137 w11b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM138 w11b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM139 wl11 w11b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM140 wl11 w11b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM141 w12b q3 w12s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM142 w12s p0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM143 w12b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM144 w12b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM145 wl12 w12b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM146 wl12 w12b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM147 w13b q3 w13s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM148 w13s p1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM149 w13b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM150 w13b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM151 wl13 w13b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM152 wl13 w13b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM153 w14b q3 w14s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM154 w14s p2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM155 w14b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM156 w14b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM157 wl14 w14b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM158 wl14 w14b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads
XM159 w15b q3 w15s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ stack of two, drives the driver gate
XM160 w15s p3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of two, drives the driver gate
XM161 w15b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM162 w15b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ turns the driver off quickly
XM163 wl15 w15b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast wordline fall ends the read
XM164 wl15 w15b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long l holds standby leakage, slower rise, the replica leads

.ends
