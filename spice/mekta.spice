* mekta: 16 x 8 self-timed sram macro
.include input_latch.spice
.include control.spice
.include decoder.spice
.include bitcell_half.spice
.include bitcell.spice
.include replica_cell.spice
.include array.spice
.include precharge.spice
.include write_driver.spice
.include sense_latch.spice
.include sense_output.spice
.include sense_output_dummy.spice
.include detector_dummy.spice
.include sense_amp.spice
.include output_latch.spice
.include write_clock.spice

.subckt mekta clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss

* input latches
xlce ce clk_int ce_q vdd vss input_latch
xlwe we clk_int we_q vdd vss input_latch
xla0 a0 clk_int a0_q vdd vss input_latch
xla1 a1 clk_int a1_q vdd vss input_latch
xla2 a2 clk_int a2_q vdd vss input_latch
xla3 a3 clk_int a3_q vdd vss input_latch
xld0 din0 dclk din0_q vdd vss input_latch
xld1 din1 dclk din1_q vdd vss input_latch
xld2 din2 dclk din2_q vdd vss input_latch
xld3 din3 dclk din3_q vdd vss input_latch
xld4 din4 dclk din4_q vdd vss input_latch
xld5 din5 dclk din5_q vdd vss input_latch
xld6 din6 dclk din6_q vdd vss input_latch
xld7 din7 dclk din7_q vdd vss input_latch

* timing and rows
xwclk clk ce_q we_q dclk vdd vss write_clock
xcontrol clk ce_q we_q rbl clk_int pre_b wl_en wen iso sae vdd vss control
xdecoder a0_q a1_q a2_q a3_q wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd vss decoder
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl vdd vss array

* data columns
xpre0 bl0 blb0 pre_b vdd precharge
xpre1 bl1 blb1 pre_b vdd precharge
xpre2 bl2 blb2 pre_b vdd precharge
xpre3 bl3 blb3 pre_b vdd precharge
xpre4 bl4 blb4 pre_b vdd precharge
xpre5 bl5 blb5 pre_b vdd precharge
xpre6 bl6 blb6 pre_b vdd precharge
xpre7 bl7 blb7 pre_b vdd precharge
xwd0 bl0 blb0 din0_q wen vdd vss write_driver
xwd1 bl1 blb1 din1_q wen vdd vss write_driver
xwd2 bl2 blb2 din2_q wen vdd vss write_driver
xwd3 bl3 blb3 din3_q wen vdd vss write_driver
xwd4 bl4 blb4 din4_q wen vdd vss write_driver
xwd5 bl5 blb5 din5_q wen vdd vss write_driver
xwd6 bl6 blb6 din6_q wen vdd vss write_driver
xwd7 bl7 blb7 din7_q wen vdd vss write_driver
xsa0 bl0 blb0 iso sae out0 outb0 vdd vss sense_amp
xsa1 bl1 blb1 iso sae out1 outb1 vdd vss sense_amp
xsa2 bl2 blb2 iso sae out2 outb2 vdd vss sense_amp
xsa3 bl3 blb3 iso sae out3 outb3 vdd vss sense_amp
xsa4 bl4 blb4 iso sae out4 outb4 vdd vss sense_amp
xsa5 bl5 blb5 iso sae out5 outb5 vdd vss sense_amp
xsa6 bl6 blb6 iso sae out6 outb6 vdd vss sense_amp
xsa7 bl7 blb7 iso sae out7 outb7 vdd vss sense_amp
* the replica detector's gate load on every data bitline, as on rbl
xdet0 bl0 vdd vss detector_dummy
xdetb0 blb0 vdd vss detector_dummy
xdet1 bl1 vdd vss detector_dummy
xdetb1 blb1 vdd vss detector_dummy
xdet2 bl2 vdd vss detector_dummy
xdetb2 blb2 vdd vss detector_dummy
xdet3 bl3 vdd vss detector_dummy
xdetb3 blb3 vdd vss detector_dummy
xdet4 bl4 vdd vss detector_dummy
xdetb4 blb4 vdd vss detector_dummy
xdet5 bl5 vdd vss detector_dummy
xdetb5 blb5 vdd vss detector_dummy
xdet6 bl6 vdd vss detector_dummy
xdetb6 blb6 vdd vss detector_dummy
xdet7 bl7 vdd vss detector_dummy
xdetb7 blb7 vdd vss detector_dummy
xol0 out0 outb0 dout0 vdd vss output_latch
xol1 out1 outb1 dout1 vdd vss output_latch
xol2 out2 outb2 dout2 vdd vss output_latch
xol3 out3 outb3 dout3 vdd vss output_latch
xol4 out4 outb4 dout4 vdd vss output_latch
xol5 out5 outb5 dout5 vdd vss output_latch
xol6 out6 outb6 dout6 vdd vss output_latch
xol7 out7 outb7 dout7 vdd vss output_latch

