Mekta 16 x 8 self-timed SRAM macro
==================================

Mekta is a single-port static RAM of 16 words of 8 bits in SKY130, built from nfet_01v8 and pfet_01v8 devices under ordinary logic rules. It holds the black-level offset codes of a group of 16 column ADCs in an image sensor. Every access starts on the rising edge of clk. A read is timed by a replica bitline: six replica cells, drawn like the data cells, discharge the replica bitline rbl, which carries the same array share, periphery and route as a data bitline, and its trip through a detector inverter ends the wordline and fires the sense amplifiers. The bitline differential at sensing therefore follows the cell current over process, supply and temperature. The macro has no trim, and every offset in this manual is untrimmed.

The macro runs from 1.5 to 1.95 V between 0 and 85 C with a 50 MHz clock. A read at 1.5 V takes at most 5.15 ns from the clock edge to dout with every drawn block extracted, against the specification's 6 ns.

Block diagram
-------------

::

    clk  ce  we  a0-a3          din0-din7
     |    |   |    |                |
     |   input latches x6      data latches x8 <-- dclk -- write_clock
     |   (open while clk low)  (open in a pulse after a write's edge)
     |    |   |    |                |
     +-> control --wl_en--> decoder --wl0-wl15--> array 16 x 8 --bl/blb x8--+--> sense_amp x8 --> output_latch x8 --> dout0-dout7
          ^  |                  \------rwl------>  replica column          |    precharge x9, write_driver x9
          |  +-- pre_b, wen, iso, sae                  |                   |
          +------------ detector <------- rbl ---------+                   +--- detector_dummy x16

==================  ==========================================================================================
Block               Function
==================  ==========================================================================================
input_latch         D latch, transparent while its clock is low; six hold ce, we and the address, eight hold din
write_clock         opens the data latches in a pulse after the rising edge of a write, and shuts them within 0.9 ns
control             clock buffer, access latches, replica detector, wordline enable, write extension, pre_b, wen, iso and sae drivers
decoder             two 2-to-4 predecoders, sixteen NAND2 gates with static drivers (wl0 to wl15), and an nfet stack of three with a driver for rwl
array               16 x 8 6T cells, a replica column of 16 replica cells with six on rwl, and a ring of dummy cells
precharge           two PMOS pull-ups and an equalizer on each bitline pair, on while pre_b is low; one more on rbl, with its blb side at vdd
write_driver        NMOS pull-down stacks, bl low for a 0 and blb low for a 1, while wen is high
sense_latch         PMOS isolation devices and a cross-coupled latch with an NMOS pair and tail
sense_output        the two output inverters of a sense amplifier (sense_amp is sense_latch and sense_output)
output_latch        set-reset latch that holds dout between reads
sense_output_dummy  the output inverters' devices with no path between the supplies, on the replica column's latch
detector_dummy      the detector inverter's devices with no path between the supplies, on each of the 16 data bitlines
==================  ==========================================================================================

The replica column carries the data column's own periphery, held inactive: a precharge with its equalizer, a write driver and a sense latch with iso and sae at vss, so that the latch node stays on rbl as a data column's does until the trip, and the output stage as sense_output_dummy, which carries its gate load without drawing current as rbl ramps through the inverters' threshold. The detector inverter's gate load sits on rbl only, so every data bitline carries a detector_dummy. No bitline carries a kit capacitor, and rbl and the mean data bitline differ by at most 1.93 % in the macro (replica_load bench, sign-off run of 2026-12-26 on commit 3f070f4). rbl therefore tracks the data bitlines at every capacitor corner. The gates of the six replica access devices couple rwl's edges onto rbl, which rises up to 0.31 V above vdd as rwl rises and falls to as low as -0.51 V as rwl falls, where it stays until pre_b falls (Design review, R37). No row bounds this excursion yet.

The array, the decoder and the column periphery (precharge, write driver, detector dummy, sense latch, output stage and its dummy, output latch) are drawn, each by a short klayout.db script at the array's pitch, and every whole-macro figure below simulates their extractions. The control, the write clock and the input latches are hand-written SPICE subcircuits not yet drawn, and the top level carries estimated loads of the routes between blocks, taken from the floorplan's distances.

Pins
----

==============  =========  =========================================================================================================================================
Pin             Direction  Function
==============  =========  =========================================================================================================================================
clk             input      the rising edge starts an access
ce              input      chip enable, taken at the rising edge; low leaves the macro idle
we              input      write enable, taken at the rising edge
a0 to a3        input      word address, a0 the least significant bit, taken at the rising edge
din0 to din7    input      write data, taken in a pulse after the rising edge of a write
dout0 to dout7  output     read data, held until the next read; the access figures are with 10 fF on each pin, and a heavier load is to be buffered beside the macro
vdd             supply     1.5 to 1.95 V
vss             supply     ground
==============  =========  =========================================================================================================================================

Operation
---------

While clk is low, pre_b holds every bitline and rbl at vdd, the input latches follow ce, we and the address, and the decoder settles on the next word. The rising edge shuts the input latches. With ce high, pre_b rises and then wl_en, so the addressed wordline and rwl rise together.

On a read (we low), the selected cells and the six replica cells discharge their bitlines. When rbl falls through the detector's threshold, wl_en and rwl fall, and iso rises once the wordline is down, so the sense latches are cut off the bitlines. sae follows iso, each latch resolves the differential held on its own nodes, and the output latches take the result. dout holds the word until the next read. pre_b falls when clk falls.

On a write (we high), the data latches open in a pulse from the clock edge and shut within 0.9 ns, so din must be held until then. wen pulls one bitline of each column low while the wordline is open, and the wordline is held past the trip by a write extension of about 1 ns at typical before it ends. iso stays high through the write, so no sense latch follows a written bitline, and dout keeps the last word read. pre_b falls once the wordline is down.

With ce low the macro draws only leakage, and dout holds. After power-up, dout is unknown until the first read, and every word is unknown until it is written.

Timing diagram
--------------

::

              _________           _________           _________
    clk   ___|         |_________|         |_________|         |____
          ___ _____________________ ___________________ ____________
    a     ___X__ word A (read) _____X__ word B (write) __X____________
                  |<-tsu->|<-th->|
          _______________________________ ___________________________
    din   ______________________________X___ data for B ___X_________
                                        |<------ th(din) ----->|
    dout  ===============X=== word A ===============================
             |<- access ->|

The address, ce and we must be stable from the setup time before each rising edge to the hold time after it. din must be stable from its setup time before the edge of a write until its hold time after it, and may settle after the edge where its setup time is negative. dout changes at the access time after the edge of a read and holds until the next read.

Timing for the user
-------------------

The pins' figures below were found by ``make timing`` (2026-12-26, commit 4e20731, on the circuits before the replica load, the equalizer, the standby lengths and the drawn periphery of the present macro, and not searched again on them), and the clock's phases by the same search on the drawn blocks (``timing/search.py --clock``, 2026-12-26, commit 7e9f30d), in short whole-macro runs on the transistors with the extracted blocks of their commit, at tt, ss and ff. Each figure was bisected to 20 ps and judged by what the macro did: the word read, the word written and read back, and dout at the end of every cycle. Times are taken between the midpoints of 0.2 ns source edges, ahead of the 1 kOhm source resistance of the benches. A setup time is counted before the rising edge of clk and a hold time after it, so a negative setup time means that the input may settle after the edge. The skewed corners sf and fs were not searched.

=========================  ======  ======  ======  ==========================================
Figure                     tt      ss      ff      Requirement over the three corners
=========================  ======  ======  ======  ==========================================
ce setup (ns)              0.20    0.40    0.12    0.40 before the edge
ce hold (ns)               0.08    0.12    0.06    0.12 after the edge
we setup (ns)              0.40    0.86    0.24    0.86 before the edge
we hold (ns)               0.06    0.12    0.06    0.12 after the edge
a0 to a3 setup (ns)        0.06    0.14    0.04    0.14 before the edge
a0 to a3 hold (ns)         0.12    0.22    0.10    0.22 after the edge
din0 to din7 setup (ns)    -0.25   -0.45   -0.21   valid by 0.21 after the edge
din0 to din7 hold (ns)     0.41    0.79    0.31    0.79 after the edge
clk high, minimum (ns)     1.96    3.72    1.72    3.72
clk low, minimum (ns)      1.80    3.64    1.24    3.64
input capacitance (fF)     5.84    5.81    5.96    at most 5.96, every input but clk
=========================  ======  ======  ======  ==========================================

Each address pin was searched on its own, and all four gave the same figures. The eight data pins were searched together, each at its own offset in every run, since their latches are one subcircuit on one clock net with the same loads; at tt two of them differed by about 20 ps, and the table gives the figure that holds for all. On the drawn blocks the minimum clock high at ss grew from 3.32 to 3.72 ns, as the drawn decoder opens the wordline later after the edge; with the old 3.32 ns high, the restore_split bench at ss found a cell written in it still short of its new state at the next read (commit a889239). At 50 MHz every phase is 10 ns, well clear of these minimums. The input capacitance is the imaginary part of each pin's admittance at 100 MHz with the macro idle and clk low, the larger of the pin low and high. The capacitance of clk itself was not measured.

Electrical characteristics
--------------------------

Every figure below comes from one sign-off run, ``.ci/run`` on a clean clone of commit 3f070f4 on 2026-12-26 (``signoff run signoff/mekta.toml``, from its spec/values.csv), except where a row names another run. The minimum and maximum are taken over the five corners and every read, bit or sample of each corner, and the typical value at tt. The corners are tt (1.8 V, 27 C), ss (1.5 V, 0 C, high resistors and capacitors), ff (1.95 V, 85 C, low resistors and capacitors), sf (1.5 V, 0 C) and fs (1.95 V, 85 C). The whole-macro benches simulate every drawn block as extracted (capacitance only): the array, the decoder and each column's periphery. Each dout pin carries 10 fF in these benches. The control, the write clock and the input latches are schematics, and the routes between them and the drawn blocks carry estimated loads. The source column says "extracted" for these benches, and "extracted latch" for the offset bench, which simulates the drawn precharge, sense latch, output stage and output latch. sign-off's own table labels every row of this configuration "on the schematic", since it is of kind models.

The budget column is the bound that ``make budget`` sets for the figure, from the run of 2026-12-26 on commit 3f070f4 (BUDGET_SAMPLES=0, on the same circuits).

.. list-table::
   :header-rows: 1
   :widths: 26 9 11 9 10 22 13

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Budget
     - Source
   * - Read access, clock edge to dout at half rail (ns)
     - 1.88 (ff)
     - 2.49 to 2.67
     - 5.15 (ss)
     - at most 6
     - none
     - extracted
   * - Bitline differential at sense enable (mV)
     - 167.3 (sf)
     - 269.7 to 283.5
     - 321.5 (ff)
     - 90 to 350
     - 239 (ss) to 278 (ff); needed 92.7 at tt
     - extracted
   * - Read energy per access, tt (pJ)
     - 2.18
     - 2.24
     -
     - at most 2 (not met)
     - 2.232, every net of the metered read, 0.074 of it the estimated wire loads
     - extracted
   * - Sense-amplifier offset sigma, 60 samples, tt, worse of ramp and decision from rest (mV)
     -
     - 11.66
     -
     - at most 12
     - 12.78 (24 seeds), 6 sigma of it in the needed differential
     - extracted latch
   * - Sense-amplifier mean offset, tt (mV)
     -
     - +4.23
     -
     - -30 to 30 (project row)
     - +5.04 (24 seeds)
     - extracted latch
   * - Sense time, C/gm ln(VDD/dV) (ps)
     - 49 (ff)
     - 81
     - 737 (sf)
     - none
     - budget figure only
     - extracted latch
   * - Read static noise margin at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV)
     - 303.8 (sf, 85 C)
     - 341.8 to 364.0
     - 396.5 (fs)
     - at least 50
     - none
     - schematic
   * - Write trip at 1.5 V, 0 and 85 C, mean minus 4 sigma (mV)
     - 341.1 (fs, 85 C)
     - 389.7 to 405.5
     - 452.1 (sf)
     - at least 150
     - none
     - schematic
   * - Checkerboard and inverse at 50 MHz (bit errors)
     - 0
     - 0
     - 0
     - 0
     - none
     - extracted
   * - Data latches shut after a write's clock edge (ns)
     - 0.35 (ff)
     - 0.45
     - 0.83 (ss)
     - at most 0.9 (project row)
     - none
     - schematic
   * - Split of a just-written column at the next read, shortest clock phases (mV)
     - 0.003 (ff)
     - 0.005 to 0.105
     - 0.338 (sf)
     - at most 3 (project row)
     - a sixteenth of the needed differential
     - extracted
   * - rbl's whole load against the mean data bitline (%)
     - +1.13 (ss)
     - +1.23
     - +1.93 (ff)
     - -3 to 3 (project row)
     - none
     - extracted
   * - Standby leakage, ff, 1.95 V, 85 C (uA)
     -
     -
     - 0.57
     - at most 1 (stretch)
     - none
     - extracted

