# Test inputs

Every table here is generated: the tests in tests/ write it from analytic curves and ramps each time they run (margins_* by tests/test_margins.py, offset_* by tests/test_offset.py, readout_* by tests/test_readout.py), and then read it back through the measurement code. None is a simulator output. They are committed so that a change to what a test writes shows in the diff; edit the test, not the table.
