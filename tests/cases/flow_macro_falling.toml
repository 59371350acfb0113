run = "typed by tests/test_flow.py"
[clock]
high_ns = {tt = 5.0, ss = 5.0, ff = 5.0}
low_ns = {tt = 3.0, ss = 3.0, ff = 3.0}
[pin.a0]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.a1]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.a2]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.a3]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.ce]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.we]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din0]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din1]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din2]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din3]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din4]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din5]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din6]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
[pin.din7]
setup_ns = {tt = 0.9, ss = 0.5, ff = 0.2}
hold_ns = {tt = 1.2, ss = 0.3, ff = 0.1}
capacitance_ff = {tt = 6, ss = 6, ff = 6}
