Mekta 16 x 8 self-timed SRAM macro
==================================

Mekta is a single-port static RAM of 16 words of 8 bits in SKY130, built from nfet_01v8 and pfet_01v8 devices under ordinary logic rules. It holds the black-level offset codes of a group of 16 column ADCs in an image sensor. Every access starts on the rising edge of clk. A read is timed by a replica bitline: six replica cells, drawn like the data cells, discharge the replica bitline rbl, which carries the same array share, periphery and route as a data bitline, and its trip through a detector inverter ends the wordline and fires the sense amplifiers. The bitline differential at sensing therefore follows the cell current over process, supply and temperature. The macro has no trim, and every offset in this manual is untrimmed.

The macro runs from 1.5 to 1.95 V between 0 and 85 C with a 50 MHz clock. A read at 1.5 V takes at most 4.6 ns from the clock edge to dout on the extracted array, against the specification's 6 ns.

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

The replica column carries the data column's own periphery, held inactive: a precharge with its equalizer, a write driver and a sense latch with iso and sae at vss, so that the latch node stays on rbl as a data column's does until the trip, and the output stage as sense_output_dummy, which carries its gate load without drawing current as rbl ramps through the inverters' threshold. The detector inverter's gate load sits on rbl only, so every data bitline carries a detector_dummy. No bitline carries a capacitor, and rbl and the mean data bitline differ by at most 0.90 % in the macro (replica_load bench, sign-off run of 2026-12-26 on commit 2fa4f73). rbl therefore tracks the data bitlines at every capacitor corner.

The array, the decoder and the column periphery (precharge, write driver, detector dummy, sense latch, output stage and its dummy, output latch) are drawn, each by a short klayout.db script at the array's pitch, and every whole-macro figure below simulates their extractions. The control, the write clock and the input latches are hand-written SPICE subcircuits not yet drawn, and the top level carries estimated loads of the routes between blocks, taken from the floorplan's distances.

Pins
----

==============  =========  ==============================================================
Pin             Direction  Function
==============  =========  ==============================================================
clk             input      the rising edge starts an access
ce              input      chip enable, taken at the rising edge; low leaves the macro idle
we              input      write enable, taken at the rising edge
a0 to a3        input      word address, a0 the least significant bit, taken at the rising edge
din0 to din7    input      write data, taken in a pulse after the rising edge of a write
dout0 to dout7  output     read data, held until the next read
vdd             supply     1.5 to 1.95 V
vss             supply     ground
==============  =========  ==============================================================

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

Every figure below comes from one sign-off run, ``.ci/run`` on a clean clone of commit 2fa4f73 on 2026-12-26 (``signoff run signoff/mekta.toml``, from its spec/values.csv), except where a row names another run. The minimum and maximum are taken over the five corners and every read, bit or sample of each corner, and the typical value at tt. The corners are tt (1.8 V, 27 C), ss (1.5 V, 0 C, high resistors and capacitors), ff (1.95 V, 85 C, low resistors and capacitors), sf (1.5 V, 0 C) and fs (1.95 V, 85 C). The whole-macro benches simulate the drawn array as extracted (capacitance only) with the other blocks as schematics and estimated loads of the routes outside the array; the source column says "extracted array" for them. sign-off's own table labels every row of this configuration "on the schematic", since it is of kind models.

The budget column is the bound that ``make budget`` sets for the figure, from the run of 2026-12-26 on commit f3e9ba0 (BUDGET_SAMPLES=0, on the same circuits).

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
     - 1.78 (ff)
     - 2.32 to 2.42
     - 4.60 (ss)
     - at most 6
     - none
     - extracted array
   * - Bitline differential at sense enable (mV)
     - 200.4 (sf)
     - 290.0 to 299.0
     - 335.4 (ff)
     - 90 to 350
     - 247 (sf) to 280 (ff); needed 49.1 at tt
     - extracted array
   * - Read energy per access, tt (pJ)
     - 1.91
     - 1.97
     -
     - at most 2
     - 1.972, every net of the metered read; the drawn periphery likely adds 0.13
     - extracted array
   * - Sense-amplifier offset sigma, 60 samples, tt, worse of ramp and decision from rest (mV)
     -
     - 8.26
     -
     - at most 12
     - 6.18 (24 seeds), 6 sigma of it in the needed differential
     - schematic
   * - Sense-amplifier mean offset, tt (mV)
     -
     - -0.83
     -
     - -30 to 30 (project row)
     - +0.04
     - schematic
   * - Sense time, C/gm ln(VDD/dV) (ps)
     - 29 (ff)
     - 48
     - 423 (sf)
     - none
     - budget figure only
     - schematic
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
     - extracted array
   * - Data latches shut after a write's clock edge (ns)
     - 0.35 (ff)
     - 0.45
     - 0.83 (ss)
     - at most 0.9 (project row)
     - none
     - schematic
   * - Split of a just-written column at the next read, clock low 3.92 ns (mV)
     - 0.001
     - 0.001 to 0.057
     - 0.068 (ff)
     - at most 3 (project row)
     - a sixteenth of the needed differential
     - extracted array
   * - rbl's whole load against the mean data bitline (%)
     - -0.90 (sf)
     - -0.85
     - +0.21 (ff)
     - -3 to 3 (project row)
     - none
     - extracted array
   * - Standby leakage, ff, 1.95 V, 85 C (uA)
     -
     -
     - 0.52
     - at most 1 (stretch)
     - none
     - extracted array

