Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and the fix. Open entries say so.

Bitcell and array
-----------------

Unset cells settle at mid-rail
   Data cells that no bench writes or sets settle with q and qb near mid-rail at the operating point, and the array then draws 75 uA at tt, 1.8 V (0.6 uA a cell). Cause: a symmetric cell with no mismatch has a stable operating-point solution at its metastable point. Fix: every whole-macro bench sets every data cell with ``.ic`` before the first cycle and checks the storage nodes at each cycle end. The dummies are replica cells with a tied node and never rest at mid-rail.

Noise-margin lobes split in the wrong place
   The first butterfly code took the largest gap on each side of the diagonal over the whole sweep, which gave a positive lobe for a pair of inverters with a gain below one. Fix: the lobes are split where the gap between the curves passes through zero (the metastable point), or on the diagonal where it never does, so a closed lobe reads zero or below.

At-speed write counted once
   The at-speed write of the write_trip bench started its second direction from whatever state the first left, so a cell too slow to write was counted once instead of twice. Fix: a long write between the two short ones sets every cell before the second short write.

Leakage from a short transient
   A 20 ns transient started with ``uic`` read 0.77 uA a cell at ff, 1.95 V, 85 C, where the settled figure is about 20 pA. Cause: the internal nodes had not settled. Fix: the standby bench averages over a window that starts 80 ns after the last clock edge.

Written cell slow to settle after a write at the shortest clock high (open)
   With the clock high for 3.32 ns, the macro's shortest at ss, the clock fall ends the write and the wordline is up for about 2.4 ns at ss. The written cell's rising node then stands near 16 % of vdd when the wordline falls, and the cell's own pull-up takes it to 80 % of vdd about 13 ns later (7.4 ns at sf, 3.0 ns at tt, 2.2 ns at ff; restore_split bench, 2026-12-26, commit f417630, storage nodes at a 1 ns step). Cause: in so short a pulse the L = 2 um access device lifts the node only partway, and the L = 4 um pull-up is weak by design. The cell holds its new value throughout. A read of the just-written word inside that time has not been simulated. The restore_split bench therefore asks of each cell written in its run only that its low node is below 0.2 vdd and its high node above it.

Column periphery
----------------

Offset depended on the last decision
   The offset bench showed 5.6 mV of hysteresis between rising and falling ramps. Cause: the floating middle node of each output gate's PMOS stack kept the last decision and loaded the two latch nodes unequally. Fix: one PMOS header on the inverted sae, shared by both output gates. Rising and falling ramps now agree within one 1.5 mV step. The fourth energy attempt removed the output gating, so the output gates are plain inverters and have no middle node at all.

Undecided dout near balance
   Two of eight offset samples left dout at mid-rail when sae fell, because the latch resolves slowly near its switching point. Fix: the bench holds sae for 1 ns and reads the decision just before the next strobe.

Slow sense at ss
   The first sense amplifier (2/0.5 um pair and stacked output gates) took 0.45 ns at ss, 1.5 V, 0 C. Fix: a 2.8/0.36 um pair (the same 1 um2) and the shared-header output stage, 0.35 to 0.39 ns.

Half-size sense pair
   In the fourth energy attempt a 1.2/0.3 um pair cut the latch nodes' charge by about 0.12 pJ per read, but its offset sigma was 14.0 mV over 60 samples at tt, beyond the 12 mV limit (the minimum PMOS pair and the output inverters weigh more against a smaller pair). The pair stays at 2.4/0.3 um.

Replica amplifier conducting through the rbl ramp
   With the output gating removed, the replica column's idle sense amplifier, whose latch node follows rbl, drew 92.8 fJ per read at tt through its output inverter while rbl ramped down and back. Fix: the amplifier is split into sense_latch and its output stage, and the replica column carries sense_latch alone, which loads rbl as a data column's amplifier loads its bitline.

Isolation late on a write at ff
   With iso raised through every write, the control bench at ff found iso at 1.72 V (0.88 of vdd) when wen had reached a tenth of vdd. Cause: the write pull-down of iso_b was a stack of two minimum devices. Fix: the stack is 0.84 um wide, and iso stands at 1.78 V at that point at ff. The control bench holds iso above 0.9 of vdd from the start of wen to its end on both writes.

Output latch fall at ss (open)
   The output latch's 1 to 0 edge passes three stages and takes 0.39 ns at ss against the 0.3 ns line of the access budget. Access at ss is still far inside its limit.

Control and decoder
-------------------

Slow detector-to-sae path
   t_D was 0.49 ns with iso and sae from NOR2 gates with stacked PMOS devices. Fix: an OAI21 and a NAND2, each followed by an inverter driver, gave 0.20 ns at tt. This is still twice the 0.1 ns design point, and the budget takes the simulated figure.

Wordline ended late
   The wordline ended about 0.5 ns after the trip, because wl_en passed through the iso gate and a NAND3. Fix: the trip ends wl_en in one gate (about 80 ps).

Write pulse cut by the clock
   The first write extension (three inverter pairs at L = 2 um) gave a 9.8 ns pulse, which the falling clock cut, so the wordline fell 0.93 ns after the clock edge. Fix: two pairs at L = 1.21 um give 3.4 to 7.8 ns over the corners.

