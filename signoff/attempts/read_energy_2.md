# Read energy, attempt 2

Starting point: attempt 1, 2.94 pJ per read at tt.

Change: five replica cells with a 3.6 fF rbl capacitor (about 6.5 fF of rbl a replica cell, as before), the write-wait delay chain held idle on reads, and a smaller output latch, sae driver and detector.

Result (`signoff sim signoff/mekta.toml read --corner tt -j 2`): energy 2.63 to 2.84 pJ, access 1.89 to 1.95 ns, differential 190 mV, no bit error. At ss the differential is 173 mV and access 3.6 ns; at ff 199 mV and 1.52 ns. Split (pJ): control 0.959, decoder 0.463, precharge 0.512, sense amplifiers 0.316, output latches 0.296, input latches 0.244.

Analysis: about 1.1 pJ of the remainder is set outside the gates: the wordline (16 access gates of L = 2 um and its wire) 0.21 pJ, the four rising dout loads of 14 fF 0.18 pJ, the estimated wire loads of the control and data lines 0.42 pJ, and the restore of 65 fF bitlines after a 190 mV read and the wordline's fall 0.3 pJ. No single remaining device is worth more than about 0.04 pJ. Reaching 2 pJ needs a change of the cell or of the bitline capacitance, and both move the differential budget.