Yield at low supply
-------------------

The whole-macro read was simulated under mismatch at ss and sf, 1.5 V, 0 and 85 C, two reads of unlike words a sample, on the drawn blocks as extracted, with fixed seeds: 50 samples at sf, 0 C, the worst point, and 20 at each of the other three (``make montecarlo``, 2026-12-26, commit 3f070f4). The sign-off run's four samples a point gave the same verdicts.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 18 20 20

   * - Point
     - Samples
     - Bit errors
     - Smallest differential (mV)
     - Smallest, mean minus 3 sigma (mV)
     - Largest, mean plus 3 sigma (mV)
   * - sf, 0 C
     - 50
     - 0
     - 108.9
     - 91.7
     - 261.3
   * - sf, 85 C
     - 20
     - 0
     - 185.3
     - 178.9
     - 267.3
   * - ss, 0 C
     - 20
     - 0
     - 149.0
     - 142.7
     - 255.4
   * - ss, 85 C
     - 20
     - 0
     - 195.6
     - 190.5
     - 264.0

The limits are 0 bit errors and 90 to 350 mV. At sf, 0 C the smallest differential's mean minus 3 sigma clears 90 mV by 1.7 mV. Its spread comes from the read window of single rows: in the smallest sample every column of one read sat near 110 mV, and every column of the other near 150 mV. The read margin of one bit comes from ``make yield`` (2026-12-26, commit 3f070f4), which draws mismatch in hundreds of cells, sense amplifiers deciding from rest, replica columns and decoders at each point on the drawn blocks, replays the macro's own read window, and bounds every mean and sigma at 95 % at once:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Point
     - Differential, mean and sigma (mV)
     - Offset, mean and sigma (mV)
     - Timing as differential (mV)
     - Margin (sigma)
     - 95 % lower bound (sigma)
     - Read yield of 128 bits at the bound
   * - ss, 0 C
     - 214.2, 3.64
     - +4.23, 9.58
     - 17.2
     - 10.5
     - 7.8
     - 1 - 3.1e-13
   * - ss, 85 C
     - 234.6, 3.35
     - +5.17, 9.44
     - 11.0
     - 15.4
     - 12.1
     - 1 - 9.3e-32
   * - sf, 0 C
     - 192.9, 3.54
     - +4.31, 9.58
     - 21.1
     - 8.0
     - 5.9
     - 1 - 3.1e-7
   * - sf, 85 C
     - 233.6, 3.40
     - +4.93, 9.32
     - 13.0
     - 14.0
     - 10.8
     - 1 - 2.4e-25