Precharge before the wordline fell
   On a write, pre_b fell 0.53 ns and later 0.05 ns before the wordline. Fix: the write end is taken from wl_en delayed by three inverters, and the wordline fall was made faster.

Precharge released before the outputs settled
   In the tt read waveform of the first complete macro, pre_b fell 0.24 ns after sae, only 80 ps after the wordline's half-rail fall, and dout crossed half rail 0.2 ns later still (sf: 0.45 ns later). The sense amplifiers were already isolated, so no read failed, but the precharge fought the cell through a wordline that was still partly on, and drew its current while the output latches switched. Cause: pre_b was released by sae directly. Fix: sae delayed by two inverters at L = 0.7 um released pre_b, 0.17 to 0.31 ns after the last dout. The third read-energy attempt removed that delay chain, and pre_b now falls at the clock fall on a read, about 8 ns after the last dout. The read bench counts read events out of order (project row read_order), and the control bench checks that pre_b falls after sae and the wordline on a read.

Wordline enable open at the clock fall
   With the precharge released at the clock fall, done cleared about 50 ps before pre_b fell, so stall dropped for 0.15 ns at tt and only the trip, still high because rbl was not yet restored, kept wl_en off. Cause: stall was taken from pre_b and done_b alone. Fix: stall also takes clk_buf, so wl_en is held off from the clock fall on, whatever the order of done and pre_b.

Access start delayed by a smaller precharge driver
   In the first pass of the third energy attempt, the pre_b pull-up was halved on the belief that it only ended the access. It is the device that opens the access, and pre_b rose 0.37 ns later at ss, which moved the write's end to 80 ps before the clock fall. Fix: the pull-up is back at 2 um and the pull-down, which starts the precharge and has no deadline, is at minimum size. The end of the write is now 0.61 ns before the clock fall at ss (control bench).

Write data lost at ss
   The first write clock took its pulse from clk_int through three gates. At ss it opened the data latches 0.6 ns after the clock edge and shut them 1.1 ns after it, after din had moved, and the minimum latch could not be written in that window, so every word held 0xff and the pattern bench at ss read 80 bit errors (2026-12-25, tree of commit e501c94). Cause: a pulse taken late from a heavily loaded clock, and a latch input stage sized for a transparent half cycle. Fix: the pulse comes from the clock pin through one NAND3 and ends three gates later, two of them at L = 0.4 um, and the input latches' clocked stack is 0.84 um wide. The write_clock bench shows both values taken and the latches shut 0.35 to 0.81 ns after the edge over the five corners (project rows write_capture and write_clock_close).

Budget differential three times the bench's
   After the fourth energy attempt the budget predicted 674 mV at tt where the read bench measured 228 to 233 mV. Cause: its untracked term was the cell current over the trip-to-sae delay (814 ps), while the bitlines now stop when the wordline closes, before iso rises. Fix: the budget's detector deck drives the decoder and discharges rbl through the replica cells themselves, and the untracked time is the wordline's close after the trip less its opening after rwl, taken where the wordline passes 0.65 vdd, near the middle of the access device's current ramp. Taken at half rail the budget read 24 % high at sf, and at 0.8 vdd 21 % low at ff; at 0.65 vdd it lies within 13 % of the bench at every corner (``make budget`` of 2026-12-25).

Differential at sf with slower wordline drivers
   With the row drivers' pfets at 2/0.18 um, chosen to shorten the wordline's untracked time, the read bench gave 140 to 149 mV at sf against 241 to 250 mV at tt (commit dd6e452), where the budget's decks predicted 207 mV at sf. Cause: at 1.5 V the L = 0.18 um pfets have little overdrive, so the wordline rose much later after rwl at ss and sf than at tt, and the data cells were open for less of the replica's discharge. Fix: the drivers are back at 2.4/0.18 um. A read at sf without mismatch then gives 201 to 208 mV and the read bench 290 to 299 mV at tt (commit 27cf4f0).

Address latches open late after the standby lengths
   With the clk_int driver at 1.51/0.18 um, the control bench at ss could time no wordline: a3_q stood at 1.42 V 1.4 ns after the clock edge, so the address latches had taken the next cycle's address, which the bench applies 1 ns after the edge (commit 27cf4f0). Cause: at ss, 1.5 V, 0 C the 1.51/0.18 um pfet gives 12 % less current than the 1.26/0.15 um one it replaced, and clk_int rose too slowly into the bench's 90 fF to shut the latches in time. Fix: the driver is 1.8/0.18 um, and the control bench passes at ss (commit 1abc199).

Detector slower at L = 0.18 um
   With the detector's pfet at 3/0.18 um, rbl stood lower when trip crossed half rail (0.58 V at tt with five replica cells against 0.64 V at 2.5/0.15 um with three), which the tracked term pays in replica cells. The pfet stays at 2.5/0.15 um and leaks about 0.11 uA of the 0.52 uA in standby at ff.