* replica column periphery
* Held inactive, these load rbl exactly as the periphery loads a data bitline. iso stays low
* there, so the latch node stays on rbl as a data column's does until the trip, and the output
* stage is a dummy that carries the gate load without drawing current on the slow rbl ramp.
xpre_r rbl vdd pre_b vdd precharge
xwd_r rbl vdd vss vss vdd vss write_driver
xsa_r rbl vdd vss vss sn_r snb_r vdd vss sense_latch
xso_r sn_r snb_r vdd vss sense_output_dummy

* wire loads
* The array, the column periphery and the decoder are drawn, and their extractions hold their own wiring:
* the bitlines and column controls through every slice, the latch and output nodes between the leaves,
* and the wordlines from their drivers. What follows are the routes between blocks that are not drawn
* yet, at 0.2 fF/um over the floorplan's distances. The replica column stands next to the decoder, and the
* control, the write clock and the latches of ce, we and the address stand below the decoder, beside the
* replica column's periphery, so that rbl reaches the detector in about 5 um, as a data bitline's track
* crosses its detector dummy. rwl runs 20 um from the decoder's foot to the replica column, wl_en 10 um
* and clk_int 15 um; pre_b 5 um to the first slice, and wen, iso and sae 10 um past the replica column to
* the first data slice. A data latch stands below each output latch, and its output runs 15 um up the
* column to the write driver; dclk 50 um along the data latches, an input pin 20 um to its latch, an
* address latch's output 15 um to the predecoder, and ce_q and we_q 10 um. The dout pins are on the
* macro's lower edge below their columns, 5 um from the output latch past the data latch.
crbl rbl vss 1f
crwl rwl vss 4f
cpre_b pre_b vss 1f
cwl_en wl_en vss 2f
cwen wen vss 2f
ciso iso vss 2f
csae sae vss 2f
cclk_int clk_int vss 3f
cdclk dclk vss 10f
cclk clk vss 6f
cce ce vss 4f
cwe we vss 4f
cce_q ce_q vss 2f
cwe_q we_q vss 2f
ca0 a0 vss 4f
ca1 a1 vss 4f
ca2 a2 vss 4f
ca3 a3 vss 4f
ca0_q a0_q vss 3f
ca1_q a1_q vss 3f
ca2_q a2_q vss 3f
ca3_q a3_q vss 3f
cdin0 din0 vss 4f
cdin1 din1 vss 4f
cdin2 din2 vss 4f
cdin3 din3 vss 4f
cdin4 din4 vss 4f
cdin5 din5 vss 4f
cdin6 din6 vss 4f
cdin7 din7 vss 4f
cdin0_q din0_q vss 3f
cdin1_q din1_q vss 3f
cdin2_q din2_q vss 3f
cdin3_q din3_q vss 3f
cdin4_q din4_q vss 3f
cdin5_q din5_q vss 3f
cdin6_q din6_q vss 3f
cdin7_q din7_q vss 3f
cdout0 dout0 vss 1f
cdout1 dout1 vss 1f
cdout2 dout2 vss 1f
cdout3 dout3 vss 1f
cdout4 dout4 vss 1f
cdout5 dout5 vss 1f
cdout6 dout6 vss 1f
cdout7 dout7 vss 1f
.ends mekta