The worst bit margin is 5.9 sigma at its 95 % lower bound, at sf, 1.5 V, 0 C, short of the 6-sigma aim. Past about 7 sigma the probabilities are Gaussian extrapolations. The timing term is mostly the spread of the wordline's opening after rwl in the decoder (33 to 48 ps), where the replica's trip spreads 5.3 to 6.6 ps.

Model
-----

model/mekta.sv is a real-number SystemVerilog model of the macro with the pins above, for system simulation and for the self-test controller's testbench. It stores data as the array does and drives dout at its access time after the edge of a read. Its access time is the sum of the read chain's terms, each taken from a block simulation at the model's corner (``python3 -m mekta.model``, which writes the parameter file that the model reads with ``+parameters=FILE``):

.. math::

   t_{access} = t_{pre} + t_{wl} + \frac{C_{RBL}(V_{DD} - V_{TRIP})}{N\,I_{CELL}} + t_{sae} + \frac{C}{g_m}\ln\frac{V_{DD}}{\Delta V} + t_{out}

The swing is the budget's differential, :math:`\Delta V = V_{SW} C_{RBL}/(N C_{BL}) + I_{CELL} t_W / C_{BL}`, computed by the same function that ``make budget`` uses. The model's read energy counts the bitlines, rbl and the control lines that a read charges, and leaves out the clock buffers, the input latches, the decoder's inner nodes and crowbar current, so it reads 45 to 51 % below the transistors' costlier read.