Wrong reads with a short clock low
   At ss a read returns the previous read's word when the clock has been low for less than 3.92 ns before it (1.98 ns at tt, 1.36 ns at ff; ``make timing`` of 2026-12-26). On a read the precharge is released at the clock fall, and the trip, and with it iso, clears only once rbl is restored, 2.8 ns after the clock fall at ss. Until then the sense latches stay off the precharged bitlines, so a read that starts sooner senses on nodes that still hold the last decision. A read right after a write has a second hazard. The access latch holds the write until the trip clears, so at an early edge write is still asserted with clk_buf high, iso rises for about 1 ns and sae fires before the wordline has risen. Both were seen in a run of the clock sequence at ss with the clock high for 8 ns and low for 2.86 ns (2026-12-26, circuits of commit ff5bbae). Neither occurs at 50 MHz, where the clock is low for 10 ns, and the figure stands as the macro's minimum clock low time in timing/macro.toml.

Wordlines opened late on the drawn decoder
   With the decoder drawn, the wordlines opened about 0.2 ns later after rwl at the 1.5 V corners than on the schematic, and the top rows later than the bottom ones, so the differential at sf fell to 121 to 162 mV (read bench, commit 21063e4) and the Monte Carlo row's mean minus 3 sigma of the smallest differential to 84.7 mV at sf, 0 C, under its 90 mV floor (sign-off spec check on the same circuits). Cause: each predecoded line q carries 9 to 13 fF of met2 up the decoder, and its pull-up was 0.77 um wide. Fix: the q pull-ups at 1.5 um brought the opening back but lifted the differential to 361 to 370 mV at tt, over the 350 mV limit. Six replica cells and the pull-ups at 1.1 um then gave 270 to 283 mV at tt, 312 to 322 mV at ff and 167 to 193 mV at sf (commit a889239).

Write ended after the clock fall in the control bench
   With the drawn decoder the control bench at ss ended a write's wordline 0.24 ns after the clock fell (write_end_before_clk_fall_ns, control_sequence 1 error; 2 errors at ss in the first sign-off spec check on the drawn blocks). Cause: rwl and the wordlines rise later through the drawn decoder, and the bench still drove stand-ins of an earlier design, a 130 fF wordline and a replica stack of ten cells on 65 fF, heavier than the present macro's. Fix: the stand-ins take the present macro's loads (a wordline's 51 to 56 fF from the extracted array, six replica cells on rbl's 31 fF). The write then ends 0.03 ns before the clock fall at ss (commit db89065), which leaves little room; in the read bench at ss the wordline of a write falls 0.25 ns before the clock.

Whole macro
-----------

Read slower and costlier on the first floorplan of the drawn blocks
   With the column periphery and decoder drawn and the control placed right of the replica column, then the array's last column, access at ss was 5.27 to 5.65 ns and the read cost 2.24 to 2.30 pJ at tt (read bench, commit 8582c7a), against 4.39 to 4.60 ns and 1.91 to 1.97 pJ on estimated loads. Cause: wl_en ran 55 um to the decoder, rwl 50 um back to the replica column and clk_int 50 um to the address latches. Fix: the replica column moved beside the decoder, with the control below the decoder, which cut those routes to 2 to 4 fF. The read energy stayed over its limit (Read energy, attempts 6 to 8, in signoff/attempts).

Sense offset grew on the drawn latch
   The offset sigma over the 60 samples at tt rose from 8.26 mV on the schematic to 11.49 mV on the first drawn sense latch, with a mean of +9.98 mV (sign-off spec check on commit 21063e4), and to 11.66 mV with a mean of +4.23 mV after the latch nodes lost their balancing runs (commit 6bce588), both under the 12 mV limit. The 1.3 um pair tried for energy gave 12.3 mV and was not kept. Cause (open): the latch nodes carry 3.2 fF of wire each besides their devices, and the output stage hangs on them; which mismatch the wire makes larger has not been separated.


Read energy over the limit
   The first complete macro drew 3.84 pJ per read at tt, 1.8 V, 27 C against the 2 pJ limit. The control lines (pre_b, iso, sae, clk_int, wl_en) alone held about 215 fF, and the replica bitline was discharged to 0 V because rwl stayed on about 0.5 ns after the trip. Two recorded attempts (signoff/attempts) brought it to 2.84 pJ, and the later delay of the precharge release to 2.87 pJ: five replica cells on a smaller rbl capacitor, a two-stage rwl path that ends sooner after the trip, and smaller drivers, decoder gates, isolation devices, sense pair, output latch, precharge and write driver. The budget then accounted for the read net by net from a metered simulation of the bench's read, and the third attempt cut from the top of that ranking: the precharge release moved to the clock fall on reads, which removed the long-L delay stages, and the iso, sae and output stages were made smaller. It reached 2.70 pJ (read bench at tt on commit cb6abc6). Cause of what remains: 0.69 pJ goes into the estimated wire loads, 0.25 pJ into the access gates on the wordline and rwl, 0.14 pJ into the dout loads and 0.41 pJ into the bitline and rbl restore, all set by the cell, the replica count and the wire estimates, and the periphery's devices are near minimum size. The limit needed the drawn wiring well under its estimates together with a leaner control block. With the drawn array extracted, the read cost 2.38 to 2.52 pJ at tt. The fourth attempt (signoff/attempts) changed the read's sequence instead of its sizes: iso waits for the wordline to fall, so the cells stop near the sensed differential, iso holds through writes so the output gating could go, the data latches open only on a write, and rbl lost its capacitor and two of its replica cells. The figure met at tt is in the sign-off run of the README.

