.subckt decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss

* address inverters
XM1 a0b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM2 a0b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
XM3 a1b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM4 a1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
XM5 a2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM6 a2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
XM7 a3b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM8 a3b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* predecode a0 a1, settled before wl_en rises
XM9 pb0 a1b ps0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM10 ps0 a0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM11 pb0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM12 pb0 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM13 p0 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM14 p0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n, drives four row gates
XM15 pb1 a1b ps1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM16 ps1 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM17 pb1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM18 pb1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM19 p1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM20 p1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n, drives four row gates
XM21 pb2 a1 ps2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM22 ps2 a0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM23 pb2 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM24 pb2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM25 p2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM26 p2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n, drives four row gates
XM27 pb3 a1 ps3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.96 $ twice minimum in a stack of two
XM28 ps3 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.96 ps=2.26 $ twice minimum in a stack of two
XM29 pb3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM30 pb3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM31 p3 pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the access path
XM32 p3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n, drives four row gates

* predecode a2 a3 gated by wl_en
XM33 qb0 wl_en q0s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=2.8 $ stack of three, wl_en nearest the output
XM34 q0s1 a3b q0s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=2.8 ps=2.8 $ stack of three
XM35 q0s2 a2b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of three
XM36 qb0 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM37 qb0 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM38 qb0 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM39 q0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four row gates
XM40 q0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n
XM41 qb1 wl_en q1s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=2.8 $ stack of three, wl_en nearest the output
XM42 q1s1 a3b q1s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=2.8 ps=2.8 $ stack of three
XM43 q1s2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of three
XM44 qb1 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM45 qb1 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM46 qb1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM47 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four row gates
XM48 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n
XM49 qb2 wl_en q2s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=2.8 $ stack of three, wl_en nearest the output
XM50 q2s1 a3 q2s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=2.8 ps=2.8 $ stack of three
XM51 q2s2 a2b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of three
XM52 qb2 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM53 qb2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM54 qb2 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM55 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four row gates
XM56 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n
XM57 qb3 wl_en q3s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=2.8 $ stack of three, wl_en nearest the output
XM58 q3s1 a3 q3s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=2.8 ps=2.8 $ stack of three
XM59 q3s2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of three
XM60 qb3 wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM61 qb3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM62 qb3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM63 q3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four row gates
XM64 q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n

* replica predecode, same gates and depth as a row
XM65 rqb wl_en rqs1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=2.8 $ stack of three, wl_en nearest the output
XM66 rqs1 vdd rqs2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=2.8 ps=2.8 $ stack of three
XM67 rqs2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=2.8 ps=3.1 $ stack of three
XM68 rqb wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM69 rqb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM70 rqb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the wordline after wl_en falls
XM71 rq rqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a row predecode
XM72 rq rqb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as a row predecode

* row gates and wordline drivers, rwl last
XM73 w0b q0 w0s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM74 w0s p0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM75 w0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM76 w0b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM77 wl0 w0b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM78 wl0 w0b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM79 w1b q0 w1s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM80 w1s p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM81 w1b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM82 w1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM83 wl1 w1b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM84 wl1 w1b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM85 w2b q0 w2s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM86 w2s p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM87 w2b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM88 w2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM89 wl2 w2b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM90 wl2 w2b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM91 w3b q0 w3s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM92 w3s p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM93 w3b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM94 w3b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM95 wl3 w3b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM96 wl3 w3b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM97 w4b q1 w4s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM98 w4s p0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM99 w4b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM100 w4b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM101 wl4 w4b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM102 wl4 w4b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM103 w5b q1 w5s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM104 w5s p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM105 w5b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM106 w5b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM107 wl5 w5b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM108 wl5 w5b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM109 w6b q1 w6s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM110 w6s p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM111 w6b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM112 w6b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM113 wl6 w6b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM114 wl6 w6b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM115 w7b q1 w7s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM116 w7s p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM117 w7b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM118 w7b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM119 wl7 w7b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM120 wl7 w7b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM121 w8b q2 w8s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM122 w8s p0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM123 w8b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM124 w8b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM125 wl8 w8b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM126 wl8 w8b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM127 w9b q2 w9s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM128 w9s p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM129 w9b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM130 w9b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM131 wl9 w9b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM132 wl9 w9b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM133 w10b q2 w10s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM134 w10s p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM135 w10b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM136 w10b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM137 wl10 w10b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM138 wl10 w10b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM139 w11b q2 w11s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM140 w11s p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM141 w11b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM142 w11b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM143 wl11 w11b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM144 wl11 w11b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM145 w12b q3 w12s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM146 w12s p0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM147 w12b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM148 w12b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM149 wl12 w12b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM150 wl12 w12b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM151 w13b q3 w13s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM152 w13s p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM153 w13b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM154 w13b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM155 wl13 w13b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM156 wl13 w13b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM157 w14b q3 w14s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM158 w14s p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM159 w14b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM160 w14b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM161 wl14 w14b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM162 wl14 w14b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM163 w15b q3 w15s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ stack of two, drives the driver gate
XM164 w15s p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ stack of two, drives the driver gate
XM165 w15b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM166 w15b p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ turns the driver off quickly
XM167 wl15 w15b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wordline fall near 0.2 ns into 130 fF
XM168 wl15 w15b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wordline rise near 0.2 ns into 130 fF
XM169 rb rq rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=4.28 $ same as a row
XM170 rs vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=4.28 ps=4.58 $ same as a row
XM171 rb rq vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a row
XM172 rb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as a row
XM173 rwl rb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as a row
XM174 rwl rb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as a row

.ends