The model bench (every corner in sign-off) runs the block decks, the model and a two-read transistor deck on the drawn blocks as extracted, and compares the model's access with the slowest dout of the transistor read. From the sign-off run above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Transistor access (ns)
     - Error
     - Model swing (mV)
     - Transistor differential (mV)
     - Model energy (pJ)
     - Transistor energy (pJ)
   * - tt, 1.8 V, 27 C
     - 2.541
     - 2.691
     - 5.6 %
     - 271.7
     - 273.8 to 292.8
     - 1.362
     - 2.633
   * - ss, 1.5 V, 0 C
     - 5.511
     - 5.164
     - 6.7 %
     - 239.2
     - 192.1 to 213.0
     - 0.949
     - 1.774
   * - ff, 1.95 V, 85 C
     - 1.864
     - 2.027
     - 8.0 %
     - 277.7
     - 307.7 to 320.4
     - 1.586
     - 3.256
   * - sf, 1.5 V, 0 C
     - 5.042
     - 4.536
     - 11.2 %
     - 243.2
     - 168.1 to 194.7
     - 0.943
     - 1.721
   * - fs, 1.95 V, 85 C
     - 2.212
     - 2.425
     - 8.8 %
     - 255.2
     - 294.8 to 310.1
     - 1.583
     - 3.263