Bitline undershoot at the wordline's fall
   rbl undershoots to -0.27 V at tt when rwl falls, and every data wordline's fall pulls both bitlines of each column down by about 50 mV. Cause: the channel charge of the long (L = 2 um) access devices is dumped onto the bitlines when the wordline turns off. Ending rwl sooner after the trip did not remove it. It is left as it is, since the precharge restores both lines before the next access. After the fourth energy attempt rbl stops at 0.14 V at tt and at -0.11 V at sf (metered read deck).

Standby leakage over the stretch row
   The macro drew 3.08 uA at ff, 1.95 V, 85 C with the clock stopped, on the extracted array (sign-off run of 2026-12-25 on commit ec26b22), against the 1 uA stretch row. An operating point of every periphery device in the standby state (2026-12-26, commit 7789ec6) put 1.6 uA in the seventeen 2/0.15 um row and rwl driver pfets and the pre_b driver, about 1 uA in the 0.84 um pfets of the latches and control, and 0.11 uA in the detector's 2.5/0.15 um pfet, each off with its gate at vdd. Cause: sky130's pfet at L = 0.15 um leaks about eighty times more than at 0.18 um at that corner. Fix: every pfet that is off in standby, or can be for some address or data, is drawn at L = 0.18 um and 1.2 times its width, except the detector's (see Control and decoder). The standby bench reads 0.52 uA (commit 27cf4f0).

Restore residue read under the read's own signal
   The first restore_split bench took the split of each just-written column where the next read's selected wordline crosses half rail, and read 14.4 to 14.6 mV at tt and 8.0 to 9.6 mV at ss, where the split left by the write is 0.03 mV at tt and 0.68 mV at ss when pre_b releases the bitlines (2026-12-26). Cause: as the wordline rises, the access devices of the read cells form their channels and lift the read side of every column by about 20 mV at tt before the cell current pulls it down, and rbl's fall couples 0.4 to 0.7 mV into column 7, beside the replica column, before the wordline moves. Both belong to every read and are part of the differential that the read bench measures. Fix: the bench takes the split where the read's pre_b passes 0.9 vdd, and fails when the selected wordline is then above 0.1 vdd.

Replica bitline load unlike a data bitline's
   The replica_load bench read rbl's whole load 27.4 to 36.0 % below the mean data bitline over the five corners, because column_load put about 17.8 fF of MIM on every data bitline and none on rbl. With the column_load instances removed from a copy of spice/mekta.spice, rbl read 8.0 to 9.1 % above the mean instead (31.60 fF against 29.11 fF at tt). Cause: the replica detector's input inverter (XM73 and XM74 of the control block) hangs 2.8 to 2.9 fF of gate on rbl at every corner, which no data bitline carried. With those two gates tied to vdd in the same copy, rbl read -0.9 to -1.3 %, near the array share's -1.75 % at tt (bitline bench of signoff/array.toml). All runs 2026-12-26, commit f417630. Fix: no MIM on any bitline, and the leaf detector_dummy, the detector's two devices with no path between the supplies, on every data bitline. The bench then reads -0.85 % at tt, -0.87 % at ss, +0.21 % at ff and -0.90 % at sf (commit 27cf4f0).

Read energy with rbl loaded like a data bitline
   With no MIM on any bitline and the detector's load on every data bitline, the tracked part of the differential rose by about half, and four or five replica cells were needed to bring it back, each adding about 24 fJ on rwl. With five cells the read bench drew up to 1.990 pJ at tt. With four cells the budget's metered read drew 1.944 pJ without any bitline capacitor and 2.049 pJ with the column capacitor on every bitline and on rbl (the fifth read energy record). Fix: four replica cells, and the sense pair at 2.0/0.3 um in place of 2.4/0.3 um, which saved 41 fJ. The read bench draws 1.906 to 1.972 pJ at tt with the equalizer, the standby lengths and the detector's dummies (commit 27cf4f0, before the latch's tail reset).

Layout
------

Metal1 enclosure of the replica cell's qb contact
   The first drawn array failed both rule decks (KLayout m1.5, Magic met1.5) at every replica and dummy cell. The metal1 strap that ties qb to the vdd rail enclosed its contact by only 0.03 um on two adjacent sides, where the rule asks 0.06 um on one of them. Fix: the strap was widened to 0.06 um above and below the contact.

Implant gap between stacked leaves
   The column periphery's leaves each passed both rule decks on their own, but the floorplan that stacks them failed the KLayout deck's nsdm.1 and psdm.1 (0.38 um spacing) at every column, where the detector row meets the sense latch. Cause: the detector row's implants reach its lower edge, and the sense latch kept its own 0.19 um inside its upper edge. Fix: the sense latch's upper implants reach its edge, and on the replica column, whose detector is the control's, the floorplan puts the detector dummy's wells and implants alone in its place. The floorplan then passed both decks (scratch configuration around build/layout/floorplan.gds, ``--only drc``).

Column controls shared with the replica column
   The first column leaves drew wen, iso and sae in met3 across their full width, so side by side the replica column's, held at vss, would have joined the data columns'. Fix: those three lines stop 0.15 um short of each slice's edges, and the floorplan bridges them between data columns only. pre_b, which the replica column shares, still runs edge to edge.