Yield at low supply
-------------------

The whole-macro read was simulated under mismatch at ss and sf, 1.5 V, 0 and 85 C, with 4 fixed-seed samples at each point, two reads of unlike words a sample, on the extracted array, in the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 20 20

   * - Point
     - Bit errors
     - Smallest differential (mV)
     - Smallest, mean minus 3 sigma (mV)
     - Largest, mean plus 3 sigma (mV)
   * - ss, 0 C
     - 0
     - 204.5
     - 191.9
     - 277.0
   * - ss, 85 C
     - 0
     - 234.5
     - 227.6
     - 285.4
   * - sf, 0 C
     - 0
     - 169.4
     - 154.6
     - 249.7
   * - sf, 85 C
     - 0
     - 226.8
     - 218.3
     - 275.9

The limits are 0 bit errors and 90 to 350 mV. Four samples a point show the spread, not a yield. The read margin of one bit comes from ``make yield`` (2026-12-26, commit 958b9f0), which draws mismatch in hundreds of cells, sense amplifiers deciding from rest, replica columns and decoders at each point, replays the macro's own read window, and bounds every mean and sigma at 95 % at once:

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
     - 238.6, 4.40
     - -0.53, 9.50
     - 12.6
     - 14.6
     - 11.4
     - 1 - 3.1e-28
   * - ss, 85 C
     - 259.6, 4.10
     - -0.51, 9.55
     - 8.5
     - 19.3
     - 15.7
     - 1 - 6.2e-54
   * - sf, 0 C
     - 204.7, 3.99
     - -0.48, 9.34
     - 14.7
     - 11.5
     - 8.8
     - 1 - 1.0e-16
   * - sf, 85 C
     - 249.3, 3.94
     - -0.45, 9.41
     - 9.8
     - 17.6
     - 14.1
     - 1 - 1.8e-43

The worst bit margin is 8.8 sigma at its 95 % lower bound, at sf, 1.5 V, 0 C. Past about 7 sigma the probabilities are Gaussian extrapolations. The timing term is mostly the spread of the wordline's opening after rwl in the decoder (22 to 31 ps), where the replica's trip spreads 6.5 to 8.8 ps. The 50-sample whole-macro run (``make montecarlo``) has not been made on the present circuits.

Model
-----

model/mekta.sv is a real-number SystemVerilog model of the macro with the pins above, for system simulation and for the self-test controller's testbench. It stores data as the array does and drives dout at its access time after the edge of a read. Its access time is the sum of the read chain's terms, each taken from a block simulation at the model's corner (``python3 -m mekta.model``, which writes the parameter file that the model reads with ``+parameters=FILE``):

.. math::

   t_{access} = t_{pre} + t_{wl} + \frac{C_{RBL}(V_{DD} - V_{TRIP})}{N\,I_{CELL}} + t_{sae} + \frac{C}{g_m}\ln\frac{V_{DD}}{\Delta V} + t_{out}

The swing is the budget's differential, :math:`\Delta V = V_{SW} C_{RBL}/(N C_{BL}) + I_{CELL} t_W / C_{BL}`, computed by the same function that ``make budget`` uses. The model's read energy counts the bitlines, rbl and the control lines that a read charges, and leaves out the clock buffers, the input latches, the decoder's inner nodes and crowbar current, so it reads 37 to 45 % below the transistors.

The model bench (every corner in sign-off) runs the block decks, the model and a two-read transistor deck on the extracted array, and compares the model's access with the slowest dout of the transistor read. From the sign-off run above:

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
     - 2.189
     - 2.405
     - 9.0 %
     - 216.3
     - 235.8 to 239.0
     - 1.368
     - 2.107
   * - ss, 1.5 V, 0 C
     - 4.539
     - 4.486
     - 1.2 %
     - 209.5
     - 198.8 to 202.2
     - 0.989
     - 1.432
   * - ff, 1.95 V, 85 C
     - 1.666
     - 1.881
     - 11.4 %
     - 218.2
     - 254.6 to 258.0
     - 1.571
     - 2.747
   * - sf, 1.5 V, 0 C
     - 3.937
     - 3.755
     - 4.8 %
     - 197.8
     - 176.5 to 181.0
     - 0.955
     - 1.378
   * - fs, 1.95 V, 85 C
     - 1.971
     - 2.240
     - 12.0 %
     - 208.5
     - 244.2 to 246.7
     - 1.602
     - 2.673

The limit on the access error is 15 % at every corner. The model's swing is held to the specification's 90 to 350 mV by a project row on the model_blocks bench, which runs the block decks and the model alone, and which a planted fault (the stack that ends wl_en at the trip drawn at L = 1.5 um) takes out of the window at every corner. Against supply, the model gives a read access of 4.54 ns at ss and 1.5 V and 1.67 ns at ff and 1.95 V, and a swing of 179 to 225 mV over all five process and temperature corners from 1.5 to 1.95 V (model_blocks over the corners at 1.5, 1.65, 1.8 and 1.95 V, 2026-12-26, commit a16179b, drawn in the access plot below).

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

Read access and differential at the five corners of the sign-off run, with the model's curves against supply:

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