The limit on the access error is 15 % at every corner. The model's swing is held to the specification's 90 to 350 mV by a project row on the model_blocks bench, which runs the block decks and the model alone, and which a planted fault (the stack that ends wl_en at the trip drawn at L = 1.5 um) takes out of the window at every corner. On the drawn blocks the model runs 0.35 ns slow at ss and 0.51 ns slow at sf, and fast at the other corners. Against supply, before the periphery was drawn, the model gave a read access of 4.54 ns at ss and 1.5 V and 1.67 ns at ff and 1.95 V, and a swing of 179 to 225 mV over all five process and temperature corners from 1.5 to 1.95 V (model_blocks over the corners at 1.5, 1.65, 1.8 and 1.95 V, 2026-12-26, commit a16179b). That sweep was not repeated on the drawn blocks.

Self-test controller
--------------------

The macro comes with a March C- self-test controller (rtl/mbist.sv) that drives its ports directly from the same clock. A run applies March C- under four data backgrounds, and every element runs over all 16 words: up (w0), up (r0, w1), up (r1, w0), down (r0, w1), down (r1, w0), up (r0), where 0 stands for the background and 1 for its complement. The backgrounds are 0x00, a checkerboard (0x55 in even words, 0xaa in odd ones), 0x33 and 0x0f, so every pair of bits in a word is equal in one background and unlike in another, and coupling between bits of one word can show. A run takes 640 accesses, 642 clock cycles from start to done. The first miscompare ends the run with fail set, and the failing word and its lowest failing bit are held.

==============================  =========  ==============================================================
Port                            Direction  Function
==============================  =========  ==============================================================
clk                             input      the macro's clock, 50 MHz
rst_n                           input      asynchronous reset, active low
start                           input      starts a run when high while the controller is idle
done                            output     set at the end of a run, held until the next start
fail                            output     set with done when a read differed from the expected word
fail_address                    output     word of the first miscompare
fail_bit                        output     lowest failing bit of that word
ce, we, a0 to a3, din0 to din7  output     to the macro
dout0 to dout7                  input      from the macro
==============================  =========  ==============================================================

