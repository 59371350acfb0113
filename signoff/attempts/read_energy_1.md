# Read energy, attempt 1

Starting point: 3.84 pJ per read at tt, 1.8 V, 27 C (read bench, worst of three reads), access 1.77 ns, differential 204 mV. Split by block group over the same read cycle, each group on its own supply (pJ): control 1.263, decoder 0.711, precharge 0.706, sense amplifiers 0.431, output latches 0.380, input latches 0.265.

Change: six replica cells instead of ten, on their own smaller rbl capacitor; rwl driven from wl_en through two stages instead of a row's four, so that it ends 0.37 ns after the trip instead of 0.48 ns; smaller control-line drivers, decoder gates, isolation devices, sense pair, output latch, precharge and write-driver devices.

Result (`signoff sim signoff/mekta.toml read --corner tt -j 2`): energy 2.73 to 2.94 pJ, access 1.88 to 1.95 ns, differential 192 mV, no bit error. Split (pJ): control 0.986, decoder 0.479, precharge 0.531, sense amplifiers 0.323, output latches 0.315, input latches 0.244.