rbl heavier than a data bitline once wordlines cross it
   Moving the replica column beside the decoder took rbl's share of the extracted array to 3.5 % over a data bitline's (bitline bench, all corners), beyond the 3 % row. Cause: rwl was brought up in met3 0.5 um from rbl, and its met1 jog from each replica cell's gate ran 0.24 um from it. Fix: rwl runs over the column's centre again, reached by a met2 jog clear of the wordline track, and the met1 jog stands 0.7 um from rbl. rbl now reads 2.0 % over (bitline bench at sf).

Array script shadowed by a built-in module
   The first ``.ci/run`` with the drawn decoder stopped at ``make layout``: the decoder's script imports the array's pitch and wordline places from the array's script, then named array.py, and the virtual environment's python took its built-in array module instead (ImportError, commit ce069b7). The kit's python, used while working, loads array from a shared library, which a script's own folder shadows. Fix: the script is layout/bitcell_array.py, and the layout fault's patch names it.

Bitline capacitance read as zero
   The first bitline bench printed 0 fF for every bitline. Cause: in ``alter @v$line[acmag] = 1`` ngspice took ``$line[acmag]`` as an index into the loop variable, so no source received its ac magnitude. Fix: ``alter v$line acmag = 1``, which the bench now uses.

Crossings
---------

Pattern read lost at ss, 1.95 V, 0 C
   The pattern bench at the crossing of the slow process with the high supply and 0 C read 8 bit errors (crossing run of 2026-12-25 on commit a2782a6). Every bit of the last read (word 15, just written with 0x55) kept the previous read's 0xaa. The cells were read correctly (blb0 about 300 mV below bl0 at sense), yet every sense latch repeated its last decision, that of column 0 with about 94 mV against it when the isolation devices turned off. Cause: the pattern bench caps the time step at 0.1 ns, while the sense latch resolves in about 80 ps at this crossing, so the transient solution of the latch is wrong. The same deck with the step capped at 0.05 ns (8.6 minutes on one thread) or at 0.02 ns, as in the read bench (17 minutes), reads no bit error. Fix: the pattern bench caps the step at 0.05 ns at every corner. With it, the pattern at this crossing reads no bit error on the extracted array (``signoff sim crossings/crossings.toml pattern --corner ss_1v95_0c``, 2026-12-25, on the circuits of commit 9cf82b7, 12.7 minutes on one thread).

Read energy at the crossings
   Read energy ran from 1.89 to 3.69 pJ over the crossings with the circuits of the third energy attempt, with the highest figure at ff, 1.95 V, 85 C with high capacitors. With the circuits of the fourth it runs from 1.30 to 2.55 pJ, over 2 pJ only at 1.95 V (ss_1v95_0c, sf_1v95_85c, ff_cap_high; crossing run of 2026-12-25 on commit 26e2baf). It follows the square of the supply from the figure at tt and is no new failure. The read_energy row binds at tt only.

Sense-amplifier offset bench
----------------------------

First strobe decides from another tail voltage (open)
   With XM5 of the sense pair drawn at L = 0.36 um (a trial of the planted fault, offset near -35 mV), 8 of 60 samples at tt gave no offset. The first strobe decided 1 at a differential of -59.7 mV, while the later strobes of the same sample switched near -42 mV. Cause: the tail floats while sae is low and charges up through the pair, so the first strobe starts from the operating point with the tail at 1.37 V, where every later strobe starts near 1.1 V after the previous decision, and the offset of an unbalanced pair depends on that voltage. In the macro the tail voltage at sae therefore follows the time since the last read. Fix in the bench: the ramp stays, a search from rest is added (single strobes from the operating point, bisected to 0.39 mV), and each sample's offset is the larger of the two in magnitude, so the judged figure covers the first read after idle. Over 60 samples at tt the two lie within 1.4 mV of each other (means -0.73 and -0.70 mV). At ss and sf (1.5 V, 0 C, 8 samples) the ramp reads 2.3 to 5.0 mV and 4.3 to 8.2 mV above the search from rest, and with XM6 at L = 0.36 um at tt the means are +28.0 and +44.7 mV, 15.5 to 17.8 mV apart in every sample. The latch itself still depends on the idle time, since a reset of the tail inside it failed on the replica column (Tail reset on the replica column). Runs: ``signoff sim signoff/mekta.toml sa_offset --corner tt --samples 60 -j 2``, and ``--corner ss`` and ``--corner sf`` with ``--samples 8``, 2026-12-26, on commit 6c90a7e and its patched trees.

Offset bench on the column capacitor's load
   The offset bench loaded each bitline with 55 fF of MIM capacitor, the load of a data bitline that still carried the column capacitor. Without it a data bitline holds its 17.5 fF array share and a 4 fF route beside the periphery. Fix: the bench's capacitors are 3.18 um squares, 22.2 fF in the kit's model (2 fF/um2 over the drawn side plus 0.15 um), which also stand for the idle write driver (0.64 fF at tt). Over the same 60 samples at tt the lighter load moved the ramp's sigma only from 7.04 to 7.13 mV. A write driver instance in the bench, tried first, changed every sample's draw, since the draws follow the netlist's order, and the ramp's sigma of the same 60 seeds then read 8.59 mV, so a change of 1.5 mV in that figure can come from the draw alone.