Every output to the macro changes on the falling edge of clk, so each has half a period of setup and of hold against the macro's rising edge, which covers din's hold time without delay cells. dout is taken at the rising edge that follows the read's edge.

The self-checking testbench runs the controller against the model in Icarus and plants each fault in the model's storage in turn: stuck-at 0 and 1, transition faults in both directions, and inversion and idempotent coupling between neighbouring cells (the same bit of the next word, the next bit of the same word and the diagonal), each with its aggressor below and above its victim, 50 cases in all. Each fault must end the run with fail and its victim's word and bit, the good model must pass, and done must come within 700 cycles. A separate reset test holds start and dout unknown through reset, runs a whole test, resets again in the middle of a run, and counts every output bit that is ever unknown after reset.

The controller goes through the stock OpenROAD flow for sky130hd at 50 MHz, at the slow (1.40 V, -40 C) and fast (1.95 V, 100 C) Liberty corners, which bound the macro's supply and temperature ranges, with a 5 % derate on early and late delays and a hold margin of 0.1 ns. The output delays and loads of the pins that drive the macro are the worst setup time, hold time and input capacitance of each pin over the corners of the user timing above. dout is taken to arrive by the specification's 6 ns access limit and to change as early as the read's own edge.

============================================================  ==========  =======
Figure (sign-off run above)                                   Limit       Value
============================================================  ==========  =======
wrong verdicts of the self-checking testbench                 0           0
outputs unknown after reset                                   0           0
worst setup slack, slow and fast corners (ns)                 at least 0  2.09
worst hold slack, slow and fast corners (ns)                  at least 0  0.19
routing and antenna violations                                0           0
cells, of which 105 tap cells and 68 flip-flops               none        431
cell area (um2)                                               none        3621
============================================================  ==========  =======

The die is 8742 um2 at 44 % utilization.

Curves
------

The tt read (word 15 after a write to word 0) shows pre_b rising, then wl_en, rwl and the wordline, rbl falling to the trip, the wordline closing, then iso and sae, and dout. The data bitlines stop near the sensed differential because the wordline closes before iso rises.

.. image:: read_tt.png

Read access and differential at the five corners of the sign-off run on the drawn blocks. The model's sweep against supply predates the drawn blocks and is not drawn:

.. image:: access_corners.png

Read butterflies of 100 mismatched cells at tt, 1.5 V, 85 C, and the sense-amplifier offset of 60 samples at tt:

.. image:: butterfly_1v5.png

.. image:: sa_offset.png

The drawn array (54.56 x 81.72 um), with the replica column next to the left dummy column and the ring of dummy cells; the left end of the column periphery under it, with the replica column's stack between the dummy column and the first data columns; and the decoder's predecoders and lower rows beside the array:

.. image:: array.png

.. image:: periphery.png

.. image:: decoder.png

Every plot except the layout was drawn by doc/plots.py from the sign-off run's output folder and names that run in its title; the layout was drawn by doc/layout_png.py from the GDS that the same commit builds.

Not measured
------------

The following were not measured, and no figure in this manual stands for them:

- the layout of the control, the write clock and the input latches, and of the routes between blocks, whose loads are estimated from the floorplan;
- noise in transient, since ngspice's devices are silent there; the read budget's kT/C term is an estimate from the latch node's capacitance;
- data retention at low supply, and the supply at which a cell loses its state;
- the clock pin's capacitance, input slew and source impedance other than 1 kOhm with 0.2 ns edges;
- user timing at the skewed corners sf and fs, and at the crossings of the supply and temperature ranges, and the pins' setup, hold and capacitance on the present circuits (only the clock's phases were searched again);
- whole-macro figures at the crossings of the supply and temperature ranges beyond those recorded in the crossing runs (document Crossings);
- supply drop, electromigration and latch-up;
- the state after power-up beyond the statement that dout and every word are unknown until read or written;
- the controller's power, and its timing against the macro on the transistors (the flow's constraints carry the macro's measured pin timing, and the self-test runs against the model).