Strobe from rest undecided at ss and sf
   The first search from rest read dout 1.6 ns after sae rose, with sae held for 1 ns as on the ramp, and at ss and sf a strobe within a millivolt of the switching point left dout between 0.5 and 0.9 V (2 of 2 samples). With iso and sae held to the end of a 5 ns strobe, one sample of 8 at ss still left dout at 0.70 V, with out and outb 0.97 V apart, and one at sf left out and outb 22 mV apart after 3.5 ns of sae: that strobe fell so close to the switching point that the noiseless latch stayed balanced. Fix: iso and sae stay up to the end of each 5 ns strobe from rest, the decision is read from out against outb there, and a strobe that leaves them less than half the supply apart is taken as the switching point when the decided strobes below it are all 0 and those above all 1. Every one of 8 samples at ss and at sf is then measured.

Planted slip inside the mean-offset row
   After the fourth energy attempt the planted fault with XM6 at L = 0.36 um moved the mean offset of 60 samples at tt to +28.7 mV, inside the row's 30 mV (`signoff sim signoff/mekta.toml sa_offset --corner tt` on the patched tree of commit e501c94, 2026-12-25), and stayed in as a listed miss. Cause: the ramp measured the unbalanced pair only from the recycled tail voltage, where its offset is smaller (first entry of this section). Fix: the search from rest. The slip now moves the mean to +44.7 mV and the row fails, and the second fault, XM6 at L = 0.38 um, moves it to +61.0 mV (ramp alone +28.0 and +38.5 mV). The ramp and the search run from -100 to +100 mV, so every sample of both faults is measured (30.7 to 64.6 mV and 47.1 to 80.7 mV). Runs as in the first entry of this section.

Tail reset on the replica column (open)
   A pfet on iso (0.42/0.18 um) from vdd to the tail held the tail at vdd before every decision. The ramp and the search from rest then agreed within 1.5 mV at tt with XM6 at L = 0.36 um (means +46.3 and +46.1 mV over 60 samples) and within 2.3 mV on clean samples at ss and sf. It cost sense time and delayed sae through the eight gates that it added to iso: the column bench's sense time of the reads of 1 and 0 went from 0.165 and 0.172 ns to 0.188 and 0.186 ns at tt and from 0.349 and 0.376 ns to 0.414 and 0.415 ns at ss, and in the read bench access grew by 50 ps at tt and 105 ps at ss and read energy at tt by 62 fJ, from 1.98 to 2.04 pJ to 2.04 to 2.11 pJ. On the replica column, whose sense_latch has iso and sae at vss and blb at vdd, the pfet is always on, and XM5, with its gate on snb at vdd, passes its current to sn and XM1 on to rbl once rbl falls below about 1.1 V (0.5 uA at 1 V, 1.6 uA at 0.7 V and 2.2 uA at 0 V in a dc sweep at tt). At tt it cost 11 fJ of the 62 fJ. At fs (1.95 V, 85 C) it recharged rbl from 0.52 to 1.14 V in the 5 ns after rwl had closed, the trip cleared, and a second rwl, iso and sae pulse followed in the same clock-high phase, with the supply drawing 167 uA against 1.3 uA without the pfet (transistor read of the model bench, ``signoff sim signoff/mekta.toml model --corner fs``). The reset was removed. Resets that draw nothing on the replica column were worse: a pfet from sn to the tail gave a systematic offset near -52 mV (9 samples), a pfet from bl to the tail left the ramp and the search from rest 3.6 mV apart on average (12 samples), and separate tails for the two halves, each reset from its own node, left 8 of 12 samples beyond a ramp of plus or minus 60 mV. A defined tail state needs the replica column to carry a load without the reset. Figures from ``signoff sim`` of the read, column and model benches at tt, ss and fs, 2026-12-26, on the circuits of commit ea47f7c with and without the pfet.

Sense-pair faults on the schematic
   In the same run neither sense-pair fault moved sa_offset_mean. Cause: both patched spice/sense_latch.spice, while the offset bench simulates the drawn latch from its extraction, so the longer gate never reached the bench. Fix: the faults draw XM6's gate 0.36 and 0.38 um long in layout/sense_latch.py and rebuild the layout. On the extracted latch the mean offset of 60 samples then moves to 40.8 and 55.2 mV at tt (``signoff sim`` on patched copies of commit 96d2b39).

Set-up
------

Set-up stopped on a system python
   With only the system's directories on PATH and an empty HOME, python3 was the distribution's, which refuses ``pip install`` as externally managed, so setup.sh stopped and ``make check`` failed at its first step. Fix: setup.sh makes a virtual environment under build/venv and installs NumPy and pytest there, and the Makefile puts it first on PATH, so every target and signoff's scripts run in it.

Self-test controller
--------------------

Reversed March element not caught
   With one descending element running up (element 3 or element 4), the controller passed every case of the bench, both with the first coupling faults (the same bit of the next word and the next bit of the victim's own word) and with the diagonal ones added later. So did controllers with elements 2 and 3, or 1 and 4, running down. Cause: every bit is 0 in some backgrounds and 1 in others, so under the complement the other descending element sensitises what a reversed one misses, and the checkerboard background, which alternates by word, inverts the same-bit neighbour in the next word. Fix: the bench adds coupling faults between diagonal neighbours (next word, next bit), whose values are equal in every background, and the planted fault march_direction runs both descending elements up, which leaves two diagonal faults with the aggressor in the word below undetected. A single reversed element costs none of the bench's fault coverage and is not planted.

Register left out of reset passed the reset test
   The first reset test ran the clock while rst_n was still unknown. Icarus takes the else branch of ``if (!rst_n)`` for an unknown reset, so that branch cleared ce before reset was asserted, and a copy with ce left out of the reset branch showed no unknown output. Fix: the clock starts only once reset is asserted. The copy (planted fault reset_ce) then shows ce unknown.

Model
-----

Budget detector deck on its default loads
   The first model read 0.39 ns from the clock edge to the pre_b rise at tt, where the whole-macro read shows 0.25 ns. Cause: the budget passed its measured loads to the detector and wordline decks as ``.param`` lines placed ahead of the decks' own defaults, and ngspice keeps the last definition of a parameter, so the detector deck ran with its defaults (70 fF on pre_b, 50 fF on iso, 90 fF on clk_int) and the wordline deck with a 14 fF wire in place of 1 fF. Fix: the given values now follow the deck's defaults. At tt the trip level barely moved (0.7318 to 0.7323 V), t_W went from -23 to -29 ps, and the wordline capacitance from 68.9 to 55.9 fF. The budget's differentials in the README come from a run after the fix (commit d96eed4).

Budget's bitline capacitance with the equalizer on
   With the equalizer back, the budget's capacitance deck, which drives bl0 alone with the precharge on, read 35.5 fF where the line holds about 30 fF, because the equalizer tied blb0 to it. Driving both lines of the pair together read 28.2 fF, which leaves out the coupling between the two latch nodes that a read does see, so rbl read 14 % heavier than a data bitline. Fix: the budget takes the bitline and rbl loads from the replica_load bench, which holds the precharge off and each line in turn against the others.

Budget differential at the supply extremes (open)
   On the circuits of commit 27cf4f0 the budget's decks predict 247 mV at sf and 280 mV at ff with four replica cells, where the read bench gives 201 to 208 mV at sf and 327 to 335 mV at ff (tt 277 against 290 to 299 mV). The error follows the supply, so the formula's tracked term, taken with the swing at the trip output's half-rail crossing, misses how the detector's delay and the wordline's ramp scale with vdd. The replica count is set from the read bench, and the budget's figures are printed beside it.

Rising outputs miscounted in Icarus
   The model's read energy counts the bits of dout that rise. Icarus 13 evaluated ``$countones(~from & to)`` at a wider width than the 8-bit operands and returned 11 for four rising bits. Fix: the rising bits are assigned to an 8-bit variable first. The model's known-answer test in ``tests/test_model.py`` holds the count.

Model decks on the drawn blocks
   The first ``.ci/run`` on the drawn blocks (2026-12-26, commit 96d2b39) gave no value for model_access and model_swing at any corner, so the wordline_end_length fault could catch nothing. Cause: the budget took the wordline's wire load from spice/mekta.spice, whose wordline estimate had left it when the decoder was drawn, and its sense deck read the pair's gm by the schematic's device names, which the extracted latch does not carry. Fix: the drawn wordline and bitline routes carry no estimate, since their extractions hold them, and the sense deck takes gm as the latch's regenerative conductance, from 1 V of ac across its two nodes held at balance (169.9 uS at tt on the extracted latch, against 177.2 uS for gm_n + gm_p of the schematic's pair).

Sign-off run time
-----------------

Block decks missed the extracted array in a clean checkout
   The first ``.ci/run`` with the model benches (2026-12-26, commit fe187f7) stopped at the unit tests: a test of the block decks under signoff's netlist found an include of the extracted array left in the capacitance deck. Cause: a relative include was resolved beside the deck only where the file already existed, and otherwise against the folder above the project, so in a clean checkout, before any extraction, the extracted array was named by a path that signoff's netlist could not stand for, and the model benches would have failed to simulate. Fix: an include resolves beside the deck, as ngspice reads it, unless only the project's root holds the file.

make check over 30 minutes
   The first whole run with the model, the controller and its flow took 2173 s (2026-12-26, commit 40d0b22): the spec check 1648 s and the faults 492 s. Cause: the model's fault reruns model_blocks at every corner one after another, at 92 s a corner, most of it the capacitance deck's twelve operating points of the whole macro and a wordline deck at a 5 ps step; the spec check is bound by the cores, and the two model benches added about 2100 core-seconds. Fix: KLU for the capacitance deck (52 to 24 s at tt, the same capacitances to five digits), the wordline deck at a 20 ps step (c_wl within 0.05 %), and the block decks three at a time beside the transistor read (taken back after the third run, below). The second run took 1824 s (commit bdbbbee): the spec check 1556 s, and the faults 232 s, now bound by the two sense-pair faults, whose 60 samples each run on one core since five faults share the eight. The model's two-read deck then went to the pattern bench's 0.05 ns step, which moves its access by 14 to 18 ps, and the detector deck to a 5 ps step.

Model benches out of memory
   In the third run (2026-12-26, commit d2da614) model_access had no value at two corners: the kernel's out-of-memory killer had ended their capacitance decks. Cause: with KLU the capacitance deck holds about 2.7 GB and a whole-macro read about 1.5 GB, and each of the ten model benches ran up to four simulations at once, beyond the one core that signoff counts for a bench. Fix: the model benches run one simulation at a time again, keeping KLU and the coarser steps. The fourth run took 1735 s (commit 293b397): the spec check 1466 s and the faults 226 s.

Array's bitline decks killed beside the macro's run
   The first ``.ci/run`` with the drawn blocks' configurations side by side with the macro's (commit e47feb1) lost the bitline bench of signoff/array.toml at two corners: the kernel ended both ngspice runs for want of memory (exit code -9), so bitline_capacitance and replica_bitline_match had no value there. Cause: the macro's run holds eight whole-macro simulations of about 1.8 GB each, and the array's five bitline decks of the extracted array came on top of them on a machine of 23 GB. Fix: ``make signoff`` runs the drawn blocks' three configurations side by side first, about three minutes, and the macro's after them.

Offset faults bound the fault run
   With the sense-pair faults drawn in the layout, each fault reruns the offset bench's 60 samples on one core, and in the first run on the drawn blocks they took 420 and 434 s, the longest of the faults (commit 96d2b39). Most of a sample was the 303 ns ramp at 10 ps steps. Fix: the ramp runs at 30 ps steps. At tt the 60 offsets agree with the 10 ps run within 0.011 mV, sigma and mean stay at 11.66 and 4.23 mV, and a sample takes about 2.4 s in place of 6 s. One ramp crossing moved by 2 mV, in a sample whose figure the search from rest sets.

CI over 30 minutes on the drawn blocks
   The first ``.ci/run`` with every row and fault running on the drawn blocks took 37.4 minutes (``make check`` 2245 s, 2026-12-26, commit 38a1214): the array's configuration 150 s before the macro's could start, the spec check 1516 s and the faults 571 s. Cause: the wordline_rise bench ran 6 ns at 2 ps steps on the extracted array, about 100 s a corner, and held back the macro's run; each model bench ran the replica_load deck's seventeen ac analyses, about 49 s a corner, of which the model takes only the mean data bitline and rbl, and the wordline_end_length fault reruns model_blocks at the five corners one after another. Fix: wordline_rise runs 4 ns at 5 ps steps with KLU (647.86 against 647.53 ps at sf), and the model's decks measure only the middle column's pair and rbl (15.6 s at tt, a swing of 271.65 against 271.61 mV).

Read yield estimate
-------------------

Wordline window of the budget's detector deck (open)
   At ss, 1.5 V, 0 C the budget's detector deck holds the data wordline open for 1.44 ns (0.65 vdd to 0.65 vdd) and trips 1.50 ns after rwl, where a nominal whole-macro read on the extracted array gives 1.07 ns and 1.27 ns (2026-12-26, circuits of commit ea47f7c). Cause: its rbl capacitor takes the whole rbl of the capacitance deck, which already counts the replica cells, the replica precharge and the detector's gates that the deck places again. The yield estimate takes its window from a whole-macro read instead. The detector deck is unchanged.

Replica trip early without the trip node's load
   The first replica deck of the yield estimate held the detector inverter alone on trip, and its nominal trip came 1.10 ns after rwl at ss, 1.5 V, 0 C, against 1.27 ns in the whole-macro read. Cause: rbl falls slowly through the detector's threshold, so the trip node rises slowly and its load sets much of the delay. Fix: trip carries a copy of every control device that it gates, with source and drain on the bulk. The deck then trips 1.25 ns after rwl, 1.7 % early.

Undecided amplifiers in the offset search
   The first offset search from rest read each decision from out and outb 1.6 ns after sae, and at ss, 1.5 V, 0 C three of 300 amplifiers had neither output above the other by half the supply at the first trial of 0 mV. Near balance both latch nodes settle near 0.65 V, where the minimum PMOS pair barely conducts, and split by only 20 to 60 mV in 1.3 ns. Fix: the decision is the sign of sn - snb, and only a latch whose nodes lie within 5 mV of each other is taken to sit at its offset.

Wordline opening left out of the first yield estimate
   The first yield estimate took the spread of the wordline window from the replica's trip alone (sigma 9.5 ps at sf, 1.5 V, 0 C) and put the margin near 29 sigma there. Eight whole-macro reads with mismatch at that point (2026-12-26, circuits of commit ea47f7c) opened the wordline 603 to 740 ps after rwl, against 692 ps without mismatch, and their differentials at sae ran from 174 to 237 mV, the eight columns of a read within about 10 mV of each other. Cause: the row's path from wl_en to wl0 has four stages and rwl's two, and the row path's mismatch moves the opening far more than the replica's spread moves the trip. Fix: the estimate adds a deck of mismatched decoders, each with the row's cells on wl0 and the replica cells on rwl, that times the wordline's opening after rwl and its closing after wl_en. Without mismatch the deck opens the wordline within 2 ps of the whole-macro read.
